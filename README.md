# usher

usher sizes, draws and proves clocked all-N-transistor (ANT) dynamic cells for IHP SG13G2, after
C.-C. Wang, C.-J. Huang and K.-C. Tsai, "A 1.0-GHz 0.6-um 8-bit Carry Lookahead Adder Using
PLA-Styled All-N-Transistor Logic". Every cell comes from our own klayout.db PCell library `usher`,
every schematic from a netlister that reads only the cell's function and widths.

## Cells

| cell | function | PCell | size (um) |
|---|---|---|---|
| ANT_BUF_X1 | Y = A, evaluated while CLK is high | AntGate | 5.76 x 3.36 |
| ANT_OR2_X1 | Y = A \| B | AntGate | 6.72 x 3.36 |
| ANT_AND2_X1 | Y = A & B | AntGate | 9.60 x 3.36 |
| INV_X1 | Y = !A | Inverter | 1.92 x 3.36 |
| TAP | NWell and substrate ties | Tap | 0.96 x 3.36 |

Sizes are those that `signoff run signoff/usher.toml` reports as CELL.area_um2. The widths in
`cells/NAME.toml` are those that the sizing loop chose (below).

In the AntGate the N strip holds N4, N2, N1 and N3, then the N-block after a break. N1 and N4
take CLK from a poly bar under the N strip that rises to the channel in that break, so fb runs a
short line from N4 and N2 to N3, and Y takes P2's outer columns. The floor plan and the reasons
for it are in Changes to the plan (AntGate floor plan).

A device wider than its room is drawn in fingers, at most four, and the netlister writes the
drawn width. The rooms and the bounds they give are in Changes to the plan (Fingers), and a wider
request is refused with the device, its width and its bound.

## Row template

The row is 3.36 um high on the site `UsherSite` (0.48 by 3.36 um, `lef/usher_site.lef`). VDD and VSS
are 0.36 um Metal1 rails centred on the cell edges, the NWell and pSD edge lies at y = 1.59 um in
every cell, and pins are Metal1 on the inner tracks 0.84 to 2.52 um, each over at least one Metal2
track (x = 0.24 um plus a multiple of 0.48 um; a block must set this offset, because the kit's
track file puts Metal2 at 0). The output Y is a strip over a Metal2 track, so every pin track it
crosses is an access point. Logic cells have no ties, so a block places TAP cells at the kit's
latch-up spacing. Metal2 and above are left to the router. Changes from the plan and the
reviews of them are kept under `doc`, in Changes to the plan and Design review.

## Benches and sizing

The edge bench (`usher bench edges NAME`) drives CLK, or A on INV_X1, with 10, 30, 100, 300 and
1000 ps edges (20-80 %) and then a 10 MHz square wave with 1 ns edges, at 5 fF and 1 fF, after
two warm-up cycles. It prints `spread_pct` for each edge at 5 fF and, on ANT cells, `droop_pct`
and `dip_pct` for every section and load. signoff runs it on the extracted netlist at tt and ss,
where the spread, droop and dip rows judge it. The energy bench (`usher bench energy NAME`)
gives the energy a clock cycle at 5 fF from VDD and the input drivers; `signoff sim
signoff/usher.toml energy_NAME --corner tt` runs it. `--step-scale S` scales the time steps of
either bench; `--largest-step`, `--reltol`, `--piece`, `--sections` and `--loads` set an edge-bench
run apart. CLK's ramps are cut into 20 ps pieces that ngspice steps to. Against a converged run (1 ps largest
step, reltol 1e-5), the edge bench reads no function figure of the committed cells better by more
than 0.93 % of VDD at 10 to 100 ps edges and 0.5 % at 300 ps, 1000 ps and in the slow wave, and
each spread within 0.3 points (`benches/edge_convergence.py`, `runs/bench/edge_convergence.txt`).
The states, windows, time steps and that error are in Changes to the plan (Benches).

