"""Characterisation of each cell on its extracted netlist; every figure goes to build/char/CORNER/NAME.json."""

import json
import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import edges, nblock, sizing
from .edges import BenchError, conducts

INPUT_SLEWS_PS = (10, 30, 100, 300, 1000)
CLOCK_SLEWS_PS = (10, 30, 100, 200, 300)
DATA_CONSTRAINT_SLEWS_PS = (10, 100, 1000)
CLOCK_CONSTRAINT_SLEWS_PS = (10, 100, 300)
SIDE_SLEW_PS = 100
ARC_CLOCK_SLEW_PS = 100
MIN_LOAD_FF = 1.0
LOAD_POINTS = 5
PERIOD_PS = 1000
SETTLE_PS = PERIOD_PS / 2
PUSH_OUT = 0.10
BAND = edges.RAIL_BAND
RESOLUTION_PS = 1.0
MAX_CAP_RATIO = 1.01
SETTLE_MARGIN_PS = 300
MAX_CAP_RANGE_FF = (1.0, 256.0)
PROBES_A_ROUND = 8
TMAX_PS = 100
ARC_TMAX_PS = 10
LEAKAGE_TMAX_PS = 1
QUIET_PS = 10_000
FLOAT_PS = 10_000
TRANSIENT_LIMIT = 15_000
WIDEN_LIMIT = 6
GUESS_SPAN_PS = 20
GUESS_SHARE = 0.25
OPTIONS = edges.OPTIONS


class CharError(RuntimeError):
    pass


# --- stimuli --------------------------------------------------------------------------------

def ramp_ps(slew_ps):
    """0-100 % time of a straight ramp with this 20-80 % slew."""
    return slew_ps / 0.6


@dataclass
class Signal:
    """A pin's level (0 or 1) over time: a start level and edges (50 % time, 20-80 % slew, level)."""
    start: int = 0
    edges: list = field(default_factory=list)

    def to(self, t50, slew_ps, level):
        if level != self.level:
            self.edges.append((t50, slew_ps, level))
        return self

    @property
    def level(self):
        return self.edges[-1][2] if self.edges else self.start

    def points(self, vdd):
        """PWL points; overlapping edges add, so a runt pulse flattens where they meet."""
        parts, previous = [], self.start
        for t50, slew, level in self.edges:
            width = ramp_ps(slew)
            parts.append((t50 - width / 2, width, level - previous))
            previous = level
        times = sorted({0.0} | {max(0.0, t) for t0, w, _ in parts for t in (t0, t0 + w)})

        def value(t):
            share = self.start + sum(step * min(1.0, max(0.0, (t - t0) / w)) for t0, w, step in parts)
            return min(1.0, max(0.0, share)) * vdd

        return [(t, value(t)) for t in times]


@dataclass
class Probe:
    """One transient of a batch: the inputs' waveforms, the load, and what its figures need."""
    key: str
    signals: dict
    load_ff: float
    meta: dict = field(default_factory=dict)


class Clock:
    """Cycle times of a clock that starts low: each cycle is a low phase, LOW_PS unless LOWS
    gives its own length, and a high phase of HIGH_PS. One more low phase ends it."""

    def __init__(self, slew_ps, low_ps, high_ps, cycles, lows=None):
        self.slew = slew_ps
        self.high = high_ps
        self.cycles = cycles
        self.lows = [low_ps] * (cycles + 1)
        for k, low in (lows or {}).items():
            self.lows[k] = low

    def begin(self, k):
        return sum(self.lows[:k]) + k * self.high

    def rise(self, k):
        return self.begin(k) + self.lows[k]

    def fall(self, k):
        return self.rise(k) + self.high

    def mid_low(self, k):
        return self.begin(k) + self.lows[k] / 2

    @property
    def end(self):
        return self.begin(self.cycles) + self.lows[self.cycles]

    def signal(self):
        signal = Signal(0)
        for k in range(self.cycles):
            signal.to(self.rise(k), self.slew, 1)
            signal.to(self.fall(k), self.slew, 0)
        return signal

    def half(self):
        return ramp_ps(self.slew) / 2


def phase_ps(slew_ps, margin_ps=1000):
    return max(PERIOD_PS / 2, ramp_ps(slew_ps) + margin_ps)


def data_signal(clock, levels, pin, slew_ps=SIDE_SLEW_PS):
    """An input set in the middle of each low phase to LEVELS[k] (a set of high pins)."""
    signal = Signal(0)
    for k, high in enumerate(levels):
        signal.to(clock.mid_low(k), slew_ps, int(pin in high))
    return signal


# --- decks ----------------------------------------------------------------------------------

@dataclass
class Netlist:
    cell: edges.Cell
    path: Path
    ports: list
    header: Path
    vdd: float


class Runner:
    """Runs probes in one folder and counts cell transients by kind. The probes of one call share
    a deck whose sources are PWLs of parameters, and run one after another with alterparam and
    reset, so that the models load once a batch. One deck with a cell instance a probe would
    cost more: every instance then takes the time steps of all the others."""

    def __init__(self, netlist, folder):
        self.netlist = netlist
        self.folder = Path(folder)
        self.counts = {}
        self.runs = 0
        self.retries = 0

    def run(self, kind, probes, stop_ps=None, tmax_ps=None):
        tmax_ps = tmax_ps or TMAX_PS
        for probe in probes:
            probe.meta.setdefault("stop", stop_ps)
        waves = {}
        if probes:
            found = self._deck(kind, probes, tmax_ps, lambda title, tmax: batch_deck(
                self.netlist, probes, title, tmax))
            waves = {probe.key: wave for probe, wave in zip(probes, found)}
        for probe in probes:
            counted = probe.meta.get("count_as", kind)
            self.counts[counted] = self.counts.get(counted, 0) + 1
        return View(waves, self.netlist.vdd)

    def _deck(self, kind, probes, tmax_ps, write):
        """Runs a deck; a time step too small for the models is tried once more with a tenth of
        the largest step."""
        self.runs += 1
        title = f"{kind}{self.runs}"
        for tmax in (tmax_ps, tmax_ps / 10):
            try:
                edges.run_ngspice(write(title, tmax), self.folder, title)
                break
            except BenchError as err:
                if "timestep too small" not in str(err).lower() or tmax < tmax_ps:
                    raise CharError(str(err)) from None
                self.retries += 1
        out = []
        for i, probe in enumerate(probes):
            try:
                wave = edges.read_wave(self.folder / f"{title}_{i}.wave")
            except BenchError as err:
                raise CharError(str(err)) from None
            out.append(edges.Wave({name.replace("_u)", f"_{probe.key})").replace("_u.", f"_{probe.key}."):
                                   values for name, values in wave.columns.items()}))
        return out


