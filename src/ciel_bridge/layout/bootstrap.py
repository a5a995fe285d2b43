import math
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import pya

from ..frontend import BOOTSTRAP_PORTS, BOOTSTRAP_ROLES, CELLS, parse_bootstrap
from . import LayoutError, klayout, read_design
from .geometry import clamp, contacts, gap, outward, reach, snap, via_box, widened
from .mos import (GATE_BAR, PSD_PMOS, RAIL_GAP, SOURCE_REACH, STRAP, TIE, TIE_CENTRE, Fingers, drawn_size,
                  pad_width)
from .router import CrowdedError, retry_crowded
from .rules import (GRID, M5_WIDE_SPACE, MIM_M5_ENCLOSURE, NWELL_APART, NWELL_NMOS, NWELL_NTAP, NWELL_PMOS,
                    RULES, SPACE, TM1_WIDTH, TV1_SIZE, TV1_TM1_ENCLOSURE, VIA, VIA_REACH, VIA_SPACE, VMIM,
                    VMIM_PITCH)

# CHOICES (nm)
VIA_PITCH = VIA + VIA_SPACE
NARROW_STRAP = 200           # keeps a pad on the gate bar of a short finger clear of the strap
NARROW_FINGER = 400
WIDE_STRAP = 700             # VA straps, two vias on each column
WIDE_FINGER = 1000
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
UNIT_GAP = 500               # between the devices of the sampler rows, which the router hardly uses
PIN_GAP = 800                # elsewhere, room for the drops of narrow devices
PIN_CLEAR = 300              # a bar, strap or rail run out into a gap stops this short of the next device
PLAIN_RAIL = 400
TIE_RAIL = 460
INPUT_RAIL = 800             # VIN, doubled on Metal2
ROW_SPACE = 300
SPINE = 1500
SPINE_GAP = 600
SUPPLY_PIECE = 5000          # a supply rail gets a drop for every piece this long

# Metal1 is left out, so that rails, bars and columns are drawn unchecked
SPACES = {name: SPACE[name] for name in ("Metal2", "Metal3", "Metal4")}
SPACES["Metal5"] = (RULES["Mn.b"], M5_WIDE_SPACE, RULES["Mn.e_w"])
SPACES.update({name: (VIA_SPACE, VIA_SPACE, VIA, False) for name in ("Via1", "Via2", "Via3")})

# MIM (nm)
PLATE_MARGIN = MIM_M5_ENCLOSURE
PAD_INSET = 800
VMIM_MARGIN = 100
TOP_VIA_REACH = TV1_SIZE // 2 + TV1_TM1_ENCLOSURE
ISLAND = 900
ISLAND_SPACE = M5_WIDE_SPACE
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
class Device(Fingers):
    gate: str
    rail: str
    strap: str
    bulk: str
    x: int = 0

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

    def strap_span(self):
        centres = [(x0 + x1) // 2 for x0, x1 in self.columns()[1::2]]
        low, high = widened(min(centres) - VIA_REACH, max(centres) + VIA_REACH, MIN_WIRE)
        shift = max(0, high - self.width) if high - low <= self.width else 0
        return self.x + low - shift, self.x + high - shift

    def bar_span(self):
        low, high = self.bar()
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
        finger, length = drawn_size(name, size)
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

class Drawing(klayout.Drawing):
    """The sampler's drawing, which keeps the actives for the well checks."""

    def __init__(self):
        super().__init__("bootstrap", SPACES)
        self.actives = {"nmos": [], "pmos": [], "ntap": [], "ptap": []}


def draw_device(drawing, row, device):
    drawing.place(device, device.x, row.y, "R0" if row.direction > 0 else "M0")
    drawing.actives[device.kind].append(row.box(device.x, 0, device.x + device.width, device.finger))

    # source columns run into the rail; drain columns get a pad under each via
    pad = pad_width(device.finger, VIA_REACH)
    vias = device.strap_vias()
    for index, (x0, x1) in enumerate(device.columns()):
        if index % 2 == 0:
            drawing.box("Metal1", row.box(device.x + x0, -RAIL_GAP - SOURCE_REACH, device.x + x1, 0))
            continue
        centre = device.x + (x0 + x1) // 2
        drawing.box("Metal1", row.box(centre - pad // 2, min(vias) - VIA_REACH, centre + pad // 2,
                                      max(vias) + VIA_REACH))
        for y in vias:
            drawing.via("Via1", centre, row.local(y, y)[0])

    def local_box(x0, y0, x1, y1):
        return row.box(device.x + x0, y0, device.x + x1, y1)

    klayout.gate(drawing, device, local_box, device.finger, centred=contacts, extend=True)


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
                drawing.actives[kind].append(klayout.tie(drawing, kind, (x0, ty0, x1, ty1), centred=contacts))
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
    island_y = clamp(net_y(plan, "CBP"), pad[1] + TM1_WIDTH // 2, pad[3] - TM1_WIDTH // 2)
    drawing.box("TopMetal1", (pad[2] - TM1_WIDTH, island_y - TM1_WIDTH // 2, island_x + TOP_VIA_REACH,
                              island_y + TM1_WIDTH // 2))
    drawing.box("TopVia1", via_box(island_x, island_y, TV1_SIZE))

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
    drawing.note("Metal4", plate, "CBN")
    return pins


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
            for y in outward(preferred, TRUNK_STEP, 2 * (plan.top - plan.bottom) // TRUNK_STEP + 2):
                box = (low, y - TRUNK // 2, high, y + TRUNK // 2)
                if plan.bottom + TRUNK <= y <= plan.top - TRUNK and drawing.free("Metal4", net, box):
                    drawing.note("Metal4", box, net)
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
        for x in outward(preferred, 2 * GRID, 2 * (end - start) // GRID + 2):
            if start <= x <= end and drop_free(drawing, pin, x, ty):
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
        drawing.insert("Metal4", (x0, y - TRUNK // 2, x1, y + TRUNK // 2))
    for net, x in risers.items():
        ys = [y for trunk_net, _, _, _, y in trunks if trunk_net == net]
        for y in ys:
            drawing.box("Via4", via_box(x, y))
        riser = (x - RISER // 2, min(ys) - VIA_REACH, x + RISER // 2, max(ys) + VIA_REACH)
        if not drawing.free("Metal5", net, riser):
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


def part_net(layer, pin):
    return "via" if layer.startswith("Via") else pin.net


def drop_free(drawing, pin, x, ty):
    return all(drawing.free(layer, part_net(layer, pin), box) for layer, box in drop_parts(pin, x, ty))


def drop_clash(drawing, pin, x, ty):
    """The first part of a drop that comes too near another net, as (layer, (box, net))."""
    for layer, box in drop_parts(pin, x, ty):
        if hit := drawing.index[layer].clash(box, part_net(layer, pin)):
            return layer, hit
    return None


def draw_drop(drawing, pin, x, ty):
    for layer, box in drop_parts(pin, x, ty):
        drawing.box(layer, box, part_net(layer, pin))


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
        try:
            return retry_crowded(lambda early: draw_plan(bootstrap, plan, early), RETRIES)
        except CrowdedError as error:
            crowded = error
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

    drawing.check_ports(BOOTSTRAP_PORTS)
    return drawing, plan


def main(variables):
    design_path, gds_path, table = read_design(variables)
    bootstrap = parse_bootstrap(table.get("bootstrap"), f"{design_path} [bootstrap]")
    elements = read_template(CELLS / "bootstrap.spice")
    drawing, plan = draw(bootstrap, elements)
    width, height = drawing.write(gds_path)
    print(f"bootstrap: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, wrote {Path(gds_path)}")
