"""The committed Verilog models of the ANT cells against their extracted netlists in ngspice, with
data inputs that rise and fall while CLK is high, at tt and ss."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usher import edges, liberty, size, sizing
from usher.char import runs

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "verilog"
CELLS = ["ANT_BUF_X1", "ANT_OR2_X1", "ANT_AND2_X1"]
PERIOD_PS = 1000
HIGH_PS = 500
EDGE_PS = 100          # 20-80 %, CLK and data
RAMP_PS = EDGE_PS / 0.6
FIRST_RISE_PS = 500    # CLK's first rising 50 % point; it starts low
LOAD_FF = 1
BAND = 0.10            # Y within 10 % of a rail
# a data fall 350 ps after CLK's rising 50 % point, past every hold_rising (at most 0.146 ns at
# tt in the committed Liberty) and 150 ps before CLK's fall
LATE_FALL_PS = 350
EARLY_RISE_PS = 150
# inside the float, CLK's fall ramp done and the next data ramp not begun
FLOAT_AFTER_PS = 150

# each cycle: the data inputs' level at CLK's rise, and their edges in its high phase (ps after
# the rising 50 % point, level after); every data input moves together
CYCLES = [
    ("stop", 0, ()),
    ("pass, then a fall", 1, ((LATE_FALL_PS, 0),)),
    ("stop", 0, ()),
    ("pass, then a fall", 1, ((LATE_FALL_PS, 0),)),
    ("stop", 0, ()),
    ("pass, then a fall", 1, ((LATE_FALL_PS, 0),)),
    ("stop", 0, ()),
    ("stop, then a rise", 0, ((EARLY_RISE_PS, 1),)),
    ("pass after a pass, then a fall", 1, ((LATE_FALL_PS, 0),)),
    ("stop", 0, ()),
]


class Unread(Exception):
    pass


def rise_ps(k):
    return FIRST_RISE_PS + k * PERIOD_PS


def fall_ps(k):
    return rise_ps(k) + HIGH_PS


def data_edges(cycles):
    """(50 % time, level after) of the data inputs: a change at CLK's rise is made in the middle
    of the low phase before it."""
    level, out = 0, []
    for k, (_, start, moves) in enumerate(cycles):
        if start != level:
            out.append((rise_ps(k) - (PERIOD_PS - HIGH_PS) / 2, start))
            level = start
        for after, to in moves:
            out.append((rise_ps(k) + after, to))
            level = to
    return out


def samples(cycles):
    """{name: time} at the end of each evaluation (CLK's falling 50 % point) and in the float."""
    out = {}
    for k in range(len(cycles)):
        out[f"e{k}"] = fall_ps(k)
        out[f"f{k}"] = fall_ps(k) + FLOAT_AFTER_PS
    return out


def evaluated(cycles):
    """{sample: level} by the ANT stage's rule: Y is 1 from the first moment of an evaluation at
    which the function is 1, to its end and through the float after it; a fall of the function
    while CLK is high changes nothing. Every data input together: the function is their level."""
    out = {}
    for k, (_, start, moves) in enumerate(cycles):
        y = start
        for _, to in moves:
            y = max(y, to)
        out[f"e{k}"] = out[f"f{k}"] = y
    return out


# --- ngspice ----------------------------------------------------------------------------------

def pwl(points):
    return "PWL(" + " ".join(f"{t:.3f}p {v:g}" for t, v in points) + ")"


def ramps(edges_50, vdd, start=0):
    """PWL points of RAMP_PS edges centred on their 50 % times."""
    points, level = [(0, start * vdd)], start
    for t, to in edges_50:
        points += [(t - RAMP_PS / 2, level * vdd), (t + RAMP_PS / 2, to * vdd)]
        level = to
    return points


def spice_deck(netlist, cycles):
    vdd = netlist.vdd
    clock = []
    for k in range(len(cycles)):
        clock += [(rise_ps(k), 1), (fall_ps(k), 0)]
    stop = fall_ps(len(cycles) - 1) + PERIOD_PS - HIGH_PS
    nodes = []
    for port in netlist.ports:
        nodes.append({"VDD": "vdd", "VSS": "0"}.get(port.upper(), port.lower()))
    data = pwl(ramps(data_edges(cycles), vdd))
    lines = [f"{netlist.cell.name} against its Verilog model",
             f".include {netlist.header}",
             f".include {netlist.path}",
             f"Vdd vdd 0 {vdd:g}",
             f"Vclk clk 0 {pwl(ramps(clock, vdd))}"]
    lines += [f"V{pin.lower()} {pin.lower()} 0 {data}" for pin in netlist.cell.data]
    lines += [f"Xdut {' '.join(nodes)} {netlist.cell.name}",
              f"Cload y 0 {LOAD_FF}f",
              ".option reltol=1e-4",
              ".control",
              "set num_threads=1",
              f"tran 1p {stop:.3f}p 0 5p"]
    lines += [f"meas tran {name} find v(y) at={t:.3f}p" for name, t in samples(cycles).items()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spice(text, names):
    """{sample: volts} of ngspice's output; a sample missing or unread raises."""
    found = {key: float(value) for key, value in
             re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", text, re.MULTILINE)}
    missing = [name for name in names if name not in found]
    if missing:
        raise Unread(f"ngspice measured no {', '.join(missing)}")
    return {name: found[name] for name in names}


def level(volts, vdd):
    """1 or 0 where Y is within BAND of a rail (a float above VDD reads 1), else None."""
    if volts >= (1 - BAND) * vdd:
        return 1
    if volts <= BAND * vdd:
        return 0
    return None


def run_spice(netlist, cycles, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(edges.spiceinit(), folder / ".spiceinit")
    (folder / "bench.sp").write_text(spice_deck(netlist, cycles))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    if done.returncode:
        raise Unread(f"{folder}: ngspice exit {done.returncode}\n{done.stderr[-2000:]}")
    volts = read_spice(done.stdout, samples(cycles))
    return {name: level(v, netlist.vdd) for name, v in volts.items()}


# --- Icarus -----------------------------------------------------------------------------------

def verilog_bench(cell, pins, cycles):
    """A testbench that drives the model's inputs at their 50 % times and prints Y at each
    sample, in ns with 1 ps precision."""
    lines = ["`timescale 1ns/1ps", "module bench;",
             f"  reg CLK = 0, {', '.join(f'{pin} = 0' for pin in pins)};",
             "  wire Y;",
             f"  {cell} dut (.CLK(CLK), {', '.join(f'.{pin}({pin})' for pin in pins)}, .Y(Y));"]
    for k in range(len(cycles)):
        lines += [f"  initial #{rise_ps(k) / 1000:.3f} CLK = 1;", f"  initial #{fall_ps(k) / 1000:.3f} CLK = 0;"]
    for t, to in data_edges(cycles):
        for pin in pins:
            lines.append(f"  initial #{t / 1000:.3f} {pin} = {to};")
    # a sample 1 ps before its time, so that an event at the same time can't race it
    for name, t in samples(cycles).items():
        lines.append(f'  initial #{(t - 1) / 1000:.3f} $display("{name} %b", Y);')
    lines += ["endmodule"]
    return "\n".join(lines) + "\n"


def read_verilog(text, names):
    """{sample: 0, 1 or None for x and z} of the bench's print; a sample missing or garbled raises."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) ([01xzXZ])", line.strip())
        if not match:
            raise Unread(f"unread line from vvp: {line!r}")
        found[match[1]] = int(match[2]) if match[2] in "01" else None
    missing = [name for name in names if name not in found]
    if missing:
        raise Unread(f"vvp printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_verilog(model, cell, pins, cycles, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(verilog_bench(cell, pins, cycles))
    built = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", str(model)],
                           cwd=folder, capture_output=True, text=True)
    if built.returncode:
        raise Unread(f"{folder}: iverilog: {built.stderr[-2000:]}")
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise Unread(f"{folder}: vvp exit {done.returncode}\n{done.stderr[-2000:]}")
    return read_verilog(done.stdout, samples(cycles))


# --- against each other -----------------------------------------------------------------------

def differences(expected, cell, model):
    """Samples at which the extracted cell or the model leaves the ANT stage's rule."""
    return [f"{name} ({CYCLES[int(name[1:])][0]}, {'end of evaluation' if name[0] == 'e' else 'float'}): "
            f"rule {expected[name]}, cell {cell[name]}, model {model[name]}"
            for name in expected if not (expected[name] == cell[name] == model[name])]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", CELLS)
def test_the_model_keeps_y_where_the_cell_does(extracted, tmp_path, name, corner):
    cell = edges.cell_of(sizing.load_cell(name, ROOT / "cells"))
    netlist = runs.netlist_of(cell, size.corners([corner])[0], extracted(name).parent, tmp_path)
    found = run_spice(netlist, CYCLES, tmp_path / "spice")
    model = run_verilog(MODELS / f"{name}.v", name, cell.data, CYCLES, tmp_path / "verilog")
    assert differences(evaluated(CYCLES), found, model) == []


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The models as the writer makes them now, from the committed characterisation cases."""
    out = tmp_path_factory.mktemp("written")
    liberty.write_all(ROOT / "tests" / "cases" / "char", out / "lib", out / "verilog", ["tt", "ss"], CELLS)
    return out / "verilog"


@pytest.mark.parametrize("name", CELLS)
def test_the_writers_models_keep_the_rule(written, tmp_path, name):
    cell = edges.cell_of(sizing.load_cell(name, ROOT / "cells"))
    model = run_verilog(written / f"{name}.v", name, cell.data, CYCLES, tmp_path)
    rule = evaluated(CYCLES)
    assert differences(rule, rule, model) == []


# --- the bench's own parts --------------------------------------------------------------------

def test_the_sequence():
    edges_50 = data_edges(CYCLES)
    # inputs rise in the middle of the low phase before a pass, and fall late in its high phase
    assert edges_50[:2] == [(rise_ps(1) - 250, 1), (rise_ps(1) + LATE_FALL_PS, 0)]
    assert (rise_ps(7) + EARLY_RISE_PS, 1) in edges_50
    # no data ramp holds CLK's 50 % points or a sample
    for t, _ in edges_50:
        for k in range(len(CYCLES)):
            for clock in (rise_ps(k), fall_ps(k)):
                assert abs(t - clock) > RAMP_PS / 2
        for sample in samples(CYCLES).values():
            assert abs(t - sample) > RAMP_PS / 2
    rule = evaluated(CYCLES)
    assert [rule[f"e{k}"] for k in range(len(CYCLES))] == [0, 1, 0, 1, 0, 1, 0, 1, 1, 0]


@pytest.mark.parametrize("volts, read", [(0.089 * 1.2, 0), (0.111 * 1.2, None), (0.889 * 1.2, None),
                                          (0.911 * 1.2, 1), (1.33, 1), (-0.01, 0)])
def test_level_band(volts, read):
    assert level(volts, 1.2) == read


def test_spice_output_missing_or_garbled_is_refused():
    names = ["e0", "f0"]
    assert read_spice("e0                  =  1.19e+00\nf0 = 1.3e+00\n", names) == {"e0": 1.19, "f0": 1.3}
    with pytest.raises(Unread, match="f0"):
        read_spice("e0 = 1.19e+00\n", names)
    with pytest.raises(Unread, match="e0"):
        read_spice("e0 = failed\nf0 = 1.3e+00\n", names)


def test_verilog_output_missing_or_garbled_is_refused():
    names = ["e0", "f0"]
    assert read_verilog("e0 1\nf0 x\n", names) == {"e0": 1, "f0": None}
    with pytest.raises(Unread, match="f0"):
        read_verilog("e0 1\n", names)
    with pytest.raises(Unread, match="unread"):
        read_verilog("e0 1\nf0 1\nVCD warning\n", names)


def test_x_or_an_unsettled_y_is_a_difference():
    rule = {"e1": 1, "f1": 1}
    assert differences(rule, {"e1": 1, "f1": 1}, {"e1": 1, "f1": 1}) == []
    assert len(differences(rule, {"e1": 1, "f1": None}, {"e1": 1, "f1": 1})) == 1
    assert len(differences(rule, {"e1": 1, "f1": 1}, {"e1": None, "f1": 0})) == 2


def test_a_model_that_follows_a_late_fall_differs(tmp_path):
    """A latch transparent to both edges of its data, against the rule, in Icarus alone."""
    model = tmp_path / "ANT_BUF_X1.v"
    model.write_text("`timescale 1ns/1ps\nmodule ANT_BUF_X1 (CLK, A, Y);\n  input CLK, A;\n  output Y;\n"
                     "  reg iq;\n  always @(CLK or A)\n    if (CLK)\n      iq = A;\n  assign Y = iq;\nendmodule\n")
    found = run_verilog(model, "ANT_BUF_X1", ["A"], CYCLES, tmp_path / "verilog")
    rule = evaluated(CYCLES)
    assert differences(rule, rule, found) and found["e1"] == 0 and found["e7"] == 1
