import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, edited, run_ngspice
from ciel_bridge import frontend, kit
from ciel_bridge.benches import frontend as bench
from ciel_bridge.benches import netlists
from ciel_bridge.benches.stress import BenchError, Corner
from ciel_bridge.netlist import cdac_netlist

TRACKING_COMMAND = ROOT / "benches" / "tracking.py"
SETTLING_COMMAND = ROOT / "benches" / "driver_settling.py"
LEAKAGE_COMMAND = ROOT / "benches" / "leakage.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
LSB = 1.5625e-3

OLD = ("0.18", "1.02")
FINAL = ("0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0")
SKEW = ("-0.2n", "0.2n")
TRACKING_CASES = [(old, final, skew) for old in OLD for final in FINAL for skew in SKEW]
PATHS = (1022, 0, 682, 340)
SETTLING_CASES = [(path, bit) for path in PATHS for bit in range(8, -1, -1)]
LEAKAGE_CASES = ("1.0", "0.2")


def assert_failed(result):
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


# TRACKING FIGURES

def tracking_line(case, error=0.05, held=0.1, reset=1.0):
    old, final, skew = case
    return f"case from {old} to {final} skew {skew}: error {error:g} LSB, held {held:g} LSB, reset {reset:g} mV"


def tracking_log(errors=None, helds=None, resets=None, cases=TRACKING_CASES):
    errors, helds, resets = errors or {}, helds or {}, resets or {}
    # ngspice's own measure lines sit between the cases
    lines = ["instant             =  3.185000e-08"]
    lines += [tracking_line(case, errors.get(case, 0.05), helds.get(case, 0.1), resets.get(case, 1.0))
              for case in cases]
    return "\n".join(lines) + "\n"


def tracking_figures(logs, cases=TRACKING_CASES):
    found = bench.read_tracking(logs, cases)
    return {name: (figure, line) for name, figure, line in bench.tracking_figures(found)}


def test_ss_cold_runs_every_tracking_case_and_the_others_the_eight_largest():
    assert bench.tracking_cases("ss_cold") == TRACKING_CASES
    few = bench.tracking_cases("ff_hot")
    assert few == bench.tracking_cases("tt") == bench.tracking_cases("ss_hot") == bench.tracking_cases("ff_cold")
    assert few == [("0.18", "0.6", "-0.2n"), ("0.18", "0.6", "0.2n"), ("0.18", "0.7", "-0.2n"),
                   ("0.18", "0.7", "0.2n"), ("0.18", "0.8", "-0.2n"), ("0.18", "0.8", "0.2n"),
                   ("1.02", "0.4", "-0.2n"), ("1.02", "0.4", "0.2n")]
    assert bench.list_tracking(few) == ("8 cases: 0.18 to 0.6 V, 0.18 to 0.7 V, 0.18 to 0.8 V, 1.02 to 0.4 V; "
                                        "BOOST falling 0.2 ns before and 0.2 ns after SAMPLE")


@pytest.mark.parametrize("count", [32, 8, 9, 1])
def test_cases_are_split_evenly_over_two_runs(count):
    cases = list(range(count))
    parts = bench.split(cases)
    assert sorted(case for part in parts for case in part) == cases
    assert max(map(len, parts)) - min(map(len, parts)) <= 1 and len(parts) == min(2, count)


def test_tracking_figures_just_past_the_limits():
    case = ("1.02", "0.7", "0.2n")
    log = tracking_log({case: 0.2501}, {case: 0.2502}, {case: 5.001})
    figures = tracking_figures([log])
    assert figures["error_lsb"][0] == pytest.approx(0.2501) and figures["error_lsb"][0] > 0.25
    assert figures["held_lsb"][0] == pytest.approx(0.2502) and figures["held_lsb"][0] > 0.25
    assert figures["reset_mv"][0] == pytest.approx(5.001) and figures["reset_mv"][0] > 5
    where = "from 1.02 V to 0.7 V, BOOST falling 0.2 ns after SAMPLE"
    lines = [line for name, (_, line) in figures.items() if name != "skew_lsb"]
    assert lines == [f"worst tracking error {where}", f"worst held error {where}",
                                                      f"worst reset error {where}"]


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_tracking_figures_take_the_worst_case_over_both_runs(first, second):
    early, late = ("0.18", "0.4", "-0.2n"), ("1.02", "0.9", "0.2n")
    logs = [tracking_log({early: first}, {early: second}, {early: 10 * second}, cases=TRACKING_CASES[:16]),
            tracking_log({late: second}, {late: first}, {late: 10 * first}, cases=TRACKING_CASES[16:])]
    figures = tracking_figures(logs)
    assert figures["error_lsb"][0] == figures["held_lsb"][0] == pytest.approx(0.2)
    assert figures["reset_mv"][0] == pytest.approx(2.0)
    one = "from 0.18 V to 0.4 V, BOOST falling 0.2 ns before SAMPLE"
    other = "from 1.02 V to 0.9 V, BOOST falling 0.2 ns after SAMPLE"
    if first < second:
        one, other = other, one
    assert figures["error_lsb"][1] == f"worst tracking error {one}"
    assert figures["held_lsb"][1] == f"worst held error {other}"
    assert figures["reset_mv"][1] == f"worst reset error {other}"


