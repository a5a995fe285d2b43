import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from ciel_bridge import spice
from ciel_bridge.characterise import KitError, characterise, load
from ciel_bridge.characterise import mos
from ciel_bridge.characterise.output import read_columns

LIMITS = ROOT / "signoff" / "sar10.limits.toml"
BUILD_KIT = ROOT / "build" / "kit"
CASES = ROOT / "tests" / "cases" / "characterise"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

# MODEL CARD (cmim_core in capacitors_mod.lib, cap_carea in cornerCAP.lib)
CAP_AREA_FF_PER_UM2 = 1.5
CAP_PERIMETER_FF_PER_UM = 0.04
CAP_LEVELS = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
CAP_TC1 = 3.6e-6
CAP_TC2 = 2e-9
CAP_TNOM = 27.0

PRINTED = re.compile(r"^(\S+) = ([-+0-9.eE]+)\s*$", re.M)


@pytest.fixture(scope="session")
def kit():
    return characterise(LIMITS, BUILD_KIT)


def corner(kit, name):
    return next(known for known in kit.corners if known.name == name)


def operating_point(folder, device, settings, w_um, fingers, l_um, vgs, vds, vsb):
    """One op of a device at a corner of the limits file, magnitudes as in the tables."""
    sign = 1 if device == "nmos" else -1
    cell = mos.DEVICES[device]
    deck = "\n".join([
        f"* {device} operating point at {settings.name}",
        f".lib cornerMOSlv.lib mos_{settings.process}",
        f".temp {settings.temp:g}",
        ".option seed=1",
        f"vg g 0 {sign * vgs:g}",
        f"vd d 0 {sign * vds:g}",
        f"vb b 0 {-sign * vsb + 0.0:g}",
        f"xm1 d g 0 b {cell} w={w_um:g}u l={l_um:g}u ng={fingers}",
        ".control",
        "op",
        f"print i(vd) @n.xm1.n{cell}[ids] @n.xm1.n{cell}[gm] @n.xm1.n{cell}[gds]",
        ".endc",
        ".end",
    ]) + "\n"
    printed = dict(PRINTED.findall(spice.run(deck, folder)))
    names = ("i(vd)", f"@n.xm1.n{cell}[ids]", f"@n.xm1.n{cell}[gm]", f"@n.xm1.n{cell}[gds]")
    missing = [name for name in names if name not in printed]
    assert not missing, f"ngspice did not print {missing}"
    return {"current": abs(float(printed[names[0]])), "ids": float(printed[names[1]]),
            "gm": float(printed[names[2]]), "gds": float(printed[names[3]])}


# MIM

@pytest.mark.parametrize("name", CORNERS)
def test_mim_terms_follow_the_model_card(kit, name):
    settings = corner(kit, name)
    delta = settings.temp - CAP_TNOM
    temperature = 1 + CAP_TC1 * delta + CAP_TC2 * delta ** 2
    fit = kit.mim(name)
    assert fit.area_ff_per_um2 == pytest.approx(CAP_AREA_FF_PER_UM2 * CAP_LEVELS[settings.cap] * temperature,
                                                rel=0.003)
    assert fit.perimeter_ff_per_um == pytest.approx(CAP_PERIMETER_FF_PER_UM * temperature, rel=0.05)
    assert fit.worst_residual_ff < 0.01
    assert fit.capacitance_ff(10, 10) == pytest.approx(100 * fit.area_ff_per_um2 + 40 * fit.perimeter_ff_per_um)


def test_pelgrom_coefficient_is_the_kit_formula(kit):
    """1 %/sqrt(um2) in the kit; 5 areas of 400 samples give a standard error of 1.6 %, held to 3 of them."""
    mismatch = kit.mim_mismatch
    assert mismatch.samples == (400,) * 5
    assert mismatch.seed == 7
    degrees = sum(count - 1 for count in mismatch.samples)
    relative_error = 1 / math.sqrt(2 * degrees)
    assert mismatch.pelgrom_percent_um == pytest.approx(1.0, abs=3 * relative_error)
    for area, count, sigma in zip(mismatch.areas_um2, mismatch.samples, mismatch.sigma_percent):
        expected = 1.0 / math.sqrt(area)
        assert sigma == pytest.approx(expected, rel=3 / math.sqrt(2 * (count - 1)))


# MOS AGAINST DIRECT POINTS

def test_nmos_on_resistance_matches_a_direct_point_at_ss_cold(kit, tmp_path):
    """0.88 V of gate drive and 0.2 V of source-bulk bias, 13 fingers of 1 um."""
    table = kit.mos("nmos", "ss_cold").on_resistance_ohm(0.88, 0.2, 0.13, 13)
    point = operating_point(tmp_path, "nmos", corner(kit, "ss_cold"), 13, 13, 0.13, 0.88, 0.01, 0.2)
    assert table == pytest.approx(0.01 / point["current"], rel=0.05)
    zero = operating_point(tmp_path / "zero", "nmos", corner(kit, "ss_cold"), 13, 13, 0.13, 0.88, 0.0, 0.2)
    assert table == pytest.approx(1 / zero["gds"], rel=0.005)


