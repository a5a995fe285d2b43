from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from .. import kit

TEMPLATE = Path(__file__).resolve().parents[3] / "design" / "cells" / "comparator.spice"
PORTS = ("VDD", "VSS", "INP", "INN", "CLKC", "IBIAS", "COMPP", "COMPN")

# ROLES (device type, instances)
ROLES = {
    "bias": ("nmos", ("XMB",)),
    "tail": ("nmos", ("XMT",)),
    "input": ("nmos", ("XM1", "XM2")),
    "load": ("pmos", ("XM3", "XM4")),
    "cross": ("pmos", ("XM5", "XM6")),
    "clock_p": ("pmos", ("XCP",)),
    "clock_n": ("nmos", ("XCN",)),
    "latch_tail": ("pmos", ("XL0",)),
    "latch_input": ("pmos", ("XL1", "XL2")),
    "latch_p": ("pmos", ("XL3", "XL4")),
    "latch_n": ("nmos", ("XL5", "XL6")),
    "reset": ("nmos", ("XR1", "XR2", "XR3", "XR4")),
    "nor_p": ("pmos", ("XS1", "XS2", "XS5", "XS6")),
    "nor_n": ("nmos", ("XS3", "XS4", "XS7", "XS8")),
}
MIN_LENGTH_UM = 0.13
MIN_FINGER_UM = 0.3          # narrower PCell fingers lose their contacts
FINGER_STEP_UM = 0.01


class ComparatorError(ValueError):
    """A comparator section that can't be built from."""


@dataclass(frozen=True)
class Mos:
    w_um: float
    l_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.w_um / self.fingers


@dataclass(frozen=True)
class Comparator:
    ibias_ua: float
    devices: dict

    def device(self, role):
        return self.devices[role]


def _number(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ComparatorError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ComparatorError(f"{where}.{key}: '{value}' is not a positive number")
    return value


def _mos(table, where):
    w_um = float(_number(table, "w_um", where))
    l_um = float(_number(table, "l_um", where))
    fingers = _number(table, "fingers", where)
    if not isinstance(fingers, int):
        raise ComparatorError(f"{where}.fingers: '{fingers}' is not a whole number")
    for key, value in (("w_um", w_um), ("l_um", l_um)):
        if not kit.on_grid(value):
            raise ComparatorError(f"{where}.{key}: {value} um is off the {kit.GRID_UM} um grid")
    if l_um < MIN_LENGTH_UM - 1e-9:
        raise ComparatorError(f"{where}.l_um: {l_um} um is shorter than the kit's {MIN_LENGTH_UM} um")
    finger = w_um / fingers
    if finger < MIN_FINGER_UM - 1e-9 or abs(finger / FINGER_STEP_UM - round(finger / FINGER_STEP_UM)) > 1e-6:
        raise ComparatorError(f"{where}: a finger of {finger:g} um is under {MIN_FINGER_UM} um or off the "
                              f"{FINGER_STEP_UM} um step")
    return Mos(w_um, l_um, fingers)


def parse(table, where="comparator"):
    ibias_ua = float(_number(table, "ibias_ua", where))
    devices_table = table.get("devices") if isinstance(table, dict) else None
    if not isinstance(devices_table, dict):
        raise ComparatorError(f"{where}: missing table 'devices'")
    unknown = sorted(set(devices_table) - set(ROLES))
    if unknown:
        raise ComparatorError(f"{where}.devices: unknown role {', '.join(unknown)}")
    devices = {}
    for role in ROLES:
        if role not in devices_table:
            raise ComparatorError(f"{where}.devices: missing role '{role}'")
        devices[role] = _mos(devices_table[role], f"{where}.devices.{role}")
    return Comparator(ibias_ua, devices)


def netlist(comparator, template=TEMPLATE):
    values = {
        role: SimpleNamespace(w=f"{mos.w_um:g}u", l=f"{mos.l_um:g}u", ng=mos.fingers)
        for role, mos in comparator.devices.items()
    }
    return Path(template).read_text().format_map(values)
