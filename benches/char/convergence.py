"""Constraint and low-time margins of build/char at the characteriser's own largest step and at a
converged one. Each constraint point is run at its table value at both of its loads, and
min_pulse_width_low at its value on the 300 ps CLK edge at both of its loads, all with no guard.
The converged setting is the cheapest of a sweep on a sample that stays within --tolerance of the
tightest on every margin part, and the points nearest zero are run at the tightest as well.

    python3 benches/char/convergence.py --corner tt,ss --jobs 2 > runs/char/convergence.txt
"""

import argparse
import json
import pickle
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from usher import edges, size, sizing
from usher.char import runs
from usher.char.check import owner_of
from usher.char.runs import CharError, Runner, Session, netlist_of
from usher.char.search import CONSTRAINT_KINDS, GUARD, NO_EDGE, PUSH_OUT, LowSearch, Search
from usher.char.stimuli import BAND, CLOCK_SLEWS_PS, side_states

PARTS = ("band", "push", "dyn", "float", "next")
# the search takes GUARD off every part but dyn's
GUARDS = {"band": GUARD, "push": GUARD, "dyn": 0.0, "float": GUARD, "next": GUARD}
LOW = "min_pulse_width_low"
BASE_RELTOL = float(re.search(r"reltol=(\S+)", runs.OPTIONS).group(1))
BATCH = 8
SAMPLE_SLEWS = (100, 100)


@dataclass(frozen=True)
class Setting:
    step_ps: float
    reltol: float

    def label(self):
        return f"{self.step_ps:g} ps, reltol {self.reltol:g}"


CHAR = Setting(runs.TMAX_PS, BASE_RELTOL)


@dataclass(frozen=True)
class Point:
    """One table point at one of its loads; data is None for the low time."""
    kind: str
    pin: str
    data: int
    clock: int
    value: float
    load: float
    set_by: bool

    def describe(self):
        slews = f"CLK {self.clock}" if self.data is None else f"data {self.data} CLK {self.clock}"
        mark = " (set by)" if self.set_by else ""
        return f"{self.kind} {self.pin} {slews} at {self.value:g} ps, {self.load:g} fF{mark}"


@dataclass
class Row:
    cell: str
    corner: str
    point: Point
    parts: dict

    def margin(self, setting):
        return min(self.parts[setting].values())

    def error(self, setting, reference, part=None):
        """SETTING's reading less REFERENCE's: positive where SETTING reads the cell safer."""
        if part is None:
            return self.margin(setting) - self.margin(reference)
        return self.parts[setting][part] - self.parts[reference][part]


# records
def read_record(char, corner, name):
    path = Path(char) / corner / f"{name}.json"
    if not path.is_file():
        raise CharError(f"{path}: no record")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise CharError(f"{path}: {err}") from None


def points(record):
    """Every constraint point of RECORD at each of its loads, then min_pulse_width_low at the
    slowest CLK edge at each of its loads."""
    name = record.get("cell")
    out = []
    groups = record.get("constraints") or []
    if {g.get("type") for g in groups} != set(CONSTRAINT_KINDS):
        raise CharError(f"{name}: the record has not every constraint kind")
    for group in groups:
        what = f"{name} {group.get('pin')} {group.get('type')}"
        data, clock = group.get("data_slews_ps") or [], group.get("clock_slews_ps") or []
        values, set_by = group.get("values_ps") or [], group.get("set_by_ff") or []
        loads = group.get("loads_ff") or []
        if not data or not clock or len(loads) != 2:
            raise CharError(f"{what}: no slews or loads in the record")
        for table in (values, set_by):
            if len(table) != len(data) or any(not isinstance(row, list) or len(row) != len(clock) for row in table):
                raise CharError(f"{what}: the table is not {len(data)} by {len(clock)}")
        for i, d in enumerate(data):
            for j, c in enumerate(clock):
                value = values[i][j]
                if not isinstance(value, (int, float)) or set_by[i][j] not in loads:
                    raise CharError(f"{what}: no value at data {d} ps, CLK {c} ps")
                out += [Point(group["type"], group["pin"], d, c, float(value), float(load), load == set_by[i][j])
                        for load in loads]
    slowest = [entry for entry in record.get("low_times") or [] if entry.get("slew_ps") == CLOCK_SLEWS_PS[-1]]
    value = record.get("min_pulse_width_low_ps")
    if len(slowest) != 1 or not isinstance(value, (int, float)) or not slowest[0].get("loads_ff"):
        raise CharError(f"{name}: no min_pulse_width_low at the {CLOCK_SLEWS_PS[-1]} ps CLK edge")
    entry = slowest[0]
    out += [Point(LOW, "CLK", None, entry["slew_ps"], float(value), float(load), load == entry.get("set_by_ff"))
            for load in entry["loads_ff"]]
    return out


