import math
from dataclasses import dataclass

from . import LayoutError
from .geometry import widened
from .rules import GRID, M1_AREA

# SG13_DEV MOS PCELL (nm)
FINGER_BASE = 380            # finger pitch less the gate length
COLUMN_LEFT = 70
COLUMN = 160
POLY_LEFT = 340
ACTIVE_TAIL = 300            # active past the last finger pitch

# DEVICE ROWS (nm)
RAIL_GAP = 220               # active to rail
SOURCE_REACH = 50            # source column into its rail
GATE_BAR = (180, 440)        # Metal1 gate bar beyond the active
POLY_BAR = (160, 460)
GATE_CONT = (230, 390)
BAR_MIN = 640                # shortest poly bar, which always holds a contact of the 340 nm pitch
STRAP = 260                  # Metal2 drain strap
STUB = 210                   # Metal1 from a bar to a track, and the least pad under a drain Via1
PSD_PMOS = (180, 300)        # across and along the fingers
TIE = 300
TIE_CENTRE = 500             # active edge to the middle of its rail's tie


@dataclass
class Fingers:
    """A MOS device as the kit's PCell draws it: fingers of one width side by side, sources on the even
    columns. x runs from the left end of the active."""
    name: str
    kind: str                # nmos or pmos
    fingers: int
    finger: int              # width of one finger (nm)
    length: int

    @property
    def pitch(self):
        return FINGER_BASE + self.length

    @property
    def width(self):
        return self.fingers * self.pitch + ACTIVE_TAIL

    @property
    def middle(self):
        return self.finger // 2 // GRID * GRID

    def columns(self):
        return [(COLUMN_LEFT + index * self.pitch, COLUMN_LEFT + COLUMN + index * self.pitch)
                for index in range(self.fingers + 1)]

    def gates(self):
        return [(POLY_LEFT + index * self.pitch, POLY_LEFT + index * self.pitch + self.length)
                for index in range(self.fingers)]

    def bar(self):
        """Local x of the poly gate bar, long enough for a contact."""
        gates = self.gates()
        return widened(gates[0][0], gates[-1][1], BAR_MIN)

    @property
    def pcell(self):
        """The PCell's parameters, and a key that is the same for devices of the same drawing."""
        parameters = {"w": f"{self.fingers * self.finger / 1000:g}u", "l": f"{self.length / 1000:g}u",
                      "ng": self.fingers}
        return (self.kind, self.fingers, self.finger, self.length), parameters


def drawn_size(name, mos):
    """Finger width and length in nm of a sized device (a devices.Mos), which must lie on the drawing grid."""
    finger = round(mos.w_um * 1000 / mos.fingers)
    length = round(mos.l_um * 1000)
    if abs(finger - mos.w_um * 1000 / mos.fingers) > 0.01 or finger % 10 or length % GRID:
        raise LayoutError(f"{name}: a finger of {mos.w_um / mos.fingers:g} um or a length of {mos.l_um:g} um "
                          "is off the grid")
    return finger, length


def pad_width(finger, reach):
    """Metal1 pad under a drain via, wide enough that a short column still meets the least Metal1 area."""
    return max(STUB, COLUMN + math.ceil(max(0, M1_AREA - COLUMN * finger) / (2 * reach) / 10) * 10)
