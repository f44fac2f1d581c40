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


def tran_of(text):
    return re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE).groups()


def test_largest_step_sets_both_decks_and_caps_the_first():
    cell = edges.cell_of(sizing.load_cell("ANT_BUF_X1", ROOT / "cells"))
    ports = edges.netlist_ports(NETLIST, cell.name)
    found = []
    for name, chosen, cycles, _ in cell.groups():
        text = edges.deck(cell, Path("header.sp"), NETLIST, ports, 1.2, edges.plan(cycles, chosen),
                          edges.LOADS_FF, f"{name}.wave", name, 1.0, reltol=1e-5)
        found.append(tran_of(text))
        assert ".option reltol=1e-05 trtol=1" in text
    assert found == [("1p", "192000.000p", "1p"), ("1p", "700000.000p", "1p")]


@pytest.mark.parametrize("option, value, says", [
    ("--reltol", "2e-4", "reltol"), ("--reltol", "0", "reltol"),
    ("--largest-step", "0", "largest step"), ("--largest-step", "501", "largest step"),
    ("--sections", "e20", "no section e20"), ("--sections", "", "no section"),
    ("--loads", "1,x", "--loads"), ("--loads", "0", "--loads"),
    ("--piece", "0", "ramp piece"), ("--piece", "20.01", "ramp piece")])
def test_bad_bench_settings_refused(usher, tmp_path, option, value, says):
    result = usher("bench", "edges", "ANT_BUF_X1", "--netlist", NETLIST, "--header", tmp_path / "header.sp",
                   "--vdd", "1.2", "--dir", tmp_path, option, value)
    assert result.returncode == 1
    assert says in result.stderr


def test_a_shorter_piece_cuts_only_the_clock():
    cell = edges.cell_of(sizing.load_cell("ANT_BUF_X1", ROOT / "cells"))
    ports = edges.netlist_ports(NETLIST, cell.name)
    name, chosen, cycles, tmax = cell.groups()[1]
    texts = [edges.deck(cell, Path("header.sp"), NETLIST, ports, 1.2, edges.plan(cycles, chosen), edges.LOADS_FF,
                        "slow.wave", name, tmax, piece_ps=piece) for piece in (edges.EDGE_PIECE_PS, 2.0)]
    sources = [dict(re.findall(r"^(VIN\w+) \S+ 0 PWL\((.*)\)$", text, re.MULTILINE)) for text in texts]
    assert sources[0]["VINA"] == sources[1]["VINA"]
    assert len(sources[1]["VINCLK"].split()) > 5 * len(sources[0]["VINCLK"].split())
    assert tran_of(texts[0]) == tran_of(texts[1])


@pytest.mark.parametrize("option, value", [("--reltol", "1e-5"), ("--sections", "e10"), ("--piece", "2")])
def test_edge_settings_are_refused_by_the_energy_bench(usher, tmp_path, option, value):
    result = usher("bench", "energy", "ANT_BUF_X1", "--netlist", NETLIST, "--header", tmp_path / "header.sp",
                   "--vdd", "1.2", "--dir", tmp_path, option, value)
    assert result.returncode == 1
    assert "edge bench only" in result.stderr
