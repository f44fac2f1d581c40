"""benches/edge_convergence.py: the bench's error against the converged run, and the guards."""

import importlib.util
import json
import re
from pathlib import Path

import pytest

from usher import edges

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("edge_convergence", ROOT / "benches/edge_convergence.py")
convergence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convergence)
RUN = ROOT / "runs/bench/edge_convergence.txt"


def figure(section, load, **values):
    out = {"section": section, "load_ff": load, "spread_pct": 10.0}
    out.update({kind: 0.0 for kind in convergence.KINDS})
    out.update(values)
    return out


def keyed(*items):
    return {(f["section"], float(f["load_ff"])): f for f in items}


@pytest.mark.parametrize("order", ["light first", "heavy first"])
def test_the_worst_error_over_the_loads_is_kept(order):
    bench = keyed(figure("e1000", 5, dip_pct=20.0), figure("e1000", 1, dip_pct=47.0))
    reference = keyed(figure("e1000", 5, dip_pct=20.4), figure("e1000", 1, dip_pct=49.5))
    if order == "heavy first":
        bench, reference = dict(reversed(bench.items())), dict(reversed(reference.items()))
    found = convergence.errors(bench, reference, static=False)
    assert found[("e1000", "dip_pct")] == pytest.approx(2.5)


def test_a_bench_that_reads_worse_gives_a_negative_error():
    bench = keyed(figure("slow", 1, dip_pct=48.0, dyn_sag_pct=7.0))
    reference = keyed(figure("slow", 1, dip_pct=47.0, dyn_sag_pct=7.3))
    found = convergence.errors(bench, reference, static=False)
    assert found[("slow", "dip_pct")] == pytest.approx(-1.0)
    assert found[("slow", "dyn_sag_pct")] == pytest.approx(0.3)


def test_a_static_cell_is_judged_by_its_end_error_only():
    bench = keyed(figure("e10", 5, end_error_pct=1.0, dip_pct=0.0))
    reference = keyed(figure("e10", 5, end_error_pct=1.2, dip_pct=9.0))
    assert set(convergence.errors(bench, reference, static=True)) == {("e10", "end_error_pct")}


def test_runs_of_other_sections_are_refused():
    with pytest.raises(convergence.Unread, match="different sections"):
        convergence.errors(keyed(figure("e10", 1)), keyed(figure("e30", 1)), static=False)


@pytest.mark.parametrize("error, guard", [(-0.3, 0.5), (0.0, 0.5), (0.5, 0.5), (0.51, 1.0), (1.0, 1.0),
                                          (1.01, 1.5)])
def test_guard_rounds_up_to_half_a_percent(error, guard):
    assert convergence.guards({("e10", "dip_pct"): error}) == {"e10": guard}


def test_guard_takes_the_worst_kind_of_its_section():
    worst = {("e10", "dip_pct"): 0.2, ("e10", "dyn_sag_pct"): 0.7, ("slow", "dip_pct"): 0.1}
    assert convergence.guards(worst) == {"e10": 1.0, "slow": 0.5}
    assert convergence.guards(dict(reversed(worst.items()))) == {"e10": 1.0, "slow": 0.5}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_moved_is_the_widest_spread_of_a_dip(order):
    runs = [keyed(figure("e1000", 1, dip_pct=d), figure("slow", 1, dip_pct=s))
            for d, s in ((48.42, 49.33), (48.42, 49.38), (48.40, 49.33))]
    runs = [runs[k] for k in order]
    assert convergence.moved(*runs) == pytest.approx(0.05)
    assert convergence.moved(*runs) <= convergence.FINER_PCT
    runs[0] = keyed(figure("e1000", 1, dip_pct=48.42), figure("slow", 1, dip_pct=49.39))
    assert convergence.moved(*runs) > convergence.FINER_PCT


def test_moved_refuses_runs_of_other_sections():
    with pytest.raises(convergence.Unread):
        convergence.moved(keyed(figure("e1000", 1)), keyed(figure("slow", 1)))


def test_missing_or_garbled_figures_are_refused(tmp_path):
    with pytest.raises(convergence.Unread, match="edges.json"):
        convergence.figures(tmp_path / "edges.json")
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps({"figures": [figure("e10", 5, dip_pct=float("nan"))]}))
    with pytest.raises(convergence.Unread, match="dip_pct"):
        convergence.figures(path)
    path.write_text(json.dumps({"figures": [{"section": "e10", "load_ff": 5}]}))
    with pytest.raises(convergence.Unread):
        convergence.figures(path)
    path.write_text(json.dumps({"figures": []}))
    with pytest.raises(convergence.Unread, match="no figures"):
        convergence.figures(path)


def test_the_guards_are_those_of_the_committed_run():
    text = RUN.read_text()
    found = {name: float(value) / 100 for name, value in re.findall(r"^(\w+)\s.*guard (\S+)$", text, re.MULTILINE)}
    assert found == pytest.approx(edges.GUARD)
    assert "FAIL" not in text


def test_a_report_without_its_runs_fails(tmp_path):
    with pytest.raises(convergence.Unread, match="edges.json"):
        convergence.main(["--report-only", "--work", str(tmp_path), "--cells", "ANT_BUF_X1", "--corner", "tt"])


def test_a_failed_bench_run_is_refused(tmp_path):
    corner = convergence.size.corners(["tt"])[0]
    with pytest.raises(convergence.Unread, match="ANT_BUF_X1_tt_bench"):
        convergence.run("ANT_BUF_X1", corner, {}, tmp_path / "none", tmp_path)
