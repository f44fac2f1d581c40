"""Sizing loop: a search on one cell's widths, judged on its extracted netlist."""

import json
import math
import os
import random
import re
import subprocess
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import edges, pcells, sizing  # noqa: F401  (pcells: loaded before the workers fork)
from .views import build_cell, write_staged
from .layout import LayoutError, Plan, Rules, Template

LIMIT = 160
STOP_FACTOR = 1.1
START_FACTOR = 2.0
SPREAD_EQUAL = 8.0
SEED = 1
OBJECTIVES = ("spread", "energy", "area")

# Nelder-Mead in log width
STARTS = 4
START_LIMIT = 40
START_RANGE = 2.0
SIMPLEX_STEP = 1.3
REFLECT, EXPAND, CONTRACT, SHRINK = 1.0, 2.0, 0.5, 0.5
# a start ends once every vertex is within this factor of the best, width by width
SIMPLEX_STOP = 1.05
# points past a bound by more than this (log width) rank after every real failure, by distance
OUTSIDE_TOLERANCE = 1e-6
OUTSIDE_RANK = 10.0
CONFIG = "signoff/usher.toml"
LIMITS = "signoff/usher.limits.toml"


class EvaluationError(RuntimeError):
    pass


# --- corners --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def header(self):
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
        return (f"* {self.name}\n.lib {models / 'cornerMOSlv.lib'} mos_{self.process}\n"
                f".temp {self.temp:g}\n.param vdd={self.vdd:g}\n")


def corners(names, limits=LIMITS):
    """The named corners of the specification."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as err:
        raise EvaluationError(f"{limits}: {err}") from None
    known = {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
             for c in data.get("corner", [])}
    out = []
    for name in names:
        if name not in known:
            raise EvaluationError(f"no corner {name!r} in {limits}; it has {', '.join(known)}")
        out.append(known[name])
    return out


# --- widths ---------------------------------------------------------------------------------

def drawn(cell_sizing, widths):
    """The widths the PCell draws for a request (um, 5 nm grid), or None if it refuses them."""
    try:
        split = Plan(Rules(), Template()).fingers(cell_sizing.with_widths(widths))
    except LayoutError:
        return None
    return {device: round(s.width / 1000, 3) for device, s in split.items()}


def bounds(cell_sizing, device):
    """Least and greatest width in um: Act_a and the PCell's bound."""
    rules = Rules()
    plan = Plan(rules, Template())
    return rules.Act_a / 1000, plan.bound(cell_sizing.pcell, device) / 1000


def drawable(cell_sizing, want):
    """The drawn widths of a request clipped to each device's bounds and snapped to 5 nm; a chain
    device is raised until its fingers reach Act_a. None if the PCell still refuses them."""
    want = dict(want)
    for device, value in want.items():
        least, most = bounds(cell_sizing, device)
        want[device] = round(round(min(max(value, least), most) / 0.005) * 0.005, 3)
    least = Rules().Act_a / 1000
    for _ in range(4):
        got = drawn(cell_sizing, want)
        if got is not None:
            return got
        # the shared finger count of a chain left some device under Act_a: widen the narrow ones
        counts = Plan(Rules(), Template()).counts(cell_sizing.with_widths(want))
        for name, count in counts.items():
            want[name] = max(want[name], round(count * least, 3))
    return None


def propose(cell_sizing, widths, device, factor):
    """One width scaled, then made drawable. Returns the drawn widths, or None if nothing changes."""
    got = drawable(cell_sizing, dict(widths, **{device: widths[device] * factor}))
    return None if got is None or got == widths else got


# --- judging --------------------------------------------------------------------------------

