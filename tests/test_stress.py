import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT, edited
from ciel_bridge.benches import stress as bench
from ciel_bridge.benches import netlists
from ciel_bridge.benches.netlists import NMOS, PMOS, BenchError, Device, Instance

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "sar10.toml").read_text())["spec"]}
VOLTAGE_MAX = ROWS["own_stress_voltage"]["max"]
JUNCTION_MAX = ROWS["own_stress_junction"]["max"]

# SYNTHETIC WAVEFORMS

def device(name, model=NMOS):
    return Device(name, model, f"{name}.d", f"{name}.g", f"{name}.s", f"{name}.b")


def levels(name, drain, gate, source, bulk):
    """Waveforms of one device's terminals; each level is a number or a list over time."""
    return {f"{name}.{terminal}": np.atleast_1d(np.asarray(value, dtype=float))
            for terminal, value in zip("dgsb", (drain, gate, source, bulk))}


def judge(devices, waves, points=1):
    return bench.stress(devices, np.arange(points) * 1e-9, waves)


@pytest.mark.parametrize("gate, fails", [(1.321, True), (1.319, False)])
def test_a_device_just_past_the_limit_fails_and_one_just_under_passes(gate, fails):
    result = judge([device("x1")], levels("x1", 0.0, gate, 0.0, 0.0))
    assert result.worst_across.value == pytest.approx(gate, abs=1e-12)
    assert (result.worst_across.value > VOLTAGE_MAX) is fails


@pytest.mark.parametrize("bulk, fails", [(0.301, True), (0.299, False)])
def test_a_junction_just_past_the_limit_fails(bulk, fails):
    result = judge([device("x1")], levels("x1", 1.0, 0.0, 0.0, bulk))
    worst = result.worst_forward
    assert (worst.device, worst.pair, worst.value) == ("x1", "Vbs", pytest.approx(bulk, abs=1e-12))
    assert (worst.value > JUNCTION_MAX) is fails


@pytest.mark.parametrize("values, device_name", [((1.21, 1.35), "x2"), ((1.35, 1.21), "x1")])
def test_the_worst_device_is_found_last_or_first_in_the_netlist(values, device_name):
    waves = {**levels("x1", 0.0, values[0], 0.0, 0.0), **levels("x2", 0.0, values[1], 0.0, 0.0)}
    worst = judge([device("x1"), device("x2")], waves).worst_across
    assert (worst.device, worst.value) == (device_name, pytest.approx(1.35))


@pytest.mark.parametrize("order", [("x1", "x2"), ("x2", "x1")])
def test_the_worst_junction_is_found_in_either_order(order):
    waves = {**levels("x1", 0.5, 0.0, 0.0, 0.12), **levels("x2", 0.0, 0.0, 0.2, 0.31)}
    worst = judge([device(name) for name in order], waves).worst_forward
    assert (worst.device, worst.pair, worst.value) == ("x2", "Vbd", pytest.approx(0.31))


def test_gate_to_bulk_counts_only_where_no_channel_forms():
    # the gate drives the channel at the first point and not at the second
    waves = levels("x1", 1.0, [1.35, 1.25], 1.0, -0.2)
    worst = judge([device("x1")], waves, points=2).worst_across
    assert (worst.pair, worst.value, worst.time) == ("|Vgb| without channel", pytest.approx(1.45), 1e-9)

    waves = levels("x1", 1.0, [1.35, 1.35], 1.0, -0.2)
    worst = judge([device("x1")], waves, points=2).worst_across
    assert (worst.pair, worst.value) == ("|Vgs|", pytest.approx(0.35))


def test_a_pmos_gate_to_well_counts_only_without_channel():
    waves = levels("x1", 0.3, 0.05, 0.3, 1.5)
    worst = judge([device("x1", PMOS)], waves).worst_across
    assert (worst.pair, worst.value) == ("|Vgb| without channel", pytest.approx(1.45))
    waves = levels("x1", 0.3, -0.05, 0.3, 1.5)
    worst = judge([device("x1", PMOS)], waves).worst_across
    assert worst.pair != "|Vgb| without channel"


def test_a_pmos_n_well_below_the_substrate_is_forward_biased():
    waves = levels("x1", -0.5, -0.5, -0.5, -0.31)
    worst = judge([device("x1", PMOS)], waves).worst_forward
    assert (worst.pair, worst.value) == ("n-well to substrate", pytest.approx(0.31))