`usher size NAME --starts 3 --limit 70 --jobs 3` sizes one cell by Nelder-Mead in log width from
fixed starts: the widths of `cells/NAME.toml` and two more drawn from them with fixed seeds. Every
candidate is drawn and extracted in its own folder under `build/size/NAME`, both benches run at
tt and ss, and the candidate must pass the function judge before its spread, energy and area
count. The judge asks Y to be within 10 % of its rail at the end of evaluation and while it
floats, dyn not under 0.9 VDD while it floats high and a dip under 50 %, each by more than the
bench's step error for that section (a guard of 1 % of VDD at 10 to 100 ps edges, 0.5 %
at the others). The chosen widths go to
`cells/NAME.toml` and every candidate to `runs/size/NAME.json`. The cells were sized in two
passes, the first from the sizing of the earlier floor plan (its records are
`runs/size/NAME.first.json`), the second from the first's choice. ANT_OR2_X1's second choice
(`runs/size/ANT_OR2_X1.second.json`) dips 51.0 % in the slow wave with A alone at tt, so its
widths are hand steps on it (N2 0.235, N3 0.15, NA 0.42, NB 0.42, P1 0.63, P2 1.7 and P3 0.28 um)
that also hold its spread within 10 % at 10 to 100 ps edges, judged by the loop in one
evaluation. The start and chosen columns are from those records; the nearest limit is the
edge bench's on the committed cells with today's guards (`runs/bench/edge_convergence.txt`):

| cell | start: function | start: spread, energy, area | chosen: spread, energy, area | nearest limit of the chosen | evaluations |
|---|---|---|---|---|---|
| ANT_BUF_X1 | works | 36.7 %, 21.1 fJ, 17.7 um2 | 27.5 %, 22.4 fJ, 19.4 um2 | dip 48.1 % at tt, 10 ps, 1 fF (guard 1) | 189 + 210 |
| ANT_OR2_X1 | dyn sags 8.0 % at ss | | 32.1 %, 22.4 fJ, 22.6 um2 | dip 49.2 % at tt, slow wave, 1 fF (guard 0.5) | 210 + 210 + 1 |
| ANT_AND2_X1 | dyn sags 9.5 % at ss | | 32.0 %, 35.0 fJ, 32.3 um2 | dip 49.1 % at tt, slow wave, 1 fF (guard 0.5) | 210 + 210 |
| INV_X1 | works | 13.7 %, 15.4 fJ, 6.5 um2 | 9.2 %, 15.3 fJ, 6.5 um2 | | 45 + 47 |

Spread is the worst over both corners and the five edges at 5 fF, energy the worse corner (tt).
INV_X1 meets the 10 % of the specification. The ANT cells miss it, as the edge bench on
build/extracted gives them (`runs/bench/edge_convergence.txt`); ANT_OR2_X1 meets it at 10 to
100 ps edges, where the row `spread_fast.ANT_OR2_X1` holds it:

| cell | spread at 10 to 1000 ps, tt (%) | spread at 10 to 1000 ps, ss (%) | edges over 10 % |
|---|---|---|---|
| ANT_BUF_X1 | 21.6, 21.6, 19.6, 24.6, 24.7 | 24.7, 25.0, 23.0, 20.4, 27.4 | all ten |
| ANT_OR2_X1 | 6.9, 4.5, 8.1, 25.1, 32.1 | 4.4, 4.3, 3.2, 17.3, 28.3 | 300 and 1000 ps at both |
| ANT_AND2_X1 | 18.9, 20.8, 21.3, 28.6, 28.4 | 19.8, 22.9, 23.9, 22.9, 32.0 | all ten |
| INV_X1 | 9.1, 5.8, 2.4, 1.7, 9.4 | 5.4, 4.2, 2.3, 0.3, 4.4 | none |

Each miss stands in `signoff/pending`. Every chosen ANT cell is held by its dip at 1 fF. In the
converged run the committed cells dip at most 48.7 % (ANT_BUF_X1, tt, 10 ps), 49.4 %
(ANT_OR2_X1, tt, slow wave) and 49.3 % (ANT_AND2_X1, tt, slow wave) at 1 fF, and
`dip_converged.ANT_OR2_X1` reads ANT_OR2_X1's at that step in signoff.

`usher nodes NAME ... --corner tt,ss` sets each ANT cell's capacitance on fb and Y beside the
charge-sharing estimate of the first dip and the bench's dip at 1 fF, before the bench's CLK
pieces. In `runs/nodes`, at tt:

