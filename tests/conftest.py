import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ciel_bridge.design import load  # noqa: E402

HAND_DESIGN = ROOT / "tests" / "cases" / "design_hand.toml"


def edited(text, old, new):
    """text with the first `old` replaced; `old` must be there."""
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.fixture(scope="session")
def design():
    return load(ROOT / "design" / "sar10.toml")


@pytest.fixture(scope="session")
def hand_design():
    return load(HAND_DESIGN)


@pytest.fixture(scope="session")
def design_text():
    """The hand-written design of tests/cases, which the reader's tests edit."""
    return HAND_DESIGN.read_text()


def run_ngspice(deck_text, folder):
    """Run one ngspice deck in its own folder with the kit's start-up file; return its output."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT does not hold ihp-sg13g2, so the kit's models can't be read")
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts a second thread unless num_threads is set, whatever OMP_NUM_THREADS says
    spiceinit = Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=300)
    return result.returncode, result.stdout + result.stderr


PREAMP_DECK = """* comparator preamplifier at ss_hot, latch in reset
.lib cornerMOSlv.lib mos_ss
.temp 125
{netlist}
vdd vdd 0 1.08
vip inp 0 dc 0.6 ac 0.5
vin inn 0 dc 0.6 ac -0.5
iib vdd ib {ibias}
vclk clk 0 0
xdut vdd 0 inp inn clk ib cp cn comparator
.control
op
let tail_v = v(xdut.tail)
let output_v = v(xdut.pp)
print tail_v output_v
{extra}
ac dec 40 1e3 1e11
let d = mag(v(xdut.pp) - v(xdut.pn))
meas ac gain find d at=1e3
let corner = gain / sqrt(2)
meas ac f3db when d=corner
noise v(xdut.pp, xdut.pn) vip dec 40 {low} 1e11
setplot noise2
print onoise_total
.endc
.end
"""


FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def bench_deck(netlist, cap_corner="cap_typ"):
    body = (ROOT / "benches" / "cdac_alpha.sp").read_text().split("\n", 1)[1]
    return "\n".join([
        "* cdac_alpha on a schematic netlist",
        f".lib cornerCAP.lib {cap_corner}",
        ".param vdd=1.2 vrefp=1.0 vrefn=0.2 vcm=0.6",
        netlist,
        body,
    ])


def figures(output):
    found = {}
    for name, value in FIGURE.findall(output):
        found.setdefault(name, []).append(float(value))
    return found


def run_bench(netlist, folder, cap_corner="cap_typ"):
    code, output = run_ngspice(bench_deck(netlist, cap_corner), folder)
    printed = figures(output)
    if code != 0 or "alpha_p" not in printed or "alpha_n" not in printed:
        raise RuntimeError(f"cdac_alpha did not print alpha (exit {code}):\n{output[-2000:]}")
    return printed
