import re
from pathlib import Path

import pytest
from drawn_cells import pmos_far_from_ties, ports_on_metal, run_generator, small_metal1, top_cell

from ciel_bridge.frontend import BITS, DRIVERS_PORTS, DRIVERS_ROLES
from ciel_bridge.layout import LayoutError, draw
from ciel_bridge.layout.cdac import bus_centres

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10.toml"
CENTRES = {"p_centre": "4.625", "n_centre": "197.735"}
METAL3, TEXT_TYPE, PIN_TYPE = 30, 25, 2
PIN_PITCH_UM = 1.2
OUTPUTS_P = [f"DP{bit}" for bit in BITS] + ["BRP"]
OUTPUTS_N = [f"DN{bit}" for bit in BITS] + ["BRN"]

# (w_um, l_um, fingers) of the roles that differ from one finger of 1/0.13 um
LARGE_UP = {9: 40, 8: 20, 7: 10, 6: 5, 5: 3, 4: 40, 3: 20, 2: 10, 1: 5, 0: 3}
LARGE = {"inverter_up": (8, 0.13, 8), "inverter_down": (4, 0.13, 4), "reset_p": (30, 0.13, 30),
         "reset_n": (30, 0.13, 30)}
for _bit, _up in LARGE_UP.items():
    _down, _pre_up, _pre_down = max(1, round(_up * 0.62)), max(1, round(_up / 4)), max(1, round(_up / 6))
    LARGE.update({f"up{_bit}": (_up, 0.13, _up), f"down{_bit}": (_down, 0.13, _down),
                  f"pre_up{_bit}": (_pre_up, 0.13, _pre_up), f"pre_down{_bit}": (_pre_down, 0.13, _pre_down)})
SMALLEST = {"reset_p": (2, 0.13, 2), "reset_n": (2, 0.13, 2)}


def design_with(devices):
    """The committed design with the drivers' devices replaced; roles not given are one finger of 1/0.13 um."""
    text = re.sub(r"\[drivers\.devices\.\w+\]\n(\w+ = .*\n)+\n*", "", DESIGN.read_text())
    for role in DRIVERS_ROLES:
        w_um, l_um, fingers = devices.get(role, (1, 0.13, 1))
        text += f"\n[drivers.devices.{role}]\nw_um = {w_um}\nl_um = {l_um}\nfingers = {fingers}\n"
    return text


def without_role(role):
    return re.sub(rf"\[drivers\.devices\.{role}\]\n(\w+ = .*\n)+", "", DESIGN.read_text())


@pytest.fixture(scope="module", params=["committed", "smallest", "large"])
def drawn(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    design = DESIGN
    if request.param != "committed":
        design = folder / "design.toml"
        design.write_text(design_with(SMALLEST if request.param == "smallest" else LARGE))
    gds = folder / "drivers.gds"
    summary = draw("drivers", design, gds, extra=CENTRES)
    return gds, summary


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    assert ports_on_metal(drawn[0], "drivers") == set(DRIVERS_PORTS)


def test_output_pins_sit_on_the_pitch_in_order_at_the_top_edge(drawn):
    cell = top_cell(drawn[0], "drivers")
    top = cell.bounding_box()[1][1]
    at = {label.text: label.origin for label in cell.labels
          if label.layer == METAL3 and label.texttype == TEXT_TYPE}
    pins = [polygon.bounding_box() for polygon in cell.polygons
            if polygon.layer == METAL3 and polygon.datatype == PIN_TYPE]
    for names, centre in ((OUTPUTS_P, float(CENTRES["p_centre"])), (OUTPUTS_N, float(CENTRES["n_centre"]))):
        xs = [at[name][0] for name in names]
        expected = [centre + (index - 5) * PIN_PITCH_UM for index in range(len(names))]
        assert xs == pytest.approx(expected, abs=1e-3)
        for name in names:
            x, y = at[name]
            box = next(box for box in pins if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1])
            assert box[1][1] == pytest.approx(top, abs=1e-3), f"{name} does not reach the top edge"
        assert f"{expected[0]:.3f} to {expected[-1]:.3f} um" in drawn[1]


def test_every_metal1_island_meets_the_least_area(drawn):
    assert not small_metal1(drawn[0])


def test_every_pmos_lies_within_reach_of_a_tie_in_its_well(drawn):
    assert not pmos_far_from_ties(drawn[0])


def test_bus_centres_are_the_middle_of_each_side_of_buses():
    class Array:
        def bus_x(self, side):
            return {"p": {"DP9": 1.625, "TERMP": 7.625, "DP0": 6.425},
                    "n": {"DN9": 200.735, "TERMN": 194.735, "DN0": 195.935}}[side]

    assert bus_centres(Array()) == {"p_centre": "4.625", "n_centre": "197.735"}


def test_script_fails_without_a_role(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("reset_p"))
    assert "[drivers.devices.reset_p]" not in design.read_text()
    assert run_generator("drivers", design, tmp_path / "out.gds", CENTRES) != 0
    assert not (tmp_path / "out.gds").exists()


def test_script_fails_without_a_bus_centre(tmp_path):
    assert run_generator("drivers", DESIGN, tmp_path / "out.gds", {"p_centre": CENTRES["p_centre"]}) != 0
    assert not (tmp_path / "out.gds").exists()


def test_draw_raises_when_the_script_fails(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("up9"))
    with pytest.raises(LayoutError, match="missing role 'up9'"):
        draw("drivers", design, tmp_path / "out.gds", extra=CENTRES)
