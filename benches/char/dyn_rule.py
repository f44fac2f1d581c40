"""The dyn rule of setup_rising: at each setup_rising point of build/char, with the data falling
at the table's value, the cell at each load after two histories, a pass after a pass (the
characterised one) and a stop after a stop, with the characterisation's evaluation and with a
50 ns one, each followed by a 10 ns float and a pass. Prints dyn's least level in the stop and
whether Y is right: within 10 % of 0 at the end of evaluation and through the float, and of
VDD at the end of the pass after.

    python3 benches/char/dyn_rule.py --corner tt,ss --hot [--char build/char] > runs/char/dyn_rule.txt
"""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from usher import edges, size, sizing
from usher.char.check import owner_of
from usher.char.runs import netlist_of
from usher.char.search import Search
from usher.char.stimuli import (BAND, FLOAT_PS, SIDE_SLEW_PS, Clock, Probe, Signal, data_signal, ramp_ps,
                                side_states)

LONG_PS = 50_000
HISTORIES = ("pass after a pass", "stop after a stop")


class Trial(Search):
    """setup_rising's probe with a history and a pass after the float."""

    def __init__(self, *args, history, high_ps=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.history = history
        self.high_ps = high_ps

    def layout(self):
        full = self.side | {self.pin}
        first = [full, full] if self.history == "pass after a pass" else [self.side, self.side]
        return first + [self.side, full], 2, 0, "rise"

    def clock(self):
        highs = {2: self.high_ps} if self.high_ps else None
        return Clock(self.clock_slew, self.half(), self.half(), 4, lows={3: FLOAT_PS}, highs=highs)

    def probe(self, x, key):
        cell = self.owner.cell
        levels, k, _, _ = self.layout()
        clock = self.clock()
        signals = {"CLK": clock.signal()}
        for other in cell.data:
            if other != self.pin:
                signals[other] = data_signal(clock, levels, other)
        signal = Signal(0)
        for j, high in enumerate(levels[:k]):
            signal.to(clock.mid_low(j), SIDE_SLEW_PS, int(self.pin in high))
        # high into the stop (a late fall), then high again for the last pass
        signal.to(clock.rise(k) - ramp_ps(self.data_slew), self.data_slew, 1)
        signal.to(clock.rise(k) + x, self.data_slew, 0)
        signal.to(clock.mid_low(k + 1), SIDE_SLEW_PS, 1)
        signals[self.pin] = signal
        return Probe(key, signals, self.load, meta={"clock": clock, "stop": clock.end, "x": x})

    def judge(self, view, probe):
        clock, half = probe.meta["clock"], probe.meta["clock"].half()
        up, down = clock.rise(2), clock.fall(2)
        key = probe.key
        end = view.level(key, down - half)
        floating = view.most(key, "y", down + half, clock.rise(3) - half)
        after = view.level(key, clock.fall(3) - half)
        dyn = view.least(key, "dyn", up - half, down - half)
        right = end <= BAND and floating <= BAND and after >= 1 - BAND
        return self.load, dyn, end, floating, after, right


def run_one(job):
    """Every setup_rising trial of one cell at one corner: rows (cell, corner, pin, data, clock,
    setup, history, evaluation, load, dyn, end, float, pass, right)."""
    name, source, corner, char, netlists, work = job
    record = json.loads((Path(char) / source.name / f"{name}.json").read_text())
    cell = edges.cell_of(sizing.load_cell(name))
    folder = Path(work) / corner.name / name
    owner = owner_of(record, netlist_of(cell, corner, netlists, folder), folder, 0.0)
    rows = []
    for group in record["constraints"]:
        if group["type"] != "setup_rising":
            continue
        side = side_states(cell, group["pin"])[0]
        trials = []
        for i, d in enumerate(group["data_slews_ps"]):
            for j, c in enumerate(group["clock_slews_ps"]):
                for load in group["loads_ff"]:
                    for history in HISTORIES:
                        for high in (None, LONG_PS):
                            trial = Trial(owner, "setup_rising", group["pin"], side, d, c, group["loads_ff"],
                                          0.0, history=history, high_ps=high, load=load)
                            setup = group["values_ps"][i][j]
                            trials.append((trial, setup, trial.probe(-setup, f"t{len(trials)}")))
        view = owner.runner.run("dyn_rule", [probe for _, _, probe in trials])
        for trial, setup, probe in trials:
            load, dyn, end, floating, after, right = trial.judge(view, probe)
            rows.append((name, corner.name, group["pin"], trial.data_slew, trial.clock_slew, setup,
                         trial.history, "50 ns" if trial.high_ps else "as char", load, dyn, end, floating,
                         after, right))
    return rows


def worst_y(rows):
    """Y's worst distance from its rail over ROWS, a share of VDD: low at the end of evaluation
    and through the float, high at the end of the pass after."""
    return max(max(r[10], r[11], 1 - r[12]) for r in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt,ss")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--cells", default="ANT_BUF_X1,ANT_OR2_X1,ANT_AND2_X1")
    parser.add_argument("--work", default="build/dyn_rule")
    parser.add_argument("--hot", action="store_true", help="also the tt values at ff, 1.32 V, 125 C")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--note", help="a line on the tables' origin, printed under the first")
    args = parser.parse_args(argv)
    pairs = [(corner, corner) for corner in size.corners(args.corner.split(","))]
    if args.hot:
        # the tt values at ff, 1.32 V, 125 C, where review H4 saw Y flip in a long evaluation
        pairs.append((size.corners(["tt"])[0], size.Corner("ff-hot", "ff", 1.32, 125)))
    jobs = [(name, source, corner, args.char, args.netlists, args.work)
            for source, corner in pairs for name in args.cells.split(",")]
    with ProcessPoolExecutor(max(1, args.jobs)) as pool:
        rows = [row for found in pool.map(run_one, jobs) for row in found]
    print(f"# generated by python3 benches/char/dyn_rule.py --corner {args.corner} --char {args.char}"
          + (" --hot" if args.hot else "") + (f" --note '{args.note}'" if args.note else ""))
    if args.note:
        print(f"# {args.note}")
    print("# every setup_rising point of the tables at each load; dyn: its least level in the stop; "
          "worst Y: its worst distance from its rail, a share of VDD (right within 0.1)")
    print(f"{'cell':<12}{'corner':<8}{'history':<19}{'evaluation':<11}{'trials':>7}{'wrong':>6}"
          f"{'least dyn':>10}{'least dyn, right':>17}{'worst Y':>8}")
    wrong = 0
    for name in args.cells.split(","):
        for _, corner in pairs:
            for history in HISTORIES:
                for evaluation in ("as char", "50 ns"):
                    group = [r for r in rows if r[0] == name and r[1] == corner.name and r[6] == history
                             and r[7] == evaluation]
                    bad = [r for r in group if not r[-1]]
                    right = [r[9] for r in group if r[-1]]
                    wrong += len(bad) if corner.name != "ff-hot" else 0
                    print(f"{name:<12}{corner.name:<8}{history:<19}{evaluation:<11}{len(group):>7}{len(bad):>6}"
                          f"{min(r[9] for r in group):>10.3f}"
                          f"{(min(right) if right else float('nan')):>17.3f}{worst_y(group):>8.3f}")
    print("# trials with Y wrong")
    for r in rows:
        if not r[-1]:
            print(f"{r[0]:<12}{r[1]:<8}{r[2]:<3}data {r[3]:>4} clk {r[4]:>3} setup {r[5]:8.2f}  {r[6]:<18}"
                  f"{r[7]:<8}{r[8]:>5g} fF  dyn {r[9]:.3f} end {r[10]:.3f} float {r[11]:.3f} pass {r[12]:.3f}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
