import re
from pathlib import Path

import pytest
from drawn_cells import pmos_far_from_ties, ports_on_metal, run_generator, small_metal1

from ciel_bridge.comparator import PORTS, ROLES
from ciel_bridge.layout import LayoutError, draw

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10.toml"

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


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    assert ports_on_metal(drawn, "comparator") == set(PORTS)


def test_every_metal1_island_meets_the_least_area(drawn):
    assert not small_metal1(drawn)


def test_every_pmos_lies_within_reach_of_a_tie_in_its_well(drawn):
    assert not pmos_far_from_ties(drawn)


def test_script_fails_without_a_role(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("reset"))
    assert "[comparator.devices.reset]" not in design.read_text()
    assert run_generator("comparator", design, tmp_path / "out.gds") != 0
    assert not (tmp_path / "out.gds").exists()


def test_draw_raises_when_the_script_fails(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("tail"))
    with pytest.raises(LayoutError, match="missing role 'tail'"):
        draw("comparator", design, tmp_path / "out.gds")
