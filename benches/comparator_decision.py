import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ciel_bridge.runlog import RunLogError, number, read  # noqa: E402

# A wrong or late decision is printed as this time, far past any limit.
WRONG_NS = 1000.0

# case, output that must rise, the other output
CASES = (("up", "compp", "compn"), ("down", "compn", "compp"))


def decision_ns(printed, case, rising, other):
    vhalf = number(printed, "vhalf")
    clock = number(printed, "clock_edge")
    first_rising = number(printed, f"first_{rising}_{case}")
    first_other = number(printed, f"first_{other}_{case}")
    edge = number(printed, f"edge_{rising}_{case}")
    final_rising = number(printed, f"final_{rising}_{case}")
    final_other = number(printed, f"final_{other}_{case}")
    crossing = number(printed, f"rise_{case}", required=False)

    if not (first_rising < vhalf < first_other):
        print(f"decision post: {case} decided the full-scale input wrongly", file=sys.stderr)
        return WRONG_NS
    if not (edge < vhalf and final_rising > vhalf > final_other):
        print(f"decision post: {case} did not decide half an LSB in the evaluation phase", file=sys.stderr)
        return WRONG_NS
    if crossing is None:
        raise RunLogError(f"the levels of {case} show a decision but the run printed no rise_{case}")
    if crossing <= clock:
        raise RunLogError(f"rise_{case} = {crossing:g} s is not after the CLKC edge at {clock:g} s")
    return (crossing - clock) * 1e9


def main():
    try:
        printed = read(os.environ["SIGNOFF_DIR"])
        times = {case: decision_ns(printed, case, rising, other) for case, rising, other in CASES}
    except (KeyError, RunLogError) as problem:
        sys.exit(f"decision post: {problem}")
    for case, value in times.items():
        print(f"time_{case}_ns = {value:.6g}")
    print(f"time_ns = {max(times.values()):.6g}")


if __name__ == "__main__":
    main()
