from dataclasses import dataclass, field

import gdstk

from .. import kit
from ..bridge import gaps, mim_space
from ..placement import place
from .rules import (CONT, LAYERS, MIM_M5_ENCLOSURE, PIN_DATATYPE, PSD_TIE, TEXT_DATATYPE, TM1_SPACE, TM1_WIDTH,
                    TV1_M5_ENCLOSURE, TV1_SIZE, TV1_SPACE, VIA, VIA_SPACE, VMIM, VMIM_PITCH, um)

PORT_OF_NET = {"A_P": "TOPP", "A_N": "TOPN", "B_P": "BRP", "B_N": "BRN"}


@dataclass
class Grid:
    """MIM corner positions of every site."""

    x: dict = field(default_factory=dict)   # column -> MIM left edge of a unit
    y: dict = field(default_factory=dict)   # row -> MIM bottom edge


def grid(design):
    rows, columns = design.placement.rows, design.placement.columns
    unit = design.unit
    ca_long = max(design.ca["p"].l_um, design.ca["n"].l_um)
    extra = gaps(design)
    space = mim_space()
    result = Grid()

    x = 0.0
    for column in range(-1, columns + 1):
        width = unit.l_um
        if column in (0, columns - 1):
            width = max(unit.l_um, ca_long)
        left = x
        if column == columns - 1:
            left = x + width - unit.l_um
        result.x[column] = kit.snap(left)
        x += width + space
        if column in (-1, columns - 1):
            x += extra["landing"]
        if column == columns // 2 - 1:
            x += extra["shield"]

    y = 0.0
    for row in range(-1, rows + 1):
        result.y[row] = kit.snap(y)
        y += unit.w_um + space
        if row == rows // 2 - 1:
            y += extra["shield"]
    return result


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1, datatype=None):
        number, default = LAYERS[layer]
        self.cell.add(gdstk.rectangle((kit.snap(min(x0, x1)), kit.snap(min(y0, y1))),
                                      (kit.snap(max(x0, x1)), kit.snap(max(y0, y1))),
                                      layer=number, datatype=default if datatype is None else datatype))

    def pin(self, layer, x0, y0, x1, y1, text):
        number, _ = LAYERS[layer]
        self.rect(layer, x0, y0, x1, y1, datatype=PIN_DATATYPE)
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=TEXT_DATATYPE))


def via_row(drawing, layer, x_centre, y_centre, count, size, space, vertical=False):
    span = count * size + (count - 1) * space
    for index in range(count):
        offset = -span / 2 + index * (size + space)
        if vertical:
            drawing.rect(layer, x_centre - size / 2, y_centre + offset, x_centre + size / 2, y_centre + offset + size)
        else:
            drawing.rect(layer, x_centre + offset, y_centre - size / 2, x_centre + offset + size, y_centre + size / 2)


