import importlib.util
from pathlib import Path

import pytest

from usher import edges, size, sizing
from usher.char import runs

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dyn_rule", ROOT / "benches/char/dyn_rule.py")
dyn_rule = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dyn_rule)


class Owner:
    cell = edges.cell_of(sizing.load_cell("ANT_BUF_X1", ROOT / "cells"))


def trial():
    return dyn_rule.Trial(Owner(), "setup_rising", "A", frozenset(), 100, 100, (1.0, 5.0), 0.0,
                          history="pass after a pass", load=1.0)


def view_with(probe, y_float, y_end=0.0, y_after=1.0, dyn=0.95):
    """Y and dyn as straight pieces: low at the end of evaluation, Y_FLOAT at its peak in the
    float, high at the end of the pass after."""
    clock, half = probe.meta["clock"], probe.meta["clock"].half()
    up, down = clock.rise(2), clock.fall(2)
    times = [0.0, up - half, down - half, down + half, (down + clock.rise(3)) / 2,
             clock.rise(3) - half, clock.fall(3) - half, clock.end]
    y = [1.0, 1.0, y_end, y_end, y_float, 0.0, y_after, y_after]
    d = [1.0, 1.0, dyn, dyn, 1.0, 1.0, 1.0, 1.0]
    wave = edges.Wave({"time": times, f"v(y_{probe.key})": y, f"v(xd_{probe.key}.dyn)": d})
    return runs.View({probe.key: wave}, 1.0)


@pytest.mark.parametrize("y_float, right", [(0.099, True), (0.101, False)])
def test_y_just_inside_and_just_out_of_its_band_in_the_float(y_float, right):
    t = trial()
    probe = t.probe(-20.0, "k")
    load, dyn, end, floating, after, verdict = t.judge(view_with(probe, y_float), probe)
    assert load == 1.0 and verdict is right
    assert floating == pytest.approx(y_float)


def test_a_wrong_pass_after_the_float_is_wrong():
    t = trial()
    probe = t.probe(-20.0, "k")
    assert t.judge(view_with(probe, 0.0, y_after=0.899), probe)[-1] is False
    assert t.judge(view_with(probe, 0.0, y_end=0.101), probe)[-1] is False


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dyn_rule.run_one(("ANT_BUF_X1", size.corners(["tt"])[0], size.corners(["tt"])[0], tmp_path,
                          tmp_path, tmp_path / "work"))


@pytest.mark.parametrize("end, floating, after, worst", [(0.02, 0.07, 0.99, 0.07), (0.07, 0.02, 0.99, 0.07),
                                                         (0.01, 0.02, 0.92, 0.08)])
def test_worst_y_over_the_three_readings(end, floating, after, worst):
    row = ("X", "tt", "A", 100, 100, 10.0, "pass after a pass", "as char", 1.0, 0.95, end, floating, after, True)
    other = row[:10] + (0.0, 0.0, 1.0, True)
    assert dyn_rule.worst_y([other, row]) == pytest.approx(worst)
    assert dyn_rule.worst_y([row, other]) == pytest.approx(worst)
