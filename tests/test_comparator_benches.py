import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, edited, run_ngspice
from ciel_bridge import runlog
from ciel_bridge.benches import comparator_decks as decks
from ciel_bridge.benches.stress import BenchError, Corner
from ciel_bridge.runlog import RunLogError

COMMANDS = {name: ROOT / "benches" / f"comparator_{name}.py" for name in ("decision", "preamp")}
CORNER = ".param vdd=1.2 vrefp=1.0 vrefn=0.2 vcm=0.6"
LSB = 1.5625e-3
CLOCK_EDGE = 8.525e-9
WRONG_NS = 1000.0


def log_text(values):
    # the column layout of ngspice's meas output
    return "".join(f"{name:<20}=  {value:.9e}\n" for name, value in values.items() if value is not None)


def bench_deck(name, stand_in):
    body = (ROOT / "benches" / f"comparator_{name}.sp").read_text().split("\n", 1)[1]
    return "\n".join([f"* comparator_{name} on a stand-in", CORNER, stand_in, body])


def run_on_stand_in(name, stand_in, folder):
    code, output = run_ngspice(bench_deck(name, stand_in), folder)
    assert code == 0, output[-2000:]
    (folder / "run.log").write_text(output)
    return output


def command_environment(folder, netlist_text):
    """What signoff hands a command at tt, with a header of the corner's parameters and the given netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* header\n{CORNER}\n")
    (folder / "own.spice").write_text(netlist_text)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VREFP": "1.0",
            "SIGNOFF_VREFN": "0.2", "SIGNOFF_VCM": "0.6", "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "own.spice")}


def stand_in_corner(folder, netlist_text):
    environment = command_environment(folder, netlist_text)
    return Corner("tt", 1.2, 1.0, 0.2, 0.6, Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                  Path(environment["SIGNOFF_NETLIST"]))


def run_command(name, environment):
    return subprocess.run([sys.executable, str(COMMANDS[name])], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, **environment))


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# DECISION FIGURE

def decision_log(up_ns=1.3, down_ns=0.9, **changes):
    values = {
        "vhalf": 0.6, "clock_edge": CLOCK_EDGE,
        "first_compp_up": 0.0, "first_compn_up": 1.2, "edge_compp_up": 0.0,
        "final_compp_up": 1.2, "final_compn_up": 0.0,
        "first_compp_down": 1.2, "first_compn_down": 0.0, "edge_compn_down": 0.0,
        "final_compp_down": 0.0, "final_compn_down": 1.2,
        "rise_up": CLOCK_EDGE + up_ns * 1e-9, "rise_down": CLOCK_EDGE + down_ns * 1e-9,
    }
    values.update(changes)
    return log_text(values)


def decision_times(text):
    return decks.decision_times(runlog.parse(text))


def test_decision_time_just_past_the_limit():
    times = decision_times(decision_log(up_ns=2.001))
    assert max(times.values()) == pytest.approx(2.001, abs=1e-9)
    assert max(times.values()) > 2.0


@pytest.mark.parametrize("up_ns, down_ns", [(1.7, 0.9), (0.9, 1.7)])
def test_decision_time_takes_the_slower_sign(up_ns, down_ns):
    times = decision_times(decision_log(up_ns, down_ns))
    assert times == {"up": pytest.approx(up_ns, abs=1e-9), "down": pytest.approx(down_ns, abs=1e-9)}
    assert max(times.values()) == pytest.approx(1.7, abs=1e-9)


@pytest.mark.parametrize("changes", [
    {"final_compp_up": 0.0, "final_compn_up": 1.2, "rise_up": None},
    {"final_compp_up": 0.55, "final_compn_up": 0.55, "rise_up": None},
    {"first_compp_down": 0.0, "first_compn_down": 1.2},
    {"edge_compn_down": 1.2, "rise_down": None},
], ids=["wrong", "undecided", "first cycle wrong", "high before the edge"])
def test_a_wrong_decision_reads_far_past_the_limit(changes):
    assert max(decision_times(decision_log(**changes)).values()) == WRONG_NS


@pytest.mark.parametrize("damage", ["empty log", "no clock edge", "garbled level", "twice",
                                    "decided without a crossing", "crossing before the edge"])
def test_decision_time_fails_on_missing_or_garbled_readings(damage):
    text = decision_log()
    if damage == "empty log":
        text = ""
    elif damage == "no clock edge":
        text = decision_log(clock_edge=None)
    elif damage == "garbled level":
        text = text.replace("final_compp_up      =  1.200000000e+00", "final_compp_up      =  1.2V")
    elif damage == "twice":
        text += decision_log(up_ns=1.0).splitlines(keepends=True)[-2]
    elif damage == "decided without a crossing":
        text = decision_log(rise_down=None)
    elif damage == "crossing before the edge":
        text = decision_log(up_ns=-0.1)
    with pytest.raises(RunLogError):
        decision_times(text)


# PREAMPLIFIER FIGURE

def preamp_log(down_lsb=0.1, up_lsb=0.05, gain_down=8.0, gain_up=8.0, **changes):
    values = {
        "gain_down": gain_down, "gain_up": gain_up, "lsb": LSB,
        "edge_down": (-0.5 + down_lsb) * LSB * gain_down, "settled_down": -0.5 * LSB * gain_down,
        "edge_up": (0.5 - up_lsb) * LSB * gain_up, "settled_up": 0.5 * LSB * gain_up,
    }
    values.update(changes)
    return log_text(values)


def preamp_errors(text):
    return decks.preamp_errors(runlog.parse(text))


def test_preamp_error_just_past_the_limit():
    errors = preamp_errors(preamp_log(down_lsb=0.2501))
    assert max(errors.values()) == pytest.approx(0.2501, abs=1e-9)
    assert max(errors.values()) > 0.25


@pytest.mark.parametrize("down_lsb, up_lsb", [(0.2, 0.05), (0.05, -0.2)])
def test_preamp_error_takes_the_worse_sign_each_by_its_own_gain(down_lsb, up_lsb):
    errors = preamp_errors(preamp_log(down_lsb, up_lsb, gain_down=6.0, gain_up=9.0))
    assert errors == {"down": pytest.approx(abs(down_lsb), abs=1e-9), "up": pytest.approx(abs(up_lsb), abs=1e-9)}
    assert max(errors.values()) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("damage", ["empty log", "no gain", "zero gain", "negative gain", "nan gain", "zero lsb",
                                    "garbled reading", "twice"])
def test_preamp_error_fails_on_missing_or_garbled_readings(damage):
    changes = {
        "zero gain": {"gain_down": 0.0},
        "negative gain": {"gain_up": -8.0},
        "zero lsb": {"lsb": 0.0},
    }.get(damage, {})
    text = preamp_log(**changes)
    if damage == "empty log":
        text = ""
    elif damage == "no gain":
        text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("gain_up"))
    elif damage == "nan gain":
        text = text.replace("gain_down           =  8.000000000e+00", "gain_down = nan")
    elif damage == "garbled reading":
        text = text.replace("settled_up          =  ", "settled_up          =  x")
    elif damage == "twice":
        text += text.splitlines(keepends=True)[0]
    with pytest.raises(RunLogError):
        preamp_errors(text)


# HAND COMPARISONS
# Stand-ins named comparator take the cell's place in the bench decks. Their edges and poles are known,
# so the measures can be checked against hand figures. The decision and preamp decks run as their commands
# run them, with the corner's header and the joined netlist included.

def run_stand_in(name, stand_in, folder):
    printed, _, _ = decks.run_bench(name, stand_in_corner(folder, stand_in))
    return printed

def decider(compp_ns, compn_ns, inverted=False, input_tau_ns=0.001, offset_lsb=0.0):
    """Latches the sign of a filtered INP - INN less an offset while CLKC is above 0.6 V and puts it
    out after ideal delay lines, COMPP after compp_ns and its complement COMPN after compn_ns."""
    sign = f"v(FILT) {'<' if inverted else '>'} {offset_lsb * LSB:g}"
    return f"""
