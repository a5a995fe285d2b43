from dataclasses import dataclass
from types import SimpleNamespace

from . import kit

MIN_LENGTH_UM = 0.13
MIN_FINGER_UM = 0.3          # narrower PCell fingers lose their contacts
FINGER_STEP_UM = 0.01


@dataclass(frozen=True)
class Mos:
    w_um: float
    l_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.w_um / self.fingers


def _number(table, key, where, error):
    if not isinstance(table, dict) or key not in table:
        raise error(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise error(f"{where}.{key}: '{value}' is not a positive number")
    return value


def number(table, key, where, error):
    return float(_number(table, key, where, error))


def mos(table, where, error):
    """One device's w_um, l_um and fingers, checked against the grid and the PCell's limits."""
    w_um = float(_number(table, "w_um", where, error))
    l_um = float(_number(table, "l_um", where, error))
    fingers = _number(table, "fingers", where, error)
    if not isinstance(fingers, int):
        raise error(f"{where}.fingers: '{fingers}' is not a whole number")
    for key, value in (("w_um", w_um), ("l_um", l_um)):
        if not kit.on_grid(value):
            raise error(f"{where}.{key}: {value} um is off the {kit.GRID_UM} um grid")
    if l_um < MIN_LENGTH_UM - 1e-9:
        raise error(f"{where}.l_um: {l_um} um is shorter than the kit's {MIN_LENGTH_UM} um")
    finger = w_um / fingers
    if finger < MIN_FINGER_UM - 1e-9 or abs(finger / FINGER_STEP_UM - round(finger / FINGER_STEP_UM)) > 1e-6:
        raise error(f"{where}: a finger of {finger:g} um is under {MIN_FINGER_UM} um or off the "
                    f"{FINGER_STEP_UM} um step")
    return Mos(w_um, l_um, fingers)


def roles(table, known, where, error):
    """The devices table of a cell: every known role, each a checked Mos, and nothing else."""
    if not isinstance(table, dict):
        raise error(f"{where}: missing table 'devices'")
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise error(f"{where}: unknown role {', '.join(unknown)}")
    found = {}
    for role in known:
        if role not in table:
            raise error(f"{where}: missing role '{role}'")
        found[role] = mos(table[role], f"{where}.{role}", error)
    return found


def values(devices):
    """Template fields of each role: {role.w}, {role.l} and {role.ng}."""
    return {role: SimpleNamespace(w=f"{device.w_um:g}u", l=f"{device.l_um:g}u", ng=device.fingers)
            for role, device in devices.items()}


def section(prefix, devices):
    """Design-file lines of a cell's devices."""
    lines = []
    for role, device in devices.items():
        lines += ["", f"[{prefix}.{role}]", f"w_um = {device.w_um:.3f}", f"l_um = {device.l_um:.3f}",
                  f"fingers = {device.fingers}"]
    return lines
