import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ciel_bridge.benches import comparator_noise as bench  # noqa: E402

NOISE_OUTPUT = "v(xdut.pp,xdut.pn)"


def main(preamp_only):
    started = time.monotonic()
    corner = bench.with_merged_fingers(bench.corner_from_environment())
    found = bench.roles(corner.netlist.read_text())
    ibias = bench.bias_current()

    # PREAMPLIFIER
    preamp = bench.run_preamp(corner, found, NOISE_OUTPUT, ibias, corner.folder / "preamp")
    preamp_lsb = math.sqrt(preamp.input_v2) / corner.lsb_v
    bench.show("gain", preamp.gain)
    bench.show("f3db_hz", preamp.f3db)
    bench.show("preamp_lsb", preamp_lsb)
    bench.show("load_share", preamp.load_share)
    bench.show("hand_ratio", bench.hand_ratio(preamp, corner.kelvin))
    if preamp_only:
        return

    # LATCH
    # Every device's fingers are joined for the latch runs, which makes them about seven times faster; the
    # preamplifier's .noise above keeps the signal fingers apart.
    joined = bench.with_merged_fingers(corner, None, "joined.spice")
    found = bench.roles(joined.netlist.read_text())
    centre = bench.find_transition(joined, ibias, corner.folder)
    point = bench.latch_point(joined, found, ibias, centre, corner.folder / "latch_point")
    read = bench.noisy_decisions(joined, ibias, bench.latch_sources(found, point), centre, corner.folder / "latch",
                                 copies=bench.LATCH_COPIES, span=point.window)
    latch = bench.fit_transition(read.offsets, read.high, minimum=bench.MIN_LATCH_DECISIONS)
    split = bench.fit_transition(read.offsets, read.high, read.previous, minimum=bench.MIN_LATCH_DECISIONS)
    bench.show("latch_window_ns", point.window * 1e9)
    bench.show("latch_gamma", (point.sid_a + point.sid_b) / (4 * bench.BOLTZMANN * corner.kelvin
                                                             * (point.gm_a + point.gm_b)))
    bench.show("latch_decisions", latch.decisions)
    bench.show("latch_late", read.late)
    bench.show("latch_offset_lsb", latch.offset)
    bench.show("latch_lsb", latch.sigma)
    bench.show("latch_error_lsb", latch.sigma_error)
    bench.show("latch_noise_lsb", split.sigma)
    bench.show("latch_memory_lsb", split.memory)

    bench.show("input_lsb", math.hypot(preamp_lsb, latch.sigma))
    bench.show("run_s", time.monotonic() - started)


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--preamp"]):
        sys.exit("usage: noise.py [--preamp]")
    try:
        main(preamp_only=sys.argv[1:] == ["--preamp"])
    except bench.BenchError as error:
        sys.exit(f"noise: {error}")