def test_a_missing_waveform_fails():
    waves = levels("x1", 0.0, 1.0, 0.0, 0.0)
    del waves["x1.g"]
    with pytest.raises(BenchError, match="no waveform of x1.g"):
        judge([device("x1")], waves)


def test_no_device_fails():
    with pytest.raises(BenchError, match="no MOS device"):
        judge([], {})


# SAVED NODES

def test_saved_nodes_leave_out_ground_in_the_order_first_met():
    devices = [Device("xa.xn1", NMOS, "out", "in", "xa.mid", "0"),
               Device("xa.xp1", PMOS, "xa.mid", "in", "vdd", "vdd")]
    assert bench.saved_nodes(devices) == ["out", "in", "xa.mid", "vdd"]


# RAW FILE

def raw_file(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())
    return path


def test_raw_file_is_read_by_node(tmp_path):
    path = raw_file(tmp_path / "stress.raw", ["time", "v(xsp.g)", "v(vdd)"], [[0, 1.0, 1.32], [1e-9, 2.0, 1.32]])
    time, waves = bench.read_raw(path)
    assert list(time) == [0, 1e-9]
    assert list(waves["xsp.g"]) == [1.0, 2.0]


@pytest.mark.parametrize("damage, message", [
    ("missing", "did not write"),
    ("short", "bytes of data"),
    ("count", "variables for"),
])
def test_a_missing_or_short_raw_file_fails(tmp_path, damage, message):
    path = tmp_path / "stress.raw"
    if damage == "short":
        raw_file(path, ["time", "v(a)"], [[0, 1.0], [1e-9, 2.0]], points=3)
    elif damage == "count":
        raw_file(path, ["time", "v(a)"], [[0, 1.0, 2.0], [1e-9, 2.0, 2.0]])
        path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(BenchError, match=message):
        bench.read_raw(path)


# STIMULUS

CORNER = bench.Corner("ff_hot", 1.32, 1.0, 0.2, 0.6, ROOT, ROOT, ROOT)


def at(wave, time):
    points = np.array(wave.points)
    return float(np.interp(time, points[:, 0], points[:, 1]))


def edges(wave):
    """(start, level before, level after) of every step."""
    return [(start, before, after) for (start, before), (_, after) in zip(wave.points[1::2], wave.points[2::2])]


def rising(wave):
    return [start for start, before, after in edges(wave) if after > before]


def falling(wave):
    return [start for start, before, after in edges(wave) if after < before]


def test_the_stimulus_runs_the_code_return_around_each_track_phase():
    periods = bench.schedule()
    waves, stop = bench.stimulus(CORNER, periods)
    rises, falls = rising(waves["sample"]), falling(waves["sample"])
    assert len(rises) == len(falls) == len(periods)
    assert at(waves["sample"], 0) == 0 and at(waves["boost"], 0) == 0
    assert rising(waves["boost"]) == pytest.approx([rise + 8e-9 for rise in rises])
    skews = [round(boost - sample, 12) for boost, sample in zip(falling(waves["boost"]), falls)]
    assert sorted(skews) == [-0.2e-9] * 5 + [0.2e-9] * 6

    def word(time):
        return sum(1 << index for index in range(10) if at(waves[f"d{index}"], time) > CORNER.vdd / 2)

    for number, rise in enumerate(rises[1:], start=1):
        before, after = periods[number - 1], periods[number]
        assert word(rise - 4.5e-9 - 1e-12) == before.code
        assert word(rise - 4.5e-9 + before.edge) == before.code & 0b1111100000
        assert word(rise - 1e-12) == before.code & 0b1111100000
        assert word(rise + before.edge) == 512
        assert word(falls[number] + 3e-9 - 1e-12) == 512
        assert word(falls[number] + 3e-9 + after.edge) == after.code
    assert stop > falls[-1]


def test_the_chain_holds_every_return_step_and_skew():
    periods = bench.schedule()
    returns = {(period.code, period.edge) for period in periods[:-1]}
    assert {(1023, 0.2e-9), (1023, 1e-9), (0, 0.2e-9), (0, 1e-9), (543, 0.2e-9), (543, 1e-9)} <= returns
    steps = {(round(before.vinp, 3), round(after.vinp, 3)) for before, after in zip(periods, periods[1:])}
    assert {(0.2, 1.0), (1.0, 0.2), (0.16, 1.04), (1.04, 0.16)} <= steps
    assert {period.skew for period in periods} == {0.2e-9, -0.2e-9}


