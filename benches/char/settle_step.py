"""The characteriser's settle probes at each cell's max_capacitance in build/char and one grid step
above it, run at several largest time steps and set against the smallest. An ANT cell is read at
CLK's falling 50 % point and through the float after, a static cell SETTLE_PS after A's 50 % point.

    python3 benches/char/settle_step.py --corner tt,ss --jobs 2 > runs/char/settle_step.txt
"""

import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from usher import edges, size, sizing
from usher.char import arcs, runs
from usher.char.cell import FLOAT_GUARD, MAX_CAP_STEP_FF, SETTLE_GUARD_PS, SETTLE_MARGIN_PS
from usher.char.runs import CharError
from usher.char.stimuli import CLOCK_SLEWS_PS, INPUT_SLEWS_PS, SETTLE_PS

CELLS = ("ANT_BUF_X1", "ANT_OR2_X1", "ANT_AND2_X1", "INV_X1")
STEPS_PS = (100, 10, 2, 0.1)

# readings set against the smallest step, by group: levels in share of VDD, settles in ps
GROUPS = {"limit": ("high_at_limit", "low_at_limit"),
          "float": ("float_high", "float_low"),
          "settle": ("settle_rise", "settle_fall")}


@dataclass
class Reading:
    cell: str
    corner: str
    load: float
    step: float
    values: dict
    settle: float = None
    works: bool = False
    cpu_s: float = 0.0

    def where(self):
        return f"{self.cell} {self.corner} {self.load:.2f} fF"


def record_of(char, corner, name):
    """max_capacitance (fF), the settle (ps) and the settle probe's states of NAME in build/char."""
    path = Path(char) / corner / f"{name}.json"
    record = json.loads(path.read_text())
    for key in ("max_capacitance_ff", "settle_ps", "kind"):
        if record.get(key) is None:
            raise CharError(f"{path}: no {key}")
    states = None
    if record["kind"] == "ant":
        try:
            states = record["arcs"][0]["states"]
            states = (states["rise"], states["fall"])
        except (KeyError, IndexError, TypeError):
            raise CharError(f"{path}: no rise and fall states in its CLK arc") from None
    return record["max_capacitance_ff"], record["settle_ps"], states


def verdict(settle):
    """Characteriser.settling's own limit: Y settles SETTLE_GUARD_PS before SETTLE_PS."""
    return settle is not None and settle <= SETTLE_PS - SETTLE_GUARD_PS


def ant_readings(view, probe):
    key, clock = probe.key, probe.meta["clock"]
    half, last = clock.half(), clock.cycles - 1
    rise_cycle, fall_cycle = last - 1, last
    return {"high_at_limit": view.level(key, clock.fall(rise_cycle)),
            "low_at_limit": view.level(key, clock.fall(fall_cycle)),
            "float_high": view.least(key, "y", clock.fall(rise_cycle) + half, clock.rise(fall_cycle) - half),
            "float_low": view.most(key, "y", clock.fall(fall_cycle) + half, clock.end),
            "settle_rise": view.settle(key, 1, clock.rise(rise_cycle), clock.fall(rise_cycle)),
            "settle_fall": view.settle(key, 0, clock.rise(fall_cycle), clock.fall(fall_cycle))}


def static_readings(view, probe):
    # Y falls after A's third edge and rises after its fourth
    key, times = probe.key, probe.meta["times"]
    figures = arcs.static_figures(view, probe, probe.load_ff, 0.0)
    return {"high_at_limit": view.level(key, times[3] + SETTLE_PS),
            "low_at_limit": view.level(key, times[2] + SETTLE_PS),
            "float_high": None, "float_low": None,
            "settle_rise": figures["rise_settle_ps"], "settle_fall": figures["fall_settle_ps"]}


