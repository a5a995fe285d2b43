from dataclasses import dataclass
from pathlib import Path

from .. import devices as mos_devices
from ..devices import Mos  # noqa: F401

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


class ComparatorError(ValueError):
    """A comparator section that can't be built from."""


@dataclass(frozen=True)
class Comparator:
    ibias_ua: float
    devices: dict

    def device(self, role):
        return self.devices[role]


def parse(table, where="comparator"):
    ibias_ua = mos_devices.number(table, "ibias_ua", where, ComparatorError)
    devices_table = table.get("devices") if isinstance(table, dict) else None
    devices = mos_devices.roles(devices_table, ROLES, f"{where}.devices", ComparatorError)
    return Comparator(ibias_ua, devices)


def netlist(comparator, template=TEMPLATE):
    return Path(template).read_text().format_map(mos_devices.values(comparator.devices))
