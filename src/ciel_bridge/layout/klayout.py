from pathlib import Path

import pya

from . import LayoutError
from .geometry import pitch_contacts
from .mos import GATE_BAR, GATE_CONT, POLY_BAR
from .router import Canvas
from .rules import CONT, GRID, LAYERS, PIN_DATATYPE, PSD_TIE, TEXT_DATATYPE


class Drawing(Canvas):
    """One top cell in a KLayout layout, with the router's view of its shapes."""

    def __init__(self, name, spaces, checked=True):
        super().__init__(spaces, checked)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def insert(self, name, box):
        self.top.shapes(self.layer(name)).insert(pya.Box(*box))

    def pin(self, name, box, text):
        """A pin box and its label at the box's centre, rounded down to the grid."""
        if any(value % GRID for value in box):
            raise LayoutError(f"pin {text} at {box} is off the {GRID} nm grid")
        self.top.shapes(self.layer(name, PIN_DATATYPE)).insert(pya.Box(*box))
        centre = pya.Point((box[0] + box[2]) // 2 // GRID * GRID, (box[1] + box[3]) // 2 // GRID * GRID)
        self.top.shapes(self.layer(name, TEXT_DATATYPE)).insert(pya.Text(text, pya.Trans(centre)))

    def labels(self):
        return {shape.text.string for layer in self.layout.layer_indexes()
                for shape in self.top.shapes(layer).each(pya.Shapes.STexts)}

    def check_ports(self, ports):
        labelled = self.labels()
        if labelled != set(ports):
            raise LayoutError(f"ports labelled {sorted(labelled)}, expected {list(ports)}")

    # DEVICES

    def pcell(self, device):
        """The kit's SG13_dev PCell of a layout.mos.Fingers device, made once for each drawing."""
        key, parameters = device.pcell
        if key not in self.cells:
            cell = self.layout.create_cell(device.kind, "SG13_dev", parameters)
            if cell is None:
                raise LayoutError(f"KLayout can't create the SG13_dev {device.kind} PCell {parameters}; "
                                  "KLAYOUT_PATH must hold the kit's klayout folder")
            check_pcell(self.layout, cell, device)
            self.cells[key] = cell
        return self.cells[key]

    def place(self, device, x, y, rotation="R0"):
        """An instance of the device's PCell with its origin at (x, y); rotation as pya.Trans names it."""
        trans = pya.Trans(getattr(pya.Trans, rotation), x, y)
        self.top.insert(pya.CellInstArray(self.pcell(device).cell_index(), trans))

    # OUTPUT

    def write(self, path):
        if len(self.layout.top_cells()) != 1:
            raise LayoutError("the layout has more than one top cell")
        out = Path(path)
        out.parent.mkdir(parents=True, exist_ok=True)
        # without KLayout's context cell, which would stand beside the cell as a second top cell
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(out), options)
        box = self.top.dbbox()
        return box.width(), box.height()


def check_pcell(layout, cell, device):
    """The PCell must draw the columns, gates and active where Fingers puts them."""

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
                          "not drawn as this generator expects")


def tie(drawing, kind, box, select=None, centred=None):
    """A substrate (ptap) or well (ntap) tie with its contacts; select is the pSD's x span where it is not the
    active's. centred, a function of (low, high), places the contacts instead of the global pitch."""
    x0, y0, x1, y1 = drawing.box("Activ", box)
    if kind == "ptap":
        sx0, sx1 = select if select else (x0 - PSD_TIE, x1 + PSD_TIE)
        drawing.box("pSD", (sx0, y0 - PSD_TIE, sx1, y1 + PSD_TIE))
    horizontal = x1 - x0 >= y1 - y0
    low, high = (x0, x1) if horizontal else (y0, y1)
    middle = ((y0 + y1) // 2 if horizontal else (x0 + x1) // 2) // GRID * GRID
    for c in (centred or pitch_contacts)(low, high):
        if horizontal:
            drawing.box("Cont", (c - CONT // 2, middle - CONT // 2, c + CONT // 2, middle + CONT // 2))
        else:
            drawing.box("Cont", (middle - CONT // 2, c - CONT // 2, middle + CONT // 2, c + CONT // 2))
    return x0, y0, x1, y1


def gate(drawing, device, local_box, top, centred=None, extend=False):
    """Poly from every gate up to a bar at top, the bar and its contacts; returns the Metal1 bar's box.

    local_box(x0, y0, x1, y1) gives the global box of a box in the device's own frame (x from the active's left
    end, y from its rail side). Gates of fingers shorter than top get poly up to the bar, and every gate does
    where extend is set. centred places the contacts instead of the global pitch."""
    for x0, x1 in device.gates():
        if extend or device.finger < top:
            drawing.box("GatPoly", local_box(x0, device.finger, x1, top + POLY_BAR[0] + 40))
    g0, g1 = device.bar()
    drawing.box("GatPoly", local_box(g0, top + POLY_BAR[0], g1, top + POLY_BAR[1]))
    bar = local_box(g0, top + GATE_BAR[0], g1, top + GATE_BAR[1])
    contact = local_box(g0, top + GATE_CONT[0], g1, top + GATE_CONT[1])
    centres = (centred or pitch_contacts)(bar[0], bar[2])
    if not centres:
        raise LayoutError(f"{device.name}: no gate contact fits")
    for centre in centres:
        drawing.box("Cont", (centre - CONT // 2, contact[1], centre + CONT // 2, contact[3]))
    return bar
