import math
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from ciel_bridge.frontend import BOOTSTRAP_PORTS, BOOTSTRAP_ROLES, CELLS, parse_bootstrap  # noqa: E402


class LayoutError(RuntimeError):
    """A sampler that can't be drawn."""


class CrowdedError(LayoutError):
    """No room for a wire; placing it earlier, or another arrangement, may help."""

    def __init__(self, message, pin=None):
        super().__init__(message)
        self.pin = pin


# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# SG13_dev MOS PCELL (nm)
FINGER_BASE = 380            # finger pitch less the gate length
COLUMN_LEFT = 70
COLUMN = 160
POLY_LEFT = 340
ACTIVE_TAIL = 300            # active past the last finger pitch

# RULES AND CHOICES (nm)
GRID = 5
CONT = 160
CONT_PITCH = 340
CONT_ENCLOSURE = 70          # Cnt.c, Cnt.d
VIA = 190
VIA_SPACE = 220
VIA_PITCH = 410
VIA_REACH = 145              # via centre to the end of its wire, endcap included
STRAP = 260
NARROW_STRAP = 200           # keeps a pad on the gate bar of a short finger clear of the strap
NARROW_FINGER = 400
WIDE_STRAP = 700             # VA straps, two vias on each column
WIDE_FINGER = 1000
STUB = 210
M1_AREA = 90000              # nm2, M1.d
PAD = 560                    # Metal2 landing pad, long enough for M2.d
MIN_WIRE = 600
MIN_TRUNK = 720              # M4.d
MIN_DROP = 660               # M3.d
DROP = 220                   # Metal3 from a pin to its trunk
TRUNK = 200                  # Metal4
TRUNK_STEP = 210
TRUNK_SLACK = 1000           # room for the drops beyond the least span of a trunk
CLUSTER_GAP = 5000           # pins further apart in y get trunks of their own
RISER = 380                  # Metal5
RISER_PITCH = 800
BAR_MIN = 640
UNIT_GAP = 500               # between the devices of the sampler rows, which the router hardly uses
PIN_GAP = 800                # elsewhere, room for the drops of narrow devices
PIN_CLEAR = 300              # a bar, strap or rail run out into a gap stops this short of the next device
RAIL_GAP = 220               # active to rail
PLAIN_RAIL = 400
TIE_RAIL = 460
INPUT_RAIL = 800             # VIN, doubled on Metal2
TIE_CENTRE = 500
TIE = 300
GATE_BAR = (180, 440)        # beyond the active
POLY_BAR = (160, 460)
GATE_CONT = (230, 390)
PSD_TIE = 30
PSD_PMOS = (180, 300)        # across and along the fingers
NWELL_PMOS = 310             # NW.c
NWELL_NTAP = 240             # NW.e
NWELL_NMOS = 310             # NW.d, which also clears the ptaps (NW.f)
NWELL_APART = 1800           # NW.b1
ROW_SPACE = 300
SPINE = 1500
SPINE_GAP = 600
SUPPLY_PIECE = 5000          # a supply rail gets a drop for every piece this long
SPACE = {"Metal2": (210, 240, 390), "Metal3": (210, 240, 390), "Metal4": (210, 240, 390), "Metal5": (210, 600, 390)}

# MIM (nm)
PLATE_MARGIN = 600           # MIM.c
PAD_INSET = 800
VMIM = 420
VMIM_PITCH = 1260
VMIM_MARGIN = 100
TOP_VIA = 420
TOP_STRIP = 1640             # TM1.a
TOP_VIA_REACH = 630          # TopVia1 centre to the end of TopMetal1 (TV1.d)
ISLAND = 900
ISLAND_SPACE = 600           # Metal5 beside a plate wider than 10 um (M5.f)
MIM_GAP = 1000               # island to the devices
STACK_APART = 1400           # the two plates' pads, centre to centre
STACK_VIA = 205              # via centres of a 2 x 2 stack from its middle

SUPPLIES = ("VDD", "VSS")
INPUT, OUTPUT = "VIN", "VA"

# FLOORPLAN
# Rows from the bottom: orientation (+1 puts the gate bars above the active), alignment and devices from the left.
# Logic rows share x stage by stage. The other rows end at the VA spine, with Cb on their left. A row aligned on a
# device shares that device's band and ends a gap short of it, so that a well of another net fits in beside the row.
LOGIC = ("XI1", "XI2", "XL1", "XL2", "XL3", "XL4", "XE1", "XE2", "XE3", "XE4", "XE5")
ROWS = (
    ("logic.n", 1, "logic", tuple(f"{stage}N" for stage in LOGIC)),
    ("logic.p", -1, "logic", tuple(f"{stage}P" for stage in LOGIC)),
    ("gate.p", 1, "right", ("XTP",)),
    ("gate.n", -1, "right", ("XTN",)),
    ("switch", 1, "right", ("XB2", "XMS")),
    ("boost.p", -1, "right", ("XB3", "XB5", "XB4")),
    ("boost.n", 1, "right", ("XD2", "XD1", "XB1", "XB7", "XB6", "XB8")),
    ("keep.p", 1, "XD2", ("XD3",)),     # P stays short, in a VDD well of its own
)
SHARED = (("gate.n", "switch"),)    # one VIN rail serves both rows
# Cb stands left of these rows, and VIN rails pass under it; the arrangement of least area is drawn
BESIDE_MIM = (("boost.p", "boost.n"), ("gate.p", "gate.n", "switch", "boost.p", "boost.n"))
# the net on the even columns where it is not the row's own supply; series stacks keep their middle on the straps
RAILS = {"XL2P": "ARM", "XL4P": "ARMB", "XE2P": "ENX", "XTP": INPUT, "XTN": INPUT, "XB2": INPUT, "XMS": INPUT,
         "XB3": "CBP", "XB4": "CBP", "XB5": "CBP", "XD1": "P", "XB7": "CBN", "XB6": "Q", "XB8": "VDD"}
