import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ciel_bridge.benches import comparator_decks as decks  # noqa: E402
from ciel_bridge.benches.stress import BenchError, corner_from_environment, show  # noqa: E402
from ciel_bridge.runlog import RunLogError  # noqa: E402


def main():
    started = time.monotonic()
    corner = corner_from_environment()
    printed, before, after = decks.run_bench("decision", corner)
    print(f"comparator netlist of {before} devices joined into {after}", flush=True)
    times = decks.decision_times(printed)
    for case, value in times.items():
        show(f"time_{case}_ns", value)
    show("time_ns", max(times.values()))
    show("run_s", time.monotonic() - started)


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit("usage: comparator_decision.py")
    try:
        main()
    except (BenchError, RunLogError) as problem:
        sys.exit(f"decision: {problem}")