@dataclass
class Record:
    n: int
    step: int
    widths: dict
    start: int = 1
    move: str = ""
    area_um2: float = 0.0
    working: bool = False
    margin: float = float("-inf")
    spread_pct: float | None = None
    energy_fj: float | None = None
    weakest: str = ""
    netlist: str = ""
    parasitics: int = 0
    corners: dict = field(default_factory=dict)
    error: str = ""

    def brief(self):
        out = {key: value for key, value in self.__dict__.items() if value not in ("", None)}
        out["margin"] = None if out["margin"] == float("-inf") else round(out["margin"], 4)
        if self.netlist and Path(self.netlist).is_relative_to(Path.cwd()):
            out["netlist"] = str(Path(self.netlist).relative_to(Path.cwd()))
        return out


def rank(record, objectives=OBJECTIVES):
    """Smaller is better. Working candidates come first; among the rest, the larger margin.
    Spreads under SPREAD_EQUAL count as equal."""
    if not record.working:
        return (1, -record.margin)
    key = [0]
    for objective in objectives:
        if objective == "spread":
            key.append(max(record.spread_pct, SPREAD_EQUAL))
        elif objective == "energy":
            key.append(record.energy_fj)
        elif objective == "area":
            key.append(record.area_um2)
        else:
            raise EvaluationError(f"unknown objective {objective!r}")
    return tuple(key)


def judge(results):
    """Working, least margin and the function figure nearest its limit, over corners. Each figure
    must clear its limit by more than the guard of its section."""
    margin, failed = float("inf"), ""
    for corner, result in results.items():
        for f in result.figures:
            for name, value, limit, key in f.checks():
                left = limit - f.guard - value
                if left < margin:
                    margin = left
                    failed = (f"{name} {value * 100:.1f} % of vdd (limit {limit * 100:.0f}, guard "
                              f"{f.guard * 100:g}) at {corner}, {f.section}, {f.load_ff:g} fF, "
                              f"{f.where.get(key, '')}")
    working = margin > 0
    if working:
        for corner, result in results.items():
            try:
                result.spreads()
            except edges.BenchError as err:
                return False, -1.0, f"{corner}: {err}"
    return working, margin, failed


def should_stop(factor, evaluations, limit=LIMIT):
    return factor < STOP_FACTOR or evaluations >= limit


# --- one candidate --------------------------------------------------------------------------

def check_netlist(path, cell):
    """Parasitic capacitor count of an extracted netlist; a netlist with none is refused."""
    try:
        count = edges.parasitic_count(path, cell)
    except edges.BenchError as err:
        raise EvaluationError(str(err)) from None
    if count == 0:
        raise EvaluationError(f"{path}: no parasitic capacitor; the loop takes only extracted netlists")
    return count


