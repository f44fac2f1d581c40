import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from usher import edges, nblock, size
from usher.char import arcs, reference, runs, stimuli
from usher.char.cell import FLOAT_GUARD, SETTLE_GUARD_PS, Characteriser

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path(__file__).parent / "cases" / "settle_bench"
VDD = 1.08
BAND = edges.RAIL_BAND
ANT = edges.Cell("ANT_BUF_X1", ["CLK", "A"], nblock.parse("A"))
INV = edges.Cell("INV_X1", ["A"])

# settle probe at 300 ps CLK edges: Y rises in the cycle from 2500 to 3000 ps, holds to 3250 ps,
# falls in the cycle from 3500 to 4000 ps and floats from 4250 ps to the end at 5000 ps
RISE, RISE_END, HELD = 2500.0, 3000.0, 3250.0
FALL, FALL_END, FLOAT, END = 3500.0, 4000.0, 4250.0, 5000.0


def probe(load=3.0, key="m0"):
    return arcs.settle_probe(ANT, key, stimuli.CLOCK_SLEWS_PS[-1], load, frozenset("A"), frozenset())


def rising(settle_ps):
    """Y into its band SETTLE_PS after CLK rises, at the rail 50 ps later."""
    return [(RISE, 0.0), (RISE + settle_ps, 1 - BAND), (RISE + settle_ps + 50, 1.0)]


def falling(settle_ps):
    return [(FALL, 1.0), (FALL + settle_ps, BAND), (FALL + settle_ps + 50, 0.0)]


def wave(points, key="m0", end=END):
    """Y from (ps, share of VDD) points, flat before the first and after the last up to END."""
    points = sorted(points)
    points = [(0.0, points[0][1])] + points + [(end, points[-1][1])]
    times = [t for t, _ in points]
    return edges.Wave({"time": times, f"v(y_{key})": [v * VDD for _, v in points],
                       f"i(VSUP_{key})": [0.0] * len(times)})


def view_of(points, key="m0"):
    return runs.View({key: wave(points, key)}, VDD)


def figure(points, guard=0.0):
    return arcs.settle_figure(view_of(points), probe(), guard)


def test_the_probe_puts_its_edges_where_these_waves_expect():
    clock = probe().meta["clock"]
    assert (clock.rise(2), clock.fall(2), clock.rise(3), clock.fall(3)) == (RISE, RISE_END, FALL, FALL_END)
    assert (clock.fall(2) + clock.half(), clock.fall(3) + clock.half(), clock.end) == (HELD, FLOAT, END)


# --- the worse of a rise and a fall ---------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(250.0, 450.0), (450.0, 250.0)])
def test_the_worse_of_rise_and_fall_in_both_orders(rise, fall):
    assert figure(rising(rise) + falling(fall)) == pytest.approx(450.0)


def test_a_later_dip_out_of_the_band_sets_the_settle():
    # into the band at 2689 ps, out of it from 2750 to 2850 ps
    points = [(RISE, 0.0), (2700.0, 0.95), (2800.0, 0.85), (2900.0, 0.95), (2950.0, 1.0)] + falling(300.0)
    assert figure(points) == pytest.approx(350.0)


# --- Y at CLK's falling 50 % point ----------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("off, works", [(-0.001, True), (0.001, False)])
def test_y_just_inside_and_just_past_its_band_as_clk_falls(edge, off, works):
    # OFF from the band's edge at CLK's fall, back at the rail before Y floats, so that only
    # the level at the fall decides
    if edge == "rise":
        points = [(RISE, 0.0), (RISE_END, 1 - BAND - off), (HELD, 1.0)] + falling(300.0)
    else:
        points = rising(250.0) + [(FALL, 1.0), (FALL_END, BAND + off), (FLOAT, 0.0)]
    found = figure(points)
    if works:
        # straight from the rail, Y enters its band (1 - BAND) / (1 - BAND - off) of the way
        assert found == pytest.approx(500.0 * (1 - BAND) / (1 - BAND - off))
        assert found < 500.0
    else:
        assert found is None


def test_settle_exactly_at_clks_fall():
    assert figure(rising(250.0) + falling(500.0)) == 500.0


def test_a_fall_that_never_reaches_the_band():
    assert figure(rising(250.0) + [(FALL, 1.0), (FALL_END, 0.2)]) is None


def test_a_rise_that_never_reaches_the_band():
    assert figure([(RISE, 0.0), (RISE_END, 0.6)] + falling(300.0)) is None