| cell | layout, sizing | fb wiring, total (fF) | Y total (fF) | estimate, bench dip (%) |
|---|---|---|---|---|
| ANT_BUF_X1 | earlier floor plan, earlier sizing (`before.txt`) | 0.86, 2.48 | 2.03 | 44.8, 49.8 |
| ANT_BUF_X1 | new floor plan, earlier sizing (`floorplan.txt`) | 0.64, 2.26 | 2.60 | 38.2, 43.0 |
| ANT_OR2_X1 | earlier floor plan, earlier sizing | 1.08, 2.36 | 2.22 | 42.0, 50.0 |
| ANT_OR2_X1 | new floor plan, earlier sizing | 0.99, 2.26 | 2.78 | 36.9, 43.0 |
| ANT_AND2_X1 | earlier floor plan, earlier sizing | 1.41, 2.57 | 3.65 | 35.2, 43.4 |
| ANT_AND2_X1 | new floor plan, earlier sizing | 0.95, 2.12 | 4.21 | 27.9, 38.4 |
| ANT_BUF_X1 | new floor plan, committed sizing (`sized.txt`) | 1.02, 2.69 | 2.55 | 42.9, 48.1 |
| ANT_OR2_X1 | new floor plan, second pass's sizing | 1.21, 2.94 | 2.72 | 43.7, 47.4 |
| ANT_AND2_X1 | new floor plan, committed sizing | 0.95, 2.15 | 3.09 | 33.9, 47.7 |

The earlier floor plan's figures were taken on the layouts of commit d798c99. At the same widths
the new floor plan takes 9 to 32 % off fb's wiring and adds 0.55 to 0.56 fF to Y, and the bench's
dip falls by 5 to 7 % of VDD. The search then spent that room on faster edges: it chose N1 in
two fingers for ANT_BUF_X1 (0.89 um against a room of 0.88 um) and N4 and N1 in two for
ANT_OR2_X1, which put N3 after a break and give fb its longer line again. At tt the estimate
stays 3.7 to 13.7 % of VDD under the bench's dip (the nine rows above), because N4 and N2 go on
pulling Y down until dyn has fallen.

`usher hold ANT_BUF_X1 ANT_OR2_X1 ANT_AND2_X1` is the hold run at ff, 1.32 V and 125 C, with 1 ns
clock edges and 5 us floating phases, on the netlists that `signoff extract signoff/usher.toml
--to build/extracted` writes. Its records are in `runs/hold`. In the committed sizing, Y at 1 fF
leaves its 10 % band during CLK's falling edge after a pass in all three cells, so no phase
length keeps every node in its band and there is no lowest clock frequency to state. Y held low
at 1 fF leaves its band after 15.6 ns (ANT_BUF_X1), 26.6 ns (ANT_OR2_X1) and 11.6 ns
(ANT_AND2_X1), and dyn in ANT_OR2_X1 after 163 ns. ff is not a signed-off corner, and it stays
on the pending list.

## Liberty and Verilog

