"""usher: draw, netlist and abstract the library's cells."""

import argparse
import json
import os
import sys
from pathlib import Path

from . import edges, lef, sizing
from .kit import KitError
from .layout import LayoutError, Template
from .views import build_cell, write_staged


def cmd_cell(args):
    names = args.names
    if args.all:
        names = sorted(path.stem for path in Path(args.cells).glob("*.toml"))
    if not names:
        raise sizing.SizingError("no cell named; give NAME or --all")
    overrides = sizing.parse_overrides(args.w)
    if overrides and len(names) != 1:
        raise sizing.SizingError("--w sizes one cell at a time")
    out = Path(args.out)
    outputs = [(out / "lef" / "usher_site.lef", lef.site("usher cell", Template()))]
    for name in names:
        cell_sizing = sizing.load_cell(name, args.cells).with_widths(overrides)
        command = f"usher cell {name}" + (" --w " + " ".join(args.w) if args.w else "")
        outputs += build_cell(cell_sizing, out, command)
    write_staged(outputs)
    for name in names:
        print(f"{name}: {out / 'gds' / (name + '.gds')}")
    return 0


def _signoff_env(args):
    """The bench's netlist, header, supply and folder: options, else signoff's environment."""
    values = {}
    for key, env in (("netlist", "SIGNOFF_NETLIST"), ("header", "SIGNOFF_HEADER"),
                     ("vdd", "SIGNOFF_VDD"), ("dir", "SIGNOFF_DIR")):
        value = getattr(args, key) or os.environ.get(env)
        if not value:
            raise edges.BenchError(f"no {key}: give --{key} or set {env}")
        values[key] = value
    try:
        values["vdd"] = float(values["vdd"])
    except ValueError:
        raise edges.BenchError(f"vdd {values['vdd']!r} is not a number") from None
    return values


def _numbers(text, option):
    try:
        values = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise edges.BenchError(f"{option} {text!r} is not a list of numbers") from None
    if not all(value > 0 for value in values):
        raise edges.BenchError(f"{option} {text!r}: every value must be above 0")
    return values


def cmd_bench(args):
    where = _signoff_env(args)
    cell = edges.cell_of(sizing.load_cell(args.name, args.cells))
    folder = Path(where["dir"])
    if args.kind == "edges":
        loads = edges.LOADS_FF if args.loads is None else _numbers(args.loads, "--loads")
        result = edges.run_edges(cell, where["header"], where["netlist"], where["vdd"], folder, loads,
                                 step_scale=args.step_scale, reltol=args.reltol, largest_ps=args.largest_step,
                                 names=None if args.sections is None else args.sections.split(","),
                                 piece_ps=args.piece)
        (folder / "edges.json").write_text(json.dumps(
            {"cell": cell.name, "vdd": where["vdd"], "step_scale": args.step_scale, "reltol": args.reltol,
             "largest_step_ps": args.largest_step, "piece_ps": args.piece,
             "figures": [f.summary() for f in result.figures]}, indent=1) + "\n")
        lines = result.lines(cell.static)
    else:
        own = [option for option, given in (("--reltol", args.reltol != edges.RELTOL),
                                            ("--largest-step", args.largest_step is not None),
                                            ("--sections", args.sections is not None),
                                            ("--loads", args.loads is not None),
                                            ("--piece", args.piece != edges.EDGE_PIECE_PS)) if given]
        if own:
            raise edges.BenchError(f"{', '.join(own)}: for the edge bench only")
        energy = edges.run_energy(cell, where["header"], where["netlist"], where["vdd"], folder,
                                  step_scale=args.step_scale)
        lines = [("energy_fj", value) for value in energy.values()]
    for name, value in lines:
        print(f"{name} = {value:.4g}")
    return 0


