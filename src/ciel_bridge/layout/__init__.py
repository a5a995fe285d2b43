import os
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

RUNNER = Path(__file__).resolve().parent / "run.py"
KLAYOUT_TECH = ("ihp-sg13g2", "libs.tech", "klayout")
KLAYOUT_CELLS = ("comparator", "bootstrap", "drivers")
TIMEOUT_S = 600


class LayoutError(RuntimeError):
    """A cell that can't be drawn."""


def read_design(variables):
    """The design file and output of a generator run from its `-rd` variables: (design path, gds path, table)."""
    design_path, gds_path = variables.get("design"), variables.get("gds")
    if not design_path or not gds_path:
        raise LayoutError("run with -rd design=DESIGN.toml -rd gds=OUT.gds")
    path = Path(design_path)
    if not path.is_file():
        raise LayoutError(f"{design_path}: no such design file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise LayoutError(f"{design_path}: not a TOML file ({problem})") from None
    return design_path, gds_path, table


def environment(scratch, kit=True):
    """Environment of a KLayout run: the kit's klayout folder, and scratch as its temporary folder.

    The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
    deletes them after loading, so two KLayout runs at once can delete each other's files. Each run therefore
    gets a folder of its own."""
    env = dict(os.environ, TMPDIR=str(scratch))
    env.pop("KLAYOUT_PATH", None)
    if kit:
        env["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"], *KLAYOUT_TECH))
    return env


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
    command = [klayout, "-zz", "-r", str(runner), "-rd", f"cell={cell}",
               "-rd", f"design={Path(design_path).resolve()}", "-rd", f"gds={gds.resolve()}"]
    for name, value in (extra or {}).items():
        command += ["-rd", f"{name}={value}"]
    with tempfile.TemporaryDirectory(prefix="klayout-") as scratch:
        try:
            result = subprocess.run(command, env=environment(scratch), capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"klayout did not finish {cell} within {TIMEOUT_S} s") from None
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise LayoutError(f"klayout could not draw {cell} (exit {result.returncode}): {output[-2000:]}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"klayout exited cleanly but wrote no {gds}: {output[-2000:]}")
    return output.splitlines()[-1] if output else f"wrote {gds}"
