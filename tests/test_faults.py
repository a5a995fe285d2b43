import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = [fault for fault in tomllib.loads((ROOT / "signoff" / "sar10.toml").read_text()).get("fault", [])
          if "patch" in fault]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_every_fault_patch_applies_to_the_tree_and_says_what_it_is(fault):
    path = ROOT / fault["patch"]
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
