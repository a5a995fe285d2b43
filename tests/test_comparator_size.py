import dataclasses
import math
import re

import numpy as np
import pytest

from conftest import PREAMP_DECK, ROOT, edited, run_ngspice
from ciel_bridge import comparator
from ciel_bridge.characterise import KitError, MosTable, load
from ciel_bridge.design import read_toml
from ciel_bridge.size import comparator as sizing
from ciel_bridge.size.spec import SpecError, read

SPEC = ROOT / "specs" / "sar10.toml"


@pytest.fixture(scope="module")
def spec():
    return read(SPEC, ROOT)


@pytest.fixture(scope="module")
def tables():
    return load(ROOT / "build" / "kit")


@pytest.fixture(scope="module")
def target(spec):
    return sizing.read_target(spec, read_toml(SPEC))


@pytest.fixture(scope="module")
def narrow(target):
    """A small search around the committed design, so that a test sizes in seconds."""
    return dataclasses.replace(
        target, input_lengths_um=(0.5,), input_densities=(2e-6, 3e-6), tail_lengths_um=(0.5,),
        tail_densities=(1e-6,), load_lengths_um=(0.25,), load_densities=(6e-6,),
        cross_ratios=(0.8, 0.85, 0.9), side_currents_a=tuple(np.arange(40, 161, 10) * 1e-6))


def quiet(line):
    pass


@pytest.fixture(scope="module")
def sized_narrow(tables, spec, narrow):
    return sizing.size_preamp(tables, spec.corners, narrow, quiet)


# WORST CORNER
@pytest.mark.parametrize("values,expected", [
    ({"ss_hot": 0.21, "tt": 0.12}, "ss_hot"),
    ({"tt": 0.12, "ss_hot": 0.21}, "ss_hot"),
    ({"ss_hot": 0.12, "tt": 0.21}, "tt"),
    ({"tt": 0.21, "ss_hot": 0.12}, "tt"),
])
def test_worst_noise_is_the_highest_in_either_order(values, expected):
    assert sizing.worst(values) == (expected, values[expected])


@pytest.mark.parametrize("values,expected", [
    ({"ss_hot": 7.9, "ss_cold": 10.8}, "ss_hot"),
    ({"ss_cold": 10.8, "ss_hot": 7.9}, "ss_hot"),
])
def test_worst_gain_is_the_lowest_in_either_order(values, expected):
    assert sizing.worst(values, highest=False) == (expected, values[expected])


def test_worst_of_nothing_fails():
    with pytest.raises(SpecError, match="no corner"):
        sizing.worst({})


def figures(noise, gain=10.0, time_constant=0.3e-9):
    return {"noise_lsb": np.float64(noise), "gain": np.float64(gain), "time_constant_s": np.float64(time_constant)}


POINT = {"solved": True, "tail_margin_v": 0.1, "pair_margin_v": 0.1}


@pytest.mark.parametrize("first,second", [(0.21, 0.23), (0.23, 0.21)])
def test_one_noisy_corner_fails_the_preamplifier_in_either_order(target, first, second):
    results = {"tt": figures(first), "ss_hot": figures(second), "ss_cold": figures(0.1)}
    points = dict.fromkeys(results, POINT)
    assert not sizing.passes(results, points, target)
    quiet_results = {"tt": figures(min(first, second)), "ss_hot": figures(0.2), "ss_cold": figures(0.1)}
    assert sizing.passes(quiet_results, points, target)


@pytest.mark.parametrize("figure,passing,failing", [
    ("gain", 8.0, 7.99),
    ("noise_lsb", 0.22, 0.2201),
])
def test_each_figure_just_past_its_target_fails(target, figure, passing, failing):
    for value, expected in ((passing, True), (failing, False)):
        result = figures(0.1)
        result[figure] = np.float64(value)
        results = {"ss_hot": result, "ss_cold": figures(0.1)}
        assert bool(sizing.passes(results, dict.fromkeys(results, POINT), target)) is expected


def test_time_constant_is_held_at_its_corner(target):
    slow = {"ss_hot": figures(0.1, time_constant=0.45e-9), "ss_cold": figures(0.1, time_constant=0.401e-9)}
    assert not sizing.passes(slow, dict.fromkeys(slow, POINT), target)
    hot_only = {"ss_hot": figures(0.1, time_constant=0.45e-9), "ss_cold": figures(0.1, time_constant=0.4e-9)}
    assert sizing.passes(hot_only, dict.fromkeys(hot_only, POINT), target)


@pytest.mark.parametrize("margin,passing,failing", [
    ("tail_margin_v", 0.05, 0.0499),
    ("pair_margin_v", 0.05, 0.0499),
])
def test_headroom_just_past_its_target_fails(target, margin, passing, failing):
    for value, expected in ((passing, True), (failing, False)):
        point = dict(POINT, **{margin: value})
        results = {"ss_cold": figures(0.1)}
        assert bool(sizing.passes(results, {"ss_cold": point}, target)) is expected


# SEARCH
def test_noise_target_just_past_the_sized_figure_takes_a_larger_pair(tables, spec, narrow, sized_narrow):
    noise = max(float(result["noise_lsb"]) for _, result in sized_narrow.corners.values())
    tighter = dataclasses.replace(narrow, noise_lsb=noise * (1 - 1e-3) * (1 + sizing.ROUNDING_MARGIN) ** -1)
    second = sizing.size_preamp(tables, spec.corners, tighter, quiet)
    assert second.preamp.input_fingers > sized_narrow.preamp.input_fingers
    assert max(float(result["noise_lsb"]) for _, result in second.corners.values()) <= tighter.noise_lsb


