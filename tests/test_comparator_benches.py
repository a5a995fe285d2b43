import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT, run_ngspice
from ciel_bridge import runlog

DECISION_POST = ROOT / "benches" / "comparator_decision.py"
PREAMP_POST = ROOT / "benches" / "comparator_preamp.py"
CORNER = ".param vdd=1.2 vrefp=1.0 vrefn=0.2 vcm=0.6"
LSB = 1.5625e-3
CLOCK_EDGE = 8.525e-9
WRONG_NS = 1000.0


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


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


# DECISION POST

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


def test_decision_post_prints_a_time_just_past_the_limit(tmp_path):
    (tmp_path / "run.log").write_text(decision_log(up_ns=2.001))
    printed = figures(run_post(DECISION_POST, tmp_path))
    assert printed["time_ns"] == pytest.approx(2.001, abs=1e-5)
    assert printed["time_ns"] > 2.0


@pytest.mark.parametrize("up_ns, down_ns", [(1.7, 0.9), (0.9, 1.7)])
def test_decision_post_takes_the_slower_sign(tmp_path, up_ns, down_ns):
    (tmp_path / "run.log").write_text(decision_log(up_ns, down_ns))
    printed = figures(run_post(DECISION_POST, tmp_path))
    assert printed["time_up_ns"] == pytest.approx(up_ns, abs=1e-5)
    assert printed["time_down_ns"] == pytest.approx(down_ns, abs=1e-5)
    assert printed["time_ns"] == pytest.approx(1.7, abs=1e-5)


@pytest.mark.parametrize("changes", [
    {"final_compp_up": 0.0, "final_compn_up": 1.2, "rise_up": None},
    {"final_compp_up": 0.55, "final_compn_up": 0.55, "rise_up": None},
    {"first_compp_down": 0.0, "first_compn_down": 1.2},
    {"edge_compn_down": 1.2, "rise_down": None},
], ids=["wrong", "undecided", "first cycle wrong", "high before the edge"])
def test_decision_post_reads_a_wrong_decision_as_far_past_the_limit(tmp_path, changes):
    (tmp_path / "run.log").write_text(decision_log(**changes))
    printed = figures(run_post(DECISION_POST, tmp_path))
    assert printed["time_ns"] == WRONG_NS


@pytest.mark.parametrize("damage", ["no log", "empty log", "no clock edge", "garbled level", "twice",
                                    "decided without a crossing", "crossing before the edge", "no folder"])
def test_decision_post_fails_on_missing_or_garbled_output(tmp_path, damage):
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
    if damage != "no log":
        (tmp_path / "run.log").write_text(text)
    folder = tmp_path / "missing" if damage == "no folder" else tmp_path
    result = run_post(DECISION_POST, folder)
    assert result.returncode != 0
    assert "time_ns" not in result.stdout


# PREAMP POST

def preamp_log(down_lsb=0.1, up_lsb=0.05, gain_down=8.0, gain_up=8.0, **changes):
    values = {
        "gain_down": gain_down, "gain_up": gain_up, "lsb": LSB,
        "edge_down": (-0.5 + down_lsb) * LSB * gain_down, "settled_down": -0.5 * LSB * gain_down,
        "edge_up": (0.5 - up_lsb) * LSB * gain_up, "settled_up": 0.5 * LSB * gain_up,
    }
    values.update(changes)
    return log_text(values)


def test_preamp_post_prints_an_error_just_past_the_limit(tmp_path):
    (tmp_path / "run.log").write_text(preamp_log(down_lsb=0.2501))
    printed = figures(run_post(PREAMP_POST, tmp_path))
    assert printed["error_lsb"] == pytest.approx(0.2501, abs=1e-6)
    assert printed["error_lsb"] > 0.25