def extract(name, run):
    """signoff extract of one candidate drawn into RUN; the netlist's path."""
    run = Path(run).resolve()
    command = ["signoff", "extract", CONFIG, name, "-D", f"build={run}",
               "--to", str(run / "extracted"), "--out", str(run / "signoff")]
    done = subprocess.run(command, capture_output=True, text=True)
    (run / "extract.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise EvaluationError(f"signoff extract failed for {run}; see {run / 'extract.log'}")
    return run / "extracted" / f"{name}.spice"


def netlist_for(name, run):
    """The netlist the loop simulates: the extraction of the candidate's own layout."""
    return extract(name, run)


def draw(cell_sizing, run):
    command = f"usher size {cell_sizing.cell} (candidate)"
    outputs = build_cell(cell_sizing, Path(run), command)
    write_staged(outputs)
    lef = next(data for path, data in outputs if path.suffix == ".lef")
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", lef)
    return round(float(size.group(1)) * float(size.group(2)), 4)


def evaluate(job):
    """Draw, extract and simulate one candidate in its own run folder."""
    name, widths, run, corner_list, n, step, cells = job
    record = Record(n, step, widths)
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    try:
        cell_sizing = sizing.load_cell(name, cells).with_widths(widths)
        record.area_um2 = draw(cell_sizing, run)
        netlist = netlist_for(name, run)
        record.netlist = str(netlist)
        record.parasitics = check_netlist(netlist, name)
        cell = edges.cell_of(cell_sizing)
        results = {}
        energy = []
        for corner in corner_list:
            folder = run / corner.name
            folder.mkdir(exist_ok=True)
            header = folder / "header.sp"
            header.write_text(corner.header())
            results[corner.name] = edges.run_edges(cell, header, netlist, corner.vdd, folder)
            energy.append(edges.run_energy(cell, header, netlist, corner.vdd, folder)[edges.BENCH_LOAD_FF])
            figures = results[corner.name]
            record.corners[corner.name] = {
                "margin_pct": round(figures.margin * 100, 2),
                "droop_pct": round(max(f.droop for f in figures.figures) * 100, 2),
                "dip_pct": round(max(f.dip for f in figures.figures) * 100, 2),
                "energy_fj": round(energy[-1], 3)}
        record.working, record.margin, record.weakest = judge(results)
        record.energy_fj = round(max(energy), 3)
        for corner, result in results.items():
            try:
                spreads = result.spreads()
            except edges.BenchError:
                continue
            record.corners[corner]["spread_pct"] = [round(v, 2) for _, v in spreads]
        if record.working:
            record.spread_pct = round(max(max(c["spread_pct"]) for c in record.corners.values()), 2)
    except (EvaluationError, edges.BenchError, sizing.SizingError, LayoutError) as err:
        record.error = str(err)
        record.working, record.margin = False, float("-inf")
    (run / "record.json").write_text(json.dumps(record.brief(), indent=1) + "\n")
    return record


# --- the search -----------------------------------------------------------------------------

@dataclass
class Search:
    name: str
    corners: list
    objectives: tuple = OBJECTIVES
    jobs: int = 1
    limit: int = LIMIT
    seed: int = SEED
    cells: str = "cells"
    work: Path = Path("build/size")
    evaluate: object = evaluate
    records: list = field(default_factory=list)
    steps: list = field(default_factory=list)

    def run_batch(self, proposals, step):
        jobs = []
        for widths in proposals:
            n = len(self.records) + len(jobs) + 1
            jobs.append((self.name, widths, str(self.work / self.name / f"e{n:03d}"), self.corners, n, step,
                         self.cells))
        if self.jobs > 1 and len(jobs) > 1:
            with ProcessPoolExecutor(max_workers=self.jobs) as pool:
                out = list(pool.map(self.evaluate, jobs))
        else:
            out = [self.evaluate(job) for job in jobs]
        self.records += out
        return out

    def run(self, factor=START_FACTOR):
        """Feasibility and the objectives are one search; the factor starts again at the
        first working candidate, so that the objectives get the whole schedule."""
        start = factor
        base = sizing.load_cell(self.name, self.cells)
        rng = random.Random(self.seed)
        seed_widths = drawn(base, base.widths)
        if seed_widths is None:
            raise EvaluationError(f"{self.name}: the seed sizing is not drawable")
        current = self.run_batch([seed_widths], 0)[0]
        seen = {_key(seed_widths)}
        step = 0
        while True:
            if should_stop(factor, len(self.records), self.limit):
                reason = "factor" if factor < STOP_FACTOR else "limit"
                break
            step += 1
            devices = sorted(current.widths)
            rng.shuffle(devices)
            proposals = []
            for device in devices:
                for scale in (factor, 1 / factor):
                    widths = propose(base, current.widths, device, scale)
                    if widths is not None and _key(widths) not in seen:
                        seen.add(_key(widths))
                        proposals.append(widths)
            proposals = proposals[:self.limit - len(self.records)]
            if not proposals:
                self.steps.append({"step": step, "factor": round(factor, 4), "candidates": 0, "moved": False})
                factor = 1 + (factor - 1) / 2
                continue
            results = self.run_batch(proposals, step)
            best = min(results, key=lambda r: rank(r, self.objectives))
            moved = rank(best, self.objectives) < rank(current, self.objectives)
            self.steps.append({"step": step, "factor": round(factor, 4), "candidates": len(results),
                               "moved": moved, "best": best.n})
            print(f"{self.name} step {step}: factor {factor:.4g}, {len(results)} candidates, "
                  f"{len(self.records)} evaluations, best e{best.n:03d} {_brief(best)}"
                  + (", moved" if moved else ""), flush=True)
            if moved:
                if best.working and not current.working:
                    factor = start
                current = best
            else:
                factor = 1 + (factor - 1) / 2
        self.chosen, self.reason = current, reason
        return current

    def report(self, command):
        chosen = self.chosen
        first = self.records[0]
        return {"generator": command, "cell": self.name, "method": "pattern", "seed": self.seed,
                "corners": [c.name for c in self.corners], "objectives": list(self.objectives),
                "limit": self.limit, "stop_factor": STOP_FACTOR, "start_factor": START_FACTOR,
                "spread_equal_pct": SPREAD_EQUAL, "evaluations": len(self.records),
                "stopped_by": self.reason, "miss": not chosen.working,
                "seed_candidate": first.n, "chosen": chosen.n, "steps": self.steps,
                "candidates": [r.brief() for r in self.records]}


# --- Nelder-Mead ----------------------------------------------------------------------------

class _Stop(Exception):
    pass


@dataclass
class Vertex:
    point: tuple
    record: Record


def start_seed(seed, k):
    return f"{seed}/{k}"


def start_widths(cell_sizing, seed, k):
    """Start 1 is the sizing file; start k scales each of its widths by its own factor, drawn
    log-uniformly within START_RANGE either way, then made drawable."""
    if k == 1:
        return drawable(cell_sizing, cell_sizing.widths)
    rng = random.Random(start_seed(seed, k))
    spread = math.log(START_RANGE)
    want = {device: width * math.exp(rng.uniform(-spread, spread))
            for device, width in cell_sizing.widths.items()}
    return drawable(cell_sizing, want)


class SimplexStart:
    """One start of the Nelder-Mead search, run in order inside one worker. Vertices are compared
    by rank alone and hold the drawn point, in log width."""

    def __init__(self, search, k, widths):
        self.search = search
        self.k = k
        self.widths = widths
        self.base = sizing.load_cell(search.name, search.cells)
        self.devices = list(self.base.widths)
        self.bounds = {device: bounds(self.base, device) for device in self.devices}
        self.cache = {}
        self.records = []
        self.cached = 0
        self.iteration = 0

    def rank(self, vertex):
        return rank(vertex.record, self.search.objectives)

    def vertex(self, point, move):
        """The drawn candidate nearest a point; evaluated unless its widths are in the cache. A point
        past a width bound is not drawn: it ranks below every evaluated one by how far out it lies,
        since clipping it would flatten the simplex onto the bound."""
        outside = sum(max(0.0, math.log(self.bounds[device][0]) - x, x - math.log(self.bounds[device][1]))
                      for device, x in zip(self.devices, point))
        if outside > OUTSIDE_TOLERANCE:
            record = Record(0, self.iteration, {}, working=False, margin=-OUTSIDE_RANK - outside,
                            error="past a width bound", start=self.k, move=move)
            return Vertex(tuple(point), record)
        want = {device: math.exp(x) for device, x in zip(self.devices, point)}
        widths = drawable(self.base, want)
        refused = widths is None
        if refused:
            widths = {device: round(value, 4) for device, value in want.items()}
        key = _key(widths)
        if key in self.cache:
            self.cached += 1
            return self.cache[key]

        n = len(self.records) + 1
        if refused:
            # counted, so that a run of undrawable points still ends at the limit
            record = Record(n, self.iteration, widths, working=False, error="widths not drawable")
        else:
            run = self.search.work / self.search.name / f"s{self.k}" / f"e{n:03d}"
            record = self.search.evaluate((self.search.name, widths, str(run), self.search.corners, n,
                                           self.iteration, self.search.cells))
        record.start, record.move = self.k, move
        self.records.append(record)
        vertex = Vertex(tuple(math.log(widths[device]) for device in self.devices), record)
        self.cache[key] = vertex
        print(f"{self.search.name} start {self.k} e{n:03d} {move}: {_brief(record)}", flush=True)
        if len(self.records) >= self.search.limit:
            raise _Stop("limit")
        return vertex

    def first_simplex(self, widths):
        """The start and one vertex a device, its log width stepped by SIMPLEX_STEP (down instead
        where a bound keeps the step from moving it)."""
        origin = self.vertex(tuple(math.log(widths[device]) for device in self.devices), "start")
        simplex = [origin]
        for i in range(len(self.devices)):
            for factor in (SIMPLEX_STEP, 1 / SIMPLEX_STEP):
                point = list(origin.point)
                point[i] += math.log(factor)
                vertex = self.vertex(tuple(point), "simplex")
                if vertex.point != origin.point and vertex.record.n:
                    break
            simplex.append(vertex)
        return simplex

    def run(self):
        """A simplex that shrinks or stalls before the limit starts again, fresh, from the best
        candidate so far, because a collapsed simplex has lost the directions it needs; a restart
        that runs nothing new ends the start."""
        reasons, origin = [], self.widths
        try:
            while True:
                counted = len(self.records)
                reasons.append(self.iterate(self.first_simplex(origin)))
                if len(self.records) == counted:
                    break
                best = min(self.records, key=lambda record: rank(record, self.search.objectives))
                origin = best.widths
        except _Stop as stop:
            reasons.append(str(stop))
        return {"start": self.k, "seed": start_seed(self.search.seed, self.k), "widths": self.widths,
                "records": self.records, "cached": self.cached, "iterations": self.iteration,
                "restarts": len(reasons) - 1, "stopped_by": reasons[-1]}

    def iterate(self, simplex):
        seen, counted = set(), len(self.records)
        while True:
            simplex.sort(key=self.rank)
            best, second, worst = simplex[0], simplex[-2], simplex[-1]
            size = max(abs(x - b) for vertex in simplex for x, b in zip(vertex.point, best.point))
            if size < math.log(SIMPLEX_STOP):
                return "shrunk"

            # with no new evaluation the step is a function of the simplex alone
            state = tuple(vertex.point for vertex in simplex)
            if len(self.records) != counted:
                seen, counted = set(), len(self.records)
            if state in seen:
                return "stalled"
            seen.add(state)
            self.iteration += 1

            centroid = [sum(column) / (len(simplex) - 1) for column in zip(*(v.point for v in simplex[:-1]))]

            def toward(point, scale):
                return tuple(c + scale * (x - c) for c, x in zip(centroid, point))

            reflected = self.vertex(toward(worst.point, -REFLECT), "reflect")
            if self.rank(reflected) < self.rank(best):
                expanded = self.vertex(toward(reflected.point, EXPAND), "expand")
                simplex[-1] = expanded if self.rank(expanded) < self.rank(reflected) else reflected
                continue
            if self.rank(reflected) < self.rank(second):
                simplex[-1] = reflected
                continue
            if self.rank(reflected) < self.rank(worst):
                contracted = self.vertex(toward(reflected.point, CONTRACT), "contract")
                if self.rank(contracted) <= self.rank(reflected):
                    simplex[-1] = contracted
                    continue
            else:
                contracted = self.vertex(toward(worst.point, CONTRACT), "contract")
                if self.rank(contracted) < self.rank(worst):
                    simplex[-1] = contracted
                    continue

            for i in range(1, len(simplex)):
                point = tuple(b + SHRINK * (x - b) for b, x in zip(best.point, simplex[i].point))
                simplex[i] = self.vertex(point, "shrink")


def run_start(task):
    search, k, widths = task
    return SimplexStart(search, k, widths).run()


@dataclass
class SimplexSearch:
    """Nelder-Mead from STARTS fixed starts, one worker a start; the best rank over every start
    is chosen."""
    name: str
    corners: list
    objectives: tuple = OBJECTIVES
    jobs: int = 1
    limit: int = START_LIMIT
    seed: int = SEED
    starts: int = STARTS
    cells: str = "cells"
    work: Path = Path("build/size")
    evaluate: object = evaluate
    records: list = field(default_factory=list)
    runs: list = field(default_factory=list)

    def run(self):
        if self.starts < 1 or self.limit < 1:
            raise EvaluationError(f"{self.name}: --starts and --limit must be at least 1")
        base = sizing.load_cell(self.name, self.cells)
        tasks = []
        for k in range(1, self.starts + 1):
            widths = start_widths(base, self.seed, k)
            if widths is None:
                raise EvaluationError(f"{self.name}: start {k} is not drawable")
            tasks.append((self, k, widths))
        if self.jobs > 1 and len(tasks) > 1:
            with ProcessPoolExecutor(max_workers=min(self.jobs, len(tasks))) as pool:
                self.runs = list(pool.map(run_start, tasks))
        else:
            self.runs = [run_start(task) for task in tasks]
        self.records = [record for run in self.runs for record in run["records"]]
        self.chosen = min(self.records, key=lambda r: rank(r, self.objectives))
        self.reason = ", ".join(f"start {run['start']} {run['stopped_by']}" for run in self.runs)
        return self.chosen

    def report(self, command):
        chosen = self.chosen
        starts = [{key: value for key, value in run.items() if key != "records"}
                  | {"evaluations": len(run["records"]),
                     "best": min(run["records"], key=lambda r: rank(r, self.objectives)).n}
                  for run in self.runs]
        return {"generator": command, "cell": self.name, "method": "nelder-mead",
                "corners": [c.name for c in self.corners], "objectives": list(self.objectives),
                "starts": self.starts, "limit": self.limit, "seed": self.seed,
                "seeds": [run["seed"] for run in self.runs], "start_range": START_RANGE,
                "simplex_step": SIMPLEX_STEP, "simplex_stop": SIMPLEX_STOP,
                "coefficients": {"reflect": REFLECT, "expand": EXPAND, "contract": CONTRACT,
                                 "shrink": SHRINK},
                "spread_equal_pct": SPREAD_EQUAL, "evaluations": len(self.records),
                "stopped_by": self.reason, "miss": not chosen.working,
                "seed_candidate": {"start": 1, "n": 1}, "chosen": {"start": chosen.start, "n": chosen.n},
                "start_runs": starts, "candidates": [r.brief() for r in self.records]}


def _brief(record):
    if record.working:
        return f"spread {record.spread_pct} %, energy {record.energy_fj} fJ, area {record.area_um2} um2"
    return f"margin {record.margin * 100:.1f} % ({record.weakest or record.error})"


def _key(widths):
    return tuple(sorted(widths.items()))


def sizing_text(cell_sizing, widths, command, record):
    lines = [f"# Generated by {command}; its candidates and figures are in {record}.",
             f'cell = "{cell_sizing.cell}"', f'pcell = "{cell_sizing.pcell}"']
    if cell_sizing.function:
        lines.append(f'function = "{cell_sizing.function}"')
    lines += ["", "[widths]"] + [f"{device} = {widths[device]:g}" for device in cell_sizing.widths]
    return "\n".join(lines) + "\n"


def report_text(report):
    """The run record, one step or candidate a line."""
    lines = ["{"]
    for n, (key, value) in enumerate(report.items()):
        comma = "," if n < len(report) - 1 else ""
        if isinstance(value, list) and value and isinstance(value[0], dict):
            items = [" " + json.dumps(item, separators=(",", ":")) for item in value]
            lines.append(f' "{key}": [')
            lines += [item + ("," if k < len(items) - 1 else "") for k, item in enumerate(items)]
            lines.append(f" ]{comma}")
        else:
            lines.append(f' "{key}": {json.dumps(value)}{comma}')
    return "\n".join(lines) + "\n}\n"


def write_results(search, command, record_path, cells="cells"):
    record_path = Path(record_path)
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text(report_text(search.report(command)))
    if search.chosen.working:
        base = sizing.load_cell(search.name, cells)
        (Path(cells) / f"{search.name}.toml").write_text(
            sizing_text(base, search.chosen.widths, command, record_path.as_posix()))