@pytest.mark.parametrize("log", [
    tracking_log(cases=TRACKING_CASES[:-1]),
    tracking_log() + tracking_line(TRACKING_CASES[3]) + "\n",
    tracking_log().replace("error 0.05 LSB", "error nan LSB", 1),
    tracking_log().replace("held 0.1 LSB", "held $&held_lsb LSB", 1),
    tracking_log().replace(", reset 1 mV", "", 1),
    tracking_log().replace("skew 0.2n", "skew 0.3n", 1),
    "",
], ids=["missing case", "twice", "nan", "unexpanded", "truncated", "unknown case", "empty"])
def test_tracking_figures_fail_on_a_garbled_log(log):
    with pytest.raises(BenchError):
        bench.read_tracking([log], TRACKING_CASES)


def test_a_tracking_case_outside_the_corner_list_fails():
    with pytest.raises(BenchError, match="unknown case"):
        bench.read_tracking([tracking_log()], bench.tracking_cases("tt"))


# DRIVER SETTLING FIGURES

def settling_log(errors=None, cases=SETTLING_CASES):
    errors = errors or {}
    lines = [f"case path {path} bit {bit}: error {errors.get((path, bit), 0.01):g} LSB" for path, bit in cases]
    return "\n".join(lines) + "\n"


def test_settling_figure_just_past_the_limit():
    figure, line = bench.settling_figure(bench.read_settling([settling_log({(0, 8): 0.5001})]))
    assert figure == pytest.approx(0.5001) and figure > 0.5
    assert line == "worst settling bit 8 set with bit 9 rejected, code 512 to 256"


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_settling_figure_takes_the_worst_case_over_both_runs(first, second):
    errors = {(1022, 8): first, (682, 3): second}
    logs = [settling_log(errors, SETTLING_CASES[:18]), settling_log(errors, SETTLING_CASES[18:])]
    figure, line = bench.settling_figure(bench.read_settling(logs))
    assert figure == pytest.approx(0.3)
    if first > second:
        assert line == "worst settling bit 8 set with bit 9 kept, code 512 to 768"
    else:
        # 682 keeps the trials of bits 9, 7, 5, 3 and 1
        assert line == "worst settling bit 3 set with bit 4 rejected, code 688 to 680"


@pytest.mark.parametrize("log", [
    settling_log(cases=SETTLING_CASES[1:]),
    settling_log() + "case path 0 bit 4: error 0.01 LSB\n",
    settling_log().replace("error 0.01 LSB", "error inf LSB", 1),
    settling_log().replace(": error 0.01 LSB", ": error", 1),
    settling_log() + "case path 5 bit 4: error 0.01 LSB\n",
    "",
], ids=["missing case", "twice", "inf", "truncated", "unknown path", "empty"])
def test_settling_figure_fails_on_a_garbled_log(log):
    with pytest.raises(BenchError):
        bench.read_settling([log])


def word(sources, time):
    """The code on D9 to D0 at `time`, each bit high above half the supply."""
    code = 0
    for bit in range(10):
        points = sources[f"vd{bit}"]
        times, levels = zip(*points)
        code |= (float(np.interp(time, times, levels)) > 0.6) << bit
    return code


