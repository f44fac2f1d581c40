# usher

usher sizes, draws and proves clocked all-N-transistor (ANT) dynamic cells for IHP SG13G2, after
C.-C. Wang, C.-J. Huang and K.-C. Tsai, "A 1.0-GHz 0.6-um 8-bit Carry Lookahead Adder Using
PLA-Styled All-N-Transistor Logic". Every cell comes from our own klayout.db PCell library `usher`,
every schematic from a netlister that reads only the cell's function and widths.

## Cells

| cell | function | PCell | size (um) |
|---|---|---|---|
| ANT_BUF_X1 | Y = A, evaluated while CLK is high | AntGate | 5.28 x 3.36 |
| ANT_OR2_X1 | Y = A \| B | AntGate | 5.76 x 3.36 |
| ANT_AND2_X1 | Y = A & B | AntGate | 9.60 x 3.36 |
| INV_X1 | Y = !A | Inverter | 1.92 x 3.36 |
| TAP | NWell and substrate ties | Tap | 0.96 x 3.36 |

Sizes are those that `signoff run signoff/usher.toml` reports as CELL.area_um2. The widths in
`cells/NAME.toml` are those that the sizing loop chose (below).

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
signoff/usher.toml energy_NAME --corner tt` runs it. The states, windows and time steps are in
Changes to the plan (Benches).

`usher size NAME --corners tt,ss --objective spread,energy,area --jobs 3` sizes one cell: every
candidate is drawn and extracted in its own folder under `build/size/NAME`, both benches run at
both corners, and the candidate must pass the function judge (Y within 10 % of its rail at the
end of evaluation and while it floats, dyn not under 0.9 VDD while it floats high, a dip under
50 %) before its spread, energy and area count. The search starts from the plan's seed and writes
the chosen widths to `cells/NAME.toml` and every candidate to `runs/size/NAME.json`. The table is
from those records of the committed sizing files, at tt and ss:

| cell | seed: function | seed: spread, energy, area | chosen: spread, energy, area | evaluations, stop |
|---|---|---|---|---|
| ANT_BUF_X1 | dips 82.2 % at 1 fF | 57.6 %, 17.3 fJ, 14.5 um2 | 31.8 %, 20.9 fJ, 17.7 um2 | 160, limit |
| ANT_OR2_X1 | dips 84.7 % at 1 fF | 62.9 %, 18.8 fJ, 16.1 um2 | 41.9 %, 22.3 fJ, 19.4 um2 | 160, factor |
| ANT_AND2_X1 | dips 96.2 % at 1 fF | 84.9 %, 18.5 fJ, 16.1 um2 | 47.5 %, 36.6 fJ, 32.3 um2 | 160, limit |
| INV_X1 | works | 15.7 %, 14.9 fJ, 4.8 um2 | 13.7 %, 15.4 fJ, 6.5 um2 | 20, factor |

Spread is the worst over both corners and the five edges, energy the worse corner (tt). Every
spread misses the 10 % of the specification and stands in `signoff/pending` with its corner and
edge. The chosen ANT cells sit at the edge of the function judge at 1 fF (the dip of
ANT_BUF_X1 and ANT_OR2_X1 at 49.8 and 50.0 %, the dyn sag of ANT_AND2_X1 at 9.3 %). Of the 36
candidates that ANT_BUF_X1's search ran after its chosen one, 22 failed the judge.

`usher hold ANT_BUF_X1 ANT_OR2_X1 ANT_AND2_X1` is the hold run at ff, 1.32 V and 125 C, with 1 ns
clock edges and 5 us floating phases, on the netlists that `signoff extract signoff/usher.toml
--to build/extracted` writes. Its records are in `runs/hold`. In
the committed sizing, Y at 1 fF leaves its 10 % band during CLK's falling edge after a pass in
all three cells, so no phase length keeps every node in its band and there is no lowest clock
frequency to state. Y held low at 1 fF leaves its band after 13.5 ns (ANT_BUF_X1), 15.8 ns
(ANT_OR2_X1) and 9.6 ns (ANT_AND2_X1). ff is not a signed-off corner, and it stays on the
pending list.

## Liberty and Verilog

`make lib` extracts the library's cells with `signoff extract signoff/usher.toml ... --to
build/extracted` and runs `usher lib --corner tt,ss --jobs N`. The characteriser (`usher/char.py`)
simulates each cell at each corner on its extracted netlist, with the kit's models and
`.spiceinit` and one ngspice thread a run, and stores every figure in `build/char/CORNER/NAME.json`.
The writer (`usher/liberty.py`) reads only those files and writes `build/lib/usher_tt.lib`,
`build/lib/usher_ss.lib` and the models `build/verilog/NAME.v`, whose `specify` values are the tt
tables' middle points; `usher lib --corner tt,ss --write-only` rewrites them without simulating.
The copies in `lib/` and `verilog/` are committed (`make lib-views`), and signoff's `rebuilt`
check holds them to a fresh build.

An ANT cell is a latch enabled by CLK. Its arcs and constraints:

| group | related pin | data | tables |
|---|---|---|---|
| rising_edge (cell_rise, cell_fall and both transitions) | CLK | | 5 CLK slews (10 to 300 ps) by 5 loads |
| combinational, positive_unate (rise only) | each data pin | rising while CLK is high | 5 slews (10 to 1000 ps) by 5 loads |
| setup_rising, hold_rising (fall_constraint) | CLK | falling | 3 data by 3 CLK slews |
| setup_falling, hold_falling (rise_constraint) | CLK | rising | 3 data by 3 CLK slews |

CLK has max_transition 0.3 ns, min_pulse_width_high and min_pulse_width_low, and internal power
for the edges that leave Y at rest. The loads run from 1 fF to max_capacitance, the largest
load at which Y is within 10 % of its rail at CLK's falling 50 % point on a 1 ns clock with
300 ps edges. The definitions and the reasons for them are in Changes to the plan
(Characterisation) and in the design review (Review of the characterisation changes, H1 to H8).

Figures of `usher lib --corner tt,ss` on the committed cells (build/char; delays at 100 ps
edges and the table's middle load):

| cell | corner | max_capacitance | CLK or A to Y rise, fall | min_pulse_width high, low | CLK pin |
|---|---|---|---|---|---|
| ANT_BUF_X1 | tt | 9.43 fF | 95.1, 103.1 ps at 3.07 fF | 491.7, 396.2 ps | 4.2 fF |
| ANT_BUF_X1 | ss | 4.27 fF | 132.0, 131.5 ps at 2.07 fF | 489.8, 438.0 ps | 4.1 fF |
| ANT_OR2_X1 | tt | 14.11 fF | 86.6, 93.3 ps at 3.76 fF | 494.9, 425.5 ps | 5.3 fF |
| ANT_OR2_X1 | ss | 7.06 fF | 128.2, 117.6 ps at 2.66 fF | 492.2, 471.7 ps | 5.1 fF |
| ANT_AND2_X1 | tt | 7.62 fF | 106.5, 122.9 ps at 2.76 fF | 498.4, 359.6 ps | 8.5 fF |
| ANT_AND2_X1 | ss | 2.49 fF | 158.1, 161.3 ps at 1.58 fF | 472.0, 397.7 ps | 8.1 fF |
| INV_X1 | tt | 23.49 fF | 57.8, 57.6 ps at 4.85 fF | | |
| INV_X1 | ss | 12.40 fF | 69.3, 69.3 ps at 3.52 fF | | |

That run made 9,337 transients in 43 CPU-minutes (12 minutes with 8 jobs), over the plan's
budget; the count by kind is printed at the end of each run. At ss, max_capacitance of
ANT_AND2_X1 is less than one of its own A pins, and the low time of ANT_OR2_X1 and, at ss,
ANT_BUF_X1 is over the loop's 400 ps. signoff's logic and liberty checks pass, and its arcs
check passes 224 of 238 items. The 14 others are in `signoff/pending`: 13 setups that signoff
finds larger than it needs, because it judges neither dyn nor the heavier load, and one clock
energy.

## Use

Set up once, then build the cells and views and run the sign-off:

    python3 -m pip install -e '.[test]'
    make lib
    make signoff

The tests run with `make test` (under a CPU-minute, ngspice included). `make variants` draws the width variants of
`tests/cases/variants` (every device at Act_a, at its one-finger limit, just past it and at its
bound, two mixed cases and three inverters) into `build/variants`, and
`signoff run signoff/variants.toml --only drc,lvs,lef` checks them. `make review` extracts ANT_BUF_X1 and ANT_OR2_X1 and runs the decks
of the second plan review in `benches/review` (about half a CPU-minute). `usher cell NAME --w N1=0.9 P3=0.4 --out build` draws one cell with other
widths and writes `build/gds/NAME.gds`, `build/cdl/NAME.cdl` and `build/lef/NAME.lef`.

The project needs these tools on PATH: `signoff` (the project's sign-off), KLayout, Magic, Netgen
and ngspice, with the ihp-sg13g2 kit under `$PDK_ROOT`. Only a `signoff run signoff/usher.toml`
whose last line is SIGNOFF PASS is signed off. What is not met yet is listed with its reason in
`signoff/pending`, which CI prints on every run.
