import os
import shutil
import subprocess
from pathlib import Path

RUNNER = Path(__file__).resolve().parent / "run.py"
KLAYOUT_TECH = ("ihp-sg13g2", "libs.tech", "klayout")
KLAYOUT_CELLS = ("comparator", "bootstrap", "drivers")
TIMEOUT_S = 600


class LayoutError(RuntimeError):
    """A cell that can't be drawn."""


def design_and_gds(variables):
    """The design file and the GDS path of a generator's variables, as given; the design file must exist."""
    design_path, gds_path = variables.get("design"), variables.get("gds")
    if not design_path or not gds_path:
        raise LayoutError("run with -rd design=DESIGN.toml -rd gds=OUT.gds")
    if not Path(design_path).is_file():
        raise LayoutError(f"{design_path}: no such design file")
    return design_path, gds_path


def draw(cell, design_path, gds_path, extra=None, runner=RUNNER):
    """Draw one MOS cell of a design file into gds_path with KLayout; returns the generator's last line.

    extra holds more generator variables (`-rd NAME=VALUE`)."""
    if cell not in KLAYOUT_CELLS:
        raise LayoutError(f"{cell}: no KLayout generator; there is one for {', '.join(KLAYOUT_CELLS)}")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LayoutError(f"klayout is not on PATH, so {cell} can't be drawn")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, *KLAYOUT_TECH).is_dir():
        raise LayoutError("PDK_ROOT does not hold the klayout folder of ihp-sg13g2")

    # a GDS left from an earlier run must not pass for this one
    gds = Path(gds_path)
    gds.unlink(missing_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(Path(pdk_root, *KLAYOUT_TECH)))
    command = [klayout, "-zz", "-r", str(runner), "-rd", f"cell={cell}",
               "-rd", f"design={Path(design_path).resolve()}", "-rd", f"gds={gds.resolve()}"]
    for name, value in (extra or {}).items():
        command += ["-rd", f"{name}={value}"]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"klayout did not finish {cell} within {TIMEOUT_S} s") from None
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise LayoutError(f"klayout could not draw {cell} (exit {result.returncode}): {output[-2000:]}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"klayout exited cleanly but wrote no {gds}: {output[-2000:]}")
    return output.splitlines()[-1] if output else f"wrote {gds}"
