import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, edited, run_ngspice
from ciel_bridge import cli, frontend, spice
from ciel_bridge.characterise import load
from ciel_bridge.design import load as load_design
from ciel_bridge.design import read_toml
from ciel_bridge.netlist import cdac_netlist
from ciel_bridge.size import frontend as sizing
from ciel_bridge.size.spec import SpecError, read

SPEC = ROOT / "specs" / "sar10.toml"
DESIGN = ROOT / "design" / "sar10.toml"


@pytest.fixture(scope="module")
def spec():
    return read(SPEC, ROOT)


@pytest.fixture(scope="module")
def tables():
    return load(ROOT / "build" / "kit")


@pytest.fixture(scope="module")
def target(spec):
    return sizing.read_target(spec, read_toml(SPEC), read_toml(spec.limits_path))


@pytest.fixture(scope="module")
def sized():
    return load_design(DESIGN)


def corner_of(spec, name):
    return next(corner for corner in spec.corners if corner.name == name)


# BISECTION

@pytest.mark.parametrize("first_passing", [0, 1, 3, 6, 7])
def test_least_finds_the_first_passing_candidate(first_passing):
    candidates = list(range(8))
    found, results = sizing.least(candidates, lambda value: (value >= first_passing, value))
    assert found == first_passing
    assert all(results[value] == value for value in results)


def test_least_finds_nothing_when_the_last_fails():
    found, results = sizing.least([1, 2, 3], lambda value: (False, value))
    assert found is None and 3 in results


# RUN OUTPUT

def test_case_lines_are_read():
    cases = sizing._cases("noise\ncase 0.18 0.76 0.6524 0.619\ncase 1.02 0.3 0.3 0.9\n", ("old", "new", "p", "n"))
    assert cases[0] == {"old": 0.18, "new": 0.76, "p": 0.6524, "n": 0.619} and len(cases) == 2


@pytest.mark.parametrize("output", ["", "no cases here\n", "case 0.18 0.76 0.65\n", "case 0.18 0.76 nan? 0.6\n"])
def test_missing_or_garbled_case_lines_fail(output):
    with pytest.raises(spice.SpiceError):
        sizing._cases(output, ("old", "new", "p", "n"))


@pytest.mark.parametrize("case, expected", [
    ({"new": 0.7, "top_p": 0.5, "top_n": 0.5}, 0.2),       # P side behind
    ({"new": 0.7, "top_p": 0.69, "top_n": 0.76}, 0.26),    # N side behind
])
def test_precharge_gap_is_the_worse_side_in_either_order(case, expected):
    assert sizing.precharge_gap(case) == pytest.approx(expected)


def test_tracking_error_is_differential():
    # P 1 mV low and N 1 mV high add up to 2 mV of differential error
    case = {"new": 0.8, "top_p": 0.799, "top_n": 0.401}
    assert sizing.track_error_lsb(case, 1.5625e-3) == pytest.approx(2e-3 / 1.5625e-3)


# GATE DRIVE

def test_boost_ratio_by_hand():
    # 100 fF at 1.32 V, 10 fF to ground at 0.18 V in, 20 fF in all: (132 - 1.8)/120/1.32
    assert sizing.boost_ratio(100e-15, 10e-15, 10e-15, 1.32, 0.18) == pytest.approx(0.82197, rel=1e-4)


def test_design_ratio_is_the_same_formula(sized):
    bootstrap = sized.bootstrap
    cb = bootstrap.cb_ff(bootstrap.sizing["cb_density_scale"]) * 1e-15
    expected = sizing.boost_ratio(cb, bootstrap.sizing["gate_ground_ff"] * 1e-15,
                                  bootstrap.sizing["gate_input_ff"] * 1e-15, bootstrap.sizing["boost_vdd"],
                                  bootstrap.sizing["boost_input_v"])
    assert frontend.boost_ratio(bootstrap) == pytest.approx(expected)
    assert expected <= bootstrap.sizing["boost_ratio_max"] + 5e-4


def test_cb_is_the_largest_square_within_the_limit(tables, spec, target, sized):
    mim = tables.mim(target.boost_corner)
    vdd = corner_of(spec, target.boost_corner).vdd
    to_ground, to_input = 12e-15, 7e-15
    side, cb = sizing.largest_cb(mim, to_ground, to_input, vdd, 0.18, 0.84)
    assert sizing.boost_ratio(cb, to_ground, to_input, vdd, 0.18) <= 0.84
    larger = mim.capacitance_ff(side + 0.005, side + 0.005) * 1e-15
    assert sizing.boost_ratio(larger, to_ground, to_input, vdd, 0.18) > 0.84


