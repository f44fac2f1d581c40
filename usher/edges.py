"""Edge and energy benches: CLK (A on static cells) over five edges and a slow square wave."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import nblock

EDGES_PS = (10, 30, 100, 300, 1000)
SLOW_PERIOD_PS = 100_000
SLOW_EDGE_PS = 1000
LOW_TARGET_PS = 400
BENCH_LOAD_FF = 5
LOADS_FF = (5, 1)
EARLY_PS = (0, 100)
WARM_CYCLES = 2
# Time steps. A 1 ns step through the slow wave gave a wrong stop at ss, and ngspice's default
# trtol missed up to 5 % of a dip. CLK's ramps are cut into PWL points at most EDGE_PIECE_PS apart,
# and ngspice steps to each: without them the largest steps read ANT_OR2_X1's dip at tt 2.8 % of
# VDD shallow at 1000 ps edges. Against a converged run (1 ps, reltol 1e-5, itself within 0.05 %
# of 0.5 ps and reltol 1e-6), the bench reads no figure of the committed cells better by more than
# 0.93 % of VDD at 10 to 100 ps edges and 0.5 % at 300 ps, 1000 ps and in the slow wave, and
# spreads within 0.3 points (runs/bench/edge_convergence.txt).
FAST_TMAX_PS = 100
SLOW_TMAX_PS = 500
EDGE_PIECE_PS = 20
RELTOL = 1e-4
OPTIONS = "reltol=1e-4 trtol=1"

# function judge: shares of VDD
RAIL_BAND = 0.10
DIP_LIMIT = 0.50
# A figure must clear its limit by more than the guard of its section, the measured error above
# rounded up to 0.5 % of VDD, so that no cell passes by less than the bench resolves.
GUARD = {"e10": 0.01, "e30": 0.01, "e100": 0.01, "e300": 0.005, "e1000": 0.005, "slow": 0.005}


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Section:
    name: str
    edge_ps: float
    period_ps: float
    low_ps: float

    @property
    def ramp_ps(self):
        """0-100 % ramp of a 20-80 % edge."""
        return self.edge_ps / 0.6

    @property
    def input_ramp_ps(self):
        return min(self.ramp_ps, self.low_ps / 2)


def sections():
    """The five edges, then the slow square wave. Periods of 1 ns keep CLK low for the loop's
    400 ps precharge target; longer periods are half low."""
    out = []
    for edge in EDGES_PS:
        period = max(1000, 10 * edge)
        low = LOW_TARGET_PS if period == 1000 else period / 2
        out.append(Section(f"e{edge}", edge, period, low))
    out.append(Section("slow", SLOW_EDGE_PS, SLOW_PERIOD_PS, SLOW_PERIOD_PS / 2))
    return out


@dataclass(frozen=True)
class Cycle:
    """One clock cycle: a low (precharge) phase, then a high (evaluation) phase.

    high: inputs high from the middle of the low phase. early_ps: they rise instead this long
    after CLK falls (C2). late: one more input rising halfway through evaluation (F5)."""
    kind: str
    high: frozenset
    early_ps: float | None = None
    late: str | None = None


def conducts(node, high):
    if isinstance(node, nblock.Leaf):
        return node.pin in high
    if isinstance(node, nblock.Series):
        return all(conducts(part, high) for part in node.parts)
    return any(conducts(part, high) for part in node.parts)


def states(tree):
    pins = nblock.leaves(tree)
    out = []
    for code in range(1 << len(pins)):
        out.append(frozenset(pin for bit, pin in enumerate(pins) if code >> bit & 1))
    return out


def ant_cycles(tree):
    """Warm-up, then every arc: each passing state after a stop (rise) and again (dip), each
    stopping state after a pass (fall), all inputs rising early after a stop (C2), and each
    series chain's top device rising late after its inner nodes were discharged (F5)."""
    pins = nblock.leaves(tree)
    none, every = frozenset(), frozenset(pins)
    passing = [s for s in states(tree) if conducts(tree, s)]
    stopping = [s for s in states(tree) if not conducts(tree, s)]
    cycles = [Cycle("warm", none), Cycle("warm", every)]
    for state in passing:
        cycles += [Cycle("stop", none), Cycle("rise", state), Cycle("dip", state)]
    for state in stopping:
        cycles += [Cycle("pass", every), Cycle("fall", state)]
    for delay in EARLY_PS:
        cycles += [Cycle("stop", none), Cycle("early", every, early_ps=delay)]
    for chain in nblock.chains(tree):
        cycles += [Cycle("discharge", frozenset(chain[1:])), Cycle("chain", none, late=chain[0])]
    cycles.append(Cycle("tail", none))
    return cycles


