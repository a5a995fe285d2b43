import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ciel_bridge.runlog import NUMBER, RunLogError  # noqa: E402

CASE = re.compile(r"case path (\d+) bit (\d+): error (\S+) LSB")
PATHS = (1022, 0, 682, 340)
BITS = tuple(range(8, -1, -1))
EXPECTED = [(path, bit) for path in PATHS for bit in BITS]


def codes(path, bit):
    """The code before and after the edge at which `bit` is tried on `path`."""
    decided = sum(path & (1 << j) for j in range(bit + 2, 10))
    before = decided | 1 << (bit + 1)
    after = decided | (path & 1 << (bit + 1)) | 1 << bit
    return before, after


def describe(case):
    path, bit = case
    before, after = codes(path, bit)
    verdict = "kept" if path & 1 << (bit + 1) else "rejected"
    return f"bit {bit} set with bit {bit + 1} {verdict}, code {before} to {after}"


def cases(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE.fullmatch(line.strip())
        if not match:
            raise RunLogError(f"garbled case line: {line.strip()}")
        case = (int(match.group(1)), int(match.group(2)))
        error = match.group(3)
        if case not in EXPECTED:
            raise RunLogError(f"unknown case path {case[0]} bit {case[1]}")
        if case in found:
            raise RunLogError(f"the case {describe(case)} is printed twice")
        if not NUMBER.fullmatch(error) or not math.isfinite(float(error)):
            raise RunLogError(f"error {error} of the case {describe(case)} is not a number")
        found[case] = float(error)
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
        sys.exit(f"driver_settling post: {problem}")

    worst = max(found, key=found.get)
    print(f"error_lsb = {found[worst]:.6g}")
    print(f"worst settling {describe(worst)}")


if __name__ == "__main__":
    main()
