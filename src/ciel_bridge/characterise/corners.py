import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..kit import KIT


class KitError(ValueError):
    """Kit tables that can't be made or read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


TEXT_FIELDS = ("name", "process", "res", "cap")
NUMBER_FIELDS = ("vdd", "temp")


def _corner(table, index, where):
    label = f"{where}: corner {index + 1}"
    if isinstance(table.get("name"), str):
        label = f"{where}: corner '{table['name']}'"
    values = {}
    for key in TEXT_FIELDS + NUMBER_FIELDS:
        if key not in table:
            raise KitError(f"{label} has no '{key}'")
        value = table[key]
        if key in NUMBER_FIELDS:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise KitError(f"{label}: {key} = {value!r} is not a number")
            value = float(value)
        elif not isinstance(value, str) or not value:
            raise KitError(f"{label}: {key} = {value!r} is not a name")
        values[key] = value
    return Corner(**values)


def read_corners(limits_path):
    """The [[corner]] tables of a limits file, checked for the fields the sweeps need."""
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None

    kit_name = data.get("kit")
    if kit_name != KIT:
        raise KitError(f"{path}: kit {kit_name!r} is not supported; the tables are made for {KIT}")

    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise KitError(f"{path}: no [[corner]] tables")
    corners = [_corner(table, index, str(path)) for index, table in enumerate(tables)]

    names = [corner.name for corner in corners]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise KitError(f"{path}: corner {duplicates[0]!r} is given twice")
    return corners