# --- Y while it floats ----------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_y_leaving_its_band_while_it_floats(edge):
    if edge == "rise":
        points = rising(250.0) + [(HELD, 1 - BAND - 0.001), (FALL, 1.0)] + falling(300.0)
    else:
        points = rising(250.0) + falling(300.0) + [(4800.0, BAND + 0.001)]
    assert figure(points) is None
    # the same wave a little further in holds
    if edge == "rise":
        points = rising(250.0) + [(HELD, 1 - BAND + 0.001), (FALL, 1.0)] + falling(300.0)
    else:
        points = rising(250.0) + falling(300.0) + [(4800.0, BAND - 0.001)]
    assert figure(points) == pytest.approx(300.0)


def test_a_floating_y_inside_its_band_by_less_than_the_guard():
    points = rising(250.0) + falling(300.0) + [(4800.0, BAND - FLOAT_GUARD / 2)]
    assert figure(points) == pytest.approx(300.0)
    assert figure(points, FLOAT_GUARD) is None
    points[-1] = (4800.0, BAND - FLOAT_GUARD * 2)
    assert figure(points, FLOAT_GUARD) == pytest.approx(300.0)


def test_a_kick_while_clk_falls_is_not_floating():
    # CLK's falling ramp runs to 4250 ps; Y floats only after it
    points = rising(250.0) + falling(300.0) + [(4100.0, BAND + 0.02), (4240.0, 0.0)]
    assert figure(points) == pytest.approx(300.0)


# --- missing and garbled waves --------------------------------------------------------------

def test_a_missing_column_fails():
    view = runs.View({"m0": edges.Wave({"time": [0.0, END], "v(y_m1)": [0.0, 0.0]})}, VDD)
    with pytest.raises(edges.BenchError, match="no waveform v\\(y_m0\\)"):
        arcs.settle_figure(view, probe())


def test_a_missing_wave_fails():
    view = view_of(rising(250.0) + falling(300.0), key="m1")
    with pytest.raises(KeyError, match="m0"):
        arcs.settle_figure(view, probe())


def test_a_wave_that_ends_early_fails():
    points = rising(250.0) + falling(300.0)
    short = edges.Wave({"time": [0.0] + [t for t, _ in points],
                        "v(y_m0)": [0.0] + [v * VDD for _, v in points]})
    with pytest.raises(edges.BenchError, match="outside the simulated time"):
        arcs.settle_figure(runs.View({"m0": short}, VDD), probe())


def test_a_sample_that_is_not_a_number_fails():
    points = rising(250.0) + [(FALL, 1.0), (3700.0, BAND / 2), (3800.0, math.nan), (3900.0, BAND / 2),
                              (FLOAT, 0.0)]
    with pytest.raises(edges.BenchError):
        figure(points)


# --- the guards of Characteriser.settling ---------------------------------------------------

class Runner:
    """Runs each probe as the wave that SHAPE gives its load, and keeps what it was asked."""

    def __init__(self, shape):
        self.shape = shape
        self.runs = []
        self.seeds = {"confirmed": 0, "searched": 0}

    def run(self, kind, probes, stop_ps=None, tmax_ps=None):
        self.runs.append((kind, len(probes), tmax_ps))
        return runs.View({p.key: wave(self.shape(p), p.key, p.meta["stop"]) for p in probes}, VDD)


def characteriser(cell, shape, earlier=None):
    found = Characteriser.__new__(Characteriser)
    found.cell, found.earlier, found.vdd, found.leak_pw = cell, earlier, VDD, 0.0
    found.slews = stimuli.INPUT_SLEWS_PS if cell.static else stimuli.CLOCK_SLEWS_PS
    found.runner = Runner(shape)
    return found


LIMIT_PS = stimuli.SETTLE_PS - SETTLE_GUARD_PS


def test_settling_runs_at_its_own_step():
    ant = characteriser(ANT, lambda p: rising(250.0) + falling(300.0))
    assert ant.settling([2.0, 3.0], (frozenset("A"), frozenset())) == [pytest.approx(300.0)] * 2
    assert ant.runner.runs == [("max_capacitance", 2, runs.SETTLE_TMAX_PS)]
    assert runs.SETTLE_TMAX_PS <= 2


def test_an_ant_settle_at_the_guard_and_just_past_it():
    settles = {1.0: LIMIT_PS, 2.0: LIMIT_PS + 0.01, 3.0: stimuli.SETTLE_PS}
    ant = characteriser(ANT, lambda p: rising(250.0) + falling(settles[p.load_ff]))
    found = ant.settling([1.0, 2.0, 3.0], (frozenset("A"), frozenset()))
    assert found[0] == pytest.approx(LIMIT_PS)
    assert found[1:] == [None, None]


def test_an_ant_settling_passes_its_float_guard():
    ant = characteriser(ANT, lambda p: rising(250.0) + falling(300.0) + [(4800.0, BAND - FLOAT_GUARD / 2)])
    assert ant.settling([3.0], (frozenset("A"), frozenset())) == [None]