def cmd_size(args):
    from . import size
    objectives = tuple(item.strip() for item in args.objective.split(",") if item.strip())
    for objective in objectives:
        if objective not in size.OBJECTIVES:
            raise size.EvaluationError(f"unknown objective {objective!r}; use {','.join(size.OBJECTIVES)}")
    corner_list = size.corners(args.corners.split(","))
    command = (f"usher size {args.name} --method {args.method} --corners {args.corners}"
               f" --objective {args.objective}")
    if args.method == "pattern":
        if args.starts is not None:
            raise size.EvaluationError("--starts is for --method nelder-mead")
        limit = size.LIMIT if args.limit is None else args.limit
        search = size.Search(args.name, corner_list, objectives, jobs=args.jobs, limit=limit, seed=args.seed,
                             cells=args.cells, work=Path(args.work))
    else:
        limit = size.START_LIMIT if args.limit is None else args.limit
        starts = size.STARTS if args.starts is None else args.starts
        search = size.SimplexSearch(args.name, corner_list, objectives, jobs=args.jobs, limit=limit,
                                    seed=args.seed, starts=starts, cells=args.cells, work=Path(args.work))
        command += f" --starts {starts}"
    command += f" --limit {limit} --seed {args.seed} --jobs {args.jobs}"
    for option, value, default in (("cells", args.cells, "cells"), ("work", args.work, "build/size"),
                                   ("record", args.record, None)):
        if value != default:
            command += f" --{option} {value}"

    chosen = search.run()
    record = Path(args.record or f"runs/size/{args.name}.json")
    size.write_results(search, command, record, args.cells)
    first = search.records[0]
    print(f"{args.name}: {len(search.records)} evaluations, stopped by {search.reason}; record {record}")
    for label, r in (("seed", first), ("chosen", chosen)):
        print(f"  {label} s{r.start} e{r.n:03d}: working {r.working}, margin {r.margin * 100:.1f} %,"
              f" spread {r.spread_pct} %, energy {r.energy_fj} fJ, area {r.area_um2} um2;"
              f" nearest its limit: {r.weakest or r.error}")
    if not chosen.working:
        print(f"{args.name}: miss, no working candidate: {chosen.weakest or chosen.error}")
        return 2
    return 0


