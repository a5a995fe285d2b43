import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ciel_bridge.benches import comparator_noise as bench  # noqa: E402

NOISE_OUTPUT = "v(xdut.pp,xdut.pn)"
PREAMP_STEP = 20e-12
# Steps of 500 ps leave the preamplifier's noise about 7% low in mean square (one pole of 0.67 ns at
# ss_hot), so the steps are held fine from 1.5 of its time constants before each CLKC edge.
PREAMP_LEAD = 1e-9


def preamp_sources(found, preamp):
    """Drain-source noise of the input pair, the whole .noise total lumped on it: each device carries
    vo^2 / (2 integral |Z|^2 df), vo^2 the .noise output total and Z the .ac transimpedance from a drain
    current to the output, so the two sources alone give the .noise output total."""
    density = preamp.output_v2 / (2 * preamp.drain_response)
    windows = ((PREAMP_STEP, bench.rise(bench.COUNTED_CYCLES) + bench.DEADLINE),)
    return density, [bench.Source(f"{{x}}.{devices[0].drain}".lower(), f"{{x}}.{devices[0].source}".lower(),
                                  density, PREAMP_STEP, windows) for devices in (found.input, found.input_n)]


def main():
    started = time.monotonic()
    # every device's fingers joined, as for the latch share of the noise bench
    corner = bench.with_merged_fingers(bench.corner_from_environment(), None, "joined.spice")
    found = bench.roles(corner.netlist.read_text())
    ibias = bench.bias_current()

    preamp = bench.run_preamp(corner, found, NOISE_OUTPUT, ibias, corner.folder / "preamp")
    density, sources = preamp_sources(found, preamp)
    centre = bench.find_transition(corner, ibias, corner.folder)
    point = bench.latch_point(corner, found, ibias, centre, corner.folder / "latch_point")
    sources += bench.latch_sources(found, point)
    read = bench.noisy_decisions(corner, ibias, sources, centre, corner.folder / "decisions", lead=PREAMP_LEAD,
                                 span=point.window)
    total = bench.fit_transition(read.offsets, read.high)
    split = bench.fit_transition(read.offsets, read.high, read.previous)

    bench.show("preamp_lsb", math.sqrt(preamp.input_v2) / corner.lsb_v)
    bench.show("preamp_density", density)
    bench.show("drain_response", preamp.drain_response)
    bench.show("decisions", total.decisions)
    bench.show("late", read.late)
    bench.show("offset_lsb", total.offset)
    bench.show("sigma_lsb", total.sigma)
    bench.show("sigma_error_lsb", total.sigma_error)
    bench.show("noise_lsb", split.sigma)
    bench.show("memory_lsb", split.memory)
    bench.show("run_s", time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        sys.exit(f"trnoise: {error}")