.subckt comparator VDD VSS INP INN CLKC IBIAS COMPP COMPN
RBIAS IBIAS VSS 10k
EDIFF DIFF VSS INP INN 1
RFILT DIFF FILT 1k
CFILT FILT VSS {input_tau_ns * 1e-12:g}
BSIGN SIGN VSS V = {sign} ? v(VDD) : 0
SHOLD SIGN HOLD CLKC VSS track
CHOLD HOLD VSS 1f
RHOLD HOLD VSS 1e12
BP DRIVEP VSS V = v(HOLD)
TP DRIVEP VSS LINEP VSS z0=100 td={compp_ns}n
RP LINEP VSS 100
BN DRIVEN VSS V = v(VDD) - v(HOLD)
TN DRIVEN VSS LINEN VSS z0=100 td={compn_ns}n
RN LINEN VSS 100
EP COMPP VSS LINEP VSS 1
EN COMPN VSS LINEN VSS 1
.model track sw vt=0.6 vh=0 ron=1 roff=1e12
.ends comparator
"""


@pytest.mark.parametrize("compp_ns, compn_ns", [(1.3, 0.9), (0.9, 2.05)])
def test_decision_time_equals_the_delay_of_a_known_stand_in(tmp_path, compp_ns, compn_ns):
    times = decks.decision_times(run_stand_in("decision", decider(compp_ns, compn_ns), tmp_path))
    # the up case ends with COMPP rising, the down case with COMPN
    assert times == {"up": pytest.approx(compp_ns, abs=0.005), "down": pytest.approx(compn_ns, abs=0.005)}


@pytest.mark.parametrize("stand_in", [decider(1.0, 1.0, inverted=True), decider(1.0, 1.0, input_tau_ns=3.0)],
                         ids=["inverted", "not recovered from full scale"])
def test_decision_of_a_wrong_stand_in_is_far_past_the_limit(tmp_path, stand_in):
    assert max(decks.decision_times(run_stand_in("decision", stand_in, tmp_path)).values()) == WRONG_NS


@pytest.mark.parametrize("offset_lsb, wrong", [(0.4, False), (0.6, True)])
def test_decision_input_lands_at_half_an_lsb(tmp_path, offset_lsb, wrong):
    """An offset of 0.4 LSB leaves both decisions right and one of 0.6 LSB turns the up case."""
    times = decks.decision_times(run_stand_in("decision", decider(1.0, 1.0, offset_lsb=offset_lsb), tmp_path))
    assert times["up"] == (WRONG_NS if wrong else pytest.approx(1.0, abs=0.005))
    assert times["down"] == pytest.approx(1.0, abs=0.005)


def single_pole(gain, tau_ns):
    """PP - PN = gain (INP - INN) through one pole of tau_ns, and no kickback."""
    return f"""
