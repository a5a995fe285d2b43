import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ciel_bridge.design import load  # noqa: E402


@pytest.fixture(scope="session")
def design():
    return load(ROOT / "design" / "sar10.toml")


@pytest.fixture(scope="session")
def design_text():
    return (ROOT / "design" / "sar10.toml").read_text()


def run_ngspice(deck_text, folder):
    """Run one ngspice deck in its own folder with the kit's start-up file; return its output."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT does not hold ihp-sg13g2, so the kit's models can't be read")
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    (folder / "run.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=300)
    return result.returncode, result.stdout + result.stderr
