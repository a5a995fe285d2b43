import re
from pathlib import Path

import gdstk
import pytest
from drawn_cells import NWELL, flat_layers, labels, pmos_far_from_ties, ports_on_metal, run_generator, small_metal1

from ciel_bridge.frontend import BOOTSTRAP_PORTS, BOOTSTRAP_ROLES
from ciel_bridge.layout import LayoutError, draw

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10.toml"
METAL3 = 30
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


def test_large_design_has_every_role():
    assert set(LARGE) == set(BOOTSTRAP_ROLES)


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    assert ports_on_metal(drawn, "bootstrap") == set(BOOTSTRAP_PORTS)


def test_vin_and_va_are_on_metal3_at_opposite_edges(drawn):
    found = labels(drawn)
    (left, _), (right, _) = gdstk.read_gds(str(drawn)).top_level()[0].bounding_box()
    vin, va = found["VIN"], found["VA"]
    assert vin.layer == METAL3 and va.layer == METAL3
    assert vin.origin[0] - left < 2.0
    assert right - va.origin[0] < 2.0


def test_every_metal1_island_meets_the_least_area(drawn):
    assert not small_metal1(drawn)


def test_every_pmos_lies_within_reach_of_a_tie_in_its_well(drawn):
    assert not pmos_far_from_ties(drawn)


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
    assert run_generator("bootstrap", design, tmp_path / "out.gds") != 0
    assert not (tmp_path / "out.gds").exists()


def test_draw_raises_when_the_script_fails(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("switch"))
    with pytest.raises(LayoutError, match="missing role 'switch'"):
        draw("bootstrap", design, tmp_path / "out.gds")
