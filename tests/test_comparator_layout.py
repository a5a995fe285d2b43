import math
import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from ciel_bridge.comparator import PORTS, ROLES
from ciel_bridge.layout import KLAYOUT_TECH, RUNNER, LayoutError, draw

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10.toml"
METALS = (8, 10, 30)
TEXT_TYPE = 25
ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)
METAL1_AREA_UM2 = 0.09        # M1.d
TIE_REACH_UM = 20.0           # LU.a

# (w_um, l_um, fingers) of every role
ODD = {"bias": (2.5, 0.6, 5), "tail": (38.5, 0.6, 77), "input": (16.5, 0.35, 33), "load": (3.5, 0.3, 7),
       "cross": (2.5, 0.3, 5), "clock_p": (1.5, 0.13, 3), "clock_n": (0.5, 0.13, 1), "latch_tail": (1.5, 0.15, 3),
       "latch_input": (2.5, 0.13, 5), "latch_p": (1.5, 0.13, 3), "latch_n": (0.5, 0.13, 1),
       "reset": (0.4, 0.13, 1), "nor_p": (1.5, 0.13, 3), "nor_n": (0.5, 0.13, 1)}
LARGE = {"bias": (16, 2.0, 16), "tail": (256, 2.0, 256), "input": (256, 2.0, 256), "load": (64, 1.0, 64),
         "cross": (56, 1.0, 56), "clock_p": (8, 0.13, 8), "clock_n": (4, 0.13, 4), "latch_tail": (32, 0.5, 32),
         "latch_input": (32, 0.5, 32), "latch_p": (16, 0.5, 16), "latch_n": (8, 0.5, 8), "reset": (4, 0.5, 4),
         "nor_p": (8, 0.5, 8), "nor_n": (4, 0.5, 4)}


def design_with(devices):
    """The committed design with the comparator devices replaced."""
    text = DESIGN.read_text()
    text = text[:text.index("[comparator.devices.")]
    for role in ROLES:
        w_um, l_um, fingers = devices[role]
        text += f"[comparator.devices.{role}]\nw_um = {w_um}\nl_um = {l_um}\nfingers = {fingers}\n\n"
    return text


def smallest_design():
    """The committed design with every comparator device one finger of 0.5/0.13 um."""
    return design_with({role: (0.5, 0.13, 1) for role in ROLES})


def without_role(role):
    return re.sub(rf"\[comparator\.devices\.{role}\]\n(\w+ = .*\n)+", "", DESIGN.read_text())


def run_script(design_path, gds, kit=True):
    """The generator as `klayout -zz -r` runs it; returns the exit code."""
    env = dict(os.environ)
    env.pop("KLAYOUT_PATH", None)
    if kit:
        env["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"], *KLAYOUT_TECH))
    command = ["klayout", "-zz", "-r", str(RUNNER), "-rd", "cell=comparator", "-rd", f"design={design_path}",
               "-rd", f"gds={gds}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=300).returncode


@pytest.fixture(scope="module", params=["committed", "smallest", "odd", "large"])
def drawn(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    design = DESIGN
    if request.param != "committed":
        design = folder / "design.toml"
        text = {"smallest": smallest_design, "odd": lambda: design_with(ODD), "large": lambda: design_with(LARGE)}
        design.write_text(text[request.param]())
    gds = folder / "comparator.gds"
    draw("comparator", design, gds)
    return gds


def flat_layers(gds, *layers):
    """The merged polygons of each layer of the flattened top cell."""
    cell = gdstk.read_gds(str(gds)).top_level()[0].copy("flat").flatten()
    return [gdstk.boolean([polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer],
                          [], "or") for layer in layers]


def distance_um(point, polygon):
    """From a point to the bounding box of a polygon."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return math.hypot(max(x0 - point[0], point[0] - x1, 0), max(y0 - point[1], point[1] - y1, 0))


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    library = gdstk.read_gds(str(drawn))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["comparator"]
    cell = tops[0]
    labelled = set()
    for label in cell.labels:
        if label.layer in METALS and label.texttype == TEXT_TYPE:
            metal = [polygon for polygon in cell.polygons if polygon.layer == label.layer and polygon.datatype == 0]
            assert gdstk.inside([label.origin], metal)[0], f"{label.text} is not on metal"
            labelled.add(label.text)
    assert labelled == set(PORTS)


def test_every_metal1_island_meets_the_least_area(drawn):
    metal1, = flat_layers(drawn, METAL1)
    small = [polygon.bounding_box() for polygon in metal1 if polygon.area() < METAL1_AREA_UM2 - 1e-6]
    assert not small, f"Metal1 islands under {METAL1_AREA_UM2} um2 at {small[:3]}"


def test_every_pmos_lies_within_reach_of_a_tie_in_its_well(drawn):
    active, select, wells = flat_layers(drawn, ACTIV, PSD, NWELL)
    assert wells
    for well in wells:
        pmos = gdstk.boolean(gdstk.boolean(active, select, "and"), [well], "and")
        ties = gdstk.boolean(gdstk.boolean(active, [well], "and"), select, "not")
        assert ties, f"no tie in the NWell at {well.bounding_box()}"
        for device in pmos:
            (x0, y0), (x1, y1) = device.bounding_box()
            for corner in ((x0, y0), (x0, y1), (x1, y0), (x1, y1)):
                assert min(distance_um(corner, tie) for tie in ties) <= TIE_REACH_UM, f"PMOS at {corner} is far from ties"


def test_script_fails_without_a_role(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("reset"))
    assert "[comparator.devices.reset]" not in design.read_text()
    assert run_script(design, tmp_path / "out.gds") != 0
    assert not (tmp_path / "out.gds").exists()


def test_script_fails_without_the_design_file(tmp_path):
    assert run_script(tmp_path / "missing.toml", tmp_path / "out.gds") != 0
    assert not (tmp_path / "out.gds").exists()


def test_script_fails_when_the_pcells_cannot_be_made(tmp_path):
    assert run_script(DESIGN, tmp_path / "out.gds", kit=False) != 0
    assert not (tmp_path / "out.gds").exists()


def test_draw_raises_when_the_script_fails(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("tail"))
    with pytest.raises(LayoutError, match="missing role 'tail'"):
        draw("comparator", design, tmp_path / "out.gds")
