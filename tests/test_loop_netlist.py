"""The loop simulates the netlist that signoff extract wrote from the candidate's own layout."""

from pathlib import Path

from usher import edges, size, sizing

ROOT = Path(__file__).resolve().parent.parent


def test_loop_simulates_the_extracted_netlist(tmp_path):
    base = sizing.load_cell("ANT_BUF_X1", ROOT / "cells")
    run = tmp_path / "run"
    job = ("ANT_BUF_X1", base.widths, str(run), size.corners(["tt"], ROOT / size.LIMITS), 1, 0,
           str(ROOT / "cells"))
    result = size.evaluate(job)
    assert result.error == ""
    netlist = Path(result.netlist)
    assert netlist == (run / "extracted" / "ANT_BUF_X1.spice").resolve()
    assert result.parasitics == edges.parasitic_count(netlist, "ANT_BUF_X1") > 10
    deck = (run / "tt" / "edges_fast.sp").read_text()
    assert f".include {netlist}" in deck
