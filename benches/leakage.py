import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ciel_bridge.benches import frontend  # noqa: E402
from ciel_bridge.benches.stress import BenchError, corner_from_environment, show  # noqa: E402


def main():
    started = time.monotonic()
    corner = corner_from_environment()
    found, before, after = frontend.leakage(corner)
    print(f"bootstrap netlist of {before} devices joined into {after}", flush=True)
    figure, lines = frontend.leakage_figures(found)
    for line in lines:
        print(line, flush=True)
    show("drift_lsb", figure)
    show("run_s", time.monotonic() - started)


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit("usage: leakage.py")
    try:
        main()
    except BenchError as error:
        sys.exit(f"leakage: {error}")