def slow_cycles(tree):
    """The slow square wave's states: each passing state after a stop and again, a stop after the
    last, and the charge-sharing state of each chain; each phase floats for 50 ns."""
    every = frozenset(nblock.leaves(tree))
    none = frozenset()
    cycles = [Cycle("warm", none), Cycle("warm", every)]
    for state in (s for s in states(tree) if conducts(tree, s)):
        cycles += [Cycle("stop", none), Cycle("rise", state), Cycle("dip", state)]
    cycles.append(Cycle("fall", none))
    for chain in nblock.chains(tree):
        cycles += [Cycle("discharge", frozenset(chain[1:])), Cycle("chain", none, late=chain[0])]
    cycles.append(Cycle("tail", none))
    return cycles


def static_cycles():
    return [Cycle("warm", frozenset()), Cycle("warm", frozenset())] + \
        [Cycle("toggle", frozenset()) for _ in range(3)] + [Cycle("tail", frozenset())]


@dataclass
class Timing:
    """Absolute times in ps of each cycle of each section, one section after another."""
    section: Section
    start: float
    cycles: list

    def begin(self, k):
        return self.start + k * self.section.period_ps

    def clk_rise(self, k):
        return self.begin(k) + self.section.low_ps

    def clk_fall(self, k):
        return self.begin(k + 1)

    @property
    def end(self):
        return self.begin(len(self.cycles))


def plan(cycles, chosen=None):
    out, start = [], 0.0
    for section in chosen or sections():
        timing = Timing(section, start, cycles)
        out.append(timing)
        start = timing.end
    return out


def _ramp(points, t50, ramp, level):
    t0 = t50 - ramp / 2
    if points and t0 <= points[-1][0]:
        t0 = points[-1][0] + 0.01
    points.append((t0, points[-1][1] if points else 0.0))
    points.append((t0 + ramp, level))


def clock_points(timings, vdd, piece_ps=EDGE_PIECE_PS):
    """CLK low at 0, rising at each cycle's rise and falling at its end, each ramp in points at
    most PIECE_PS apart."""
    points = [(0.0, 0.0)]
    for timing in timings:
        ramp = timing.section.ramp_ps
        for k in range(len(timing.cycles)):
            _ramp(points, timing.clk_rise(k), ramp, vdd)
            _ramp(points, timing.clk_fall(k), ramp, 0.0)
    return pieces(points, piece_ps)


def pieces(points, piece_ps):
    """POINTS with each ramp cut into equal pieces at most PIECE_PS long."""
    out = [points[0]]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            n = math.ceil((t1 - t0) / piece_ps)
            out += [(t0 + (t1 - t0) * i / n, v0 + (v1 - v0) * i / n) for i in range(1, n)]
        out.append((t1, v1))
    return out


def input_points(timings, pin, vdd):
    """An input's level for each cycle, set in the middle of the low phase (or early or late)."""
    points = [(0.0, 0.0)]
    level = 0.0
    for timing in timings:
        ramp = timing.section.input_ramp_ps
        for k, cycle in enumerate(timing.cycles):
            want = vdd if pin in cycle.high else 0.0
            if want != level:
                if want and cycle.early_ps is not None:
                    t50 = timing.begin(k) + cycle.early_ps
                else:
                    t50 = timing.begin(k) + timing.section.low_ps / 2
                _ramp(points, t50, ramp, want)
                level = want
            if cycle.late == pin and not level:
                t50 = timing.clk_rise(k) + (timing.section.period_ps - timing.section.low_ps) / 2
                _ramp(points, t50, ramp, vdd)
                level = vdd
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{t:.3f}p {v:.6g}" for t, v in points) + ")"


