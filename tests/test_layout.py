import ast
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ciel_bridge.layout import RUNNER, LayoutError, draw, environment, read_design
from ciel_bridge.layout.geometry import (centred, contacts, gap, offsets, outward, pitch_contacts, reach, snap,
                                         split, widened)
from ciel_bridge.layout.mos import Fingers, drawn_size, pad_width
from ciel_bridge.layout.router import Canvas, CrowdedError, Index, Tracks, retry_crowded
from ciel_bridge.layout.rules import GRID, LAYERS, RULES, SPACE, VIA_REACH
from ciel_bridge.devices import Mos

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "src" / "ciel_bridge"
DESIGN = ROOT / "design" / "sar10.toml"
DECK = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
KLAYOUT_ONLY = {"klayout.py", "comparator.py", "bootstrap.py", "drivers.py"}


# RULES AGAINST THE KIT'S DECK

def deck_rules():
    return json.loads(Path(os.environ["PDK_ROOT"], *DECK).read_text())["drc_rules"]


def deck_value_nm(rules, name):
    """A rule of the kit's deck by its name in the layout rules (M1.d, MIM.c, ...), in nm or nm2."""
    key = name.replace(".", "_").replace("MIM_", "Mim_")
    if key not in rules:
        raise KeyError(f"{name}: not in the kit's DRC deck")
    scale = 1e6 if name in ("M1.d", "Mn.d") else 1e3
    return round(rules[key] * scale)


def test_every_named_rule_is_the_kit_decks_value():
    rules = deck_rules()
    assert round(rules["grid"] * 1000) == GRID
    wrong = {name: (value, deck_value_nm(rules, name)) for name, value in RULES.items()
             if value != deck_value_nm(rules, name)}
    assert not wrong


def test_a_rule_name_the_deck_lacks_fails():
    with pytest.raises(KeyError, match="M1.zz"):
        deck_value_nm(deck_rules(), "M1.zz")


def test_layers_match_the_kits_layer_map():
    mapping = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.map").read_text()
    drawing = {}
    for line in mapping.splitlines():
        fields = line.split()
        if len(fields) >= 4 and "NET" in fields[1].split(","):
            drawing[fields[0]] = (int(fields[2]), int(fields[3]))
    missing = {name: layer for name, layer in LAYERS.items() if drawing.get(name, layer) != layer}
    assert not missing
    assert {"Metal1", "Metal5", "TopMetal1", "TopMetal2"} <= set(drawing)


# GEOMETRY

def test_snap_rounds_down_to_the_grid_on_both_sides_of_zero():
    assert [snap(value) for value in (0, 4.9, 5, 9.99, -0.1, -5, -5.1)] == [0, 0, 5, 5, -5, -5, -10]


def test_widened_and_centred_differ_by_one_grid_on_an_odd_span():
    assert widened(0, 290, 720) == (-215, 505)
    assert centred(0, 290, 720) == (-215, 505)
    assert widened(0, 295, 720) == (-210, 510)
    assert centred(0, 295, 720) == (-215, 505)
    assert widened(0, 800, 720) == centred(0, 800, 720) == (0, 800)


def test_gap_is_negative_on_overlap_and_the_same_in_both_orders():
    a, b = (0, 0, 100, 100), (300, 50, 400, 60)
    assert gap(a, b) == gap(b, a) == 200
    assert gap(a, (50, 50, 60, 60)) < 0


def test_split_spreads_the_remainder_over_the_first_parts():
    assert split(7, 3) == [3, 2, 2]
    assert sum(split(77, 4)) == 77


def test_cut_rows_and_reach_by_hand():
    assert offsets(1) == [0]
    assert offsets(2) == [-205, 205]
    assert reach(1) == VIA_REACH == 145
    assert reach(2) == 205 + 95 + 50


def test_contacts_centred_and_on_the_pitch():
    # 1000 nm holds three contacts of 160 nm on a 340 nm pitch, 80 nm in from each end
    assert contacts(0, 1000) == [160, 500, 840]
    assert contacts(0, 299) == []
    assert contacts(0, 300) == [150]
    assert pitch_contacts(0, 1000) == [340, 680]
    assert pitch_contacts(100, 490) == [340]
    assert pitch_contacts(100, 489) == []


