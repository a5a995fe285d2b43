import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, edited, run_ngspice
from ciel_bridge import frontend, kit
from ciel_bridge.netlist import cdac_netlist

TRACKING_POST = ROOT / "benches" / "tracking.py"
SETTLING_POST = ROOT / "benches" / "driver_settling.py"
LEAKAGE_POST = ROOT / "benches" / "leakage.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
LSB = 1.5625e-3

OLD = ("0.18", "1.02")
FINAL = ("0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0")
SKEW = ("-0.2n", "0.2n")
TRACKING_CASES = [(old, final, skew) for old in OLD for final in FINAL for skew in SKEW]
PATHS = (1022, 0, 682, 340)
SETTLING_CASES = [(path, bit) for path in PATHS for bit in range(8, -1, -1)]
LEAKAGE_CASES = ("1.0", "0.2")


def run_post(script, folder, log=None):
    if log is not None:
        (folder / "run.log").write_text(log)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True)


def printed(result):
    """The figures and the plain lines of a post script that passed."""
    assert result.returncode == 0, result.stderr
    found, plain = {}, []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
        else:
            plain.append(line)
    return found, plain


def assert_failed(result):
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


# TRACKING POST

def tracking_line(case, error=0.05, reset=1.0):
    old, final, skew = case
    return f"case from {old} to {final} skew {skew}: error {error:g} LSB, reset {reset:g} mV"


def tracking_log(errors=None, resets=None, cases=TRACKING_CASES):
    errors, resets = errors or {}, resets or {}
    # ngspice's own measure lines sit between the cases
    lines = ["instant             =  3.185000e-08"]
    lines += [tracking_line(case, errors.get(case, 0.05), resets.get(case, 1.0)) for case in cases]
    return "\n".join(lines) + "\n"


def test_tracking_post_prints_figures_just_past_the_limits(tmp_path):
    case = ("1.02", "0.7", "0.2n")
    found, plain = printed(run_post(TRACKING_POST, tmp_path, tracking_log({case: 0.2501}, {case: 5.001})))
    assert found["error_lsb"] == pytest.approx(0.2501) and found["error_lsb"] > 0.25
    assert found["reset_mv"] == pytest.approx(5.001) and found["reset_mv"] > 5
    assert plain == ["worst tracking error from 1.02 V to 0.7 V, BOOST falling 0.2 ns after SAMPLE",
                     "worst reset error from 1.02 V to 0.7 V, BOOST falling 0.2 ns after SAMPLE"]


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_tracking_post_takes_the_worst_case(tmp_path, first, second):
    early, late = ("0.18", "0.4", "-0.2n"), ("1.02", "0.9", "0.2n")
    log = tracking_log({early: first, late: second}, {early: 10 * second, late: 10 * first})
    found, plain = printed(run_post(TRACKING_POST, tmp_path, log))
    assert found["error_lsb"] == pytest.approx(0.2)
    assert found["reset_mv"] == pytest.approx(2.0)
    error_case = "from 0.18 V to 0.4 V, BOOST falling 0.2 ns before SAMPLE"
    reset_case = "from 1.02 V to 0.9 V, BOOST falling 0.2 ns after SAMPLE"
    if first < second:
        error_case, reset_case = reset_case, error_case
    assert plain == [f"worst tracking error {error_case}", f"worst reset error {reset_case}"]


def test_tracking_post_fails_without_a_log(tmp_path):
    assert_failed(run_post(TRACKING_POST, tmp_path))


@pytest.mark.parametrize("log", [
    tracking_log(cases=TRACKING_CASES[:-1]),
    tracking_log() + tracking_line(TRACKING_CASES[3]) + "\n",
    tracking_log().replace("error 0.05 LSB", "error nan LSB", 1),
    tracking_log().replace(", reset 1 mV", "", 1),
    tracking_log().replace("skew 0.2n", "skew 0.3n", 1),
    "",
], ids=["missing case", "twice", "nan", "truncated", "unknown case", "empty"])
def test_tracking_post_fails_on_a_garbled_log(tmp_path, log):
    assert_failed(run_post(TRACKING_POST, tmp_path, log))


# DRIVER SETTLING POST

def settling_log(errors=None, cases=SETTLING_CASES):
    errors = errors or {}
    lines = [f"case path {path} bit {bit}: error {errors.get((path, bit), 0.01):g} LSB" for path, bit in cases]
    return "\n".join(lines) + "\n"


