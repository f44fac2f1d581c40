Changes to the plan
===================

The plan (usher architecture) stands as written except for the changes below. Each names the part
of the plan that it changes. Changes for parts that are not built yet are rules that the part
must meet when it is built.

Cells and layout
----------------

- Topology netlister. Each transistor is written as an X line on the kit's subcircuit
  (``XMN1 foot CLK VSS VSS sg13_lv_nmos w=... l=...``), because the kit models sg13_lv_nmos and
  sg13_lv_pmos as subcircuits. The schematic is then both the LVS reference and a netlist that
  ngspice simulates as it is.
- Row template. pSD runs to the top edge of every logic cell and merges with the flipped row
  above, because pSD.i asks 0.30 um of pSD beyond each PFET gate. The NWell tie of the TAP stays
  0.105 um inside its edges.
- TAP. Two sites wide (0.96 um), with the substrate tie's pSD 0.155 um inside every edge, so that
  two TAPs side by side keep pSD.b and a logic cell beside it keeps pSD.d. The block's tap pitch
  formula takes this width.
- AntGate floor plan. From the left, the N strip is Y-N4-fb-N2-VSS-N1-foot, then, after a
  diffusion break, N3 and the N-block in the order of the N-block's Euler walk. N4 and N1 share
  CLK through a poly bridge under the strip, the gates of P2 and P3 share dyn through a poly bridge
  in the channel, fb reaches N3 on a Metal1 line in the channel, dyn is collected on a Metal1 line
  along the bottom of the P strip, and the foot columns of the N-block are tied on a Metal1 line
  under it. Series N-block devices sit at the contacted pitch, so that each input has room for its
  own poly contact.
- Fingers. Until the PCells split a device into fingers, a width over one finger's room is
  refused with an error that names the device and the room (N1 0.99, N2 0.70, N4 0.88, N3 and the
  N-block 0.75, P1 to P3 1.16 um). The sizing loop treats these as upper bounds, as it treats Act_a
  as the lower one.

Characterisation
----------------

- Every ANT data pin gets a hold_falling constraint for rising data, taken against CLK's falling
  edge, beside setup_rising and hold_rising. A rising input that arrives before CLK falls is
  captured (second review, S1).
- CLK gets min_pulse_width_low at each corner, defined below (S4).
- Droop, dip and the hold run are measured at 1 fF as well as 5 fF, and the worse figure is
  reported (S5).
- hold_falling is the earliest rise, before CLK falls, after which Y stays within 10 % of its rail
  through the float and the next evaluation is right (C2). min_pulse_width_low is the shortest low
  time, 50 % to 50 %, after which a stop meets the whole function judge at 1 fF and 5 fF, taken as
  the worst over the five clock slews (C5).
- hold_falling is taken at the three clock slews and one data slew, with one full grid point
  checked. Wide ORs are characterised at both ends and the middle of their walk, with a check
  that the other pins agree. The characteriser prints its transient count for each kind of
  constraint and fails over the stated count (C7).

Sizing loop
-----------

- The function judge takes each candidate at 1 fF and at 5 fF, and at a fixed CLK low time of
  400 ps; the characterised min_pulse_width_low must stay within that target (S4, S5, C4).
- The search opens with a feasibility phase that raises the worst function margin until a
  candidate works, and only a stalled feasibility phase ends as a listed miss. A step that would
  pass a width bound is clipped at the bound. The seeds are run at 1 fF before any search (C1).
- The edge bench has a state in which every input rises together, from 0 to 100 ps after CLK
  falls, at 1 fF; the droop row and the loop judge it (C2).

Adder block
-----------

- The OpenROAD script makes Metal2 tracks at x offset 0.24 um, where every pin has its access
  points; the kit's own track file puts Metal2 at 0.
- C_n passes through an ANT_BUF on CLKB in phase 4, so that CO leaves with the sum (S2).
- Every ANT data pin is fed, through static cells only, by an ANT cell of the other clock or by a
  primary input of its phase; the generator refuses any other netlist (C3).
- The block's STA checks hold_falling for both clock phases (S1).
- The function bench reads S and CO together during the CLK-high phase that follows phase 4,
  with the next addition behind them (S2).

Sign-off
--------

- ANT_OR5_X1 to ANT_OR9_X1 each come with spread and droop rows (max 10, tt and ss) in
  ``signoff/usher.toml`` (S3).
- Every ANT cell gets a dip row (max 50, the worse of 1 fF and 5 fF, tt and ss) in
  ``signoff/usher.toml`` when the edge bench exists (C6).