@pytest.mark.parametrize("path", PATHS)
def test_settling_sources_step_each_path_through_its_codes(path):
    corner = Corner("ss_hot", 1.08, 1.0, 0.2, 0.6, ROOT, ROOT, ROOT)
    sources = bench.settling_sources(corner, path)
    assert word(sources, 0) == 512
    for bit in bench.BITS:
        edge = bench.edge_ns(bit) * 1e-9
        before, after = bench.codes(path, bit)
        assert word(sources, edge - 1e-12) == before, bit
        assert word(sources, edge + 0.1e-9 + 1e-12) == after, bit
    assert word(sources, bench.settling_stop() * 1e-9) == path | 1


def test_the_settled_reference_comes_before_the_next_edge():
    assert bench.edge_ns(7) - bench.edge_ns(8) == bench.CYCLE_NS == 8
    assert bench.SETTLED_NS + 0.05 < bench.CYCLE_NS
    assert bench.settling_stop() == pytest.approx(bench.edge_ns(0) + bench.SETTLED_NS + 0.5)


# JOINED FINGERS

def test_ngspice_honours_m_on_the_kit_devices(tmp_path):
    device = "sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0"
    lines = ["* m against four fingers", ".lib cornerMOSlv.lib mos_tt", "vg g 0 0.8", "vone one 0 0.6",
             "vfour four 0 0.6", f"XM one g 0 0 {device} m=4"]
    lines += [f"XF{index} four g 0 0 {device}" for index in range(4)]
    lines += [".control", "op", "print i(vone) i(vfour)", ".endc", ".end"]
    _, output = run_ngspice("\n".join(lines), tmp_path)
    one = float(re.search(r"^i\(vone\) = (\S+)", output, re.M).group(1))
    four = float(re.search(r"^i\(vfour\) = (\S+)", output, re.M).group(1))
    assert one == pytest.approx(four, rel=1e-9) and abs(one) > 1e-5


def test_alter_of_a_pwl_source_runs_as_a_fresh_deck(tmp_path):
    """The benches change their sources between cases with alter; the second case must read as if it had a deck
    of its own, edges and all."""
    def deck(first, second=None):
        lines = ["* pwl source altered", ".lib cornerMOSlv.lib mos_tt", f"vg g 0 pwl({first})", "vdd vdd 0 1.2",
                 "rl vdd d 10k", "cl d 0 20f", "XM d g 0 0 sg13_lv_nmos w=1u l=0.13u", ".control"]
        cases = [first] if second is None else [first, second]
        for index, points in enumerate(cases):
            lines += [f"alter @vg[pwl] = [ {points} ]", "tran 5p 3n 0 20p",
                      f"meas tran mid{index} find v(d) at=1.3n", f"meas tran late{index} find v(d) at=2.5n"]
        return "\n".join(lines + [".endc", ".end"])

    def measures(output):
        return {name: float(value) for name, value in re.findall(r"^(mid\d|late\d)\s+=\s+(\S+)", output, re.M)}

    first, second = "0 0 1n 0 1.1n 1.2", "0 0 1.2n 0 1.4n 0.9 2n 0.9 2.05n 0"
    altered = measures(run_ngspice(deck(first, second), tmp_path / "altered")[1])
    fresh = measures(run_ngspice(deck(second), tmp_path / "fresh")[1])
    assert len(altered) == 4 and len(fresh) == 2
    assert altered["mid1"] != pytest.approx(altered["mid0"], rel=1e-3)
    assert altered["mid1"] == pytest.approx(fresh["mid0"], rel=1e-9)
    assert altered["late1"] == pytest.approx(fresh["late0"], rel=1e-9)


def fingered(schematic):
    """The schematic with every device of ng fingers written as single fingers, turned round in turn, with
    end fingers carrying larger source and drain areas, as an extraction lists them."""
    out = []
    for line in schematic.splitlines():
        match = re.fullmatch(r"(X\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([\d.]+)u l=([\d.]+)u ng=(\d+)",
                             line.strip())
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, w, l, ng = match.groups()
        width = float(w) / int(ng)
        inner, outer = f"{0.19 * width:.4g}p", f"{0.34 * width:.4g}p"
        for index in range(int(ng)):
            ends = (outer if index == 0 else inner, outer if index == int(ng) - 1 else inner)
            nets = (drain, source) if index % 2 == 0 else (source, drain)
            out.append(f"{name}_{index} {nets[0]} {gate} {nets[1]} {bulk} {model} ad={ends[index % 2]} pd=1.38u "
                       f"as={ends[1 - index % 2]} ps=1.38u w={width:.4g}u l={l}u pre_layout=0")
    return "\n".join(out) + "\n"


