from dataclasses import dataclass
from pathlib import Path

from .. import devices as mos_devices
from .. import kit

CELLS = Path(__file__).resolve().parents[3] / "design" / "cells"
BITS = tuple(range(9, -1, -1))

BOOTSTRAP_PORTS = ("VDD", "VSS", "VIN", "VA", "SAMPLE", "BOOST")
DRIVERS_PORTS = (("VDD", "VSS", "VREFP", "VREFN", "SAMPLE") + tuple(f"D{bit}" for bit in BITS)
                 + tuple(f"DP{bit}" for bit in BITS) + tuple(f"DN{bit}" for bit in BITS) + ("BRP", "BRN"))

# ROLES (device type, instances)
BOOTSTRAP_ROLES = {
    "logic_p": ("pmos", ("XI1P", "XI2P", "XL1P", "XL2P", "XL3P", "XL4P", "XE1P", "XE2P", "XE3P")),
    "logic_n": ("nmos", ("XI1N", "XI2N", "XL1N", "XL2N", "XL3N", "XL4N", "XE1N", "XE2N", "XE3N")),
    "tg_driver_p": ("pmos", ("XE4P", "XE5P")),
    "tg_driver_n": ("nmos", ("XE4N", "XE5N")),
    "tg_n": ("nmos", ("XTN",)),
    "tg_p": ("pmos", ("XTP",)),
    "switch": ("nmos", ("XMS",)),
    "bottom": ("nmos", ("XB1",)),
    "bottom_input": ("nmos", ("XB2",)),
    "charge": ("pmos", ("XB3",)),
    "connect": ("pmos", ("XB4",)),
    "hold_q": ("pmos", ("XB5",)),
    "q_guard": ("nmos", ("XB6",)),
    "q_pull": ("nmos", ("XB7",)),
    "gate_guard": ("nmos", ("XD1",)),
    "gate_pull": ("nmos", ("XD2",)),
}
DRIVERS_ROLES = {
    "inverter_up": ("pmos", ("XSP",)),
    "inverter_down": ("nmos", ("XSN",)),
    "reset_p": ("nmos", ("XRP",)),       # P side's node B to VREFN
    "reset_n": ("pmos", ("XRN",)),       # N side's node B to VREFP
}
for _bit in BITS:
    DRIVERS_ROLES.update({
        f"pre_up{_bit}": ("pmos", (f"XF{_bit}P", f"XG{_bit}P")),
        f"pre_down{_bit}": ("nmos", (f"XF{_bit}N", f"XG{_bit}N")),
        f"up{_bit}": ("pmos", (f"XP{_bit}P", f"XN{_bit}P")),
        f"down{_bit}": ("nmos", (f"XP{_bit}N", f"XN{_bit}N")),
    })
BIT_ROLES = ("pre_up", "pre_down", "up", "down")


class FrontendError(ValueError):
    """A bootstrap or drivers section that can't be built from."""


@dataclass(frozen=True)
class Bootstrap:
    cb_w_um: float
    cb_l_um: float
    devices: dict
    sizing: dict = None

    def cb_ff(self, density_scale=1.0):
        return kit.mim_capacitance_ff(self.cb_w_um, self.cb_l_um, density_scale)


@dataclass(frozen=True)
class Drivers:
    devices: dict

    def bit(self, bit):
        return {role: self.devices[f"{role}{bit}"] for role in BIT_ROLES}


def _length(table, key, where):
    value = mos_devices.number(table, key, where, FrontendError)
    if not kit.on_grid(value):
        raise FrontendError(f"{where}.{key}: {value} um is off the {kit.GRID_UM} um grid")
    return value


BOOST_KEYS = ("boost_ratio_max", "boost_vdd", "boost_input_v", "cb_density_scale", "gate_ground_ff", "gate_input_ff")


def boost_ratio(bootstrap):
    """Vgs/VDD of the switch at the boost corner's lowest input, (Cb VDD - Cgnd VIN)/(Cb + Cg)."""
    sizing = bootstrap.sizing
    cb = bootstrap.cb_ff(sizing["cb_density_scale"])
    to_ground, to_input = sizing["gate_ground_ff"], sizing["gate_input_ff"]
    vdd, vin = sizing["boost_vdd"], sizing["boost_input_v"]
    return (cb * vdd - to_ground * vin) / (cb + to_ground + to_input) / vdd


def parse_bootstrap(table, where="bootstrap"):
    """The sampler of a design file; a Cb that boosts the switch past the sizing's limit is refused."""
    if not isinstance(table, dict):
        raise FrontendError(f"{where}: not a table")
    cb = table.get("cb")
    if not isinstance(cb, dict):
        raise FrontendError(f"{where}: missing table 'cb'")
    devices = mos_devices.roles(table.get("devices"), BOOTSTRAP_ROLES, f"{where}.devices", FrontendError)
    sizing_table = table.get("sizing")
    if not isinstance(sizing_table, dict):
        raise FrontendError(f"{where}: missing table 'sizing'")
    sizing = {key: mos_devices.number(sizing_table, key, f"{where}.sizing", FrontendError) for key in BOOST_KEYS}
    bootstrap = Bootstrap(_length(cb, "w_um", f"{where}.cb"), _length(cb, "l_um", f"{where}.cb"), devices, sizing)
    ratio = boost_ratio(bootstrap)
    if ratio > sizing["boost_ratio_max"] + 5e-4:
        raise FrontendError(f"{where}.cb: {bootstrap.cb_w_um:g} x {bootstrap.cb_l_um:g} um boosts the switch to "
                            f"{ratio:.3f} VDD at {sizing['boost_vdd']:g} V with {sizing['boost_input_v']:g} V in, "
                            f"above {sizing['boost_ratio_max']:g} VDD")
    return bootstrap


def parse_drivers(table, where="drivers"):
    if not isinstance(table, dict):
        raise FrontendError(f"{where}: not a table")
    return Drivers(mos_devices.roles(table.get("devices"), DRIVERS_ROLES, f"{where}.devices", FrontendError))


def bootstrap_netlist(bootstrap, template=CELLS / "bootstrap.spice"):
    fields = mos_devices.values(bootstrap.devices)
    fields.update(cb_w=f"{bootstrap.cb_w_um:g}u", cb_l=f"{bootstrap.cb_l_um:g}u")
    return Path(template).read_text().format_map(fields)


def drivers_netlist(drivers, template=CELLS / "drivers.spice"):
    """The drivers' template with its BIT block repeated for every bit, from bit 9 down."""
    text = Path(template).read_text()
    start, end = "* BIT\n", "* END BIT\n"
    if text.count(start) != 1 or text.count(end) != 1:
        raise FrontendError(f"{template}: one BIT block is expected")
    head, rest = text.split(start)
    block, tail = rest.split(end)
    fields = mos_devices.values(drivers.devices)
    fields.update(d_ports=" ".join(f"D{bit}" for bit in BITS), dp_ports=" ".join(f"DP{bit}" for bit in BITS),
                  dn_ports=" ".join(f"DN{bit}" for bit in BITS))
    parts = [head.format_map(fields)]
    for bit in BITS:
        bit_fields = dict(fields, bit=bit)
        bit_fields.update({role: fields[f"{role}{bit}"] for role in BIT_ROLES})
        parts.append(f"* BIT {bit}\n" + block.format_map(bit_fields))
    parts.append(tail.format_map(fields))
    return "".join(parts)
