import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch):
    return [line[len("+++ b/"):].split("\t")[0].strip() for line in patch.read_text().splitlines() if line.startswith("+++ b/")]


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_planted_fault_applies_to_the_sources(patch, tmp_path):
    files = touched(patch)
    assert files, f"{patch.name} names no file"
    for name in files:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_stale_patch_is_refused(tmp_path):
    (tmp_path / "a.spice").write_text("XCc out vss cap_cmim w=2u l=2u\n")
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/a.spice\n+++ b/a.spice\n@@ -1 +1 @@\n-XCc out vss cap_cmim w=3u l=3u\n+* left out\n")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(stale)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