def sample(found):
    """The middle point of each kind for the first pin, and the low time, at the load that set
    each; a low time that another slew set takes its first load."""
    pin = min(p.pin for p in found if p.kind != LOW)
    out = [p for p in found if p.kind != LOW and p.pin == pin and (p.data, p.clock) == SAMPLE_SLEWS and p.set_by]
    lows = [p for p in found if p.kind == LOW]
    out.append(next((p for p in lows if p.set_by), lows[0]))
    return out


# runs
class StepRunner(Runner):
    """A runner at one setting: a reltol other than the deck's own is set in the session before
    its first transient. The waves go once read, since a fine step writes tens of MB a probe."""

    def __init__(self, netlist, folder, setting):
        super().__init__(netlist, folder)
        self.setting = setting

    def _deck(self, kind, probes, tmax_ps):
        if self.session is None and self.setting.reltol != BASE_RELTOL:
            self.runs += 1
            self.session = Session(self.netlist, self.folder, f"session{self.runs}")
            self.session.command(f"option reltol={self.setting.reltol:g}")
        try:
            return super()._deck(kind, probes, tmax_ps)
        finally:
            for wave in self.folder.glob("*.wave"):
                wave.unlink()


def search_of(owner, point):
    if point.kind == LOW:
        search = LowSearch(owner, point.clock, (point.load,), load=point.load)
    else:
        side = side_states(owner.cell, point.pin)[0]
        search = Search(owner, point.kind, point.pin, side, point.data, point.clock, (point.load,), 0.0,
                        load=point.load)
    search.guard = 0.0
    return search


def x_of(search, point):
    """The probe's x at the point's value: a setup's value is -x."""
    return -point.value if point.kind.startswith("setup") else point.value


def parts(search, view, probe):
    """margin_at's parts from the same waves, each a margin of its own (>= 0 where it holds):
    Y's band at the end of evaluation, the push-out left, dyn's band, Y through the float and
    the next pass. Their least must be margin_at's own figure."""
    key, clock = probe.key, probe.meta["clock"]
    half = clock.half()
    if isinstance(search, LowSearch):
        up, down = clock.rise(2), clock.fall(2)
        out = {"band": BAND - view.level(key, down - half),
               "float": BAND - view.most(key, "y", down + half, clock.end),
               "dyn": view.least(key, "dyn", up - half, down - half) - (1 - BAND)}
    else:
        _, k, _, _ = search.layout()
        up, down = clock.rise(k), clock.fall(k)
        if search.kind in ("setup_rising", "hold_rising"):
            rising = search.kind == "hold_rising"
            reference = search.owner.reference(search.clock_slew, search.load, rising)
            delay = view.delay(key, up, rising, down)
            end = view.level(key, down - half)
            out = {"push": NO_EDGE if delay is None else ((1 + PUSH_OUT) * reference - delay) / reference}
            if rising:
                out["band"] = end - (1 - BAND)
            else:
                out["band"] = BAND - end
                out["float"] = BAND - view.most(key, "y", down + half, clock.end)
                out["dyn"] = view.least(key, "dyn", up - half, down - half) - (1 - BAND)
        else:
            floating = (down + half, clock.rise(k + 1) - half)
            if search.kind == "setup_falling":
                held = view.least(key, "y", *floating) - (1 - BAND)
            else:
                held = BAND - view.most(key, "y", *floating)
            out = {"float": held, "next": view.level(key, clock.fall(k + 1) - half) - (1 - BAND)}
    whole = search.margin_at(view, probe, key, search.load)
    if abs(min(out.values()) - whole) > 1e-12:
        raise CharError(f"{search.describe()}: the parts' least {min(out.values()):.6f} is not the "
                        f"margin {whole:.6f}")
    return out


