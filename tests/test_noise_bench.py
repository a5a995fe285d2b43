import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.stats import norm

from conftest import ROOT, edited
from ciel_bridge import comparator
from ciel_bridge.benches import comparator_noise as bench
from ciel_bridge.benches.comparator_noise import BenchError, FitError

EXTRACTED = """* comparator, as an extraction lists it
.subckt comparator VDD VSS INP INN CLKC IBIAS COMPP COMPN
X0 PN INP TAIL VSS sg13_lv_nmos w=16u l=0.75u ng=16
X1 PN INP TAIL VSS sg13_lv_nmos w=16u l=0.75u ng=16
X2 PP INN TAIL VSS sg13_lv_nmos w=32u l=0.75u ng=32
X3 PN PN VDD VDD sg13_lv_pmos w=5u l=0.25u
+ ng=5
X4 PN PP VDD VDD sg13_lv_pmos w=4u l=0.25u ng=4
X5 XA PP LTAIL VDD sg13_lv_pmos w=4u l=0.13u ng=4
X6 XB PN LTAIL VDD sg13_lv_pmos w=4u l=0.13u ng=4
X7 LTAIL CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
C0 PP VSS 1.2f
.ends comparator
"""


# DEVICE FINDER

def test_finder_names_the_roles_of_the_drawn_netlist(design):
    found = bench.roles(comparator.netlist(design.comparator))
    assert [device.name for device in found.input] == ["XM1"]
    assert [device.name for device in found.input_n] == ["XM2"]
    assert sorted(device.name for device in found.loads) == ["XM3", "XM5"]
    assert [device.name for device in found.latch_a] == ["XL1"]
    assert [device.name for device in found.latch_b] == ["XL2"]
    assert found.latch_a[0].drain == "XA" and found.latch_a[0].source == "LTAIL"


def test_finder_keeps_every_finger_of_a_renumbered_device():
    found = bench.roles(EXTRACTED)
    assert [device.name for device in found.input] == ["X0", "X1"]
    assert [device.name for device in found.loads] == ["X3", "X4"]
    assert bench.probe_sum(found.input, "sid") == ("@n.xdut.x0.nsg13_lv_nmos[sid] + "
                                                  "@n.xdut.x1.nsg13_lv_nmos[sid]")
    assert found.latch_b[0].probe("gm", "x4") == "@n.x4.x6.nsg13_lv_pmos[gm]"


def test_finder_turns_fingers_that_the_extraction_lists_the_other_way_round():
    """Magic may name either end of a finger its drain; the finder orients each on its source."""
    text = edited(edited(EXTRACTED, "X1 PN INP TAIL VSS", "X1 TAIL INP PN VSS"), "X4 PN PP VDD VDD", "X4 VDD PP PN VDD")
    text = edited(text, "X6 XB PN LTAIL VDD", "X6 LTAIL PN XB VDD")
    found = bench.roles(text)
    assert [(device.name, device.drain, device.source) for device in found.input] == [
        ("X0", "PN", "TAIL"), ("X1", "PN", "TAIL")]
    assert [(device.name, device.drain, device.source) for device in found.loads] == [
        ("X3", "PN", "VDD"), ("X4", "PN", "VDD")]
    assert (found.latch_b[0].drain, found.latch_b[0].source) == ("XB", "LTAIL")


@pytest.mark.parametrize("line", ["X0 PN INP", "X5 XA PP LTAIL", "X6 XB PN LTAIL", "X2 PP INN"])
def test_finder_fails_when_a_device_is_missing(line):
    text = "\n".join(row for row in EXTRACTED.splitlines() if not row.startswith(line)
                     and not (line == "X0 PN INP" and row.startswith("X1 PN INP")))
    with pytest.raises(BenchError, match="no sg13_lv"):
        bench.roles(text)


def test_finder_fails_without_a_load():
    text = edited(edited(EXTRACTED, "X3 PN PN VDD VDD", "X3 PN PN VX VDD"), "X4 PN PP VDD VDD", "X4 PN PP VX VDD")
    with pytest.raises(BenchError, match="no sg13_lv_pmos load"):
        bench.roles(text)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".ends comparator\n", ""), "no .ends"),
    (lambda text: text.replace(".subckt comparator", ".subckt other"), "no .subckt comparator"),
    (lambda text: edited(text, "X5 XA PP LTAIL VDD", "X5 XA PP LTAIL"), "3 terminals"),
    (lambda text: "+ w=1u\n" + text, "continuation line opens"),
    (lambda text: edited(text, "X1 PN INP TAIL", "X1 PN INP TAIL2"), "do not share drain and source"),
    (lambda text: "\n".join(row for row in text.splitlines() if not row.startswith(("X", "+"))), "holds no"),
])
def test_finder_fails_on_a_garbled_netlist(damage, message):
    with pytest.raises(BenchError, match=message):
        bench.roles(damage(EXTRACTED))


