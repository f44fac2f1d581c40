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


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """extracted(NAME): the netlist that signoff extract writes from NAME's own layout, drawn
    and extracted once a test session (the same steps as make extract, in a folder of its own)."""
    made = {}

    def netlist(name):
        if name not in made:
            folder = tmp_path_factory.mktemp(f"extracted_{name}")
            built = run_usher("cell", name, "--out", folder / "build")
            assert built.returncode == 0, built.stderr
            done = subprocess.run(["signoff", "extract", "signoff/usher.toml", name,
                                   "-D", f"build={folder / 'build'}", "--to", folder / "extracted",
                                   "--out", folder / "signoff"], cwd=ROOT, capture_output=True, text=True)
            assert done.returncode == 0, done.stdout + done.stderr
            made[name] = folder / "extracted" / f"{name}.spice"
            assert made[name].is_file(), done.stdout
        return made[name]

    return netlist