def test_sized_preamplifier_meets_its_target(narrow, sized_narrow):
    for name, (point, result) in sized_narrow.corners.items():
        assert result["gain"] >= narrow.gain, name
        assert result["noise_lsb"] <= narrow.noise_lsb, name
        assert point["tail_margin_v"] >= narrow.tail_margin_v, name
    assert sized_narrow.preamp.cross_fingers <= narrow.cross_ratio_max * sized_narrow.preamp.load_fingers


def test_unreachable_noise_is_an_error(tables, spec, narrow):
    with pytest.raises(SpecError, match="no preamplifier"):
        sizing.size_preamp(tables, spec.corners, dataclasses.replace(narrow, noise_lsb=0.01), quiet)


def test_design_section_reads_back(narrow, sized_narrow):
    import tomllib
    data = tomllib.loads(sizing.section(sized_narrow, narrow))
    parsed = comparator.parse(data["comparator"])
    assert parsed.devices["input"].fingers == sized_narrow.preamp.input_fingers
    assert parsed.devices["latch_input"] == narrow.latch["latch_input"]
    assert "at ss_hot, the worst corner" in data["comparator"]["sizing"]["noise_reason"]


# TABLES
def test_missing_tables_are_an_error(tmp_path, spec, target):
    with pytest.raises(KitError, match="holds no kit tables"):
        sizing.size_preamp(load(tmp_path / "absent"), spec.corners, target, quiet)


def test_table_with_a_value_that_is_not_a_number_is_refused(tables):
    good = tables.mos("nmos", "tt")
    data = good.data.copy()
    data[1, 10, 5, 0, 2] = np.nan
    with pytest.raises(KitError, match="gm holds values that are not numbers"):
        MosTable("nmos", "tt", data)


def test_table_that_cant_carry_the_bias_is_an_error(tables, spec, target):
    corner = spec.corners[0]
    preamp = sizing._rounded(sizing._fingers(90e-6, 0.5, 2e-6, 0.5, 1e-6, 0.25, 6e-6, 0.8, target))
    with pytest.raises(KitError, match="the bias diode carries"):
        sizing.operating_point(tables, corner, preamp, dataclasses.replace(target, ibias_a=1.0))


def test_truncated_table_is_refused(tables):
    with pytest.raises(KitError, match="shape"):
        MosTable("pmos", "tt", tables.mos("pmos", "tt").data[:, :-1])


# TARGET
BAD_TARGETS = [
    ("no section", lambda t: t.split("[comparator]")[0], "missing table [comparator]"),
    ("noise over budget", lambda t: edited(t, "preamp_noise_lsb = 0.22", "preamp_noise_lsb = 0.3"),
     "leaves nothing"),
    ("cross ratio", lambda t: edited(t, "cross_ratio_max = 0.9", "cross_ratio_max = 1.0"), "latch the preamplifier"),
    ("latch role", lambda t: edited(t, "reset = [1.0, 0.13, 1]\n", ""), "missing key 'reset'"),
    ("fingers", lambda t: edited(t, "nor_n = [2.0, 0.13, 2]", "nor_n = [2.0, 0.13, 2.5]"), "not a whole number"),
    ("corner", lambda t: edited(t, 'time_constant_corner = "ss_cold"', 'time_constant_corner = "sf"'),
     "'sf' is not one of the corners"),
    ("garbled", lambda t: edited(t, "gain_min = 8.0", 'gain_min = "eight"'), "is not a positive number"),
]


@pytest.mark.parametrize("name,change,message", BAD_TARGETS, ids=[case[0] for case in BAD_TARGETS])
def test_bad_target_is_refused(spec, name, change, message):
    import tomllib
    data = tomllib.loads(change(SPEC.read_text()))
    with pytest.raises(SpecError, match=re.escape(message)):
        sizing.read_target(spec, data)


# AGAINST NGSPICE


def test_sizing_model_agrees_with_ngspice_at_ss_hot(tmp_path, design, tables, spec, target):
    """Gain, time constant, noise, bias and tail headroom of the committed preamplifier, tables against one
    ngspice run.

    The noise is integrated from 1 MHz, which leaves out the flicker noise that the tables' model has no term for.
    """
    corner = next(corner for corner in spec.corners if corner.name == "ss_hot")
    devices = design.comparator.devices
    preamp = sizing.Preamp(
        devices["input"].l_um, devices["input"].fingers, devices["tail"].l_um, devices["tail"].fingers,
        devices["bias"].fingers, devices["load"].l_um, devices["load"].fingers, devices["cross"].fingers)
    point = sizing.operating_point(tables, corner, preamp, target)
    model = sizing.figures(point, preamp, dataclasses.replace(target, wiring_f=0.0))

    deck = PREAMP_DECK.format(netlist=comparator.netlist(design.comparator), ibias=f"{target.ibias_a:g}",
                              low="1e6", extra="let tail_vdss = @n.xdut.xmt.nsg13_lv_nmos[vdss]\nprint tail_vdss")
    code, output = run_ngspice(deck, tmp_path / "preamp")
    assert code == 0, output[-2000:]

    def value(name):
        found = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.M)
        assert found, name
        return float(found.group(1))

    gain = value("gain")
    time_constant = 1 / (2 * math.pi * value("f3db"))
    noise_lsb = value("onoise_total") / gain / target.lsb_v
    assert float(model["gain"]) == pytest.approx(gain, rel=0.03)
    assert float(model["time_constant_s"]) == pytest.approx(time_constant, rel=0.10)
    assert float(model["noise_lsb"]) == pytest.approx(noise_lsb, rel=0.10)
    assert float(point["tail_v"]) == pytest.approx(value("tail_v"), abs=0.005)
    assert float(point["output_v"]) == pytest.approx(value("output_v"), abs=0.01)
    assert float(point["tail_margin_v"]) == pytest.approx(value("tail_v") - value("tail_vdss"), abs=0.005)
