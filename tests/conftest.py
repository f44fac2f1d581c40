import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
# the plan's seed sizing (Table I rescaled), which the PCell tests draw
SEED = CASES / "seed"


def run_usher(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "usher.cli", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})


def copy_kit(tmp_path):
    """The kit's rule file and layer map under tmp_path/kit, for tests that alter them."""
    from usher.kit import default_kit
    source = default_kit()
    root = tmp_path / "kit"
    for path in (source.tech_json, source.layer_properties):
        target = root / path.relative_to(source.root)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    return root


@pytest.fixture
def usher():
    return run_usher
