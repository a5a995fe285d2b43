import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ciel_bridge.runlog import NUMBER, RunLogError  # noqa: E402

CASE = re.compile(r"case from (\S+) to (\S+) skew (\S+): error (\S+) LSB, reset (\S+) mV")
OLD = ("0.18", "1.02")
FINAL = ("0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0")
SKEW = ("-0.2n", "0.2n")
EXPECTED = [(old, final, skew) for old in OLD for final in FINAL for skew in SKEW]


def describe(case):
    old, final, skew = case
    side = "before" if skew.startswith("-") else "after"
    return f"from {old} V to {final} V, BOOST falling {skew.lstrip('-+').rstrip('n')} ns {side} SAMPLE"


def value(text, what, case):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise RunLogError(f"{what} {text} of the case {describe(case)} is not a number")
    return float(text)


def cases(text):
    """(error in LSB, reset error in mV) of every case, which must each be printed once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE.fullmatch(line.strip())
        if not match:
            raise RunLogError(f"garbled case line: {line.strip()}")
        old, final, skew, error, reset = match.groups()
        case = (old, final, skew)
        if case not in EXPECTED:
            raise RunLogError(f"unknown case {describe(case)}")
        if case in found:
            raise RunLogError(f"the case {describe(case)} is printed twice")
        found[case] = (value(error, "error", case), value(reset, "reset error", case))
    missing = [case for case in EXPECTED if case not in found]
    if missing:
        raise RunLogError(f"{len(missing)} of {len(EXPECTED)} cases are missing, the first {describe(missing[0])}")
    return found


def main():
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        if not log.is_file():
            raise RunLogError(f"{log} does not exist")
        found = cases(log.read_text(errors="replace"))
    except (KeyError, RunLogError) as problem:
        sys.exit(f"tracking post: {problem}")

    error_case = max(found, key=lambda case: found[case][0])
    reset_case = max(found, key=lambda case: found[case][1])
    print(f"error_lsb = {found[error_case][0]:.6g}")
    print(f"worst tracking error {describe(error_case)}")
    print(f"reset_mv = {found[reset_case][1]:.6g}")
    print(f"worst reset error {describe(reset_case)}")


if __name__ == "__main__":
    main()
