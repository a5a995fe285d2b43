import importlib
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, edited, run_bench
from ciel_bridge import annotate, bridge, cli, kit
from ciel_bridge.annotate import ExtractionError
from ciel_bridge.bridge import NetworkError

PORTS = ("TOPP TOPN BRP BRN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 "
         "TERMP TERMN VSS")
UNIT_FF = 150.0
CA_FF = {"P": 155.0, "N": 155.0}
CPB_FF = 30.0
CPA_FF = 40.0


def hand_netlist(couplings=True):
    """Ideal bridge of C elements; the P side carries 0.84 fF from A to B and 0.3 fF from DP0 to A."""
    lines = [f".subckt cdac {PORTS}"]
    for side in "PN":
        for bit in range(10):
            top = f"TOP{side}" if bit >= 5 else f"BR{side}"
            units = 2 ** (bit - 5 if bit >= 5 else bit)
            lines.append(f"C{side}{bit} {top} D{side}{bit} {units * UNIT_FF:g}f")
        lines += [
            f"CT{side} BR{side} TERM{side} {UNIT_FF:g}f",
            f"CA{side} BR{side} TOP{side} {CA_FF[side]:g}f",
            f"CPB{side} BR{side} VSS {CPB_FF:g}f",
            f"CPA{side} TOP{side} VSS {CPA_FF:g}f",
        ]
    if couplings:
        lines += ["CFRINGE BRP TOPP 0.84f", "CDIRECT DP0 TOPP 0.3f"]
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


def predictions(module, text):
    circuit = annotate.parse(text)
    network = annotate.network(circuit, kit.mim_capacitance_ff, bridge.cdac_sides())
    return {side.name: module.predicted_alpha(module.reduce_side(network, side)) for side in bridge.cdac_sides()}


@pytest.fixture(scope="module")
def hand_bench(tmp_path_factory):
    return run_bench(hand_netlist(), tmp_path_factory.mktemp("hand"))


def test_prediction_matches_ngspice_on_the_hand_netlist(hand_bench):
    predicted = predictions(bridge, hand_netlist())
    for side in ("p", "n"):
        assert predicted[side] == pytest.approx(hand_bench[f"alpha_{side}"][0], abs=1 / 4096)
    # the P side's fringe (5.4/1024) and direct coupling (2.1/1024) both lower its alpha
    assert predicted["n"] - predicted["p"] > 6 / 1024


def test_hand_figures_of_the_ideal_side(hand_bench):
    # N side: (32 C + Ca + CPB) / (32 Ca)
    expected = (32 * UNIT_FF + CA_FF["N"] + CPB_FF) / (32 * CA_FF["N"])
    # ngspice prints seven digits here
    assert hand_bench["alpha_n"][0] == pytest.approx(expected, abs=5e-6)
    assert predictions(bridge, hand_netlist())["n"] == pytest.approx(expected, abs=1e-9)


def _patched_bridge(tmp_path, old, new):
    """bridge.py with one line changed, imported from a copy of the package under another name."""
    source = (ROOT / "src" / "ciel_bridge" / "bridge.py").read_text()
    assert old in source
    name = f"patched_{tmp_path.name}"
    shutil.copytree(ROOT / "src" / "ciel_bridge", tmp_path / name)
    (tmp_path / name / "bridge.py").write_text(source.replace(old, new))
    sys.path.insert(0, str(tmp_path))
    try:
        return importlib.import_module(f"{name}.bridge")
    finally:
        sys.path.remove(str(tmp_path))


def test_dropping_the_direct_coupling_term_fails(tmp_path, hand_bench):
    # deliberate test bug in a copy: the LSB plates' couplings into node A are left out
    broken = _patched_bridge(tmp_path, "    lsb_correction = 1 + node_b * lsb_a / (ca * lsb_b)\n",
                             "    lsb_correction = 1\n")
    predicted = predictions(broken, hand_netlist())
    assert abs(predicted["p"] - hand_bench["alpha_p"][0]) > 1 / 4096
    assert predicted["n"] == pytest.approx(hand_bench["alpha_n"][0], abs=1 / 4096)