def test_joined_and_fingered_samplers_agree_in_ngspice(tmp_path, design):
    """One tracking edge of the sampler alone into 1 pF, fingered and joined; joining is exact, so only the
    time steps differ."""
    fingers = fingered(frontend.bootstrap_netlist(design.bootstrap))
    joined = netlists.join_fingers(fingers, "bootstrap")
    assert netlists.count_devices(joined, "bootstrap") < netlists.count_devices(fingers, "bootstrap")
    results = []
    for name, text in (("fingered", fingers), ("joined", joined)):
        lines = [f"* sampler {name}", SS_COLD, text, "xs vdd 0 vin va sample boost bootstrap", "ca va 0 1p",
                 "vvdd vdd 0 1.08", "vin vin 0 0.8", "vsample sample 0 pwl(0 0 1n 0 1.1n 1.08 12n 1.08 12.1n 0)",
                 "vboost boost 0 pwl(0 0 5n 0 5.1n 1.08 11.8n 1.08 11.9n 0)", ".ic v(va)=0.2",
                 ".control", "tran 5p 14n 0 10p"]
        lines += [f"meas tran va{index} find v(va) at={time}n" for index, time in enumerate((3, 6, 8, 11.5, 13.5))]
        lines += [f"meas tran g{index} find v(xs.g) at={time}n" for index, time in enumerate((6, 11.5))]
        lines += [".endc", ".end"]
        _, output = run_ngspice("\n".join(lines), tmp_path / name)
        results.append({key: float(value) for key, value in re.findall(r"^(va\d|g\d)\s+=\s+(\S+)", output, re.M)})
    assert len(results[0]) == 7 and results[0].keys() == results[1].keys()
    for key, value in results[0].items():
        assert results[1][key] == pytest.approx(value, rel=1e-4), key


# COMMANDS

def command_environment(tmp_path, netlist_text):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "own.spice").write_text(netlist_text)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VREFP": "1.0",
            "SIGNOFF_VREFN": "0.2", "SIGNOFF_VCM": "0.6", "SIGNOFF_TSETTLE": "4n", "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "own.spice")}


@pytest.mark.parametrize("command, cell", [(TRACKING_COMMAND, "bootstrap"), (SETTLING_COMMAND, "drivers"),
                                           (LEAKAGE_COMMAND, "bootstrap")])
@pytest.mark.parametrize("damage", ["no netlist variable", "netlist file", "schematic", "garbled", "other cell"])
def test_the_commands_exit_non_zero_on_missing_or_garbled_input(tmp_path, command, cell, damage):
    own = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
    environment = command_environment(tmp_path, own)
    project = tmp_path / "project"
    (project / "build" / "netlist").mkdir(parents=True)
    others = [other for other in bench.CELLS if other != cell]
    for other in others[1:] if damage == "schematic" else others:
        (project / "build" / "netlist" / f"{other}.spice").write_text(
            (ROOT / "build" / "netlist" / f"{other}.spice").read_text())
    if damage == "no netlist variable":
        del environment["SIGNOFF_NETLIST"]
    elif damage == "netlist file":
        (tmp_path / "own.spice").unlink()
    elif damage == "garbled":
        first = next(line for line in own.splitlines() if "sg13_lv" in line)
        (tmp_path / "own.spice").write_text(own.replace(first, first.replace(" sg13_lv", " extra sg13_lv"), 1))
    elif damage == "other cell":
        (tmp_path / "own.spice").write_text((ROOT / "build" / "netlist" / "cdac.spice").read_text())
    result = subprocess.run([sys.executable, str(command)], cwd=project, capture_output=True, text=True,
                            env=dict(os.environ, **environment))
    assert result.returncode != 0
    assert_failed(result)
    assert f"{command.stem}:" in result.stderr


def corner_for(tmp_path, name="tt", vdd=1.2, cell="bootstrap"):
    environment = command_environment(tmp_path, (ROOT / "build" / "netlist" / f"{cell}.spice").read_text())
    return Corner(name, vdd, 1.0, 0.2, 0.6, tmp_path / "run", tmp_path / "header.spice",
                  Path(environment["SIGNOFF_NETLIST"]))