def run_one(job):
    """Readings of one cell at one corner at max_capacitance and the grid load above it."""
    name, corner, char, netlists, work, steps = job
    max_cap, _, state_names = record_of(char, corner.name, name)
    cell = edges.cell_of(sizing.load_cell(name))
    states = None
    if not cell.static:
        by_name = {edges.state_name(state): state for state in edges.states(cell.tree)}
        states = tuple(by_name[state] for state in state_names)
    loads = [max_cap, round(max_cap + MAX_CAP_STEP_FF, 2)]
    folder = Path(work) / corner.name / name
    runner = runs.Runner(runs.netlist_of(cell, corner, netlists, folder), folder)
    out = []
    try:
        for step in steps:
            if cell.static:
                probes = [arcs.static_probe(cell, f"m{i}", INPUT_SLEWS_PS[-1], load, SETTLE_MARGIN_PS)
                          for i, load in enumerate(loads)]
            else:
                probes = [arcs.settle_probe(cell, f"m{i}", CLOCK_SLEWS_PS[-1], load, *states)
                          for i, load in enumerate(loads)]
            before = runner.cpu.get("max_capacitance", 0.0)
            view = runner.run("max_capacitance", probes, tmax_ps=step)
            cpu = (runner.cpu["max_capacitance"] - before) / len(probes)
            for probe in probes:
                if cell.static:
                    values = static_readings(view, probe)
                    both = (values["settle_rise"], values["settle_fall"])
                    settle = None if None in both else max(both)
                else:
                    values = ant_readings(view, probe)
                    settle = arcs.settle_figure(view, probe, FLOAT_GUARD)
                out.append(Reading(name, corner.name, probe.load_ff, step, values, settle,
                                   verdict(settle), cpu))
    finally:
        runner.close()
    return out


@dataclass
class Worst:
    """The largest error of one group at one step: its size, the reading it came from and the
    count of readings that one step has and the other lacks."""
    error: float = None
    where: str = ""
    reading: str = ""
    one_sided: int = 0


def errors(readings, reference):
    """{step: {group: Worst}} of every step against REFERENCE, and {step: readings whose verdict
    differs}. Each reading must have its REFERENCE reading."""
    base = {(r.cell, r.corner, r.load): r for r in readings if r.step == reference}
    worst, flips = {}, {}
    for reading in readings:
        if reading.step == reference:
            continue
        ref = base.get((reading.cell, reading.corner, reading.load))
        if ref is None:
            raise CharError(f"{reading.where()}: no reading at {reference:g} ps")
        groups = worst.setdefault(reading.step, {group: Worst() for group in GROUPS})
        for group, names in GROUPS.items():
            found = groups[group]
            for name in names:
                value, against = reading.values.get(name), ref.values.get(name)
                if value is None and against is None:
                    continue
                if value is None or against is None:
                    found.one_sided += 1
                    continue
                error = value - against
                if found.error is None or abs(error) > abs(found.error):
                    found.error, found.where, found.reading = error, reading.where(), name
        if reading.works != ref.works:
            flips.setdefault(reading.step, []).append(reading)
    return worst, flips


def level(value):
    return "-" if value is None else f"{value * 100:.4f}"


def settle_text(value):
    return "-" if value is None else f"{value:.2f}"


