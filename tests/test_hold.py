import math
import os
import re

import pytest

from usher import hold
from usher.edges import BenchError

from conftest import CASES

STAND_IN = CASES / "hold" / "HOLD_RC.spice"
PHASE_PS = 200_000


def test_least_picks_the_shortest_in_either_order():
    short, long = hold.Hold("y_low", 1, 28.5), hold.Hold("dyn", 5, 199.4)
    assert hold.least([short, long]) == short
    assert hold.least([long, short]) == short
    bound = hold.Hold("dyn", 1, 28.5, held=True, worst_v=1.25)
    assert hold.least([bound, short]) == short


def test_a_node_held_through_its_phase_is_a_bound():
    held = hold.Hold("dyn", 1, 5000.0, held=True, worst_v=1.2516)
    left = hold.Hold("y_low", 1, 6000.0)
    record = hold.CellHold("ANT_BUF_X1", 1.32, [left, held], hold.schedule(), hold.TMAX, 0.0).record("usher hold")
    assert record["loads"]["1fF"]["dyn"] == {"held_through_ns": 5000.0, "worst_v": 1.2516}
    assert record["limited_by"] == {"node": "dyn", "load_ff": 1}
    assert record["longest_phase_ns"] == {"more_than": 5000.0}
    assert record["lowest_frequency_mhz"] == {"less_than": 0.1}


def test_missing_netlist_is_named(tmp_path, capsys):
    code = hold.main(["ANT_BUF_X1", "--netlist-dir", str(tmp_path), "--out", str(tmp_path / "out"),
                      "--dir", str(tmp_path / "run")])
    assert code == 1
    assert str(tmp_path / "ANT_BUF_X1.spice") in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_waveform_line_fails_naming_the_file(tmp_path, monkeypatch):
    # a stand-in ngspice that writes one good row and one with a letter O for a zero
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n"
                    "echo 'time v(clk) v(xdut5.dyn) v(y5) v(xdut1.dyn) v(y1)' > hold.wave\n"
                    "echo '0 0 1.32 0 1.32 0' >> hold.wave\n"
                    "echo '1e-09 0 1.32 1.3199e+0O 1.32 1.32' >> hold.wave\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    with pytest.raises(BenchError, match=re.escape(str(folder / "hold.wave"))):
        hold.run_cell("HOLD_RC", STAND_IN, folder, phases=hold.schedule(PHASE_PS))


def test_hold_times_match_the_rc_of_the_stand_in(tmp_path):
    # Y decays toward 0.25 VDD through 20 and 60 MOhm, on 1 fF of its own plus the load
    result = hold.run_cell("HOLD_RC", STAND_IN, tmp_path, phases=hold.schedule(PHASE_PS))
    share, resistance = 0.25, 20e6 * 60e6 / (20e6 + 60e6)
    expected = {}
    for load in hold.LOADS_FF:
        tau_ns = resistance * (1 + load) * 1e-15 * 1e9
        expected[("y_high", load)] = tau_ns * math.log((1 - share) / (1 - hold.BAND - share))
        expected[("y_low", load)] = tau_ns * math.log(share / (share - hold.BAND))
    for node in result.holds:
        if node.node == "dyn":
            assert node.held and node.time_ns == pytest.approx(PHASE_PS / 1000)
        else:
            assert not node.held and not node.edge
            assert node.time_ns == pytest.approx(expected[(node.node, node.load_ff)], rel=0.02)
    assert (result.limit.node, result.limit.load_ff) == ("y_high", 1)
    phase, mhz = result.figures()
    assert phase == pytest.approx(expected[("y_high", 1)], rel=0.02)
    assert mhz == pytest.approx(1e3 / (2 * expected[("y_high", 1)]), rel=0.02)
