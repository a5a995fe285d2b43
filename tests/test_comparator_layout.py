import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from ciel_bridge.comparator import PORTS, ROLES, ComparatorError
from ciel_bridge.comparator.layout import KLAYOUT_TECH, SCRIPT, draw

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10.toml"
METALS = (8, 10, 30)
TEXT_TYPE = 25


def smallest_design():
    """The committed design with every comparator device one finger of 0.5/0.13 um."""
    text = DESIGN.read_text()
    text = text[:text.index("[comparator.devices.")]
    for role in ROLES:
        text += f"[comparator.devices.{role}]\nw_um = 0.5\nl_um = 0.13\nfingers = 1\n\n"
    return text


def without_role(role):
    return re.sub(rf"\[comparator\.devices\.{role}\]\n(\w+ = .*\n)+", "", DESIGN.read_text())


def run_script(design_path, gds, kit=True):
    """The script as `klayout -zz -r` runs it; returns the exit code."""
    env = dict(os.environ)
    env.pop("KLAYOUT_PATH", None)
    if kit:
        env["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"], *KLAYOUT_TECH))
    command = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"design={design_path}", "-rd", f"gds={gds}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=300).returncode


@pytest.fixture(scope="module", params=["committed", "smallest"])
def drawn(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    design = DESIGN
    if request.param == "smallest":
        design = folder / "design.toml"
        design.write_text(smallest_design())
    gds = folder / "comparator.gds"
    draw(design, gds)
    return gds


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    library = gdstk.read_gds(str(drawn))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["comparator"]
    cell = tops[0]
    labelled = set()
    for label in cell.labels:
        if label.layer in METALS and label.texttype == TEXT_TYPE:
            metal = [polygon for polygon in cell.polygons if polygon.layer == label.layer and polygon.datatype == 0]
            assert gdstk.inside([label.origin], metal)[0], f"{label.text} is not on metal"
            labelled.add(label.text)
    assert labelled == set(PORTS)


def test_script_fails_without_a_role(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("reset"))
    assert "[comparator.devices.reset]" not in design.read_text()
    assert run_script(design, tmp_path / "out.gds") != 0
    assert not (tmp_path / "out.gds").exists()


def test_script_fails_without_the_design_file(tmp_path):
    assert run_script(tmp_path / "missing.toml", tmp_path / "out.gds") != 0
    assert not (tmp_path / "out.gds").exists()


def test_script_fails_when_the_pcells_cannot_be_made(tmp_path):
    assert run_script(DESIGN, tmp_path / "out.gds", kit=False) != 0
    assert not (tmp_path / "out.gds").exists()


def test_draw_raises_when_the_script_fails(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_role("tail"))
    with pytest.raises(ComparatorError, match="missing role 'tail'"):
        draw(design, tmp_path / "out.gds")


def test_draw_raises_when_the_script_writes_nothing(tmp_path):
    script = tmp_path / "quiet.py"
    script.write_text("print('nothing drawn')\n")
    stale = tmp_path / "out.gds"
    stale.write_bytes(b"left from an earlier run")
    with pytest.raises(ComparatorError, match="wrote no"):
        draw(DESIGN, stale, script=script)


def test_draw_raises_without_klayout(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ComparatorError, match="klayout is not on PATH"):
        draw(DESIGN, tmp_path / "out.gds")
