import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ciel_bridge.runlog import RunLogError, number, read  # noqa: E402


def error_lsb(printed, case, lsb):
    gain = number(printed, f"gain_{case}")
    if not (math.isfinite(gain) and gain > 0):
        raise RunLogError(f"gain_{case} = {gain:g} is no usable gain")
    edge = number(printed, f"edge_{case}")
    settled = number(printed, f"settled_{case}")
    return abs(edge - settled) / gain / lsb


def main():
    try:
        printed = read(os.environ["SIGNOFF_DIR"])
        lsb = number(printed, "lsb")
        if not lsb > 0:
            raise RunLogError(f"lsb = {lsb:g} V is not positive")
        errors = {case: error_lsb(printed, case, lsb) for case in ("down", "up")}
    except (KeyError, RunLogError) as problem:
        sys.exit(f"preamp post: {problem}")
    for case, value in errors.items():
        print(f"error_{case}_lsb = {value:.6g}")
    print(f"error_lsb = {max(errors.values()):.6g}")


if __name__ == "__main__":
    main()
