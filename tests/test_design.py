import re

import pytest

from conftest import ROOT, edited
from ciel_bridge import cli, kit
from ciel_bridge.design import DesignError, parse


def tomllib_loads(text):
    import tomllib
    return tomllib.loads(text)


BAD_CASES = [
    ("missing key", lambda t: edited(t, "bus_pitch_um = 1.2", ""), "missing key 'bus_pitch_um'"),
    ("negative size", lambda t: edited(t, "[unit]\nw_um = 10.0", "[unit]\nw_um = -10.0"), "not a positive size"),
    ("zero size", lambda t: edited(t, "bridge_width_um = 3.0", "bridge_width_um = 0"), "not a positive size"),
    ("off grid", lambda t: edited(t, "l_um = 10.39", "l_um = 10.392"), "off the 0.005 um grid"),
    ("wrong kit", lambda t: edited(t, 'kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit 'nokit' is not supported"),
    ("not a number", lambda t: edited(t, "track_width_um = 0.6", 'track_width_um = "wide"'), "is not a number"),
    ("negative CPB", lambda t: edited(t, "p = 30.0", "p = -1.0"), "is not a capacitance"),
    ("site count", lambda t: edited(t, "columns = 16", "columns = 14"), "sites do not hold"),
    ("Ca width", lambda t: edited(t, "[ca.n]\nw_um = 10.0", "[ca.n]\nw_um = 11.0"), "must equal the unit"),
]


@pytest.mark.parametrize("name,change,message", BAD_CASES, ids=[case[0] for case in BAD_CASES])
def test_bad_design_is_refused(design_text, name, change, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        parse(tomllib_loads(change(design_text)))


@pytest.mark.parametrize("name,change,message", BAD_CASES, ids=[case[0] for case in BAD_CASES])
def test_bad_design_writes_nothing(tmp_path, capsys, design_text, name, change, message):
    path = tmp_path / "bad.toml"
    path.write_text(change(design_text))
    build = tmp_path / "build"
    assert cli.main(["draw", "--design", str(path), "--build", str(build)]) == 2
    assert message in capsys.readouterr().err
    assert not build.exists()


def test_garbled_and_missing_files(tmp_path, capsys, design_text):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(design_text.replace("[placement]", "[placement"))
    build = tmp_path / "build"
    assert cli.main(["draw", "--design", str(garbled), "--build", str(build)]) == 2
    assert cli.main(["draw", "--design", str(tmp_path / "absent.toml"), "--build", str(build)]) == 2
    errors = capsys.readouterr().err
    assert "garbled.toml" in errors and "absent.toml" in errors
    assert not build.exists()


def test_smallest_step_is_accepted(design_text):
    design = parse(tomllib_loads(edited(design_text, "l_um = 10.39", "l_um = 10.395")))
    assert design.ca["p"].l_um == 10.395


def test_hand_ca_follows_the_gain_relation(hand_design):
    """Ca = (32 C + CPB)/31 for the stated CPB, within one 5 nm step of l."""
    for side in ("p", "n"):
        ca = hand_design.ca[side]
        step_ff = kit.mim_capacitance_ff(ca.w_um, ca.l_um + kit.GRID_UM) - ca.capacitance_ff()
        assert abs(ca.capacitance_ff() - hand_design.ca_target_ff(side)) <= step_ff / 2


def test_unit_capacitance_matches_the_model_card():
    # 10 x 10 um: 1.5 fF/um2 x 100 um2 + 0.04 fF/um x 40 um
    assert kit.mim_capacitance_ff(10, 10) == pytest.approx(151.6)


def test_draw_writes_layout_and_netlist(tmp_path):
    build = tmp_path / "build"
    assert cli.main(["draw", "--design", str(ROOT / "design" / "sar10.toml"), "--build", str(build)]) == 0
    assert (build / "gds" / "cdac.gds").stat().st_size > 0
    assert (build / "netlist" / "cdac.spice").read_text().startswith(".subckt cdac ")
