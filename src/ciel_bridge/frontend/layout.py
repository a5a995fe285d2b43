import os
import shutil
import subprocess
from pathlib import Path

from . import FrontendError

LAYOUTS = Path(__file__).resolve().parents[3] / "layout"
KLAYOUT_TECH = ("ihp-sg13g2", "libs.tech", "klayout")
TIMEOUT_S = 600


def draw(cell, design_path, gds_path, script=None, extra=None):
    """Draw one front-end cell of a design file into gds_path with KLayout; returns the script's last line.

    extra holds more script variables (`-rd NAME=VALUE`).
    """
    script = Path(script) if script else LAYOUTS / f"{cell}.py"
    klayout = shutil.which("klayout")
    if klayout is None:
        raise FrontendError(f"klayout is not on PATH, so {cell} can't be drawn")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, *KLAYOUT_TECH).is_dir():
        raise FrontendError("PDK_ROOT does not hold the klayout folder of ihp-sg13g2")
    if not script.is_file():
        raise FrontendError(f"{script}: no layout generator for {cell}")

    # a GDS left from an earlier run must not pass for this one
    gds = Path(gds_path)
    gds.unlink(missing_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(Path(pdk_root, *KLAYOUT_TECH)))
    command = [klayout, "-zz", "-r", str(script), "-rd", f"design={Path(design_path).resolve()}",
               "-rd", f"gds={gds.resolve()}"]
    for name, value in (extra or {}).items():
        command += ["-rd", f"{name}={value}"]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FrontendError(f"klayout did not finish {cell} within {TIMEOUT_S} s") from None
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise FrontendError(f"klayout could not draw {cell} (exit {result.returncode}): {output[-2000:]}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FrontendError(f"klayout exited cleanly but wrote no {gds}: {output[-2000:]}")
    return output.splitlines()[-1] if output else f"wrote {gds}"


def bus_centres(array):
    """Script variables of the drivers: the centre x of each side's bottom-plate buses in an ArrayLayout (um)."""
    centres = {}
    for side in ("p", "n"):
        xs = array.bus_x(side).values()
        centres[f"{side}_centre"] = f"{(min(xs) + max(xs)) / 2:.3f}"
    return centres