def test_outward_steps_alternate_from_the_preferred_side():
    assert list(outward(100, 10, 5)) == [100, 110, 90, 120, 80]
    assert list(outward(100, 10, 5, sign=-1)) == [100, 90, 110, 80, 120]


# DEVICES FROM THE PCELL

def test_fingers_follow_the_pcell_pitch():
    device = Fingers("XM1", "nmos", 3, 500, 130)
    assert device.pitch == 510
    assert device.width == 3 * 510 + 300
    assert device.columns()[0] == (70, 230) and device.columns()[-1] == (70 + 3 * 510, 230 + 3 * 510)
    assert device.gates()[1] == (340 + 510, 340 + 510 + 130)
    low, high = device.bar()
    assert high - low >= 640
    assert device.pcell == (("nmos", 3, 500, 130), {"w": "1.5u", "l": "0.13u", "ng": 3})


def test_a_single_short_finger_gets_a_bar_long_enough_for_a_contact():
    device = Fingers("XM1", "pmos", 1, 500, 130)
    assert device.bar() == (340 - snap((640 - 130) / 2), 340 - snap((640 - 130) / 2) + 640)


def test_drawn_size_in_nm_and_off_the_grid():
    assert drawn_size("XM1", Mos(w_um=1.5, l_um=0.13, fingers=3)) == (500, 130)
    with pytest.raises(LayoutError, match="XM1: a finger of 0.505 um"):
        drawn_size("XM1", Mos(w_um=1.515, l_um=0.13, fingers=3))
    with pytest.raises(LayoutError, match="length of 0.132 um"):
        drawn_size("XM1", Mos(w_um=1.5, l_um=0.132, fingers=3))


def test_pad_under_a_short_drain_reaches_the_least_metal1_area():
    # 200 nm finger: 160 x 200 of column, the rest from a pad 290 nm high
    assert pad_width(200, VIA_REACH) == 160 + 200
    assert pad_width(200, VIA_REACH) * 2 * VIA_REACH + 160 * 200 >= RULES["M1.d"]
    assert pad_width(1000, VIA_REACH) == 210


# ROUTER

def metal_canvas(checked=True):
    return Canvas({"Metal2": SPACE["Metal2"], "Metal3": SPACE["Metal3"],
                   "Via2": (220, 220, 190, False)}, checked)


@pytest.mark.parametrize("apart, clash", [(209, True), (210, False)])
def test_index_keeps_other_nets_apart_by_the_space(apart, clash):
    index = Index(*SPACE["Metal2"])
    index.add((0, 0, 200, 1000), "A")
    assert bool(index.clash((200 + apart, 0, 400 + apart, 1000), "B")) == clash
    assert not index.clash((200, 0, 400, 1000), "A")


@pytest.mark.parametrize("apart, clash", [(239, True), (240, False)])
def test_index_holds_the_wide_space_beside_a_wide_line(apart, clash):
    index = Index(*SPACE["Metal2"])
    index.add((0, 0, 400, 1000), "A")
    assert bool(index.clash((400 + apart, 0, 600 + apart, 1000), "B")) == clash
    index = Index(*SPACE["Metal2"])
    index.add((400 + apart, 0, 600 + apart, 1000), "B")
    assert bool(index.clash((0, 0, 400, 1000), "A")) == clash


def test_cuts_may_only_sit_exactly_on_each_other():
    index = Index(220, 220, 190, merging=False)
    index.add((0, 0, 190, 190), "via")
    assert not index.clash((0, 0, 190, 190), "via")
    assert index.clash((100, 0, 290, 190), "via")
    assert not index.clash((410, 0, 600, 190), "via")


def test_canvas_refuses_a_box_off_the_grid_or_too_near_another_net():
    canvas = metal_canvas()
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        canvas.box("Metal2", (0, 0, 202, 100), "A")
    canvas.box("Metal2", (0, 0, 200, 1000), "A")
    with pytest.raises(LayoutError, match="Metal2 of B .* comes too near A"):
        canvas.box("Metal2", (300, 0, 500, 1000), "B")
    unchecked = metal_canvas(checked=False)
    unchecked.box("Metal2", (0, 0, 200, 1000), "A")
    unchecked.box("Metal2", (300, 0, 500, 1000), "B")
    assert len(unchecked.index["Metal2"].shapes) == 2


def vertical(x):
    return (x - 110, 0, x + 110, 2000)


