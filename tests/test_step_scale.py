"""The edge bench's step scale: the default deck is unchanged, a scale divides both steps."""

import re
from pathlib import Path

import pytest

from usher import edges, sizing

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cdl" / "ANT_BUF_X1.cdl"


def tran_lines(step_scale=None):
    cell = edges.cell_of(sizing.load_cell("ANT_BUF_X1", ROOT / "cells"))
    ports = edges.netlist_ports(NETLIST, cell.name)
    out = []
    for name, chosen, cycles, tmax in cell.groups():
        timings = edges.plan(cycles, chosen)
        extra = {} if step_scale is None else {"step_scale": step_scale}
        text = edges.deck(cell, Path("header.sp"), NETLIST, ports, 1.2, timings, edges.LOADS_FF,
                          f"{name}.wave", name, tmax, **extra)
        out.append(re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE).groups())
    return out


def test_default_scale_changes_nothing():
    assert tran_lines(1.0) == tran_lines() == [("1p", "192000.000p", "100p"), ("100p", "700000.000p", "500p")]


def test_scale_divides_both_steps():
    assert tran_lines(0.1) == [("0.1p", "192000.000p", "10p"), ("10p", "700000.000p", "50p")]


@pytest.mark.parametrize("scale", [0, -0.1, 2])
def test_bad_scale_refused(usher, tmp_path, scale):
    result = usher("bench", "edges", "ANT_BUF_X1", "--netlist", NETLIST, "--header", tmp_path / "header.sp",
                   "--vdd", "1.2", "--dir", tmp_path, "--step-scale", scale)
    assert result.returncode == 1
    assert "step scale" in result.stderr
