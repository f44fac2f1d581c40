"""Probes and figures of the delay, slew and energy tables, and of max_capacitance."""

from .stimuli import (BAND, PERIOD_PS, Clock, Probe, Signal, data_signal, every, phase_ps, ramp_ps,
                      warm_up)

# cycles of the clock probe: a warm-up pass from the DC start and a stop, then the cycles measured
RISE_CYCLE, AGAIN_CYCLE, FALL_CYCLE, REST_CYCLE = 2, 3, 5, 6


def clock_probe(cell, key, slew, load, rise_state, fall_state, rest=True):
    """A warm-up pass and a stop, then Y rises (RISE_CYCLE), passes again with Y at rest
    (AGAIN_CYCLE) and once more, falls (FALL_CYCLE) and stops again with Y at rest (REST_CYCLE).
    The data pins move in the middle of a low phase, so every cycle measured is followed by one
    with the same data, and no window of clock_figures holds a data edge. Without REST there is
    no AGAIN_CYCLE and no extra pass: Y falls one cycle sooner (meta "fall"), and the probe ends
    as the stop after that begins, after the precharge that follows Y's fall."""
    fall = FALL_CYCLE if rest else FALL_CYCLE - 1
    levels = [every(cell), frozenset()] + [rise_state] * (fall - RISE_CYCLE) + [fall_state] * 2
    half = phase_ps(slew)
    warm = warm_up(slew, RISE_CYCLE)
    clock = Clock(slew, half, half, len(levels), lows=warm, highs=warm)
    signals = {"CLK": clock.signal()}
    for pin in cell.data:
        signals[pin] = data_signal(clock, levels, pin)
    return Probe(key, signals, load, meta={"clock": clock, "rest": rest, "fall": fall,
                                           "stop": clock.end if rest else clock.rise(fall + 1)})


def clock_figures(view, probe, leak_pw):
    """Delays, slews and energies of the clock probe. Each clock edge's energy runs from the
    start of that edge to the start of the next, so that a cycle's two windows cover it once.
    `rise_cycle_fj` and `fall_cycle_fj` are the whole cycles in which Y switches, the precharge
    after it included, less the load's C V^2 where Y rises. The energies with Y at rest come
    from a probe with REST: CLK's rise and fall in a pass after a pass, and in a stop after a
    stop in the fall state."""
    key, vdd, clock, load = probe.key, view.vdd, probe.meta["clock"], probe.load_ff
    half = clock.half()

    def window(t0, t1):
        return view.internal_fj(key, t0 - half, t1 - half, leak_pw)

    out = {}
    for k, edge in ((RISE_CYCLE, "rise"), (probe.meta["fall"], "fall")):
        up, down = clock.rise(k), clock.fall(k)
        rising = edge == "rise"
        out[f"{edge}_ps"] = view.delay(key, up, rising, down)
        out[f"{edge}_slew_ps"] = view.transition(key, rising, up - half, down)
        load_fj = load * vdd * vdd if rising else 0.0
        out[f"{edge}_energy_fj"] = window(up, down) - load_fj
        out[f"{edge}_cycle_fj"] = window(up, clock.rise(k + 1)) - load_fj
    if probe.meta["rest"]:
        out["again_rise_fj"] = window(clock.rise(AGAIN_CYCLE), clock.fall(AGAIN_CYCLE))
        out["again_fall_fj"] = window(clock.fall(AGAIN_CYCLE), clock.rise(AGAIN_CYCLE + 1))
        out["rest_rise_fj"] = window(clock.rise(REST_CYCLE), clock.fall(REST_CYCLE))
        out["rest_fall_fj"] = view.internal_fj(key, clock.fall(REST_CYCLE) - half, clock.end, leak_pw)
    return out


def settle_probe(cell, key, slew, load, rise_state, fall_state):
    """A warm-up pass and a stop, then the same states on the library's own clock: 1 ns, half
    high, 50 % to 50 %."""
    levels = [every(cell), frozenset(), rise_state, fall_state]
    clock = Clock(slew, PERIOD_PS / 2, PERIOD_PS / 2, len(levels), lows={len(levels): PERIOD_PS})
    signals = {"CLK": clock.signal()}
    for pin in cell.data:
        signals[pin] = data_signal(clock, levels, pin)
    return Probe(key, signals, load, meta={"clock": clock, "stop": clock.end})


def settle_figure(view, probe, guard=0.0):
    """Time from CLK's rising 50 % point after which Y stays within its band up to CLK's falling
    50 % point, the worse of a rise and a fall; None if Y is out of its band then, or out of its
    band less GUARD (a share of VDD) while it floats after."""
    key, clock = probe.key, probe.meta["clock"]
    half = clock.half()
    worst = 0.0
    last = clock.cycles - 1
    for k, level in ((last - 1, 1), (last, 0)):
        settle = view.settle(key, level, clock.rise(k), clock.fall(k))
        if settle is None:
            return None
        floating = (clock.fall(k) + half, clock.rise(k + 1) - half if k < last else clock.end)
        if level and view.least(key, "y", *floating) < 1 - BAND + guard:
            return None
        if not level and view.most(key, "y", *floating) > BAND - guard:
            return None
        worst = max(worst, settle)
    return worst


def static_probe(cell, key, slew, load, margin_ps=1000):
    """A: low, high, low, high, low; Y falls at edges 1 and 3 and rises at 2 and 4."""
    half = phase_ps(slew, margin_ps)
    signal = Signal(0)
    times = [half * (k + 1) for k in range(5)]
    for k, t in enumerate(times):
        signal.to(t, slew, (k + 1) % 2)
    probe = Probe(key, {"A": signal}, load)
    probe.meta = {"times": times, "half": half, "stop": times[-1] + half}
    return probe


def static_figures(view, probe, load, leak_pw):
    key, vdd = probe.key, view.vdd
    times, half = probe.meta["times"], probe.meta["half"]
    slew_half = ramp_ps(probe.signals["A"].edges[0][1]) / 2
    out = {}
    for k, edge in ((2, "fall"), (3, "rise")):
        t50, until = times[k], times[k] + half - slew_half
        rising = edge == "rise"
        out[f"{edge}_ps"] = view.delay(key, t50, rising, until)
        out[f"{edge}_slew_ps"] = view.transition(key, rising, t50 - slew_half, until)
        out[f"{edge}_settle_ps"] = view.settle(key, int(rising), t50, until)
        start, end = t50 - slew_half, until
        energy = view.internal_fj(key, start, end, leak_pw)
        if rising:
            energy -= load * vdd * vdd
        out[f"{edge}_energy_fj"] = energy
    return out
