"""usher: draw, netlist and abstract the library's cells."""

import argparse
import os
import sys
from pathlib import Path

from . import lef, sizing, topology
from .kit import KitError
from .layout import LayoutError, Template


def _write_all(outputs):
    """Write every file through a temporary name, so that a failure leaves nothing half written."""
    staged = []
    for path, data in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(path.name + ".part")
        if isinstance(data, bytes):
            temporary.write_bytes(data)
        else:
            temporary.write_text(data)
        staged.append((temporary, path))
    for temporary, path in staged:
        os.replace(temporary, path)


def build_cell(cell_sizing, out, command):
    """The cell's GDS, CDL and LEF as (path, contents), nothing written yet."""
    import tempfile

    import klayout.db as db

    from . import pcells
    layout, top = pcells.produce(cell_sizing)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    with tempfile.TemporaryDirectory() as folder:
        scratch = Path(folder) / "cell.gds"
        layout.write(str(scratch), options)
        gds = scratch.read_bytes()
    return [(out / "gds" / f"{cell_sizing.cell}.gds", gds),
            (out / "cdl" / f"{cell_sizing.cell}.cdl", topology.cdl(cell_sizing, command)),
            (out / "lef" / f"{cell_sizing.cell}.lef", lef.abstract(layout, top, cell_sizing, command))]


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
    _write_all(outputs)
    for name in names:
        print(f"{name}: {out / 'gds' / (name + '.gds')}")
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
    args = parser.parse_args(argv)
    try:
        return {"cell": cmd_cell}[args.command](args)
    except (sizing.SizingError, LayoutError, KitError, ValueError) as err:
        print(f"usher: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
