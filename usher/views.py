"""A cell's GDS, CDL and LEF, and the staged writer that every generated view goes through."""

import os
import tempfile
from pathlib import Path

from . import lef, topology


def write_staged(outputs):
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