@pytest.mark.parametrize("down_lsb, up_lsb", [(0.2, 0.05), (0.05, -0.2)])
def test_preamp_post_takes_the_worse_sign_each_by_its_own_gain(tmp_path, down_lsb, up_lsb):
    (tmp_path / "run.log").write_text(preamp_log(down_lsb, up_lsb, gain_down=6.0, gain_up=9.0))
    printed = figures(run_post(PREAMP_POST, tmp_path))
    assert printed["error_down_lsb"] == pytest.approx(abs(down_lsb), abs=1e-6)
    assert printed["error_up_lsb"] == pytest.approx(abs(up_lsb), abs=1e-6)
    assert printed["error_lsb"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("damage", ["no log", "no gain", "zero gain", "negative gain", "nan gain", "zero lsb",
                                    "garbled reading", "twice", "no folder"])
def test_preamp_post_fails_on_missing_or_garbled_output(tmp_path, damage):
    changes = {
        "zero gain": {"gain_down": 0.0},
        "negative gain": {"gain_up": -8.0},
        "zero lsb": {"lsb": 0.0},
    }.get(damage, {})
    text = preamp_log(**changes)
    if damage == "no gain":
        text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("gain_up"))
    elif damage == "nan gain":
        text = text.replace("gain_down           =  8.000000000e+00", "gain_down = nan")
    elif damage == "garbled reading":
        text = text.replace("settled_up          =  ", "settled_up          =  x")
    elif damage == "twice":
        text += text.splitlines(keepends=True)[0]
    if damage != "no log":
        (tmp_path / "run.log").write_text(text)
    folder = tmp_path / "missing" if damage == "no folder" else tmp_path
    result = run_post(PREAMP_POST, folder)
    assert result.returncode != 0
    assert "error_lsb" not in result.stdout


# HAND COMPARISONS
# Stand-ins named comparator take the cell's place in the bench decks. Their edges and poles are known,
# so the measures can be checked against hand figures.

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
    run_on_stand_in("decision", decider(compp_ns, compn_ns), tmp_path)
    printed = figures(run_post(DECISION_POST, tmp_path))
    # the up case ends with COMPP rising, the down case with COMPN
    assert printed["time_up_ns"] == pytest.approx(compp_ns, abs=0.005)
    assert printed["time_down_ns"] == pytest.approx(compn_ns, abs=0.005)
    assert printed["time_ns"] == pytest.approx(max(compp_ns, compn_ns), abs=0.005)


@pytest.mark.parametrize("stand_in", [decider(1.0, 1.0, inverted=True), decider(1.0, 1.0, input_tau_ns=3.0)],
                         ids=["inverted", "not recovered from full scale"])
def test_decision_of_a_wrong_stand_in_is_far_past_the_limit(tmp_path, stand_in):
    run_on_stand_in("decision", stand_in, tmp_path)
    assert figures(run_post(DECISION_POST, tmp_path))["time_ns"] == WRONG_NS


@pytest.mark.parametrize("offset_lsb, wrong", [(0.4, False), (0.6, True)])
def test_decision_input_lands_at_half_an_lsb(tmp_path, offset_lsb, wrong):
    """An offset of 0.4 LSB leaves both decisions right and one of 0.6 LSB turns the up case."""
    run_on_stand_in("decision", decider(1.0, 1.0, offset_lsb=offset_lsb), tmp_path)
    printed = figures(run_post(DECISION_POST, tmp_path))
    assert printed["time_up_ns"] == (WRONG_NS if wrong else pytest.approx(1.0, abs=0.005))
    assert printed["time_down_ns"] == pytest.approx(1.0, abs=0.005)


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
    run_on_stand_in("preamp", single_pole(gain, tau), tmp_path)
    printed = figures(run_post(PREAMP_POST, tmp_path))
    hand = 256 * (tau / ramp) * math.expm1(ramp / tau) * math.exp(-4.5 / tau)
    readings = runlog.read(tmp_path)
    assert runlog.number(readings, "gain_down") == pytest.approx(gain, rel=1e-6)
    assert runlog.number(readings, "settled_down") == pytest.approx(-0.5 * LSB * gain, rel=1e-4)
    assert runlog.number(readings, "settled_up") == pytest.approx(0.5 * LSB * gain, rel=1e-4)
    assert printed["error_down_lsb"] == pytest.approx(hand, rel=0.01)
    assert printed["error_up_lsb"] == pytest.approx(hand, rel=0.01)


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


def test_offset_past_the_sweep_prints_no_figure(tmp_path):
    output = run_on_stand_in("offset", offset_stand_in(60.0), tmp_path)
    assert "offset_mv =" not in output
    assert "failed" in output