def run_cell(job):
    """Rows of one cell and corner with each setting's parts, and each setting's ngspice CPU
    seconds. CHOSEN: None for every point, "sample" for the sweep, else a set of points."""
    name, corner, char, netlists, work, settings, chosen = job
    record = read_record(char, corner.name, name)
    cell = edges.cell_of(sizing.load_cell(name))
    folder = Path(work) / corner.name / name
    owner = owner_of(record, netlist_of(cell, corner, netlists, folder), folder, 0.0)
    found = points(record)
    if chosen == "sample":
        found = sample(found)
    elif chosen is not None:
        found = [p for p in found if p in chosen]
    rows = [Row(name, corner.name, point, {}) for point in found]
    cpu = {}
    for setting in settings:
        runner = StepRunner(owner.netlist, folder / f"{setting.step_ps:g}_{setting.reltol:g}", setting)
        try:
            for start in range(0, len(rows), BATCH):
                batch = rows[start:start + BATCH]
                searches = [search_of(owner, row.point) for row in batch]
                probes = [search.probe(x_of(search, row.point), f"p{start + i}")
                          for i, (search, row) in enumerate(zip(searches, batch))]
                view = runner.run("convergence", probes, tmax_ps=setting.step_ps)
                for row, search, probe in zip(batch, searches, probes):
                    row.parts[setting] = parts(search, view, probe)
        finally:
            runner.close()
        cpu[setting] = sum(runner.cpu.values())
    return rows, cpu


# picks
def flips(rows, setting, reference):
    """(rows that work at SETTING and fail at REFERENCE, rows that fail at SETTING and work at
    REFERENCE), with no guard."""
    ahead = [r for r in rows if r.margin(setting) >= 0 > r.margin(reference)]
    behind = [r for r in rows if r.margin(reference) >= 0 > r.margin(setting)]
    return ahead, behind


def worst(rows, setting, reference, count, part=None):
    """The COUNT rows whose SETTING reads the margin (or PART) safest against REFERENCE, largest
    error first; rows without PART are passed over."""
    having = [r for r in rows if part is None or part in r.parts[setting]]
    return sorted(having, key=lambda r: -r.error(setting, reference, part))[:count]


def spread(rows, setting, reference, part):
    """(largest error, its row, least error, its row) of PART, or None where no row has it."""
    having = [r for r in rows if part in r.parts[setting]]
    if not having:
        return None
    high = max(having, key=lambda r: r.error(setting, reference, part))
    low = min(having, key=lambda r: r.error(setting, reference, part))
    return high.error(setting, reference, part), high, low.error(setting, reference, part), low


def converged(rows, cpu, settings, tolerance):
    """The cheapest setting within TOLERANCE of the last (the tightest) at every part of every
    row, and each setting's largest distance from it by part."""
    reference = settings[-1]
    distance = {s: {part: max((abs(r.error(s, reference, part)) for r in rows if part in r.parts[s]), default=None)
                    for part in PARTS} for s in settings}
    close = [s for s in settings if all(d is None or d <= tolerance for d in distance[s].values())]
    return min(close, key=lambda s: (cpu[s], -s.step_ps)), distance


# report
def number(value, width=9, digits=5):
    return f"{'-':>{width}}" if value is None else f"{value:>+{width}.{digits}f}"


def where(row):
    return f"{row.cell} {row.corner} {row.point.describe()}"


