"""The edge bench at its own steps against a converged run on the extracted cells: each function
figure of each section and load, each spread, the bench's error and the guards it sets.

    python3 benches/edge_convergence.py --corner tt,ss --jobs 6 > runs/bench/edge_convergence.txt

The converged run takes a 1 ps largest step and reltol 1e-5 in both decks. It is itself held to
a run at 0.5 ps and reltol 1e-6 (the --finer sections of one cell and corner), and so is the
cheaper setting of signoff's dip_converged row (the bench's own largest steps, CLK's ramps in 2 ps
pieces, reltol 1e-5); the script fails where any two differ by more than FINER_PCT.
"""

import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from usher import edges, size, sizing

CELLS = "ANT_BUF_X1,ANT_OR2_X1,ANT_AND2_X1,INV_X1"
REFERENCE = {"largest_ps": 1.0, "reltol": 1e-5}
FINER = {"largest_ps": 0.5, "reltol": 1e-6}
ROW = {"piece_ps": 2.0, "reltol": 1e-5}
FINER_PCT = 0.05
# function figures of edges.Figures.summary(), in % of VDD; a larger value is the worse
KINDS = ("end_error_pct", "float_sag_pct", "dyn_sag_pct", "dip_pct")
GUARD_STEP_PCT = 0.5


class Unread(Exception):
    pass


def folder_of(cell, corner, settings, work, names=None):
    tag = ("bench" if not settings else f"{settings['largest_ps']:g}ps" if "largest_ps" in settings
           else f"piece{settings['piece_ps']:g}ps")
    return Path(work) / f"{cell}_{corner.name}_{tag}" / ("_".join(names) if names else "all")


