import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/sample_hold.toml", "signoff/sample_hold_boot.toml", "signoff/cap_frontend.toml",
           "signoff/primitives.toml")


def patches(root):
    found = []
    for config in CONFIGS:
        for fault in tomllib.loads((root / config).read_text()).get("fault", []):
            if "patch" in fault:
                found.append(fault["patch"])
    return sorted(set(found))


def test_every_fault_has_a_patch(root):
    assert patches(root), "no [[fault]] with a patch"


@pytest.mark.parametrize("patch", patches(ROOT))
def test_patch_says_it_is_a_test_bug_and_applies(root, patch):
    # a patch that no longer applies to the sources would leave its fault unplanted
    text = (root / patch).read_text()
    assert text.lower().startswith("deliberate test bug"), patch
    done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", patch], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
