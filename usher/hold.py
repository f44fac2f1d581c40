"""Hold run: how long dyn and the floating Y of an ANT cell stay near their rails at ff, 1.32 V, 125 C."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .edges import BenchError, netlist_ports, pwl, run_deck, tag, transient
from .kit import KIT_NAME, MODEL_LIB

PROCESS = "ff"
VDD = 1.32
TEMP = 125
LOADS_FF = (5, 1)
BAND = 0.10
FIXED_PORTS = ("CLK", "Y", "VDD", "VSS")

# times in ps
EDGE = 1000
RAMP_SEGMENTS = 10
SHORT = 20_000
LONG = 5_000_000
# Largest step. Against a run at 0.5 ns (ANT_OR2_X1), 5 ns moved dyn's 199.6 ns by 0.2 ns and
# Y's times by 0.01 ns.
TMAX = 5000


class HoldError(BenchError):
    pass


# --- stimulus -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Phase:
    clock: int
    inputs: int
    length: float
    floats: str | None = None


def schedule(long=LONG, short=SHORT):
    """CLK phases from t = 0, CLK low first.

    A stop and a pass warm the cell up. Y then floats high after the pass, dyn floats through a
    stop evaluation, and Y floats low after a stop. The short cycle before the last float
    restores the cell, since dyn may have collapsed in its own phase and driven Y high."""
    return [Phase(0, 0, short), Phase(1, 0, short),
            Phase(0, 1, short), Phase(1, 1, short),
            Phase(0, 1, long, "y_high"), Phase(1, 1, short),
            Phase(0, 0, short), Phase(1, 0, long, "dyn"),
            Phase(0, 0, short), Phase(1, 0, short),
            Phase(0, 0, long, "y_low"), Phase(1, 0, short)]


def ramp():
    """0-100 % ramp of a 20-80 % edge."""
    return EDGE / 0.6


def add_edge(points, t50, level):
    # Each ramp is written as ten collinear segments, because ngspice puts a time point on every
    # PWL corner. With plain ramps a 1 ns step crossed CLK's falling edge in one step and moved
    # Y's low time by 1 ns (4 %).
    start, origin = t50 - ramp() / 2, points[-1][1]
    for k in range(RAMP_SEGMENTS + 1):
        share = k / RAMP_SEGMENTS
        points.append((start + share * ramp(), origin + share * (level - origin)))


def stimulus(phases, vdd):
    """PWL points of CLK and of the inputs (all alike), and the stop time."""
    clock, inputs = [(0.0, 0.0)], [(0.0, 0.0)]
    start = 0.0
    for k, phase in enumerate(phases):
        if k:
            add_edge(clock, start, phase.clock * vdd)
        if phase.inputs * vdd != inputs[-1][1]:
            if phase.clock:
                raise HoldError("inputs may change only while CLK is low")
            add_edge(inputs, start + phase.length / 2, phase.inputs * vdd)
        start += phase.length
    return clock, inputs, start


def windows(phases):
    """(node, start, end) of each floating phase, from the 50 % point of the edge that sets the
    node floating to the start of the edge that ends its phase."""
    out, start = [], 0.0
    for phase in phases:
        if phase.floats:
            out.append((phase.floats, start, start + phase.length - ramp() / 2))
        start += phase.length
    return out


# --- deck -----------------------------------------------------------------------------------

def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HoldError("PDK_ROOT is not set")
    path = Path(root) / KIT_NAME / "libs.tech/ngspice/models" / MODEL_LIB
    if not path.is_file():
        raise HoldError(f"{path}: no such model library")
    return path


def data_pins(netlist, cell, ports):
    upper = [port.upper() for port in ports]
    missing = [port for port in FIXED_PORTS if port not in upper]
    if missing:
        raise HoldError(f"{netlist}: {cell} has no port {', '.join(missing)}")
    pins = [port for port in ports if port.upper() not in FIXED_PORTS]
    if not pins:
        raise HoldError(f"{netlist}: {cell} has no data input")
    return pins


def probe(node, load_ff):
    return f"v(xdut{tag(load_ff)}.dyn)" if node == "dyn" else f"v(y{tag(load_ff)})"


def deck(cell, netlist, ports, phases, tmax, wave, vdd=VDD, loads_ff=LOADS_FF):
    """Every input is high in a pass and low in a stop, which for a series-parallel N-block
    is a conducting and a blocking state. Each load has its own cell and supply."""
    clock, inputs, stop = stimulus(phases, vdd)
    lines = [f"{cell} hold run, {PROCESS} {vdd:g} V {TEMP:g} C",
             f".lib {models()} mos_{PROCESS}",
             f".temp {TEMP:g}",
             f".include {Path(netlist).resolve()}",
             f"VCLK clk 0 {pwl(clock)}"]
    lines += [f"V{pin} in_{pin.lower()} 0 {pwl(inputs)}" for pin in data_pins(netlist, cell, ports)]
    probes = ["v(clk)"]
    for load in loads_ff:
        nodes = {"CLK": "clk", "Y": f"y{tag(load)}", "VDD": f"vdd{tag(load)}", "VSS": "0"}
        pins = [nodes.get(port.upper(), f"in_{port.lower()}") for port in ports]
        lines += [f"VSUP{tag(load)} vdd{tag(load)} 0 {vdd:g}",
                  f"XDUT{tag(load)} {' '.join(pins)} {cell}",
                  f"CLOAD{tag(load)} y{tag(load)} 0 {load:g}f"]
        probes += [probe("dyn", load), probe("y", load)]
    lines += transient(EDGE / 10, stop, tmax, wave, probes)
    return "\n".join(lines) + "\n"


def simulate(text, folder, name="hold"):
    """ngspice on the deck in FOLDER; its waveforms, times in ps."""
    wave = Path(folder) / f"{name}.wave"
    wave.unlink(missing_ok=True)
    try:
        return run_deck(text, folder, name)
    except ValueError as err:
        raise HoldError(f"{wave}: unparsed line ({err})") from None


# --- figures --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Hold:
    """How long one node stayed within its band.

    held: it never left, and time_ns is the length of its phase, so the true figure is longer.
    edge: it left before the CLK edge that set it floating had ended."""
    node: str
    load_ff: float
    time_ns: float
    held: bool = False
    edge: bool = False
    worst_v: float | None = None

    def record(self):
        if self.held:
            return {"held_through_ns": round(self.time_ns, 2), "worst_v": round(self.worst_v, 4)}
        out = {"leaves_after_ns": round(self.time_ns, 2)}
        if self.edge:
            out["during_clk_edge"] = True
        return out

    def text(self):
        if self.held:
            return f"held through {self.time_ns:.1f} ns (worst {self.worst_v:.3f} V)"
        if self.edge:
            return f"left during the CLK edge, {self.time_ns:.2f} ns after its 50 % point"
        return f"left after {self.time_ns:.1f} ns"


def least(holds):
    """The shortest hold. A measured time wins over a bound of the same length."""
    if not holds:
        raise HoldError("no hold time to pick from")
    return min(holds, key=lambda hold: (hold.time_ns, hold.held))


def leave_time(wave, node, load_ff, start, end, vdd, file):
    """Hold of NODE floating from START to END. It must be inside its band when the edge that
    sets it floating begins, or the cell did not evaluate as expected."""
    name = probe(node, load_ff)
    low = node == "y_low"
    level = BAND * vdd if low else (1 - BAND) * vdd

    def outside(value):
        return value > level if low else value < level

    before = start - ramp() / 2
    driven = wave.at(name, before)
    if outside(driven):
        raise HoldError(f"{file}: {name} is at {driven:.3f} V at {before / 1000:.1f} ns, "
                        f"outside its band before {node} floats")
    crossed = wave.crossing(name, level, low, before, end)
    if crossed is None:
        values = wave.window(name, before, end)
        worst = max(values) if low else min(values)
        if outside(worst):
            raise HoldError(f"{file}: {name} leaves its band in {node}, but no crossing was found")
        return Hold(node, load_ff, (end - before) / 1000, held=True, worst_v=worst)
    return Hold(node, load_ff, max(crossed - start, 0.0) / 1000, edge=crossed <= start + ramp() / 2)


@dataclass
class CellHold:
    cell: str
    vdd: float
    holds: list
    phases: list
    tmax: float
    seconds: float

    @property
    def limit(self):
        return least(self.holds)

    def figures(self):
        """Longest phase in ns and lowest frequency in MHz for a 50 % duty clock. Each is a
        number, a bound ({"more_than": ..}, {"less_than": ..}) or None when the limiting node
        leaves during the edge, where no phase length helps."""
        limit = self.limit
        if limit.edge:
            return None, None
        phase = round(limit.time_ns, 2)
        mhz = float(f"{1e3 / (2 * limit.time_ns):.4g}")
        if limit.held:
            return {"more_than": phase}, {"less_than": mhz}
        return phase, mhz

    def record(self, command):
        loads = {}
        for hold in self.holds:
            loads.setdefault(f"{hold.load_ff:g}fF", {})[hold.node] = hold.record()
        phase, mhz = self.figures()
        return {"generator": command,
                "cell": self.cell,
                "corner": PROCESS,
                "models": f"{MODEL_LIB} mos_{PROCESS}",
                "vdd": self.vdd,
                "temp": TEMP,
                "band_pct_of_vdd": round(BAND * 100, 3),
                "clk_edge_ns": EDGE / 1000,
                "phases_ns": {p.floats: p.length / 1000 for p in self.phases if p.floats},
                "max_step_ns": self.tmax / 1000,
                "loads": loads,
                "limited_by": {"node": self.limit.node, "load_ff": self.limit.load_ff},
                "longest_phase_ns": phase,
                "lowest_frequency_mhz": mhz}

    def summary(self):
        limit = self.limit
        phase, mhz = self.figures()
        if phase is None:
            figure = "no phase length keeps it in its band"
        elif limit.held:
            figure = f"longest phase over {phase['more_than']} ns, lowest frequency under {mhz['less_than']} MHz"
        else:
            figure = f"longest phase {phase} ns, lowest frequency {mhz} MHz"
        lines = [f"{self.cell}: limited by {limit.node} at {limit.load_ff:g} fF, {limit.text()}; {figure}"]
        lines += [f"  {hold.node:6} {hold.load_ff:g} fF  {hold.text()}" for hold in self.holds]
        return "\n".join(lines)


def run_cell(cell, netlist, folder, phases=None, tmax=TMAX, vdd=VDD, loads_ff=LOADS_FF):
    """One ngspice run of CELL at every load, and the hold of each node."""
    phases = phases or schedule()
    ports = netlist_ports(netlist, cell)
    text = deck(cell, netlist, ports, phases, tmax, "hold.wave", vdd, loads_ff)
    began = time.monotonic()
    wave = simulate(text, folder)
    seconds = time.monotonic() - began
    file = Path(folder) / "hold.wave"
    stop = stimulus(phases, vdd)[2]
    if wave.time[-1] < stop - 1:
        raise HoldError(f"{file}: ngspice stopped at {wave.time[-1] / 1000:.1f} ns of {stop / 1000:.1f} ns")
    holds = [leave_time(wave, node, load, start, end, vdd, file)
             for load in loads_ff for node, start, end in windows(phases)]
    return CellHold(cell, vdd, holds, phases, tmax, seconds)


# --- command --------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="usher hold",
                                     description="hold run of ANT cells at ff, 1.32 V, 125 C")
    parser.add_argument("names", nargs="+", metavar="NAME")
    parser.add_argument("--netlist-dir", default="build/extracted",
                        help="folder of NAME.spice (default build/extracted)")
    parser.add_argument("--out", default="runs/hold", help="folder of NAME.json (default runs/hold)")
    parser.add_argument("--dir", default="build/hold", help="run folder (default build/hold)")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2, 3), help="cells at once")
    parser.add_argument("--tmax-ps", type=float, default=TMAX, help=f"largest step (default {TMAX})")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    command = "usher hold " + " ".join(argv)

    def one(name):
        return run_cell(name, Path(args.netlist_dir) / f"{name}.spice", Path(args.dir) / name,
                        tmax=args.tmax_ps)

    began = time.monotonic()
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(one, args.names))
    except BenchError as err:
        print(f"usher hold: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for result in results:
        (out / f"{result.cell}.json").write_text(json.dumps(result.record(command), indent=1) + "\n")
        print(result.summary())
        print(f"  ngspice {result.seconds:.1f} s")
    print(f"{len(results)} cells in {time.monotonic() - began:.1f} s; records in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
