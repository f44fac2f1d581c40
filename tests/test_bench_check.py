"""The edge and energy benches against a plain deck and a hand figure, on the committed schematic."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usher import edges, sizing

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cdl" / "ANT_BUF_X1.cdl"
VDD = 1.2


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    path = tmp_path_factory.mktemp("header") / "header.sp"
    path.write_text(f".lib {models / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n.param vdd={VDD}\n")
    return path


@pytest.fixture(scope="module")
def cell():
    return edges.cell_of(sizing.load_cell("ANT_BUF_X1", ROOT / "cells"))


def plain_delays(header, folder):
    text = (ROOT / "tests/cases/bench/buf_100ps.sp").read_text()
    text = text.replace("{header}", str(header)).replace("{netlist}", str(NETLIST))
    (folder / "plain.sp").write_text(text)
    shutil.copy(edges.spiceinit(), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    found = dict(re.findall(r"^(rise_delay|fall_delay) = (\S+)$", done.stdout, re.MULTILINE))
    assert done.returncode == 0 and len(found) == 2, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found["rise_delay"]) * 1e12, float(found["fall_delay"]) * 1e12


def test_spread_against_plain_deck(cell, header, tmp_path):
    result = edges.run_edges(cell, header, NETLIST, VDD, tmp_path / "bench", loads_ff=(5,))
    figures = next(f for f in result.figures if f.section == "e100")
    rise, fall = plain_delays(header, tmp_path)
    assert edges.worst(figures.rise) == pytest.approx(rise, abs=2.0)
    assert edges.worst(figures.fall) == pytest.approx(fall, abs=2.0)
    assert figures.spread_pct() == pytest.approx(edges.spread(rise, fall), abs=2.0)


def test_energy_against_load_charge(cell, header, tmp_path):
    """Y rises once in four cycles, so 20 fF more load costs 20 fF x VDD^2 / 4 a cycle."""
    energy = edges.run_energy(cell, header, NETLIST, VDD, tmp_path, loads_ff=(5, 25))
    hand = 20e-15 * VDD ** 2 / 4 * 1e15
    assert energy[25] - energy[5] == pytest.approx(hand, rel=0.1)
    assert energy[5] > 0


def test_energy_counts_the_input_driver(header, tmp_path):
    """A stand-in cell that is 10 fF on A: its driver draws 10 fF x VDD^2 from VDD each cycle."""
    stand_in = edges.Cell("INV_X1", ["A"])
    netlist = ROOT / "tests/cases/bench/INV_X1_caps.spice"
    energy = edges.run_energy(stand_in, header, netlist, VDD, tmp_path)
    assert energy[5] == pytest.approx(10e-15 * VDD ** 2 * 1e15, rel=0.02)