def report(figures, args):
    settings, choice, extra = figures["settings"], figures["choice"], figures["extra"]
    rows, cpu, rechecked = figures["rows"], figures["cpu"], figures["rechecked"]
    distance, sample_cpu = figures["distance"], figures["sample_cpu"]
    out = [f"# generated by python3 benches/char/convergence.py --corner {args.corner} --cells {args.cells} "
           f"--char {args.char} --netlists {args.netlists} --steps {args.steps} --reltols {args.reltols} "
           f"--tolerance {args.tolerance:g} --also {args.also} --worst {args.worst} --recheck {args.recheck} "
           f"--near {args.near:g} --jobs {args.jobs}" + (f" --note '{args.note}'" if args.note else "")]
    if args.note:
        out.append(f"# {args.note}")
    out += ["# margins with no guard, each a share of VDD (push: of the table's delay), >= 0 where the part holds;",
            "# band: Y at the end of evaluation, push: the push-out left, dyn: dyn through evaluation, "
            "float: Y while it floats, next: the next pass",
            "# error: a setting's margin less the converged run's, positive where the setting reads the cell safer",
            "",
            f"## sweep on a sample: the middle point (data {SAMPLE_SLEWS[0]} ps, CLK {SAMPLE_SLEWS[1]} ps) of each "
            "kind for the first pin and the low time, at the load that set each",
            f"# {len(figures['sample'])} points; largest |error| against {settings[-1].label()}",
            f"{'setting':<24}{'cpu s':>9}" + "".join(f"{part:>10}" for part in PARTS)]
    for s in settings:
        out.append(f"{s.label():<24}{sample_cpu[s]:>9.1f}" + "".join(
            f"{'-':>10}" if distance[s][p] is None else f"{distance[s][p]:>10.6f}" for p in PARTS))
    out += [f"# converged: {choice.label()}, the cheapest within {args.tolerance:g} of {settings[-1].label()}",
            "", f"## every point: the characteriser's step ({CHAR.label()}) against {choice.label()}",
            "# fail: points that fail at each step; ahead: works at the characteriser's step and fails "
            "converged; behind: the other way; each part: largest and least error",
            f"{'cell':<12}{'corner':<7}{'points':>7}{'fail':>5}{'/conv':>6}{'ahead':>6}{'behind':>7}"
            + "".join(f"{part + ' hi/lo':>22}" for part in PARTS) + f"{'cpu char':>10}{'cpu conv':>10}"]
    for cell, corner in dict.fromkeys((r.cell, r.corner) for r in rows):
        group = [r for r in rows if (r.cell, r.corner) == (cell, corner)]
        ahead, behind = flips(group, CHAR, choice)
        failing = [sum(r.margin(setting) < 0 for r in group) for setting in (CHAR, choice)]
        line = f"{cell:<12}{corner:<7}{len(group):>7}{failing[0]:>5}{failing[1]:>6}{len(ahead):>6}{len(behind):>7}"
        for part in PARTS:
            found = spread(group, CHAR, choice, part)
            line += f"{'-':>22}" if found is None else f"{number(found[0], 11)}{number(found[2], 11)}"
        out.append(line + f"{cpu[(cell, corner)][CHAR]:>10.1f}{cpu[(cell, corner)][choice]:>10.1f}")

    out += ["", f"## largest error by kind at the characteriser's step, over every cell and corner",
            f"{'kind':<21}{'points':>7}{'ahead':>6}" + "".join(f"{part:>10}" for part in PARTS)]
    for kind in CONSTRAINT_KINDS + (LOW,):
        group = [r for r in rows if r.point.kind == kind]
        line = f"{kind:<21}{len(group):>7}{len(flips(group, CHAR, choice)[0]):>6}"
        for part in PARTS:
            found = spread(group, CHAR, choice, part)
            line += number(None if found is None else found[0], 10)
        out.append(line)

    out += ["", "## largest error of each part over every point, against the search's guard"]
    for setting in [CHAR] + extra:
        out.append(f"# {setting.label()}")
        for part in PARTS:
            found = spread(rows, setting, choice, part)
            if found is None:
                continue
            high, high_row, low, low_row = found
            verdict = "over" if high > GUARDS[part] else "within"
            out.append(f"{part:<6} guard {GUARDS[part]:.3f}  largest {high:+.6f} ({verdict}; {where(high_row)})")
            out.append(f"{'':<19}least {low:+.6f} ({where(low_row)})")
        ahead, behind = flips(rows, setting, choice)
        out.append(f"# {len(ahead)} points work at this step and fail converged, {len(behind)} the other way; "
                   f"cpu {sum(c[setting] for c in cpu.values()):.1f} s")

    reference = settings[-1]
    ahead, behind = flips(rows, CHAR, choice)
    for title, picked in (("work at the characteriser's step and fail converged", ahead),
                          ("fail at the characteriser's step and work converged", behind)):
        out += ["", f"## points that {title}: margin at {CHAR.step_ps:g} ps, converged, at "
                f"{reference.label()} where rechecked, and the part that fails converged"]
        for r in picked:
            failing = min(r.parts[choice], key=r.parts[choice].get)
            again = f"{r.margin(reference):>+10.6f}" if reference in r.parts else f"{'':>10}"
            out.append(f"{where(r):<78}{r.margin(CHAR):>+10.6f}{r.margin(choice):>+10.6f}{again}  {failing}")
        held = [r for r in picked if reference in r.parts and (r.margin(reference) >= 0) != (r.margin(choice) >= 0)]
        out.append(f"# {len(picked)} points, {sum(reference in r.parts for r in picked)} of them rechecked, "
                   f"{len(held)} of those the other way at {reference.label()}")

    out += ["", f"## the {args.worst} points that the characteriser's step reads safest: margin at "
            f"{CHAR.step_ps:g} ps, converged, error"]
    for r in worst(rows, CHAR, choice, args.worst):
        out.append(f"{where(r):<78}{r.margin(CHAR):>+10.6f}{r.margin(choice):>+10.6f}{r.error(CHAR, choice):>+10.6f}")

    if rechecked:
        out += ["", f"## recheck at {reference.label()}: each cell's {args.recheck} points of largest error and "
                f"every point within {args.near:g} of zero converged; margin converged, at the reference, error"]
        for r in rechecked:
            out.append(f"{where(r):<78}{r.margin(choice):>+10.6f}{r.margin(reference):>+10.6f}"
                       f"{r.error(choice, reference):>+10.6f}")
        largest = max(abs(r.error(choice, reference, part)) for r in rechecked for part in r.parts[choice])
        out.append(f"# largest |error| of any part: {largest:.6f}")
    out.append(f"# wall time {figures['wall_s'] / 60:.1f} min")
    return "\n".join(out) + "\n"


