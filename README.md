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

## Use

Set up once, then build the cells and run the sign-off:

    python3 -m pip install -e '.[test]'
    make signoff

The tests run with `make test` (about half a CPU-minute, ngspice included). `make variants` draws the width variants of
`tests/cases/variants` (every device at Act_a, at its one-finger limit, just past it and at its
bound, two mixed cases and three inverters) into `build/variants`, and
`signoff run signoff/variants.toml --only drc,lvs,lef` checks them. `make review` extracts ANT_BUF_X1 and ANT_OR2_X1 and runs the decks
of the second plan review in `benches/review` (about half a CPU-minute). `usher cell NAME --w N1=0.9 P3=0.4 --out build` draws one cell with other
widths and writes `build/gds/NAME.gds`, `build/cdl/NAME.cdl` and `build/lef/NAME.lef`.

The project needs these tools on PATH: `signoff` (the project's sign-off), KLayout, Magic, Netgen
and ngspice, with the ihp-sg13g2 kit under `$PDK_ROOT`. Only a `signoff run signoff/usher.toml`
whose last line is SIGNOFF PASS is signed off. What is not met yet is listed with its reason in
`signoff/pending`, which CI prints on every run.
