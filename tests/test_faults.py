import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "logamp.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_says_it_is_a_test_bug_and_applies_to_a_clean_copy(fault, tmp_path):
    patch = ROOT / fault["patch"]
    assert patch.read_text().lower().startswith("deliberate test bug")
    shutil.copytree(ROOT / "src", tmp_path / "src")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_patch_in_the_folder_has_a_fault_entry():
    listed = {fault["patch"] for fault in FAULTS}
    assert {f"tests/faults/{path.name}" for path in (ROOT / "tests" / "faults").glob("*.patch")} == listed