def report(readings, reference, command, records, wall_s):
    lines = [f"# generated by python3 benches/char/settle_step.py {command}",
             "# high, low: Y in % of VDD at CLK's falling 50 % point, or 500 ps after A's 50 % point on a "
             "static cell",
             "# float hi, float lo: Y's least level while it floats high, its greatest while it floats "
             "low",
             "# rise, fall: settling times in ps from CLK's (or A's) 50 % point, and settle the figure of "
             "max_capacitance",
             "# works: the characteriser's verdict with its guards, and cpu s the ngspice CPU time a probe",
             f"{'cell':<12}{'corner':<7}{'load':>6}{'step':>6}{'high':>10}{'low':>9}{'float hi':>10}"
             f"{'float lo':>10}{'rise':>9}{'fall':>9}{'settle':>9}{'works':>7}{'cpu s':>8}"]
    for r in readings:
        v = r.values
        lines.append(f"{r.cell:<12}{r.corner:<7}{r.load:>6.2f}{r.step:>6g}{level(v['high_at_limit']):>10}"
                     f"{level(v['low_at_limit']):>9}{level(v['float_high']):>10}{level(v['float_low']):>10}"
                     f"{settle_text(v['settle_rise']):>9}{settle_text(v['settle_fall']):>9}"
                     f"{settle_text(r.settle):>9}{'yes' if r.works else 'no':>7}{r.cpu_s:>8.3f}")
    worst, flips = errors(readings, reference)
    lines += [f"# largest error against {reference:g} ps, the step's reading less the reference's in % of "
              "VDD or ps, and one-sided the settles that only one of the two finds",
              f"{'step':>6}  {'group':<7}{'error':>9}  {'reading':<15}{'where':<28}{'one-sided':>9}"]
    for step in sorted(worst, reverse=True):
        for group, found in worst[step].items():
            scale = 1.0 if group == "settle" else 100.0
            error = "-" if found.error is None else f"{found.error * scale:+.4f}"
            lines.append(f"{step:>6g}  {group:<7}{error:>9}  {found.reading:<15}{found.where:<28}"
                         f"{found.one_sided:>9}")
        for r in flips.get(step, []):
            lines.append(f"{step:>6g}  verdict differs at {r.where()}: {'works' if r.works else 'fails'}")
    step = runs.SETTLE_TMAX_PS
    lines.append(f"# at the characteriser's {step:g} ps: build/char's max_capacitance and settle against "
                 "this run's (works at max_capacitance, fails one grid step above)")
    for (name, corner), (max_cap, settle) in records.items():
        at = {round(r.load, 2): r for r in readings
              if (r.cell, r.corner, r.step) == (name, corner, step)}
        here, above = at.get(round(max_cap, 2)), at.get(round(max_cap + MAX_CAP_STEP_FF, 2))
        if here is None or above is None:
            lines.append(f"{name:<12}{corner:<7}no run at {step:g} ps")
            continue
        lines.append(f"{name:<12}{corner:<7}{max_cap:>6.2f} fF  settle {settle:.2f} ps, here "
                     f"{settle_text(here.settle)} ps  works {'yes' if here.works else 'no'}, "
                     f"above {'yes' if above.works else 'no'}")
    cpu = sum(r.cpu_s for r in readings)
    lines.append(f"# run time {wall_s:.0f} s, ngspice {cpu:.0f} CPU s over {len(readings)} probes")
    return "\n".join(lines), bool(flips.get(step))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--cells", default=",".join(CELLS))
    parser.add_argument("--steps", default=",".join(f"{s:g}" for s in STEPS_PS),
                        help="largest steps in ps; the last is the reference")
    parser.add_argument("--work", default="build/settle_step")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    steps = [float(s) for s in args.steps.split(",")]
    corners = size.corners(args.corner.split(","))
    names = args.cells.split(",")
    records = {(name, corner.name): record_of(args.char, corner.name, name)[:2]
               for name in names for corner in corners}
    jobs = [(name, corner, args.char, args.netlists, args.work, steps)
            for name in names for corner in corners]
    start = time.monotonic()
    with ProcessPoolExecutor(max(1, args.jobs)) as pool:
        readings = [r for found in pool.map(run_one, jobs) for r in found]
    command = f"--corner {args.corner} --char {args.char}"
    if args.cells != ",".join(CELLS) or steps != list(STEPS_PS):
        command += f" --cells {args.cells} --steps {args.steps}"
    text, flipped = report(readings, steps[-1], command, records, time.monotonic() - start)
    print(text)
    return 1 if flipped else 0


if __name__ == "__main__":
    sys.exit(main())