def test_gate_drive_formula_agrees_with_a_transient_at_ss_cold(tmp_path, tables, spec, target, sized):
    """Vgs after the boost at a 1.0 V input at ss_cold, from the node fitted at ff_cold, against ngspice."""
    boost = corner_of(spec, target.boost_corner)
    cb_boost = tables.mim(boost.name).capacitance_ff(sized.bootstrap.cb_w_um, sized.bootstrap.cb_l_um) * 1e-15
    to_ground, whole, _ = sizing.fit_gate_node(sized.bootstrap, boost, spec, target, cb_boost, tmp_path / "fit")
    corner = corner_of(spec, "ss_cold")
    cb = tables.mim("ss_cold").capacitance_ff(sized.bootstrap.cb_w_um, sized.bootstrap.cb_l_um) * 1e-15
    formula = sizing.boost_ratio(cb, to_ground, whole - to_ground, corner.vdd, 1.0) * corner.vdd

    deck = "\n".join([
        "* gate drive of the sized sampler at ss_cold, 1.0 V in",
        ".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".temp -40",
        frontend.bootstrap_netlist(sized.bootstrap),
        "vdd VDD 0 1.08", "vin VIN 0 1.0",
        "vs SAMPLE 0 PWL(0 0 1n 0 1.1n 1.08)", "vb BOOST 0 PWL(0 0 9n 0 9.1n 1.08)",
        "ca VA 0 4.5p", "x1 VDD 0 VIN VA SAMPLE BOOST bootstrap",
        ".ic v(VA)=1.0",
        ".control", "tran 10p 26n", "meas tran vgs find v(x1.G) at=25n", ".endc", ".end",
    ])
    _, output = run_ngspice(deck, tmp_path / "gate")
    found = re.search(r"^vgs\s*=\s*(\S+)", output, re.MULTILINE)
    assert found, output[-2000:]
    measured = float(found.group(1)) - 1.0
    assert measured == pytest.approx(formula, rel=0.05)


# DRIVERS

def test_driver_sizing_agrees_with_one_transient_at_ss_cold(tmp_path, spec, target, sized):
    """The trials of bits 8 and 7, the earlier one rejected, each in a deck of its own, against the sizing at ss_cold."""
    recorded = read_toml(DESIGN)["drivers"]["sizing"]["error_lsb_ss_cold"]
    wiring = "\n".join(f"cw{net}{bit} {net}{bit} VSS {target.driver_gate_wiring_f:g}"
                       for bit in frontend.BITS for net in ("DB", "DD"))
    drivers = frontend.drivers_netlist(sized.drivers).replace(".ends drivers", wiring + "\n.ends drivers")
    decks = {}
    for before, after in ((512, 256), (256, 128)):
        sources = []
        for bit in frontend.BITS:
            before_level = "1.08" if before >> bit & 1 else "0"
            after_level = "1.08" if after >> bit & 1 else "0"
            sources.append(f"vd{bit} D{bit} 0 PWL(0 {before_level} 2n {before_level} 2.1n {after_level})")
        ports = " ".join(f"D{bit}" for bit in frontend.BITS)
        plates = " ".join(f"DP{bit}" for bit in frontend.BITS) + " " + " ".join(f"DN{bit}" for bit in frontend.BITS)
        deck = "\n".join([
            f"* trial step {before} to {after} at ss_cold",
            ".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".temp -40",
            drivers, cdac_netlist(sized),
            "vdd VDD 0 1.08", "vrp VREFP 0 1.0", "vrn VREFN 0 0.2", "vcm VCM 0 0.6", "vs SAMPLE 0 0",
            *sources,
            f"xd VDD 0 VREFP VREFN SAMPLE {ports} {plates} BRP BRN drivers",
            f"xa TOPP TOPN BRP BRN {plates} VCM VCM 0 cdac",
            ".ic v(TOPP)=0.6 v(TOPN)=0.6 v(BRP)=0.2 v(BRN)=1.0",
            ".control", "tran 10p 30n", "let vd = v(TOPP) - v(TOPN)",
            "meas tran early find vd at=6n", "meas tran late find vd at=29n", ".endc", ".end",
        ])
        decks[after] = deck

    # the two decks run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = list(pool.map(lambda after: run_ngspice(decks[after], tmp_path / f"step{after}")[1], decks))
    errors = []
    for output in outputs:
        values = {key: float(value) for key, value in re.findall(r"^(early|late)\s*=\s*(\S+)", output, re.MULTILINE)}
        assert set(values) == {"early", "late"}, output[-2000:]
        errors.append(abs(values["early"] - values["late"]) / spec.lsb_v)
    assert max(errors) == pytest.approx(recorded, rel=0.3, abs=0.01)


