import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ciel_bridge.benches import stress as bench  # noqa: E402

# A command gets only its own cell, the extracted bootstrap, so the drivers and the array come from their
# schematics. Relative paths keep a fault's copy on its own build.
SCHEMATICS = ("build/netlist/drivers.spice", "build/netlist/cdac.spice")
RANKED = 6


def main():
    started = time.monotonic()
    corner = bench.corner_from_environment()
    result = bench.run(corner, [Path(path) for path in SCHEMATICS])
    stress = result.stress
    print(f"judged {result.devices} devices over {result.stop * 1e9:.1f} ns; |Vgb| counts only while both "
          f"gate-to-end voltages stay under {bench.CHANNEL_V} V, taken as the threshold", flush=True)
    print(stress.worst_across.describe("worst device voltage"), flush=True)
    print(stress.worst_forward.describe("worst forward bias"), flush=True)
    print(result.switch.describe("worst boosted switch voltage"), flush=True)

    # NEXT WORST
    for worst in stress.ranked(stress.across, RANKED)[1:]:
        print(worst.describe("  then device voltage"), flush=True)
    for worst in stress.ranked(stress.forward, RANKED)[1:]:
        print(worst.describe("  then forward bias"), flush=True)

    bench.show("device_v", stress.worst_across.value)
    bench.show("forward_v", stress.worst_forward.value)
    bench.show("switch_v", result.switch.value)
    bench.show("run_s", time.monotonic() - started)


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit("usage: stress.py")
    try:
        main()
    except bench.BenchError as error:
        sys.exit(f"stress: {error}")