def place_in_turn(canvas, wires):
    """Each wire (net, low, high) on Metal3 at the first free x from 0 outwards; the x of each."""
    placed = {}
    for net, low, high in wires:
        x = canvas.search("Metal3", net, low, high, 0, vertical)
        canvas.box("Metal3", vertical(x), net)
        placed[net] = x
    return placed


def test_a_net_without_room_fails_naming_the_net():
    canvas = metal_canvas()
    canvas.box("Metal3", (-1000, 0, 1000, 2000), "VSS")
    with pytest.raises(CrowdedError, match="no room on Metal3 for CLKC between -200 and 200 nm; VSS"):
        canvas.search("Metal3", "CLKC", -200, 200, 0, vertical)


def test_crowded_pair_routes_in_one_order_only():
    # A may stand anywhere in -1000..1000, B only in -200..200; both fit if B goes first
    wide, narrow = ("A", -1000, 1000), ("B", -200, 200)
    placed = place_in_turn(metal_canvas(), [narrow, wide])
    assert abs(placed["A"] - placed["B"]) >= 220 + 210
    with pytest.raises(CrowdedError, match="for B between -200 and 200"):
        place_in_turn(metal_canvas(), [wide, narrow])


def test_nearest_finds_the_closest_free_centre_and_fails_naming_the_net():
    canvas = metal_canvas(checked=False)
    canvas.box("Metal3", (-500, 0, 500, 2000), "VSS")
    parts = [("Metal3", -110, 0, 110, 2000, "CLKC")]
    # the interval search holds the normal space, 210 nm on Metal3
    x = canvas.nearest(parts, "CLKC", -2000, 2000, 100)
    assert x == 500 + 210 + 110
    x = canvas.nearest(parts, "CLKC", -2000, 2000, -100)
    assert x == -(500 + 210 + 110)
    with pytest.raises(CrowdedError, match="no room for CLKC between -0.600 and 0.600 um"):
        canvas.nearest(parts, "CLKC", -600, 600, 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tracks_share_a_track_only_when_clear_by_the_space(order):
    spans = [(0, 1000), (1240, 2000)]
    tracks = Tracks(240)
    assert [tracks.place([spans[index]]) for index in order] == [0, 0]
    tracks = Tracks(241)
    assert [tracks.place([spans[index]]) for index in order] == [0, 1]
    assert len(tracks) == 2


def test_tracks_place_twins_together():
    tracks = Tracks(240)
    assert tracks.place([(0, 500)]) == 0
    assert tracks.place([(-800, -300), (300, 800)]) == 1
    assert tracks.place([(-800, -500), (2000, 2500)]) == 0


def failing(keys):
    """An attempt that fails with each key in turn, then returns the keys it was given first."""
    calls = []

    def attempt(first):
        calls.append(list(first))
        if len(calls) <= len(keys):
            raise CrowdedError(f"no room for {keys[len(calls) - 1]}", keys[len(calls) - 1])
        return first

    return attempt, calls


def test_retry_places_the_failed_wires_first_in_the_order_they_failed():
    attempt, calls = failing(["B", "A"])
    assert retry_crowded(attempt, 4) == ["B", "A"]
    assert calls == [[], ["B"], ["B", "A"]]


def test_retry_stops_on_a_wire_that_fails_twice_or_has_no_key():
    attempt, calls = failing(["B", "B"])
    with pytest.raises(CrowdedError, match="no room for B"):
        retry_crowded(attempt, 4)
    assert len(calls) == 2
    attempt, calls = failing([None])
    with pytest.raises(CrowdedError):
        retry_crowded(attempt, 4)
    assert len(calls) == 1


def test_retry_raises_the_last_error_when_the_retries_run_out():
    attempt, calls = failing(["A", "B", "C"])
    with pytest.raises(CrowdedError, match="no room for C"):
        retry_crowded(attempt, 3)
    assert calls == [[], ["A"], ["A", "B"]]


# RUNNER

def test_draw_refuses_a_cell_without_a_generator(tmp_path):
    with pytest.raises(LayoutError, match="nocell: no KLayout generator"):
        draw("nocell", DESIGN, tmp_path / "out.gds")


def test_draw_raises_when_the_generator_writes_nothing(tmp_path):
    runner = tmp_path / "quiet.py"
    runner.write_text("print('nothing drawn')\n")
    stale = tmp_path / "out.gds"
    stale.write_bytes(b"left from an earlier run")
    with pytest.raises(LayoutError, match="wrote no"):
        draw("comparator", DESIGN, stale, runner=runner)
    assert not stale.exists()


def test_draw_raises_without_klayout(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="klayout is not on PATH"):
        draw("comparator", DESIGN, tmp_path / "out.gds")


def test_draw_raises_without_the_kits_klayout_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="PDK_ROOT does not hold"):
        draw("comparator", DESIGN, tmp_path / "out.gds")


