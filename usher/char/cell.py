"""One cell at one corner: leakage, pin capacitance, max_capacitance, the delay, slew and
energy tables, the constraints and the pulse widths."""

import math
import re

from .. import edges, nblock
from ..edges import BenchError, conducts
from .arcs import (clock_figures, clock_probe, settle_figure, settle_probe, static_figures,
                   static_probe)
from .runs import ARC_TMAX_PS, LEAKAGE_TMAX_PS, OPTIONS, SETTLE_TMAX_PS, CharError, Runner
from .search import CONSTRAINT_KINDS, LowSearch, Search, at_every_load, seeded
from .stimuli import (ARC_CLOCK_SLEW_PS, CLOCK_CONSTRAINT_SLEWS_PS, CLOCK_SLEWS_PS,
                      DATA_CONSTRAINT_SLEWS_PS, INPUT_SLEWS_PS, LOAD_POINTS, MIN_LOAD_FF, QUIET_PS,
                      SETTLE_PS, SIDE_SLEW_PS, Clock, Probe, Signal, data_signal, every, function, name,
                      passing, phase_ps, ramp_ps, side_states, stopping, warm_up)

MAX_CAP_STEP_FF = 0.01
SETTLE_MARGIN_PS = 300
# The settle probes read within 0.19 ps and 0.002 % of VDD of a converged run
# (runs/char/settle_step.txt). A load works when Y settles at least SETTLE_GUARD_PS before the
# limit and floats FLOAT_GUARD of VDD inside its band.
SETTLE_GUARD_PS = 0.5
FLOAT_GUARD = 0.0001
MAX_CAP_RANGE_FF = (1.0, 256.0)
PROBES_A_ROUND = 8


