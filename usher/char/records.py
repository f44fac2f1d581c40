"""The library: each cell at each corner in its own folder and worker, its record in
build/char/CORNER/NAME.json, and the run's transients and CPU time by kind."""

import json
import multiprocessing
import re
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import edges, sizing
from ..edges import BenchError
from . import reference
from .cell import Characteriser
from .runs import TRANSIENT_LIMIT, Budget, CharError, Runner, netlist_of
from .stimuli import Probe

_shared = {}


def lef_area(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"MACRO\s+{cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise CharError(f"{path}: no SIZE for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def physical(name, netlist, folder, area, budget=None):
    """A cell with no signal pin: its leakage from VDD alone."""
    runner = Runner(netlist, folder, budget)
    try:
        view = runner.run("leakage", [Probe("p0", {}, 0.0)], 1000)
    finally:
        runner.close()
    leak = view.supply_pw("p0", 500, 1000)
    return {"cell": name, "kind": "physical", "inputs": [], "clock": None, "output": None,
            "function": None, "area_um2": area, "leakage_pw": [{"when": None, "value": round(leak, 3)}],
            **costs(runner)}


def costs(runner):
    return {"transients": sum(runner.counts.values()), "transients_by_kind": dict(runner.counts),
            "cpu_s_by_kind": {kind: round(value, 2) for kind, value in runner.cpu.items()},
            "ngspice_runs": runner.runs, "retried_runs": runner.retries, "seeds": dict(runner.seeds)}


def characterise(name, corner, netlist_dir="build/extracted", out_dir="build/char",
                 lef_dir="build/lef", cells_dir="cells", budget=None, reference_dir=None):
    """Characterise one cell at one corner and write its result file; returns its path."""
    sizing_ = sizing.load_cell(name, cells_dir)
    tap = sizing_.pcell == "Tap"
    folder = Path(out_dir) / corner.name / name
    cell = edges.Cell(name, []) if tap else edges.cell_of(sizing_)
    netlist = netlist_of(cell, corner, netlist_dir, folder)
    path = Path(netlist_dir) / f"{name}.spice"
    try:
        if edges.parasitic_count(path, name) == 0 and not tap:
            raise CharError(f"{path}: no parasitic capacitor; characterise the extracted netlist")
    except BenchError as err:
        raise CharError(str(err)) from None
    area = lef_area(Path(lef_dir) / f"{name}.lef", name)
    budget = budget or Budget()
    if tap:
        result = physical(name, netlist, folder, area, budget)
    else:
        found = reference.read(Path(reference_dir) / f"usher_{corner.name}.lib", corner.name) \
            if reference_dir else None
        characteriser = Characteriser(netlist, folder, area, budget, (found or {}).get(name))
        try:
            result = {**characteriser.run(), **costs(characteriser.runner)}
        finally:
            characteriser.runner.close()
    result = {"generator": f"usher lib --corner {corner.name}", **result,
              "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                         "temp": corner.temp},
              "netlist": str(path)}
    target = Path(out_dir) / corner.name / f"{name}.json"
    target.write_text(json.dumps(result, indent=1) + "\n")
    return target


def _start(counter, limit):
    _shared["budget"] = Budget(limit, counter)


def _job(args):
    name, corner, options = args
    before = resource.getrusage(resource.RUSAGE_SELF)
    target = characterise(name, corner, budget=_shared.get("budget"), **options)
    after = resource.getrusage(resource.RUSAGE_SELF)
    result = json.loads(target.read_text())
    own = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return {"cell": name, "corner": corner.name, "transients": result["transients"],
            "by_kind": result["transients_by_kind"], "cpu_by_kind": result["cpu_s_by_kind"],
            "runs": result["ngspice_runs"], "python_cpu_s": round(own, 2), "seeds": result.get("seeds", {}),
            "data_pins": len([pin for pin in result["inputs"] if pin != result.get("clock")])
            if result["kind"] == "ant" else 0}


def run_library(names, corners, jobs=1, limit=TRANSIENT_LIMIT, **options):
    """Every cell at every corner, JOBS at a time, under one transient limit that every batch
    takes from before it runs. Returns each job's costs."""
    work = [(name, corner, options) for corner in corners for name in names]
    # the workers fork, so that the shared count and the loaded modules pass to them
    context = multiprocessing.get_context("fork")
    counter = context.Value("q", 0)
    _start(counter, limit)
    start = time.time()
    if jobs <= 1:
        done = [_job(item) for item in work]
    else:
        with ProcessPoolExecutor(jobs, mp_context=context, initializer=_start,
                                 initargs=(counter, limit)) as pool:
            done = list(pool.map(_job, work))
    return Costs(done, time.time() - start, jobs)


class Costs:
    """Transients and CPU seconds by kind and by cell of a library run."""

    def __init__(self, jobs_done, wall_s, jobs):
        self.done = jobs_done
        self.wall_s = wall_s
        self.jobs = jobs

    @property
    def total(self):
        return sum(item["transients"] for item in self.done)

    def by_kind(self):
        out = {}
        for item in self.done:
            for kind, count in item["by_kind"].items():
                entry = out.setdefault(kind, [0, 0.0])
                entry[0] += count
            for kind, seconds in item["cpu_by_kind"].items():
                out.setdefault(kind, [0, 0.0])[1] += seconds
        return out

    @property
    def ngspice_cpu_s(self):
        return sum(sum(item["cpu_by_kind"].values()) for item in self.done)

    @property
    def python_cpu_s(self):
        return sum(item["python_cpu_s"] for item in self.done)

    @property
    def data_pins(self):
        """Data pins of the cells, each counted once over the corners."""
        return sum({item["cell"]: item["data_pins"] for item in self.done}.values())

    def report(self, command, limit):
        kinds = self.by_kind()
        lines = [f"# generated by {command}",
                 "# transients: ngspice transient analyses of one cell instance; CPU: ngspice's own, by the",
                 "# share of a deck's transients, and the workers' Python",
                 "",
                 f"{'kind':<22}{'transients':>11}{'cpu_s':>10}"]
        for kind in sorted(kinds):
            count, seconds = kinds[kind]
            lines.append(f"{kind:<22}{count:>11}{seconds:>10.1f}")
        lines.append(f"{'all':<22}{self.total:>11}{self.ngspice_cpu_s:>10.1f}")
        lines += ["", f"{'cell':<14}{'corner':<8}{'transients':>11}{'runs':>6}{'ngspice_s':>11}{'python_s':>10}"]
        for item in self.done:
            lines.append(f"{item['cell']:<14}{item['corner']:<8}{item['transients']:>11}{item['runs']:>6}"
                         f"{sum(item['cpu_by_kind'].values()):>11.1f}{item['python_cpu_s']:>10.1f}")
        cpu = self.ngspice_cpu_s + self.python_cpu_s
        seeds = {key: sum(item["seeds"].get(key, 0) for item in self.done) for key in ("confirmed", "searched")}
        lines += ["",
                  f"transients: {self.total} (limit {limit})",
                  f"searches from the reference library: {seeds['confirmed']} confirmed there, "
                  f"{seeds['searched']} searched on",
                  f"CPU: {cpu:.1f} s ({cpu / 60:.2f} min), ngspice {self.ngspice_cpu_s:.1f} s, "
                  f"python {self.python_cpu_s:.1f} s",
                  f"wall: {self.wall_s:.0f} s with {self.jobs} jobs"]
        if self.data_pins:
            lines.append(f"data pins: {self.data_pins}, {cpu / self.data_pins / 60:.2f} CPU-min a data pin "
                         f"(every cost over the cells' data pins, each counted once over the corners)")
        return "\n".join(lines) + "\n"
