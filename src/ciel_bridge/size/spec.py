from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..design import read_toml
from ..characterise.corners import KitError, read_corners


class SpecError(ValueError):
    """A target or limits file that sizing can't start from."""


@dataclass(frozen=True)
class Spec:
    name: str
    path: Path
    label: str                 # the path as the design file names it
    limits_path: Path
    resolution: int
    msb_bits: int
    lsb_bits: int
    rate_hz: float
    vrefp: float
    vrefn: float
    vcm: float
    ktc_lsb: float
    seeds: int
    unit_sides_um: tuple
    cpb_estimate_ff: float
    cpa_estimate_ff: float
    extraction: Path
    extraction_label: str
    placement: dict
    corners: tuple
    sizing_corner: str
    dnl_lsb: float
    dnl_samples: int
    alpha_error: float

    @property
    def lsb_v(self):
        return 2 * (self.vrefp - self.vrefn) / 2 ** self.resolution


def _get(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise SpecError(f"{where}: missing key '{key}'")
    return table[key]


def _number(table, key, where, positive=True):
    value = _get(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}.{key}: '{value}' is not a number")
    if positive and value <= 0:
        raise SpecError(f"{where}.{key}: {value} is not positive")
    return float(value)


def _not_negative(table, key, where):
    value = _number(table, key, where, positive=False)
    if value < 0:
        raise SpecError(f"{where}.{key}: {value} is negative")
    return value


def _whole(table, key, where):
    value = _get(table, key, where)
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise SpecError(f"{where}.{key}: '{value}' is not a positive whole number")
    return value


def _read_toml(path):
    return read_toml(path, SpecError)


def read_limits(limits_path):
    """The limits file and its corners, read as the kit tables read them."""
    try:
        corners = read_corners(limits_path)
    except KitError as error:
        raise SpecError(str(error)) from None
    return _read_toml(limits_path), tuple(corners)


def _row(limits, name, where):
    for row in limits.get("spec", []):
        if row.get("name") == name:
            return row
    raise SpecError(f"{where}: no [[spec]] row named {name}")


def read(path, root=None):
    path = Path(path)
    root = Path(root) if root else Path.cwd()
    data = _read_toml(path)
    where = str(path)

    kit.require(_get(data, "kit", where), where, SpecError)

    converter = _get(data, "converter", where)
    resolution = _whole(converter, "resolution", "converter")
    msb_bits = _whole(converter, "msb_bits", "converter")
    lsb_bits = _whole(converter, "lsb_bits", "converter")
    if msb_bits + lsb_bits != resolution:
        raise SpecError(f"converter: {msb_bits} + {lsb_bits} bits do not make {resolution}")
    vrefp = _number(converter, "vrefp", "converter")
    vrefn = _number(converter, "vrefn", "converter", positive=False)
    if vrefp <= vrefn:
        raise SpecError(f"converter: vrefp {vrefp} V is not above vrefn {vrefn} V")

    unit = _get(data, "unit", where)
    low = _number(unit, "side_min_um", "unit")
    high = _number(unit, "side_max_um", "unit")
    step = _number(unit, "side_step_um", "unit")
    if high < low:
        raise SpecError(f"unit: side_max_um {high} is below side_min_um {low}")
    count = int(round((high - low) / step)) + 1
    sides = tuple(kit.snap(low + index * step) for index in range(count))
    for side in sides:
        if not kit.on_grid(side):
            raise SpecError(f"unit: candidate side {side} um is off the {kit.GRID_UM} um grid")

    bridge = _get(data, "bridge", where)
    limits_path = root / str(_get(data, "limits", where))
    limits, corners = read_limits(limits_path)
    names = _get(data, "corners", where)
    if not isinstance(names, list) or not names:
        raise SpecError(f"{where}: corners must be a list of corner names")
    chosen = []
    for name in names:
        match = [corner for corner in corners if corner.name == name]
        if not match:
            raise SpecError(f"{where}: corner '{name}' is not in {limits_path}")
        chosen.append(match[0])
    sizing_corner = _get(data, "sizing_corner", where)
    if sizing_corner not in names:
        raise SpecError(f"{where}: sizing_corner '{sizing_corner}' is not one of the corners")

    dnl_row = _row(limits, "dnl", str(limits_path))
    alpha_row = _row(limits, "alpha", str(limits_path))
    try:
        label = str(path.resolve().relative_to(root.resolve()))
    except ValueError:
        label = str(path)
    return Spec(
        name=str(_get(data, "name", where)),
        path=path,
        label=label,
        limits_path=limits_path,
        resolution=resolution,
        msb_bits=msb_bits,
        lsb_bits=lsb_bits,
        rate_hz=_number(converter, "rate_hz", "converter"),
        vrefp=vrefp,
        vrefn=vrefn,
        vcm=_number(converter, "vcm", "converter"),
        ktc_lsb=_number(_get(data, "noise", where), "ktc_lsb", "noise"),
        seeds=_whole(_get(data, "matching", where), "seeds", "matching"),
        unit_sides_um=sides,
        cpb_estimate_ff=_not_negative(bridge, "cpb_estimate_ff", "bridge"),
        cpa_estimate_ff=_not_negative(bridge, "cpa_estimate_ff", "bridge"),
        extraction=root / str(_get(bridge, "extraction", "bridge")),
        extraction_label=str(bridge["extraction"]),
        placement=dict(_get(data, "placement", where)),
        corners=tuple(chosen),
        sizing_corner=sizing_corner,
        dnl_lsb=_number(dnl_row, "max", "limits: dnl"),
        dnl_samples=_whole(dnl_row, "samples", "limits: dnl"),
        alpha_error=_number(alpha_row, "max", "limits: alpha"),
    )