.subckt comparator VDD VSS INP INN CLKC IBIAS COMPP COMPN
RBIAS IBIAS VSS 10k
RCOMPP COMPP VSS 1meg
RCOMPN COMPN VSS 1meg
EDRIVE DRIVE VSS INP INN {gain / 2:g}
RPOLE DRIVE HALF 1k
CPOLE HALF VSS {tau_ns * 1e-12:g}
EPP PP VSS HALF VSS 1
EPN PN VSS HALF VSS -1
.ends comparator
"""


@pytest.mark.parametrize("gain", [8.0, 5.0])
def test_settling_error_equals_a_single_pole_by_hand(tmp_path, gain):
    """A 256 LSB ramp of 50 ps read 4.5 ns after it starts: 256 (tau/tr)(exp(tr/tau) - 1) exp(-4.5 ns/tau)."""
    tau, ramp = 0.65, 0.05
    readings = run_stand_in("preamp", single_pole(gain, tau), tmp_path)
    errors = decks.preamp_errors(readings)
    hand = 256 * (tau / ramp) * math.expm1(ramp / tau) * math.exp(-4.5 / tau)
    assert runlog.number(readings, "gain_down") == pytest.approx(gain, rel=1e-6)
    assert runlog.number(readings, "settled_down") == pytest.approx(-0.5 * LSB * gain, rel=1e-4)
    assert runlog.number(readings, "settled_up") == pytest.approx(0.5 * LSB * gain, rel=1e-4)
    assert errors == {"down": pytest.approx(hand, rel=0.01), "up": pytest.approx(hand, rel=0.01)}


def offset_stand_in(offset_mv, gain=8.0):
    return f"""