def test_settling_post_prints_a_figure_just_past_the_limit(tmp_path):
    found, plain = printed(run_post(SETTLING_POST, tmp_path, settling_log({(0, 8): 0.5001})))
    assert found["error_lsb"] == pytest.approx(0.5001) and found["error_lsb"] > 0.5
    assert plain == ["worst settling bit 8 set with bit 9 rejected, code 512 to 256"]


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_settling_post_takes_the_worst_case(tmp_path, first, second):
    found, plain = printed(run_post(SETTLING_POST, tmp_path, settling_log({(1022, 8): first, (682, 3): second})))
    assert found["error_lsb"] == pytest.approx(0.3)
    if first > second:
        assert plain == ["worst settling bit 8 set with bit 9 kept, code 512 to 768"]
    else:
        # 682 keeps the trials of bits 9, 7, 5, 3 and 1
        assert plain == ["worst settling bit 3 set with bit 4 rejected, code 688 to 680"]


def test_settling_post_fails_without_a_log(tmp_path):
    assert_failed(run_post(SETTLING_POST, tmp_path))


@pytest.mark.parametrize("log", [
    settling_log(cases=SETTLING_CASES[1:]),
    settling_log() + "case path 0 bit 4: error 0.01 LSB\n",
    settling_log().replace("error 0.01 LSB", "error inf LSB", 1),
    settling_log().replace(": error 0.01 LSB", ": error", 1),
    settling_log() + "case path 5 bit 4: error 0.01 LSB\n",
], ids=["missing case", "twice", "inf", "truncated", "unknown path"])
def test_settling_post_fails_on_a_garbled_log(tmp_path, log):
    assert_failed(run_post(SETTLING_POST, tmp_path, log))


# LEAKAGE POST

def leakage_log(drift=None, step=None, cases=LEAKAGE_CASES):
    drift, step = drift or {}, step or {}
    lines = [f"case input {case}: drift {drift.get(case, 0.01):g} LSB, input step {step.get(case, 0.02):g} LSB"
             for case in cases]
    return "\n".join(lines) + "\n"


def test_leakage_post_prints_a_figure_just_past_the_limit(tmp_path):
    found, plain = printed(run_post(LEAKAGE_POST, tmp_path, leakage_log({"0.2": 0.1001})))
    assert found["drift_lsb"] == pytest.approx(0.1001) and found["drift_lsb"] > 0.1
    assert plain[0] == "worst drift with VINP at 0.2 V"


@pytest.mark.parametrize("first, second", [(0.03, 0.02), (0.02, 0.03)])
def test_leakage_post_takes_the_worst_case(tmp_path, first, second):
    log = leakage_log({"1.0": first, "0.2": second}, {"1.0": -second, "0.2": first})
    found, plain = printed(run_post(LEAKAGE_POST, tmp_path, log))
    assert found["drift_lsb"] == pytest.approx(0.03)
    worst = "1.0" if first > second else "0.2"
    other = "0.2" if first > second else "1.0"
    assert plain == [f"worst drift with VINP at {worst} V",
                     f"largest input step through the open switches 0.03 LSB, VINP at {other} V"]


def test_leakage_post_fails_without_a_log(tmp_path):
    assert_failed(run_post(LEAKAGE_POST, tmp_path))


@pytest.mark.parametrize("log", [
    leakage_log(cases=("1.0",)),
    leakage_log() + "case input 0.2: drift 0.01 LSB, input step 0.02 LSB\n",
    leakage_log().replace("drift 0.01 LSB", "drift nan LSB", 1),
    leakage_log().replace(", input step 0.02 LSB", "", 1),
], ids=["missing case", "twice", "nan", "truncated"])
def test_leakage_post_fails_on_a_garbled_log(tmp_path, log):
    assert_failed(run_post(LEAKAGE_POST, tmp_path, log))


# TRACKING AGAINST A HAND TIME CONSTANT

SS_COLD = """.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.08 vrefp=1.0 vrefn=0.2 vcm=0.6 tsettle=4n"""
WCS_DENSITY = 1.1


def capacitors_ff(netlist, node):
    """Each MIM group with a plate on `node`, by its other plate."""
    found = {}
    for first, second, w, l, m in re.findall(r"^X\w+ (\w+) (\w+) cap_cmim w=([\d.]+)u l=([\d.]+)u m=(\d+)",
                                             netlist, re.M):
        if node in (first, second):
            other = second if first == node else first
            found[other] = int(m) * kit.mim_capacitance_ff(float(w), float(l), WCS_DENSITY)
    return found


