import re
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class RunLogError(ValueError):
    """A run log that lacks a value a bench needs, or holds it twice or garbled."""


def parse(text):
    """Every `name = value` line of a run log, as the printed strings under each name."""
    printed = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    return printed


def number(printed, name, required=True):
    entries = printed.get(name, [])
    if not entries:
        if required:
            raise RunLogError(f"the run printed no {name}")
        return None
    if len(entries) > 1:
        raise RunLogError(f"{name} is printed {len(entries)} times")
    if not NUMBER.fullmatch(entries[0]):
        raise RunLogError(f"{name} = {entries[0]} is not a number")
    return float(entries[0])


def read(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise RunLogError(f"{path} does not exist")
    return parse(path.read_text(errors="replace"))