.subckt comparator VDD VSS INP INN CLKC IBIAS COMPP COMPN
RBIAS IBIAS VSS 10k
RCOMPP COMPP VSS 1meg
RCOMPN COMPN VSS 1meg
BPP PP VSS V = 0.6 + {gain / 2:g} * (v(INP) - v(INN) - {offset_mv:g}m)
BPN PN VSS V = 0.6 - {gain / 2:g} * (v(INP) - v(INN) - {offset_mv:g}m)
.ends comparator
"""


@pytest.mark.parametrize("offset_mv", [1.234, -0.8])
def test_offset_equals_the_stand_in_offset(tmp_path, offset_mv):
    output = run_on_stand_in("offset", offset_stand_in(offset_mv), tmp_path)
    printed = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("offset_mv")]
    assert printed == [pytest.approx(offset_mv, abs=0.002)]


@pytest.mark.parametrize("offset_mv", [49.98, -49.98])
def test_offset_near_either_end_of_the_sweep_is_found(tmp_path, offset_mv):
    output = run_on_stand_in("offset", offset_stand_in(offset_mv), tmp_path)
    printed = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("offset_mv")]
    assert printed == [pytest.approx(offset_mv, abs=0.002)]


def curved_stand_in(offset_mv, knee_mv=5.0):
    """PP - PN grows as exp((INP - INN - offset)/knee) - 1, so a straight line between coarse points misses."""
    return f"""
