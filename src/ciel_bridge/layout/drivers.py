import time
from dataclasses import dataclass, field
from pathlib import Path

import pya

from ..frontend import BITS, DRIVERS_PORTS, parse_drivers
from . import LayoutError, read_design
from .geometry import centred, offsets, reach, snap, via_box, widened
from .klayout import Drawing, gate, tie
from .mos import GATE_BAR, PSD_PMOS, RAIL_GAP, SOURCE_REACH, STRAP, STUB, TIE, Fingers, drawn_size, pad_width
from .router import Tracks
from .rules import ARRAY_VIA_SPACE, M1_AREA, NWELL_PMOS, RULES, SPACE, VIA, VIA_END, VIA_SPACE

# Searches keep the wide-line space on every metal, so no neighbour's width has to be looked at.
SEARCH_SPACE = {"Metal1": SPACE["Metal1"][1], "Metal2": SPACE["Metal2"][1], "Metal3": SPACE["Metal3"][1],
                "Via1": VIA_SPACE, "Via2": VIA_SPACE}
MIN_WIRE = RULES["Mn.d"] // RULES["Mn.a"]     # shortest Metal2 or Metal3 of the least width

# DEVICE ROWS (nm)
WIDE_STRAP = 700             # drains of the output devices, two cuts high

# CHANNELS (nm)
TRACK = 200
TRACK_PITCH = 500
TRACK_MARGIN = 370           # gate bar to the nearest track centre
TRACK_SPACE = 2 * max(reach(2), MIN_WIRE // 2) + SEARCH_SPACE["Metal2"]
OUT_TRACK = 700              # output tracks, two cuts high
OUT_PITCH = 940
OUT_MARGIN = 590
TOP_MARGIN = 900             # last output track to the top edge
VERTICAL = 220
WIDE_VERTICAL = 620          # two cuts wide
PIN_WIDTH = 600              # as the array's Metal3 buses
PIN_PITCH = 1200
PORT_HEIGHT = 600

# SUPPLIES (nm)
SUPPLY_RAIL = 1000
REF_RAIL = 2000              # VREFP and VREFN carry the DAC's charge
RAIL_SPACE = 400
TIE_INSET = 400
STRAP_WIDTH = 620            # supplies between rails
STRAP_SPACE = 300

# FLOORPLAN (nm)
COLUMN_GAP = 1200            # between driver columns; each gap takes the gate link of its column
RESET_GAP = 2600             # reset device to the nearest driver, with the VSS strap between
SLOT_GAP = 600
EDGE = 400
TIERS = 2


# DEVICES

@dataclass
class Device(Fingers):
    gate: str
    drain: str
    source: str
    wide: bool = False
    x: int = 0
    row: "Row" = None
    strap_span: list = None

    @property
    def right(self):
        return self.x + self.width

    @property
    def cuts(self):
        """Cut rows on the drain: two where a wide strap fits the finger."""
        return 2 if self.wide and self.finger >= WIDE_STRAP + 100 else 1

    @property
    def strap_height(self):
        return WIDE_STRAP if self.cuts == 2 else STRAP

    def drains(self):
        return [self.x + (x0 + x1) // 2 for x0, x1 in self.columns()[1::2]]

    def bar_span(self):
        low, high = self.bar()
        return self.x + low, self.x + high


def devices_of(drivers):
    found = {}

    def add(name, role, kind, gate, drain, source, wide=False):
        mos = drivers.devices[role]
        finger, length = drawn_size(role, mos)
        found[name] = Device(name, kind, mos.fingers, finger, length, gate, drain, source, wide)

    add("XSP", "inverter_up", "pmos", "SAMPLE", "SAMPLEB", "VDD")
    add("XSN", "inverter_down", "nmos", "SAMPLE", "SAMPLEB", "VSS")
    add("XRP", "reset_p", "nmos", "SAMPLE", "BRP", "VREFN")
    add("XRN", "reset_n", "pmos", "SAMPLEB", "BRN", "VREFP")
    for bit in BITS:
        add(f"XF{bit}P", f"pre_up{bit}", "pmos", f"D{bit}", f"DB{bit}", "VDD")
        add(f"XF{bit}N", f"pre_down{bit}", "nmos", f"D{bit}", f"DB{bit}", "VSS")
        add(f"XG{bit}P", f"pre_up{bit}", "pmos", f"DB{bit}", f"DD{bit}", "VDD")
        add(f"XG{bit}N", f"pre_down{bit}", "nmos", f"DB{bit}", f"DD{bit}", "VSS")
        add(f"XP{bit}P", f"up{bit}", "pmos", f"DB{bit}", f"DP{bit}", "VREFP", True)
        add(f"XP{bit}N", f"down{bit}", "nmos", f"DB{bit}", f"DP{bit}", "VREFN", True)
        add(f"XN{bit}P", f"up{bit}", "pmos", f"DD{bit}", f"DN{bit}", "VREFP", True)
        add(f"XN{bit}N", f"down{bit}", "nmos", f"DD{bit}", f"DN{bit}", "VREFN", True)
    return found


@dataclass
class Row:
    name: str
    kind: str
    up: bool                 # rail below the active, gate bar above
    rail: str
    devices: list
    base: int = 0            # the active edge on the rail side

    @property
    def tallest(self):
        return max(device.finger for device in self.devices)

    def y(self, y0, y1):
        return (self.base + y0, self.base + y1) if self.up else (self.base - y1, self.base - y0)

    def box(self, device, x0, y0, x1, y1):
        low, high = self.y(y0, y1)
        return (device.x + x0, low, device.x + x1, high)

    def bar_y(self):
        return self.y(self.tallest + GATE_BAR[0], self.tallest + GATE_BAR[1])

    def strap_y(self, device):
        return self.y(device.middle, device.middle)[0]

    def outer(self):
        """Height from the rail-side active edge to the far edge of the gate bar."""
        return self.tallest + GATE_BAR[1]


# CHANNELS

@dataclass
class Pin:
    net: str
    kind: str                # bar, strap, link, port
    low: int                 # window of the centre x
    high: int
    preferred: int
    side: int                # -1 from below the channel, +1 from above, 0 both
    devices: list = field(default_factory=list)
    other: "Channel" = None  # far channel of a link
    edge: int = None         # cell edge of a port
    wide: bool = False
    x: int = None


@dataclass
class Channel:
    name: str
    track: int
    pitch: int
    margin: int
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    count: int = 0
    low: int = 0

    @property
    def height(self):
        return 2 * self.margin + max(0, self.count - 1) * self.pitch

    def track_y(self, net):
        return self.low + self.margin + self.tracks[net] * self.pitch

    def hull(self, net):
        pins = [pin for pin in self.pins if pin.net == net]
        return min(pin.low for pin in pins), max(pin.high for pin in pins)

    def assign(self, rank=None):
        """Tracks by the left-edge rule, nets from below first, or in the order of rank(net)."""
        nets = sorted({pin.net for pin in self.pins})
        score = {net: sum(pin.side for pin in self.pins if pin.net == net)
                 / len([pin for pin in self.pins if pin.net == net]) for net in nets}
        rank = rank or (lambda net: (score[net], self.hull(net)[0], net))
        tracks = Tracks(TRACK_SPACE)
        for net in sorted(nets, key=rank):
            self.tracks[net] = tracks.place([self.hull(net)])
        self.count = len(tracks)


# FLOORPLAN

@dataclass
class Plan:
    devices: dict
    rows: dict
    pins_p: list             # x of DP9..DP0 and BRP
    pins_n: list
    columns: dict = field(default_factory=dict)    # bit and side -> (x0, x1, tier)
    tiers: int = 1
    gaps: dict = field(default_factory=dict)       # side -> x span between the reset and the drivers
    straps: list = field(default_factory=list)     # (net, x) of the supply straps
    left: int = 0
    right: int = 0
    channels: dict = field(default_factory=dict)
    rails: list = field(default_factory=list)      # (net, kind, y0, y1)
    wells: list = field(default_factory=list)      # (y0, y1)
    top: int = 0


def legalise(slots, left, right):
    """Slots (width, preferred x0, devices) in a line without overlap, each as near its preferred place."""
    slots.sort(key=lambda slot: slot[1])
    placed = []
    cursor = left
    for width, preferred, devices in slots:
        x = max(preferred, cursor)
        placed.append([x, width, devices])
        cursor = x + width + SLOT_GAP
    limit = right
    for slot in reversed(placed):
        if slot[0] + slot[1] > limit:
            slot[0] = limit - slot[1]
        limit = slot[0] - SLOT_GAP
    if placed and placed[0][0] < left:
        raise LayoutError("the pre-inverters do not fit in one row under the drivers")
    for x, width, devices in placed:
        for device in devices:
            device.x = snap(x + (width - device.width) / 2)


def floorplan(devices, p_centre, n_centre):
    pins_p = [p_centre + (index - 5) * PIN_PITCH for index in range(11)]
    pins_n = [n_centre + (index - 5) * PIN_PITCH for index in range(11)]
    plan = Plan(devices, {}, pins_p, pins_n)

    # resets under their own pins, at the two ends
    left_edge = pins_p[0] - PIN_WIDTH // 2
    right_edge = pins_n[-1] + PIN_WIDTH // 2
    reset_p, reset_n = devices["XRP"], devices["XRN"]
    reset_p.x = max(left_edge, pins_p[-1] + PIN_WIDTH // 2 - reset_p.width)
    reset_n.x = right_edge - reset_n.width
    plan.gaps = {"p": (reset_p.right, reset_p.right + RESET_GAP), "n": (reset_n.x - RESET_GAP, reset_n.x)}

    # driver columns, the largest nearest their pins; those that find no room go to a tier below
    def order(bit):
        return (-devices[f"XP{bit}P"].width, -devices[f"XP{bit}N"].width, -bit)

    # outputs that rise under the other pins of their group would cross their stubs
    starts = {"p": reset_p.right + RESET_GAP,
              "n": min(reset_n.x - RESET_GAP, pins_n[0] - PIN_WIDTH // 2 - COLUMN_GAP // 2)}
    cursors = dict(starts)
    tier = 0
    for bit in sorted(BITS, key=order):
        width = max(devices[f"XP{bit}P"].width, devices[f"XP{bit}N"].width,
                    devices[f"XN{bit}P"].width, devices[f"XN{bit}N"].width)
        if cursors["p"] + width + 2 * COLUMN_GAP > cursors["n"] - width - COLUMN_GAP:
            tier += 1
            cursors = dict(starts)
            if tier == TIERS or cursors["p"] + width + 2 * COLUMN_GAP > cursors["n"] - width - COLUMN_GAP:
                raise LayoutError(f"the driver columns do not fit in {TIERS} tiers between the two pin groups")
        plan.columns[bit, "p"] = (cursors["p"], cursors["p"] + width, tier)
        plan.columns[bit, "n"] = (cursors["n"] - width, cursors["n"], tier)
        cursors["p"] += width + COLUMN_GAP
        cursors["n"] -= width + COLUMN_GAP
    plan.tiers = tier + 1
    for (bit, side), (x0, x1, _) in plan.columns.items():
        letter = side.upper()
        for device in (devices[f"X{letter}{bit}P"], devices[f"X{letter}{bit}N"]):
            device.x = snap((x0 + x1 - device.width) / 2)

    # rows, tier 0 on top with the resets
    rows = {
        "pre_n": Row("pre_n", "nmos", True, "VSS",
                     [devices["XSN"]] + [devices[f"X{stage}{bit}N"] for bit in BITS for stage in "FG"]),
        "pre_p": Row("pre_p", "pmos", False, "VDD",
                     [devices["XSP"]] + [devices[f"X{stage}{bit}P"] for bit in BITS for stage in "FG"]),
    }
    for tier in range(plan.tiers):
        finals = [(bit, letter) for bit in BITS for letter in "PN" if plan.columns[bit, letter.lower()][2] == tier]
        rows[f"final_p{tier}"] = Row(f"final_p{tier}", "pmos", True, "VREFP",
                                     [devices[f"X{letter}{bit}P"] for bit, letter in finals])
        rows[f"final_n{tier}"] = Row(f"final_n{tier}", "nmos", False, "VREFN",
                                     [devices[f"X{letter}{bit}N"] for bit, letter in finals])
    rows["final_p0"].devices.insert(0, reset_n)
    rows["final_n0"].devices.insert(0, reset_p)
    for row in rows.values():
        for device in row.devices:
            device.row = row
    plan.rows = rows

    # pre-inverters under the columns that they drive, the SAMPLE inverter under the N reset
    slots = []
    for bit in BITS:
        for stage, side in (("F", "p"), ("G", "n")):
            pair = [devices[f"X{stage}{bit}P"], devices[f"X{stage}{bit}N"]]
            width = max(device.width for device in pair)
            x0, x1, _ = plan.columns[bit, side]
            slots.append((width, snap((x0 + x1 - width) / 2), pair))
    pair = [devices["XSP"], devices["XSN"]]
    width = max(device.width for device in pair)
    slots.append((width, snap(reset_n.x + (reset_n.width - width) / 2), pair))
    legalise(slots, left_edge, right_edge)

    # VSS straps in the gaps beside the resets; a second tier takes its VDD and references from the ends
    everything = list(devices.values())
    plan.left = min([left_edge] + [device.x - EDGE for device in everything])
    plan.right = max([right_edge] + [device.right + EDGE for device in everything])
    plan.straps = [("VSS", snap(sum(gap) / 2)) for gap in plan.gaps.values()]
    if plan.tiers > 1:
        pitch = STRAP_WIDTH + STRAP_SPACE
        for index, net in enumerate(("VDD", "VREFP", "VREFN")):
            plan.straps.append((net, plan.left - index * pitch))
            plan.straps.append((net, plan.right + index * pitch))
        plan.left -= 2 * pitch + reach(2)
        plan.right += 2 * pitch + reach(2)
    return plan


def channels(plan):
    """Pins of the channels: A between the pre-inverters, B0, B1 between the drivers of each tier, C for the
    outputs."""
    devices = plan.devices
    a = Channel("A", TRACK, TRACK_PITCH, TRACK_MARGIN)
    c = Channel("C", OUT_TRACK, OUT_PITCH, OUT_MARGIN)
    b = [Channel(f"B{tier}", TRACK, TRACK_PITCH, TRACK_MARGIN) for tier in range(plan.tiers)]
    plan.channels = {"A": a, "C": c, **{channel.name: channel for channel in b}}

    def bar(channel, device, side):
        x0, x1 = device.bar_span()
        channel.pins.append(Pin(device.gate, "bar", x0 + STUB // 2, x1 - STUB // 2, (x0 + x1) // 2, side, [device]))

    def strap(channel, pair, side, wide=False):
        half = (WIDE_VERTICAL if wide else VERTICAL) // 2
        low = max(device.x for device in pair) + half
        high = min(device.right for device in pair) - half
        if low > high:
            raise LayoutError(f"{pair[0].name}: no room for the drain landing")
        channel.pins.append(Pin(pair[0].drain, "strap", low, high, (low + high) // 2, side, list(pair), wide=wide))

    def link(net, tier, low, high, preferred):
        a.pins.append(Pin(net, "link", low, high, preferred, 1, other=b[tier]))
        b[tier].pins.append(Pin(net, "link", low, high, preferred, -1, other=a))

    for bit in BITS:
        for stage in "FG":
            up, down = devices[f"X{stage}{bit}P"], devices[f"X{stage}{bit}N"]
            bar(a, down, -1)
            bar(a, up, 1)
            strap(a, (down, up), 0)
        x0, x1 = devices[f"XF{bit}P"].x, devices[f"XF{bit}P"].right
        a.pins.append(Pin(f"D{bit}", "port", x0 - 2000, x1 + 2000, (x0 + x1) // 2, -1, edge=0))
    up, down = devices["XSP"], devices["XSN"]
    bar(a, down, -1)
    bar(a, up, 1)
    strap(a, (down, up), 0)
    a.pins.append(Pin("SAMPLE", "port", up.x - 2000, up.right + 2000, (up.x + up.right) // 2, -1, edge=0))

    # gate links up through the driver rows, in the gap beside each column
    for bit in BITS:
        x0, x1, tier = plan.columns[bit, "p"]
        link(f"DB{bit}", tier, x1, x1 + COLUMN_GAP, x1 + COLUMN_GAP // 2)
        x0, x1, tier = plan.columns[bit, "n"]
        link(f"DD{bit}", tier, x0 - COLUMN_GAP, x0, x0 - COLUMN_GAP // 2)
    reset_p, reset_n = devices["XRP"], devices["XRN"]
    link("SAMPLE", 0, reset_p.x, reset_p.right, (reset_p.x + reset_p.right) // 2)
    link("SAMPLEB", 0, plan.gaps["n"][1] - RESET_GAP // 4, reset_n.right, reset_n.x)

    for bit in BITS:
        for letter in "PN":
            tier = plan.columns[bit, letter.lower()][2]
            up, down = devices[f"X{letter}{bit}P"], devices[f"X{letter}{bit}N"]
            bar(b[tier], up, -1)
            bar(b[tier], down, 1)
            strap(c, (up, down), -1, wide=True)
    bar(b[0], reset_n, -1)
    bar(b[0], reset_p, 1)

    for index, bit in enumerate(BITS):
        for net, x in ((f"DP{bit}", plan.pins_p[index]), (f"DN{bit}", plan.pins_n[index])):
            c.pins.append(Pin(net, "port", x, x, x, 1, wide=True))
    a.assign()
    for channel in b:
        channel.assign()
    # the outputs beside the node-B pins take the top track, so that their pins run short beside node B
    c.assign(lambda net: (-int(net[2:]), net))


def stack(plan):
    """Rows, rails and channels from the bottom edge up; the lowest tier of drivers comes first."""
    rows, chans = plan.rows, plan.channels
    rails = plan.rails = []                  # (net, kind, y0, y1)
    wells = plan.wells = []
    y = 0
    rails.append(("VSS", "ptap", y, y + SUPPLY_RAIL))
    y += SUPPLY_RAIL + RAIL_GAP
    rows["pre_n"].base = y
    chans["A"].low = y + rows["pre_n"].outer()
    y = chans["A"].low + chans["A"].height
    rows["pre_p"].base = y + rows["pre_p"].outer()
    well_low = rows["pre_p"].base - rows["pre_p"].tallest - NWELL_PMOS
    y = rows["pre_p"].base + RAIL_GAP
    for tier in reversed(range(plan.tiers)):
        if tier != plan.tiers - 1:
            y += RAIL_SPACE
            well_low = y
        rails.append(("VDD", "ntap", y, y + SUPPLY_RAIL))
        y += SUPPLY_RAIL + RAIL_SPACE
        rails.append(("VREFP", "ref", y, y + REF_RAIL))
        y += REF_RAIL + RAIL_GAP
        final_p, final_n, channel = rows[f"final_p{tier}"], rows[f"final_n{tier}"], chans[f"B{tier}"]
        final_p.base = y
        wells.append((well_low, y + final_p.tallest + NWELL_PMOS))
        channel.low = y + final_p.outer()
        y = channel.low + channel.height
        final_n.base = y + final_n.outer()
        y = final_n.base + RAIL_GAP
        rails.append(("VREFN", "ref", y, y + REF_RAIL))
        y += REF_RAIL + RAIL_SPACE
        rails.append(("VSS", "ptap", y, y + SUPPLY_RAIL))
        y += SUPPLY_RAIL
    chans["C"].low = y
    plan.top = chans["C"].low + chans["C"].margin + max(0, chans["C"].count - 1) * chans["C"].pitch + TOP_MARGIN


# DRAWING THE PLAN

def draw_device(drawing, device):
    row = device.row
    drawing.place(device, device.x, row.base, "R0" if row.up else "M0")

    # source and drain columns
    for index, (x0, x1) in enumerate(device.columns()):
        net = device.source if index % 2 == 0 else device.drain
        drawing.note("Metal1", row.box(device, x0, 0, x1, device.finger), net)
        if index % 2 == 0:
            drawing.box("Metal1", row.box(device, x0, -RAIL_GAP - SOURCE_REACH, x1, 0), net)

    # drain cuts and strap; a short column gets a wider pad to reach the least Metal1 area
    rows = device.cuts
    half = reach(rows)
    pad = pad_width(device.finger, half)
    strap_y = row.strap_y(device)
    for centre in device.drains():
        drawing.box("Metal1", (centre - pad // 2, strap_y - half, centre + pad // 2, strap_y + half), device.drain)
        drawing.cuts_at("Via1", centre, strap_y, 1, rows)
    drains = device.drains()
    device.strap_span = list(widened(drains[0] - reach(1), drains[-1] + reach(1), MIN_WIRE))

    # gate
    bar = gate(drawing, device, lambda *box: row.box(device, *box), row.tallest)
    drawing.box("Metal1", bar, device.gate)


def draw_straps(drawing, plan):
    for device in plan.devices.values():
        y = device.row.strap_y(device)
        half = device.strap_height // 2
        low, high = device.strap_span
        drawing.box("Metal2", (low, y - half, high, y + half), device.drain)


def draw_supplies(drawing, plan):
    left, right = plan.left, plan.right
    for net, kind, y0, y1 in plan.rails:
        drawing.box("Metal1", (left, y0, right, y1), net)
        if kind != "ref":
            y = snap((y0 + y1) / 2)
            tie(drawing, kind, (left + TIE_INSET, y - TIE // 2, right - TIE_INSET, y + TIE // 2))
            continue

        # Metal2 over the Metal1 rail, joined by an array of cuts
        drawing.box("Metal2", (left, y0, right, y1), net)
        pitch = VIA + ARRAY_VIA_SPACE
        rows = (y1 - y0 - 2 * VIA_END - VIA) // pitch + 1
        columns = (right - left - 2 * VIA_END - VIA) // pitch + 1
        x_start = snap((left + right - (columns - 1) * pitch) / 2)
        y_start = snap((y0 + y1 - (rows - 1) * pitch) / 2)
        for i in range(columns):
            for j in range(rows):
                drawing.box("Via1", via_box(x_start + i * pitch, y_start + j * pitch))

    # select and wells
    for row in plan.rows.values():
        if row.kind == "pmos":
            x0 = min(device.x for device in row.devices) - PSD_PMOS[0]
            x1 = max(device.right for device in row.devices) + PSD_PMOS[0]
            y0, y1 = row.y(-PSD_PMOS[1], row.tallest + PSD_PMOS[1])
            drawing.box("pSD", (x0, y0, x1, y1))
    for low, high in plan.wells:
        drawing.box("NWell", (left, low, right, high))


def landing_stack(drawing, x, y, net):
    """Metal3 down to a Metal1 rail: cuts two by two with a Metal2 pad between."""
    half = reach(2)
    drawing.cuts_at("Via1", x, y, 2, 2)
    drawing.box("Metal2", (x - half, y - half, x + half, y + half), net)
    drawing.cuts_at("Via2", x, y, 2, 2)


def draw_supply_straps(drawing, plan):
    half = STRAP_WIDTH // 2
    for net, x in plan.straps:
        ys = [snap((y0 + y1) / 2) for rail_net, kind, y0, y1 in plan.rails if rail_net == net]
        drawing.box("Metal3", (x - half, min(ys) - reach(2), x + half, max(ys) + reach(2)), net)
        for y, kind in ((snap((y0 + y1) / 2), kind) for rail_net, kind, y0, y1 in plan.rails if rail_net == net):
            if kind == "ref":
                drawing.cuts_at("Via2", x, y, 2, 2)
            else:
                landing_stack(drawing, x, y, net)


def vertical_parts(net, width, y0, y1, cuts):
    """Search parts of a Metal3 vertical from y0 to y1 with cut groups [(y, columns, rows)]."""
    parts = [("Metal3", -width // 2, y0, width // 2, y1, net)]
    for y, columns, rows in cuts:
        for dx in offsets(columns):
            for dy in offsets(rows):
                parts.append(("Via2", *via_box(dx, y + dy), None))
    return parts


def draw_vertical(drawing, x, net, width, y0, y1, cuts):
    drawing.box("Metal3", (x - width // 2, y0, x + width // 2, y1), net)
    for y, columns, rows in cuts:
        drawing.cuts_at("Via2", x, y, columns, rows)


def route(drawing, plan):
    chans = plan.channels
    top = plan.top
    landings = {name: {} for name in chans}        # channel -> net -> [(x, half reach)]

    def add_landing(channel, net, x, half):
        landings[channel.name].setdefault(net, []).append((x, half))


    # output pins and the node-B verticals, at their fixed places
    c = chans["C"]
    for index, bit in enumerate(BITS):
        for net, x in ((f"DP{bit}", plan.pins_p[index]), (f"DN{bit}", plan.pins_n[index])):
            y = c.track_y(net)
            draw_vertical(drawing, x, net, PIN_WIDTH, y - reach(2), top, [(y, 1, 2)])
            add_landing(c, net, x, reach(1))
            drawing.pin("Metal3", (x - PIN_WIDTH // 2, top - PORT_HEIGHT, x + PIN_WIDTH // 2, top), net)
    for device, x in ((plan.devices["XRP"], plan.pins_p[-1]), (plan.devices["XRN"], plan.pins_n[-1])):
        y = device.row.strap_y(device)
        low, high = device.strap_span
        device.strap_span = [min(low, x - reach(1)), max(high, x + reach(1))]
        draw_vertical(drawing, x, device.drain, VERTICAL, y - reach(1), top, [(y, 1, 1)])
        drawing.box("Metal3", (x - PIN_WIDTH // 2, top - PORT_HEIGHT, x + PIN_WIDTH // 2, top), device.drain)
        drawing.pin("Metal3", (x - PIN_WIDTH // 2, top - PORT_HEIGHT, x + PIN_WIDTH // 2, top), device.drain)

    # Metal3 first, the narrowest windows first; gate stubs on Metal1 after
    tasks = [(channel, pin) for channel in chans.values() for pin in channel.pins if pin.kind != "bar"]
    tasks = [task for task in tasks if not (task[1].kind == "port" and task[0].name == "C")]
    done_links = set()
    tasks.sort(key=lambda task: (task[1].kind != "strap" or not task[1].wide, task[1].high - task[1].low))
    for channel, pin in tasks:
        track = channel.track_y(pin.net)
        columns = 2 if pin.wide else 1
        rows = 2 if channel.track == OUT_TRACK else 1
        width = WIDE_VERTICAL if pin.wide else VERTICAL
        if pin.kind == "strap":
            ys = [device.row.strap_y(device) for device in pin.devices]
            cuts = [(y, columns, device.cuts) for y, device in zip(ys, pin.devices)] + [(track, columns, rows)]
            edges = [y + sign * reach(n) for y, _, n in cuts for sign in (-1, 1)]
        elif pin.kind == "link":
            if (pin.net, "link") in done_links:
                continue
            done_links.add((pin.net, "link"))
            far = pin.other.track_y(pin.net)
            cuts = [(track, 1, 1), (far, 1, 1)]
            edges = [track - reach(1), track + reach(1), far - reach(1), far + reach(1)]
        else:
            cuts = [(track, 1, 1)]
            edges = [pin.edge, track + reach(1)]
        y0, y1 = centred(min(edges), max(edges), MIN_WIRE)
        if pin.kind == "port":
            y0 = pin.edge
        x = drawing.nearest(vertical_parts(pin.net, width, y0, y1, cuts), pin.net, pin.low, pin.high, pin.preferred)
        pin.x = x
        draw_vertical(drawing, x, pin.net, width, y0, y1, cuts)
        half = reach(columns)
        if pin.kind == "strap":
            for device in pin.devices:
                device.strap_span = [min(device.strap_span[0], x - half), max(device.strap_span[1], x + half)]
            add_landing(channel, pin.net, x, half)
        elif pin.kind == "link":
            add_landing(channel, pin.net, x, reach(1))
            add_landing(pin.other, pin.net, x, reach(1))
        else:
            add_landing(channel, pin.net, x, reach(1))
            drawing.pin("Metal3", (x - VERTICAL // 2, pin.edge, x + VERTICAL // 2, pin.edge + PORT_HEIGHT), pin.net)

    bars = [(channel, pin) for channel in chans.values() for pin in channel.pins if pin.kind == "bar"]
    bars.sort(key=lambda task: task[1].high - task[1].low)
    for channel, pin in bars:
        track = channel.track_y(pin.net)
        device = pin.devices[0]
        bar_low, bar_high = device.row.bar_y()
        start = (bar_low + bar_high) // 2
        if start < track:
            y0, y1 = start, track + reach(1)
        else:
            y0, y1 = track - reach(1), start
        parts = [("Metal1", -STUB // 2, y0, STUB // 2, y1, pin.net), ("Via1", *via_box(0, track), None)]
        x = drawing.nearest(parts, pin.net, pin.low, pin.high, pin.preferred)
        drawing.box("Metal1", (x - STUB // 2, y0, x + STUB // 2, y1), pin.net)
        drawing.cut("Via1", x, track)
        add_landing(channel, pin.net, x, reach(1))

    # tracks
    for name, channel in chans.items():
        for net, found in landings[name].items():
            low, high = centred(min(x - half for x, half in found), max(x + half for x, half in found), MIN_WIRE)
            y = channel.track_y(net)
            drawing.box("Metal2", (low, y - channel.track // 2, high, y + channel.track // 2), net)


def draw_ports(drawing, plan):
    left = plan.left
    labelled = set()
    for net, kind, y0, y1 in plan.rails:
        if net not in labelled:
            drawing.pin("Metal2" if kind == "ref" else "Metal1", (left, y0, left + (y1 - y0), y1), net)
            labelled.add(net)


def self_check(drawing):
    """Spacing and area of the metals and cuts as drawn, ahead of the kit's deck."""
    problems = []
    top = drawing.top
    for name, width, space in (("Metal1", RULES["M1.a"], RULES["M1.b"]), ("Metal2", RULES["Mn.a"], RULES["Mn.b"]),
                               ("Metal3", RULES["Mn.a"], RULES["Mn.b"]), ("Via1", RULES["V1.a"], RULES["V1.b"]),
                               ("Via2", RULES["Vn.a"], RULES["Vn.b"])):
        region = pya.Region(top.begin_shapes_rec(drawing.layer(name))).merged()
        if name.startswith("Via"):
            region = pya.Region(top.begin_shapes_rec(drawing.layer(name)))
        for kind, found in (("space", region.space_check(space)), ("width", region.width_check(width))):
            if not found.is_empty():
                edge = next(iter(found.each())).first
                problems.append(f"{name} {kind} under {space if kind == 'space' else width} nm near "
                                f"({edge.p1.x / 1000:.3f}, {edge.p1.y / 1000:.3f}) um")
    metal1 = pya.Region(top.begin_shapes_rec(drawing.layer("Metal1"))).merged()
    small = [polygon for polygon in metal1.each() if polygon.area() < M1_AREA]
    if small:
        box = small[0].bbox()
        problems.append(f"a Metal1 island of {small[0].area() / 1e6:.4f} um2 at ({box.left / 1000:.3f}, "
                        f"{box.bottom / 1000:.3f}) um")
    if problems:
        raise LayoutError("; ".join(problems[:5]))


def draw(plan):
    drawing = Drawing("drivers", {name: (space,) for name, space in SEARCH_SPACE.items()}, checked=False)
    for device in plan.devices.values():
        draw_device(drawing, device)
    draw_supplies(drawing, plan)
    draw_supply_straps(drawing, plan)
    route(drawing, plan)
    draw_straps(drawing, plan)
    draw_ports(drawing, plan)
    drawing.check_ports(DRIVERS_PORTS)
    self_check(drawing)
    return drawing


def centre_nm(variables, name):
    value = variables.get(name)
    if value is None:
        raise LayoutError(f"run with -rd {name}=X, the array's bus centre of that side in um")
    try:
        return snap(round(float(value) * 1000))
    except ValueError:
        raise LayoutError(f"{name}: '{value}' is not a number") from None


def main(variables):
    start = time.monotonic()
    design_path, gds_path, table = read_design(variables)
    p_centre, n_centre = centre_nm(variables, "p_centre"), centre_nm(variables, "n_centre")
    if n_centre - p_centre < 22 * PIN_PITCH:
        raise LayoutError("the N-side bus centre must lie well right of the P-side one")
    drivers = parse_drivers(table.get("drivers"), f"{design_path} [drivers]")
    plan = floorplan(devices_of(drivers), p_centre, n_centre)
    channels(plan)
    stack(plan)
    drawing = draw(plan)
    width, height = drawing.write(gds_path)
    box = drawing.top.dbbox()
    print(f"drivers: {width:.2f} x {height:.2f} um in {plan.tiers} tier(s), x {box.left:.3f} to "
          f"{box.right:.3f} um; pins DP9..DP0 BRP at x {plan.pins_p[0] / 1000:.3f} to "
          f"{plan.pins_p[-1] / 1000:.3f} um, "
          f"DN9..DN0 BRN at x {plan.pins_n[0] / 1000:.3f} to {plan.pins_n[-1] / 1000:.3f} um, pitch "
          f"{PIN_PITCH / 1000:g} um, top edge y {plan.top / 1000:.3f} um; {time.monotonic() - start:.1f} s, "
          f"wrote {Path(gds_path)}")
