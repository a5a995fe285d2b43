import subprocess

import pytest

from conftest import ROOT

STAGES = ROOT / ".ci" / "stages"
STARTED = 1_000_000


def stage_lines(tmp_path, stamps, finished=STARTED + 900, started=STARTED):
    folder = tmp_path / "stamps"
    folder.mkdir()
    for name, value in stamps.items():
        (folder / name).write_text(f"{value}\n")
    result = subprocess.run(["bash", str(STAGES), str(started), str(finished), str(folder)], capture_output=True,
                            text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    return {line.split(":")[0]: line for line in result.stdout.splitlines() if ":" in line}


def test_every_stage_runs_to_the_next_stamp(tmp_path):
    lines = stage_lines(tmp_path, {"kit": STARTED + 30, "pytest": STARTED + 330, "signoff": STARTED + 500})
    assert lines["install"] == "install: 30 s"
    assert lines["make"] == "make: 300 s"
    assert lines["pytest"] == "pytest: 170 s"
    assert lines["sign-off"] == "sign-off: 400 s"


def test_a_missing_stamp_is_named_and_not_read_as_zero(tmp_path):
    lines = stage_lines(tmp_path, {"kit": STARTED + 30, "pytest": STARTED + 330})
    assert lines["pytest"].startswith("pytest: 570 s until make test stopped, with no stamp ")
    assert lines["sign-off"].startswith("sign-off: no stamp ")
    assert "0 s" not in lines["sign-off"]


def test_a_garbled_stamp_is_reported_and_not_used(tmp_path):
    lines = stage_lines(tmp_path, {"kit": STARTED + 30, "pytest": "12:05", "signoff": STARTED + 500})
    assert any("does not hold a time: 12:05" in line for line in lines.values())
    assert lines["make"].startswith("make: 870 s until make test stopped, with no stamp ")
    assert lines["pytest"].startswith("pytest: no stamp ")


@pytest.mark.parametrize("arguments", [[], ["soon", "later", "stamps"], [str(STARTED), "", "stamps"]])
def test_missing_or_garbled_clock_times_fail(tmp_path, arguments):
    result = subprocess.run(["bash", str(STAGES), *arguments], capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "stage times" not in result.stdout