def test_the_inputs_are_complementary_and_step_only_in_hold():
    waves, _ = bench.stimulus(CORNER, bench.schedule())
    for (time, vinp), (other, vinn) in zip(waves["vinp"].points, waves["vinn"].points):
        assert time == other and vinp + vinn == pytest.approx(1.2)
    sample = waves["sample"]
    for time, _ in waves["vinp"].points[1:]:
        assert at(sample, time) == 0.0


def test_each_code_is_the_one_its_input_converts_to():
    """Node A ends the conversion near VCM, so the bench stresses the return from a real final code."""
    for period in bench.schedule():
        top = period.vinp + (period.code - 512) * 0.8 / 1024
        assert abs(top - 0.6) <= 0.041, period


# NGSPICE

HAND = """* hand case: every terminal on a fixed source
.subckt hand ND NGHALF NS NB PD PG PS PW
RG1 NGHALF MID 1k
RG2 MID 0 1k
XN ND MID NS NB sg13_lv_nmos w=1u l=0.13u ng=1
XP PD PG PS PW sg13_lv_pmos w=1u l=0.13u ng=1
.ends hand
"""


def run_case(tmp_path, netlist, cell, nets, sources, stop=2e-9):
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    subckts = netlists.read_netlists([path])
    instance = Instance("xh", cell, nets)
    devices = netlists.top_devices(subckts, [instance])
    saves, writes = bench.save_lines(bench.saved_nodes(devices))
    deck = "\n".join([f"* {cell}", ".lib cornerMOSlv.lib mos_tt", f'.include "{path}"', *sources,
                      instance.line(subckts), ".control", *saves, f"tran 10p {stop:g}", *writes, ".endc", ".end"])
    bench.simulate(deck + "\n", tmp_path / "run")
    time, waves = bench.read_raw(tmp_path / "run" / "stress.raw")
    return bench.stress(devices, time, waves)


def test_hand_case_of_known_voltages(tmp_path):
    """NMOS: d 0.05, g 1.25 (a divider inside the cell), s 0.3, b 0.2, so |Vgd| = 1.20 and the drain junction
    is forward biased by 0.15 V. PMOS: d 0.9, g 0.1, s 1.2, well 1.0, so |Vsg| = 1.10 and the source junction
    is forward biased by 0.20 V, the worst junction."""
    nets = {"ND": "nd", "NGHALF": "ngx", "NS": "ns", "NB": "nb", "PD": "pd", "PG": "pg", "PS": "ps", "PW": "pw"}
    values = {"nd": 0.05, "ngx": 2.5, "ns": 0.3, "nb": 0.2, "pd": 0.9, "pg": 0.1, "ps": 1.2, "pw": 1.0}
    result = run_case(tmp_path, HAND, "hand", nets, [f"v{net} {net} 0 {value}" for net, value in values.items()])
    across, forward = result.worst_across, result.worst_forward
    assert (across.device, across.pair) == ("xh.xn", "|Vgd|")
    assert across.value == pytest.approx(1.20, abs=1e-4)
    assert (forward.device, forward.pair) == ("xh.xp", "Vsb")
    assert forward.value == pytest.approx(0.20, abs=1e-6)
    nmos = result.forward[0]
    assert (nmos.pair, nmos.value) == ("Vbd", pytest.approx(0.15, abs=1e-6))


SWITCH = """* a sampling switch with its gate on an outside boost
.subckt switch VIN VA G VSS
XMS VA G VIN VSS sg13_lv_nmos w=8u l=0.13u ng=8
.ends switch
"""


def test_a_boost_of_2_5_v_on_the_switch_gate_fails_the_voltage_row(tmp_path):
    sources = ["vin vin 0 0.2", "ca va 0 1p", "vboost g vin pwl(0 0 1n 0 1.1n 2.5 3n 2.5 3.1n 0)"]
    result = run_case(tmp_path, SWITCH, "switch", {"VIN": "vin", "VA": "va", "G": "g", "VSS": "0"}, sources, 4e-9)
    worst = result.worst_across
    assert worst.device == "xh.xms" and worst.pair in ("|Vgs|", "|Vgd|")
    assert worst.value == pytest.approx(2.5, abs=0.01)
    assert worst.value > VOLTAGE_MAX


