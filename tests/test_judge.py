"""The loop's function judge on drawn waveforms of ANT_BUF_X1."""

import pytest

from usher import edges, nblock, size

VDD = 1.2
DELAY = 40.0


def waves(dip=0.3, dyn_peak=1.0, dyn_low=1.0, y_end=1.0):
    """Y and dyn through the 100 ps section: Y moves DELAY after CLK, a pass after a pass dips
    Y by DIP, a stop lifts dyn to DYN_PEAK and then sags it to DYN_LOW (shares of VDD)."""
    cell = edges.Cell("ANT_BUF_X1", ["CLK", "A"], nblock.parse("A"))
    section = next(s for s in edges.sections() if s.name == "e100")
    timing = edges.plan(edges.ant_cycles(cell.tree), [section])[0]
    passes = [edges.conducts(cell.tree, c.high) for c in timing.cycles]
    time, y, dyn = [], [], []
    for k, cycle in enumerate(timing.cycles):
        up, down = timing.clk_rise(k), timing.clk_fall(k)
        before = passes[k - 1] if k else False
        for t in range(int(timing.begin(k)), int(down)):
            time.append(float(t))
            high = (y_end if passes[k] else 0.0) * VDD
            if t < up + DELAY - 20:
                level = VDD if before else 0.0
            elif t < up + DELAY + 20:
                start = VDD if before else 0.0
                level = start + (high - start) * (t - (up + DELAY - 20)) / 40
            else:
                level = high
            if passes[k] and before and up <= t < up + 100:
                level = VDD * (1 - dip)
            y.append(level)
            if passes[k]:
                dyn.append(VDD if t < up + 20 else 0.0)
            elif up <= t < up + 50:
                dyn.append(dyn_peak * VDD)
            elif up + 200 <= t < up + 300:
                dyn.append(dyn_low * VDD)
            else:
                dyn.append(VDD)
    time.append(timing.end)
    y.append(y[-1])
    dyn.append(VDD)
    wave = edges.Wave({"time": time, "v(y5)": y, "v(xdut5.dyn)": dyn})
    figures = edges.measure(cell, wave, timing, 5, VDD)
    return size.judge({"tt": edges.EdgeResult(cell.name, VDD, [figures])}), figures


def test_dip_of_34_pct_accepted():
    (working, margin, _), figures = waves(dip=0.34)
    assert figures.dip == pytest.approx(0.34)
    assert working and margin > 0


def test_dip_of_55_pct_refused():
    (working, margin, weakest), _ = waves(dip=0.55)
    assert not working
    assert weakest.startswith("dip 55.0 %")


def test_dyn_overshoot_accepted():
    (working, _, _), figures = waves(dyn_peak=1.15)
    assert working
    assert figures.dyn_sag == pytest.approx(0.0)


def test_dyn_under_90_pct_refused():
    (working, _, weakest), figures = waves(dyn_low=0.89)
    assert figures.dyn_sag == pytest.approx(0.11)
    assert not working
    assert weakest.startswith("dyn 11.0 %")


@pytest.mark.parametrize("level, works", [(0.905, True), (0.895, False)])
def test_end_of_evaluation_band(level, works):
    (working, _, _), _ = waves(y_end=level)
    assert working is works


def test_delays_read_from_the_waves():
    _, figures = waves()
    assert edges.worst(figures.rise) == pytest.approx(DELAY, abs=0.5)
    assert edges.worst(figures.fall) == pytest.approx(DELAY, abs=0.5)


@pytest.mark.parametrize("dip, works", [(0.495, True), (0.505, False)])
def test_dip_limit(dip, works):
    (working, _, _), _ = waves(dip=dip)
    assert working is works


@pytest.mark.parametrize("low, works", [(0.905, True), (0.895, False)])
def test_dyn_limit(low, works):
    (working, _, _), _ = waves(dyn_low=low)
    assert working is works


@pytest.mark.parametrize("order", [0, 1])
def test_worse_corner_decides(order):
    _, deep = waves(dip=0.45)
    _, shallow = waves(dip=0.2)
    pair = [("tt", deep), ("ss", shallow)] if order == 0 else [("ss", shallow), ("tt", deep)]
    results = {corner: edges.EdgeResult("ANT_BUF_X1", VDD, [f]) for corner, f in pair}
    working, margin, weakest = size.judge(results)
    assert working and margin == pytest.approx(0.05)
    assert weakest.startswith("dip 45.0 %") and "at tt" in weakest
