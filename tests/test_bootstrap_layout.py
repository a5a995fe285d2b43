import math
import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from ciel_bridge.frontend import BOOTSTRAP_PORTS, BOOTSTRAP_ROLES
from ciel_bridge.layout import KLAYOUT_TECH, RUNNER, LayoutError, draw

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10.toml"
METALS = (8, 10, 30, 50)
METAL3 = 30
TEXT_TYPE = 25
ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)
METAL1_AREA_UM2 = 0.09        # M1.d
TIE_REACH_UM = 20.0           # LU.a
NWELL_APART_UM = 1.8          # NW.b1

# the sizes that sizing may reach: (w_um, l_um, fingers) of every role, and Cb
LARGE = {"logic_p": (2.0, 0.13, 2), "logic_n": (1.0, 0.13, 1), "tg_driver_p": (8.0, 0.13, 8),
         "tg_driver_n": (4.0, 0.13, 4), "tg_n": (32.0, 0.13, 32), "tg_p": (32.0, 0.13, 32),
         "switch": (16.0, 0.13, 16), "bottom": (8.0, 0.13, 8), "bottom_input": (8.0, 0.13, 8),
         "charge": (4.0, 0.13, 4), "connect": (8.0, 0.13, 8), "hold_q": (0.3, 0.5, 1), "q_guard": (4.0, 0.13, 4),
         "q_pull": (4.0, 0.13, 4), "q_release": (4.0, 0.13, 4), "gate_guard": (4.0, 0.13, 4),
         "gate_pull": (4.0, 0.13, 4), "gate_keeper": (2.0, 0.13, 2)}
LARGE_CB_UM = (12.0, 12.0)


def design_with(devices, cb_um):
    """The committed design with the bootstrap section replaced."""
    text = DESIGN.read_text()
    text = re.sub(r"\[bootstrap\.(cb|devices\.\w+)\]\n(\w+ = .*\n)+\n*", "", text)
    text += f"\n[bootstrap.cb]\nw_um = {cb_um[0]}\nl_um = {cb_um[1]}\n"
    for role in BOOTSTRAP_ROLES:
        w_um, l_um, fingers = devices[role]
        text += f"\n[bootstrap.devices.{role}]\nw_um = {w_um}\nl_um = {l_um}\nfingers = {fingers}\n"
    return text


def without_role(role):
    return re.sub(rf"\[bootstrap\.devices\.{role}\]\n(\w+ = .*\n)+", "", DESIGN.read_text())


def run_script(design_path, gds, kit=True):
    """The generator as `klayout -zz -r` runs it through the layout runner; returns the exit code."""
    env = dict(os.environ)
    env.pop("KLAYOUT_PATH", None)
    if kit:
        env["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"], *KLAYOUT_TECH))
    command = ["klayout", "-zz", "-r", str(RUNNER), "-rd", "cell=bootstrap", "-rd", f"design={design_path}",
               "-rd", f"gds={gds}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=300).returncode


@pytest.fixture(scope="module", params=["committed", "large"])
def drawn(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    design = DESIGN
    if request.param == "large":
        design = folder / "design.toml"
        design.write_text(design_with(LARGE, LARGE_CB_UM))
    gds = folder / "bootstrap.gds"
    draw("bootstrap", design, gds)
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


def labels(gds):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    return {label.text: label for label in cell.labels if label.texttype == TEXT_TYPE}


def test_large_design_has_every_role():
    assert set(LARGE) == set(BOOTSTRAP_ROLES)


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    library = gdstk.read_gds(str(drawn))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["bootstrap"]
    cell = tops[0]
    labelled = set()
    for label in cell.labels:
        if label.layer in METALS and label.texttype == TEXT_TYPE:
            metal = [polygon for polygon in cell.polygons if polygon.layer == label.layer and polygon.datatype == 0]
            assert gdstk.inside([label.origin], metal)[0], f"{label.text} is not on metal"
            labelled.add(label.text)
    assert labelled == set(BOOTSTRAP_PORTS)


def test_vin_and_va_are_on_metal3_at_opposite_edges(drawn):
    found = labels(drawn)
    (left, _), (right, _) = gdstk.read_gds(str(drawn)).top_level()[0].bounding_box()
    vin, va = found["VIN"], found["VA"]
    assert vin.layer == METAL3 and va.layer == METAL3
    assert vin.origin[0] - left < 2.0
    assert right - va.origin[0] < 2.0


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
                reach = min(distance_um(corner, tie) for tie in ties)
                assert reach <= TIE_REACH_UM, f"PMOS at {corner} is {reach:.1f} um from the ties"


def test_the_boosted_well_stands_apart_from_the_supply_wells(drawn):
    # the gate keeper has a VDD well of its own beside XD1
    wells, = flat_layers(drawn, NWELL)
    assert len(wells) == 3
    for index, first in enumerate(wells):
        for second in wells[index + 1:]:
            (a0, b0), (a1, b1) = first.bounding_box()
            (c0, d0), (c1, d1) = second.bounding_box()
            apart = max(c0 - a1, a0 - c1, d0 - b1, b0 - d1)
            assert apart >= NWELL_APART_UM - 1e-6


def test_script_fails_without_a_role(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("hold_q"))
    assert "[bootstrap.devices.hold_q]" not in design.read_text()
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
    design.write_text(without_role("switch"))
    with pytest.raises(LayoutError, match="missing role 'switch'"):
        draw("bootstrap", design, tmp_path / "out.gds")


def test_draw_raises_when_the_script_writes_nothing(tmp_path):
    script = tmp_path / "quiet.py"
    script.write_text("print('nothing drawn')\n")
    stale = tmp_path / "out.gds"
    stale.write_bytes(b"left from an earlier run")
    with pytest.raises(LayoutError, match="wrote no"):
        draw("bootstrap", DESIGN, stale, runner=script)