# --- netlists -------------------------------------------------------------------------------

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def netlist_ports(path, cell):
    """The port order of CELL in a SPICE netlist; a missing or garbled file names its path."""
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, IsADirectoryError):
        raise BenchError(f"{path}: no such netlist") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path}: not a text netlist") from None
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).upper() == cell.upper():
            ports = [p for p in match.group(2).split() if "=" not in p]
            ends = re.search(r"^\s*\.ends", text, re.IGNORECASE | re.MULTILINE)
            if not ports or not ends:
                break
            return ports
    raise BenchError(f"{path}: no readable .subckt {cell}")


def parasitic_count(path, cell):
    """Capacitors inside CELL's subcircuit."""
    netlist_ports(path, cell)
    count, inside = 0, False
    for line in Path(path).read_text().splitlines():
        if SUBCKT.match(line):
            inside = SUBCKT.match(line).group(1).upper() == cell.upper()
        elif re.match(r"^\s*\.ends", line, re.IGNORECASE):
            inside = False
        elif inside and line[:1] in "Cc":
            count += 1
    return count


# --- decks ----------------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    inputs: list
    tree: object = None

    @property
    def static(self):
        return self.tree is None

    @property
    def driver(self):
        return "A" if self.static else "CLK"

    @property
    def data(self):
        return [] if self.static else [pin for pin in self.inputs if pin != "CLK"]

    def groups(self):
        """(name, sections, cycles, largest time step in ps) of each deck."""
        every = sections()
        out = [("fast", every[:-1], static_cycles() if self.static else ant_cycles(self.tree),
                FAST_TMAX_PS)]
        if not self.static:
            out.append(("slow", every[-1:], slow_cycles(self.tree), SLOW_TMAX_PS))
        return out


def cell_of(sizing):
    if sizing.pcell == "AntGate":
        return Cell(sizing.cell, sizing.inputs, nblock.parse(sizing.function))
    if sizing.pcell == "Inverter":
        return Cell(sizing.cell, sizing.inputs)
    raise BenchError(f"{sizing.cell} has no logic to bench")


def instance(cell, ports, suffix, supply, own_inputs=False):
    tail = suffix if own_inputs else ""
    nodes = []
    for port in ports:
        upper = port.upper()
        if upper == "Y":
            nodes.append(f"y{suffix}")
        elif upper == "VDD":
            nodes.append(supply)
        elif upper == "VSS":
            nodes.append("0")
        elif upper in (p.upper() for p in cell.inputs):
            nodes.append(upper.lower() + tail)
        else:
            raise BenchError(f"{cell.name}: port {port} is neither an input, Y nor a supply")
    return f"XDUT{suffix} {' '.join(nodes)} {cell.name}"


def deck(cell, header, netlist, ports, vdd, timings, loads_ff, wave, title, tmax_ps, own_inputs=False,
         step_scale=1.0, reltol=RELTOL, piece_ps=EDGE_PIECE_PS):
    """Loads each on its own cell and supply, all driven by the same sources, or with
    OWN_INPUTS by sources of their own, so that each cell's input charge can be read.
    STEP_SCALE multiplies the initial and the largest time step."""
    lines = [f"{cell.name} {title}", f".include {header}", f".include {netlist}"]
    waves = {cell.driver: clock_points(timings, vdd, piece_ps)}
    for pin in cell.data:
        waves[pin] = input_points(timings, pin, vdd)
    probes = []
    for tail in ([tag(load) for load in loads_ff] if own_inputs else [""]):
        for pin, points in waves.items():
            lines.append(f"VIN{pin}{tail} {pin.lower()}{tail} 0 {pwl(points)}")
            probes.append(f"v({pin.lower()}{tail})")
            if own_inputs:
                probes.append(f"i(VIN{pin}{tail})")
    for load in loads_ff:
        suffix = tag(load)
        supply = f"vdd{suffix}"
        lines += [f"VSUP{suffix} {supply} 0 {vdd}",
                  instance(cell, ports, suffix, supply, own_inputs),
                  f"CLOAD{suffix} y{suffix} 0 {load}f"]
        probes += [f"v(y{suffix})", f"i(VSUP{suffix})"]
        if not cell.static:
            probes.append(f"v(xdut{suffix}.dyn)")
    step = min(min(t.section.edge_ps for t in timings) / 10, tmax_ps)
    lines += transient(step * step_scale, timings[-1].end, tmax_ps * step_scale, wave, probes, reltol)
    return "\n".join(lines) + "\n"