def test_resets_meet_their_time_constant(tables, spec, target, sized):
    found, capacitance, time_constant = sizing.size_resets(tables, spec, target, sized)
    for role, (fingers, resistance) in found.items():
        assert resistance * capacitance <= time_constant
        assert sized.drivers.devices[role].fingers == fingers


# TARGET

@pytest.mark.parametrize("old, new, message", [
    ("[frontend]", "[frontend_gone]", "missing table [frontend]"),
    ("boost_ratio_max = 0.84", "boost_ratio_max = 1.2", "is no limit"),
    ("switch_fingers = [4, 6, 8", "switch_fingers = [6, 4, 8", "must rise"),
    ("tg_fingers = [4, 6", "tg_fingers = [4.5, 6", "whole numbers"),
    ('driver_corners = ["ss_cold", "ss_hot"]', 'driver_corners = ["nocorner"]', "not one of the corners"),
])
def test_bad_target_is_refused(tmp_path, spec, old, new, message):
    path = tmp_path / "sar10.toml"
    path.write_text(edited(SPEC.read_text(), old, new))
    with pytest.raises(SpecError, match=re.escape(message)):
        sizing.read_target(spec, read_toml(path), read_toml(spec.limits_path))


# DESIGN FILE

def design_without(text, section, key):
    return re.sub(rf"(\[{re.escape(section)}\]\n(?:\w+ = .*\n)*?){key} = .*\n", r"\1", text, count=1)


def larger_cb(text):
    side = float(re.search(r"\[bootstrap\.cb\]\nw_um = (\S+)", text).group(1))
    return edited(text, f"[bootstrap.cb]\nw_um = {side:.3f}\nl_um = {side:.3f}",
                  f"[bootstrap.cb]\nw_um = {side + 10:.3f}\nl_um = {side + 10:.3f}")


@pytest.mark.parametrize("change, message", [
    (larger_cb, "boosts the switch"),
    (lambda text: design_without(text, "bootstrap.devices.switch", "w_um"), "missing key 'w_um'"),
    (lambda text: design_without(text, "drivers.devices.down9", "fingers"), "missing key 'fingers'"),
    (lambda text: design_without(text, "bootstrap.sizing", "gate_ground_ff"), "missing key 'gate_ground_ff'"),
])
def test_bad_front_end_writes_nothing(tmp_path, capsys, change, message):
    path = tmp_path / "bad.toml"
    path.write_text(change(DESIGN.read_text()))
    build = tmp_path / "build"
    assert cli.main(["draw", "--design", str(path), "--build", str(build)]) == 2
    assert message in capsys.readouterr().err
    assert not build.exists()


def test_just_inside_the_boost_limit_is_accepted(sized):
    """The largest Cb on the grid within 0.84 VDD passes, and one grid step more is refused."""
    import tomllib
    table = tomllib.loads(DESIGN.read_text())["bootstrap"]

    def with_side(side):
        return dict(table, cb={"w_um": round(side, 3), "l_um": round(side, 3)})

    side = sized.bootstrap.cb_w_um
    while frontend.boost_ratio(frontend.parse_bootstrap(with_side(side + 0.005))) <= 0.84:
        side += 0.005
    frontend.parse_bootstrap(with_side(side))
    with pytest.raises(frontend.FrontendError, match="boosts the switch"):
        frontend.parse_bootstrap(with_side(side + 0.3))


def test_a_reset_that_cannot_settle_is_an_error(tables, spec, target, sized):
    hopeless = dataclasses.replace(target, precharge_s=target.ttrack_s - 1e-12)
    with pytest.raises(SpecError, match="no nmos reset of up to 64 fingers"):
        sizing.size_resets(tables, spec, hopeless, sized)
