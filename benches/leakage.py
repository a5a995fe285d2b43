import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ciel_bridge.runlog import NUMBER, RunLogError  # noqa: E402

CASE = re.compile(r"case input (\S+): drift (\S+) LSB, input step (\S+) LSB")
EXPECTED = ("1.0", "0.2")


def value(text, what, case):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise RunLogError(f"{what} {text} with VINP at {case} V is not a number")
    return float(text)


def cases(text):
    """(drift, input step) in LSB for each full-scale input, which must each be printed once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE.fullmatch(line.strip())
        if not match:
            raise RunLogError(f"garbled case line: {line.strip()}")
        case, drift, step = match.groups()
        if case not in EXPECTED:
            raise RunLogError(f"unknown case with VINP at {case} V")
        if case in found:
            raise RunLogError(f"the case with VINP at {case} V is printed twice")
        found[case] = (value(drift, "drift", case), value(step, "input step", case))
    missing = [case for case in EXPECTED if case not in found]
    if missing:
        raise RunLogError(f"no case with VINP at {missing[0]} V")
    return found


def main():
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        if not log.is_file():
            raise RunLogError(f"{log} does not exist")
        found = cases(log.read_text(errors="replace"))
    except (KeyError, RunLogError) as problem:
        sys.exit(f"leakage post: {problem}")

    worst = max(found, key=lambda case: found[case][0])
    step = max(found, key=lambda case: abs(found[case][1]))
    print(f"drift_lsb = {found[worst][0]:.6g}")
    print(f"worst drift with VINP at {worst} V")
    print(f"largest input step through the open switches {abs(found[step][1]):.3g} LSB, VINP at {step} V")


if __name__ == "__main__":
    main()
