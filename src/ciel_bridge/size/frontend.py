from .. import devices as mos_devices
from ..devices import Mos
from ..frontend import BITS, Bootstrap, Drivers

# STARTING SIZES (w_um, l_um, fingers)
BOOTSTRAP_START = {
    "logic_p": (1.0, 0.13, 1), "logic_n": (0.5, 0.13, 1), "tg_driver_p": (4.0, 0.13, 4), "tg_driver_n": (2.0, 0.13, 2),
    "tg_n": (16.0, 0.13, 16), "tg_p": (16.0, 0.13, 16), "switch": (8.0, 0.13, 8), "bottom": (4.0, 0.13, 4),
    "bottom_input": (4.0, 0.13, 4), "charge": (2.0, 0.13, 2), "connect": (4.0, 0.13, 4), "hold_q": (0.3, 0.5, 1),
    "q_guard": (2.0, 0.13, 2), "q_pull": (2.0, 0.13, 2), "gate_guard": (2.0, 0.13, 2), "gate_pull": (2.0, 0.13, 2),
}
CB_START_UM = (8.0, 8.0)
DRIVERS_START = {"inverter_up": (2.0, 0.13, 2), "inverter_down": (1.0, 0.13, 1), "reset_p": (10.0, 0.13, 10),
                 "reset_n": (10.0, 0.13, 10)}
# per bit: down, up, pre_down, pre_up fingers of 1 um
BIT_START = {16: (13, 21, 3, 5), 8: (7, 11, 2, 3), 4: (4, 6, 1, 2), 2: (2, 3, 1, 1), 1: (1, 2, 1, 1)}


def start():
    bootstrap = Bootstrap(*CB_START_UM, {role: Mos(*size) for role, size in BOOTSTRAP_START.items()})
    devices = {role: Mos(*size) for role, size in DRIVERS_START.items()}
    for bit in BITS:
        down, up, pre_down, pre_up = BIT_START[2 ** (bit % 5)]
        devices.update({f"down{bit}": Mos(float(down), 0.13, down), f"up{bit}": Mos(float(up), 0.13, up),
                        f"pre_down{bit}": Mos(float(pre_down), 0.13, pre_down),
                        f"pre_up{bit}": Mos(float(pre_up), 0.13, pre_up)})
    return bootstrap, Drivers(devices)


def section(bootstrap, drivers, reasons=None):
    """The [bootstrap] and [drivers] parts of the design file."""
    lines = ["", "[bootstrap.cb]", f"w_um = {bootstrap.cb_w_um:.3f}", f"l_um = {bootstrap.cb_l_um:.3f}"]
    lines += mos_devices.section("bootstrap.devices", bootstrap.devices)
    lines += mos_devices.section("drivers.devices", drivers.devices)
    for part, table in (reasons or {}).items():
        lines += ["", f"[{part}.sizing]"] + [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                                              for key, value in table.items()]
    return "\n".join(lines) + "\n"