# NGSPICE OUTPUT

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
input_gm = 1.069681e-03
gain                =  8.458860e+00
f3db                =  4.310978e+08
onoise_total = 1.656415e-03
"""


def test_figures_are_read_by_name():
    values = bench.read_figures(LOG, ("gain", "f3db", "onoise_total", "input_gm"), "log")
    assert values == {"gain": 8.45886, "f3db": 4.310978e8, "onoise_total": 1.656415e-3, "input_gm": 1.069681e-3}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("onoise_total = 1.656415e-03\n", ""), "printed no onoise_total"),
    (LOG.replace("8.458860e+00", "8.45886o+00"), "can't read"),
    (LOG.replace("1.656415e-03", "nan"), "onoise_total is nan"),
    (LOG + "gain = 8.5\n", "gain is printed twice"),
    ("", "printed no"),
])
def test_a_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(BenchError, match=message):
        bench.read_figures(text, ("gain", "f3db", "onoise_total"), "log")


def write_decisions(path, vdd, cycles, times=None):
    """A decisions.txt of one instance: COMPP - COMPN at the deadline and at the end of each cycle."""
    if times is None:
        times = [bench.rise(cycle) + moment for cycle in range(len(cycles)) for moment in (bench.DEADLINE, bench.READ)]
    values = [value for cycle in cycles for value in cycle]
    rows = [" ".join(["time"] + bench.decision_vectors(1))]
    for moment, output in zip(times, values):
        rows.append(f"{moment:.9e} {vdd / 2 + output / 2:.6e} {vdd / 2 - output / 2:.6e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_decisions_are_read_at_the_end_of_the_cycle(tmp_path):
    path = write_decisions(tmp_path / "decisions.txt", 1.2, [(1.2, 1.2), (-1.2, -1.2), (0.3, 1.1), (1.2, -1.2)])
    decisions, late = bench.read_decisions(path, 1, range(4), 1.2)
    assert decisions[:, 0].tolist() == [True, False, True, False]
    assert late == 2


@pytest.mark.parametrize("final", [0.55, -0.55])
def test_an_output_unsettled_at_the_end_of_the_cycle_fails(tmp_path, final):
    path = write_decisions(tmp_path / "decisions.txt", 1.2, [(1.2, 1.2), (1.2, final)])
    with pytest.raises(BenchError, match="at the end of cycle 1, not a decision"):
        bench.read_decisions(path, 1, range(2), 1.2)
    decisions, late = bench.read_decisions(path, 1, range(2), 1.2, strict=False)
    assert decisions[1, 0] == (final > 0)


def test_a_missing_read_point_fails(tmp_path):
    times = [bench.rise(0) + bench.DEADLINE, bench.rise(0) + bench.READ, bench.rise(1), bench.rise(1) + bench.READ]
    path = write_decisions(tmp_path / "decisions.txt", 1.2, [(1.2, 1.2), (1.2, 1.2)], times)
    with pytest.raises(BenchError, match="no point at"):
        bench.read_decisions(path, 1, range(2), 1.2)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("v(compp0)", "v(comp0)"), "header names"),
    (lambda text: text.replace("1.2", "1.x", 1), "not numbers"),
    (lambda text: text.rsplit(" ", 1)[0] + "\n", "ragged"),
    (lambda text: text.splitlines()[0], "no data"),
])
def test_garbled_columns_fail(tmp_path, damage, message):
    path = write_decisions(tmp_path / "decisions.txt", 1.2, [(1.2, 1.2), (1.2, 1.2)])
    path.write_text(damage(path.read_text()))
    with pytest.raises(BenchError, match=message):
        bench.read_decisions(path, 1, range(2), 1.2)


def test_columns_that_ngspice_never_wrote_fail(tmp_path):
    with pytest.raises(BenchError, match="did not write"):
        bench.read_columns(tmp_path / "decisions.txt", ["v(a)"])


# CORNER

ENVIRONMENT = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125", "SIGNOFF_VREFP": "1.0",
               "SIGNOFF_VREFN": "0.2", "SIGNOFF_SEED": ""}


def signoff_environment(tmp_path, netlist=EXTRACTED):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(netlist)
    return dict(ENVIRONMENT, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))


def test_corner_comes_from_the_signoff_environment(tmp_path):
    corner = bench.corner_from_environment(signoff_environment(tmp_path))
    assert (corner.name, corner.vdd, corner.kelvin, corner.seed) == ("ss_hot", 1.08, 398.15, 1)
    assert corner.lsb_v == pytest.approx(1.5625e-3)


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VREFN", None, "SIGNOFF_VREFN is not set"),
    ("SIGNOFF_TEMP", "hot", "is not a number"),
    ("SIGNOFF_SEED", "x1", "not a whole number"),
    ("SIGNOFF_NETLIST", "/nowhere/cells.spice", "does not exist"),
])
def test_a_missing_or_garbled_corner_fails(tmp_path, name, value, message):
    environment = signoff_environment(tmp_path)
    if value is None:
        del environment[name]
    else:
        environment[name] = value
    with pytest.raises(BenchError, match=message):
        bench.corner_from_environment(environment)


@pytest.mark.parametrize("script", ["noise.py", "trnoise.py"])
@pytest.mark.parametrize("damage", ["no netlist", "garbled netlist"])
def test_the_bench_exits_non_zero_on_bad_input(tmp_path, script, damage):
    environment = signoff_environment(tmp_path, EXTRACTED.replace("X5 XA PP LTAIL VDD", "X5 XA PP"))
    if damage == "no netlist":
        del environment["SIGNOFF_NETLIST"]
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, **environment))
    assert result.returncode != 0
    assert result.stdout == ""


# TRANSITION SEARCH

@pytest.mark.parametrize("pattern, expected", [
    ("0000011111", (3, 4)),
    ("0000001011011111", (4, 10)),
    ("0111111111", (-1, 0)),
    ("0000000001", (7, 8)),
])
def test_search_brackets_every_turn(pattern, expected):
    offsets = np.arange(len(pattern), dtype=float) - 1
    decisions = [character == "1" for character in pattern]
    assert bench.bracket(offsets, decisions) == (expected[0], expected[1])


@pytest.mark.parametrize("pattern, margin, expected", [
    ("0000011111", 1, (2, 5)),
    ("0000001011011111", 2, (2, 12)),
    ("0111111111", 1, (-1, 1)),
    ("0000000001", 2, (5, 8)),
])
def test_search_widens_a_bracket_within_the_grid(pattern, margin, expected):
    offsets = np.arange(len(pattern), dtype=float) - 1
    decisions = [character == "1" for character in pattern]
    assert bench.bracket(offsets, decisions, margin) == (expected[0], expected[1])


FAKE_CORNER = bench.Corner("ss_hot", 1.08, 125.0, 1.5625e-3, 1, None, None, None)


def fake_search(monkeypatch, thresholds):
    """find_transition on comparators that turn at thresholds[k] in pass k, with no ngspice."""
    grids = []
    monkeypatch.setattr(bench, "latch_deck", lambda corner, offsets, *args, **kwargs: grids.append(offsets) or "")
    monkeypatch.setattr(bench, "simulate", lambda deck, folder: "")
    monkeypatch.setattr(bench, "check_steps", lambda path, intervals: None)
    monkeypatch.setattr(bench, "read_decisions", lambda path, count, cycles, vdd, strict: (
        np.array([grids[-1] > thresholds[len(grids) - 1]]), 0))
    return grids


@pytest.mark.parametrize("margin, fails", [(0, True), (1, False)])
def test_search_follows_a_turn_that_moves_between_passes(monkeypatch, tmp_path, margin, fails):
    """The turn moves by less than one step of the first grid but out of its bracket, as the drawn cell's
    third decision does at ff_hot."""
    monkeypatch.setattr(bench, "SEARCH_MARGIN", margin)
    grids = fake_search(monkeypatch, [0.02, -0.04])
    if fails:
        with pytest.raises(BenchError, match="does not go from low to high"):
            bench.find_transition(FAKE_CORNER, 10e-6, tmp_path)
    else:
        assert bench.find_transition(FAKE_CORNER, 10e-6, tmp_path) == pytest.approx(-0.04, abs=0.007)
        assert grids[0][0] == -bench.SEARCH_SPAN and grids[0][-1] == bench.SEARCH_SPAN
        assert grids[1][-1] - grids[1][0] == pytest.approx(3 * 2 * bench.SEARCH_SPAN / (bench.SEARCH_POINTS - 1))


@pytest.mark.parametrize("threshold", [-bench.SEARCH_SPAN - 0.01, bench.SEARCH_SPAN + 0.01])
def test_search_fails_on_a_turn_outside_its_first_span(monkeypatch, tmp_path, threshold):
    fake_search(monkeypatch, [threshold] * bench.SEARCH_PASSES)
    with pytest.raises(BenchError, match="does not go from low to high"):
        bench.find_transition(FAKE_CORNER, 10e-6, tmp_path)


@pytest.mark.parametrize("pattern", ["0000000000", "1111111111", "1111100000", "1000000001", "0000011110"])
def test_search_fails_without_a_rising_turn(pattern):
    with pytest.raises(BenchError, match="does not go from low to high"):
        bench.bracket(np.arange(len(pattern), dtype=float), [character == "1" for character in pattern])


# PROBIT FIT

def exact(levels, counts, offset, sigma):
    """Decisions whose share of highs at each level is the nearest to Phi((x - offset)/sigma)."""
    offsets, decisions = [], []
    for level, count in zip(levels, counts):
        highs = round(count * norm.cdf((level - offset) / sigma))
        offsets += [level] * count
        decisions += [True] * highs + [False] * (count - highs)
    return np.array(offsets), np.array(decisions)


GRID = np.array(sorted([-step for step in bench.GRID] + list(bench.GRID)))


def synthetic(rng, count, offset, sigma, memory=0.0, grid=GRID):
    """Decisions of comparators that cycle at fixed offsets, each threshold moved by `memory` toward the
    previous decision."""
    per_level = count // len(grid)
    offsets = np.repeat(grid, per_level)
    previous = rng.random(offsets.size) < 0.5
    cycles = []
    for _ in range(2):
        signs = np.where(previous, 1.0, -1.0)
        current = offsets + rng.standard_normal(offsets.size) * sigma > offset + memory * signs
        cycles.append((previous, current))
        previous = current
    return offsets, cycles[-1][1], cycles[-1][0]


def test_fit_recovers_a_known_offset_and_sigma():
    rng = np.random.default_rng(5)
    offsets, decisions, _ = synthetic(rng, 40000, 0.013, 0.071)
    fit = bench.fit_transition(offsets, decisions)
    assert fit.offset == pytest.approx(0.013, abs=0.003)
    assert fit.sigma == pytest.approx(0.071, rel=0.03)
    assert fit.memory == 0.0


def test_fit_error_matches_the_spread_of_repeated_fits():
    rng = np.random.default_rng(6)
    fits = [bench.fit_transition(*synthetic(rng, 1024, 0.0, 0.08)[:2]) for _ in range(150)]
    sigmas = np.array([fit.sigma for fit in fits])
    assert np.mean(sigmas) == pytest.approx(0.08, rel=0.03)
    assert np.std(sigmas) == pytest.approx(np.mean([fit.sigma_error for fit in fits]), rel=0.2)


def test_fit_separates_memory_from_noise():
    rng = np.random.default_rng(7)
    offsets, decisions, previous = synthetic(rng, 40000, 0.0, 0.05, memory=0.03)
    split = bench.fit_transition(offsets, decisions, previous)
    assert split.sigma == pytest.approx(0.05, rel=0.05)
    assert split.memory == pytest.approx(0.03, abs=0.003)
    assert bench.fit_transition(offsets, decisions).sigma > 0.055


def test_fit_needs_1000_decisions():
    offsets, decisions = exact(GRID, [125] * 8, 0.01, 0.08)
    assert bench.fit_transition(offsets, decisions).sigma == pytest.approx(0.08, rel=0.02)
    with pytest.raises(FitError, match="999 decisions, fewer than 1000"):
        bench.fit_transition(offsets[1:], decisions[1:])


def test_latch_fit_needs_256_decisions():
    offsets, decisions = exact(GRID, [32] * 8, 0.01, 0.04)
    fit = bench.fit_transition(offsets, decisions, minimum=bench.MIN_LATCH_DECISIONS)
    assert fit.decisions == 256 and fit.sigma == pytest.approx(0.04, rel=0.05)
    with pytest.raises(FitError, match="255 decisions, fewer than 256"):
        bench.fit_transition(offsets[1:], decisions[1:], minimum=bench.MIN_LATCH_DECISIONS)


def test_each_run_gives_its_fit_enough_decisions():
    latch = len(bench.decision_offsets(0.0, bench.LATCH_COPIES)) * bench.COUNTED_CYCLES
    whole = len(bench.decision_offsets(0.0)) * bench.COUNTED_CYCLES
    assert latch == bench.MIN_LATCH_DECISIONS
    assert whole >= bench.MIN_DECISIONS == 1000


def test_fit_needs_two_offsets_with_both_decisions():
    levels = np.linspace(-0.35, 0.35, 8)
    offsets, decisions = exact(levels, [125] * 8, -0.05, 0.02)
    assert len({level for level in levels if 0 < decisions[offsets == level].mean() < 1}) == 1
    with pytest.raises(FitError, match="only 1 offsets gave both decisions"):
        bench.fit_transition(offsets, decisions)
    offsets, decisions = exact(levels, [125] * 8, -0.05, 0.06)
    assert len({level for level in levels if 0 < decisions[offsets == level].mean() < 1}) == 3
    assert bench.fit_transition(offsets, decisions).offset == pytest.approx(-0.05, abs=0.003)


@pytest.mark.parametrize("offset, fails", [(bench.GRID[-1] - 0.01, False), (bench.GRID[-1] + 0.01, True)])
def test_fit_refuses_a_transition_outside_the_offsets(offset, fails):
    offsets, decisions = exact(GRID, [250] * 8, offset, bench.GRID[-1] / 3)
    if fails:
        with pytest.raises(FitError, match="outside the offsets"):
            bench.fit_transition(offsets, decisions)
    else:
        assert bench.fit_transition(offsets, decisions).offset == pytest.approx(offset, abs=0.005)


@pytest.mark.parametrize("count, fails", [(26, True), (31, False)])
def test_fit_limits_the_error_of_sigma(count, fails):
    """Two informative offsets at one sigma; the rest of the 1000 decisions saturated far away."""
    levels = [-0.5, -0.4, -0.3, -0.02, 0.02, 0.3, 0.4, 0.5]
    offsets, decisions = exact(levels, [300, 200, 200 - count, count, count, 200 - count, 200, 300], 0.0, 0.02)
    if fails:
        with pytest.raises(FitError, match="standard error"):
            bench.fit_transition(offsets, decisions)
    else:
        fit = bench.fit_transition(offsets, decisions)
        assert 0.18 < fit.sigma_error / fit.sigma < bench.MAX_SIGMA_ERROR


def test_fit_refuses_unequal_inputs():
    offsets, decisions = exact(GRID, [125] * 8, 0.0, 0.08)
    with pytest.raises(FitError, match="offsets for"):
        bench.fit_transition(offsets, decisions[1:])
    with pytest.raises(FitError, match="previous decisions"):
        bench.fit_transition(offsets, decisions, decisions[1:])


# TIME STEP

INTERVALS = ((1e-9, 2e-9), (8.5e-9, 9.5e-9))


def paced_times(longest, where):
    """Time points of 40 ps steps inside both intervals and 500 ps steps between them, one step inside the
    first interval `longest` long, at its start or at its end."""
    first, last = (1e-9 + longest, 2e-9) if where == "start" else (1e-9, 2e-9 - longest)
    short = np.arange(first, last - 1e-15, 40e-12).tolist()
    times = [0.0, 0.5e-9, *([1e-9] if where == "start" else []), *short, last, *([2e-9] if where == "end" else [])]
    while times[-1] < 8.5e-9:
        times.append(min(times[-1] + 500e-12, 8.5e-9))
    while times[-1] < 10e-9:
        times.append(times[-1] + 40e-12)
    return times


def write_steps(path, times):
    path.write_text("time v(pace0)\n" + "".join(f"{time:.12e} 10\n" for time in times))
    return path


@pytest.mark.parametrize("where", ["start", "end"])
@pytest.mark.parametrize("longest, fails", [(bench.MAX_STEP, False), (bench.MAX_STEP + 0.1e-12, True)])
def test_a_step_over_the_limit_inside_an_interval_fails(tmp_path, where, longest, fails):
    path = write_steps(tmp_path / "steps.txt", paced_times(longest, where))
    if fails:
        with pytest.raises(BenchError, match="a step of 50.1 ps between 1.000 and 2.000 ns"):
            bench.check_steps(path, INTERVALS)
    else:
        bench.check_steps(path, INTERVALS)


def test_a_long_step_may_end_on_an_interval_but_not_cross_into_it(tmp_path):
    times = paced_times(40e-12, "start")
    bench.check_steps(write_steps(tmp_path / "steps.txt", [0.0, *times[2:]]), INTERVALS)
    with pytest.raises(BenchError, match="a step of 540.0 ps"):
        bench.check_steps(write_steps(tmp_path / "steps.txt", [0.0, 0.5e-9, *times[3:]]), INTERVALS)


@pytest.mark.parametrize("damage, message", [
    (lambda times: times[:-40], "do not cover the interval from 8.500 to 9.500 ns"),
    (lambda times: times[3:], "do not cover the interval from 1.000 to 2.000 ns"),
    (lambda times: times[:30] + [times[29]] + times[30:], "do not rise"),
    (lambda times: times[::-1], "do not rise"),
    (lambda times: times[:1], "do not rise"),
    (lambda times: [], "no data"),
])
def test_a_short_or_garbled_time_list_fails(tmp_path, damage, message):
    path = write_steps(tmp_path / "steps.txt", damage(paced_times(40e-12, "start")))
    with pytest.raises(BenchError, match=message):
        bench.check_steps(path, INTERVALS)


def test_missing_or_unreadable_steps_fail(tmp_path):
    with pytest.raises(BenchError, match="did not write"):
        bench.check_steps(tmp_path / "steps.txt", INTERVALS)
    path = write_steps(tmp_path / "steps.txt", paced_times(40e-12, "start"))
    path.write_text(path.read_text().replace("v(pace0)", "v(pace1)"))
    with pytest.raises(BenchError, match="header names"):
        bench.check_steps(path, INTERVALS)
    path.write_text("time v(pace0)\n1e-9 10\n1.04e-9 ten\n")
    with pytest.raises(BenchError, match="not numbers"):
        bench.check_steps(path, INTERVALS)


@pytest.mark.parametrize("intervals", [((1e-9, 2e-9), (2.05e-9, 3e-9)), ((1e-9, 2e-9), (1.5e-9, 3e-9)),
                                       ((2e-9, 1e-9),)])
def test_pacer_refuses_intervals_that_overlap_or_run_backwards(intervals):
    with pytest.raises(BenchError, match="overlaps or runs backwards"):
        bench.pacer_lines(intervals, 10e-9)


@pytest.mark.parametrize("lead", [0.0, 2e-9])
def test_pacer_holds_the_step_inside_its_intervals_only(tmp_path, lead):
    """A pulse into an RC, as the CLKC edges of the latch decks, and long quiet stretches between them."""
    intervals = bench.paced_intervals(3, lead)
    stop = bench.rise(2) + bench.READ
    lines = ["* pacer", f".option method={bench.METHOD}",
             f"vclk clk 0 pulse(0 1 {bench.RISE:g} {bench.EDGE:g} {bench.EDGE:g} {bench.HIGH:g} {bench.PERIOD:g})",
             "r1 clk a 1k", "c1 a 0 1p", *bench.pacer_lines(intervals, stop), ".control", "set wr_singlescale",
             "set wr_vecnames", f"tran {bench.PRINT_STEP:g} {stop:g} 0 {bench.OUTER_STEP:g}",
             f"wrdata steps.txt {bench.PACE_PROBE}", ".endc", ".end"]
    bench.simulate("\n".join(lines) + "\n", tmp_path)
    bench.check_steps(tmp_path / "steps.txt", intervals)
    time = bench.read_columns(tmp_path / "steps.txt", [bench.PACE_PROBE])["time"]
    inside = np.zeros(time.size - 1, dtype=bool)
    for start, end in intervals:
        inside |= (time[1:] > start) & (time[:-1] < end)
    assert np.diff(time)[inside].mean() > 0.6 * bench.MAX_STEP
    assert np.diff(time)[~inside].max() > 4 * bench.MAX_STEP


def test_charge_waveform_ends_flat():
    """The B-source pwl carries its last segment on, so the waveform closes with a point of no current."""
    windows = ((1e-9, 2e-9), (3e-9, 4e-9))
    times, charges = bench.charge_points(np.random.default_rng(1), 1e-23, windows, bench.LATCH_STEP)
    assert times[-1] == pytest.approx(4e-9 + bench.LATCH_STEP)
    assert charges[-1] == charges[-2] != 0.0
    assert charges[np.flatnonzero(times <= 1e-9)].tolist() == [0.0, 0.0]
    assert np.ptp(charges[np.flatnonzero((times >= 2e-9) & (times <= 3e-9))]) == 0.0


# HAND CHECKS

def held_noise_variance(sigma, resistance, tau, step):
    """Variance of R || C driven by Gaussian currents of rms sigma held for `step`, over the phase in a step."""
    decay = math.exp(-step / tau)
    phase = np.linspace(0, step, 2001)
    share = (1 - np.exp(-phase / tau)) ** 2 + np.exp(-2 * phase / tau) * (1 - decay) ** 2 / (1 - decay ** 2)
    return sigma ** 2 * resistance ** 2 * float(np.mean(share))


def test_charge_source_density_in_a_fast_rc(tmp_path):
    """A current of one-sided density S into R || C gives S R/(4C), less a few % for the 10 ps hold at
    RC = 100 ps. Two-sided would halve it. Sampled at breakpoints, so every value is a solution point."""
    resistance, capacitance, density, count = 10e3, 10e-15, 4e-23, 40
    rng = np.random.default_rng(3)
    lines = ["* charge sources into RC", f".option method={bench.METHOD}", "vtick tick 0 pulse(0 1 0 1p 1p 198p 400p)",
             "rtick tick 0 1k"]
    for index in range(count):
        times, charges = bench.charge_points(rng, density, ((10e-12, 20e-9),), bench.LATCH_STEP)
        lines += [f"r{index} n{index} 0 {resistance:g}", f"c{index} n{index} 0 {capacitance:g}",
                  bench.noise_source(str(index), "0", f"n{index}", times, charges)]
    vectors = [f"v(n{index})" for index in range(count)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p 20n 0 {bench.MAX_STEP:g}",
              f"wrdata rc.txt {' '.join(vectors)}", ".endc", ".end"]
    bench.simulate("\n".join(lines) + "\n", tmp_path)
    columns = bench.read_columns(tmp_path / "rc.txt", vectors)
    time = columns["time"]
    chosen = (time > 1e-9) & (np.abs(time - np.round(time / 200e-12) * 200e-12) < 1e-16)
    assert np.count_nonzero(chosen) > 90
    measured = np.mean([np.var(columns[vector][chosen]) for vector in vectors])
    sigma = math.sqrt(density / (2 * bench.LATCH_STEP))
    hand = held_noise_variance(sigma, resistance, resistance * capacitance, bench.LATCH_STEP)
    assert hand == pytest.approx(density * resistance / (4 * capacitance), rel=0.05)
    assert measured == pytest.approx(hand, rel=0.1)


def test_power_integral_of_a_single_pole():
    pole = 4e8
    frequency = np.logspace(3, 11, 401)
    magnitude = 8.0 / np.sqrt(1 + (frequency / pole) ** 2)
    hand = 64 * pole * (math.atan(1e11 / pole) - math.atan(1e3 / pole))
    assert bench.power_integral(frequency, magnitude) == pytest.approx(hand, rel=2e-3)
    with pytest.raises(BenchError, match="rising"):
        bench.power_integral(frequency[::-1], magnitude[::-1])


def test_ngspice_integrates_an_rc_to_kt_over_c(tmp_path):
    """onoise_total is the rms of 4kTR/(1 + (f/fp)^2) from 1 kHz to 100 GHz, not its square."""
    resistance, capacitance = 1e3, 1e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    deck = "\n".join(["* resistor noise into a capacitor", "vin in 0 dc 0 ac 1", f"r1 in out {resistance:g}",
                      f"c1 out 0 {capacitance:g}", ".control", f"noise v(out) vin {bench.FREQUENCIES}",
                      "setplot noise2", "print onoise_total", ".endc", ".end"]) + "\n"
    total = bench.read_figures(bench.simulate(deck, tmp_path), ["onoise_total"], "rc")["onoise_total"]
    hand = 4 * bench.BOLTZMANN * 300.15 * resistance * pole * (math.atan(1e11 / pole) - math.atan(1e3 / pole))
    assert total ** 2 == pytest.approx(hand, rel=0.01)


def linear_pair(gm, gain, load_f, gamma, extra_share, output):
    """A differential pair of transconductors into R || CL, its input noise 4kT gamma gm from a resistor whose
    conductance a noiseless source cancels. R itself adds 4kT/R, as a diode load would; extra_share adds
    more load noise, relative to the input device's."""
    load = gain / gm
    noise = 1 / (gamma * gm)
    extra = 1 / (extra_share * gamma * gm)
    lines = ["* linear differential pair", "vinp inp 0 dc 0 ac 0.5", "vinn inn 0 dc 0 ac 0.5 180"]
    for side, gate in (("pn", "inp"), ("pp", "inn")):
        lines += [f"g{side} {side} 0 {gate} 0 {gm:g}", f"r{side} {side} 0 {load:g}", f"c{side} {side} 0 {load_f:g}",
                  f"rn{side} {side} 0 {noise:g}", f"gn{side} {side} 0 {side} 0 {-1 / noise:g}",
                  f"rx{side} {side} 0 {extra:g}", f"gx{side} {side} 0 {side} 0 {-1 / extra:g}"]
    lines += [".control", f"ac {bench.FREQUENCIES}", "let differential = v(pp) - v(pn)",
              "meas ac gain find vm(differential) at=1k", "let half_power = gain/sqrt(2)",
              "meas ac f3db when vm(differential)=half_power fall=1", f"noise {output} vinp {bench.FREQUENCIES}",
              "setplot noise2", "print onoise_total", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("output, ratio", [("v(pp,pn)", 1.0), ("v(pp)", 0.5)])
def test_hand_figure_of_a_linear_pair(tmp_path, output, ratio):
    """The hand figure holds the differential .noise of a single-pole pair within 2%; one output alone
    has half the mean square and falls below the row's 0.7."""
    gm, gain, load_f, gamma, extra_share = 1e-3, 8.0, 50e-15, 0.8, 0.9
    kelvin = 300.15
    text = bench.simulate(linear_pair(gm, gain, load_f, gamma, extra_share, output), tmp_path)
    values = bench.read_figures(text, ("gain", "f3db", "onoise_total"), "pair")
    assert values["gain"] == pytest.approx(gain, rel=1e-3)
    input_sid = 4 * bench.BOLTZMANN * kelvin * gamma * gm
    load_sid = 4 * bench.BOLTZMANN * kelvin * gm / gain + extra_share * input_sid
    preamp = bench.Preamp(values["gain"], values["f3db"], values["onoise_total"] ** 2, gm, input_sid, load_sid, 1.0)
    assert bench.hand_ratio(preamp, kelvin) == pytest.approx(ratio, rel=0.02)


# FINGER JOIN

FINGERS = """.subckt comparator VDD VSS INP INN CLKC IBIAS COMPP COMPN
X0 TAIL IBIAS VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X1 VSS IBIAS TAIL VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 PN INP TAIL VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 IBIAS IBIAS VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
C0 TAIL VSS 1f
.ends comparator
"""


def test_tail_fingers_are_joined_with_their_junctions():
    lines = bench.merge_fingers(FINGERS).splitlines()
    tail = next(line for line in lines if line.startswith("X0 "))
    assert tail.startswith("X0 TAIL IBIAS VSS VSS sg13_lv_nmos w=2e-06 ")
    # X1 is listed the other way round, so its drain terms add to X0's source terms
    assert "ad=3.8e-13" in tail and "as=5.3e-13" in tail and "pd=2.76e-06" in tail and "ps=4.06e-06" in tail
    assert "ng=2" in tail and "pre_layout=0" in tail
    assert not any(line.startswith("X1 ") for line in lines)
    assert "X2 PN INP TAIL VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0" in lines
    assert any(line.startswith("X3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1e-06") for line in lines)
    assert "C0 TAIL VSS 1f" in lines


@pytest.mark.parametrize("damage, message", [
    (lambda text: edited(text, "w=1u l=0.5u pre_layout=0\nX1", "w=1u l=0.5u m=2 pre_layout=0\nX1"), "m=2"),
    (lambda text: edited(text, "ad=0.19p pd=1.38u as=0.34p", "ad=abc pd=1.38u as=0.34p"), "not a SPICE number"),
    (lambda text: edited(text, "X1 VSS IBIAS TAIL VSS", "X1 VSS IBIAS TAIL"), "can't read"),
])
def test_finger_join_refuses_what_it_cant_read(damage, message):
    with pytest.raises(BenchError, match=message):
        bench.merge_fingers(damage(FINGERS))


def single_fingers(netlist):
    """The drawn netlist with every device split into fingers of its own, every other one turned round,
    each with the single-finger drain and source the kit's model would give it, as an extraction lists them."""
    out = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or "sg13_lv" not in line:
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=") for word in words[6:])
        count = int(values["ng"])
        width = float(values["w"].rstrip("u")) / count
        for finger in range(count):
            ends = (drain, source) if finger % 2 == 0 else (source, drain)
            out.append(f"{words[0]}_{finger} {ends[0]} {gate} {ends[1]} {bulk} {model} ad={width * 0.19:g}p "
                       f"pd={2 * width + 0.38:g}u as={width * 0.19:g}p ps={2 * width + 0.38:g}u w={width:g}u "
                       f"l={values['l']}")
    return "\n".join(out) + "\n"




def test_joined_tail_leaves_the_preamplifier_as_it_was(tmp_path, design):
    """Gain, bandwidth and noise of the split preamplifier, with and without the bias and tail joined."""
    from conftest import PREAMP_DECK, run_ngspice
    split = single_fingers(comparator.netlist(design.comparator))
    figures = []
    for name, netlist in (("apart", split), ("joined", bench.merge_fingers(split))):
        code, output = run_ngspice(PREAMP_DECK.format(netlist=netlist, ibias="10u", low="1e3", extra=""), tmp_path / name)
        assert code == 0, output[-2000:]
        figures.append(bench.read_figures(output, ["gain", "f3db", "onoise_total", "tail_v"], name))
    apart, joined = figures
    assert sum(line.count("sg13_lv") for line in bench.merge_fingers(split).splitlines()) < split.count("sg13_lv")
    for name in apart:
        assert joined[name] == pytest.approx(apart[name], rel=1e-3), name


def test_every_device_is_joined_without_gates():
    lines = bench.merge_fingers(FINGERS + FINGERS.replace("comparator", "other"), None).splitlines()
    inside = lines[:lines.index(".ends comparator") + 1]
    assert sum("sg13_lv" in line for line in inside) == 3
    assert sum("sg13_lv" in line for line in lines[len(inside):]) == 4