def tag(load_ff):
    """Net and source suffix of a load: 5 for 5 fF, 0p5 for 0.5 fF."""
    return f"{load_ff:g}".replace(".", "p")


def transient(step_ps, stop_ps, tmax_ps, wave, probes, reltol=RELTOL):
    """Options and control block of a bench deck: one thread, one transient, a waveform table."""
    return [f".option {OPTIONS if reltol == RELTOL else f'reltol={reltol:g} trtol=1'}",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {step_ps:g}p {stop_ps:.3f}p 0 {tmax_ps:g}p",
            f"wrdata {wave} {' '.join(probes)}",
            ".endc",
            ".end"]


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise BenchError(f"{kit}: the kit's .spiceinit is missing")
    return kit


def run_deck(text, folder, name):
    """ngspice in FOLDER with the kit's .spiceinit; the waveform table as {column: [values]}."""
    run_ngspice(text, folder, name)
    return read_wave(Path(folder) / f"{name}.wave")


def ngspice_errors(lines):
    """The lines of ngspice's output that report an error, warnings left out."""
    return [line for line in lines
            if re.search(r"\berror\b|could not|not found|singular|timestep too small|aborted",
                         line, re.IGNORECASE)
            and "warning" not in line.lower()]


def run_ngspice(text, folder, name):
    """Writes FOLDER/NAME.sp, runs it and keeps its output in NAME.out; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    errors = ngspice_errors((done.stdout + done.stderr).splitlines())
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {folder / (name + '.sp')}: "
                         + (errors[0] if errors else f"exit {done.returncode}"))


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path}: unreadable waveform header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(names):
            raise BenchError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from None
        for name, value in zip(names, numbers):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BenchError(f"{path}: no time points")
    columns["time"] = [t * 1e12 for t in columns["time"]]
    return Wave(columns)


# --- figures --------------------------------------------------------------------------------

def finite(value, name, t):
    # min() and max() step over a NaN, so a sample that is not a number would pass a limit
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value} at {t:.1f} ps")
    return value


class Wave:
    """Waveforms in ps against time, linearly interpolated as ngspice's .meas does."""

    def __init__(self, columns):
        self.columns = {name.lower(): values for name, values in columns.items()}
        self.time = self.columns["time"]

    def column(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise BenchError(f"no waveform {name}") from None

    def _index(self, t):
        lo, hi = 0, len(self.time) - 1
        # ngspice may stop a rounding error short of the requested time
        if t < self.time[0] - 1e-3 or t > self.time[-1] + 1e-3:
            raise BenchError(f"{t:.1f} ps is outside the simulated time")
        t = min(max(t, self.time[0]), self.time[-1])
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if self.time[mid] <= t:
                lo = mid
            else:
                hi = mid
        return lo

    def at(self, name, t):
        values = self.column(name)
        i = self._index(t)
        t0, t1 = self.time[i], self.time[min(i + 1, len(self.time) - 1)]
        if t1 == t0:
            return finite(values[i], name, t)
        return finite(values[i] + (values[i + 1] - values[i]) * (t - t0) / (t1 - t0), name, t)

    def window(self, name, t0, t1):
        values = self.column(name)
        out = [self.at(name, t0), self.at(name, t1)]
        i = self._index(t0) + 1
        while i < len(self.time) and self.time[i] < t1:
            out.append(finite(values[i], name, self.time[i]))
            i += 1
        return out

    def crossing(self, name, level, rising, t0, t1):
        """First time in [t0, t1] that the waveform passes LEVEL in the given sense, or None."""
        values = self.column(name)
        i = self._index(t0)
        while i + 1 < len(self.time) and self.time[i] < t1:
            a, b = finite(values[i], name, self.time[i]), finite(values[i + 1], name, self.time[i + 1])
            if (rising and a < level <= b) or (not rising and a > level >= b):
                t = self.time[i] + (level - a) / (b - a) * (self.time[i + 1] - self.time[i])
                if t >= t0:
                    return t if t <= t1 else None
            i += 1
        return None

    def integral(self, name, t0, t1, sign=None):
        """Trapezoidal integral over [t0, t1]; with SIGN, of the part of that sign only."""
        values = self.column(name)
        total, i = 0.0, self._index(t0)
        while i + 1 < len(self.time) and self.time[i] < t1:
            a, b = max(self.time[i], t0), min(self.time[i + 1], t1)
            if b > a:
                va, vb = self.at(name, a), self.at(name, b)
                if sign is None:
                    total += (va + vb) / 2 * (b - a)
                else:
                    total += _signed_area(va * sign, vb * sign, b - a)
            i += 1
        return total


def _signed_area(va, vb, width):
    """Area of the positive part of a straight segment."""
    if va >= 0 and vb >= 0:
        return (va + vb) / 2 * width
    if va <= 0 and vb <= 0:
        return 0.0
    high = max(va, vb)
    return high * (high / (abs(va) + abs(vb)) * width) / 2


def worst(arcs):
    """The delay of an arc set: the largest over its states. A missing or unparsed arc fails."""
    if not arcs:
        raise BenchError("no arc to pick from")
    for state, delay in arcs.items():
        if delay is None or not isinstance(delay, (int, float)) or math.isnan(delay):
            raise BenchError(f"arc {state_name(state)} has no delay")
    return max(arcs.values())


def spread(rise, fall):
    return abs(rise - fall) / ((rise + fall) / 2) * 100


def state_name(state):
    if isinstance(state, (frozenset, set)):
        return "".join(sorted(state)) or "none"
    return str(state)


@dataclass
class Figures:
    """Figures of one section at one load; shares of VDD unless named in ps."""
    section: str
    load_ff: float
    rise: dict = field(default_factory=dict)
    fall: dict = field(default_factory=dict)
    end_error: float = 0.0
    float_sag: float = 0.0
    dyn_sag: float = 0.0
    dip: float = 0.0
    where: dict = field(default_factory=dict)

    def note(self, what, value, k, cycle):
        if value > getattr(self, what):
            setattr(self, what, value)
            self.where[what] = f"cycle {k} ({cycle.kind} {state_name(cycle.high)})"

    @property
    def droop(self):
        return max(self.float_sag, self.dyn_sag)

    def checks(self):
        """(name, figure, limit, key) of each function check, shares of VDD."""
        return [("end of evaluation", self.end_error, RAIL_BAND, "end_error"),
                ("floating Y", self.float_sag, RAIL_BAND, "float_sag"),
                ("dyn", self.dyn_sag, RAIL_BAND, "dyn_sag"),
                ("dip", self.dip, DIP_LIMIT, "dip")]

    @property
    def guard(self):
        if self.section not in GUARD:
            raise BenchError(f"no guard band for section {self.section}")
        return GUARD[self.section]

    @property
    def margin(self):
        """Least function margin past the section's guard (share of VDD); the cell works only
        above zero."""
        return min(limit - self.guard - value for _, value, limit, _ in self.checks())

    def spread_pct(self):
        return spread(worst(self.rise), worst(self.fall))

    def summary(self):
        out = {"section": self.section, "load_ff": self.load_ff,
               "end_error_pct": round(self.end_error * 100, 2),
               "float_sag_pct": round(self.float_sag * 100, 2),
               "dyn_sag_pct": round(self.dyn_sag * 100, 2),
               "dip_pct": round(self.dip * 100, 2),
               "rise_ps": {state_name(s): _round(d) for s, d in self.rise.items()},
               "fall_ps": {state_name(s): _round(d) for s, d in self.fall.items()},
               "where": self.where}
        try:
            out["spread_pct"] = round(self.spread_pct(), 2)
        except BenchError:
            out["spread_pct"] = None
        return out


def _round(value):
    return None if value is None else round(value, 2)


def measure(cell, wave, timing, load_ff, vdd):
    """Figures of one section at one load."""
    suffix = tag(load_ff)
    y, dyn = f"v(y{suffix})", f"v(xdut{suffix}.dyn)"
    figures = Figures(timing.section.name, load_ff)
    half = timing.section.ramp_ps / 2
    if cell.static:
        for k, cycle in enumerate(timing.cycles):
            if k < WARM_CYCLES or cycle.kind == "tail":
                continue
            up, down = timing.clk_rise(k), timing.clk_fall(k)
            figures.note("end_error", 1 - wave.at(y, up - half) / vdd, k, cycle)
            figures.note("end_error", wave.at(y, down - half) / vdd, k, cycle)
            figures.fall[f"cycle{k}"] = delay_after(wave, y, vdd, False, up, down + half)
            rise_end = timing.clk_rise(k + 1) if k + 1 < len(timing.cycles) else timing.end
            figures.rise[f"cycle{k}"] = delay_after(wave, y, vdd, True, down, rise_end)
        figures.rise = {"A falls": max_or_none(figures.rise.values())}
        figures.fall = {"A rises": max_or_none(figures.fall.values())}
        return figures

    expected = [conducts(cell.tree, cycle.high | ({cycle.late} if cycle.late else set()))
                for cycle in timing.cycles]
    for k, cycle in enumerate(timing.cycles):
        if k < WARM_CYCLES or cycle.kind == "tail":
            continue
        up, down = timing.clk_rise(k), timing.clk_fall(k)
        level = vdd if expected[k] else 0.0
        figures.note("end_error", abs(wave.at(y, down - half) - level) / vdd, k, cycle)
        floating = wave.window(y, down + half, timing.clk_rise(k + 1) - half)
        sag = (vdd - min(floating)) if expected[k] else max(floating)
        figures.note("float_sag", sag / vdd, k, cycle)
        if not expected[k]:
            # floating: from the rising edge until CLK starts to fall and P1 wakes
            figures.note("dyn_sag", (vdd - min(wave.window(dyn, up - half, down - half))) / vdd,
                         k, cycle)
        if cycle.kind == "dip":
            figures.note("dip", (vdd - min(wave.window(y, up - half, down))) / vdd, k, cycle)
        if cycle.kind == "rise":
            figures.rise[cycle.high] = delay_after(wave, y, vdd, True, up, down)
        if cycle.kind == "fall":
            figures.fall[cycle.high] = delay_after(wave, y, vdd, False, up, down)
    return figures


def max_or_none(values):
    values = list(values)
    return None if any(v is None for v in values) else max(values)


def delay_after(wave, y, vdd, rising, t50, until):
    """Time from T50 to Y's first 50 % crossing in the given sense before UNTIL, or None."""
    crossed = wave.crossing(y, vdd / 2, rising, t50 - 1e-3, until)
    return None if crossed is None else crossed - t50


# --- benches --------------------------------------------------------------------------------

@dataclass
class EdgeResult:
    cell: str
    vdd: float
    figures: list

    def at_load(self, load_ff):
        return [f for f in self.figures if f.load_ff == load_ff]

    @property
    def margin(self):
        return min(f.margin for f in self.figures)

    def spreads(self):
        """spread_pct at the bench load for each edge of the sweep."""
        return [(f.section, f.spread_pct()) for f in self.at_load(BENCH_LOAD_FF) if f.section != "slow"]

    def lines(self, static):
        out = []
        for _, value in self.spreads():
            out.append(("spread_pct", value))
        if not static:
            for f in self.figures:
                out.append(("droop_pct", f.droop * 100))
            for f in self.figures:
                out.append(("dip_pct", f.dip * 100))
        for f in self.at_load(BENCH_LOAD_FF):
            if f.section != "slow":
                out.append(("rise_ps", worst(f.rise)))
                out.append(("fall_ps", worst(f.fall)))
        return out


def within(value, top, what):
    """VALUE as a float, where it lies in (0, TOP]; else BenchError naming WHAT."""
    if not (isinstance(value, (int, float)) and 0 < value <= top):
        raise BenchError(f"{what} {value!r} is not in (0, {top:g}]")
    return float(value)


def check_sections(cell, names):
    """The named sections of CELL's bench, all of them for None."""
    known = [section.name for _, chosen, _, _ in cell.groups() for section in chosen]
    if names is None:
        return known
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise BenchError(f"{cell.name}: no section {', '.join(unknown) or 'named'}; it has {', '.join(known)}")
    return list(names)


def run_edges(cell, header, netlist, vdd, folder, loads_ff=LOADS_FF, step_scale=1.0, reltol=RELTOL,
              largest_ps=None, names=None, piece_ps=EDGE_PIECE_PS):
    """One deck for the five edges and one for the slow square wave (ANT cells), or for the
    sections NAMES. LARGEST_PS sets every deck's largest step (and caps its first) in place of
    its own times STEP_SCALE; PIECE_PS is the longest piece of CLK's ramps."""
    step_scale = within(step_scale, 1, "step scale")
    reltol = within(reltol, RELTOL, "reltol")
    piece_ps = within(piece_ps, EDGE_PIECE_PS, "ramp piece (ps)")
    if largest_ps is not None:
        largest_ps = within(largest_ps, SLOW_TMAX_PS, "largest step (ps)")
    names = check_sections(cell, names)
    ports = netlist_ports(netlist, cell.name)
    figures = []
    for name, chosen, cycles, tmax in cell.groups():
        chosen = [section for section in chosen if section.name in names]
        if not chosen:
            continue
        timings = plan(cycles, chosen)
        text = deck(cell, Path(header).resolve(), Path(netlist).resolve(), ports, vdd, timings,
                    loads_ff, f"edges_{name}.wave", f"edge bench, {name}",
                    tmax if largest_ps is None else largest_ps,
                    step_scale=step_scale if largest_ps is None else 1.0, reltol=reltol, piece_ps=piece_ps)
        wave = run_deck(text, folder, f"edges_{name}")
        figures += [measure(cell, wave, timing, load, vdd) for load in loads_ff for timing in timings]
    order = {section.name: n for n, section in enumerate(sections())}
    figures.sort(key=lambda f: (-f.load_ff, order[f.section]))
    return EdgeResult(cell.name, vdd, figures)


ENERGY_SECTION = Section("energy", 100, 1000, 500)
ENERGY_CYCLES = 8


def energy_cycles(cell):
    """Warm-up, then stop, stop, pass, pass in turn, so that each of the four changes comes
    twice (static cells: A toggling each cycle)."""
    if cell.static:
        return static_cycles()[:WARM_CYCLES] + [Cycle("toggle", frozenset())] * ENERGY_CYCLES
    every = frozenset(cell.data)
    stop, go = Cycle("stop", frozenset()), Cycle("pass", every)
    return [Cycle("warm", frozenset()), Cycle("warm", every)] + [stop, stop, go, go] * (ENERGY_CYCLES // 4)


def run_energy(cell, header, netlist, vdd, folder, loads_ff=(BENCH_LOAD_FF,), step_scale=1.0):
    """Energy per clock cycle in fJ at each load: what VDD gives, and what the drivers of CLK
    and the inputs would draw from VDD (the charge each source delivers, times VDD)."""
    step_scale = within(step_scale, 1, "step scale")
    ports = netlist_ports(netlist, cell.name)
    timings = plan(energy_cycles(cell), [ENERGY_SECTION])
    text = deck(cell, Path(header).resolve(), Path(netlist).resolve(), ports, vdd, timings,
                loads_ff, "energy.wave", "energy bench", FAST_TMAX_PS, own_inputs=True,
                step_scale=step_scale)
    wave = run_deck(text, folder, "energy")
    timing = timings[0]
    t0, t1 = timing.begin(WARM_CYCLES), timing.end
    out = {}
    for load in loads_ff:
        suffix = tag(load)
        charge = -wave.integral(f"i(VSUP{suffix})", t0, t1)
        for pin in [cell.driver] + cell.data:
            charge += wave.integral(f"i(VIN{pin}{suffix})", t0, t1, sign=-1)
        out[load] = charge * vdd * 1e3 / ENERGY_CYCLES
    return out
