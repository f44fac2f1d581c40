# usher

usher sizes, draws and proves clocked all-N-transistor (ANT) dynamic cells for IHP SG13G2, after
C.-C. Wang, C.-J. Huang and K.-C. Tsai, "A 1.0-GHz 0.6-um 8-bit Carry Lookahead Adder Using
PLA-Styled All-N-Transistor Logic". Every cell comes from our own klayout.db PCell library `usher`,
every schematic from a netlister that reads only the cell's function and widths.

## Cells

| cell | function | PCell | size (um) |
|---|---|---|---|
| ANT_BUF_X1 | Y = A, evaluated while CLK is high | AntGate | 4.32 x 3.36 |
| ANT_OR2_X1 | Y = A \| B | AntGate | 4.80 x 3.36 |
| ANT_AND2_X1 | Y = A & B | AntGate | 4.80 x 3.36 |
| INV_X1 | Y = !A | Inverter | 1.44 x 3.36 |
| TAP | NWell and substrate ties | Tap | 0.96 x 3.36 |

Sizes are those that `signoff run signoff/usher.toml` reports as CELL.area_um2. The widths are the
plan's seed (Table I rescaled so that P2 is 1.12 um) until the sizing loop replaces them.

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

## Use

Set up once, then build the cells and run the sign-off:

    python3 -m pip install -e '.[test]'
    make signoff

The tests run with `make test`. `make variants` draws the width variants of
`tests/cases/variants` (every device at Act_a, at its one-finger limit, just past it and at its
bound, two mixed cases and three inverters) into `build/variants`, and
`signoff run signoff/variants.toml --only drc,lvs,lef` checks them. `make review` extracts ANT_BUF_X1 and ANT_OR2_X1 and runs the decks
of the second plan review in `benches/review` (about half a CPU-minute). `usher cell NAME --w N1=0.9 P3=0.4 --out build` draws one cell with other
widths and writes `build/gds/NAME.gds`, `build/cdl/NAME.cdl` and `build/lef/NAME.lef`.

The project needs these tools on PATH: `signoff` (the project's sign-off), KLayout, Magic, Netgen
and ngspice, with the ihp-sg13g2 kit under `$PDK_ROOT`. Only a `signoff run signoff/usher.toml`
whose last line is SIGNOFF PASS is signed off. What is not met yet is listed with its reason in
`signoff/pending`, which CI prints on every run.