def run(cell, corner, settings, netlists, work, names=None, loads=None, again=True):
    """edges.json's figures of one bench run, keyed by (section, load); without AGAIN those of
    the run already in WORK."""
    folder = folder_of(cell, corner, settings, work, names)
    if not again:
        return figures(folder / "edges.json")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(corner.header())
    command = [sys.executable, "-m", "usher.cli", "bench", "edges", cell,
               "--netlist", str(Path(netlists) / f"{cell}.spice"), "--header", str(header),
               "--vdd", f"{corner.vdd:g}", "--dir", str(folder)]
    if "largest_ps" in settings:
        command += ["--largest-step", f"{settings['largest_ps']:g}"]
    if "piece_ps" in settings:
        command += ["--piece", f"{settings['piece_ps']:g}"]
    if settings:
        command += ["--reltol", f"{settings['reltol']:g}"]
    if names:
        command += ["--sections", ",".join(names)]
    if loads:
        command += ["--loads", ",".join(f"{load:g}" for load in loads)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise Unread(f"{folder}: {done.stderr.strip()[-500:]}")
    return figures(folder / "edges.json")


def figures(path):
    try:
        record = json.loads(Path(path).read_text())
        out = {(f["section"], float(f["load_ff"])): f for f in record["figures"]}
        for f in out.values():
            for kind in KINDS + ("spread_pct",):
                value = f[kind]
                if value is not None and not math.isfinite(float(value)):
                    raise ValueError(f"{kind} {value}")
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise Unread(f"{path}: {err}") from None
    if not out:
        raise Unread(f"{path}: no figures")
    return out


def errors(bench, reference, static):
    """{(section, kind): the largest amount by which the bench reads a figure better than the
    converged run}, over the loads; negative where it always reads worse."""
    if set(bench) != set(reference):
        raise Unread(f"the runs hold different sections or loads: {sorted(set(bench) ^ set(reference))}")
    out = {}
    for key in bench:
        merge(out, {(key[0], kind): reference[key][kind] - bench[key][kind]
                    for kind in (KINDS[:1] if static else KINDS)})
    return out


def guards(worst):
    """{section: guard in % of VDD}: its worst error over every kind, rounded up to GUARD_STEP_PCT,
    at least one step."""
    out = {}
    for (section, _), error in worst.items():
        out[section] = max(out.get(section, GUARD_STEP_PCT),
                           math.ceil(round(error / GUARD_STEP_PCT, 6)) * GUARD_STEP_PCT)
    return out


def moved(*runs):
    """The largest spread of one dip over RUNS, which must hold the same sections and loads, to
    1e-6 (the figures are printed to 0.01)."""
    keys = set(runs[0])
    if any(set(run) != keys for run in runs):
        raise Unread("the finer runs hold different sections or loads")
    return round(max(max(run[key]["dip_pct"] for run in runs) - min(run[key]["dip_pct"] for run in runs)
                     for key in keys), 6)


def merge(into, more):
    for key, value in more.items():
        into[key] = max(into.get(key, -math.inf), value)
    return into


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default=CELLS)
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--finer", default="ANT_OR2_X1:tt:e1000,slow",
                        help="CELL:CORNER:SECTIONS held to a finer run at 1 fF")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/edge_convergence")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the runs already in --work, running nothing")
    args = parser.parse_args(argv)
    corners = size.corners(args.corner.split(","))
    cells = args.cells.split(",")
    finer_cell, finer_corner, finer_names = args.finer.split(":")
    finer_corner = size.corners([finer_corner])[0]
    finer_names = finer_names.split(",")

    jobs = [(cell, corner, settings) for cell in cells for corner in corners for settings in ({}, REFERENCE)]
    extra = [(finer_cell, finer_corner, settings) for settings in (FINER, REFERENCE, ROW)]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        again = not args.report_only
        main_runs = [pool.submit(run, *job, args.netlists, args.work, again=again) for job in jobs]
        extra_runs = [pool.submit(run, *job, args.netlists, args.work, finer_names, (1.0,), again) for job in extra]
        results = {(cell, corner.name, bool(settings)): future.result()
                   for (cell, corner, settings), future in zip(jobs, main_runs)}
        finer, again, row = (future.result() for future in extra_runs)

    print(f"# generated by python3 benches/edge_convergence.py --cells {args.cells} --corner {args.corner} "
          f"--finer {args.finer}" + (f" --work {args.work} --report-only" if args.report_only else ""))
    print(f"# bench: the edge bench's own steps (reltol {edges.RELTOL:g}, CLK ramps in {edges.EDGE_PIECE_PS:g} ps "
          f"pieces); converged: {REFERENCE['largest_ps']:g} ps largest step, reltol {REFERENCE['reltol']:g}")
    print("# figures in % of VDD, bench / converged")
    print()
    print(f"{'cell':<12}{'corner':<7}{'section':<8}{'load':>5}" + "".join(f"{k[:-4]:>17}" for k in KINDS))
    worst = {}
    for cell in cells:
        static = edges.cell_of(sizing.load_cell(cell, Path("cells"))).static
        for corner in corners:
            bench, reference = results[(cell, corner.name, False)], results[(cell, corner.name, True)]
            merge(worst, errors(bench, reference, static))
            for key in bench:
                cells_text = "".join(
                    f"{bench[key][k]:>8.2f} /{reference[key][k]:>7.2f}" if not static or k == KINDS[0] else f"{'':>17}"
                    for k in KINDS)
                print(f"{cell:<12}{corner.name:<7}{key[0]:<8}{key[1]:>5g}{cells_text}")
    print()
    print("# spread at 5 fF in %, bench / converged")
    for cell in cells:
        for corner in corners:
            bench, reference = results[(cell, corner.name, False)], results[(cell, corner.name, True)]
            line = [f"{bench[key]['spread_pct']:.2f}/{reference[key]['spread_pct']:.2f}"
                    for key in bench if key[1] == edges.BENCH_LOAD_FF and key[0] != "slow"]
            print(f"{cell:<12}{corner.name:<7}" + "  ".join(line))
    print()
    print("# the converged run against a finer one and the dip_converged row's setting, dip at 1 fF")
    for key in finer:
        values = [run[key]["dip_pct"] for run in (again, finer, row)]
        print(f"{finer_cell:<12}{finer_corner.name:<7}{key[0]:<8}{key[1]:>5g}  "
              f"{values[0]:.2f} at {REFERENCE['largest_ps']:g} ps and {REFERENCE['reltol']:g}, "
              f"{values[1]:.2f} at {FINER['largest_ps']:g} ps and {FINER['reltol']:g}, "
              f"{values[2]:.2f} in {ROW['piece_ps']:g} ps pieces and {ROW['reltol']:g}")
    print()
    print("# the bench's worst error by section (converged less bench, % of VDD), and its guard")
    found = guards(worst)
    sections = [s.name for s in edges.sections()]
    for section in sections:
        kinds = {kind: value for (name, kind), value in worst.items() if name == section}
        if kinds:
            print(f"{section:<8}" + "".join(f"{k[:-4]} {v:>6.2f}   " for k, v in kinds.items())
                  + f"guard {found[section]:g}")
    apart = moved(again, finer, row)
    if apart > FINER_PCT:
        print(f"FAIL: the dip moved {apart:.2f} % of VDD between the converged run, the finer one and the row's")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