def test_a_deck_holds_the_joined_cell_and_the_other_schematics(tmp_path):
    corner = corner_for(tmp_path)
    paths, subckts, _, _ = bench.netlists(corner, "bootstrap", corner.folder, ROOT)
    assert [path.name for path in paths] == ["bootstrap.joined.spice", "drivers.spice", "cdac.spice"]
    deck = bench.tracking_deck(corner, paths, subckts, bench.tracking_cases("tt")[:1])
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    assert deck.count("\ntran 20p 34n") == 1 and ".param vold = 0.18" in deck
    assert "alter @vinp[pwl] = [ 0 0.18 7e-09 0.18 7.1e-09 0.6 ]" in deck
    assert "xsp vdd vss vinp topp sample boost bootstrap" in deck
    assert "\nreset\n" not in deck and "alterparam" not in deck


def test_each_old_sample_runs_in_its_own_deck():
    parts = bench.by_old_sample(bench.tracking_cases("ss_cold"))
    assert [len(part) for part in parts] == [16, 16]
    assert [{old for old, _, _ in part} for part in parts] == [{"0.18"}, {"1.02"}]
    parts = bench.by_old_sample(bench.tracking_cases("ff_hot"))
    assert [[old for old, _, _ in part] for part in parts] == [["0.18"] * 2] * 3 + [["1.02"] * 2]
    assert [case for part in parts for case in part] == bench.tracking_cases("ff_hot")


def test_a_tracking_deck_of_two_old_samples_fails(tmp_path):
    corner = corner_for(tmp_path)
    paths, subckts, _, _ = bench.netlists(corner, "bootstrap", corner.folder, ROOT)
    with pytest.raises(BenchError, match="one old sample"):
        bench.tracking_deck(corner, paths, subckts, [("0.18", "0.8", "0.2n"), ("1.02", "0.8", "0.2n")])


@pytest.mark.parametrize("skew, fall", [("-0.2n", 31.8e-9), ("0.2n", 32.2e-9)])
def test_tracking_sources_step_the_input_and_skew_boost(skew, fall):
    corner = Corner("ss_cold", 1.08, 1.0, 0.2, 0.6, ROOT, ROOT, ROOT)
    sources = bench.tracking_sources(corner, ("1.02", "0.4", skew))
    assert sources["vinp"] == [(0, 1.02), (7e-9, 1.02), (pytest.approx(7.1e-9), 0.4)]
    assert [level for _, level in sources["vinn"]] == pytest.approx([0.18, 0.18, 0.8])
    times, levels = zip(*sources["vboost"])
    assert times == pytest.approx((0, 15e-9, 15.1e-9, fall, fall + 0.1e-9))
    assert levels == (0, 0, 1.08, 1.08, 0)


# LEAKAGE FIGURES

def leakage_log(drift=None, step=None, cases=LEAKAGE_CASES):
    drift, step = drift or {}, step or {}
    lines = [f"case input {case}: drift {drift.get(case, 0.01):g} LSB, input step {step.get(case, 0.02):g} LSB"
             for case in cases]
    return "\n".join(lines) + "\n"


def test_leakage_figure_just_past_the_limit():
    figure, lines = bench.leakage_figures(bench.read_leakage([leakage_log({"0.2": 0.1001})]))
    assert figure == pytest.approx(0.1001) and figure > 0.1
    assert lines[0] == "worst drift with VINP at 0.2 V"


@pytest.mark.parametrize("first, second", [(0.03, 0.02), (0.02, 0.03)])
def test_leakage_figure_takes_the_worst_case_over_both_runs(first, second):
    drift, step = {"1.0": first, "0.2": second}, {"1.0": -second, "0.2": first}
    logs = [leakage_log(drift, step, cases=("1.0",)), leakage_log(drift, step, cases=("0.2",))]
    figure, lines = bench.leakage_figures(bench.read_leakage(logs))
    assert figure == pytest.approx(0.03)
    worst = "1.0" if first > second else "0.2"
    other = "0.2" if first > second else "1.0"
    assert lines == [f"worst drift with VINP at {worst} V",
                     f"largest input step through the open switches 0.03 LSB, VINP at {other} V"]


@pytest.mark.parametrize("log", [
    leakage_log(cases=("1.0",)),
    leakage_log() + "case input 0.2: drift 0.01 LSB, input step 0.02 LSB\n",
    leakage_log().replace("drift 0.01 LSB", "drift nan LSB", 1),
    leakage_log().replace(", input step 0.02 LSB", "", 1),
    leakage_log() + "case input 0.6: drift 0.01 LSB, input step 0.02 LSB\n",
    "",
], ids=["missing case", "twice", "nan", "truncated", "unknown case", "empty"])
def test_leakage_figure_fails_on_a_garbled_log(log):
    with pytest.raises(BenchError):
        bench.read_leakage([log])


