import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ERROR = re.compile(r"Error|ERROR")
TAIL_LINES = 40


class SpiceError(RuntimeError):
    """An ngspice run that could not start or that reported an error."""


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(pdk_root, KIT)
    if not folder.is_dir():
        raise SpiceError(f"PDK_ROOT={pdk_root} does not hold {KIT}")
    return folder


def tail(text, lines=TAIL_LINES):
    return "\n".join(text.rstrip().splitlines()[-lines:])


def run(deck_text, folder):
    """Run one deck with ngspice -b in its own folder and return what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    spiceinit = kit_folder() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit has no {spiceinit}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads unless num_threads is set, whatever OMP_NUM_THREADS says.
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck_text)

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    output = result.stdout
    (folder / "run.log").write_text(output)

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}:\n{tail(output)}")
    if ERROR.search(output):
        raise SpiceError(f"ngspice reported an error in {folder}:\n{tail(output)}")
    return output


def run_all(jobs, workers=2):
    """Run (deck_text, folder) jobs, `workers` ngspice processes at a time; outputs in the jobs' order."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
