"""The routed block's GDS: the DEF's wiring with every cell's own layout in place of its abstract."""

import argparse
import sys
from pathlib import Path

import klayout.db as db


def merge(def_path, lef_paths, gds_paths, map_path, out):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(map_path)
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds_paths]
    # the cells' own GDS, never their LEF abstracts
    config.macro_resolution_mode = 2
    config.produce_cell_outlines = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)

    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"merge: {def_path} gives {len(tops)} top cells")
    missing = [cell.name for cell in layout.each_cell()
               if cell.cell_index() != tops[0].cell_index() and cell.is_empty()
               and not cell.name.startswith("VIA")]
    if missing:
        raise SystemExit(f"merge: no layout for {', '.join(sorted(missing))}")
    out.parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.write_context_info = False
    layout.write(str(out), save)
    return tops[0].name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge.py", description=__doc__)
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--map", required=True, help="the kit's LEF/DEF layer map")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    for path in [args.def_path, args.map, *args.lef, *args.gds]:
        if not Path(path).is_file():
            raise SystemExit(f"merge: {path} does not exist")
    top = merge(Path(args.def_path), args.lef, args.gds, Path(args.map), Path(args.out))
    print(f"{top}: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