def static_shape(settles):
    """INV_X1's static probe: A's edges 1966.67 ps apart, Y falling at the third and rising at the
    fourth, the fall settling in SETTLES[load] ps and the rise in 250 ps."""
    def shape(p):
        fall, rise = p.meta["times"][2], p.meta["times"][3]
        settle = settles[p.load_ff]
        return [(fall, 1.0), (fall + settle, BAND), (fall + settle + 50, 0.0),
                (rise, 0.0), (rise + 250.0, 1 - BAND), (rise + 300.0, 1.0)]
    return shape


def test_a_static_settle_at_the_guard_and_just_past_it():
    inv = characteriser(INV, static_shape({1.0: LIMIT_PS, 2.0: LIMIT_PS + 0.01}))
    found = inv.settling([1.0, 2.0], None)
    assert found[0] == pytest.approx(LIMIT_PS) and found[1] is None


def test_max_capacitance_stops_a_grid_step_short_of_a_settle_at_the_limit():
    # the fall settles in 100 ps per fF up to 6 fF: 4.99 fF at 499 ps works, 5.00 fF exactly at
    # the 500 ps limit fails the guard
    def shape(p):
        return rising(250.0) + falling(min(100.0 * p.load_ff, 600.0))

    states = (frozenset("A"), frozenset())
    ant = characteriser(ANT, shape)
    load, settle = ant.max_capacitance(states)
    assert (load, settle) == (4.99, pytest.approx(499.0))

    for seed, confirmed in ((4.99, 1), (5.0, 0)):
        seeded = characteriser(ANT, shape, reference.Reference(max_capacitance_ff=seed))
        assert seeded.max_capacitance(states) == (4.99, pytest.approx(499.0))
        assert seeded.runner.seeds == {"confirmed": confirmed, "searched": 1 - confirmed}


# --- the committed Liberty against a plain deck ---------------------------------------------

def liberty_figures(corner, cell):
    """max_capacitance (fF) and min_pulse_width_high (ps) of CELL in the committed Liberty."""
    path = ROOT / "lib" / f"usher_{corner}.lib"
    library = reference.parse(path.read_text(), path)
    cells = library.find("cell", cell)
    assert len(cells) == 1, f"{path}: {cell} found {len(cells)} times"
    pins = {pin.args[0]: pin.attributes for pin in cells[0].find("pin")}
    return float(pins["Y"]["max_capacitance"]) * 1000, float(pins["CLK"]["min_pulse_width_high"]) * 1000


