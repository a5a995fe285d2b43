import math
from collections import defaultdict
from dataclasses import dataclass, field

import pya

from ..comparator import PORTS, parse
from . import LayoutError, read_design
from .geometry import gap, snap, split, via_box, widened
from .klayout import Drawing as KitDrawing, gate, tie
from .mos import (ACTIVE_TAIL, FINGER_BASE, GATE_BAR, PSD_PMOS, RAIL_GAP, SOURCE_REACH, STUB, TIE, TIE_CENTRE,
                  Fingers, drawn_size, pad_width)
from .router import CrowdedError, Tracks, retry_crowded
from .rules import NWELL_NTAP, NWELL_PMOS, PSD_TIE, SPACE, VIA, VIA_REACH, VIA_SPACE

# ROUTING CHOICES (nm)
WIRE = 260                   # Metal2 straps and pads
TRACK = 200                  # Metal2 channel tracks
MIN_TRACK = 720              # shortest track (M2.d)
VERTICAL = 220               # Metal3
VERTICAL_PITCH = 430
PAIR_MARGIN = 250            # input pair verticals from the ends of their unit
# more room between the units of routed rows, tried in turn: first within the widest row, then beyond
SPREADS = ((0, True), (500, True), (1000, True), (2000, True), (4000, True), (2000, False), (4000, False))
RETRIES = 12                 # wires that found no room, moved ahead of the others
LINK_SLACK = 1500            # how far a link between channels may stray from where both tracks reach
PAD = 560                    # Metal2 landing pad, long enough for M2.d
MIN_WIRE = 600               # shortest strap (M2.d)
MIN_VERTICAL = 660           # shortest Metal3 (M3.d)
UNIT_GAP = 500
TRACK_PITCH = 500            # wires of one x may end on neighbouring tracks
TRACK_MARGIN = 370           # channel bar to the nearest track centre
BLOCK_GAP = 500              # Metal1 bars of two blocks
SHARED_TIE = 1000            # active to active across a rail over a tie
SHARED_PLAIN = 840
TIE_RAIL = 680               # a rail of one row over a tie, from the active
PLAIN_RAIL = 620
TIE_GAP = 300                # rail ties stop short of the spine ties
SHARED_GATE = 620
SPINE = 400
SPINE_MARGIN = 400
SPINE_APART = 800            # the ptap under the VSS spine clears the NWell (NW.f)
SPACES = {**{name: SPACE[name] for name in ("Metal1", "Metal2", "Metal3")},
          **{name: (VIA_SPACE, VIA_SPACE, VIA, False) for name in ("Via1", "Via2")}}

CROSS = 270                  # mirror twins that cross over change tracks at -CROSS and CROSS
LOAD_GAP = 1000              # gate bars of the pair and the loads, apart to keep INP and INN off PP and PN

SUPPLIES = ("VDD", "VSS")
MIRROR = {"PP": "PN", "PN": "PP", "INP": "INN", "INN": "INP", "XA": "XB", "XB": "XA", "QA": "QB", "QB": "QA",
          "SP": "SN", "SN": "SP", "COMPP": "COMPN", "COMPN": "COMPP"}
CLOCKS = ("CLKB", "CLKC")    # kept farthest from the twins, which they would kick unevenly
NESTING = ("COMPP", "COMPN", "SP", "SN", "PP", "PN", "XA", "XB", "QA", "QB")   # the last nests innermost


def group(net, part=None):
    return (net, part)


def mirrored(group_key):
    return group(MIRROR.get(group_key[0], group_key[0]), group_key[1])


# DEVICES

@dataclass(frozen=True)
class Size:
    fingers: int
    finger: int
    length: int

    @property
    def pitch(self):
        return FINGER_BASE + self.length

    def width(self, fingers=None):
        return (self.fingers if fingers is None else fingers) * self.pitch + ACTIVE_TAIL


def sizes(comparator):
    found = {}
    for role, mos in comparator.devices.items():
        finger, length = drawn_size(role, mos)
        found[role] = Size(mos.fingers, finger, length)
    return found