def test_dropping_cpb_from_the_gain_relation_fails(tmp_path, hand_bench):
    # deliberate test bug in a copy, as tests/faults/cdac_drop_cpb.patch plants it in the project
    broken = _patched_bridge(tmp_path, "    return (lsb_array_ff + ca_ff + cpb_ff) / (2 ** lsb_bits * ca_ff)\n",
                             "    return (lsb_array_ff + ca_ff) / (2 ** lsb_bits * ca_ff)\n")
    predicted = predictions(broken, hand_netlist())
    for side in ("p", "n"):
        assert abs(predicted[side] - hand_bench[f"alpha_{side}"][0]) > 1 / 1024


def test_reduced_figures_of_the_hand_netlist():
    circuit = annotate.parse(hand_netlist())
    network = annotate.network(circuit, kit.mim_capacitance_ff, bridge.cdac_sides())
    p, n = (bridge.reduce_side(network, side) for side in bridge.cdac_sides())
    assert p.ca_ff == pytest.approx(CA_FF["P"] + 0.84)
    assert n.ca_ff == pytest.approx(CA_FF["N"])
    assert p.lsb_array_ff == pytest.approx(32 * UNIT_FF)
    assert p.cpb_ff == pytest.approx(CPB_FF)
    assert p.cpa_ff == pytest.approx(CPA_FF + 0.3)
    assert p.lsb_to_a == pytest.approx((0.3, 0, 0, 0, 0))
    assert p.unit_ff == pytest.approx(UNIT_FF)


def test_next_ca_of_an_ideal_side_is_the_gain_relation():
    circuit = annotate.parse(hand_netlist(couplings=False))
    network = annotate.network(circuit, kit.mim_capacitance_ff, bridge.cdac_sides())
    for side in bridge.cdac_sides():
        reduced = bridge.reduce_side(network, side)
        assert bridge.next_ca_ff(reduced) == pytest.approx((32 * UNIT_FF + CPB_FF) / 31)
        resized = bridge.predicted_alpha(reduced, ca_ff=bridge.next_ca_ff(reduced))
        assert resized == pytest.approx(1.0, abs=1e-12)


def test_next_ca_with_couplings_gives_alpha_one():
    network = annotate.network(annotate.parse(hand_netlist()), kit.mim_capacitance_ff, bridge.cdac_sides())
    reduced = bridge.reduce_side(network, bridge.cdac_sides()[0])
    assert bridge.predicted_alpha(reduced, ca_ff=bridge.next_ca_ff(reduced)) == pytest.approx(1.0, abs=1e-12)
    # the direct coupling raises the LSB weights, so it asks for a smaller Ca than the ideal relation
    assert bridge.next_ca_ff(reduced) < (32 * UNIT_FF + CPB_FF) / 31 - 0.2


# READER

def test_mim_devices_use_the_given_fit():
    text = ".subckt cdac A B\nX1 A B cap_cmim w=10u l=10u m=2\nC1 A B 1.5f\n.ends\n"
    network = annotate.network(annotate.parse(text), lambda w, l: 100.0 * w * l / 100, ())
    assert network.between("A", "B") == pytest.approx(201.5)
    assert network.mim_between("A", "B") == pytest.approx(200.0)


