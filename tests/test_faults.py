import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


# A trim rewrites the element values that a fault's context lines may hold,
# so every planted patch must still apply to the tree as it is.
@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_applies(patch):
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_faults_are_listed():
    assert len(PATCHES) == 5
