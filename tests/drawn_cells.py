import math
import subprocess
import tempfile

import gdstk

from ciel_bridge.layout import RUNNER, environment

METALS = (8, 10, 30, 50)
TEXT_TYPE = 25
ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)
METAL1_AREA_UM2 = 0.09        # M1.d
TIE_REACH_UM = 20.0           # LU.a


def run_generator(cell, design_path, gds, extra=None):
    """The cell's generator as `klayout -zz -r` runs it; returns the exit code."""
    command = ["klayout", "-zz", "-r", str(RUNNER), "-rd", f"cell={cell}", "-rd", f"design={design_path}",
               "-rd", f"gds={gds}"]
    for name, value in (extra or {}).items():
        command += ["-rd", f"{name}={value}"]
    with tempfile.TemporaryDirectory(prefix="klayout-") as scratch:
        return subprocess.run(command, env=environment(scratch), capture_output=True, text=True,
                              timeout=300).returncode


def top_cell(gds, name):
    tops = gdstk.read_gds(str(gds)).top_level()
    assert [cell.name for cell in tops] == [name]
    return tops[0]


def flat_layers(gds, *layers):
    """The merged polygons of each layer of the flattened top cell."""
    cell = gdstk.read_gds(str(gds)).top_level()[0].copy("flat").flatten()
    return [gdstk.boolean([polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer],
                          [], "or") for layer in layers]


def distance_um(point, polygon):
    """From a point to the bounding box of a polygon."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return math.hypot(max(x0 - point[0], point[0] - x1, 0), max(y0 - point[1], point[1] - y1, 0))


def labels(gds):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    return {label.text: label for label in cell.labels if label.texttype == TEXT_TYPE}


def ports_on_metal(gds, name):
    """The labels of the top cell that sit on drawn metal of their layer; a label off metal fails."""
    cell = top_cell(gds, name)
    labelled = set()
    for label in cell.labels:
        if label.layer in METALS and label.texttype == TEXT_TYPE:
            metal = [polygon for polygon in cell.polygons if polygon.layer == label.layer and polygon.datatype == 0]
            assert gdstk.inside([label.origin], metal)[0], f"{label.text} is not on metal"
            labelled.add(label.text)
    return labelled


def small_metal1(gds):
    """Bounding boxes of the Metal1 islands under the least area."""
    metal1, = flat_layers(gds, METAL1)
    return [polygon.bounding_box() for polygon in metal1 if polygon.area() < METAL1_AREA_UM2 - 1e-6]


def pmos_far_from_ties(gds, reach_um=TIE_REACH_UM):
    """PMOS corners farther than reach_um from every tie of their well, and wells without a tie."""
    active, select, wells = flat_layers(gds, ACTIV, PSD, NWELL)
    assert wells
    far = []
    for well in wells:
        pmos = gdstk.boolean(gdstk.boolean(active, select, "and"), [well], "and")
        ties = gdstk.boolean(gdstk.boolean(active, [well], "and"), select, "not")
        if not ties:
            far.append(f"no tie in the NWell at {well.bounding_box()}")
            continue
        for device in pmos:
            (x0, y0), (x1, y1) = device.bounding_box()
            for corner in ((x0, y0), (x0, y1), (x1, y0), (x1, y1)):
                reach = min(distance_um(corner, tie) for tie in ties)
                if reach > reach_um:
                    far.append(f"PMOS at {corner} is {reach:.1f} um from the ties")
    return far
