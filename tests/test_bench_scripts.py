import os
import subprocess
import sys

import pytest

from conftest import ROOT
from ciel_bridge import annotate, bridge, cli
from ciel_bridge.characterise import load
from ciel_bridge.design import load as load_design
from ciel_bridge.netlist import cdac_netlist

POST = ROOT / "benches" / "cdac_alpha.py"


@pytest.fixture(scope="module")
def tables():
    return load(ROOT / "build" / "kit")


def run_post(folder, corner="tt"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True)


def bench_folder(tmp_path, design, alpha_p, alpha_n):
    (tmp_path / "cells.spice").write_text("* cells\n" + cdac_netlist(design))
    (tmp_path / "run.log").write_text(f"weight_p9 = 0.25\nalpha_p = {alpha_p:.10e}\nalpha_n = {alpha_n:.10e}\n")
    return tmp_path


def test_post_prints_the_prediction_error_of_each_side(tmp_path, design, tables):
    circuit = annotate.parse(cdac_netlist(design))
    network = annotate.network(circuit, tables.mim("ss_cold").capacitance_ff, bridge.cdac_sides())
    predicted = [bridge.predicted_alpha(bridge.reduce_side(network, side)) for side in bridge.cdac_sides()]
    # unequal errors in both orders: P off by 3e-4, N by 1e-5, then the other way round
    for offsets in ((3e-4, -1e-5), (1e-5, -3e-4)):
        folder = bench_folder(tmp_path, design, predicted[0] + offsets[0], predicted[1] + offsets[1])
        result = run_post(folder, "ss_cold")
        assert result.returncode == 0, result.stderr
        errors = [float(line.split("=")[1]) for line in result.stdout.splitlines()
                  if line.startswith("alpha_model_error")]
        assert errors == pytest.approx([abs(offsets[0]), abs(offsets[1])], abs=2e-8)


def test_post_on_the_schematic_agrees_with_the_ideal_relation(tmp_path, design, tables):
    """On the schematic the prediction is (32 C + Ca)/(32 Ca) with the fitted MIM."""
    mim = tables.mim("tt")
    c = mim.capacitance_ff(design.unit.w_um, design.unit.l_um)
    ca = mim.capacitance_ff(design.ca["p"].w_um, design.ca["p"].l_um)
    hand = (32 * c + ca) / (32 * ca)
    folder = bench_folder(tmp_path, design, hand, hand)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert f"alpha_predicted_p = {hand:.8f}" in result.stdout


@pytest.mark.parametrize("damage", ["no log", "no alpha", "garbled cells", "no cells", "unknown corner"])
def test_post_fails_on_missing_or_garbled_input(tmp_path, design, damage):
    folder = bench_folder(tmp_path, design, 1.0, 1.0)
    corner = "tt"
    if damage == "no log":
        (folder / "run.log").unlink()
    elif damage == "no alpha":
        (folder / "run.log").write_text("weight_p9 = 0.25\nalpha_p = 1.0\n")
    elif damage == "garbled cells":
        (folder / "cells.spice").write_text(cdac_netlist(design).replace("cap_cmim", "cap_cmim_garbled", 1))
    elif damage == "no cells":
        (folder / "cells.spice").unlink()
    else:
        corner = "nocorner"
    result = run_post(folder, corner)
    assert result.returncode != 0
    assert "alpha_model_error" not in result.stdout


# FIXED POINT

def _with_ca(design_path, length, out):
    text = design_path.read_text()
    old = f"l_um = {load_design(design_path).ca['p'].l_um:.3f}"
    assert text.count(old) == 2
    out.write_text(text.replace(old, f"l_um = {length:.3f}"))
    return out


def _steps(capsys, netlist, design_path):
    assert cli.main(["fixed-point", str(netlist), "--design", str(design_path)]) == 0
    return [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
            if line.startswith("ca_steps")]


def test_fixed_point_steps_against_a_hand_figure(tmp_path, capsys, design, tables):
    """On the schematic, alpha = 1 needs Ca = 32 C / 31, so the steps follow from the model card."""
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(cdac_netlist(design))
    w = design.unit.w_um
    c = 1.5 * w * w + 0.04 * 4 * w
    wanted = (32 * c / 31 - 0.08 * w) / (1.5 * w + 0.08)
    for offset in (0.005, -0.0055, 0.02):
        length = round((wanted + offset) / 0.005) * 0.005
        path = _with_ca(ROOT / "design" / "sar10.toml", length, tmp_path / "design.toml")
        steps = _steps(capsys, netlist, path)
        assert steps == pytest.approx([abs(length - wanted) / 0.005] * 2, abs=2e-3)


def test_fixed_point_of_the_committed_design_holds_on_its_summary(tmp_path, capsys, design):
    """The committed extraction summary, read as a netlist, asks for the committed Ca."""
    summary = annotate.read_summary(ROOT / "design" / "sar10.extraction.toml")
    lines = [".subckt cdac TOPP TOPN BRP BRN"]
    for index, (plus, minus, w, l, count) in enumerate(summary.mims):
        lines.append(f"X{index} {plus} {minus} cap_cmim w={w}u l={l}u m={count}")
    for index, (first, second, farad) in enumerate(summary.wires):
        lines.append(f"C{index} {first} {second} {farad:.6e}")
    netlist = tmp_path / "summary.spice"
    netlist.write_text("\n".join(lines + [".ends cdac"]) + "\n")
    assert max(_steps(capsys, netlist, ROOT / "design" / "sar10.toml")) <= 0.5