class Characteriser:
    # the cell's figures in a reference library, which the searches start from
    earlier = None

    def __init__(self, netlist, folder, area, budget=None, reference=None):
        self.netlist = netlist
        self.earlier = reference
        self.cell = netlist.cell
        self.runner = Runner(netlist, folder, budget)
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
        nodes = [{node: view.waves[probe.key].at(column, probe.meta["stop"])
                  for node, column in view.nodes(probe.key).items()} for probe in probes]
        points = self._operating_points([(levels, found, None) for (_, levels, _), found in zip(states, nodes)])
        out = [{"when": when, "value": power, "from": "operating point"}
               for (when, _, _), (power, _) in zip(states, points)]
        lost = [i for i, ((_, levels, y), (_, level)) in enumerate(zip(states, points))
                if abs(level - y * self.vdd) > self.vdd / 2]
        held = [i for i in lost if not states[i][1].get("CLK", 0)]
        for i, (power, _) in zip(held, self._operating_points(
                [(states[i][1], nodes[i], states[i][2] * self.vdd) for i in held])):
            out[i].update(value=power, **{"from": "Y held"})
        for i in lost:
            if i not in held:
                # a floating dyn falls to the pass state at DC, and holding Y there would count
                # the crowbar current as leakage: the state is read from a transient instead
                out[i].update(value=self._transient_leakage(states[i][1]), **{"from": "transient"})
        for item in out:
            item["value"] = round(item["value"], 3)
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

    def _operating_points(self, items):
        """Power of every source at the DC operating point (pW) and Y there, of each item
        (levels, nodesets, HOLD_Y), each an instance of its own in one deck; HOLD_Y holds Y with a
        source whose own power is left out."""
        if not items:
            return []
        title = f"leakage_op{self.runner.runs + 1}"
        netlist, vdd = self.netlist, self.vdd
        lines = [f"{self.cell.name} {title}", f".include {netlist.header}", f".include {netlist.path}"]
        wanted = []
        for k, (levels, nodes, hold_y) in enumerate(items):
            lines.append(f"VSUP{k} vdd{k} 0 {vdd}")
            sources = [f"VSUP{k}"]
            ports = []
            for port in netlist.ports:
                upper = port.upper()
                if upper in levels:
                    lines.append(f"V{upper}{k} {upper.lower()}{k} 0 {levels[upper] * vdd:g}")
                    sources.append(f"V{upper}{k}")
                ports.append("0" if upper == "VSS" else f"{upper.lower()}{k}")
            lines.append(f"XD{k} {' '.join(ports)} {self.cell.name}")
            if hold_y is not None:
                lines.append(f"VY{k} y{k} 0 {hold_y:g}")
            for name, value in nodes.items():
                node = name.replace("v(y)", f"v(y{k})").replace("v(xd.", f"v(xd{k}.")
                lines.append(f".nodeset {node}={value:.6g}")
            wanted.append(sources)
        columns = [f"i({source})" for sources in wanted for source in sources] + \
            [f"v(y{k})" for k in range(len(items))]
        lines += [f".option {OPTIONS}", ".control", "set num_threads=1", "op",
                  *[f"print {column}" for column in columns], ".endc", ".end"]
        try:
            self.runner.spice("\n".join(lines) + "\n", title, "leakage")
        except BenchError as err:
            raise CharError(str(err)) from None
        text = (self.runner.folder / f"{title}.out").read_text()
        found = dict((name.lower(), float(value)) for name, value in
                     re.findall(r"^(\S+)\s*=\s*([-+\d.eE]+)\s*$", text, re.MULTILINE))
        out = []
        try:
            for k, ((levels, _, _), sources) in enumerate(zip(items, wanted)):
                power = -found[f"i(vsup{k})"] * vdd
                for source in sources[1:]:
                    power -= found[f"i({source.lower()})"] * levels[source[1:-len(str(k))]] * vdd
                out.append((power * 1e12, found[f"v(y{k})"]))
        except KeyError as err:
            raise CharError(f"{self.runner.folder / title}.out: no {err.args[0]} at the operating point") \
                from None
        return out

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
        """Settling time of each load, None where Y misses its band or settles less than
        SETTLE_GUARD_PS before SETTLE_PS; ANT cells on the 1 ns clock itself, static cells after
        an input edge that stays."""
        slew = self.slews[-1]
        if self.cell.static:
            probes = [static_probe(self.cell, f"m{i}", slew, load, SETTLE_MARGIN_PS)
                      for i, load in enumerate(loads)]
        else:
            probes = [settle_probe(self.cell, f"m{i}", slew, load, *states) for i, load in enumerate(loads)]
        view = self.runner.run("max_capacitance", probes, tmax_ps=SETTLE_TMAX_PS)
        out = []
        for probe in probes:
            if self.cell.static:
                figures = static_figures(view, probe, probe.load_ff, self.leak_pw)
                settles = [figures["rise_settle_ps"], figures["fall_settle_ps"]]
                settle = None if None in settles else max(settles)
            else:
                settle = settle_figure(view, probe, FLOAT_GUARD)
            out.append(settle if settle is not None and settle <= SETTLE_PS - SETTLE_GUARD_PS else None)
        return out

    def max_capacitance(self, states):
        """The heaviest load on a grid of MAX_CAP_STEP_FF at which Y settles with the guards of
        `settling`, the next one up failing, and Y's settling time there."""
        per_ff = round(1 / MAX_CAP_STEP_FF)

        def works(settle):
            return settle is not None and settle <= SETTLE_PS

        seed = self.earlier.max_capacitance_ff if self.earlier is not None else None
        if seed is not None:
            n = round(seed * per_ff)
            settles = self.settling([n / per_ff, (n + 1) / per_ff], states)
            confirmed = works(settles[0]) and not works(settles[1])
            self.runner.seeds["confirmed" if confirmed else "searched"] += 1
            if confirmed:
                return n / per_ff, settles[0]
        low, high = (round(load * per_ff) for load in MAX_CAP_RANGE_FF)
        settle_at_low = self.settling([low / per_ff], states)[0]
        if not works(settle_at_low):
            raise CharError(f"{self.cell.name}: Y does not settle within {SETTLE_PS:g} ps "
                            f"even at {low / per_ff:g} fF")
        high_fails = False
        while high - low > 1:
            # loads spread evenly in log between the ends, on the grid
            ratio = (high / low) ** (1 / (PROBES_A_ROUND + 1))
            points = sorted({min(max(round(low * ratio ** (i + 1)), low + 1), high - 1)
                             for i in range(PROBES_A_ROUND)})
            if not high_fails:
                points.append(high)
            settles = self.settling([n / per_ff for n in points], states)
            failed = None
            for n, settle in zip(points, settles):
                if works(settle):
                    low, settle_at_low = n, settle
                else:
                    failed = n
                    break
            if failed is None and not high_fails:
                raise CharError(f"{self.cell.name}: Y settles even at {high / per_ff:g} fF")
            if failed is not None:
                high, high_fails = failed, True
        return low / per_ff, settle_at_low

    # slowest side states at the middle point
    def slowest_states(self, load):
        cell = self.cell
        slew = self.slews[len(self.slews) // 2]
        probes, kinds = [], []
        for state in passing(cell):
            probes.append(clock_probe(cell, f"s{len(probes)}", slew, load, state, frozenset(), rest=False))
            kinds.append(("rise", state))
        for state in stopping(cell):
            probes.append(clock_probe(cell, f"s{len(probes)}", slew, load, every(cell), state, rest=False))
            kinds.append(("fall", state))
        view = self.runner.run("states", probes)
        found = {"rise": [], "fall": []}
        for probe, (edge, state) in zip(probes, kinds):
            found[edge].append((state, clock_figures(view, probe, self.leak_pw)[f"{edge}_ps"]))
        return (slowest(found["rise"], f"{cell.name} rise of Y"),
                slowest(found["fall"], f"{cell.name} fall of Y"))

    # delay, slew and energy tables
    def clock_grid(self, loads, states):
        """The tables of CLK to Y (A to Y on a static cell). An ANT cell's arc energy is the whole
        cycle in which Y switches, the precharge after it included, less the CLK fall energy that
        CLK's own table gives the state after it (Y high: a pass after a pass; Y low: a stop after a
        stop), so that a cycle sums to its energy from VDD. No window holds a data pin's edge, which
        that pin's own table charges."""
        tables = _tables(["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                          "rise_energy", "fall_energy"], len(self.slews), len(loads))
        rest = {key: [] for key in ("again_rise_fj", "again_fall_fj", "rest_rise_fj", "rest_fall_fj")}
        for row, slew in enumerate(self.slews):
            if self.cell.static:
                probes = [static_probe(self.cell, f"g{column}", slew, load)
                          for column, load in enumerate(loads)]
            else:
                # Y at rest is measured at the lightest load alone
                probes = [clock_probe(self.cell, f"g{column}", slew, load, *states, rest=column == 0)
                          for column, load in enumerate(loads)]
            view = self.runner.run("clock_arcs", probes, tmax_ps=ARC_TMAX_PS)
            found = []
            for probe in probes:
                if self.cell.static:
                    found.append(static_figures(view, probe, probe.load_ff, self.leak_pw))
                else:
                    found.append(clock_figures(view, probe, self.leak_pw))
            if not self.cell.static:
                # Y at rest: the clock pin's own energy, at the lightest load
                for key in rest:
                    rest[key].append(found[0][key])
                for figures in found:
                    figures["rise_energy_fj"] = figures["rise_cycle_fj"] - rest["again_fall_fj"][row]
                    figures["fall_energy_fj"] = figures["fall_cycle_fj"] - rest["rest_fall_fj"][row]
            for column, (probe, figures) in enumerate(zip(probes, found)):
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
        """Y low from a stop after a stop (the first from the DC start), then PIN rises with SIDE
        high while CLK is high."""
        cell = self.cell
        half = phase_ps(max(slew, ARC_CLOCK_SLEW_PS), 1500)
        warm = warm_up(ARC_CLOCK_SLEW_PS, 2)
        clock = Clock(ARC_CLOCK_SLEW_PS, half, half, 3, lows=warm, highs=warm)
        levels = [side, side, side]
        signals = {"CLK": clock.signal()}
        for other in cell.data:
            signals[other] = data_signal(clock, levels, other)
        late = clock.rise(2) + clock.half() + 400 + ramp_ps(slew) / 2
        signals[pin] = data_signal(clock, levels, pin).to(late, slew, 1)
        # nothing after CLK's fall is measured
        return Probe(key, signals, load, meta={"clock": clock, "late": late, "slew": slew,
                                               "stop": clock.fall(2)})

    def _data_figures(self, view, probe):
        key, vdd, clock = probe.key, view.vdd, probe.meta["clock"]
        late, slew = probe.meta["late"], probe.meta["slew"]
        until = clock.fall(2) - clock.half()
        start = late - ramp_ps(slew) / 2
        energy = view.internal_fj(key, start, until, self.leak_pw)
        energy -= probe.load_ff * vdd * vdd
        return {"rise_ps": view.delay(key, late, True, until),
                "rise_slew_ps": view.transition(key, True, start, until),
                "rise_energy_fj": energy}

    # data pins' own energy: rising and falling while CLK is low and Y rests
    def pin_energy(self):
        """A pass leaves Y high; every input falls early in the low phase after it, then PIN
        rises and falls while Y floats, and a stop follows."""
        cell = self.cell
        probes = []
        side_ramp = ramp_ps(SIDE_SLEW_PS)
        for pin in cell.data:
            for slew in INPUT_SLEWS_PS:
                width = ramp_ps(slew)
                gap = width + 1000
                off = 300 + side_ramp / 2
                up = off + side_ramp / 2 + 500 + width / 2
                low = up + gap + width / 2 + 800
                clock = Clock(SIDE_SLEW_PS, 1000, 1000, 2, lows={1: low})
                signals = {"CLK": clock.signal()}
                for other in cell.data:
                    signals[other] = Signal(0).to(clock.mid_low(0), SIDE_SLEW_PS, 1) \
                        .to(clock.fall(0) + off, SIDE_SLEW_PS, 0)
                edges_at = (clock.fall(0) + up, clock.fall(0) + up + gap)
                signals[pin].to(edges_at[0], slew, 1).to(edges_at[1], slew, 0)
                probes.append(Probe(f"e{len(probes)}", signals, MIN_LOAD_FF,
                                    meta={"pin": pin, "slew": slew, "edges": edges_at, "stop": clock.end}))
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
        """Every point holds at the lightest and the heaviest load, because Liberty's constraint
        tables have no load index: it is searched at one and run at the other. Each pin and
        kind is found at the middle point first; its neighbours take their brackets from it:
        the clock slews beside it and the fastest data edge from its value, the slowest data
        edge along the line through the two faster ones in ramp time, and the corners from the
        sum of their two sides' changes."""
        cell = self.cell
        both = (loads[0], loads[-1])
        d0, dm, d1 = DATA_CONSTRAINT_SLEWS_PS
        c0, cm, c1 = CLOCK_CONSTRAINT_SLEWS_PS
        searched = {}

        def wave(points, guess):
            searches = []
            for pin in cell.data:
                side = side_states(cell, pin)[0]
                for kind in CONSTRAINT_KINDS:
                    # the middle point's slope and load serve the rest of the grid
                    middle_search = searched.get((pin, kind, dm, cm))
                    slope = middle_search.slope if middle_search else None
                    load = middle_search.load if middle_search else both[-1]
                    for d, c in points:
                        searches.append(Search(self, kind, pin, side, d, c, both, delay_ps,
                                               guess=guess(pin, kind, d, c), slope=slope, load=load))
            for s in at_every_load(self.runner, searches):
                searched[(s.pin, s.kind, s.data_slew, s.clock_slew)] = s

        def at(pin, kind, d, c):
            return searched[(pin, kind, d, c)].value

        def slow_edge(pin, kind, d, c):
            fast, middle = at(pin, kind, d0, cm), at(pin, kind, dm, cm)
            return middle + (middle - fast) * (ramp_ps(d1) - ramp_ps(dm)) / (ramp_ps(dm) - ramp_ps(d0))

        def corner(pin, kind, d, c):
            return at(pin, kind, d, cm) + at(pin, kind, dm, c) - at(pin, kind, dm, cm)

        points = [(d, c) for d in DATA_CONSTRAINT_SLEWS_PS for c in CLOCK_CONSTRAINT_SLEWS_PS]
        seeds = {(pin, kind, d, c): self.earlier.constraint(pin, kind, d, c)
                 for pin in cell.data for kind in CONSTRAINT_KINDS for d, c in points} \
            if self.earlier is not None else {}
        if seeds and None not in seeds.values():
            # every point from the reference library at once
            searches = []
            for (pin, kind, d, c), value in seeds.items():
                searches.append(Search(self, kind, pin, side_states(cell, pin)[0], d, c, both, delay_ps))
                searches[-1].seed = value
            for s in seeded(self.runner, searches):
                searched[(s.pin, s.kind, s.data_slew, s.clock_slew)] = s
        else:
            wave([(dm, cm)], lambda *_: None)
            wave([(d0, cm), (dm, c0), (dm, c1)], lambda pin, kind, d, c: at(pin, kind, dm, cm))
            wave([(d1, cm)], slow_edge)
            wave([(d, c) for d in (d0, d1) for c in (c0, c1)], corner)
        out = []
        for pin in cell.data:
            for kind in CONSTRAINT_KINDS:
                grid = [[searched[(pin, kind, d, c)] for c in CLOCK_CONSTRAINT_SLEWS_PS]
                        for d in DATA_CONSTRAINT_SLEWS_PS]
                out.append({"pin": pin, "related": "CLK", "type": kind,
                            "data_edge": "fall" if kind.endswith("rising") else "rise",
                            "data_slews_ps": list(DATA_CONSTRAINT_SLEWS_PS),
                            "clock_slews_ps": list(CLOCK_CONSTRAINT_SLEWS_PS),
                            "values_ps": [[_up(s.value) for s in row] for row in grid],
                            "loads_ff": list(both),
                            "set_by_ff": [[s.load for s in row] for row in grid]})
                if kind == "setup_rising":
                    out[-1]["dyn_least"] = [[round(dyn_least(s), 3) for s in row] for row in grid]
        return out

    # CLK low time after which a stop is right (C5)
    def min_low(self):
        """Liberty takes the worst over the clock slews, which is the slowest edge's in every cell
        so far: that one is searched (at 5 fF, then tried at 1 fF), and every other slew and load
        is run at its value. A slew that fails there is searched from it, and the worst kept."""
        loads = (edges.BENCH_LOAD_FF, MIN_LOAD_FF)
        slowest_edge = LowSearch(self, CLOCK_SLEWS_PS[-1], loads)
        seed = self.earlier.min_pulse_width_low_ps if self.earlier is not None else None
        if seed is not None:
            slowest_edge.seed = seed
            found = seeded(self.runner, [slowest_edge])
        else:
            found = at_every_load(self.runner, [slowest_edge])
        while True:
            worst = max(found, key=lambda s: s.value)
            tried = {s.clock_slew for s in found}
            trials = [LowSearch(self, slew, loads, load=load) for slew in CLOCK_SLEWS_PS if slew not in tried
                      for load in loads]
            if not trials:
                break
            probes = [t.probe(worst.x_works, f"w{i}") for i, t in enumerate(trials)]
            view = self.runner.run(LowSearch.kind_name, probes)
            failing = {}
            for trial, probe in zip(trials, probes):
                if trial.margin(view, probe) < 0:
                    failing.setdefault(trial.clock_slew, trial)
            found += [_Held(trial.clock_slew, worst) for trial in trials
                      if trial.clock_slew not in failing and trial.load == loads[0]]
            if not failing:
                break
            found += at_every_load(self.runner, [LowSearch(self, slew, loads, load=t.load, guess=worst.value,
                                                           slope=worst.slope) for slew, t in failing.items()])
        return max(s.value for s in found), [
            {"slew_ps": s.clock_slew, "loads_ff": sorted(loads),
             **({"works_at_ps": _up(s.value)} if isinstance(s, _Held)
                else {"low_ps": _up(s.value), "set_by_ff": s.load})}
            for s in sorted(found, key=lambda s: s.clock_slew)]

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
        result["settle_ps"] = _up(settle)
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
            # the whole high phase of the settle probe: CLK's fall moves with a shorter pulse, and
            # at max_capacitance Y then misses its band (ANT_BUF_X1 at ss: 11.4 % of VDD with
            # CLK high for the settling time plus the guard)
            result["min_pulse_width_high_ps"] = float(SETTLE_PS)
            low, lows = self.min_low()
            result["min_pulse_width_low_ps"] = _up(low)
            result["low_times"] = lows
        return result


def _up(value):
    """A constraint, low time or pulse width rounded to 0.01 ps away from the failing side:
    larger is safer for each."""
    return math.ceil(round(value * 100, 6)) / 100


class _Held:
    """A clock slew that works at another slew's low time."""

    def __init__(self, clock_slew, worst):
        self.clock_slew = clock_slew
        self.value = worst.value


def dyn_least(search):
    """dyn's least level in evaluation at a setup_rising point's value, over its loads."""
    found = [search.works_meta.get("dyn", {}).get(search.load)]
    found += [meta.get("dyn", {}).get(load) for load, (_, meta) in getattr(search, "others", {}).items()]
    if None in found:
        raise CharError(f"{search.describe()}: no dyn level at its value")
    return min(found)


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