def vmim_array(drawing, x0, y0, x1, y1):
    margin = 0.1
    columns = int((x1 - x0 - 2 * margin - um(VMIM)) / um(VMIM_PITCH)) + 1
    rows = int((y1 - y0 - 2 * margin - um(VMIM)) / um(VMIM_PITCH)) + 1
    span_x = (columns - 1) * um(VMIM_PITCH) + um(VMIM)
    span_y = (rows - 1) * um(VMIM_PITCH) + um(VMIM)
    left = kit.snap((x0 + x1 - span_x) / 2)
    bottom = kit.snap((y0 + y1 - span_y) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * um(VMIM_PITCH)
            y = bottom + j * um(VMIM_PITCH)
            drawing.rect("Vmim", x, y, x + um(VMIM), y + um(VMIM))


class ArrayLayout:
    def __init__(self, design):
        self.design = design
        self.rows = design.placement.rows
        self.columns = design.placement.columns
        self.sites = place(self.rows, self.columns)
        self.grid = grid(design)
        self.drawing = Drawing("cdac")

    # GEOMETRY OF ONE SITE
    def mim(self, row, column):
        site = self.sites[(row, column)]
        x0, y0 = self.grid.x[column], self.grid.y[row]
        length = self.design.unit.l_um
        if site.kind == "ca":
            length = self.design.ca[site.side].l_um
            if column == self.columns - 1:
                x0 = x0 + self.design.unit.l_um - length
        return x0, y0, x0 + length, y0 + self.design.unit.w_um

    def pad(self, row, column):
        x0, y0, x1, y1 = self.mim(row, column)
        inset = self.design.placement.pad_inset_um
        return x0 + inset, y0 + inset, x1 - inset, y1 - inset

    def plate(self, row, column):
        x0, y0, x1, y1 = self.mim(row, column)
        e = um(MIM_M5_ENCLOSURE)
        return x0 - e, y0 - e, x1 + e, y1 + e

    def bbox(self):
        left = self.plate(0, -1)[0]
        right = self.plate(0, self.columns)[2]
        bottom = self.plate(-1, 0)[1]
        top = self.plate(self.rows, 0)[3]
        return left, bottom, right, top

    def centre(self):
        left, bottom, right, top = self.bbox()
        return (left + right) / 2, (bottom + top) / 2

    # DRAWING
    def draw(self):
        for (row, column), site in sorted(self.sites.items()):
            self.draw_site(row, column, site)
        self.draw_bridges()
        self.draw_dummy_plates()
        self.draw_shields()
        self.draw_ca_landings()
        self.draw_tracks()
        self.draw_substrate_ties()
        self.draw_labels()
        return self.drawing

    def draw_site(self, row, column, site):
        d = self.drawing
        d.rect("MIM", *self.mim(row, column))
        d.rect("Metal5", *self.plate(row, column))
        d.rect("TopMetal1", *self.pad(row, column))
        vmim_array(d, *self.pad(row, column))

    def neighbours(self):
        for (row, column), site in self.sites.items():
            for other in ((row + 1, column), (row, column + 1)):
                if other in self.sites:
                    yield (row, column), other

    def draw_bridges(self):
        """Join the pads of edge-adjacent sites that share a top-plate net."""
        width = self.design.placement.bridge_width_um
        for first, second in self.neighbours():
            if self.sites[first].top_net != self.sites[second].top_net:
                continue
            a, b = self.pad(*first), self.pad(*second)
            if first[0] == second[0]:
                low, high = max(a[1], b[1]), min(a[3], b[3])
                middle = (low + high) / 2
                self.drawing.rect("TopMetal1", a[2] - 0.5, middle - width / 2, b[0] + 0.5, middle + width / 2)
                if self.sites[first].kind == "dummy":
                    gap_centre = (self.mim(*first)[2] + self.mim(*second)[0]) / 2
                    via_row(self.drawing, "TopVia1", gap_centre, middle, 2, um(TV1_SIZE), um(TV1_SPACE), vertical=True)
            else:
                low, high = max(a[0], b[0]), min(a[2], b[2])
                middle = (low + high) / 2
                self.drawing.rect("TopMetal1", middle - width / 2, a[3] - 0.5, middle + width / 2, b[1] + 0.5)
                if self.sites[first].kind == "dummy":
                    gap_centre = (self.mim(*first)[3] + self.mim(*second)[1]) / 2
                    via_row(self.drawing, "TopVia1", middle, gap_centre, 2, um(TV1_SIZE), um(TV1_SPACE))

    def draw_dummy_plates(self):
        """Merge the Metal5 plates of the dummy ring into one VSS ring."""
        for first, second in self.neighbours():
            if self.sites[first].kind != "dummy" or self.sites[second].kind != "dummy":
                continue
            a, b = self.plate(*first), self.plate(*second)
            if first[0] == second[0]:
                self.drawing.rect("Metal5", a[2] - 0.1, max(a[1], b[1]), b[0] + 0.1, min(a[3], b[3]))
            else:
                self.drawing.rect("Metal5", max(a[0], b[0]), a[3] - 0.1, min(a[2], b[2]), b[1] + 0.1)

    def ca_term_bridge(self, side):
        """x span of the TopMetal1 bridge that joins Ca's top plate to the termination."""
        for (row, column), site in self.sites.items():
            if site.kind == "ca" and site.side == side:
                below = (row - 1, column) if side == "p" else (row + 1, column)
                a, b = self.pad(row, column), self.pad(*below)
                middle = (max(a[0], b[0]) + min(a[2], b[2])) / 2
                width = self.design.placement.bridge_width_um
                return middle - width / 2, middle + width / 2
        raise ValueError(f"no Ca on side {side}")

    def draw_shields(self):
        half_columns, half_rows = self.columns // 2, self.rows // 2
        w = um(TM1_WIDTH)
        # vertical line in the middle column gap, from the bottom dummy row to the top one
        x_middle = (self.mim(0, half_columns - 1)[2] + self.mim(0, half_columns)[0]) / 2
        bottom = (self.pad(-1, 0)[1] + self.pad(-1, 0)[3]) / 2
        top = (self.pad(self.rows, 0)[1] + self.pad(self.rows, 0)[3]) / 2
        self.drawing.rect("TopMetal1", x_middle - w / 2, bottom, x_middle + w / 2, top)
        # horizontal line in the middle row gap, clear of the two Ca bridges
        y_middle = (self.mim(half_rows - 1, 0)[3] + self.mim(half_rows, 0)[1]) / 2
        left = self.ca_term_bridge("p")[1] + um(TM1_SPACE)
        right = self.ca_term_bridge("n")[0] - um(TM1_SPACE)
        self.drawing.rect("TopMetal1", left, y_middle - w / 2, right, y_middle + w / 2)

    def draw_ca_landings(self):
        """Ca's bottom plate reaches node A through TopVia1 beside the MIM."""
        offset = gaps(self.design)["landing_offset"]
        for (row, column), site in self.sites.items():
            if site.kind != "ca":
                continue
            x0, y0, x1, y1 = self.mim(row, column)
            step = 1 if site.side == "p" else -1
            if site.side == "p":
                dummy_right = self.mim(row, column - 1)[2]
                strip = (dummy_right + offset, dummy_right + offset + um(TM1_WIDTH))
            else:
                dummy_left = self.mim(row, column + 1)[0]
                strip = (dummy_left - offset - um(TM1_WIDTH), dummy_left - offset)
            above = self.pad(row + step, column)
            plate = self.plate(row, column)
            via_x = (strip[0] + strip[1]) / 2
            vias_bottom = y0 + 1.0
            vias_top = y1 - 1.0
            if site.side == "p":
                self.drawing.rect("Metal5", via_x - um(TV1_SIZE) / 2 - um(TV1_M5_ENCLOSURE), plate[1], plate[2], plate[3])
            else:
                self.drawing.rect("Metal5", plate[0], plate[1], via_x + um(TV1_SIZE) / 2 + um(TV1_M5_ENCLOSURE), plate[3])
            count = int((vias_top - vias_bottom + um(TV1_SPACE)) / (um(TV1_SIZE) + um(TV1_SPACE)))
            via_row(self.drawing, "TopVia1", via_x, (vias_bottom + vias_top) / 2, count, um(TV1_SIZE), um(TV1_SPACE), vertical=True)
            width = self.design.placement.bridge_width_um
            join_y = (above[1] + above[3]) / 2
            if site.side == "p":
                self.drawing.rect("TopMetal1", strip[0], y0 + 0.5, strip[1], join_y + width / 2)
                self.drawing.rect("TopMetal1", strip[0], join_y - width / 2, above[0] + 0.5, join_y + width / 2)
            else:
                self.drawing.rect("TopMetal1", strip[0], join_y - width / 2, strip[1], y1 - 0.5)
                self.drawing.rect("TopMetal1", above[2] - 0.5, join_y - width / 2, strip[1], join_y + width / 2)

    # BOTTOM-PLATE ROUTING
    def track_layout(self, side):
        """Metal4 tracks of each row of one side: row -> {net: y}."""
        p = self.design.placement
        tracks = {}
        for row in range(self.rows):
            nets = sorted({s.bottom_net for (r, c), s in self.sites.items()
                           if r == row and s.side == side and s.kind in ("unit", "term")},
                          key=lambda net: (len(net), net), reverse=(side == "p"))
            if not nets:
                continue
            y0, y1 = self.mim(row, 0)[1], self.mim(row, 0)[3]
            span = (len(nets) - 1) * p.track_pitch_um
            start = (y0 + y1) / 2 - span / 2
            tracks[row] = {net: kit.snap(start + i * p.track_pitch_um) for i, net in enumerate(nets)}
        return tracks

    def bus_x(self, side):
        """Metal3 bus positions under the dummy column of one side: net -> x."""
        p = self.design.placement
        column = -1 if side == "p" else self.columns
        x0, _, x1, _ = self.mim(0, column)
        nets = {}
        msb = [f"D{side.upper()}{bit}" for bit in range(9, 4, -1)]
        lsb = [f"D{side.upper()}{bit}" for bit in range(4, -1, -1)] + [f"TERM{side.upper()}"]
        centre = (x0 + x1) / 2
        slots = max(len(msb), len(lsb))
        for group in (msb, lsb):
            for index, net in enumerate(group):
                offset = (index - (slots - 1) / 2) * p.bus_pitch_um
                nets[net] = kit.snap(centre + offset if side == "p" else centre - offset)
        return nets

    def draw_tracks(self):
        p = self.design.placement
        half_w = p.track_width_um / 2
        bus_half = p.bus_width_um / 2
        for side in ("p", "n"):
            tracks = self.track_layout(side)
            buses = self.bus_x(side)
            bus_span = {}
            for row, nets in tracks.items():
                for net, y in nets.items():
                    xs = [(self.mim(r, c)[0] + self.mim(r, c)[2]) / 2 for (r, c), s in self.sites.items()
                          if r == row and s.side == side and s.bottom_net == net]
                    bus = buses[net]
                    far = max(xs) + 1.0 if side == "p" else min(xs) - 1.0
                    end = bus - bus_half if side == "p" else bus + bus_half
                    self.drawing.rect("Metal4", end, y - half_w, far, y + half_w)
                    for x in xs:
                        via_row(self.drawing, "Via4", x, y, 2, um(VIA), um(VIA_SPACE))
                    via_row(self.drawing, "Via3", bus, y, 1, um(VIA), um(VIA_SPACE))
                    low, high = bus_span.get(net, (y, y))
                    bus_span[net] = (min(low, y), max(high, y))
            for net, (low, high) in bus_span.items():
                x = buses[net]
                self.drawing.rect("Metal3", x - bus_half, low - half_w - 0.2, x + bus_half, high + half_w + 0.2)

    def draw_substrate_ties(self):
        """A substrate tap under every dummy of the top and bottom rows, stacked up to the VSS plate."""
        d = self.drawing
        stack = [("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")]
        half = 0.5                                   # of the 1 um tap and its metal squares
        contact, cut = um(CONT) / 2, um(VIA) / 2
        for row in (-1, self.rows):
            for column in range(-1, self.columns + 1):
                x0, y0, x1, y1 = self.mim(row, column)
                cx, cy = kit.snap((x0 + x1) / 2), kit.snap((y0 + y1) / 2)
                d.rect("Activ", cx - half, cy - half, cx + half, cy + half)
                select = half + um(PSD_TIE) + 0.02
                d.rect("pSD", cx - select, cy - select, cx + select, cy + select)

                # 2 x 2 contacts, and 2 x 2 cuts of each via up to Metal5
                for i in (-1, 1):
                    for j in (-1, 1):
                        x, y = cx + i * 0.2, cy + j * 0.2
                        d.rect("Cont", x - contact, y - contact, x + contact, y + contact)
                for metal, via in stack:
                    d.rect(metal, cx - half, cy - half, cx + half, cy + half)
                    for i in (-1, 1):
                        for j in (-1, 1):
                            x, y = cx + i * 0.21, cy + j * 0.21
                            d.rect(via, x - cut, y - cut, x + cut, y + cut)

    def draw_labels(self):
        d = self.drawing
        labelled = set()
        for (row, column), site in sorted(self.sites.items()):
            net = site.top_net
            port = PORT_OF_NET.get(net, "VSS")
            if port in labelled or site.kind not in ("unit", "dummy"):
                continue
            x0, y0, x1, y1 = self.pad(row, column)
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            d.pin("TopMetal1", cx - 1, cy - 1, cx + 1, cy + 1, port)
            labelled.add(port)
        for side in ("p", "n"):
            buses = self.bus_x(side)
            tracks = self.track_layout(side)
            for net, x in buses.items():
                ys = [nets[net] for nets in tracks.values() if net in nets]
                y = ys[0]
                h = self.design.placement.bus_width_um / 2
                d.pin("Metal3", x - h, y - h, x + h, y + h, net)


def draw(design):
    layout = ArrayLayout(design)
    return layout, layout.draw()


def bus_centres(array):
    """Generator variables of the drivers: the centre x of each side's bottom-plate buses in an ArrayLayout (um)."""
    centres = {}
    for side in ("p", "n"):
        xs = array.bus_x(side).values()
        centres[f"{side}_centre"] = f"{(min(xs) + max(xs)) / 2:.3f}"
    return centres