def test_pmos_on_resistance_matches_a_direct_point_at_ss_cold(kit, tmp_path):
    table = kit.mos("pmos", "ss_cold").on_resistance_ohm(0.88, 0.2, 0.13, 13)
    point = operating_point(tmp_path, "pmos", corner(kit, "ss_cold"), 13, 13, 0.13, 0.88, 0.01, 0.2)
    assert table == pytest.approx(0.01 / point["current"], rel=0.05)


def test_values_between_grid_points_match_a_direct_point(kit, tmp_path):
    """Off the grid in vgs, vds and vsb, in saturation, 4 fingers of 1 um at l = 0.5 um."""
    table = kit.mos("nmos", "tt")
    point = operating_point(tmp_path, "nmos", corner(kit, "tt"), 4, 4, 0.5, 0.5625, 0.6125, 0.15)
    assert table.value("ids", 0.5625, 0.6125, 0.15, 0.5) == pytest.approx(point["ids"] / 4, rel=0.01)
    assert table.gm_over_id(0.5625, 0.6125, 0.15, 0.5) == pytest.approx(point["gm"] / point["ids"], rel=0.02)


def test_one_wide_finger_conducts_more_than_the_table(kit, tmp_path):
    """The tables hold 1 um fingers, and a single 13 um finger has a lower threshold."""
    table = kit.mos("nmos", "ss_cold").on_resistance_ohm(0.88, 0.2, 0.13, 13)
    point = operating_point(tmp_path, "nmos", corner(kit, "ss_cold"), 13, 1, 0.13, 0.88, 0.01, 0.2)
    assert 0.01 / point["current"] < 0.8 * table


# LOOK-UP

def test_lookup_outside_the_grid_fails(kit):
    table = kit.mos("nmos", "tt")
    assert table.value("ids", 1.35, 1.35, 1.0, 2.0) > 0
    outside = [
        ((1.375, 0.6, 0.0, 0.13), "gate-source voltage 1.375 V"),
        ((0.6, -0.05, 0.0, 0.13), "drain-source voltage -0.05 V"),
        ((0.6, 0.6, 1.1, 0.13), "source-bulk voltage 1.1 V"),
        ((0.6, 0.6, 0.0, 0.12), "length 0.12 um"),
        ((0.6, 0.6, 0.0, 2.5), "length 2.5 um"),
    ]
    for point, message in outside:
        with pytest.raises(KitError, match=re.escape(message)):
            table.value("ids", *point)
    with pytest.raises(KitError, match="quantity 'idsat' is not tabulated"):
        table.value("idsat", 0.6, 0.6, 0.0, 0.13)
    with pytest.raises(KitError, match="device 'nfet' is not tabulated"):
        kit.mos("nfet", "tt")
    with pytest.raises(KitError, match="corner 'sf' is not characterised"):
        kit.mim("sf")
    with pytest.raises(KitError, match="width -1 um is not positive"):
        table.on_resistance_ohm(0.88, 0.2, 0.13, -1)


def test_lookup_on_the_grid_returns_the_stored_value(kit):
    table = kit.mos("pmos", "ff_hot")
    index = mos.QUANTITIES.index("cgg")
    assert table.value("cgg", mos.VGS[30], mos.VDS[7], mos.VSB[4], mos.LENGTHS_UM[2]) == table.data[index, 30, 7, 4, 2]
    values = table.value("vth", [0.5, 0.6], 0.6, 0.0, 0.13)
    assert values.shape == (2,)


# CACHE

def test_second_run_uses_the_cache(kit, monkeypatch):
    calls = []

    def counted(deck_text, folder):
        calls.append(folder)
        raise AssertionError("ngspice was run for a current table")

    monkeypatch.setattr(spice, "run", counted)
    lines = []
    again = characterise(LIMITS, BUILD_KIT, progress=lines.append)
    assert calls == []
    assert any("current, no ngspice run" in line for line in lines)
    for name in CORNERS:
        assert again.mim(name) == kit.mim(name)
        for device in mos.DEVICES:
            assert np.array_equal(again.mos(device, name).data, kit.mos(device, name).data)
    assert again.mim_mismatch == kit.mim_mismatch
    assert np.array_equal(load(BUILD_KIT).mos("nmos", "tt").data, kit.mos("nmos", "tt").data)


def test_damaged_table_is_made_again(kit, tmp_path, monkeypatch):
    copy = tmp_path / "kit"
    shutil.copytree(BUILD_KIT, copy, ignore=shutil.ignore_patterns("runs"))
    with open(copy / "mim_ff_hot.npz", "ab") as table:
        table.write(b"\0")
    with pytest.raises(KitError, match="does not match its manifest entry"):
        load(copy).mim("ff_hot")

    calls = []
    real_run = spice.run

    def counted(deck_text, folder):
        calls.append(Path(folder).name)
        return real_run(deck_text, folder)

    monkeypatch.setattr(spice, "run", counted)
    again = characterise(LIMITS, copy, progress=lambda line: None)
    assert calls == ["mim_ff_hot"]
    assert again.mim("ff_hot") == kit.mim("ff_hot")