def run_deck(folder, deck_name, replace):
    text = (BENCH / deck_name).read_text()
    for key, value in replace.items():
        text = text.replace(key, value)
    assert "@" not in text
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(edges.spiceinit(), folder / ".spiceinit")
    (folder / deck_name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0 and not edges.ngspice_errors(done.stdout.splitlines()), done.stdout[-2000:]
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        # .meas lines print again at the end of the run
        if len(words) >= 3 and words[1] == "=" and words[0].startswith(("y", "clk")):
            found.setdefault(words[0], float(words[2]))
    return found


@pytest.fixture(scope="module")
def buf_ss(extracted, tmp_path_factory):
    """The plain deck on the extracted ANT_BUF_X1 at ss, at the Liberty's max_capacitance and
    20 % past it, in share of VDD and ps."""
    netlist = extracted("ANT_BUF_X1")
    assert edges.netlist_ports(netlist, "ANT_BUF_X1") == ["CLK", "A", "Y", "VDD", "VSS"]
    corner = size.corners(["ss"])[0]
    folder = tmp_path_factory.mktemp("settle_bench")
    (folder / "header.sp").write_text(corner.header())
    max_cap, high_ps = liberty_figures("ss", "ANT_BUF_X1")
    found = run_deck(folder, "ant_buf_settle.sp",
                     {"@HEADER@": str(folder / "header.sp"), "@NETLIST@": str(netlist),
                      "@LOAD@": f"{max_cap:.4f}f", "@PAST@": f"{max_cap * 1.2:.4f}f"})
    names = {"clk_rise", "clk_fall", "ya_settle_rise", "ya_settle_fall"}
    names |= {f"{y}_{at}" for y in ("ya", "yb") for at in ("rise", "held", "fall", "float")}
    assert names <= set(found), sorted(found)
    out = {name: value / corner.vdd for name, value in found.items() if not name.startswith("ya_settle")}
    out.update({name: value * 1e12 for name, value in found.items() if name.startswith("ya_settle")})
    return out, max_cap, high_ps


def test_the_plain_deck_clock_crosses_half_vdd_where_the_probe_does(buf_ss):
    found, _, _ = buf_ss
    assert found["clk_rise"] == pytest.approx(0.5, abs=1e-3)
    assert found["clk_fall"] == pytest.approx(0.5, abs=1e-3)


def test_y_within_its_band_at_max_capacitance(buf_ss):
    found, _, _ = buf_ss
    assert found["ya_rise"] >= 1 - BAND and found["ya_held"] >= 1 - BAND
    assert found["ya_fall"] <= BAND and found["ya_float"] <= BAND


def test_y_out_of_its_band_20_percent_past_max_capacitance(buf_ss):
    found, _, _ = buf_ss
    assert found["yb_rise"] < 1 - BAND or found["yb_held"] < 1 - BAND \
        or found["yb_fall"] > BAND or found["yb_float"] > BAND


# Within 2 ps: both run at a converged step (0.19 ps apart at most, runs/char/settle_step.txt),
# while a factor of 2 moves the figure by about 250 ps and the rise in place of the fall by
# about 240 ps.
def test_settling_at_max_capacitance_against_the_characterisers(buf_ss, extracted, tmp_path):
    found, max_cap, high_ps = buf_ss
    corner = size.corners(["ss"])[0]
    header = tmp_path / "header.sp"
    header.write_text(corner.header())
    netlist = runs.Netlist(ANT, extracted("ANT_BUF_X1"), ["CLK", "A", "Y", "VDD", "VSS"], header, corner.vdd)
    runner = runs.Runner(netlist, tmp_path / "run")
    try:
        settle_probe = probe(max_cap)
        view = runner.run("max_capacitance", [settle_probe], tmax_ps=runs.SETTLE_TMAX_PS)
    finally:
        runner.close()
    settle = arcs.settle_figure(view, settle_probe)
    plain = max(found["ya_settle_rise"], found["ya_settle_fall"])
    assert settle == pytest.approx(plain, abs=2.0)
    # min_pulse_width_high is the settle probe's whole high phase, which Y needs at max_capacitance
    assert high_ps == stimuli.SETTLE_PS
    assert plain <= high_ps - SETTLE_GUARD_PS


# --- min_pulse_width_high as a pulse --------------------------------------------------------

RAMP_PS = stimuli.ramp_ps(stimuli.CLOCK_SLEWS_PS[-1])


@pytest.fixture(scope="module")
def buf_pulse(extracted, tmp_path_factory):
    """The pulse deck on the extracted ANT_BUF_X1 at ss and the Liberty's max_capacitance, CLK
    high for the Liberty's min_pulse_width_high (xa) and 20 % less (xb), in share of VDD."""
    netlist = extracted("ANT_BUF_X1")
    corner = size.corners(["ss"])[0]
    folder = tmp_path_factory.mktemp("pulse_bench")
    (folder / "header.sp").write_text(corner.header())
    max_cap, high_ps = liberty_figures("ss", "ANT_BUF_X1")
    # the deck's pulses are cut flat where their ramps meet, which needs a high up to the ramp
    assert 0 < high_ps <= RAMP_PS
    found = run_deck(folder, "ant_buf_pulse.sp",
                     {"@HEADER@": str(folder / "header.sp"), "@NETLIST@": str(netlist),
                      "@LOAD@": f"{max_cap:.4f}f", "@HIGH@": f"{high_ps * 1e-12:.6e}",
                      "@SHORT@": f"{0.8 * high_ps * 1e-12:.6e}"})
    names = {f"clk{x}_{at}" for x in "ab" for at in ("rise", "fall")} | {"clka_top"}
    names |= {f"y{x}_{at}" for x in "ab" for at in ("rise", "held", "fall", "float")}
    assert names <= set(found), sorted(found)
    return {name: value / corner.vdd for name, value in found.items()}, high_ps


def test_the_pulse_deck_clock_is_high_for_the_liberty_figure(buf_pulse):
    found, high_ps = buf_pulse
    for name in ("clka_rise", "clka_fall", "clkb_rise", "clkb_fall"):
        assert found[name] == pytest.approx(0.5, abs=1e-3), name
    assert found["clka_top"] == pytest.approx(high_ps / RAMP_PS, abs=1e-3)


def test_y_within_its_band_with_clk_high_for_min_pulse_width_high(buf_pulse):
    found, _ = buf_pulse
    assert found["ya_rise"] >= 1 - BAND and found["ya_held"] >= 1 - BAND
    assert found["ya_fall"] <= BAND and found["ya_float"] <= BAND


def test_y_out_of_its_band_with_clk_high_20_percent_shorter(buf_pulse):
    found, _ = buf_pulse
    assert found["yb_rise"] < 1 - BAND or found["yb_held"] < 1 - BAND \
        or found["yb_fall"] > BAND or found["yb_float"] > BAND