def cmd_lib(args):
    from . import liberty, size
    from .char import records
    from .char.runs import TRANSIENT_LIMIT
    corners = [name for item in args.corner for name in item.split(",") if name]
    names = args.cells.split(",") if args.cells else sizing.library()[0]
    command = f"usher lib --corner {','.join(corners)}"
    if not args.write_only:
        costs = records.run_library(
            names, size.corners(corners), jobs=args.jobs, netlist_dir=args.netlists,
            out_dir=args.char, lef_dir=args.lef, reference_dir=args.reference)
        for item in costs.done:
            print(f"{item['cell']} {item['corner']}: {item['transients']} transients in {item['runs']} ngspice runs")
        reference = f" --reference {args.reference}" if args.reference else ""
        report = costs.report(f"{command} --jobs {args.jobs}{reference}", TRANSIENT_LIMIT)
        print(report, end="")
        if args.budget:
            write_staged([(Path(args.budget), report)])
            print(f"wrote {args.budget}")
    written = liberty.write_all(args.char, args.lib, args.verilog, corners, names, command=command)
    for path in written:
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="usher", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="draw cells and write their GDS, CDL and LEF")
    cell.add_argument("names", nargs="*", metavar="NAME")
    cell.add_argument("--all", action="store_true", help="every cell with a sizing file")
    cell.add_argument("--w", action="extend", nargs="+", metavar="DEVICE=WIDTH", help="device widths in um")
    cell.add_argument("--out", default="build", help="output folder (default build)")
    cell.add_argument("--cells", default="cells", help="folder of sizing files (default cells)")
    bench = commands.add_parser("bench", help="run the edge or energy bench on one cell's netlist")
    bench.add_argument("kind", choices=("edges", "energy"))
    bench.add_argument("name", metavar="NAME")
    bench.add_argument("--netlist", help="default $SIGNOFF_NETLIST")
    bench.add_argument("--header", help="models, temperature and vdd; default $SIGNOFF_HEADER")
    bench.add_argument("--vdd", help="default $SIGNOFF_VDD")
    bench.add_argument("--dir", help="run folder; default $SIGNOFF_DIR")
    bench.add_argument("--cells", default="cells", help="folder of sizing files (default cells)")
    bench.add_argument("--step-scale", type=float, default=1.0, metavar="S",
                       help="multiply the initial and largest time step of every deck (default 1)")
    bench.add_argument("--reltol", type=float, default=edges.RELTOL,
                       help=f"ngspice's reltol in the edge bench (default {edges.RELTOL:g}, the largest)")
    bench.add_argument("--largest-step", type=float, metavar="PS",
                       help="every edge-bench deck's largest time step, in place of its own times S")
    bench.add_argument("--sections", metavar="A,B", help="edge-bench sections (default all: e10 ... e1000, slow)")
    bench.add_argument("--loads", metavar="FF,FF", help="edge-bench loads in fF (default 5,1)")
    bench.add_argument("--piece", type=float, default=edges.EDGE_PIECE_PS, metavar="PS",
                       help=f"longest piece of CLK's ramps in the edge bench (default {edges.EDGE_PIECE_PS:g})")
    size = commands.add_parser("size", help="size one cell by its extracted netlist")
    size.add_argument("name", metavar="NAME")
    size.add_argument("--corners", default="tt,ss")
    size.add_argument("--objective", default="spread,energy,area")
    size.add_argument("--method", choices=("nelder-mead", "pattern"), default="nelder-mead")
    size.add_argument("--starts", type=int, help="fixed starts of nelder-mead (default 4)")
    size.add_argument("--jobs", type=int, default=1,
                      help="starts (nelder-mead) or candidates (pattern) at once, one a core")
    size.add_argument("--limit", type=int, help="evaluations at most, for each start (nelder-mead, "
                      "default 40) or in all (pattern, default 160)")
    size.add_argument("--seed", type=int, default=1)
    size.add_argument("--cells", default="cells")
    size.add_argument("--work", default="build/size", help="run folders")
    size.add_argument("--record", help="default runs/size/NAME.json")
    lib = commands.add_parser("lib", help="characterise cells and write Liberty and Verilog")
    lib.add_argument("--corner", action="append", required=True, help="tt, ss or tt,ss")
    lib.add_argument("--cells", help="comma list; default the library's cells in signoff/usher.toml")
    lib.add_argument("--jobs", type=int, default=1, help="cells at once, one a core")
    lib.add_argument("--write-only", action="store_true", help="write views from build/char alone")
    lib.add_argument("--netlists", default="build/extracted")
    lib.add_argument("--char", default="build/char")
    lib.add_argument("--lef", default="build/lef")
    lib.add_argument("--lib", default="build/lib")
    lib.add_argument("--verilog", default="build/verilog")
    lib.add_argument("--reference", metavar="DIR",
                     help="folder of a library (usher_CORNER.lib) whose figures the searches start from")
    lib.add_argument("--budget", default="runs/char/budget.txt",
                     help="transients and CPU time by kind (default runs/char/budget.txt; '' for none)")
    commands.add_parser("hold", help="hold time of the ANT cells at ff, 1.32 V, 125 C (usher hold -h)")
    commands.add_parser("nodes", help="capacitance on fb and Y, and the charge-sharing dip (usher nodes -h)")
    commands.add_parser("block", help="the adder block: netlist, phase check and bench (usher block -h)")
    commands.add_parser("setups", help="every setup of build/char against direct runs (usher setups -h)")
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["hold"]:
        from . import hold
        return hold.main(argv[1:])
    if argv[:1] == ["nodes"]:
        from . import nodes
        return nodes.main(argv[1:])
    if argv[:1] == ["setups"]:
        from .char import check
        return check.main(argv[1:])
    if argv[:1] == ["block"]:
        from . import block
        return block.main(argv[1:])
    args = parser.parse_args(argv)
    try:
        return {"cell": cmd_cell, "bench": cmd_bench, "size": cmd_size,
                "lib": cmd_lib}[args.command](args)
    except (sizing.SizingError, LayoutError, KitError, edges.BenchError, ValueError, RuntimeError) as err:
        print(f"usher: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
