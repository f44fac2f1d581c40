"""Sizing loop: a pattern search on one cell's widths, judged on its extracted netlist."""

import json
import os
import random
import re
import subprocess
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import edges, pcells, sizing  # noqa: F401  (pcells: loaded before the workers fork)
from .cli import _write_all, build_cell
from .layout import LayoutError, Plan, Rules, Template

LIMIT = 160
STOP_FACTOR = 1.1
START_FACTOR = 2.0
SPREAD_EQUAL = 8.0
SEED = 1
OBJECTIVES = ("spread", "energy", "area")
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


def propose(cell_sizing, widths, device, factor):
    """One width scaled and clipped to its bounds; a chain device is raised until its fingers
    reach Act_a. Returns the drawn widths, or None if nothing changes."""
    least, most = bounds(cell_sizing, device)
    want = dict(widths)
    want[device] = min(max(widths[device] * factor, least), most)
    want[device] = round(round(want[device] / 0.005) * 0.005, 3)
    for _ in range(4):
        got = drawn(cell_sizing, want)
        if got is not None:
            break
        # the shared finger count of a chain left some device under Act_a: widen the narrow ones
        counts = Plan(Rules(), Template()).counts(cell_sizing.with_widths(want))
        for name, count in counts.items():
            want[name] = max(want[name], round(count * least, 3))
    else:
        return None
    return None if got == widths else got


# --- judging --------------------------------------------------------------------------------

@dataclass
class Record:
    n: int
    step: int
    widths: dict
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
    """Working, least margin and the function figure nearest its limit, over corners."""
    margin, failed = float("inf"), ""
    for corner, result in results.items():
        for f in result.figures:
            for name, value, limit, key in f.checks():
                if limit - value < margin:
                    margin = limit - value
                    failed = (f"{name} {value * 100:.1f} % of vdd (limit {limit * 100:.0f}) at {corner}, "
                              f"{f.section}, {f.load_ff:g} fF, {f.where.get(key, '')}")
    working = margin >= 0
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
    _write_all(outputs)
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
        return {"generator": command, "cell": self.name, "seed": self.seed,
                "corners": [c.name for c in self.corners], "objectives": list(self.objectives),
                "limit": self.limit, "stop_factor": STOP_FACTOR, "start_factor": START_FACTOR,
                "spread_equal_pct": SPREAD_EQUAL, "evaluations": len(self.records),
                "stopped_by": self.reason, "miss": not chosen.working,
                "seed_candidate": first.n, "chosen": chosen.n, "steps": self.steps,
                "candidates": [r.brief() for r in self.records]}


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