`make lib` extracts the library's cells with `signoff extract signoff/usher.toml ... --to
build/extracted` and runs `usher lib --corner tt,ss --jobs N --reference lib`. The characteriser
(`usher/char`: stimuli, runs, search, arcs, cell, records, reference) simulates each cell at each
corner on its extracted netlist, with the kit's models and `.spiceinit`, in one ngspice process
with one thread for each cell and corner, and stores every figure in
`build/char/CORNER/NAME.json`. With `--reference DIR`, each search starts from the figure of
`DIR/usher_CORNER.lib` and only checks it, where it still holds (below); without it, every figure
is searched from its bounds.
The writer (`usher/liberty.py`) reads only those files and writes `build/lib/usher_tt.lib`,
`build/lib/usher_ss.lib` and the models `build/verilog/NAME.v`, whose `specify` values are the tt
tables' middle points; `usher lib --corner tt,ss --write-only` rewrites them without simulating.
The copies in `lib/` and `verilog/` are committed (`make lib-views`), and signoff's `rebuilt`
check holds them to a fresh build.

An ANT cell evaluates while CLK is high and holds Y while CLK is low. At CLK's rise Y takes the
function, and while CLK is high Y can only rise: a data input that falls while CLK is high, after
hold_rising, leaves Y unchanged until the next evaluation. The Verilog models say so
(`tests/test_models.py` holds them to the extracted cells at tt and ss); the Liberty's latch group,
enabled by CLK, cannot state it. Its arcs and constraints:

| group | related pin | data | tables |
|---|---|---|---|
| rising_edge (cell_rise, cell_fall and both transitions) | CLK | | 5 CLK slews (10 to 300 ps) by 5 loads |
| combinational, positive_unate (rise only) | each data pin | rising while CLK is high | 5 slews (10 to 1000 ps) by 5 loads |
| setup_rising, hold_rising (fall_constraint) | CLK | falling; after hold_rising Y holds to the next evaluation | 3 data by 3 CLK slews |
| setup_falling, hold_falling (rise_constraint) | CLK | rising | 3 data by 3 CLK slews |

CLK has max_transition 0.3 ns, min_pulse_width_high and min_pulse_width_low, and internal power for
the edges that leave Y at rest. CLK to Y carries the whole cycle in which Y switches, the precharge
after it included, so that a cycle adds up to its energy from VDD. No energy window holds a data
pin's edge, which the pin's own table charges. The loads run from 1 fF to max_capacitance, the
largest load on a 0.01 fF grid at which Y is within 10 % of its rail at CLK's falling 50 % point
on a 1 ns clock with 300 ps edges, and stays there while it floats. Those settle probes run at a
2 ps step, and a load counts only where Y settles at least 0.5 ps before that point and floats at
least 0.01 % of VDD inside its band, several times the step's error against a run at 0.1 ps
(`runs/char/settle_step.txt`). min_pulse_width_high is that probe's whole 500 ps high phase,
because with a shorter pulse CLK's fall comes earlier and Y misses its band at max_capacitance.

A setup is the least data lead, in whole picoseconds, at which the cell works at 1 fF and at
max_capacitance: Y within 10 % of its rail at the end of evaluation (falling data) or from the end
of CLK's fall (rising data) and through a 10 ns float, a falling Y pushed out by at most 10 % with
dyn at or above 0.9 VDD in the searched history, and for rising data the next pass right. In
other histories and with a 50 ns evaluation dyn falls to 0.874 VDD, and `benches/char/dyn_rule.py`
shows Y right in every one of them at tt and ss (`runs/char/dyn_rule.txt`); CI runs it as
`make dyn-rule`, which fails where Y is wrong. signoff takes setups
and energies by other definitions (`[models] differs`); `make setups` (`usher setups --corner
tt,ss`) runs every setup point instead: the cell works at the table's value at both loads and
fails 30 % short of it at the load that set it. Those runs share the characteriser's 100 ps
largest step, and against a converged run at 1 ps 125 of the 732 constraint and low-time points
fail at their figures (`runs/char/convergence.txt`, `plan:char:constraint_step`), so the
constraint tables are not yet on the working side of a converged run. signoff does not simulate
max_capacitance or the
pulse widths either. Each of these kinds is held at one point to a plain deck written apart from
the characteriser, listed in the design review (Second sources of the characterised figures).
The definitions and the reasons for them are in Changes to the plan (Characterisation) and in the
design review (Review of the characterisation changes, H1 to H8).

Figures of `make lib` on the committed cells (build/char; delays at 100 ps
edges and the table's middle load):

| cell | corner | max_capacitance | CLK or A to Y rise, fall | min_pulse_width high, low | CLK pin |
|---|---|---|---|---|---|
| ANT_BUF_X1 | tt | 9.13 fF | 101.1, 106.2 ps at 3.02 fF | 500.00, 387.0 ps | 5.0 fF |
| ANT_BUF_X1 | ss | 3.84 fF | 143.3, 136.9 ps at 1.96 fF | 500.00, 427.0 ps | 4.8 fF |
| ANT_OR2_X1 | tt | 16.12 fF | 91.6, 92.2 ps at 4.02 fF | 500.00, 469.0 ps | 5.7 fF |
| ANT_OR2_X1 | ss | 7.89 fF | 138.6, 118.4 ps at 2.81 fF | 500.00, 523.0 ps | 5.5 fF |
| ANT_AND2_X1 | tt | 8.08 fF | 113.8, 118.0 ps at 2.84 fF | 500.00, 358.0 ps | 8.1 fF |
| ANT_AND2_X1 | ss | 2.99 fF | 168.6, 155.0 ps at 1.73 fF | 500.00, 397.0 ps | 7.7 fF |
| INV_X1 | tt | 22.77 fF | 58.4, 57.0 ps at 4.77 fF | |  |
| INV_X1 | ss | 12.03 fF | 70.0, 68.6 ps at 3.47 fF | |  |

A build from the committed library checks each figure instead of searching for it. A
constraint point runs its figure at both loads and the grid point 1 ps past it at the load that
set it, 3 transients where a search takes 7 to 10, and max_capacitance its figure and the grid
load above it. A figure that no longer holds there is searched again from a bracket around it, so
a stale or edited table moves and the rebuilt check sees it. `usher lib` writes the cost to
`runs/char/budget.txt` with the command that made it, here `make lib`, and a build from the
bounds wrote `runs/char/budget_cold.txt`:

| kind | transients from the bounds | transients from lib | ngspice CPU from lib (s) |
|---|---|---|---|
| capacitance | 40 | 40 | 2.6 |
| clock_arcs | 200 | 200 | 73.7 |
| data_arcs | 250 | 250 | 56.9 |
| hold_falling | 750 | 270 | 45.0 |
| hold_rising | 738 | 272 | 45.6 |
| leakage | 67 | 67 | 10.5 |
| max_capacitance | 253 | 16 | 13.3 |
| min_pulse_width_low | 129 | 66 | 8.5 |
| pin_energy | 50 | 50 | 5.4 |
| setup_falling | 633 | 270 | 45.0 |
| setup_rising | 760 | 270 | 45.0 |
| states | 20 | 20 | 4.4 |
| all | 3,890 | 1,791 | 355.8 |

`make lib` took 1,791 transients and 6.11 CPU-minutes (132 s with 4 jobs), within the budget's
2,500 transients and 10 CPU-minutes; all 374 searches were confirmed at their figures. The
build from the bounds, on the cells before ANT_OR2_X1's hand steps, took 3,890 transients and 19.1
CPU-minutes (383 s with 4 jobs), and a new or resized cell pays its part once, where its views are
made (`signoff/pending`): ANT_OR2_X1's latest widths cost 2,721 transients and 8.52 CPU-minutes
from the earlier library, 135 of the 374 searches run again. max_capacitance's
settle probes run at a 2 ps step (above), so they cost 13 s from lib and 263 s from the bounds.
CPU time depends on what else the machine runs: both builds shared it with other runs.
Each cell and corner runs in one ngspice process, which holds the cell and alters its sources
for each transient, and the leakage states share one operating-point deck.

The build from the bounds and the build from the library came out byte for byte alike, Liberty
and Verilog. Against the tables of commit 86f5f0d, max_capacitance fell by 0.02 to 0.05 fF in the
ANT cells and rose by 0.06 to 0.13 fF in INV_X1, now that its settle probes run at a 2 ps step
with their guards, and min_pulse_width_high of every ANT cell is now 500 ps, from 486.59 to
499.72 ps before. 31 of the 360 constraint points moved by 1 ps (one by 2 ps) with
their heavier load, the delay and transition tables by up to 1.2 ps as their loads moved, and the
energies that had held a data edge moved (Changes to the plan, Characterisation).

Each ANT output of the plan's adder drives static inverters, ANT data pins and wire. Against the
pins it must drive (pin capacitance at ss, without wire), max_capacitance at ss falls short for
three of the four cells:

| cell | output in the adder | pins it drives | load at ss | max_capacitance at ss |
|---|---|---|---|---|
| ANT_AND2_X1 | G_i, phase 1 | INV_X1 A (the first plane's !G), ANT_BUF_X1 A (G retimed) | 4.8 fF | 2.99 fF |
| ANT_BUF_X1 | G, P and C_0 retimed | INV_X1 A and ANT_BUF_X1 A, or one ANT_ORk input of the second plane | 4.8 fF or 0.8 fF | 3.84 fF |
| ANT_OR2_X1 | a first-plane term; P_0 = A + B in the carry-only adder | INV_X1 A, and ANT_BUF_X1 A for P_0 | 3.3 to 4.8 fF | 7.89 fF |
| INV_X1 | inverted literals and terms | one ANT_ORk input each term that uses them, 20 for inverted P_3 at n = 8 | 0.8 to 16.5 fF | 12.03 fF |

The pin capacitances are INV_X1 A 3.30 fF, ANT_BUF_X1 A 1.51 fF and ANT_OR2_X1 A 0.83 fF at ss.
The low time of ANT_OR2_X1 (469.0 ps at tt, 523.0 ps at ss) and of ANT_BUF_X1 at ss (427.0 ps)
is over the loop's 400 ps.

## Adder block

`usher block cla --bits N` writes the two-OR-plane PLA carry-lookahead adder as structural
Verilog, in four phases on CLK and CLKB, with the transistor count beside the paper's equation
(4). `--carries` builds the carry network alone with the propagate A + B from ANT_OR2_X1. That is
what the first five cells can build, and at one bit it is C_1 = G_0 + P_0 C_0:

| phase | clock | cells of cla1 |
|---|---|---|
| 1 | CLK | P_0 = A + B (ANT_OR2_X1), G_0 = A & B (ANT_AND2_X1), C_0 = CI captured (ANT_BUF_X1) |
| 2 | CLKB | !(P_0 C_0) over INV_X1 of P_0 and C_0 (ANT_OR2_X1), G_0 retimed (ANT_BUF_X1) |
| 3 | CLK | C_1 = G_0 + P_0 C_0 (ANT_OR2_X1 over G_0 and the inverted term) |
| 4 | CLKB | CO = C_1 (ANT_BUF_X1) |

`make block` generates `cla1`, runs the function bench (Icarus, every input, a new addition each
cycle, against integer addition), places and routes it in OpenROAD (`flow/block.tcl`), merges the
cells' GDS into `build/block/cla1.gds` with KLayout (`flow/merge.py`) and times it with OpenSTA
at tt and ss (`flow/sta.tcl`). `signoff run` checks the routed block's DRC and LVS. The flow's
choices are in Changes to the plan (Adder block).

| figure (make block) | cla1 |
|---|---|
| die, core | 28.80 x 20.16 um, 24.96 x 13.44 um in 4 rows |
| logic cells | 11 with the clock inverter (183.9 um2, 55 % of the core), and 47 TAP cells as row ends and fill |
| transistors | 68, against 67 from equation (4) at n = 1 |
| shortest period, tt | 1.014 ns, set by the high pulse of the three ANT cells on CLKB (min_pulse_width_high 0.500 ns, less CLKB's skew from the clock inverter) |
| shortest period, ss | 1.046 ns, set by the low pulse of the ANT_OR2_X1 cells on CLK (min_pulse_width_low 0.523 ns), with three outputs over max_capacitance |

The count, with each difference from equation (4), and the timing reports are in `runs/block`.
The period is the shortest at which setup, hold and pulse width are met and no ANT input
borrows, and 1 ps less fails.

## Use

Set up once, then build the cells and views and run the sign-off:

    python3 -m pip install -e '.[test]'
    make lib
    make block
    make signoff

The tests run with `make test` (about two minutes, ngspice included). `make variants` draws the width variants of
`tests/cases/variants` (every device at Act_a, at its one-finger limit, just past it and at its
bound, two mixed cases and three inverters) into `build/variants`, and
`signoff run signoff/variants.toml --only drc,lvs,lef` checks them. `make review` extracts ANT_BUF_X1 and ANT_OR2_X1 and runs the decks
of the second plan review in `benches/review` (about half a CPU-minute). `usher cell NAME --w N1=0.9 P3=0.4 --out build` draws one cell with other
widths and writes `build/gds/NAME.gds`, `build/cdl/NAME.cdl` and `build/lef/NAME.lef`. After a
cell is resized or added, `make lib` searches its figures again, and `make lib-views` commits
them as the next reference; `usher lib --corner tt,ss --jobs N` without `--reference` searches
every figure from its bounds.

The project needs these tools on PATH: `signoff` (the project's sign-off), KLayout, Magic, Netgen,
ngspice, OpenROAD and OpenSTA (`openroad`, `sta`) and Icarus Verilog (`iverilog`, `vvp`), with the ihp-sg13g2 kit under `$PDK_ROOT`. Only a `signoff run signoff/usher.toml`
whose last line is SIGNOFF PASS is signed off. What is not met yet is listed with its reason in
`signoff/pending`, which CI prints on every run.