def batch_deck(netlist, probes, title, tmax_ps):
    """One cell and its sources, then a transient for each probe."""
    cell, vdd = netlist.cell, netlist.vdd
    pins = list(cell.inputs)
    tables = []
    for probe in probes:
        missing = [pin for pin in pins if pin not in probe.signals]
        if missing:
            raise CharError(f"{cell.name}: probe {probe.key} has no source for {', '.join(missing)}")
        tables.append({pin: probe.signals[pin].points(vdd) for pin in pins})
    size = max((len(points) for table in tables for points in table.values()), default=0)

    def params(i):
        out = {}
        stop = probes[i].meta["stop"]
        for pin, points in tables[i].items():
            padded = points + [(max(stop, points[-1][0]) + 1 + k, points[-1][1])
                               for k in range(size - len(points))]
            for j, (t, v) in enumerate(padded):
                out[f"t_{pin.lower()}_{j}"] = f"{t * 1e-12:.9e}"
                out[f"v_{pin.lower()}_{j}"] = f"{v:.6g}"
        out["cl"] = f"{probes[i].load_ff * 1e-15:.6e}"
        return out

    first = params(0)
    lines = [f"{cell.name} {title}", f".include {netlist.header}", f".include {netlist.path}"]
    lines += [f".param {name}={value}" for name, value in first.items()]
    nodes = []
    for port in netlist.ports:
        upper = port.upper()
        nodes.append({"Y": "y_u", "VDD": "vdd_u", "VSS": "0"}.get(upper, f"{upper.lower()}_u"))
    for pin in pins:
        pairs = " ".join(f"{{t_{pin.lower()}_{j}}} {{v_{pin.lower()}_{j}}}" for j in range(size))
        lines.append(f"V{pin}_u {pin.lower()}_u 0 PWL({pairs})")
    lines += [f"VSUP_u vdd_u 0 {vdd}", f"XD_u {' '.join(nodes)} {cell.name}"]
    columns = ["i(VSUP_u)"] + [f"i(V{pin}_u)" for pin in pins]
    if "Y" in (port.upper() for port in netlist.ports):
        lines.append("CL_u y_u 0 {cl}")
        columns.insert(0, "v(y_u)")
    if cell.tree is not None:
        columns += ["v(xd_u.dyn)", "v(xd_u.fb)", "v(xd_u.foot)"]
    lines += [f".option {OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"]
    for i, probe in enumerate(probes):
        if i:
            lines += [f"alterparam {name}={value}" for name, value in params(i).items()]
            lines.append("reset")
        lines += [f"tran 1p {probe.meta['stop']:.3f}p 0 {tmax_ps:g}p",
                  f"wrdata {title}_{i}.wave {' '.join(columns)}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class View:
    """Waveforms of each probe, by its key."""

    def __init__(self, waves, vdd):
        self.waves = waves
        self.vdd = vdd

    def y(self, key):
        return f"v(y_{key})"

    def delay(self, key, t50, rising, until):
        return edges.delay_after(self.waves[key], self.y(key), self.vdd, rising, t50, until)

    def transition(self, key, rising, t0, until):
        low, high = 0.2 * self.vdd, 0.8 * self.vdd
        first = self.waves[key].crossing(self.y(key), low if rising else high, rising, t0, until)
        if first is None:
            return None
        last = self.waves[key].crossing(self.y(key), high if rising else low, rising, first, until)
        return None if last is None else last - first

    def settle(self, key, level, t0, t1):
        """Time after T0 from which Y stays within the band of LEVEL (0 or 1) up to T1, or None."""
        times, values = self.waves[key].time, self.waves[key].column(self.y(key))
        target, band = level * self.vdd, BAND * self.vdd
        if abs(self.waves[key].at(self.y(key), t1) - target) > band:
            return None
        last_out = None
        for i, (t, v) in enumerate(zip(times, values)):
            if t0 <= t <= t1 and abs(v - target) > band:
                last_out = i
        if last_out is None:
            return 0.0
        # interpolate the last entry into the band
        t_out, v_out = times[last_out], values[last_out]
        t_next, v_next = times[last_out + 1], values[last_out + 1]
        edge = target + band if v_out > target else target - band
        t_in = t_out + (edge - v_out) / (v_next - v_out) * (t_next - t_out)
        return t_in - t0

    def level(self, key, t):
        return self.waves[key].at(self.y(key), t) / self.vdd

    def least(self, key, node, t0, t1):
        return min(self.waves[key].window(self.node(key, node), t0, t1)) / self.vdd

    def most(self, key, node, t0, t1):
        return max(self.waves[key].window(self.node(key, node), t0, t1)) / self.vdd

    def nodes(self, key):
        """.nodeset names of Y and the inner nodes, by their waveform columns."""
        out = {"v(y)": self.y(key)}
        for node in ("dyn", "fb", "foot"):
            column = f"v(xd_{key}.{node})"
            if column in self.waves[key].columns:
                out[f"v(xd.{node})"] = column
        return out

    def node(self, key, node):
        return self.y(key) if node == "y" else f"v(xd_{key}.dyn)"

    def supply_fj(self, key, t0, t1):
        """Energy that VDD delivers over [T0, T1], fJ."""
        return -self.waves[key].integral(f"i(VSUP_{key})", t0, t1) * self.vdd * 1e3

    def internal_fj(self, key, t0, t1, leak_pw):
        """VDD's energy over [T0, T1] less leakage at LEAK_PW (pW x ps = 1e-9 fJ)."""
        return self.supply_fj(key, t0, t1) - leak_pw * (t1 - t0) * 1e-9

    def supply_pw(self, key, t0, t1):
        return -self.waves[key].integral(f"i(VSUP_{key})", t0, t1) / (t1 - t0) * self.vdd * 1e12

    def charge_ff(self, key, pin, t0, t1):
        """Charge that PIN's source delivers over [T0, T1] divided by VDD, fF."""
        return -self.waves[key].integral(f"i(V{pin}_{key})", t0, t1) / self.vdd * 1e3


# --- cells ----------------------------------------------------------------------------------

def function(tree):
    """Liberty function of an N-block."""
    if isinstance(tree, nblock.Leaf):
        return tree.pin
    joined = [function(part) for part in tree.parts]
    joined = [f"({text})" if isinstance(part, (nblock.Series, nblock.Parallel)) else text
              for part, text in zip(tree.parts, joined)]
    return (" & " if isinstance(tree, nblock.Series) else " | ").join(joined)


def lef_area(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"MACRO\s+{cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise CharError(f"{path}: no SIZE for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def passing(cell):
    return [s for s in edges.states(cell.tree) if conducts(cell.tree, s)]


def stopping(cell):
    return [s for s in edges.states(cell.tree) if not conducts(cell.tree, s)]


def every(cell):
    return frozenset(cell.data)


def side_states(cell, pin):
    """States of the other inputs in which PIN alone decides the N-block."""
    others = [s for s in edges.states(cell.tree) if pin not in s]
    return [s for s in others if not conducts(cell.tree, s) and conducts(cell.tree, s | {pin})]


def name(state):
    return edges.state_name(state)


# --- CLK to Y -------------------------------------------------------------------------------

RISE_CYCLE, AGAIN_CYCLE, FALL_CYCLE, REST_CYCLE = 3, 4, 5, 6


def clock_probe(cell, key, slew, load, rise_state, fall_state):
    """Two warm-up cycles and a stop, then Y rises (RISE_CYCLE), passes again with Y at rest
    (AGAIN_CYCLE), falls (FALL_CYCLE) and stops again with Y at rest (REST_CYCLE)."""
    none = frozenset()
    levels = [none, every(cell), none, rise_state, rise_state, fall_state, none]
    half = phase_ps(slew)
    clock = Clock(slew, half, half, len(levels))
    signals = {"CLK": clock.signal()}
    for pin in cell.data:
        signals[pin] = data_signal(clock, levels, pin)
    return Probe(key, signals, load, meta={"clock": clock, "stop": clock.end})


def clock_figures(view, probe, leak_pw):
    """Delays, slews and energies of the clock probe. Each clock edge's energy runs from the
    start of that edge to the start of the next, so that a cycle's two windows cover it once."""
    key, vdd, clock, load = probe.key, view.vdd, probe.meta["clock"], probe.load_ff
    half = clock.half()
    out = {}
    for k, edge in ((RISE_CYCLE, "rise"), (FALL_CYCLE, "fall")):
        up, down = clock.rise(k), clock.fall(k)
        rising = edge == "rise"
        out[f"{edge}_ps"] = view.delay(key, up, rising, down)
        out[f"{edge}_slew_ps"] = view.transition(key, rising, up - half, down)
        energy = view.internal_fj(key, up - half, down - half, leak_pw)
        out[f"{edge}_energy_fj"] = energy - (load * vdd * vdd if rising else 0.0)

    def window(t0, t1):
        return view.internal_fj(key, t0 - half, t1 - half, leak_pw)

    out["again_rise_fj"] = window(clock.rise(AGAIN_CYCLE), clock.fall(AGAIN_CYCLE))
    out["again_fall_fj"] = window(clock.fall(AGAIN_CYCLE), clock.rise(FALL_CYCLE))
    out["rest_rise_fj"] = window(clock.rise(REST_CYCLE), clock.fall(REST_CYCLE))
    out["rest_fall_fj"] = view.internal_fj(key, clock.fall(REST_CYCLE) - half, clock.end, leak_pw)
    return out


def settle_probe(cell, key, slew, load, rise_state, fall_state):
    """The same states on the library's own clock: 1 ns, half high, 50 % to 50 %."""
    none = frozenset()
    levels = [none, every(cell), none, rise_state, fall_state]
    clock = Clock(slew, PERIOD_PS / 2, PERIOD_PS / 2, len(levels), lows={len(levels): PERIOD_PS})
    signals = {"CLK": clock.signal()}
    for pin in cell.data:
        signals[pin] = data_signal(clock, levels, pin)
    return Probe(key, signals, load, meta={"clock": clock, "stop": clock.end})


def settle_figure(view, probe):
    """Time from CLK's rising 50 % point after which Y stays within its band up to CLK's falling
    50 % point, the worse of a rise and a fall; None if Y is out of its band then or while it
    floats after."""
    key, clock = probe.key, probe.meta["clock"]
    half = clock.half()
    worst = 0.0
    for k, level in ((3, 1), (4, 0)):
        settle = view.settle(key, level, clock.rise(k), clock.fall(k))
        if settle is None:
            return None
        floating = (clock.fall(k) + half, clock.rise(k + 1) - half if k < 4 else clock.end)
        if level and view.least(key, "y", *floating) < 1 - BAND:
            return None
        if not level and view.most(key, "y", *floating) > BAND:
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


# --- one cell at one corner -----------------------------------------------------------------

class Characteriser:
    def __init__(self, netlist, folder, area):
        self.netlist = netlist
        self.cell = netlist.cell
        self.runner = Runner(netlist, folder)
        self.area = area
        self.vdd = netlist.vdd
        self.leak_pw = 0.0
        self.slews = INPUT_SLEWS_PS if self.cell.static else CLOCK_SLEWS_PS

    # leakage: the DC operating point of each state, from the nodes that a transient leaves
    def leakage(self):
        cell = self.cell
        states = []
        if cell.static:
            for level in (0, 1):
                states.append(("A" if level else "!A", {"A": level}, 1 - level))
        else:
            for state in edges.states(cell.tree):
                levels = {"CLK": 1, **{pin: int(pin in state) for pin in cell.data}}
                states.append((_when(["CLK"] + cell.data, {"CLK"} | state), levels,
                               int(conducts(cell.tree, state))))
            for state in edges.states(cell.tree):
                for held in (0, 1):
                    levels = {"CLK": 0, **{pin: int(pin in state) for pin in cell.data}}
                    states.append((_when(["CLK"] + cell.data + ["Y"], state | ({"Y"} if held else set())),
                                   levels, held))
        probes = [self._state_probe(levels, y, f"l{i}") for i, (_, levels, y) in enumerate(states)]
        view = self.runner.run("leakage", probes)
        out = []
        for probe, (when, levels, y) in zip(probes, states):
            nodes = {node: view.waves[probe.key].at(column, probe.meta["stop"])
                     for node, column in view.nodes(probe.key).items()}
            power, level = self._operating_point(levels, nodes, None)
            held = abs(level - y * self.vdd) > self.vdd / 2
            how = "operating point"
            if held and levels.get("CLK", 0):
                # a floating dyn falls to the pass state at DC, and holding Y there would count
                # the crowbar current as leakage: the state is read from a transient instead
                power, how = self._transient_leakage(levels), "transient"
            elif held:
                power, how = self._operating_point(levels, nodes, y * self.vdd)[0], "Y held"
            out.append({"when": when, "value": round(power, 3), "from": how})
        self.leak_pw = sum(item["value"] for item in out) / len(out)
        return out

    def _state_probe(self, levels, y, key):
        """Inputs at LEVELS after an evaluation that left Y at Y."""
        cell = self.cell
        if cell.static:
            signal = Signal(1 - levels["A"]).to(1000, SIDE_SLEW_PS, levels["A"])
            return Probe(key, {"A": signal}, MIN_LOAD_FF, meta={"stop": 3000})
        if levels["CLK"]:
            signals = {"CLK": Signal(0).to(1000, SIDE_SLEW_PS, 1)}
            for pin in cell.data:
                signals[pin] = Signal(levels[pin])
            return Probe(key, signals, MIN_LOAD_FF, meta={"stop": 3000})
        clock = Clock(SIDE_SLEW_PS, 1000, 1000, 1)
        source = every(cell) if y else frozenset()
        signals = {"CLK": clock.signal()}
        for pin in cell.data:
            signals[pin] = Signal(int(pin in source)).to(clock.fall(0) + 500, SIDE_SLEW_PS, levels[pin])
        return Probe(key, signals, MIN_LOAD_FF, meta={"stop": clock.fall(0) + 2000})

    def _transient_leakage(self, levels):
        """Power of every source averaged over the last quarter of a 10 ns high phase, in pW.
        The trapezoidal rule rings on the small currents at a coarse step (up to twice the
        figure at 10 ps), so this run takes a 1 ps step."""
        signals = {"CLK": Signal(0).to(1000, SIDE_SLEW_PS, 1)}
        for pin in self.cell.data:
            signals[pin] = Signal(levels[pin])
        probe = Probe("t", signals, MIN_LOAD_FF, meta={"stop": 1000 + QUIET_PS})
        view = self.runner.run("leakage", [probe], tmax_ps=LEAKAGE_TMAX_PS)
        t0, t1 = 1000 + QUIET_PS * 0.75, 1000 + QUIET_PS
        power = view.supply_pw("t", t0, t1)
        for pin, level in levels.items():
            power -= view.waves["t"].integral(f"i(V{pin}_t)", t0, t1) / (t1 - t0) * level * self.vdd * 1e12
        return power

    def _operating_point(self, levels, nodes, hold_y):
        """Power of every source at the DC operating point (pW) and Y there; HOLD_Y holds Y
        with a source whose own power is left out."""
        self.runner.runs += 1
        title = f"leakage_op{self.runner.runs}"
        netlist, vdd = self.netlist, self.vdd
        lines = [f"{self.cell.name} {title}", f".include {netlist.header}", f".include {netlist.path}",
                 f"VSUP vdd 0 {vdd}"]
        sources = ["VSUP"]
        ports = []
        for port in netlist.ports:
            upper = port.upper()
            if upper in levels:
                lines.append(f"V{upper} {upper.lower()} 0 {levels[upper] * vdd:g}")
                sources.append(f"V{upper}")
            ports.append({"Y": "y", "VDD": "vdd", "VSS": "0"}.get(upper, upper.lower()))
        lines.append(f"XD {' '.join(ports)} {self.cell.name}")
        if hold_y is not None:
            lines.append(f"VY y 0 {hold_y:g}")
        lines += [f".nodeset {name}={value:.6g}" for name, value in nodes.items()]
        lines += [f".option {OPTIONS}", ".control", "set num_threads=1", "op",
                  "print " + " ".join(f"i({source})" for source in sources) + " v(y)", ".endc", ".end"]
        try:
            edges.run_ngspice("\n".join(lines) + "\n", self.runner.folder, title)
        except BenchError as err:
            raise CharError(str(err)) from None
        text = (self.runner.folder / f"{title}.out").read_text()
        found = dict((name.lower(), float(value)) for name, value in
                     re.findall(r"^(\S+)\s*=\s*([-+\d.eE]+)\s*$", text, re.MULTILINE))
        try:
            power = -found["i(vsup)"] * vdd
            for source in sources[1:]:
                power -= found[f"i({source.lower()})"] * levels[source[1:]] * vdd
            level = found["v(y)"]
        except KeyError as err:
            raise CharError(f"{self.runner.folder / title}.out: no {err.args[0]} at the operating point") \
                from None
        return power * 1e12, level

    # input capacitance: charge over swing
    def capacitance(self):
        cell = self.cell
        probes = []
        slew = SIDE_SLEW_PS
        start, gap = 1000.0, 2000.0
        if cell.static:
            signal = Signal(0).to(start, slew, 1).to(start + gap, slew, 0)
            probes.append(Probe("c0", {"A": signal}, MIN_LOAD_FF,
                                meta={"pin": "A", "edges": [(start, "rise"), (start + gap, "fall")]}))
        else:
            for pin in cell.inputs:
                others = [p for p in cell.data if p != pin]
                for state in edges.states(nblock.Parallel(tuple(nblock.Leaf(p) for p in others))) \
                        if others else [frozenset()]:
                    key = f"c{len(probes)}"
                    signals = {}
                    if pin == "CLK":
                        signals["CLK"] = Signal(0).to(start, slew, 1).to(start + gap, slew, 0)
                        for other in cell.data:
                            signals[other] = Signal(int(other in state))
                        marks = [(start, "rise"), (start + gap, "fall")]
                    else:
                        # rising and falling while CLK is low, rising again while it is high
                        signals["CLK"] = Signal(0).to(start + 2.5 * gap, slew, 1)
                        for other in others:
                            signals[other] = Signal(int(other in state))
                        signals[pin] = Signal(0).to(start, slew, 1).to(start + gap, slew, 0) \
                            .to(start + 3.5 * gap, slew, 1)
                        marks = [(start, "rise"), (start + gap, "fall"), (start + 3.5 * gap, "rise")]
                    probes.append(Probe(key, signals, MIN_LOAD_FF,
                                        meta={"pin": pin, "edges": marks}))
        stop = start + 4.5 * gap
        view = self.runner.run("capacitance", probes, stop)
        found = {}
        for probe in probes:
            for t50, edge in probe.meta["edges"]:
                t0 = t50 - ramp_ps(slew) / 2
                charge = view.charge_ff(probe.key, probe.meta["pin"], t0, t0 + gap / 2)
                found.setdefault(probe.meta["pin"], {}).setdefault(edge, []).append(abs(charge))
        return {pin: {edge: round(sum(v) / len(v), 4) for edge, v in sides.items()}
                for pin, sides in found.items()}

    # max_capacitance: settling inside half the period at the slowest edge
    def settling(self, loads, states):
        """Settling time of each load, None where Y misses its band; ANT cells on the 1 ns
        clock itself, static cells after an input edge that stays."""
        slew = self.slews[-1]
        if self.cell.static:
            probes = [static_probe(self.cell, f"m{i}", slew, load, SETTLE_MARGIN_PS)
                      for i, load in enumerate(loads)]
        else:
            probes = [settle_probe(self.cell, f"m{i}", slew, load, *states) for i, load in enumerate(loads)]
        view = self.runner.run("max_capacitance", probes)
        out = []
        for probe in probes:
            if self.cell.static:
                figures = static_figures(view, probe, probe.load_ff, self.leak_pw)
                settles = [figures["rise_settle_ps"], figures["fall_settle_ps"]]
                out.append(None if None in settles else max(settles))
            else:
                out.append(settle_figure(view, probe))
        return out

    def max_capacitance(self, states):
        low, high = MAX_CAP_RANGE_FF
        settle_at_low = self.settling([low], states)[0]
        if settle_at_low is None or settle_at_low > SETTLE_PS:
            raise CharError(f"{self.cell.name}: Y does not settle within {SETTLE_PS:g} ps "
                            f"even at {low:g} fF")
        high_fails = False
        while high / low > MAX_CAP_RATIO:
            ratio = (high / low) ** (1 / (PROBES_A_ROUND + 1))
            loads = [low * ratio ** (i + 1) for i in range(PROBES_A_ROUND)]
            if not high_fails:
                loads.append(high)
            settles = self.settling(loads, states)
            failed = None
            for load, settle in zip(loads, settles):
                if settle is not None and settle <= SETTLE_PS:
                    low, settle_at_low = load, settle
                else:
                    failed = load
                    break
            if failed is None and not high_fails:
                raise CharError(f"{self.cell.name}: Y settles even at {high:g} fF")
            if failed is not None:
                high, high_fails = failed, True
        return round(math.floor(low * 100) / 100, 2), settle_at_low

    # slowest side states at the middle point
    def slowest_states(self, load):
        cell = self.cell
        slew = self.slews[len(self.slews) // 2]
        probes, kinds = [], []
        for state in passing(cell):
            probes.append(clock_probe(cell, f"s{len(probes)}", slew, load, state, frozenset()))
            kinds.append(("rise", state))
        for state in stopping(cell):
            probes.append(clock_probe(cell, f"s{len(probes)}", slew, load, every(cell), state))
            kinds.append(("fall", state))
        view = self.runner.run("states", probes)
        found = {"rise": [], "fall": []}
        for probe, (edge, state) in zip(probes, kinds):
            found[edge].append((state, clock_figures(view, probe, self.leak_pw)[f"{edge}_ps"]))
        return (slowest(found["rise"], f"{cell.name} rise of Y"),
                slowest(found["fall"], f"{cell.name} fall of Y"))

    # delay, slew and energy tables
    def clock_grid(self, loads, states):
        tables = _tables(["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                          "rise_energy", "fall_energy"], len(self.slews), len(loads))
        rest = {key: [] for key in ("again_rise_fj", "again_fall_fj", "rest_rise_fj", "rest_fall_fj")}
        for row, slew in enumerate(self.slews):
            if self.cell.static:
                probes = [static_probe(self.cell, f"g{column}", slew, load)
                          for column, load in enumerate(loads)]
            else:
                probes = [clock_probe(self.cell, f"g{column}", slew, load, *states)
                          for column, load in enumerate(loads)]
            view = self.runner.run("clock_arcs", probes, tmax_ps=ARC_TMAX_PS)
            for column, probe in enumerate(probes):
                if self.cell.static:
                    figures = static_figures(view, probe, probe.load_ff, self.leak_pw)
                else:
                    figures = clock_figures(view, probe, self.leak_pw)
                    if column == 0:
                        # Y at rest: the clock pin's own energy, at the lightest load
                        for key in rest:
                            rest[key].append(figures[key])
                for edge in ("rise", "fall"):
                    for name_, source in ((f"cell_{edge}", f"{edge}_ps"),
                                          (f"{edge}_transition", f"{edge}_slew_ps"),
                                          (f"{edge}_energy", f"{edge}_energy_fj")):
                        value = figures[source]
                        if value is None:
                            raise CharError(f"{self.cell.name}: no {name_} at {slew} ps, "
                                            f"{probe.load_ff:g} fF")
                        tables[name_][row][column] = value
        return tables, rest

    # rising data to Y while CLK is high
    def data_arcs(self, loads):
        cell = self.cell
        arcs = {}
        for pin in cell.data:
            sides = side_states(cell, pin)
            # slowest side state at the middle point
            slew = INPUT_SLEWS_PS[len(INPUT_SLEWS_PS) // 2]
            if len(sides) > 1:
                probes = [self._data_probe(pin, side, slew, loads[len(loads) // 2], f"d{i}")
                          for i, side in enumerate(sides)]
                view = self.runner.run("states", probes, probes[0].meta["stop"])
                side = slowest([(state, self._data_figures(view, p)["rise_ps"])
                                for state, p in zip(sides, probes)], f"{cell.name} rise of Y from {pin}")
            else:
                side = sides[0]
            tables = _tables(["cell_rise", "rise_transition", "rise_energy"], len(INPUT_SLEWS_PS), len(loads))
            for row, slew in enumerate(INPUT_SLEWS_PS):
                probes = [self._data_probe(pin, side, slew, load, f"d{column}")
                          for column, load in enumerate(loads)]
                view = self.runner.run("data_arcs", probes, probes[0].meta["stop"], ARC_TMAX_PS)
                for column, probe in enumerate(probes):
                    figures = self._data_figures(view, probe)
                    for name_, source in (("cell_rise", "rise_ps"), ("rise_transition", "rise_slew_ps"),
                                          ("rise_energy", "rise_energy_fj")):
                        if figures[source] is None:
                            raise CharError(f"{cell.name}: no {name_} from {pin} at {slew} ps")
                        tables[name_][row][column] = figures[source]
            arcs[pin] = (side, tables)
        return arcs

    def _data_probe(self, pin, side, slew, load, key):
        """Y low from a stop after a stop, then PIN rises with SIDE high while CLK is high."""
        cell = self.cell
        half = phase_ps(max(slew, ARC_CLOCK_SLEW_PS), 1500)
        clock = Clock(ARC_CLOCK_SLEW_PS, half, half, 4)
        levels = [every(cell), side, side, side]
        signals = {"CLK": clock.signal()}
        for other in cell.data:
            signals[other] = data_signal(clock, levels, other)
        late = clock.rise(3) + clock.half() + 400 + ramp_ps(slew) / 2
        signals[pin] = data_signal(clock, levels, pin).to(late, slew, 1)
        return Probe(key, signals, load, meta={"clock": clock, "late": late, "slew": slew,
                                               "stop": clock.end})

    def _data_figures(self, view, probe):
        key, vdd, clock = probe.key, view.vdd, probe.meta["clock"]
        late, slew = probe.meta["late"], probe.meta["slew"]
        until = clock.fall(3) - clock.half()
        start = late - ramp_ps(slew) / 2
        energy = view.internal_fj(key, start, until, self.leak_pw)
        energy -= probe.load_ff * vdd * vdd
        return {"rise_ps": view.delay(key, late, True, until),
                "rise_slew_ps": view.transition(key, True, start, until),
                "rise_energy_fj": energy}

    # data pins' own energy: rising and falling while CLK is low and Y rests
    def pin_energy(self):
        cell = self.cell
        probes = []
        for pin in cell.data:
            for slew in INPUT_SLEWS_PS:
                gap = ramp_ps(slew) + 1000
                clock = Clock(SIDE_SLEW_PS, 2000 + 2 * gap, 1000, 2)
                levels = [every(cell), frozenset()]
                signals = {"CLK": clock.signal()}
                for other in cell.data:
                    signals[other] = data_signal(clock, levels, other)
                up = clock.fall(0) + 1000
                signals[pin] = data_signal(clock, levels, pin).to(up, slew, 1).to(up + gap, slew, 0)
                probes.append(Probe(f"e{len(probes)}", signals, MIN_LOAD_FF,
                                    meta={"pin": pin, "slew": slew, "edges": (up, up + gap),
                                          "stop": clock.end}))
        view = self.runner.run("pin_energy", probes)
        out = {pin: [{"when": None, "slews_ps": list(INPUT_SLEWS_PS), "rise": [], "fall": []}]
               for pin in cell.data}
        for probe in probes:
            width = ramp_ps(probe.meta["slew"])
            for edge, t50 in zip(("rise", "fall"), probe.meta["edges"]):
                t0, t1 = t50 - width / 2, t50 + width / 2 + 500
                energy = view.internal_fj(probe.key, t0, t1, self.leak_pw)
                out[probe.meta["pin"]][0][edge].append(round(energy, 4))
        return out

    # constraints
    def constraints(self, loads, delay_ps):
        """Every point at the lightest and at the heaviest load, the worse kept, because
        Liberty's constraint tables have no load index. The heavy search starts around the
        light one's figure."""
        light, heavy = loads[0], loads[-1]
        first = []
        for pin in self.cell.data:
            side = side_states(self.cell, pin)[0]
            first += [Search(self, kind, pin, side, data_slew, clock_slew, light, delay_ps)
                      for kind in CONSTRAINT_KINDS for data_slew in DATA_CONSTRAINT_SLEWS_PS
                      for clock_slew in CLOCK_CONSTRAINT_SLEWS_PS]
        bisect(self.runner, first)
        second = [Search(self, s.kind, s.pin, s.side, s.data_slew, s.clock_slew, heavy, delay_ps,
                         guess=s.value) for s in first]
        bisect(self.runner, second)
        searches = first + second
        out = []
        for pin in self.cell.data:
            for kind in CONSTRAINT_KINDS:
                found = [s for s in searches if s.pin == pin and s.kind == kind]

                def table(at):
                    return [[round(max(s.value for s in found if s.load in at
                                       and s.data_slew == d and s.clock_slew == c), 2)
                             for c in CLOCK_CONSTRAINT_SLEWS_PS] for d in DATA_CONSTRAINT_SLEWS_PS]

                out.append({"pin": pin, "related": "CLK", "type": kind,
                            "data_edge": "fall" if kind.endswith("rising") else "rise",
                            "data_slews_ps": list(DATA_CONSTRAINT_SLEWS_PS),
                            "clock_slews_ps": list(CLOCK_CONSTRAINT_SLEWS_PS),
                            "values_ps": table((light, heavy)), "loads_ff": [light, heavy],
                            "by_load_ps": {f"{load:g}": table((load,)) for load in (light, heavy)}})
        return out

    # CLK low time after which a stop is right (C5)
    def min_low(self):
        searches = [LowSearch(self, slew, load) for slew in CLOCK_SLEWS_PS
                    for load in (MIN_LOAD_FF, edges.BENCH_LOAD_FF)]
        bisect(self.runner, searches)
        return max(s.value for s in searches), [
            {"slew_ps": s.clock_slew, "load_ff": s.load, "low_ps": round(s.value, 2)} for s in searches]

    def reference(self, slew, load, rising):
        loads, tables = self.grid
        return tables["cell_rise" if rising else "cell_fall"][self.slews.index(slew)][loads.index(load)]

    def run(self):
        cell = self.cell
        result = {"cell": cell.name, "kind": "static" if cell.static else "ant",
                  "inputs": list(cell.inputs), "clock": None if cell.static else "CLK",
                  "output": "Y", "area_um2": self.area}
        result["max_transition_ps"] = {pin: (CLOCK_SLEWS_PS if pin == "CLK" else INPUT_SLEWS_PS)[-1]
                                       for pin in cell.inputs}
        result["leakage_pw"] = self.leakage()
        result["capacitance_ff"] = self.capacitance()
        if cell.static:
            result["function"] = "!A"
            states = None
        else:
            result["function"] = function(cell.tree)
            states = self.slowest_states(edges.BENCH_LOAD_FF)
        max_cap, settle = self.max_capacitance(states)
        result["max_capacitance_ff"] = max_cap
        result["settle_ps"] = round(settle, 2)
        loads = [round(MIN_LOAD_FF * (max_cap / MIN_LOAD_FF) ** (i / (LOAD_POINTS - 1)), 4)
                 for i in range(LOAD_POINTS)]
        loads[-1] = max_cap
        tables, rest = self.clock_grid(loads, states)
        self.grid = (loads, tables)
        arc = {"related": "A" if cell.static else "CLK",
               "type": "combinational" if cell.static else "rising_edge",
               "sense": "negative_unate" if cell.static else "non_unate",
               "slews_ps": list(self.slews), "loads_ff": loads}
        if states:
            arc["states"] = {"rise": name(states[0]), "fall": name(states[1])}
        for key, table in tables.items():
            arc[f"{key}_fj" if key.endswith("energy") else f"{key}_ps"] = _rounded(table)
        result["arcs"] = [arc]
        result["pin_energy_fj"] = {}
        if not cell.static:
            # CLK with Y at rest: a pass after a pass, and a stop after a stop
            logic = result["function"] if len(cell.data) == 1 else f"({result['function']})"
            result["pin_energy_fj"]["CLK"] = [
                {"when": f"{logic} & Y", "slews_ps": list(CLOCK_SLEWS_PS),
                 "rise": _rounded(rest["again_rise_fj"]), "fall": _rounded(rest["again_fall_fj"])},
                {"when": f"!{logic} & !Y", "slews_ps": list(CLOCK_SLEWS_PS),
                 "rise": _rounded(rest["rest_rise_fj"]), "fall": _rounded(rest["rest_fall_fj"])}]
            for pin, (side, data_tables) in self.data_arcs(loads).items():
                result["arcs"].append({
                    "related": pin, "type": "combinational", "sense": "positive_unate",
                    "slews_ps": list(INPUT_SLEWS_PS), "loads_ff": loads, "states": {"rise": name(side)},
                    "cell_rise_ps": _rounded(data_tables["cell_rise"]),
                    "rise_transition_ps": _rounded(data_tables["rise_transition"]),
                    "rise_energy_fj": _rounded(data_tables["rise_energy"])})
            result["pin_energy_fj"].update(self.pin_energy())
            middle = len(self.slews) // 2
            delay = max(tables["cell_rise"][middle][2], tables["cell_fall"][middle][2])
            result["constraints"] = self.constraints(loads, delay)
            result["min_pulse_width_high_ps"] = round(settle, 2)
            low, lows = self.min_low()
            result["min_pulse_width_low_ps"] = round(low, 2)
            result["low_times"] = lows
        result["transients"] = sum(self.runner.counts.values())
        result["transients_by_kind"] = dict(self.runner.counts)
        result["ngspice_runs"] = self.runner.runs
        result["retried_runs"] = self.runner.retries
        return result


CONSTRAINT_KINDS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


def slowest(found, what):
    """The state of the largest delay in [(state, delay)]; a missing delay fails."""
    if not found:
        raise CharError(f"{what}: no state to pick from")
    for state, delay in found:
        if delay is None or math.isnan(delay):
            raise CharError(f"{what}: no delay in state {name(state)}")
    return max(found, key=lambda item: item[1])[0]


def _when(pins, high):
    return " & ".join(pin if pin in high else f"!{pin}" for pin in pins)


def _tables(names, rows, columns):
    return {n: [[None] * columns for _ in range(rows)] for n in names}


def _rounded(table):
    if table and isinstance(table[0], list):
        return [[round(v, 4) for v in row] for row in table]
    return [round(v, 4) for v in table]


# --- searches -------------------------------------------------------------------------------

class Bracket:
    """A search for the point where a cell starts to work, to RESOLUTION_PS, from either side."""
    value = None

    def bounds(self):
        raise NotImplementedError

    def probe(self, x, key):
        raise NotImplementedError

    def works(self, view, probe):
        raise NotImplementedError


def bisect(runner, searches):
    """Bisect every search in step: one deck a step holds each search's next point."""
    state = {}
    for s in searches:
        lo, hi = s.bounds()
        state[id(s)] = [lo, hi, None, None]
    # ends first, widened until they differ
    for widen in range(WIDEN_LIMIT + 1):
        pending = [s for s in searches if state[id(s)][2] is None or state[id(s)][3] is None
                   or state[id(s)][2] == state[id(s)][3]]
        if not pending:
            break
        if widen == WIDEN_LIMIT:
            s = pending[0]
            raise CharError(f"{s.describe()}: the cell {'works' if state[id(s)][2] else 'fails'} "
                            f"from {state[id(s)][0]:.0f} to {state[id(s)][1]:.0f} ps")
        probes, owners = [], []
        for s in pending:
            st = state[id(s)]
            if st[2] is not None and st[2] == st[3]:
                span = st[1] - st[0]
                low, high = s.window()
                wider = max(st[0] - span, low), min(st[1] + span, high)
                if wider == (st[0], st[1]):
                    raise CharError(f"{s.describe()}: the cell {'works' if st[2] else 'fails'} "
                                    f"from {st[0]:.0f} to {st[1]:.0f} ps")
                st[0], st[1] = wider
            for end, x in ((2, st[0]), (3, st[1])):
                probes.append(s.probe(x, f"b{len(probes)}"))
                owners.append((s, end))
        view = runner.run(searches[0].kind_name, probes)
        for probe, (s, end) in zip(probes, owners):
            state[id(s)][end] = s.works(view, probe)
    # then halve until the step is small enough
    while True:
        pending = [s for s in searches if state[id(s)][1] - state[id(s)][0] > RESOLUTION_PS]
        if not pending:
            break
        probes = [s.probe((state[id(s)][0] + state[id(s)][1]) / 2, f"b{i}")
                  for i, s in enumerate(pending)]
        view = runner.run(searches[0].kind_name, probes)
        for s, probe in zip(pending, probes):
            st = state[id(s)]
            middle = (st[0] + st[1]) / 2
            if s.works(view, probe) == st[2]:
                st[0] = middle
            else:
                st[1] = middle
    for s in searches:
        lo, hi, works_lo, _ = state[id(s)]
        s.value = lo if works_lo else hi
        s.value = s.report(s.value)


class Search(Bracket):
    """One setup or hold point. X is the data edge's 50 % time after the related CLK edge's."""

    kind_name = "constraints"

    def __init__(self, owner, kind, pin, side, data_slew, clock_slew, load, delay_ps, guess=None):
        self.guess = guess
        self.owner = owner
        self.kind = kind
        self.pin = pin
        self.side = side
        self.data_slew = data_slew
        self.clock_slew = clock_slew
        self.load = load
        self.delay = delay_ps

    def describe(self):
        return (f"{self.owner.cell.name} {self.kind} of {self.pin} at data {self.data_slew} ps, "
                f"CLK {self.clock_slew} ps")

    def window(self):
        """Data edge times, relative to the related CLK edge, that stay inside their phase."""
        half = phase_ps(max(self.clock_slew, self.data_slew), 1000)
        edge = ramp_ps(self.data_slew) / 2 + 1
        low = -half / 2 if self.kind == "hold_rising" else -half
        return low + edge, half - edge

    def bounds(self):
        low, high = self.window()
        if self.guess is not None:
            middle = -self.guess if self.kind.startswith("setup") else self.guess
            span = max(GUESS_SPAN_PS, GUESS_SHARE * abs(self.guess))
            return max(middle - span, low), min(middle + span, high)
        span = max(self.delay, ramp_ps(max(self.data_slew, self.clock_slew)))
        return max(-span, low), min(span, high)

    def report(self, x):
        """Liberty's figure: setup counts before the edge, hold after it."""
        return -x if self.kind.startswith("setup") else x

    def probe(self, x, key):
        cell = self.owner.cell
        half = phase_ps(max(self.clock_slew, self.data_slew), 1000)
        lows = None if self.kind.endswith("rising") else {3: FLOAT_PS}
        clock = Clock(self.clock_slew, half, half, 4, lows=lows)
        none, full = frozenset(), self.side | {self.pin}
        if self.kind == "setup_rising":
            # a pass, then a stop whose PIN falls X after CLK rises
            levels = [none, full, full, self.side]
            kept, at, level, window = 3, clock.rise(3) + x, 0, (clock.fall(2), clock.fall(3))
        elif self.kind == "hold_rising":
            # a stop, then a pass whose PIN falls X after CLK rises
            levels = [none, full, none, full]
            kept, at, level, window = 4, clock.rise(3) + x, 0, (clock.mid_low(3), clock.fall(3))
        elif self.kind == "setup_falling":
            # a pass, a stop, PIN rising X after CLK falls out of a second stop, then a pass
            levels = [full, self.side, self.side, full]
            kept, at, level, window = 2, clock.fall(2) + x, 1, (clock.rise(2), clock.rise(3))
        else:
            # as setup_falling, but the stop follows a pass: Y's charge, let into fb by N4,
            # opens N3 and lowers dyn, which brings the capture earlier
            levels = [none, full, self.side, full]
            kept, at, level, window = 3, clock.fall(2) + x, 1, (clock.rise(2), clock.rise(3))
        edge = ramp_ps(self.data_slew) / 2
        if at - edge < window[0] or at + edge > window[1]:
            raise CharError(f"{self.describe()}: a data edge {x:.0f} ps from CLK leaves its phase")
        signals = {"CLK": clock.signal()}
        for other in cell.data:
            if other != self.pin:
                signals[other] = data_signal(clock, levels, other)
        signal = Signal(0)
        for k, high in enumerate(levels[:kept]):
            signal.to(clock.mid_low(k), SIDE_SLEW_PS, int(self.pin in high))
        signals[self.pin] = signal.to(at, self.data_slew, level)
        return Probe(key, signals, self.load,
                     meta={"clock": clock, "stop": clock.end, "x": x, "count_as": self.kind})

    def works(self, view, probe):
        """Falling data: Y right by the end of evaluation, pushed out by at most PUSH_OUT, and
        dyn held in a stop. Rising data near CLK's fall: Y at one rail through the long float that follows, the new
        value for setup_falling and the old for hold_falling, and the next pass right."""
        clock, key = probe.meta["clock"], probe.key
        half = clock.half()
        if self.kind in ("setup_rising", "hold_rising"):
            k = 3
            rising = self.kind == "hold_rising"
            up, down = clock.rise(k), clock.fall(k)
            delay = view.delay(key, up, rising, down)
            if delay is None or delay > (1 + PUSH_OUT) * self.reference(view, probe, rising):
                return False
            end = view.level(key, down - half)
            if (end < 1 - BAND) if rising else (end > BAND):
                return False
            # a stop keeps dyn up through evaluation, as the function judge asks
            return rising or view.least(key, "dyn", up - half, down - half) >= 1 - BAND
        captured = self.kind == "setup_falling"
        float_from, float_to = clock.fall(2) + half, clock.rise(3) - half
        if captured:
            if view.least(key, "y", float_from, float_to) < 1 - BAND:
                return False
        elif view.most(key, "y", float_from, float_to) > BAND:
            return False
        # the next evaluation (a pass) is right
        return view.level(key, clock.fall(3) - half) >= 1 - BAND

    def reference(self, view, probe, rising):
        """CLK-to-Y delay with the data at rest, from the grid."""
        return self.owner.reference(self.clock_slew, self.load, rising)


class LowSearch(Bracket):
    """The shortest CLK low time, 50 % to 50 %, after which a stop that follows a pass is right
    at the end of evaluation, keeps dyn and then floats within the band."""

    kind_name = "pulse_low"
    kind = "min_pulse_width_low"

    def __init__(self, owner, clock_slew, load):
        self.owner = owner
        self.clock_slew = clock_slew
        self.load = load

    def describe(self):
        return f"{self.owner.cell.name} CLK low time at {self.clock_slew} ps, {self.load:g} fF"

    def window(self):
        return 0.0, phase_ps(self.clock_slew, 1000)

    def bounds(self):
        return self.window()

    def report(self, x):
        return x

    def probe(self, x, key):
        cell = self.owner.cell
        half = phase_ps(self.clock_slew, 1000)
        clock = Clock(self.clock_slew, half, half, 4, lows={3: x})
        levels = [frozenset(), every(cell), every(cell), frozenset()]
        signals = {"CLK": clock.signal()}
        for pin in cell.data:
            signals[pin] = data_signal(clock, levels, pin)
        return Probe(key, signals, self.load,
                     meta={"clock": clock, "stop": clock.end, "x": x, "count_as": self.kind})

    def works(self, view, probe):
        clock, key = probe.meta["clock"], probe.key
        half = clock.half()
        up, down = clock.rise(3), clock.fall(3)
        if view.level(key, down - half) > BAND:
            return False
        if view.least(key, "dyn", up - half, down - half) < 1 - BAND:
            return False
        return view.most(key, "y", down + half, clock.end) <= BAND


# --- library --------------------------------------------------------------------------------

def physical(name, netlist, folder, area):
    """A cell with no signal pin: its leakage from VDD alone."""
    runner = Runner(netlist, folder)
    view = runner.run("leakage", [Probe("p0", {}, 0.0)], 1000)
    leak = view.supply_pw("p0", 500, 1000)
    return {"cell": name, "kind": "physical", "inputs": [], "clock": None, "output": None,
            "function": None, "area_um2": area, "leakage_pw": [{"when": None, "value": round(leak, 3)}],
            "transients": sum(runner.counts.values()), "transients_by_kind": dict(runner.counts),
            "ngspice_runs": runner.runs}


def characterise(name, corner, netlist_dir="build/extracted", out_dir="build/char",
                 lef_dir="build/lef", cells_dir="cells"):
    """Characterise one cell at one corner and write its result file; returns its path."""
    sizing_ = sizing.load_cell(name, cells_dir)
    path = Path(netlist_dir) / f"{name}.spice"
    folder = Path(out_dir) / corner.name / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(corner.header())
    try:
        ports = edges.netlist_ports(path, name)
        if edges.parasitic_count(path, name) == 0 and sizing_.pcell != "Tap":
            raise CharError(f"{path}: no parasitic capacitor; characterise the extracted netlist")
    except BenchError as err:
        raise CharError(str(err)) from None
    area = lef_area(Path(lef_dir) / f"{name}.lef", name)
    if sizing_.pcell == "Tap":
        cell = edges.Cell(name, [])
        netlist = Netlist(cell, path.resolve(), ports, header.resolve(), corner.vdd)
        result = physical(name, netlist, folder, area)
    else:
        cell = edges.cell_of(sizing_)
        netlist = Netlist(cell, path.resolve(), ports, header.resolve(), corner.vdd)
        result = Characteriser(netlist, folder, area).run()
    result = {"generator": f"usher lib --corner {corner.name}", **result,
              "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                         "temp": corner.temp},
              "netlist": str(path)}
    target = Path(out_dir) / corner.name / f"{name}.json"
    target.write_text(json.dumps(result, indent=1) + "\n")
    return target


def _job(args):
    name, corner, options = args
    target = characterise(name, corner, **options)
    result = json.loads(target.read_text())
    return name, corner.name, result["transients"], result["transients_by_kind"], result["ngspice_runs"]


def run_library(names, corners, jobs=1, **options):
    """Every cell at every corner, JOBS at a time; returns the transient counts."""
    work = [(name, corner, options) for corner in corners for name in names]
    done = []
    if jobs <= 1:
        done = [_job(item) for item in work]
    else:
        with ProcessPoolExecutor(jobs) as pool:
            done = list(pool.map(_job, work))
    total = sum(item[2] for item in done)
    by_kind = {}
    for item in done:
        for kind, count in item[3].items():
            by_kind[kind] = by_kind.get(kind, 0) + count
    return done, total, by_kind