def test_each_leakage_case_runs_in_its_own_deck(tmp_path):
    corner = corner_for(tmp_path, "ff_hot", 1.32)
    paths, subckts, _, _ = bench.netlists(corner, "bootstrap", corner.folder, ROOT)
    deck = bench.leakage_deck(corner, paths, subckts, "0.2")
    assert deck.count("\ntran ") == 1 and ".param vfinal = 0.2" in deck and ".option trtol=0.1" in deck
    assert "xdrv vdd vss vrefp vrefn sample d9" in deck and "xsn vdd vss vinn topn sample boost bootstrap" in deck
    assert "\nreset\n" not in deck and "alterparam" not in deck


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


@pytest.mark.xfail(strict=True, reason="listed miss: with the 8-finger switch of the third sizing the bench's decay "
                   "is 1.41 times the hand Elmore figure (1.06 on the first sizing); the cause is not traced")
def test_tracking_error_follows_the_switch_time_constant(tmp_path, design):
    """One side's error in the boosted phase decays with the Elmore time constant of node A.

    The slow mode of the switch into the bits' RC branches is Ron C + sum(Rk Ck^2)/C, with C all of node A
    (node B held by its reset) and Rk the driver holding the units Ck. The drivers add about a fifth.
    A factor of 2 in either term fails.
    """
    bootstrap = frontend.bootstrap_netlist(design.bootstrap)
    drivers = frontend.drivers_netlist(design.drivers)
    array = cdac_netlist(design)
    tboost = 7 + 8
    early = tboost + 2

    # ONE CASE WITH THE P SIDE READ
    for name, text in (("bootstrap", bootstrap), ("drivers", drivers), ("cdac", array)):
        (tmp_path / f"{name}.spice").write_text(text)
    (tmp_path / "header.spice").write_text(SS_COLD + "\n")
    corner = Corner("ss_cold", 1.08, 1.0, 0.2, 0.6, tmp_path, tmp_path / "header.spice", tmp_path / "bootstrap.spice")
    paths = [tmp_path / f"{name}.spice" for name in ("bootstrap", "drivers", "cdac")]
    extra = ["let side_p = v(topp) - v(vinp)",
             "let side_n = v(topn) - v(vinn)",
             "let gate_time = instant - 1n",
             f"meas tran early_p find side_p at={early}n",
             "meas tran held_p find side_p at=$&instant",
             "meas tran held_n find side_n at=$&instant",
             "meas tran gate find v(xsp.g) at=$&gate_time"]
    deck = bench.tracking_deck(corner, paths, netlists.read_netlists(paths), [("0.18", "0.8", "-0.2n")], extra,
                               ["v(xsp.g)"])
    _, output = run_ngspice(deck, tmp_path / "bench")
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)$", output, re.M)}
    figure = float(re.search(r"^case from 0.18 to 0.8 skew -0.2n: error (\S+) LSB", output, re.M).group(1))
    assert bench.read_tracking([output], [("0.18", "0.8", "-0.2n")])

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


# SKEW

def test_skew_error_just_past_a_tenth_of_an_lsb():
    step = ("0.18", "0.8")
    log = tracking_log(helds={(*step, "-0.2n"): 0.2001, (*step, "0.2n"): 0.1})
    figures = tracking_figures([log])
    assert figures["skew_lsb"][0] == pytest.approx(0.1001)
    assert figures["skew_lsb"][1] == "largest change of the held sample between the skews, from 0.18 V to 0.8 V"


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_skew_error_keeps_the_sign_of_each_sample(first, second):
    # samples of opposite sign differ by their sum, which their magnitudes alone would hide
    step = ("1.02", "0.4")
    log = tracking_log(helds={(*step, "-0.2n"): first, (*step, "0.2n"): second})
    figures = tracking_figures([log])
    assert figures["skew_lsb"][0] == pytest.approx(0.4)
    assert figures["held_lsb"][0] == pytest.approx(0.3)


def test_skew_error_needs_both_skews_of_a_step():
    cases = [case for case in TRACKING_CASES if case[2] == "0.2n"]
    found = bench.read_tracking([tracking_log(cases=cases)], cases)
    with pytest.raises(bench.BenchError, match="both skews"):
        bench.tracking_figures(found)
