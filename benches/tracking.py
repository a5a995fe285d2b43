import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ciel_bridge.benches import frontend  # noqa: E402
from ciel_bridge.benches.stress import BenchError, corner_from_environment, show  # noqa: E402


def main():
    started = time.monotonic()
    corner = corner_from_environment()
    cases, found, before, after = frontend.tracking(corner)
    print(frontend.list_tracking(cases), flush=True)
    print(f"bootstrap netlist of {before} devices joined into {after}", flush=True)
    figures = frontend.tracking_figures(found)
    for _, _, line in figures:
        print(line, flush=True)
    for name, figure, _ in figures:
        show(name, figure)
    show("run_s", time.monotonic() - started)


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit("usage: tracking.py")
    try:
        main()
    except BenchError as error:
        sys.exit(f"tracking: {error}")