.subckt comparator VDD VSS INP INN CLKC IBIAS COMPP COMPN
RBIAS IBIAS VSS 10k
RCOMPP COMPP VSS 1meg
RCOMPN COMPN VSS 1meg
BPP PP VSS V = 0.6 + 0.05 * (exp((v(INP) - v(INN) - {offset_mv:g}m) / {knee_mv:g}m) - 1)
BPN PN VSS V = 0.6
.ends comparator
"""


@pytest.mark.parametrize("offset_mv", [0.9, -2.7])
def test_offset_of_a_curved_stand_in_comes_from_the_fine_sweep(tmp_path, offset_mv):
    output = run_on_stand_in("offset", curved_stand_in(offset_mv), tmp_path)
    found = runlog.parse(output)
    assert abs(runlog.number(found, "coarse") * 1e3 - offset_mv) > 0.01
    assert runlog.number(found, "offset_mv") == pytest.approx(offset_mv, abs=0.002)


@pytest.mark.parametrize("offset_mv", [60.0, -60.0, 50.5, -50.5])
def test_offset_past_the_sweep_prints_no_figure(tmp_path, offset_mv):
    code, output = run_ngspice(bench_deck("offset", offset_stand_in(offset_mv)), tmp_path)
    assert "offset_mv =" not in output
    assert "meas dc coarse when diff=0 failed" in output
    assert code != 0


# COMMANDS

DUMMY_FINGERS = """XD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XD3 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.19p as=0.19p pd=1.38u ps=1.38u
"""


def with_fingers(stand_in):
    """The stand-in with three shorted kit devices, two of them identical fingers."""
    return edited(stand_in, "RBIAS IBIAS VSS 10k\n", "RBIAS IBIAS VSS 10k\n" + DUMMY_FINGERS)


@pytest.mark.parametrize("name, stand_in, expected", [
    ("decision", decider(1.3, 0.9), {"time_up_ns": 1.3, "time_down_ns": 0.9, "time_ns": 1.3}),
    ("decision", decider(0.9, 1.3), {"time_up_ns": 0.9, "time_down_ns": 1.3, "time_ns": 1.3}),
    ("preamp", single_pole(8.0, 0.65), {"error_down_lsb": 0.262, "error_up_lsb": 0.262, "error_lsb": 0.262}),
])
def test_a_command_prints_the_figures_of_its_deck_on_the_joined_netlist(tmp_path, name, stand_in, expected):
    environment = command_environment(tmp_path, with_fingers(stand_in))
    (tmp_path / "header.spice").write_text(f"* header\n.lib cornerMOSlv.lib mos_tt\n{CORNER}\n")
    result = run_command(name, environment)
    printed = figures(result)
    for figure, value in expected.items():
        assert printed[figure] == pytest.approx(value, rel=0.02), figure
    assert "comparator netlist of 3 devices joined into 2" in result.stdout
    joined = (tmp_path / "run" / name / "comparator.joined.spice").read_text()
    assert "XD1 VSS VSS VSS VSS sg13_lv_nmos" in joined and "m=2" in joined and "XD2" not in joined
    deck = (tmp_path / "run" / name / "run.sp").read_text().splitlines()
    assert deck[0] == (ROOT / "benches" / f"comparator_{name}.sp").read_text().splitlines()[0]
    assert deck[1:3] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "run" / name}/'
                         f'comparator.joined.spice"']


@pytest.mark.parametrize("name", ["decision", "preamp"])
@pytest.mark.parametrize("damage", ["no header variable", "no netlist variable", "no folder variable", "no header",
                                    "no netlist", "other cell", "garbled finger", "unknown device", "no ngspice"])
def test_a_command_exits_non_zero_on_missing_or_garbled_input(tmp_path, name, damage):
    stand_in = with_fingers(decider(1.0, 1.0) if name == "decision" else single_pole(8.0, 0.65))
    environment = command_environment(tmp_path, stand_in)
    (tmp_path / "header.spice").write_text(f"* header\n.lib cornerMOSlv.lib mos_tt\n{CORNER}\n")
    if damage.endswith("variable"):
        del environment[{"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
                         "folder": "SIGNOFF_DIR"}[damage.split()[1]]]
    elif damage == "no header":
        (tmp_path / "header.spice").unlink()
    elif damage == "no netlist":
        (tmp_path / "own.spice").unlink()
    elif damage == "other cell":
        (tmp_path / "own.spice").write_text(stand_in.replace("comparator", "other"))
    elif damage == "garbled finger":
        (tmp_path / "own.spice").write_text(edited(stand_in, "XD2 VSS VSS VSS VSS", "XD2 VSS VSS VSS"))
    elif damage == "unknown device":
        (tmp_path / "own.spice").write_text(edited(stand_in, "sg13_lv_pmos", "sg13_lv_nomos"))
    else:
        environment["PATH"] = str(tmp_path)
    result = run_command(name, environment)
    assert result.returncode != 0
    assert f"{name}:" in result.stderr
    assert "_ns =" not in result.stdout and "_lsb =" not in result.stdout


def test_a_deck_without_its_title_line_or_control_block_is_refused(tmp_path):
    source = (ROOT / "benches" / "comparator_decision.sp").read_text()
    with pytest.raises(BenchError, match="title line"):
        decks.bench_deck(source.split("\n", 1)[1], tmp_path / "header.spice", tmp_path / "own.spice")
    with pytest.raises(BenchError, match="title line"):
        decks.bench_deck(source.split(".control")[0], tmp_path / "header.spice", tmp_path / "own.spice")