def resistances(devices, folder):
    """Drain-source resistance at 1 mV of each (netlist, name, gate, source, bulk) from one operating point."""
    lines = ["* on-resistance of the sampler switch and the bit drivers", SS_COLD]
    for index, (netlist, name, gate, source, bulk) in enumerate(devices):
        model = re.search(rf"^{name} \w+ \w+ \w+ \w+ (sg13_lv_[np]mos .*)$", netlist, re.M).group(1)
        lines += [f"{name} d{index} g{index} s{index} b{index} {model}", f"VG{index} g{index} 0 {gate}",
                  f"VS{index} s{index} 0 {source}", f"VB{index} b{index} 0 {bulk}",
                  f"VD{index} d{index} 0 {source + 1e-3}"]
    lines += [".control", "op"]
    lines += [f"let current{index} = abs(i(vd{index}))" for index in range(len(devices))]
    lines += [f"print current{index}" for index in range(len(devices))]
    lines += [".endc", ".end"]
    _, output = run_ngspice("\n".join(lines), folder)
    currents = [float(re.search(rf"^current{index} = (\S+)", output, re.M).group(1)) for index in range(len(devices))]
    return [1e-3 / current for current in currents]


def test_tracking_error_follows_the_switch_time_constant(tmp_path, design):
    """One side's error in the boosted phase decays with the Elmore time constant of node A.

    The slow mode of the switch into the bits' RC branches is Ron C + sum(Rk Ck^2)/C, with C all of node A
    (node B held by its reset) and Rk the driver holding the units Ck. The drivers add about a fifth.
    A factor of 2 in either term fails.
    """
    bootstrap = frontend.bootstrap_netlist(design.bootstrap)
    drivers = frontend.drivers_netlist(design.drivers)
    array = cdac_netlist(design)
    deck = (ROOT / "benches" / "tracking.sp").read_text()
    tboost = float(re.search(r"^\.param tsample = (\d+)n", deck, re.M).group(1)) + 8
    early = tboost + 2

    # ONE CASE WITH THE P SIDE READ
    body = deck.split("\n", 1)[1]
    body = edited(body, "foreach old 0.18 1.02", "foreach old 0.18")
    body = edited(body, "foreach final 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0", "foreach final 0.8")
    body = edited(body, "foreach skew -0.2n 0.2n", "foreach skew -0.2n")
    body = edited(body, "save v(topp)", "save v(xsp.g) v(topp)")
    body = edited(body, "      destroy all", "\n".join([
        "      let side_p = v(topp) - v(vinp)",
        "      let side_n = v(topn) - v(vinn)",
        "      let gate_time = instant - 1n",
        f"      meas tran early_p find side_p at={early}n",
        "      meas tran held_p find side_p at=$&instant",
        "      meas tran held_n find side_n at=$&instant",
        "      meas tran gate find v(xsp.g) at=$&gate_time",
        "      destroy all",
    ]))
    cells = "\n".join([bootstrap, drivers, array])
    _, output = run_ngspice("\n".join(["* tracking, one case at ss_cold", SS_COLD, cells, body]), tmp_path / "bench")
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)$", output, re.M)}
    figure = float(re.search(r"^case from 0.18 to 0.8 skew -0.2n: error (\S+) LSB", output, re.M).group(1))

    # the printed figure is the two sides' errors at the instant
    assert figure == pytest.approx(abs(values["held_p"] - values["held_n"]) / LSB, abs=1e-3)

    # HAND TIME CONSTANT
    # At midscale DP9 is held at VREFP by its PMOS and DP8 to DP5 at VREFN by their NMOS.
    capacitors = capacitors_ff(array, "TOPP")
    vdd, vrefp, vrefn = 1.08, 1.0, 0.2
    devices = [(bootstrap, "XMS", values["gate"], 0.8, 0.0), (drivers, "XP9P", 0.0, vrefp, vdd)]
    devices += [(drivers, f"XP{bit}N", vdd, vrefn, 0.0) for bit in (8, 7, 6, 5)]
    switch, *driver = resistances(devices, tmp_path / "devices")
    node_a_ff = sum(capacitors.values())
    bits_ff = [capacitors[f"DP{bit}"] for bit in (9, 8, 7, 6, 5)]
    hand_ns = (switch * node_a_ff + sum(r * c * c for r, c in zip(driver, bits_ff)) / node_a_ff) * 1e-6
    bench_ns = (values["instant"] * 1e9 - early) / math.log(abs(values["early_p"] / values["held_p"]))
    assert 0.7 < bench_ns / hand_ns < 1.3, (bench_ns, hand_ns, switch, node_a_ff)