@dataclass
class Unit(Fingers):
    gate: str
    rail: str
    strap: str
    mirror: bool = False
    x: int = 0
    strap_extent: tuple = None
    bar_extent: tuple = None

    @classmethod
    def of(cls, name, kind, size, fingers, gate, rail, strap, mirror=False):
        return cls(name, kind, fingers, size.finger, size.length, gate, rail, strap, mirror)

    def strap_span(self):
        centres = [(x0 + x1) // 2 for x0, x1 in self.columns()[1::2]]
        low, high = widened(min(centres) - VIA_REACH, max(centres) + VIA_REACH, MIN_WIRE)
        shift = max(0, high - self.width) if high - low <= self.width else 0
        return low - shift, high - shift

    def global_x(self, x0, x1):
        if self.mirror:
            return self.x + self.width - x1, self.x + self.width - x0
        return self.x + x0, self.x + x1


@dataclass
class Row:
    name: str
    units: list
    up: bool
    kind: str
    routed: bool
    base: int = 0
    rail_y: tuple = None
    tie_y: int = None
    fixed: bool = False

    @property
    def tallest(self):
        return max(unit.finger for unit in self.units)

    @property
    def supply(self):
        nets = {unit.rail for unit in self.units}
        return nets.pop() if len(nets) == 1 and nets <= set(SUPPLIES) else None

    @property
    def ends(self):
        """Supply pieces at the ends of a rail that also carries other nets; they run out to the spines."""
        if self.supply:
            return []
        segments = self.rail_segments()
        return [segment for segment in dict.fromkeys((segments[0], segments[-1])) if segment[2] in SUPPLIES]

    @property
    def tied(self):
        return bool(self.supply or self.ends)

    @property
    def width(self):
        return sum(unit.width for unit in self.units) + UNIT_GAP * (len(self.units) - 1)

    @property
    def extent(self):
        return max(unit.x + unit.width for unit in self.units) - min(unit.x for unit in self.units)

    def place(self, extra=0, limit=None):
        if self.fixed:
            return
        gap = UNIT_GAP + (extra if self.routed else 0)
        if limit and len(self.units) > 1 and self.width + (len(self.units) - 1) * (gap - UNIT_GAP) > limit:
            gap = max(UNIT_GAP, snap((limit - self.width) / (len(self.units) - 1)) + UNIT_GAP)
        x = -snap((self.width + (len(self.units) - 1) * (gap - UNIT_GAP)) / 2)
        for unit in self.units:
            unit.x = x
            x += unit.width + gap

    def y(self, y0, y1):
        return (self.base + y0, self.base + y1) if self.up else (self.base - y1, self.base - y0)

    def box(self, unit, x0, y0, x1, y1):
        gx0, gx1 = unit.global_x(x0, x1)
        gy0, gy1 = self.y(y0, y1)
        return gx0, gy0, gx1, gy1

    def gate_bar_y(self):
        return self.y(self.tallest + GATE_BAR[0], self.tallest + GATE_BAR[1])

    def strap_y(self, unit):
        return self.y(unit.middle, unit.middle)[0]

    def edge(self, upper):
        """Outer Metal1 edge of the side that faces up (upper) or down."""
        gate_side = upper == self.up
        if gate_side:
            low, high = self.gate_bar_y()
        else:
            low, high = self.rail_y
        return high if upper else low

    def rail_segments(self):
        segments = []
        for unit in self.units:
            if segments and segments[-1][2] == unit.rail:
                segments[-1][1] = unit.x + unit.width
            else:
                segments.append([unit.x, unit.x + unit.width, unit.rail])
        return [tuple(segment) for segment in segments]


# CHANNELS

@dataclass
class Pin:
    group: tuple
    kind: str                # bar, strap or point
    low: int
    high: int
    side: int                # -1 from below the channel, +1 from above
    row: Row = None
    unit: Unit = None
    bar: str = None          # gate or rail


@dataclass
class Channel:
    name: str
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    count: int = 0
    low: int = 0

    def hull(self, key):
        pins = [pin for pin in self.pins if pin.group == key]
        return min(pin.low for pin in pins), max(pin.high for pin in pins)

    @property
    def height(self):
        return 2 * TRACK_MARGIN + (self.count - 1) * TRACK_PITCH if self.count else BLOCK_GAP

    def track_y(self, key):
        return self.low + TRACK_MARGIN + self.tracks[key] * TRACK_PITCH

    def cross_over(self):
        """Mirror twins whose pins lie on both sides change tracks at the middle: each keeps its own side's
        pins on a track that it shares with its twin, and reaches the far side's pins on a track of its own
        (part "X"). Returns the twins that cross, with the x of the jog between the two tracks."""
        nets = {pin.group[0] for pin in self.pins}
        crossing = []
        for net in sorted(nets):
            twin = MIRROR.get(net)
            if twin not in nets or NESTING.index(net) % 2:
                continue
            sides = {}
            for name in (net, twin):
                pins = [pin for pin in self.pins if pin.group == group(name)]
                if any(pin.low <= 0 <= pin.high for pin in pins):
                    break
                left = [pin for pin in pins if pin.high < 0]
                if not left or len(left) == len(pins):
                    break
                sides[name] = left
            else:
                home = -1 if len(sides[net]) * 2 >= len([pin for pin in self.pins if pin.group == group(net)]) else 1
                for name, side in ((net, home), (twin, -home)):
                    for pin in self.pins:
                        if pin.group == group(name) and (pin.high < 0) != (side < 0):
                            pin.group = group(name, "X")
                    crossing.append((group(name), side * CROSS))
        return crossing

    def add_row_pins(self, row, side):
        if not row.routed:
            return
        if (side < 0) == row.up:
            for unit in row.units:
                x0, x1 = unit.global_x(*unit.bar())
                self.pins.append(Pin(group(unit.gate), "bar", x0 + STUB // 2, x1 - STUB // 2, side,
                                     row, unit, "gate"))
                x0, x1 = unit.global_x(*unit.strap_span())
                self.pins.append(Pin(group(unit.strap), "strap", x0 + VIA_REACH, x1 - VIA_REACH, side,
                                     row, unit))
        else:
            for x0, x1, net in row.rail_segments():
                if net not in SUPPLIES:
                    self.pins.append(Pin(group(net), "bar", x0 + STUB // 2, x1 - STUB // 2, side, row,
                                         None, "rail"))

    def assign(self):
        spans, score = {}, defaultdict(float)
        for pin in self.pins:
            low, high = pin.low - VIA_REACH, pin.high + VIA_REACH
            old = spans.get(pin.group, (low, high))
            spans[pin.group] = (min(old[0], low), max(old[1], high))
            score[pin.group] += pin.side
        spans = {key: widened(*span, MIN_TRACK) for key, span in spans.items()}
        counts = defaultdict(int)
        for pin in self.pins:
            counts[pin.group] += 1
        self.spans = spans
        order = sorted(spans, key=lambda key: (score[key] / counts[key], min(key[0], MIRROR.get(key[0], key[0])),
                                               key[0], str(key[1])))
        tracks = Tracks(SPACE["Metal2"][1])

        def place(keys):
            index = tracks.place([spans[key] for key in keys])
            for key in keys:
                self.tracks[key] = index

        pairs = []
        for key in order:
            if key in self.tracks:
                continue
            twin = mirrored(key)
            if twin != key and twin in spans and twin not in self.tracks:
                a, b = spans[key], spans[twin]
                if max(b[0] - a[1], a[0] - b[1]) >= tracks.space:
                    place([key, twin])
                else:
                    place([key])
                    place([twin])
                    pairs.append((key, twin))
            else:
                place([key])
        self.count = len(tracks)

        # Mirror twins on tracks of their own nest around each other, the most sensitive innermost, so that
        # each twin sees mirror images of its neighbours. The shared track of twins that cross over goes
        # between their far tracks, or beside both when the far pins all come from one side.
        if not pairs:
            return
        pairs.sort(key=lambda pair: NESTING.index(pair[0][0]) if pair[0][0] in NESTING else -1)
        inner = [key for key in pairs[-1] if NESTING.index(key[0]) % 2 == 0] if pairs[-1][0][0] in NESTING else []
        first, second = pairs[-1] if len(inner) != 1 else (inner[0], mirrored(inner[0]))
        nest = [[first], [second]]
        placed = {first, second}
        if first[1] == "X" and group(first[0]) in self.tracks:
            home = [key for key in self.tracks if self.tracks[key] == self.tracks[group(first[0])]]
            placed.update(home)
            side = sum(pin.side for pin in self.pins if pin.group in (first, second) and abs(pin.low) != CROSS)
            nest = nest + [home] if side < 0 else [home] + nest if side > 0 else [nest[0], home, nest[1]]
        for a, b in reversed(pairs[:-1]):
            nest = [[b]] + nest + [[a]]
            placed.update((a, b))
        middle = sum(self.tracks[key] for key in pairs[-1]) / 2
        rest = defaultdict(list)
        for key, index in self.tracks.items():
            if key not in placed:
                rest[index].append(key)

        # Other tracks go to one side, clocks farthest, with tracks of twins between them and the nest, so
        # that the two twins meet the same nets.
        twins = [index for index, keys in rest.items()
                 if all(mirrored(key) != key and mirrored(key) in keys for key in keys)]
        others = [index for index in rest if index not in twins]
        if others:
            keys = {key for index in others for key in rest[index]}
            below = sum(pin.side for pin in self.pins if pin.group in keys) <= 0

            def clocked(index):
                return any(key[0] in CLOCKS for key in rest[index])

            outside = [rest[index] for index in sorted(others, key=lambda index: (not clocked(index), index))]
            between = [rest[index] for index in sorted(twins)]
            order = outside + between + nest if below else nest + between[::-1] + outside[::-1]
        else:
            order = ([rest[index] for index in sorted(rest) if index < middle] + nest
                     + [rest[index] for index in sorted(rest) if index >= middle])
        self.tracks = {key: new for new, keys in enumerate(order) for key in keys}
        self.count = len(order)


# PLAN

@dataclass
class Plan:
    rows: list
    joints: list
    channels: list
    links: list
    verticals: dict
    tail_rows: list
    input_rows: list
    load_rows: list
    input_channel: Channel
    externals: list
    bottom: int = 0
    top: int = 0
    joins: dict = None

    @property
    def core_width(self):
        return max(row.extent for row in self.rows)


def rows_needed(size, target, even=False):
    if even and size.fingers > 1:
        choices = range(2, size.fingers + 1, 2)
    else:
        choices = range(1, size.fingers + 1)
    for count in choices:
        if size.width(math.ceil(size.fingers / count)) <= target:
            return count
    return choices[-1]


def latch_rows(size):
    """The StrongARM and the NOR latch, bottom to top: input pair, PMOS latch with its tail and the clock
    inverter's PMOS, NMOS latch with the resets, NOR NMOS, NOR PMOS. Cross-coupled devices meet in the middle."""

    def unit(name, role, kind, gate, rail, strap, mirror=False):
        return Unit.of(name, kind, size[role], size[role].fingers, gate, rail, strap, mirror)

    def halves(name, role, kind, gate, rail, strap):
        # a device of one finger stays whole, at the left end
        fingers = size[role].fingers
        if fingers < 2:
            return [unit(name, role, kind, gate, rail, strap)], []
        left = fingers // 2
        return ([Unit.of(f"{name}.0", kind, size[role], left, gate, rail, strap)],
                [Unit.of(f"{name}.1", kind, size[role], fingers - left, gate, rail, strap, mirror=True)])

    input_row = [unit("XL1", "latch_input", "pmos", "PP", "XA", "LTAIL"),
                 unit("XL2", "latch_input", "pmos", "PN", "XB", "LTAIL", True)]
    clock_left, clock_right = halves("XCP", "clock_p", "pmos", "CLKC", "VDD", "CLKB")
    tail_left, tail_right = halves("XL0", "latch_tail", "pmos", "CLKB", "VDD", "LTAIL")
    pmos_row = (clock_left + tail_left + [unit("XL3", "latch_p", "pmos", "QB", "XA", "QA"),
                                          unit("XL4", "latch_p", "pmos", "QA", "XB", "QB", True)]
                + tail_right + clock_right)
    inverter_left, inverter_right = halves("XCN", "clock_n", "nmos", "CLKC", "VSS", "CLKB")
    nmos_row = (inverter_left + [unit("XR1", "reset", "nmos", "CLKB", "VSS", "XA"),
                                 unit("XR3", "reset", "nmos", "CLKB", "VSS", "QA"),
                                 unit("XL5", "latch_n", "nmos", "QB", "VSS", "QA"),
                                 unit("XL6", "latch_n", "nmos", "QA", "VSS", "QB", True),
                                 unit("XR4", "reset", "nmos", "CLKB", "VSS", "QB", True),
                                 unit("XR2", "reset", "nmos", "CLKB", "VSS", "XB", True)] + inverter_right)
    nor_n = [unit("XS3", "nor_n", "nmos", "QA", "VSS", "COMPP"),
             unit("XS4", "nor_n", "nmos", "COMPN", "VSS", "COMPP"),
             unit("XS8", "nor_n", "nmos", "COMPP", "VSS", "COMPN", True),
             unit("XS7", "nor_n", "nmos", "QB", "VSS", "COMPN", True)]
    nor_p = [unit("XS1", "nor_p", "pmos", "QA", "VDD", "SP"),
             unit("XS2", "nor_p", "pmos", "COMPN", "COMPP", "SP"),
             unit("XS6", "nor_p", "pmos", "COMPP", "COMPN", "SN", True),
             unit("XS5", "nor_p", "pmos", "QB", "VDD", "SN", True)]
    return (Row("latch.input", input_row, False, "pmos", True), Row("latch.p", pmos_row, True, "pmos", True),
            Row("latch.n", nmos_row, False, "nmos", True), Row("nor.n", nor_n, True, "nmos", True),
            Row("nor.p", nor_p, False, "pmos", True))


def load_rows(size, target):
    """Rows of XM4 XM6 | XM5 XM3 and the x of the PP verticals through them: x_a on every XM4, x_b on every
    XM5. PN takes the mirror images. The top row turns its VDD rail to the channel above."""
    load, cross = size["load"], size["cross"]
    count = 1
    while count < min(load.fingers, cross.fingers):
        widest = 2 * (load.width(math.ceil(load.fingers / count)) + cross.width(math.ceil(cross.fingers / count)))
        if widest + 3 * UNIT_GAP <= target:
            break
        count += 1
    rows = []
    for index, (load_fingers, cross_fingers) in enumerate(zip(split(load.fingers, count), split(cross.fingers, count))):
        odd = cross_fingers % 2 == 1
        units = [
            Unit.of(f"XM4.{index}", "pmos", load, load_fingers, "PP", "VDD", "PP"),
            Unit.of(f"XM6.{index}", "pmos", cross, cross_fingers, "PN", "VDD", "PP", odd),
            Unit.of(f"XM5.{index}", "pmos", cross, cross_fingers, "PP", "VDD", "PN", not odd),
            Unit.of(f"XM3.{index}", "pmos", load, load_fingers, "PN", "VDD", "PN", True),
        ]
        row = Row(f"load.{index}", units, (count - 1 - index) % 2 == 1, "pmos", False)
        row.place()
        row.fixed = True
        rows.append(row)

    def bars(position):
        return [row.units[position].global_x(*row.units[position].bar()) for row in rows]

    # PP and PN landing pads at x_b and -x_b share the bar's y
    x_b = max([low + VIA_REACH for low, _ in bars(2)] + [(PAD + SPACE["Metal2"][0]) // 2,
                                                            CROSS + VERTICAL_PITCH])
    if x_b > min(high for _, high in bars(2)) - VIA_REACH:
        raise LayoutError("no room for the PP vertical on the gate of XM5")
    low, high = max(low for low, _ in bars(0)), min(high for _, high in bars(0))
    x_a = snap((low + high) / 2) if high - low >= 2 * VIA_REACH else high - VIA_REACH
    return rows, x_a, snap(x_b)


def allocate(low, high, fixed, count):
    """count x of verticals within low..high, each as far as it can be from the fixed ones and each other."""
    taken = list(fixed)
    chosen = []
    for _ in range(count):
        best = None
        for x in range(snap(low), snap(high) + 1, 10):
            distance = min((abs(x - other) for other in taken), default=high - low)
            if distance >= VERTICAL_PITCH and (best is None or distance > best[0]):
                best = (distance, x)
        if best is None:
            raise LayoutError(f"no room for {count} verticals between {low} and {high} nm")
        taken.append(best[1])
        chosen.append(best[1])
    return chosen


def pair_rows(pair, target, fixed):
    """Rows of the input pair and the x of each net's verticals through them.

    Rows hold A|B or B|A (A = XM1, B = XM2) in the order X Y Y X, a cross-coupled quad: the pair shares its
    centroid in both directions, and the block is its own mirror image once PP and PN swap. A pair too small
    for that falls back to ABBA by rows. The PP and PN verticals come from the loads."""
    least = 2 * PAIR_MARGIN + 4 * VERTICAL_PITCH
    feasible = [count for count in range(2, pair.fingers + 1, 2) if pair.width(pair.fingers // count) >= least]
    if not feasible:
        return pair_rows_by_row(pair, target, fixed)
    fitting = [count for count in feasible
               if 2 * pair.width(math.ceil(pair.fingers / count)) + UNIT_GAP <= target]
    count = fitting[0] if fitting else feasible[-1]
    rows, used = [], {"XM1": 0, "XM2": 0}
    for index, fingers in enumerate(split(pair.fingers, count)):
        left = "XM1" if index % 4 in (0, 3) else "XM2"
        units = []
        # an odd unit ends in a drain, which goes to the outside, away from the other net
        for name, right in ((left, False), ("XM2" if left == "XM1" else "XM1", True)):
            gate, strap = ("INP", "PN") if name == "XM1" else ("INN", "PP")
            unit = Unit.of(f"{name}.{used[name]}", "nmos", pair, fingers, gate, "TAIL", strap,
                           mirror=right != (fingers % 2 == 1))
            used[name] += 1
            unit.x = UNIT_GAP // 2 if right else -UNIT_GAP // 2 - unit.width
            units.append(unit)
        rows.append(Row(f"pair.{index}", units, index % 2 == 1, "nmos", False, fixed=True))

    # INP, INN and TAIL over the part of the left half that every row covers, and mirrored
    low = max(row.units[0].x for row in rows) + PAIR_MARGIN
    high = -UNIT_GAP // 2 - PAIR_MARGIN
    inp, inn, tail = sorted(allocate(low, high, [x for x in fixed["PP"] + fixed["PN"] if x < 0], 3))
    verticals = {"INP": [inp, -inn], "INN": [inn, -inp], "TAIL": [tail, -tail], "IBIAS": [0], **fixed}
    return rows, verticals


def pair_rows_by_row(pair, target, fixed):
    parts = split(pair.fingers, rows_needed(pair, target, even=True))
    used = {"XM1": 0, "XM2": 0}
    rows = []
    for index in range(2 * len(parts)):
        name = "XM1" if index % 4 in (0, 3) else "XM2"
        gate, strap = ("INP", "PN") if name == "XM1" else ("INN", "PP")
        unit = Unit.of(f"{name}.{used[name]}", "nmos", pair, parts[used[name]], gate, "TAIL", strap)
        used[name] += 1
        rows.append(Row(unit.name, [unit], index % 2 == 1, "nmos", False))
    # IBIAS runs at 0 through the tail, so the others keep clear of it
    right = [x for x in fixed["PP"] + fixed["PN"] if x > 0]
    reach = max(right + [4 * VERTICAL_PITCH]) + 3 * VERTICAL_PITCH
    tail, inn = sorted(allocate(VERTICAL_PITCH, reach, right + [0], 2))
    verticals = {"IBIAS": [0], "TAIL": [-tail, tail], "INP": [-inn], "INN": [inn], **fixed}
    return rows, verticals


def plan(size, target, spread=(0, False)):
    input_row, latch_row, nmos_row, nor_n_row, nor_p_row = latch_rows(size)

    # tail and bias
    tail, bias = size["tail"], size["bias"]
    tail_parts = split(tail.fingers, rows_needed(tail, target))
    bias_parts = split(bias.fingers, rows_needed(bias, target))
    tail_units = [Unit.of(f"XMT.{index}", "nmos", tail, fingers, "IBIAS", "VSS", "TAIL")
                  for index, fingers in enumerate(tail_parts)]
    bias_units = [Unit.of(f"XMB.{index}", "nmos", bias, fingers, "IBIAS", "VSS", "IBIAS")
                  for index, fingers in enumerate(bias_parts)]
    middle = len(tail_units) // 2
    tail_rows = [Row(unit.name, [unit], index % 2 == 0, "nmos", False)
                 for index, unit in enumerate(tail_units[:middle] + bias_units + tail_units[middle:])]

    loads, x_a, x_b = load_rows(size, target)
    input_rows, verticals = pair_rows(size["input"], target, {"PP": [x_a, x_b], "PN": [-x_b, -x_a]})

    # stack, bottom to top
    rows, joints, channels = [], [], []

    def add(row, joint=None):
        if rows:
            joints.append(joint)
        rows.append(row)

    for index, row in enumerate(tail_rows):
        add(row, ("gate",) if index % 2 else ("rail", True))
    for index, row in enumerate(input_rows):
        add(row, ("gap",) if index == 0 else (("rail", False) if index % 2 else ("gate",)))
    for index, row in enumerate(loads):
        if index == 0:
            add(row, ("gap",) if row.up else ("gap", LOAD_GAP))
        else:
            add(row, ("rail", True) if row.up else ("gap",))
    for name, row, joint in (("input", input_row, None), ("drain", latch_row, None), ("latch", nmos_row, None),
                             (None, nor_n_row, ("rail", True)), ("nor", nor_p_row, None)):
        if joint is None:
            channels.append(Channel(name))
            joint = ("channel", channels[-1])
        add(row, joint)
    channels.append(Channel("output"))
    joints.append(("channel", channels[-1]))
    input_channel = channels[0]

    extra, capped = spread
    limit = max(row.width for row in rows) if capped else None
    for row in rows:
        row.place(extra, limit)
    for index, joint in enumerate(joints):
        if joint[0] == "channel":
            joint[1].add_row_pins(rows[index], -1)
            if index + 1 < len(rows):
                joint[1].add_row_pins(rows[index + 1], +1)

    # the PP and PN verticals end on their tracks in the input channel, which join the two of each net
    for net in ("PP", "PN"):
        for x in verticals[net]:
            input_channel.pins.append(Pin(group(net), "point", x, x, -1))
    jogs = [(channel, key, x) for channel in channels for key, x in channel.cross_over()]
    externals = [(pin.group, pin.low) for pin in input_channel.pins if pin.kind == "point"]

    # links between the channels that a net reaches
    links = []

    def link(first, first_key, second, second_key):
        a, b = first.hull(first_key), second.hull(second_key)
        low, high = max(a[0], b[0]), min(a[1], b[1])
        preferred = (low + high) // 2
        if low > high:
            low, high = high - LINK_SLACK, low + LINK_SLACK
        else:
            reach = (min(a[0], b[0]), max(a[1], b[1]))
            low, high = max(low - LINK_SLACK, reach[0]), min(high + LINK_SLACK, reach[1])
            # a twin's link between pins on one side stays on that side, so that the twins can share tracks
            for hull in (a, b) if first_key[0] in MIRROR else ():
                if hull[1] < 0:
                    high = min(high, hull[1])
                if hull[0] > 0:
                    low = max(low, hull[0])
        first.pins.append(Pin(first_key, "point", low, high, +1))
        second.pins.append(Pin(second_key, "point", low, high, -1))
        links.append((first_key, first, second_key, second, low, high, preferred))

    reach = defaultdict(list)
    for channel in channels:
        for key in dict.fromkeys(pin.group for pin in channel.pins):
            if key[1] is None:
                reach[key].append(channel)
    for key, chain in reach.items():
        for lower, upper in zip(chain, chain[1:]):
            link(lower, key, upper, key)
    for channel, key, x in jogs:
        far = group(key[0], "X")
        channel.pins.append(Pin(key, "point", x, x, 1))
        channel.pins.append(Pin(far, "point", x, x, -1))
        links.append((key, channel, far, channel, x, x, x))
    for channel in channels:
        channel.assign()

    result = Plan(rows, joints, channels, links, verticals, tail_rows, input_rows, loads, input_channel, externals)
    stack(result)
    return result


def rail_height(row):
    return TIE_RAIL if row.tied else PLAIN_RAIL


def stack(plan):
    rows = plan.rows
    first = rows[0]
    first.base = 0
    first.rail_y = first.y(-TIE_RAIL, -RAIL_GAP)
    first.tie_y = first.y(-TIE_CENTRE, -TIE_CENTRE)[0]
    for index, joint in enumerate(plan.joints):
        lower = rows[index]
        upper = rows[index + 1] if index + 1 < len(rows) else None
        kind = joint[0]
        if kind == "gate":
            upper.base = lower.base + lower.tallest + upper.tallest + SHARED_GATE
        elif kind == "rail":
            upper.base = lower.base + (SHARED_TIE if joint[1] else SHARED_PLAIN)
            lower.rail_y = upper.rail_y = (lower.base + RAIL_GAP, upper.base - RAIL_GAP)
            if joint[1]:
                lower.tie_y = upper.tie_y = lower.base + TIE_CENTRE
        else:
            if not lower.up:
                lower.rail_y = lower.y(-rail_height(lower), -RAIL_GAP)
                if lower.tied:
                    lower.tie_y = lower.base + TIE_CENTRE
            low = lower.edge(upper=True)
            height = joint[1].height if kind == "channel" else (joint[1] if len(joint) > 1 else BLOCK_GAP)
            if kind == "channel":
                joint[1].low = low
            bottom = low + height
            if upper is None:
                plan.top = bottom
            elif upper.up:
                upper.base = bottom + rail_height(upper)
                upper.rail_y = upper.y(-rail_height(upper), -RAIL_GAP)
                if upper.tied:
                    upper.tie_y = upper.base - TIE_CENTRE
            else:
                upper.base = bottom + upper.tallest + GATE_BAR[1]
    last = rows[-1]
    if last.rail_y is None:
        last.rail_y = last.y(-TIE_RAIL, -RAIL_GAP)
        last.tie_y = last.base + TIE_CENTRE
    if len(plan.joints) < len(rows):
        plan.top = last.rail_y[1]
    plan.joins = {"INP": first.rail_y[0] - TRACK_MARGIN, "INN": first.rail_y[0] - TRACK_MARGIN - TRACK_PITCH}
    plan.bottom = plan.joins["INN"] - VIA_REACH


def choose(size):
    latch = max(row.width for row in latch_rows(size))
    widest = max(size["tail"].width(), size["input"].width(), size["bias"].width(),
                 2 * (size["load"].width() + size["cross"].width()) + 3 * UNIT_GAP)
    best = None
    for step in range(61):
        target = latch + (max(widest, latch) - latch) * step // 60
        candidate = plan(size, target)
        width = candidate.core_width + 2 * (SPINE_MARGIN + SPINE_APART + SPINE)
        height = candidate.top - candidate.bottom
        cost = width * height * (1 + max(0, max(width, height) / min(width, height) - 2) / 4)
        if best is None or cost < best[0]:
            best = (cost, target)
    return best[1]


# DRAWING

class Drawing(KitDrawing):
    def __init__(self):
        super().__init__("comparator", SPACES)
        self.pmos_active = []
        self.ntaps = []
        self.nmos_active = []

    def landing(self, x, y, net):
        """Metal3 down to Metal1: Via1, a Metal2 pad and Via2 stacked."""
        self.via("Via1", x, y)
        self.box("Metal2", (x - PAD // 2, y - WIRE // 2, x + PAD // 2, y + WIRE // 2), net)
        self.via("Via2", x, y)


def rotation(row, unit):
    """The PCell's orientation in a row: gates up or down, and mirrored for the right-hand twin."""
    if row.up:
        return "M90" if unit.mirror else "R0"
    return "R180" if unit.mirror else "M0"


def draw_unit(drawing, row, unit):
    drawing.place(unit, unit.x + unit.width if unit.mirror else unit.x, row.base, rotation(row, unit))
    active = row.box(unit, 0, 0, unit.width, unit.finger)
    (drawing.pmos_active if unit.kind == "pmos" else drawing.nmos_active).append(active)
    tallest = row.tallest

    # source and drain columns
    for index, (x0, x1) in enumerate(unit.columns()):
        net = unit.rail if index % 2 == 0 else unit.strap
        drawing.index["Metal1"].add(row.box(unit, x0, 0, x1, unit.finger), net)
        if index % 2 == 0:
            drawing.box("Metal1", row.box(unit, x0, -RAIL_GAP - SOURCE_REACH, x1, 0), net)

    # strap; a short drain column gets a wider pad under its via to reach the least Metal1 area
    middle = unit.middle
    pad = pad_width(unit.finger, VIA_REACH)
    for x0, x1 in unit.columns()[1::2]:
        centre = (x0 + x1) // 2
        drawing.box("Metal1", row.box(unit, centre - pad // 2, middle - VIA_REACH, centre + pad // 2,
                                      middle + VIA_REACH), unit.strap)
        gx = unit.global_x(centre, centre)[0]
        drawing.via("Via1", gx, row.y(middle, middle)[0])
    s0, s1 = unit.strap_span()
    x0, y0, x1, y1 = row.box(unit, s0, middle - WIRE // 2, s1, middle + WIRE // 2)
    if unit.strap_extent:
        x0, x1 = min(x0, unit.strap_extent[0]), max(x1, unit.strap_extent[1])
    drawing.box("Metal2", (x0, y0, x1, y1), unit.strap)

    # gate
    bar = gate(drawing, unit, lambda *box: row.box(unit, *box), tallest)
    if unit.bar_extent:
        bar = (min(bar[0], unit.bar_extent[0]), bar[1], max(bar[2], unit.bar_extent[1]), bar[3])
    drawing.box("Metal1", bar, unit.gate)


def draw_rails(drawing, plan):
    """Every rail before the devices, as the union of the pieces of the rows that share it."""
    pieces = defaultdict(list)
    tail = plan.verticals["TAIL"]
    for row in plan.rows:
        for x0, x1, net in row.rail_segments():
            if row in plan.input_rows:
                x0, x1 = min(x0, min(tail) - VIA_REACH), max(x1, max(tail) + VIA_REACH)
            pieces[row.rail_y, net].append((x0, x1))
    for ((y0, y1), net), spans in sorted(pieces.items()):
        spans.sort()
        merged = [list(spans[0])]
        for x0, x1 in spans[1:]:
            if x0 <= merged[-1][1] + UNIT_GAP:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1])
        for x0, x1 in merged:
            drawing.box("Metal1", (x0, y0, x1, y1), net)


def reaches(row, unit, x, role):
    """A vertical serves a unit that it crosses; a strap also runs out past the outer end of its row."""
    if len(row.units) == 1 or unit.x <= x <= unit.x + unit.width:
        return True
    if role != "strap":
        return False
    return (unit is row.units[0] and x < unit.x) or (unit is row.units[-1] and x > unit.x + unit.width)


def join_straps(drawing, row, outer, inner, x):
    """The strap of inner (XM6 or XM5) runs into the strap of outer (XM4 or XM3), which the vertical at x
    reaches; a jog in the gap between them takes up a difference in height."""
    outer_span = outer.global_x(*outer.strap_span())
    inner_span = inner.global_x(*inner.strap_span())
    left = outer_span[0] < inner_span[0]
    outer_y, inner_y = row.strap_y(outer), row.strap_y(inner)
    if left:
        middle = snap((outer.x + outer.width + inner.x) / 2)
        outer.strap_extent = (min(x - VIA_REACH, outer_span[0]), middle + WIRE // 2)
        inner.strap_extent = (middle - WIRE // 2, inner_span[1])
    else:
        middle = snap((inner.x + inner.width + outer.x) / 2)
        outer.strap_extent = (middle - WIRE // 2, max(x + VIA_REACH, outer_span[1]))
        inner.strap_extent = (inner_span[0], middle + WIRE // 2)
    if outer_y != inner_y:
        drawing.box("Metal2", (middle - WIRE // 2, min(outer_y, inner_y) - WIRE // 2, middle + WIRE // 2,
                               max(outer_y, inner_y) + WIRE // 2), outer.strap)


def draw_preamp(drawing, plan):
    landings = defaultdict(set)         # (net, x) -> (y, on Metal1)
    tail = plan.verticals["TAIL"]

    for row in plan.tail_rows + plan.input_rows:
        for unit in row.units:
            reach = {}
            for role, net in (("strap", unit.strap), ("bar", unit.gate)):
                xs = [x for x in plan.verticals.get(net, ()) if reaches(row, unit, x, role)]
                if not xs:
                    raise LayoutError(f"{unit.name}: no vertical reaches its {role} of {net}")
                reach[role] = xs
                extent = (min(xs) - VIA_REACH, max(xs) + VIA_REACH)
                setattr(unit, f"{role}_extent", extent)
            draw_unit(drawing, row, unit)
            for x in reach["strap"]:
                landings[unit.strap, x].add((row.strap_y(unit), False))
            bar = row.gate_bar_y()
            for x in reach["bar"]:
                landings[unit.gate, x].add(((bar[0] + bar[1]) // 2, True))
    for row in plan.input_rows:
        for x in tail:
            landings["TAIL", x].add(((row.rail_y[0] + row.rail_y[1]) // 2, True))

    # loads: the verticals land on the diode's strap and gate and on the gates of the cross pair
    x_a, x_b = plan.verticals["PP"]
    for row in plan.load_rows:
        bar = row.gate_bar_y()
        bar_y = (bar[0] + bar[1]) // 2
        diode_p, cross_p, cross_n, diode_n = row.units
        join_straps(drawing, row, diode_p, cross_p, x_a)
        join_straps(drawing, row, diode_n, cross_n, -x_a)
        for unit, x in ((diode_p, x_a), (cross_p, -x_b), (cross_n, x_b), (diode_n, -x_a)):
            low, high = unit.global_x(*unit.bar())
            unit.bar_extent = (min(low, x - VIA_REACH), max(high, x + VIA_REACH))
            landings[unit.gate, x].add((bar_y, True))
        for unit in row.units:
            draw_unit(drawing, row, unit)
        landings["PP", x_a].add((row.strap_y(diode_p), False))
        landings["PN", -x_a].add((row.strap_y(diode_n), False))

    # verticals; INP and INN are joined on Metal2 below the tail, PP and PN on their tracks in the input channel
    channel = plan.input_channel
    ends = {(key[0], x): channel.track_y(key) for key, x in plan.externals}
    for (net, x), found in sorted(landings.items()):
        ys = [y for y, _ in found]
        low, high = min(ys), max(ys)
        if net in PORTS:
            low = plan.bottom
        if net in plan.joins and len(plan.verticals[net]) > 1:
            drawing.via("Via2", x, plan.joins[net])
        if (net, x) in ends:
            high = ends[net, x]
            drawing.via("Via2", x, high)
        drawing.box("Metal3", (x - VERTICAL // 2, low - (0 if low == plan.bottom else VIA_REACH),
                               x + VERTICAL // 2, high + VIA_REACH), net)
        for y, metal1 in sorted(found):
            if metal1:
                drawing.landing(x, y, net)
            else:
                drawing.via("Via2", x, y)
    for net, y in plan.joins.items():
        xs = plan.verticals[net]
        if len(xs) < 2:
            continue
        low, high = widened(min(xs) - VIA_REACH, max(xs) + VIA_REACH, MIN_TRACK)
        drawing.box("Metal2", (low, y - TRACK // 2, high, y + TRACK // 2), net)
    for net in ("IBIAS", "INP", "INN"):
        x = min(plan.verticals[net])
        drawing.pin("Metal3", (x - VERTICAL // 2, plan.bottom, x + VERTICAL // 2, plan.bottom + VERTICAL), net)


@dataclass
class Task:
    """One wire from a pin to its track, or between the tracks of two channels, placed at the first free x."""
    layer: str
    key: tuple
    low: int
    high: int
    preferred: int
    ys: tuple
    owners: list
    below: bool = True       # Metal1 stubs: the bar lies below the track

    def shape(self, x):
        y0, y1 = self.ys
        if self.layer == "Metal3":
            low, high = widened(min(y0, y1) - VIA_REACH, max(y0, y1) + VIA_REACH, MIN_VERTICAL)
            return (x - VERTICAL // 2, low, x + VERTICAL // 2, high)
        bar, track = self.ys
        if self.below:
            return (x - STUB // 2, bar, x + STUB // 2, track + VIA_REACH)
        return (x - STUB // 2, track - VIA_REACH, x + STUB // 2, bar)

    def vias(self, x):
        if self.layer == "Metal3":
            return [("Via2", x, self.ys[0]), ("Via2", x, self.ys[1])]
        return [("Via1", x, self.ys[1])]

    @property
    def origin(self):
        """Where the wire starts, alike for mirror twins: a pin's y, or the channels that a link joins."""
        return tuple(owner[0] for owner in self.owners) if len(self.owners) > 1 else (self.owners[0][0], self.ys[0])

    @property
    def signature(self):
        return self.layer, self.origin, self.key, self.low, self.high

    @property
    def twin(self):
        return self.layer, self.origin, mirrored(self.key), -self.high, -self.low


def vias_apart(first, second):
    return all((xa, ya) == (xb, yb) or gap(via_box(xa, ya), via_box(xb, yb)) >= VIA_SPACE
               for (_, xa, ya), (_, xb, yb) in zip(first, second))


def apart(drawing, layer, a, net_a, b, net_b):
    distance = gap(a, b)
    if net_a == net_b and distance <= 0:
        return True
    return distance >= drawing.index[layer].space(a, b)


def place_tasks(drawing, tasks, first=()):
    """Narrowest windows first, and those that failed before ahead of all. Mirror twins (the same wire for the
    mirrored net) are placed together at x and -x."""
    by_signature = {task.signature: task for task in tasks}
    if len(by_signature) != len(tasks):
        raise LayoutError("two wires of the router are not told apart")
    done = set()
    placed = []
    for task in sorted(tasks, key=lambda task: (task.signature not in first, task.high - task.low,
                                                 abs(task.low + task.high), task.low + task.high, task.ys)):
        if task.signature in done:
            continue
        twin = by_signature.get(task.twin)
        pair = twin is not None and twin is not task and twin.signature not in done
        net = task.key[0]

        def fits(x):
            if not drawing.free(task.layer, net, task.shape(x), task.vias(x)):
                return False
            if not pair:
                return True
            other = -x
            if not (twin.low <= other <= twin.high):
                return False
            if not drawing.free(twin.layer, twin.key[0], twin.shape(other), twin.vias(other)):
                return False
            return (apart(drawing, task.layer, task.shape(x), net, twin.shape(other), twin.key[0])
                    and vias_apart(task.vias(x), twin.vias(other)))

        try:
            try:
                x = drawing.search(task.layer, net, task.low, task.high, task.preferred, task.shape, task.vias, fits)
            except CrowdedError:
                if not pair:
                    raise
                pair = False
                x = drawing.search(task.layer, net, task.low, task.high, task.preferred, task.shape, task.vias)
        except CrowdedError as error:
            raise CrowdedError(str(error), task.signature) from None
        wires = [(task, x)] + ([(twin, -x)] if pair else [])
        # a net that is its own mirror image gets a second wire at -x, so that it loads both halves alike
        if (twin is task and x and drawing.free(task.layer, net, task.shape(-x), task.vias(-x))
                and apart(drawing, task.layer, task.shape(x), net, task.shape(-x), net)
                and vias_apart(task.vias(x), task.vias(-x))):
            wires.append((task, -x))
        for item, position in wires:
            drawing.box(item.layer, item.shape(position), item.key[0])
            for layer, vx, vy in item.vias(position):
                drawing.via(layer, vx, vy)
            done.add(item.signature)
            placed.append((item, position))
    return placed


def route(drawing, plan, first=()):
    placed = defaultdict(list)
    for key, x in plan.externals:
        placed[plan.input_channel.name, key].append(x)

    # links between channels and jumpers from straps
    tasks = []
    for key, lower, other, upper, low, high, preferred in plan.links:
        tasks.append(Task("Metal3", key, low, high, preferred, (lower.track_y(key), upper.track_y(other)),
                          [(lower.name, key), (upper.name, other)]))
    for channel in plan.channels:
        for pin in channel.pins:
            if pin.kind == "strap":
                tasks.append(Task("Metal3", pin.group, pin.low, pin.high, sum(channel.hull(pin.group)) // 2,
                                  (pin.row.strap_y(pin.unit), channel.track_y(pin.group)),
                                  [(channel.name, pin.group)]))
    for task, x in place_tasks(drawing, tasks, first):
        for owner in task.owners:
            placed[owner].append(x)

    # stubs from gate bars and rails
    tasks = []
    for channel in plan.channels:
        for pin in channel.pins:
            if pin.kind == "bar":
                y0, y1 = pin.row.gate_bar_y() if pin.bar == "gate" else pin.row.rail_y
                tasks.append(Task("Metal1", pin.group, pin.low, pin.high, sum(channel.hull(pin.group)) // 2,
                                  ((y0 + y1) // 2, channel.track_y(pin.group)), [(channel.name, pin.group)],
                                  pin.side < 0))
    for task, x in place_tasks(drawing, tasks, first):
        placed[task.owners[0]].append(x)

    # tracks
    for channel in plan.channels:
        for key in channel.tracks:
            xs = placed[channel.name, key]
            if not xs:
                raise LayoutError(f"{key[0]} has nothing to join in channel {channel.name}")
            low, high = widened(min(xs) - VIA_REACH, max(xs) + VIA_REACH, MIN_TRACK)
            span = channel.spans[key]
            if low < span[0]:
                low, high = span[0], span[0] + (high - low)
            if high > span[1]:
                low, high = span[1] - (high - low), span[1]
            y = channel.track_y(key)
            drawing.box("Metal2", (low, y - TRACK // 2, high, y + TRACK // 2), key[0])
            channel.spans[key] = (low, high)


def draw_tie(drawing, kind, x0, x1, y0, y1, select=None):
    box = tie(drawing, kind, (x0, y0, x1, y1), (-select, select) if select else None)
    if kind != "ptap":
        drawing.ntaps.append(box)


def draw(size):
    """The layout of the most compact plan; rows that can't be routed are spread further apart."""
    target = choose(size)
    for spread in SPREADS:
        try:
            return retry_crowded(lambda first: draw_plan(plan(size, target, spread), first), RETRIES)
        except CrowdedError as error:
            crowded = error
    raise crowded


def draw_plan(chosen, first=()):
    drawing = Drawing()
    draw_rails(drawing, chosen)
    draw_preamp(drawing, chosen)
    routed = [row for row in chosen.rows if row.routed]
    for row in routed:
        for unit in row.units:
            draw_unit(drawing, row, unit)
    route(drawing, chosen, first)

    # PMOS select
    for row in chosen.rows:
        if row.kind == "pmos":
            x0 = min(unit.x for unit in row.units) - PSD_PMOS[0]
            x1 = max(unit.x + unit.width for unit in row.units) + PSD_PMOS[0]
            y0, y1 = row.y(-PSD_PMOS[1], row.tallest + PSD_PMOS[1])
            drawing.box("pSD", (x0, y0, x1, y1))
    # supply spines, each over a tie, and the rails out to them
    core = drawing.top.bbox()
    half = max(-core.left, core.right)
    vdd_x = snap(half + SPINE_MARGIN + SPINE // 2)
    vss_x = vdd_x + SPINE_APART
    bottom, top = chosen.bottom, chosen.top
    spine_x = {"VDD": vdd_x, "VSS": vss_x}

    supply_rows = [row for row in chosen.rows if row.supply]
    for row in supply_rows:
        reach = spine_x[row.supply]
        drawing.box("Metal1", (-reach - SPINE // 2, row.rail_y[0], reach + SPINE // 2, row.rail_y[1]), row.supply)
    # the supply ends of a shared rail, each over a tie of its own (LU.a)
    for row in chosen.rows:
        for x0, x1, net in row.ends:
            reach = spine_x[net] - TIE // 2 - TIE_GAP
            y0, y1 = row.tie_y - TIE // 2, row.tie_y + TIE // 2
            kind = "ptap" if net == "VSS" else "ntap"
            if x0 == row.rail_segments()[0][0]:
                drawing.box("Metal1", (-spine_x[net] - SPINE // 2, row.rail_y[0], x1, row.rail_y[1]), net)
                draw_tie(drawing, kind, -reach, x1 - TIE_GAP, y0, y1)
            else:
                drawing.box("Metal1", (x0, row.rail_y[0], spine_x[net] + SPINE // 2, row.rail_y[1]), net)
                draw_tie(drawing, kind, x0 + TIE_GAP, reach, y0, y1)
    ties = {(row.supply, row.tie_y) for row in supply_rows}
    for net, y in sorted(ties):
        reach = spine_x[net] - TIE // 2 - TIE_GAP
        draw_tie(drawing, "ptap" if net == "VSS" else "ntap", -reach, reach, y - TIE // 2, y + TIE // 2,
                 vss_x + TIE // 2 + PSD_TIE)
    for sign in (-1, 1):
        drawing.box("Metal1", (sign * vss_x - SPINE // 2, bottom, sign * vss_x + SPINE // 2, top), "VSS")
        draw_tie(drawing, "ptap", sign * vss_x - TIE // 2, sign * vss_x + TIE // 2, bottom + PSD_TIE, top - PSD_TIE)

    # wells: each run of PMOS rows gets its NWell and its piece of the VDD spines, and Metal2 joins the pieces
    # over the NMOS rows between them
    runs = []
    for index, row in enumerate(chosen.rows):
        if row.kind == "pmos":
            if index == 0 or chosen.rows[index - 1].kind != "pmos":
                runs.append([])
            runs[-1].append(row)
    wells, spans = [], []
    for run in runs:
        actives = [row.box(unit, 0, 0, unit.width, unit.finger) for row in run for unit in row.units]
        rails = [row.rail_y for row in run if "VDD" in {net for _, _, net in row.rail_segments()}]
        low = min([box[1] - NWELL_PMOS + NWELL_NTAP for box in actives] + [y0 for y0, _ in rails])
        high = max([box[3] + NWELL_PMOS - NWELL_NTAP for box in actives] + [y1 for _, y1 in rails])
        well = pya.Region()
        for box in actives:
            well.insert(pya.Box(*box).enlarged(NWELL_PMOS, NWELL_PMOS))
        for sign in (-1, 1):
            drawing.box("Metal1", (sign * vdd_x - SPINE // 2, low, sign * vdd_x + SPINE // 2, high), "VDD")
            draw_tie(drawing, "ntap", sign * vdd_x - TIE // 2, sign * vdd_x + TIE // 2, low, high)
        for box in drawing.ntaps:
            if low <= (box[1] + box[3]) // 2 <= high:
                well.insert(pya.Box(*box).enlarged(NWELL_NTAP, NWELL_NTAP))
        bound = well.bbox()
        wells.append(drawing.box("NWell", (bound.left, bound.bottom, bound.right, bound.top)))
        spans.append((low, high))
    for (_, high), (low, _) in zip(spans, spans[1:]):
        for sign in (-1, 1):
            x = sign * vdd_x
            drawing.via("Via1", x, high - VIA_REACH)
            drawing.via("Via1", x, low + VIA_REACH)
            drawing.box("Metal2", (x - WIRE // 2, high - 2 * VIA_REACH, x + WIRE // 2, low + 2 * VIA_REACH), "VDD")
    for box in drawing.nmos_active:
        for nwell in wells:
            if gap(box, nwell) < NWELL_PMOS:
                raise LayoutError(f"an NMOS active at {box} is within {NWELL_PMOS} nm of the NWell")

    # ports
    middle = snap(sum(spans[0]) / 2)
    drawing.pin("Metal1", (-vdd_x - SPINE // 2, middle - SPINE // 2, -vdd_x + SPINE // 2, middle + SPINE // 2), "VDD")
    middle = snap((bottom + top) / 2)
    drawing.pin("Metal1", (-vss_x - SPINE // 2, middle - SPINE // 2, -vss_x + SPINE // 2, middle + SPINE // 2), "VSS")
    for net in ("CLKC", "COMPP", "COMPN"):
        channel = next(channel for channel in reversed(chosen.channels) if (net, None) in channel.tracks)
        low, high = channel.spans[net, None]
        y = channel.track_y((net, None))
        x = low + VIA_REACH if net != "COMPN" else high - VIA_REACH
        drawing.pin("Metal2", (x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2), net)
    drawing.check_ports(PORTS)
    return drawing, chosen


def main(variables):
    design_path, gds_path, table = read_design(variables)
    comparator = parse(table.get("comparator"), f"{design_path} [comparator]")
    drawing, chosen = draw(sizes(comparator))
    width, height = drawing.write(gds_path)
    print(f"comparator: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, {len(chosen.rows)} rows, "
          f"wrote {gds_path}")