def recheck_points(rows, choice, count, near):
    """Per cell and corner: the COUNT rows of largest error at the characteriser's step, and
    every row whose converged margin lies within NEAR of zero."""
    picked = {}
    for key in dict.fromkeys((r.cell, r.corner) for r in rows):
        group = [r for r in rows if (r.cell, r.corner) == key]
        chosen = worst(group, CHAR, choice, count) + [r for r in group if abs(r.margin(choice)) < near]
        picked[key] = {r.point for r in chosen}
    return picked


def measure(args, settings, pool, kept=None):
    """The sweep, every point at the characteriser's step, the converged one and --also, and the
    recheck, as a dict for report(). The stages that KEPT (an earlier run's figures with the
    same options) holds are taken from it, and the recheck runs only the points that it lacks."""
    corners = size.corners(args.corner.split(","))
    pairs = [(name, corner) for corner in corners for name in args.cells.split(",")]
    key = (args.corner, args.cells, args.char, args.netlists, settings, args.tolerance, args.also)
    figures = kept if kept is not None and kept.get("key") == key else {"key": key, "settings": settings,
                                                                        "wall_s": 0.0}

    def jobs(which, chosen):
        return [(name, corner, args.char, args.netlists, args.work, which, chosen(name, corner.name))
                for name, corner in pairs]

    started = time.time()
    if "sample" not in figures:
        sample_rows, sample_cpu = [], dict.fromkeys(settings, 0.0)
        for found, cpu in pool.map(run_cell, jobs(settings, lambda *_: "sample")):
            sample_rows += found
            for setting, seconds in cpu.items():
                sample_cpu[setting] += seconds
        choice, distance = converged(sample_rows, sample_cpu, settings, args.tolerance)
        figures.update(sample=sample_rows, sample_cpu=sample_cpu, choice=choice, distance=distance)
    choice = figures["choice"]

    if "rows" not in figures:
        extra = [Setting(float(step), BASE_RELTOL) for step in args.also.split(",") if step]
        extra = list(dict.fromkeys(s for s in extra if s not in (CHAR, choice)))
        rows, cpu = [], {}
        for (name, corner), (found, seconds) in zip(pairs, pool.map(run_cell, jobs([CHAR, choice] + extra,
                                                                                    lambda *_: None))):
            rows += found
            cpu[(name, corner.name)] = seconds
        figures.update(extra=extra, rows=rows, cpu=cpu)

    reference = settings[-1]
    figures["rechecked"] = []
    if args.recheck and choice != reference:
        picked = recheck_points(figures["rows"], choice, args.recheck, args.near)
        by_key = {(r.cell, r.corner, r.point): r for r in figures["rows"]}
        lacking = {cell: {point for point in points if reference not in by_key[(*cell, point)].parts}
                   for cell, points in picked.items()}
        for found, _ in pool.map(run_cell, jobs([reference], lambda name, corner: lacking[(name, corner)])):
            for row in found:
                by_key[(row.cell, row.corner, row.point)].parts[reference] = row.parts[reference]
        figures["rechecked"] = [r for r in figures["rows"] if r.point in picked[(r.cell, r.corner)]]
    figures["wall_s"] += time.time() - started
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--cells", default="ANT_BUF_X1,ANT_OR2_X1,ANT_AND2_X1")
    parser.add_argument("--work", default="build/convergence")
    parser.add_argument("--steps", default="10,1,0.1", help="largest steps of the sweep, ps, loosest first")
    parser.add_argument("--reltols", default="1e-5", help="tighter reltols of the sweep, at its two finest steps")
    parser.add_argument("--tolerance", type=float, default=1e-4, help="largest distance of a converged setting "
                        "from the tightest")
    parser.add_argument("--also", default="10", help="steps also run at every point, ps")
    parser.add_argument("--worst", type=int, default=12)
    parser.add_argument("--recheck", type=int, default=2, help="worst points a cell rerun at the tightest setting")
    parser.add_argument("--near", type=float, default=3e-4, help="converged margins this near zero are rerun at "
                        "the tightest setting too")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--reuse", action="store_true", help="take what the last run with the same options kept "
                        "in --work and run the rest")
    parser.add_argument("--note", help="a line on the tables' origin, printed under the first")
    args = parser.parse_args(argv)
    kept = Path(args.work) / "figures.pickle"
    steps = [float(step) for step in args.steps.split(",")]
    reltols = [float(reltol) for reltol in args.reltols.split(",")]
    settings = list(dict.fromkeys([CHAR] + [Setting(step, BASE_RELTOL) for step in steps]
                                  + [Setting(step, reltol) for reltol in reltols for step in steps[-2:]]))
    try:
        with ProcessPoolExecutor(max(1, args.jobs)) as pool:
            figures = measure(args, settings, pool,
                              pickle.loads(kept.read_bytes()) if args.reuse and kept.is_file() else None)
    except (CharError, edges.BenchError, sizing.SizingError, size.EvaluationError) as err:
        print(f"convergence: {err}", file=sys.stderr)
        return 1
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_bytes(pickle.dumps(figures))
    print(report(figures, args), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