# COMMAND

def signoff_environment(tmp_path, netlist_text):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    return {"SIGNOFF_CORNER": "ff_hot", "SIGNOFF_VDD": "1.32", "SIGNOFF_TEMP": "125", "SIGNOFF_VREFP": "1.0",
            "SIGNOFF_VREFN": "0.2", "SIGNOFF_VCM": "0.6", "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


BOOTSTRAP = """.subckt bootstrap VDD VSS VIN VA SAMPLE BOOST
XMS VA G VIN VSS sg13_lv_nmos w=8u l=0.13u ng=8
.ends bootstrap
"""


@pytest.mark.parametrize("damage", ["no netlist variable", "netlist file", "schematics", "garbled"])
def test_the_command_exits_non_zero_on_missing_or_garbled_input(tmp_path, damage):
    environment = signoff_environment(tmp_path, BOOTSTRAP)
    project = tmp_path / "project"
    (project / "build" / "netlist").mkdir(parents=True)
    if damage != "schematics":
        for cell in ("drivers", "cdac"):
            (project / "build" / "netlist" / f"{cell}.spice").write_text(
                (ROOT / "build" / "netlist" / f"{cell}.spice").read_text())
    if damage == "no netlist variable":
        del environment["SIGNOFF_NETLIST"]
    elif damage == "netlist file":
        (tmp_path / "cells.spice").unlink()
    elif damage == "garbled":
        (tmp_path / "cells.spice").write_text(edited(BOOTSTRAP, "VA G VIN VSS", "VA G VIN"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "stress.py")], cwd=project,
                            capture_output=True, text=True, env=dict(os.environ, **environment))
    assert result.returncode != 0
    assert "device_v" not in result.stdout and "stress:" in result.stderr


def test_boosted_switches_are_found_by_their_nets():
    devices = [Device("xsp.x3", NMOS, "xsp.cbn", "xsp.g", "VINP", "0"),     # bottom plate to the input
               Device("xsp.x7", NMOS, "TOPP", "xsp.g", "VINP", "0"),        # the switch
               Device("xsp.x9", PMOS, "xsp.cbp", "xsp.g", "VDD", "xsp.cbp"),
               Device("xsn.x7", NMOS, "VINN", "xsn.g", "TOPN", "0")]
    assert bench.boosted_switches(devices) == [1, 3]


def test_no_boosted_switch_fails():
    with pytest.raises(bench.BenchError, match="no boosted switch"):
        bench.boosted_switches([Device("xsp.x3", NMOS, "xsp.cbn", "xsp.g", "VINP", "0")])


def test_the_chain_splits_with_one_period_shared():
    periods = list(range(11))
    assert bench.split(periods, 2) == [periods[0:6], periods[5:11]]
    assert bench.split(periods, 1) == [periods]
    with pytest.raises(bench.BenchError):
        bench.split(periods[:1], 2)


@pytest.mark.parametrize("first, second, expected", [(1.40, 1.30, 1.40), (1.30, 1.40, 1.40)])
def test_two_chains_keep_the_larger_voltage_in_either_order(first, second, expected):
    one = [bench.Worst(first, "xsp.x1 (chain 1)", "|Vgs|", 1e-9), None]
    two = [bench.Worst(second, "xsp.x1 (chain 2)", "|Vgs|", 2e-9), bench.Worst(0.5, "xsp.x2", "|Vds|", 0.0)]
    found = bench.merged(one, two)
    assert found[0].value == expected and found[1].value == 0.5


def test_the_deck_leaves_the_step_to_truncation_error_control():
    paths = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("bootstrap", "drivers", "cdac")]
    subckts = netlists.read_netlists(paths)
    placed = netlists.instances()
    nodes = bench.saved_nodes(netlists.top_devices(subckts, placed))
    text, stop = bench.deck(CORNER, subckts, paths, placed, nodes, bench.schedule()[:2])
    assert ".option rshunt=1e+12 trtol=0.3" in text.splitlines()
    assert f"tran 1e-11 {stop:.6e} 0 1e-09" in text.splitlines()