def test_load_refuses_missing_and_old_tables(kit, tmp_path):
    with pytest.raises(KitError, match=re.escape("holds no kit tables; run `ciel-bridge characterise`")):
        load(tmp_path / "nothing")

    manifest = json.loads((BUILD_KIT / "manifest.json").read_text())
    old = tmp_path / "old"
    old.mkdir()
    (old / "manifest.json").write_text(json.dumps(dict(manifest, format=0)))
    with pytest.raises(KitError, match=re.escape("old format; run `ciel-bridge characterise`")):
        load(old)

    bare = tmp_path / "bare"
    bare.mkdir()
    (bare / "manifest.json").write_text(json.dumps(manifest))
    with pytest.raises(KitError, match=re.escape("run `ciel-bridge characterise`")):
        load(bare)


# BAD INPUTS

def _no_ngspice(deck_text, folder):
    raise AssertionError("ngspice was run for a bad input")


BAD_LIMITS = [
    ("missing_temp", "corner 'tt' has no 'temp'"),
    ("text_vdd", "vdd = '1.08 V' is not a number"),
    ("text_temp", "temp = 'hot' is not a number"),
    ("nokit", "kit 'nokit' is not supported"),
    ("unknown_process", "process 'typical' is not in cornerMOSlv.lib"),
    ("unknown_cap", "cap level 'best' is not in cornerCAP.lib"),
]


@pytest.mark.parametrize("name,message", BAD_LIMITS, ids=[case[0] for case in BAD_LIMITS])
def test_bad_limits_are_refused(tmp_path, monkeypatch, name, message):
    monkeypatch.setattr(spice, "run", _no_ngspice)
    with pytest.raises(KitError, match=re.escape(message)):
        characterise(CASES / f"{name}.limits.toml", tmp_path / "kit")
    assert not (tmp_path / "kit").exists()


def test_missing_model_file_is_named(tmp_path, monkeypatch):
    kit_folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
    copy = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copytree(kit_folder / "libs.tech" / "ngspice", copy, symlinks=True)
    (copy / "models" / "sg13g2_moslv_parm.lib").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(spice, "run", _no_ngspice)
    with pytest.raises(KitError, match=r"the kit has no .*/models/sg13g2_moslv_parm\.lib"):
        characterise(LIMITS, tmp_path / "kit")


def test_empty_or_unset_pdk_root_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", _no_ngspice)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not hold ihp-sg13g2"):
        characterise(LIMITS, tmp_path / "kit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        characterise(LIMITS, tmp_path / "kit")


# PARSER

NAMES = ["v-sweep", "v(d)", "@n.xm1.nsg13_lv_nmos[ids]"]


def test_parser_refuses_garbled_output():
    good = " v-sweep  v(d)  @n.xm1.nsg13_lv_nmos[ids]\n 0.0 0.0 0.0\n 2.5e-02 0.0 1.0e-12\n"
    assert read_columns(good, NAMES, 2, "good").shape == (2, 3)
    garbled = [
        ("", "ngspice wrote nothing"),
        (good.replace("v(d)", "v(g)"), "the header does not name"),
        (good.replace("1.0e-12", "1.0e-12 4.0"), "4 columns where 3 were expected"),
        (good.replace("1.0e-12", "1.O0e-12"), "line 3: can't read"),
        (good.replace("1.0e-12", "nan"), "not a number"),
    ]
    for text, message in garbled:
        with pytest.raises(KitError, match=re.escape(message)):
            read_columns(text, NAMES, 2, "garbled")


def test_short_sweep_is_refused(kit, tmp_path):
    run = BUILD_KIT / "runs" / "nmos_tt"
    short = tmp_path / "short"
    shutil.copytree(run, short)
    path = short / mos.sweep_file(4)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-30]) + "\n")
    with pytest.raises(KitError, match=re.escape("1510 points where the deck asked for 1540")):
        mos.read_sweeps("nmos", short)
    path.unlink()
    with pytest.raises(KitError, match="ngspice did not write this sweep"):
        mos.read_sweeps("nmos", short)
    with pytest.raises(KitError, match=re.escape("2 points where the deck asked for 3")):
        read_columns(" v-sweep v(d) @n.xm1.nsg13_lv_nmos[ids]\n 0 0 0\n 1 0 0\n", NAMES, 3, "short")


# RUNNER

def test_runner_raises_on_an_ngspice_error(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run("* broken\nxm1 d g 0 b no_such_cell w=1u l=1u\n.op\n.end\n", tmp_path / "broken")
    assert (tmp_path / "broken" / "run.log").is_file()


def test_runner_needs_ngspice_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* nothing\n.end\n", tmp_path / "run")