@pytest.mark.parametrize("text,message", [
    (".subckt cdac A B\nQ1 A B VSS npn\n.ends\n", "can't use 'Q1 A B VSS npn'"),
    (".subckt cdac A B\nC1 A B 1..5f\n.ends\n", "is not a SPICE number"),
    (".subckt cdac A B\nC1 A 1.5f\n.ends\n", "needs two nets and a value"),
    (".subckt cdac A B\nX1 A B cap_rfcmim w=10u l=10u\n.ends\n", "does not know subcircuit 'cap_rfcmim'"),
    (".subckt cdac A B\nX1 A B cap_cmim w=10u\n.ends\n", "cap_cmim needs two nets, w and l"),
    (".subckt cdac A B\nC1 A B 1f\n", "has no .ends"),
    ("C1 A B 1f\n", "lies outside every .subckt"),
    ("* nothing\n", "no .subckt found"),
], ids=["unknown element", "garbled value", "short capacitor", "unknown subcircuit", "MIM without l",
        "no ends", "outside subckt", "empty"])
def test_unreadable_lines_fail(text, message):
    with pytest.raises(ExtractionError, match=message):
        annotate.parse(text)


def test_missing_node_b_fails():
    text = hand_netlist().replace("BRP", "BRX")
    network = annotate.network(annotate.parse(text), kit.mim_capacitance_ff, bridge.cdac_sides())
    with pytest.raises(NetworkError, match="net BRP is not in the network"):
        bridge.reduce_side(network, bridge.cdac_sides()[0])


def test_reset_switch_on_node_b_is_refused_until_its_term_is_read():
    text = hand_netlist().replace(".ends cdac", "XM1 BRP VSS REFN VSS sg13_lv_nmos w=2u l=0.13u\n.ends cdac")
    with pytest.raises(NetworkError, match="junction term is not read yet"):
        annotate.network(annotate.parse(text), kit.mim_capacitance_ff, bridge.cdac_sides())


def test_cli_fails_on_a_missing_netlist(tmp_path, capsys):
    assert cli.main(["annotate", str(tmp_path / "absent.spice")]) == 2
    assert "absent.spice" in capsys.readouterr().err


def test_fixed_point_fails_without_a_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert cli.main(["fixed-point"]) == 2
    assert "no extracted netlist" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert cli.main(["fixed-point"]) == 2
    assert "absent.spice" in capsys.readouterr().err


def test_fixed_point_command_fails_in_a_shell_without_a_netlist(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src"), "HOME": str(tmp_path)}
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "ciel_bridge.cli", "fixed-point"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ca_steps" not in result.stdout


# SUMMARY FOR SIZING

def test_summary_round_trip_keeps_the_network(tmp_path):
    text = edited(hand_netlist(), "CAP BRP TOPP 155f", "XCAP BRP TOPP cap_cmim w=10u l=10.3u")
    circuit = annotate.parse(text)
    path = tmp_path / "summary.toml"
    path.write_text(annotate.summary_text(circuit, bridge.cdac_sides(), "hand.spice"))
    again = annotate.read_summary(path)
    sides = bridge.cdac_sides()
    first = annotate.network(circuit, kit.mim_capacitance_ff, sides)
    second = annotate.network(again, kit.mim_capacitance_ff, sides)
    for side in sides:
        assert bridge.predicted_alpha(bridge.reduce_side(second, side)) == pytest.approx(
            bridge.predicted_alpha(bridge.reduce_side(first, side)), abs=1e-9)


@pytest.mark.parametrize("text,message", [
    ('cell = "cdac"\n[[mim]]\nplus = "BRP"\nminus = "DP0"\nw_um = 10.0\n', "an entry lacks or garbles"),
    ('cell = "cdac"\n[[mim]]\nplus = "BRP"\nminus = "DP0"\nw_um = 10.0\nl_um = "long"\ncount = 1\n',
     "an entry lacks or garbles"),
    ('cell = "cdac"\n[[wire]]\nfirst = "BRP"\nsecond = "VSS"\nff = 26.8\n', "no MIM device touches"),
    ('cell = "cdac"\n[[mim]\n', "summary.toml"),
], ids=["missing length", "garbled length", "no MIM", "garbled file"])
def test_bad_summary_is_refused(tmp_path, text, message):
    path = tmp_path / "summary.toml"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        annotate.read_summary(path)
