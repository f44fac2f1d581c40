import os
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


@pytest.fixture
def usher():
    return run_usher