PRIORITY = ("G", "CBP")      # their trunks are placed first, nearest their pins
RETRIES = 8


def snap(value):
    return int(math.floor(value / GRID + 1e-9)) * GRID


def widened(low, high, least):
    if high - low >= least:
        return low, high
    low -= snap((least - (high - low)) / 2)
    return low, max(high, low + least)


def gap(a, b):
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def via_box(x, y, size=VIA):
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


# TEMPLATE

@dataclass(frozen=True)
class Element:
    name: str
    kind: str                # nmos, pmos or cmim
    nets: tuple              # d g s b, or the top plate and the bottom plate


def read_template(path):
    elements = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        name = fields[0].upper()
        if "cap_cmim" in fields:
            elements[name] = Element(name, "cmim", tuple(fields[1:3]))
        elif "sg13_lv_nmos" in fields or "sg13_lv_pmos" in fields:
            kind = "nmos" if "sg13_lv_nmos" in fields else "pmos"
            elements[name] = Element(name, kind, tuple(fields[1:5]))
        else:
            raise LayoutError(f"{path}: {name} is neither an sg13_lv MOS nor a cap_cmim")
    return elements


# DEVICES

@dataclass
class Device:
    name: str
    kind: str
    fingers: int
    finger: int
    length: int
    gate: str
    rail: str
    strap: str
    bulk: str
    x: int = 0

    @property
    def pitch(self):
        return FINGER_BASE + self.length

    @property
    def width(self):
        return self.fingers * self.pitch + ACTIVE_TAIL

    @property
    def middle(self):
        return self.finger // 2 // GRID * GRID

    @property
    def strap_width(self):
        if self.strap == OUTPUT and self.finger >= WIDE_FINGER:
            return WIDE_STRAP
        return NARROW_STRAP if self.finger < NARROW_FINGER else STRAP

    def strap_vias(self):
        """Local y of the vias on each drain column."""
        if self.strap_width == WIDE_STRAP:
            return (self.middle - VIA_PITCH // 2, self.middle + VIA_PITCH // 2)
        return (self.middle,)

    def columns(self):
        return [(COLUMN_LEFT + index * self.pitch, COLUMN_LEFT + COLUMN + index * self.pitch)
                for index in range(self.fingers + 1)]

    def gates(self):
        return [(POLY_LEFT + index * self.pitch, POLY_LEFT + index * self.pitch + self.length)
                for index in range(self.fingers)]

    def strap_span(self):
        centres = [(x0 + x1) // 2 for x0, x1 in self.columns()[1::2]]
        low, high = widened(min(centres) - VIA_REACH, max(centres) + VIA_REACH, MIN_WIRE)
        shift = max(0, high - self.width) if high - low <= self.width else 0
        return self.x + low - shift, self.x + high - shift

    def bar_span(self):
        gates = self.gates()
        low, high = widened(gates[0][0], gates[-1][1], BAR_MIN)
        return self.x + low, self.x + high


def make_devices(bootstrap, elements):
    role_of = {name: role for role, (_, names) in BOOTSTRAP_ROLES.items() for name in names}
    placed = [name for _, _, _, names in ROWS for name in names]
    mos = {name for name, element in elements.items() if element.kind != "cmim"}
    if sorted(placed) != sorted(mos):
        missing, extra = sorted(mos - set(placed)), sorted(set(placed) - mos)
        raise LayoutError(f"the floorplan and the template differ: not placed {missing}, not in the template {extra}")
    devices = {}
    for name in placed:
        element = elements[name]
        if name not in role_of:
            raise LayoutError(f"{name} has no role")
        size = bootstrap.devices[role_of[name]]
        finger = round(size.w_um * 1000 / size.fingers)
        length = round(size.l_um * 1000)
        if abs(finger - size.w_um * 1000 / size.fingers) > 0.01 or finger % 10 or length % GRID:
            raise LayoutError(f"{name}: a finger of {size.w_um / size.fingers:g} um or a length of {size.l_um:g} um "
                              "is off the grid")
        drain, gate, source, bulk = element.nets
        own = "VSS" if element.kind == "nmos" else bulk
        rail = RAILS.get(name, own)
        if rail not in (drain, source):
            raise LayoutError(f"{name}: its rail net {rail} is neither its drain nor its source")
        strap = source if rail == drain else drain
        if element.kind == "nmos" and bulk != "VSS":
            raise LayoutError(f"{name}: an NMOS on the substrate must have its bulk on VSS, not {bulk}")
        devices[name] = Device(name, element.kind, size.fingers, finger, length, gate, rail, strap, bulk)
    return devices


# ROWS

@dataclass
class Row:
    name: str
    direction: int
    align: str
    devices: list
    y: int = 0               # the active edge on the rail side

    @property
    def kind(self):
        kinds = {device.kind for device in self.devices}
        if len(kinds) != 1:
            raise LayoutError(f"row {self.name} mixes NMOS and PMOS")
        return kinds.pop()

    @property
    def well(self):
        """The net of the NWell of a PMOS row, and VSS for an NMOS row."""
        nets = {device.bulk for device in self.devices}
        if len(nets) != 1:
            raise LayoutError(f"row {self.name} holds devices of bulks {sorted(nets)}")
        return nets.pop()

    @property
    def tallest(self):
        return max(device.finger for device in self.devices)

    @property
    def gap(self):
        return UNIT_GAP if any(INPUT == device.rail for device in self.devices) else PIN_GAP

    def neighbours(self, device):
        index = self.devices.index(device)
        before = self.devices[index - 1] if index else None
        after = self.devices[index + 1] if index + 1 < len(self.devices) else None
        return before, after

    def segments(self, attribute):
        """Runs of neighbours that share a net: [devices], net."""
        runs = []
        for device in self.devices:
            net = getattr(device, attribute)
            if runs and runs[-1][1] == net and self.joinable(runs[-1][0][-1], device, attribute):
                runs[-1][0].append(device)
            else:
                runs.append(([device], net))
        return runs

    @staticmethod
    def joinable(first, second, attribute):
        if attribute == "rail":
            return True
        if attribute == "strap":
            return first.middle == second.middle and first.strap_width == second.strap_width
        return first.finger == second.finger

    def tied(self, net):
        return net == self.well

    @property
    def rail_height(self):
        nets = {device.rail for device in self.devices}
        if INPUT in nets:
            return INPUT_RAIL
        return TIE_RAIL if any(self.tied(net) for net in nets) else PLAIN_RAIL

    def local(self, low, high):
        """Global y of a local span, local y growing from the rail side to the gate side."""
        a, b = self.y + self.direction * low, self.y + self.direction * high
        return min(a, b), max(a, b)

    def box(self, x0, low, x1, high):
        y0, y1 = self.local(low, high)
        return (x0, y0, x1, y1)

    def rail_y(self):
        return self.local(-RAIL_GAP - self.rail_height, -RAIL_GAP)

    def bar_y(self, device):
        return self.local(device.finger + GATE_BAR[0], device.finger + GATE_BAR[1])

    def strap_y(self, device):
        return self.local(device.middle, device.middle)[0]

    def offsets(self):
        """Global y of the outer edges of metal, active and NWell, less the row's y."""
        tied = any(self.tied(device.rail) for device in self.devices)
        metal = (-RAIL_GAP - self.rail_height, self.tallest + GATE_BAR[1])
        diff = (-(TIE_CENTRE + TIE // 2) if tied else 0, self.tallest)
        well = (min(-NWELL_PMOS, diff[0] - NWELL_NTAP) if tied else -NWELL_PMOS, self.tallest + NWELL_PMOS)

        def oriented(span):
            return span if self.direction > 0 else (-span[1], -span[0])

        return {"metal": oriented(metal), "diff": oriented(diff), "well": oriented(well)}


def stack(rows):
    rows[0].y = 0
    for lower, upper in zip(rows, rows[1:]):
        if (lower.name, upper.name) in SHARED:
            if lower.direction > 0 or upper.direction < 0 or lower.rail_height != upper.rail_height:
                raise LayoutError(f"rows {lower.name} and {upper.name} can't share a rail")
            upper.y = lower.y + 2 * RAIL_GAP + lower.rail_height
            continue
        low, high = lower.offsets(), upper.offsets()
        least = [lower.y + low["metal"][1] + ROW_SPACE - high["metal"][0]]
        if lower.kind == "pmos" and upper.kind == "nmos":
            least.append(lower.y + low["well"][1] + NWELL_NMOS - high["diff"][0])
        elif lower.kind == "nmos" and upper.kind == "pmos":
            least.append(lower.y + low["diff"][1] + NWELL_NMOS - high["well"][0])
        elif lower.kind == "pmos" and lower.well != upper.well:
            least.append(lower.y + low["well"][1] + NWELL_APART - high["well"][0])
        upper.y = snap(max(least) + GRID - 1)


def place_right(rows, right):
    for row in rows:
        if row.align == "right":
            x = right - sum(device.width for device in row.devices) - row.gap * (len(row.devices) - 1)
            for device in row.devices:
                device.x = x
                x += device.width + row.gap


def host(rows, row, devices):
    """The row whose band a row aligned on a device shares."""
    found = next(other for other in rows if devices[row.align] in other.devices)
    if found.direction != row.direction or found.rail_height != row.rail_height:
        raise LayoutError(f"row {row.name} can't share the band of row {found.name}")
    return found


def place_beside(rows, devices):
    for row in rows:
        if row.align in devices:
            x = devices[row.align].x
            for device in reversed(row.devices):
                x -= row.gap + device.width
                device.x = x
            row.y = host(rows, row, devices).y


def place_logic(rows, left):
    """Stage by stage, each stage as wide as its wider device."""
    logic = [row for row in rows if row.align == "logic"]
    x = left
    for index in range(len(LOGIC)):
        stage = [row.devices[index] for row in logic]
        for device in stage:
            device.x = x
        x += max(device.width for device in stage) + PIN_GAP
    return x - PIN_GAP


# DRAWING

class Index:
    """Boxes of one layer by net, so that a new box never lands too near another net."""
    BUCKET = 4000

    def __init__(self, normal, wide, above, merging=True):
        self.normal, self.wide, self.above, self.merging = normal, wide, above, merging
        self.buckets = defaultdict(list)

    def keys(self, box, margin=0):
        for i in range((box[0] - margin) // self.BUCKET, (box[2] + margin) // self.BUCKET + 1):
            for j in range((box[1] - margin) // self.BUCKET, (box[3] + margin) // self.BUCKET + 1):
                yield i, j

    def space(self, a, b):
        wide = min(a[2] - a[0], a[3] - a[1]) > self.above or min(b[2] - b[0], b[3] - b[1]) > self.above
        return self.wide if wide else self.normal

    def clash(self, box, net):
        for key in self.keys(box, self.wide):
            for other, other_net in self.buckets.get(key, ()):
                apart = gap(box, other)
                if apart < self.space(box, other) and (other_net != net or apart > 0 or
                                                       not self.merging and box != other):
                    return other, other_net
        return None

    def add(self, box, net):
        for key in self.keys(box):
            self.buckets[key].append((box, net))


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("bootstrap")
        self.index = {name: Index(*space) for name, space in SPACE.items()}
        self.index.update({name: Index(VIA_SPACE, VIA_SPACE, VIA, False) for name in ("Via1", "Via2", "Via3")})
        self.cells = {}
        self.actives = {"nmos": [], "pmos": [], "ntap": [], "ptap": []}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, box, net=None):
        x0, y0, x1, y1 = box
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if any(value % GRID for value in box):
            raise LayoutError(f"{name} box {box} is off the {GRID} nm grid")
        self.top.shapes(self.layer(name)).insert(pya.Box(*box))
        if name in self.index and net is not None:
            if hit := self.index[name].clash(box, net):
                raise LayoutError(f"{name} of {net} at {box} comes too near {hit[1]} at {hit[0]}")
            self.index[name].add(box, net)
        return box

    def via(self, name, x, y, net="via"):
        self.box(name, via_box(x, y), net)

    def pin(self, name, box, text):
        if any(value % GRID for value in box):
            raise LayoutError(f"pin {text} at {box} is off the {GRID} nm grid")
        self.top.shapes(self.layer(name, PIN_DATATYPE)).insert(pya.Box(*box))
        centre = pya.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        self.top.shapes(self.layer(name, TEXT_DATATYPE)).insert(pya.Text(text, pya.Trans(centre)))

    def free(self, name, net, box):
        return self.index[name].clash(box, net) is None

    def pcell(self, device):
        key = (device.kind, device.fingers, device.finger, device.length)
        if key not in self.cells:
            parameters = {"w": f"{device.fingers * device.finger / 1000:g}u", "l": f"{device.length / 1000:g}u",
                          "ng": device.fingers}
            cell = self.layout.create_cell(device.kind, "SG13_dev", parameters)
            if cell is None:
                raise LayoutError(f"KLayout can't create the SG13_dev {device.kind} PCell {parameters}; "
                                  "KLAYOUT_PATH must hold the kit's klayout folder")
            check_pcell(self.layout, cell, device)
            self.cells[key] = cell
        return self.cells[key]


def check_pcell(layout, cell, device):
    def boxes(name):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
        return sorted({(box.left, box.bottom, box.right, box.top) for box in (shape.bbox() for shape in region.each())})

    columns = sorted({(x0, x1) for x0, y0, x1, y1 in boxes("Metal1")})
    gates = sorted({(x0, x1) for x0, y0, x1, y1 in boxes("GatPoly")})
    active = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox()
    expected = (0, 0, device.width, device.finger)
    if (columns != device.columns() or gates != device.gates()
            or (active.left, active.bottom, active.right, active.top) != expected):
        raise LayoutError(f"the {device.kind} PCell of {device.fingers} x {device.finger} nm / {device.length} nm is "
                          "not drawn as this script expects")


def contacts(low, high):
    """Centres of a row of contacts within low..high, each enclosed by CONT_ENCLOSURE."""
    count = (high - low - 2 * CONT_ENCLOSURE - CONT) // CONT_PITCH + 1
    if count < 1:
        return []
    start = snap((low + high - (count - 1) * CONT_PITCH) / 2)
    return [start + index * CONT_PITCH for index in range(count)]


def draw_device(drawing, row, device):
    cell = drawing.pcell(device)
    trans = pya.Trans(pya.Trans.R0 if row.direction > 0 else pya.Trans.M0, device.x, row.y)
    drawing.top.insert(pya.CellInstArray(cell.cell_index(), trans))
    drawing.actives[device.kind].append(row.box(device.x, 0, device.x + device.width, device.finger))

    # source columns run into the rail; drain columns get a pad under each via
    pad = max(STUB, COLUMN + math.ceil(max(0, M1_AREA - COLUMN * device.finger) / (2 * VIA_REACH) / 10) * 10)
    vias = device.strap_vias()
    for index, (x0, x1) in enumerate(device.columns()):
        if index % 2 == 0:
            drawing.box("Metal1", row.box(device.x + x0, -RAIL_GAP - 50, device.x + x1, 0))
            continue
        centre = device.x + (x0 + x1) // 2
        drawing.box("Metal1", row.box(centre - pad // 2, min(vias) - VIA_REACH, centre + pad // 2,
                                      max(vias) + VIA_REACH))
        for y in vias:
            drawing.via("Via1", centre, row.local(y, y)[0])

    # gate bar
    low, high = device.bar_span()
    for x0, x1 in device.gates():
        drawing.box("GatPoly", row.box(device.x + x0, device.finger, device.x + x1, device.finger + POLY_BAR[0] + 40))
    drawing.box("GatPoly", row.box(low, device.finger + POLY_BAR[0], high, device.finger + POLY_BAR[1]))
    centres = contacts(low, high)
    if not centres:
        raise LayoutError(f"{device.name}: no gate contact fits")
    y0, y1 = row.local(device.finger + GATE_CONT[0], device.finger + GATE_CONT[1])
    for x in centres:
        drawing.box("Cont", (x - CONT // 2, y0, x + CONT // 2, y1))


def draw_tie(drawing, kind, x0, x1, y0, y1):
    drawing.box("Activ", (x0, y0, x1, y1))
    drawing.actives[kind].append((x0, y0, x1, y1))
    if kind == "ptap":
        drawing.box("pSD", (x0 - PSD_TIE, y0 - PSD_TIE, x1 + PSD_TIE, y1 + PSD_TIE))
    middle = (y0 + y1) // 2 // GRID * GRID
    for x in contacts(x0, x1):
        drawing.box("Cont", (x - CONT // 2, middle - CONT // 2, x + CONT // 2, middle + CONT // 2))


@dataclass
class Pin:
    net: str
    layer: str               # Metal1 or Metal2, or Metal4 beside Cb
    low: int                 # where a drop may land
    high: int
    y: int
    prefer: int = 0          # -1 the low end, +1 the high end, 0 the middle


@dataclass
class Plan:
    rows: list
    left: int
    right: int
    bottom: int
    top: int
    mim: tuple               # MIM box
    spines: dict


def draw_rows(drawing, plan):
    """Devices, gate bars, straps and rails of every row; returns the pins that the router joins."""
    pins = []
    rails = defaultdict(list)
    for row in plan.rows:
        for device in row.devices:
            draw_device(drawing, row, device)

        # Gate bars run out into the gap on their left and straps and rails into the one on their right, so
        # that each pin of a narrow device has room for a drop of its own.
        for devices, net in row.segments("gate"):
            low, high = devices[0].bar_span()[0], devices[-1].bar_span()[1]
            before, _ = row.neighbours(devices[0])
            if before is None:
                low = min(low, devices[0].x - row.gap + PIN_CLEAR)
            elif before.finger <= devices[0].finger:
                low = min(low, before.x + before.width + PIN_CLEAR)
            y0, y1 = row.bar_y(devices[0])
            drawing.box("Metal1", (low, y0, high, y1), net)
            pins.append(Pin(net, "Metal1", low + VIA_REACH, high - VIA_REACH, (y0 + y1) // 2, -1))

        # straps; VA runs on to its spine
        for devices, net in row.segments("strap"):
            low, high = devices[0].strap_span()[0], devices[-1].strap_span()[1]
            high = max(high, reach_right(row, devices[-1]))
            y = row.strap_y(devices[0])
            width = devices[0].strap_width
            if net == OUTPUT:
                spine = plan.spines[OUTPUT]
                high = spine[2] - 100
                for vy in strap_rows(devices[0], row):
                    for x in range(spine[0] + 200, spine[2] - 200 - VIA // 2 + 1, VIA_PITCH):
                        drawing.via("Via2", x + VIA // 2, vy)
            drawing.box("Metal2", (low, y - width // 2, high, y + width // 2), net)
            if net != OUTPUT:
                pins.append(Pin(net, "Metal2", low + VIA_REACH, high - VIA_REACH, y, 1))

        for devices, net in row.segments("rail"):
            high = devices[-1].x + devices[-1].width
            if net not in SUPPLIES and net != INPUT:
                high = max(high, reach_right(row, devices[-1]))
            rails[row.rail_y(), net].append((devices[0].x, high, row))

    # rails, the pieces of rows that share one merged; VIN runs on to its spine
    for ((y0, y1), net), spans in sorted(rails.items(), key=lambda item: (item[0][0], item[0][1])):
        spans.sort(key=lambda span: span[0])
        merged = [list(spans[0])]
        for x0, x1, row in spans[1:]:
            if x0 <= merged[-1][1] + UNIT_GAP:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1, row])
        for x0, x1, row in merged:
            if net == INPUT:
                x0 = plan.spines[INPUT][0] + 100
            drawing.box("Metal1", (x0, y0, x1, y1), net)
            if row.tied(net):
                kind = "ntap" if row.kind == "pmos" else "ptap"
                ty0, ty1 = row.local(-TIE_CENTRE - TIE // 2, -TIE_CENTRE + TIE // 2)
                draw_tie(drawing, kind, x0, x1, ty0, ty1)
            if net == INPUT:
                draw_input_rail(drawing, plan, x0, x1, y0, y1)
                continue
            pieces = max(1, (x1 - x0) // SUPPLY_PIECE) if net in SUPPLIES else 1
            for index in range(pieces):
                low = x0 + (x1 - x0) * index // pieces
                high = x0 + (x1 - x0) * (index + 1) // pieces
                pins.append(Pin(net, "Metal1", snap(low + VIA_REACH + GRID - 1), snap(high - VIA_REACH),
                                (y0 + y1) // 2 // GRID * GRID, 0 if net in SUPPLIES else 1))
    return pins


def reach_right(row, device):
    _, after = row.neighbours(device)
    return (after.x if after else device.x + device.width + row.gap) - PIN_CLEAR


def strap_rows(device, row):
    return [row.local(y, y)[0] for y in device.strap_vias()]


def draw_input_rail(drawing, plan, x0, x1, y0, y1):
    """Metal2 over the VIN rail, two rows of Via1 along it and Via2 where it meets the spine."""
    drawing.box("Metal2", (x0, y0, x1, y1), INPUT)
    ys = [(y0 + y1) // 2 - VIA_PITCH // 2, (y0 + y1) // 2 + VIA_PITCH // 2] if y1 - y0 >= 2 * VIA_PITCH else \
        [(y0 + y1) // 2]
    ys = [y // GRID * GRID for y in ys]
    first = math.ceil((x0 + VIA_REACH) / VIA_PITCH)
    last = math.floor((x1 - VIA_REACH) / VIA_PITCH)
    for index in range(first, last + 1):
        for y in ys:
            drawing.via("Via1", index * VIA_PITCH, y)
    spine = plan.spines[INPUT]
    for x in range(spine[0] + 200, spine[2] - 200 - VIA // 2 + 1, VIA_PITCH):
        for y in ys:
            drawing.via("Via2", x + VIA // 2, y)


def draw_mim(drawing, plan, bootstrap):
    """Cb with its top plate taken past the plate to a Metal5 island, and both plates stacked down to Metal4 pads."""
    x0, y0, x1, y1 = plan.mim
    drawing.box("MIM", plan.mim)
    plate = (x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x1 + PLATE_MARGIN, y1 + PLATE_MARGIN)
    drawing.box("Metal5", plate, "CBN")
    pad = (x0 + PAD_INSET, y0 + PAD_INSET, x1 - PAD_INSET, y1 - PAD_INSET)
    drawing.box("TopMetal1", pad)
    columns = (pad[2] - pad[0] - 2 * VMIM_MARGIN - VMIM) // VMIM_PITCH + 1
    rows = (pad[3] - pad[1] - 2 * VMIM_MARGIN - VMIM) // VMIM_PITCH + 1
    if columns < 1 or rows < 1:
        raise LayoutError(f"Cb of {bootstrap.cb_w_um:g} x {bootstrap.cb_l_um:g} um holds no Vmim")
    left = snap((pad[0] + pad[2] - (columns - 1) * VMIM_PITCH - VMIM) / 2)
    bottom = snap((pad[1] + pad[3] - (rows - 1) * VMIM_PITCH - VMIM) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * VMIM_PITCH, bottom + j * VMIM_PITCH
            drawing.box("Vmim", (x, y, x + VMIM, y + VMIM))

    # top plate: TopMetal1 strip out to TopVia1 on an island of Metal5; both plates reach Metal4 pads
    island_x = plate[2] + ISLAND_SPACE + ISLAND // 2
    island_y = clamp(net_y(plan, "CBP"), pad[1] + TOP_STRIP // 2, pad[3] - TOP_STRIP // 2)
    drawing.box("TopMetal1", (pad[2] - TOP_STRIP, island_y - TOP_STRIP // 2, island_x + TOP_VIA_REACH,
                              island_y + TOP_STRIP // 2))
    drawing.box("TopVia1", via_box(island_x, island_y, TOP_VIA))

    # the bottom plate's pad sits inside the plate's edge, apart from the island, so that their trunks pass
    low, high = plate[1] + ISLAND // 2 + 100, plate[3] - ISLAND // 2 - 100
    bottom_y = clamp(net_y(plan, "CBN"), low, high)
    if abs(bottom_y - island_y) < STACK_APART:
        bottom_y = island_y - STACK_APART if island_y - STACK_APART >= low else island_y + STACK_APART
    pins = []
    for x, y, net in ((island_x, island_y, "CBP"), (plate[2] - ISLAND // 2 - 100, bottom_y, "CBN")):
        square = (x - ISLAND // 2, y - ISLAND // 2, x + ISLAND // 2, y + ISLAND // 2)
        if net == "CBP":
            drawing.box("Metal5", square, net)
        drawing.box("Metal4", square, net)
        for dx in (-STACK_VIA, STACK_VIA):
            for dy in (-STACK_VIA, STACK_VIA):
                drawing.box("Via4", via_box(x + dx, y + dy))
        reach = (ISLAND - DROP) // 2
        pins.append(Pin(net, "Metal4", x - reach, x + reach, y))

    # other nets' trunks keep out from under the bottom plate
    drawing.index["Metal4"].add(plate, "CBN")
    return pins


def clamp(value, low, high):
    return min(max(value, low), high)


def net_y(plan, net):
    """Mean y of the rails and straps of a net."""
    ys = []
    for row in plan.rows:
        for device in row.devices:
            if device.rail == net:
                ys.append(sum(row.rail_y()) // 2)
            if device.strap == net:
                ys.append(row.strap_y(device))
    if not ys:
        raise LayoutError(f"no device reaches {net}")
    return snap(sum(ys) / len(ys))


def draw_wells(drawing, plan):
    runs = []
    for index, row in enumerate(plan.rows):
        if row.kind != "pmos":
            continue
        previous = plan.rows[index - 1] if index else None
        if previous is None or previous.kind != "pmos" or previous.well != row.well:
            runs.append((row.well, []))
        runs[-1][1].append(row)
    wells = []
    for net, rows in runs:
        region = pya.Region()
        for row in rows:
            for device in row.devices:
                region.insert(pya.Box(*row.box(device.x, 0, device.x + device.width, device.finger))
                              .enlarged(NWELL_PMOS, NWELL_PMOS))
        bound = region.bbox()
        for box in drawing.actives["ntap"]:
            if (bound.bottom - NWELL_PMOS <= (box[1] + box[3]) // 2 <= bound.top + NWELL_PMOS
                    and box[0] < bound.right and box[2] > bound.left):
                region.insert(pya.Box(*box).enlarged(NWELL_NTAP, NWELL_NTAP))
        bound = region.bbox()
        wells.append((net, drawing.box("NWell", (bound.left, bound.bottom, bound.right, bound.top))))

        # one pSD over each row, so that the devices' own do not leave slivers between them
        for row in rows:
            x0 = min(device.x for device in row.devices) - PSD_PMOS[0]
            x1 = max(device.x + device.width for device in row.devices) + PSD_PMOS[0]
            drawing.box("pSD", row.box(x0, -PSD_PMOS[1], x1, row.tallest + PSD_PMOS[1]))

    for kind in ("nmos", "ptap"):
        for box in drawing.actives[kind]:
            for _, well in wells:
                if gap(box, well) < NWELL_NMOS:
                    raise LayoutError(f"an {kind} active at {box} is within {NWELL_NMOS} nm of the NWell at {well}")
    for index, (net, well) in enumerate(wells):
        for other_net, other in wells[index + 1:]:
            if other_net != net and gap(well, other) < NWELL_APART:
                raise LayoutError(f"the NWells of {net} and {other_net} are closer than {NWELL_APART} nm")
    return wells


# ROUTING
# Every pin gets a Metal3 drop to a Metal4 trunk of its net. A net whose pins lie far apart in y gets a trunk
# for each group, and a Metal5 riser at the right edge joins the trunks.

def clusters(pins):
    pins = sorted(pins, key=lambda pin: pin.y)
    groups = [[pins[0]]]
    for pin in pins[1:]:
        if pin.y - groups[-1][-1].y > CLUSTER_GAP:
            groups.append([])
        groups[-1].append(pin)
    return groups


def trunk_span(pins, riser=None):
    reach_low = min(pin.low for pin in pins) - VIA_REACH
    reach_high = max(pin.high for pin in pins) + VIA_REACH
    left, right = min(pin.high for pin in pins), max(pin.low for pin in pins)
    low, high = min(left, right) - VIA_REACH - TRUNK_SLACK, max(left, right) + VIA_REACH + TRUNK_SLACK
    low, high = max(low, reach_low), min(high, reach_high)
    if riser is not None:
        low, high = min(low, riser - VIA_REACH), max(high, riser + VIA_REACH)
    return widened(low, high, MIN_TRUNK)


def route(drawing, plan, pins, early=()):
    by_net = defaultdict(list)
    for pin in pins:
        if pin.low > pin.high:
            raise LayoutError(f"a pin of {pin.net} at y {pin.y} is too short for a via")
        by_net[pin.net].append(pin)
    routed = {net: found for net, found in by_net.items() if len(found) > 1 or net in BOOTSTRAP_PORTS}

    def order(net):
        found = routed[net]
        span = max(pin.low for pin in found) - min(pin.high for pin in found)
        return (net not in PRIORITY, PRIORITY.index(net) if net in PRIORITY else 0, -span, net)

    trunks, risers = [], {}
    for net in sorted(routed, key=order):
        groups = clusters(routed[net])
        riser = None
        if len(groups) > 1:
            riser = plan.right - RISER_PITCH // 2 - len(risers) * RISER_PITCH
            risers[net] = riser
        for group in groups:
            low, high = trunk_span(group, riser)
            ys = sorted(pin.y for pin in group)
            preferred = snap(ys[(len(ys) - 1) // 2])
            for step in range(0, 2 * (plan.top - plan.bottom) // TRUNK_STEP + 2):
                y = preferred + (step + 1) // 2 * TRUNK_STEP * (1 if step % 2 else -1)
                box = (low, y - TRUNK // 2, high, y + TRUNK // 2)
                if plan.bottom + TRUNK <= y <= plan.top - TRUNK and drawing.free("Metal4", net, box):
                    drawing.index["Metal4"].add(box, net)
                    trunks.append((net, group, low, high, y))
                    break
            else:
                raise CrowdedError(f"no room for a Metal4 trunk of {net}")

    # drops, those of least room first
    def room(task):
        pin, (_, _, low, high, _) = task
        return min(pin.high, high - VIA_REACH) - max(pin.low, low + VIA_REACH)

    drops = defaultdict(list)
    tasks = [(pin, trunk) for trunk in trunks for pin in trunk[1]]
    tasks.sort(key=lambda task: (signature(task[0]) not in early, room(task), task[0].net, task[0].y, task[0].low))
    for pin, trunk in tasks:
        _, _, low, high, ty = trunk
        start, end = max(pin.low, low + VIA_REACH), min(pin.high, high - VIA_REACH)
        if start > end:
            raise LayoutError(f"a pin of {pin.net} at y {pin.y} does not reach its trunk")
        preferred = snap(min(max((pin.low + pin.high) / 2, start), end))
        if pin.prefer:
            preferred = start if pin.prefer < 0 else snap(end)
        for step in range(0, 2 * (end - start) // GRID + 2):
            x = preferred + (step + 1) // 2 * 2 * GRID * (1 if step % 2 else -1)
            if start <= x <= end and not drop_clash(drawing, pin, x, ty):
                draw_drop(drawing, pin, x, ty)
                drops[id(trunk)].append((x, pin, ty))
                break
        else:
            layer, (box, net) = drop_clash(drawing, pin, preferred, ty)
            raise CrowdedError(f"no room for the drop of {pin.net} from y {pin.y} to {ty} between x {start} and "
                               f"{end}: {layer} of {net} at {box}", signature(pin))

    for trunk in trunks:
        net, _, low, high, y = trunk
        xs = [x for x, _, _ in drops[id(trunk)]] + ([risers[net]] if net in risers else [])
        x0, x1 = widened(min(xs) - VIA_REACH, max(xs) + VIA_REACH, MIN_TRUNK)
        if x0 < low:
            x0, x1 = low, low + (x1 - x0)
        if x1 > high:
            x0, x1 = high - (x1 - x0), high
        drawing.top.shapes(drawing.layer("Metal4")).insert(pya.Box(x0, y - TRUNK // 2, x1, y + TRUNK // 2))
    for net, x in risers.items():
        ys = [y for trunk_net, _, _, _, y in trunks if trunk_net == net]
        for y in ys:
            drawing.box("Via4", via_box(x, y))
        riser = (x - RISER // 2, min(ys) - VIA_REACH, x + RISER // 2, max(ys) + VIA_REACH)
        if drawing.index["Metal5"].clash(riser, net):
            raise CrowdedError(f"the Metal5 riser of {net} comes too near Cb")
        drawing.box("Metal5", riser, net)
    return {net: [drop for trunk in trunks if trunk[0] == net for drop in drops[id(trunk)]] for net in routed}


def signature(pin):
    return pin.net, pin.layer, pin.y, pin.low


def drop_shape(pin, x, ty):
    low, high = widened(min(pin.y, ty) - VIA_REACH, max(pin.y, ty) + VIA_REACH, MIN_DROP)
    return (x - DROP // 2, low, x + DROP // 2, high)


def drop_parts(pin, x, ty):
    if pin.layer == "Metal4":
        return [("Metal4", drop_shape(pin, x, ty))]
    parts = [("Metal3", drop_shape(pin, x, ty)), ("Via3", via_box(x, ty))]
    if pin.layer in ("Metal1", "Metal2"):
        parts.append(("Via2", via_box(x, pin.y)))
    if pin.layer == "Metal1":
        parts += [("Via1", via_box(x, pin.y)), ("Metal2", (x - PAD // 2, pin.y - STRAP // 2, x + PAD // 2,
                                                           pin.y + STRAP // 2))]
    return parts


def drop_clash(drawing, pin, x, ty):
    for layer, box in drop_parts(pin, x, ty):
        net = "via" if layer.startswith("Via") else pin.net
        if hit := drawing.index[layer].clash(box, net):
            return layer, hit
    return None


def draw_drop(drawing, pin, x, ty):
    for layer, box in drop_parts(pin, x, ty):
        drawing.box(layer, box, "via" if layer.startswith("Via") else pin.net)


# PLAN

def plan_layout(bootstrap, elements, beside_names):
    devices = make_devices(bootstrap, elements)
    rows = [Row(name, direction, align, [devices[device] for device in names])
            for name, direction, align, names in ROWS]
    by_name = {row.name: row for row in rows}
    for row in rows:
        if row.kind == "pmos" and row.well == "VSS":
            raise LayoutError(f"row {row.name}: a PMOS can't have its bulk on VSS")

    left = SPINE + SPINE_GAP
    logic_right = place_logic(rows, left)
    cb_w, cb_l = round(bootstrap.cb_w_um * 1000), round(bootstrap.cb_l_um * 1000)
    mim_block = cb_w + 2 * PLATE_MARGIN + ISLAND_SPACE + ISLAND + MIM_GAP

    def row_width(row):
        return sum(device.width for device in row.devices) + row.gap * (len(row.devices) - 1)

    sampler = [row for row in rows if any(INPUT in (device.rail, device.strap) for device in row.devices)]
    beside = [by_name[name] for name in beside_names]
    rights = [logic_right, left + mim_block + max(row_width(row) for row in beside)]
    rights += [left + row_width(row) for row in rows if row.align == "right"]

    # a row beside a device keeps its gate bars' run-out clear of Cb's plate
    plate_right = left + cb_w + 2 * PLATE_MARGIN
    for row in rows:
        if row.align in devices:
            target = host(rows, row, devices)
            before = target.devices[:target.devices.index(devices[row.align])]
            rights.append(plate_right + row.gap - PIN_CLEAR + row_width(row) + row.gap + row_width(target)
                          - sum(device.width + target.gap for device in before))
    right = max(rights)
    place_right(rows, right)
    stack([row for row in rows if row.align not in devices])
    place_beside(rows, devices)

    # Cb's plate level with the lowest metal of the rows beside it
    plate_bottom = min(row.y + row.offsets()["metal"][0] for row in beside)
    mim = (left + PLATE_MARGIN, plate_bottom + PLATE_MARGIN, left + PLATE_MARGIN + cb_w,
           plate_bottom + PLATE_MARGIN + cb_l)

    bottom = min(row.y + row.offsets()["metal"][0] for row in rows)
    top = max([row.y + row.offsets()["metal"][1] for row in rows] + [mim[3] + PLATE_MARGIN])

    # VIN and VA spines over the sampler rows
    low = min(row.y + row.offsets()["metal"][0] for row in sampler)
    high = max(row.y + row.offsets()["metal"][1] for row in sampler)
    spines = {INPUT: (0, low, SPINE, high), OUTPUT: (right + SPINE_GAP, low, right + SPINE_GAP + SPINE, high)}
    return Plan(rows, 0, right + SPINE_GAP + SPINE, bottom, top, mim, spines)


def area(plan):
    return (plan.right - plan.left) * (plan.top - plan.bottom)


def draw(bootstrap, elements):
    """The arrangement of least area that can be routed; drops that found no room go first on the next try."""
    crowded = None
    for plan in sorted((plan_layout(bootstrap, elements, names) for names in BESIDE_MIM), key=area):
        early = []
        for _ in range(RETRIES):
            try:
                return draw_plan(bootstrap, plan, early)
            except CrowdedError as error:
                crowded = error
                if error.pin is None or error.pin in early:
                    break
                early.append(error.pin)
    raise crowded


def draw_plan(bootstrap, plan, early=()):
    drawing = Drawing()
    for net, spine in plan.spines.items():
        drawing.box("Metal3", spine, net)
    pins = draw_rows(drawing, plan)
    pins += draw_mim(drawing, plan, bootstrap)
    draw_wells(drawing, plan)
    drops = route(drawing, plan, pins, early)

    # ports
    for net in (INPUT, OUTPUT):
        x0, y0, x1, y1 = plan.spines[net]
        middle = snap((y0 + y1) / 2)
        drawing.pin("Metal3", (x0, middle - SPINE // 2, x1, middle + SPINE // 2), net)
    for net in SUPPLIES:
        row = next(row for row in plan.rows if any(device.rail == net for device in row.devices))
        device = next(device for device in row.devices if device.rail == net)
        y0, y1 = row.rail_y()
        drawing.pin("Metal1", (device.x, y0, device.x + device.width, y1), net)
    for net in BOOTSTRAP_PORTS:
        if net in SUPPLIES or net in (INPUT, OUTPUT):
            continue
        if not drops.get(net):
            raise LayoutError(f"port {net} has no drop to label")
        x, pin, ty = max(drops[net], key=lambda drop: abs(drop[1].y - drop[2]))
        x0, y0, x1, y1 = drop_shape(pin, x, ty)
        middle = snap((y0 + y1) / 2)
        drawing.pin("Metal3", (x0, middle - DROP // 2, x1, middle + DROP // 2), net)

    labelled = {shape.text.string for layer in drawing.layout.layer_indexes()
                for shape in drawing.top.shapes(layer).each(pya.Shapes.STexts)}
    if labelled != set(BOOTSTRAP_PORTS):
        raise LayoutError(f"ports labelled {sorted(labelled)}, expected {list(BOOTSTRAP_PORTS)}")
    return drawing, plan


def main():
    design_path, gds_path = globals().get("design"), globals().get("gds")
    if not design_path or not gds_path:
        raise LayoutError("run with -rd design=DESIGN.toml -rd gds=OUT.gds")
    path = Path(design_path)
    if not path.is_file():
        raise LayoutError(f"{design_path}: no such design file")
    table = tomllib.loads(path.read_text())
    bootstrap = parse_bootstrap(table.get("bootstrap"), f"{design_path} [bootstrap]")
    elements = read_template(CELLS / "bootstrap.spice")
    drawing, plan = draw(bootstrap, elements)
    if len(drawing.layout.top_cells()) != 1:
        raise LayoutError("the layout has more than one top cell")
    out = Path(gds_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    # without KLayout's context cell, which would stand beside bootstrap as a second top cell
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(str(out), options)
    box = drawing.top.dbbox()
    print(f"bootstrap: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"wrote {out}")


main()
