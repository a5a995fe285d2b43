import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import comparator, frontend, kit


class DesignError(ValueError):
    """A design file that can't be built from."""


@dataclass(frozen=True)
class Capacitor:
    w_um: float
    l_um: float

    def capacitance_ff(self, density_scale=1.0):
        return kit.mim_capacitance_ff(self.w_um, self.l_um, density_scale)


@dataclass(frozen=True)
class Placement:
    rows: int
    columns: int
    pad_inset_um: float
    bridge_width_um: float
    track_width_um: float
    track_pitch_um: float
    bus_width_um: float
    bus_pitch_um: float


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    msb_bits: int
    lsb_bits: int
    unit: Capacitor
    cpb_ff: dict
    ca: dict
    placement: Placement
    comparator: object = None
    bootstrap: object = None
    drivers: object = None

    @property
    def bits(self):
        return self.msb_bits + self.lsb_bits

    def ca_target_ff(self, side):
        """Ca = (2^m C + CPB)/(2^m - 1), the bridge gain relation with CPB, at the model card's MIM."""
        units = 2 ** self.lsb_bits
        return (units * self.unit.capacitance_ff() + self.cpb_ff[side]) / (units - 1)


SIDES = ("p", "n")


def _get(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    return table[key]


def _length(table, key, where):
    value = _get(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}.{key}: '{value}' is not a number")
    if value <= 0:
        raise DesignError(f"{where}.{key}: {value} um is not a positive size")
    if not kit.on_grid(value):
        raise DesignError(f"{where}.{key}: {value} um is off the {kit.GRID_UM} um grid")
    return float(value)


def _count(table, key, where):
    value = _get(table, key, where)
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise DesignError(f"{where}.{key}: '{value}' is not a positive whole number")
    return value


def _capacitor(table, where):
    return Capacitor(_length(table, "w_um", where), _length(table, "l_um", where))


def parse(data, name="design"):
    kit.require(_get(data, "kit", name), name, DesignError)

    bridge = _get(data, "bridge", name)
    msb_bits = _count(bridge, "msb_bits", "bridge")
    lsb_bits = _count(bridge, "lsb_bits", "bridge")
    if (msb_bits, lsb_bits) != (5, 5):
        raise DesignError(f"bridge: a {msb_bits}+{lsb_bits} split is not drawn; the array generator places 5+5")

    cpb = {}
    ca = {}
    for side in SIDES:
        cpb_value = _get(_get(bridge, "cpb_ff", "bridge"), side, "bridge.cpb_ff")
        if isinstance(cpb_value, bool) or not isinstance(cpb_value, (int, float)) or cpb_value < 0:
            raise DesignError(f"bridge.cpb_ff.{side}: '{cpb_value}' is not a capacitance in fF")
        cpb[side] = float(cpb_value)
        ca[side] = _capacitor(_get(_get(data, "ca", name), side, "ca"), f"ca.{side}")

    table = _get(data, "placement", name)
    placement = Placement(
        rows=_count(table, "rows", "placement"),
        columns=_count(table, "columns", "placement"),
        pad_inset_um=_length(table, "pad_inset_um", "placement"),
        bridge_width_um=_length(table, "bridge_width_um", "placement"),
        track_width_um=_length(table, "track_width_um", "placement"),
        track_pitch_um=_length(table, "track_pitch_um", "placement"),
        bus_width_um=_length(table, "bus_width_um", "placement"),
        bus_pitch_um=_length(table, "bus_pitch_um", "placement"),
    )
    units_per_side = 2 ** msb_bits + 2 ** lsb_bits
    if placement.rows * placement.columns != 2 * units_per_side:
        raise DesignError(
            f"placement: {placement.rows} x {placement.columns} sites do not hold the {2 * units_per_side} "
            "units, terminations and attenuation capacitors of both sides"
        )
    if placement.rows % 2 or placement.columns % 2:
        raise DesignError("placement: rows and columns must be even, one quadrant for each top-plate net")

    design = Design(
        name=str(data.get("name", name)),
        kit=kit.KIT,
        msb_bits=msb_bits,
        lsb_bits=lsb_bits,
        unit=_capacitor(_get(data, "unit", name), "unit"),
        cpb_ff=cpb,
        ca=ca,
        placement=placement,
        comparator=_comparator(data),
        bootstrap=_frontend(data, "bootstrap", frontend.parse_bootstrap),
        drivers=_frontend(data, "drivers", frontend.parse_drivers),
    )
    _check_ca(design)
    return design


def _comparator(data):
    if "comparator" not in data:
        return None
    try:
        return comparator.parse(data["comparator"])
    except comparator.ComparatorError as problem:
        raise DesignError(str(problem)) from problem


def _frontend(data, key, parse_section):
    if key not in data:
        return None
    try:
        return parse_section(data[key], key)
    except frontend.FrontendError as problem:
        raise DesignError(str(problem)) from problem


def _check_ca(design):
    for side in SIDES:
        if design.ca[side].w_um != design.unit.w_um:
            raise DesignError(
                f"ca.{side}.w_um: {design.ca[side].w_um} um must equal the unit's w_um ({design.unit.w_um} um), "
                "because Ca sits in a unit row"
            )


def read_text(path, error=DesignError):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise error(f"{path}: {problem.strerror}") from problem


def read_toml(path, error=DesignError):
    """A TOML file as a dict; a missing or garbled file raises `error` naming the path."""
    text = read_text(path, error)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from problem


def load(path):
    path = Path(path)
    return parse(read_toml(path), name=path.stem)
