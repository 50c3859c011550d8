import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 8


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_each_fault_applies_to_the_tree_as_written(patch):
    # a dry run with no fuzz: a patch whose context has drifted fails here, not in a fault copy
    text = patch.read_text()
    assert text.startswith("This patch is a deliberate test bug"), patch.name
    run = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--batch", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"{patch.name}:\n{run.stdout}{run.stderr}"