@pytest.mark.parametrize("cell", ["comparator", "bootstrap", "drivers"])
def test_each_generator_fails_without_the_design_file(tmp_path, cell):
    extra = {"p_centre": "4.625", "n_centre": "197.735"} if cell == "drivers" else None
    with pytest.raises(LayoutError, match="missing.toml: no such design file"):
        draw(cell, tmp_path / "missing.toml", tmp_path / "out.gds", extra=extra)
    assert not (tmp_path / "out.gds").exists()


def test_generator_fails_when_the_pcells_cannot_be_made(tmp_path):
    command = ["klayout", "-zz", "-r", str(RUNNER), "-rd", "cell=comparator", "-rd", f"design={DESIGN}",
               "-rd", f"gds={tmp_path / 'out.gds'}"]
    result = subprocess.run(command, env=environment(tmp_path, kit=False), capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert "KLAYOUT_PATH must hold the kit's klayout folder" in result.stdout + result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_every_klayout_run_gets_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    folders = []

    def run(command, env, **options):
        folders.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir()
        assert env["KLAYOUT_PATH"].endswith("klayout")
        Path(next(word[4:] for word in command if word.startswith("gds="))).write_bytes(b"drawn")
        return subprocess.CompletedProcess(command, 0, "drawn\n", "")

    monkeypatch.setattr(subprocess, "run", run)
    for _ in range(2):
        assert draw("comparator", DESIGN, tmp_path / "out.gds") == "drawn"
    assert len(set(folders)) == 2
    assert not any(Path(folder).exists() for folder in folders)


def test_runner_fails_without_a_cell(tmp_path):
    command = ["klayout", "-zz", "-r", str(RUNNER), "-rd", f"design={DESIGN}", "-rd", f"gds={tmp_path / 'out.gds'}"]
    result = subprocess.run(command, env=environment(tmp_path), capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "-rd cell=NAME" in result.stdout + result.stderr


def test_read_design_needs_both_paths_a_file_and_toml(tmp_path):
    out = str(tmp_path / "out.gds")
    assert read_design({"design": str(DESIGN), "gds": out})[2]["comparator"]
    with pytest.raises(LayoutError, match="run with -rd design"):
        read_design({"design": str(DESIGN)})
    with pytest.raises(LayoutError, match="no such design file"):
        read_design({"design": str(tmp_path / "missing.toml"), "gds": out})
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[comparator\n")
    with pytest.raises(LayoutError, match="not a TOML file"):
        read_design({"design": str(garbled), "gds": out})


# IMPORTS

def test_only_the_klayout_modules_import_pya():
    importing = set()
    for path in (PACKAGE / "layout").glob("*.py"):
        for node in ast.walk(ast.parse(path.read_text())):
            names = [alias.name for alias in node.names] if isinstance(node, ast.Import) else \
                [node.module or ""] if isinstance(node, ast.ImportFrom) else []
            if any(name.split(".")[0] in ("pya", "klayout") for name in names):
                importing.add(path.name)
    assert importing == KLAYOUT_ONLY


def test_the_package_imports_without_the_klayout_module():
    code = ("import sys; sys.modules['pya'] = None; sys.modules['klayout'] = None\n"
            "import ciel_bridge.cli, ciel_bridge.size, ciel_bridge.layout.cdac, ciel_bridge.layout.router\n"
            "import ciel_bridge.layout.mos, ciel_bridge.layout.geometry\n"
            "try:\n    import ciel_bridge.layout.klayout\nexcept ImportError:\n    print('klayout refused')\n")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "klayout refused"


def test_sizing_imports_no_layout_generator():
    code = ("import sys, ciel_bridge.size, ciel_bridge.bridge, ciel_bridge.netlist\n"
            "print(sorted(name for name in sys.modules if name.startswith('ciel_bridge.layout')))\n")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "['ciel_bridge.layout', 'ciel_bridge.layout.rules']"
