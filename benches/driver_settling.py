import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ciel_bridge.benches import frontend  # noqa: E402
from ciel_bridge.benches.stress import BenchError, corner_from_environment, show  # noqa: E402


def main():
    started = time.monotonic()
    corner = corner_from_environment()
    found, before, after = frontend.settling(corner)
    print(f"drivers netlist of {before} devices joined into {after}", flush=True)
    figure, line = frontend.settling_figure(found)
    print(line, flush=True)
    show("error_lsb", figure)
    show("run_s", time.monotonic() - started)


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit("usage: driver_settling.py")
    try:
        main()
    except BenchError as error:
        sys.exit(f"driver_settling: {error}")
