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
- AntGate floor plan. The P strip holds P2, P3 and P1 from the left, and the N strip N4, N2, N1
  and N3, then after a diffusion break the N-block in the order of its Euler walk from dyn. Each
  strip is placed on its own, so a device's fingers need not line up with those across the
  channel. Every dyn gate (P2, P3, N2) lies left of the dyn poly contact and the CLK gates of P1
  right of it, which keeps the dyn bar and the CLK bar in the channel apart. N4 and N1 take CLK
  from a poly bar under the N strip, which rises to the CLK bar in the break before the N-block
  (the CLK riser, at least 0.51 um right of the last dyn gate). N1's gates stop under the
  channel, so N1 is placed right after N2 and is no longer pushed under P1. P3 ends on a VDD
  column and N2 on a VSS column. Columns of one net meet on horizontal Metal1 lines, listed
  below. Series N-block devices sit at the contacted pitch, so that each input has room for its
  own poly contact.

  .. list-table::
     :header-rows: 1

     * - line (y, um)
       - nets
     * - outer, 0.40 to 0.56
       - N4's Y columns; N1's, N3's and the N-block's foot columns
     * - inner, 0.78 to 0.94
       - N1's VSS columns after its first; N3's and the N-block's dyn columns
     * - fb, 1.12 to 1.28
       - N4's and N2's fb columns, on to N3's poly contact and P3's first fb column
     * - P, 1.97 to 2.13
       - P2's Y, P3's fb and P1's dyn columns, each on its own stretch

  N3's poly contact sits under the channel's poly bars, as high as Gat_b allows (contact at
  1.12 um), so it can stand anywhere along the N strip. That height sets the fb line, and the
  inner line and the top of the N-block's devices (1.01 um) follow from it. N3 shares N1's last
  column where N1 ends on foot (an odd finger count), its first gate then 0.345 um from that
  column so that the contact and its poly clear N1's taller diffusion. Otherwise N3 starts after
  a break. The contact ends flush with N3's first gate, away from N3's dyn column.

  The N strip starts under P2's first Y column, where Y joins the strips. fb joins the strips at
  P3's first fb column and runs on the fb line to N3, so it crosses the channel once. It still
  crosses N2's dyn gates, N1's CLK gates and the channel's dyn bar, and runs over N1's VSS line
  where N1 has more than one VSS column: in the extracted cells as sized, fb couples 0.21 to 0.23
  fF to dyn, 0.09 to 0.17 fF to CLK and 0.44 to 0.50 fF to VSS (J8). dyn joins at the dyn poly
  contact and at the N-block's first column, which rises to the P line. The N-block starts 0.285
  um right of the CLK riser, and further right, up to three half sites, when the CLK pin finds no
  Metal2 track there. Rail columns reach their rail directly. N1's first VSS column reaches both
  the rail and the inner line, so the foot line never crosses a rail column.

  Y's own capacitance is a floor plan choice. P2 starts on Y, so that Y takes P2's outer columns
  (an even finger count gives Y one column more than VDD). An odd count gives Y the same columns
  from either end, and there the narrower cell is drawn. On the sizing before this plan, at tt,
  0.3 fF more on Y lowered ANT_BUF_X1's dip at 1 fF by 4.1 % of VDD, while removing all of fb's
  wiring (0.86 fF) lowered it by 4.3 %, because the dip is mostly N4 and N2 pulling Y down until
  dyn has fallen, not charge sharing alone.

  Neighbouring finger groups share a column where their end nets agree and are split by a
  diffusion break (0.51 um) where they do not. P3 and N2 start on whichever net makes them end
  on VDD and VSS. A contact column whose active reaches past a device's diffusion, as it does
  beside a finger under 0.30 um or where it is stretched to meet a shorter neighbour, stands
  0.285 um from that gate instead of 0.255 um, so that it clears the gate's endcap by Gat_d. A
  cell is placed at the offset that brings Y nearest a Metal2 track, and at the next best offsets
  and up to two sites wider when a pin finds no track there.
- Fingers. Every device of AntGate and Inverter takes a total width. The PCell draws the fewest
  equal fingers that fit the device's room, each rounded down to the kit grid, so the drawn width
  is the finger count times the finger width and never exceeds the request (N4 at 0.885 um draws
  two fingers of 0.440 um). One function gives the split to both the PCell and the netlister,
  which writes the drawn width with ``ng`` set to the finger count, so that the kit's model takes
  the diffusion of each finger. The template sets no count of its own, because each finger only
  widens the cell by a gate pitch. The PCell fixes the finger limit at four, and a width over
  four rooms is refused with an error that names the device, the width and the bound. A device
  under Act_a is refused as before.

  .. list-table::
     :header-rows: 1

     * - device
       - room (one finger), um
       - upper bound, um
     * - N1, N4
       - 0.88
       - 3.52
     * - N2
       - 0.70
       - 2.80
     * - N3
       - 0.40
       - 1.60
     * - each N-block device
       - 0.74
       - 2.96
     * - P1, P2, P3
       - 1.16
       - 4.64
     * - Inverter N
       - 0.99
       - 3.96
     * - Inverter P
       - 1.16
       - 4.64

- Series chains. A series chain of the N-block (the two devices of ANT_AND2_X1, a branch of
  ANT_XOR2_X1 or ANT_AO21_X1) is repeated whole, as one stack a finger, with the finger count of
  its widest device. Alternate stacks are mirrored so that they share dyn and foot diffusion,
  and the inner nodes of the stacks are not joined. The netlister writes one row a device a stack
  (``XMNA_1``, ``XMNB_1``, ``XMNA_2``, ...) with ``ng=1``, so that LVS compares like with like. A narrower
  device of the chain is split as finely as the widest, and the PCell refuses the chain when that
  finger falls under Act_a (for example NA at 2.96 um with NB at 0.56 um gives NB four fingers of
  0.14 um). The sizing loop must keep every device of a chain above the chain's finger count
  times Act_a. Parallel fingers of one device are one row of their drawn width.
- Section wiring. N3's and the N-block's dyn columns meet on the inner line, and only the
  N-block's first column, which its walk from dyn makes a dyn column, rises to the P line. The
  channel over the N-block is then free of Metal1 but the input pins, so an input with several
  fingers takes a poly contact on each and joins them on its pin. N3's fingers meet on a poly bar
  along the top of its fb contact's poly.
- CLKBUF_X4 comes with a plan for its two stages in the Inverter PCell (the stage boundary on
  each strip, where the middle net reaches the second stage's gates) and variants at the kit's
  sg13g2_buf_4 widths and at its bound, whose P (4.48 um there) is near the 4.64 um bound (F6).
- Inverter. N and P fingers start from a rail column at the left. The gates meet on a bar in the
  channel, A's contact sits in the channel over the first rail column from which its pin reaches
  a Metal2 track, and extra Y columns meet on a line at 1.21 to 1.37 um above the N strip and on
  the P line.

Characterisation
----------------

- Liberty models an ANT cell as a latch enabled by CLK. A data pin has four constraint groups
  against CLK: ``setup_rising`` and ``hold_rising`` for falling data (fall_constraint only), and
  ``setup_falling`` and ``hold_falling`` for rising data (rise_constraint only). A rising input
  after CLK rises is legal and is timed by the data-to-Y arc, so there is no setup_rising
  rise_constraint. OpenSTA warns (1113) on one for a latch opened by the rising edge. This
  replaces the plan's "setup and hold of each data pin, rising and falling data, against the
  rising CLK edge" (review R2; S1 and G4 below).
- The Verilog model of an ANT cell is not a latch: at CLK's rise Y takes the function, and while
  CLK is high Y only rises, as the ANT stage does once dyn has fallen. A data input that falls
  after hold_rising leaves Y unchanged until the next evaluation, which the Liberty's latch group
  cannot state.
- OpenSTA reads these groups as a latch for rising data, which may borrow into the high phase,
  and as a check at the opening edge for falling data. The block's STA sets no borrow limit on
  ANT clocks, because ``set_max_time_borrow 0`` moves the falling-data check to the closing edge
  (H7 in the review of the characterisation changes).
- Clock slews are 10, 30, 100, 200 and 300 ps, and Liberty gives CLK a max_transition of 0.3 ns.
  Data inputs and static cells keep 10, 30, 100, 300 and 1000 ps (max_transition 1 ns). With
  1 ns clock edges ANT_AND2_X1 at ss does not settle within 500 ps even at 1 fF (573 ps).
- max_capacitance of an ANT cell is the largest load at which Y, on the 1 ns clock itself (half
  high, 300 ps edges), is within 10 % of its rail at CLK's falling 50 % point and stays there
  while it floats. A static cell settles after a 1 ns input edge that stays. The settle probes
  run at a 2 ps largest step. At the default 100 ps they read Y at CLK's fall up to 0.55 % of
  VDD low, the float up to 0.9 % low and the settling time up to 22 ps short, against runs at
  0.1 ps, so every committed ANT max_capacitance of commit 86f5f0d was past its limit (ANT_BUF_X1
  at ss: 3.89 fF with Y at 10.37 % of VDD, where the limit is 3.85 fF). At 2 ps the error is
  within 0.002 % of VDD and 0.19 ps on all eight cells and corners (``runs/char/settle_step.txt``),
  and a load counts only where Y settles 0.5 ps before CLK's fall and floats 0.01 % of VDD inside
  its band.
- min_pulse_width_high of an ANT cell is the settle probe's whole high phase, 500 ps (H2). It was
  Y's settling time at max_capacitance, but a pulse that short moves CLK's whole fall earlier: in
  ANT_BUF_X1 at ss and 3.84 fF, CLK high for 494.25 ps leaves Y at 11.4 % of VDD at CLK's fall,
  and Y holds its band only from about 499.7 ps (``tests/test_settle.py``, a pulse deck). Y's
  settling time stays in the record as ``settle_ps``. Liberty gives one pulse width for every
  load, so lighter loads, which would need less, take the same figure.
- Constraints are found to 1 ps on 3 by 3 grids, data slews 10, 100 and 1000 ps by clock slews
  10, 100 and 300 ps, hold_falling too (H1). The data edge's 50 % point is taken against CLK's
  50 % point. Each point is a search for the boundary between a side where the cell works and
  one where it fails (below).

  - setup_rising: the latest fall, before or after CLK rises into a stop after a pass, for which
    Y is within 10 % of 0 at the end of evaluation and through a 10 ns float after it, its fall
    is pushed out by at most 10 %, and dyn stays at or above 0.9 VDD through evaluation (H4).
    The dyn rule holds in this history, a short warm-up pass, a pass and the stop, with the
    evaluation of the search. Other histories and a longer evaluation take dyn lower, and Y is
    shown right there by a run of its own (below).
    The push-out stays because the block's STA adds the table's delay to a falling Y, and the
    next phase must see Y low before it evaluates.
  - hold_rising: the earliest fall after CLK rises into a pass after a stop for which Y rises
    pushed out by at most 10 % and ends within 10 % of VDD.
  - setup_falling: the latest rise before CLK falls, in a stop after a stop, for which Y is
    within 10 % of VDD from the end of CLK's falling edge through a 10 ns float, and the next
    pass is right (H8). Y is judged from the end of CLK's fall and not from the end of
    evaluation, because a rising Y may go on rising into the next phase's evaluation: a
    dynamic input may rise then, and the data-to-Y arc times it.
  - hold_falling: the earliest rise for which Y stays within 10 % of 0 through that float and
    the next pass is right (C2, S1), in a stop after a pass. There N4 lets Y's charge into fb
    as CLK rises, N3 opens for a moment and dyn is left at 0.95 VDD instead of 1.13 VDD, so a
    late input discharges it sooner. In ANT_OR2_X1 at tt (CLK 10 ps, A 100 ps, 1 fF) a rise 57.5 ps
    before CLK falls leaves Y floating at 1 % of VDD after a stop and up to 32 % after a pass,
    and hold_falling there moves from -60.6 ps to -49.5 ps. signoff's arcs check had found the
    cell failing at -57.5 ps with the earlier history.

  Every point holds at 1 fF and at max_capacitance, because Liberty's constraint tables have no
  load index and neither load is the worse for every kind (H3). The search runs at one load (the
  heavier at the grid's middle point, then the middle point's load), its value is run at the
  other, and where the other fails there, the search runs again at it from that value, until a
  value holds at both, at most four rounds. The result file names the load that set each point
  (``set_by_ff``).

  The dyn rule of H4 stays, because a run shows the cell failing without it.
  ``benches/char/dyn_rule.py`` runs every setup_rising point at each load, after a pass after a pass
  and after a stop after a stop, with the characterisation's evaluation and with a 50 ns one, each
  followed by a 10 ns float and a pass. On tables searched without the dyn rule
  (``runs/char/dyn_rule_without.txt``), where dyn falls to 65 % of VDD, every trial with the
  characterisation's own evaluation is right, but 6 of ANT_AND2_X1's B fail after the 50 ns
  evaluation, 3 at tt and 3 at ss, all at 1 fF after a pass after a pass: Y floats up to 10.9 % of
  VDD with dyn at 68 to 71 %. On the tables with the rule (``runs/char/dyn_rule.txt``) every trial
  at tt and ss is right with both evaluations, with Y at most 1.8 % of VDD from its rail, but dyn
  is not held at 0.9 VDD in all of them. After a stop after a stop it falls to 0.878 VDD
  (ANT_AND2_X1 at tt), and after a pass after a pass with a 50 ns evaluation to 0.874 VDD
  (ANT_AND2_X1 at ss). The bench's pass after a pass starts with full phases where the search
  has a short warm-up, so it reads 0.899 VDD in ANT_BUF_X1 at ss with the search's evaluation.
  The rule is therefore stated for the searched history only. In every history that the bench
  runs at tt and ss, dyn stays at or above 0.874 VDD and Y is right. The bench prints the least
  dyn and Y's worst distance from its rail for each history and evaluation, and CI runs it at tt
  and ss (``make dyn-rule``), failing where Y is wrong in any trial. At ff, 1.32 V and 125 C with the tt values, 65 of 360
  trials fail with the rule and 270 without it, so the rule does not keep that corner working
  either, and ff stays unsigned (``plan:corner:ff``).
- The search is regula falsi on a margin: the least of Y's distance inside its band at the judging
  time (a share of VDD), for falling data the push-out left (a share of the table's delay), and in
  setup_rising dyn's distance inside its band, positive where the cell works. A bracket takes the
  secant's root, Illinois-weighted, and a point within 1 ps of the last goes 1 ps past it, until
  the bracket is 1 ps wide; the working end is the figure, rounded up to 0.01 ps. In a search Y's
  and the push-out's margins must be at least 0.5 %: they jitter by up to 0.4 % from one data edge
  time to the next 0.2 ps away (ANT_OR2_X1 at tt, setup_rising of B), and without that guard two
  table points failed by 0.1 % at their own values in ``usher setups``. dyn's margin moves
  smoothly (0.033 % a ps in ANT_OR2_X1 at tt, 100 ps edges) and takes no guard: with one,
  setup_rising moved by up to 115 ps at 1 ns data edges, and 26 points worked 30 % short. The
  middle point of each pin and kind starts from a bracket of the delay or the ramp; its clock-slew
  neighbours and the 10 ps data edge start from its value, the 1000 ps data edge from the line
  through the two faster ones in ramp time, and the corners from the sum of their two sides'
  changes. A search with a neighbour's value starts from one point there and goes along the middle
  point's slope, half as far again past the root. Points on one side move towards the boundary,
  which a setup has below and a hold above. Bisection stays in the code as the reference that the
  tests hold regula falsi to (within 1 ps or 2 %).
- min_pulse_width_low is the shortest low time, 50 % to 50 %, after which a stop that follows
  a pass is within 10 % of 0 at the end of evaluation, keeps dyn at or above 0.9 VDD and floats
  within 10 % of 0, at 1 fF and 5 fF, the worst over the five clock slews (C5). Liberty keeps
  only that worst, which is the 300 ps edge's in every cell so far: that edge is searched as a
  constraint is, and the other four slews are run at its value at both loads. One that fails
  there is searched from it, and the worst is kept.
- signoff's arcs check takes a setup by its own definition (one load, Y judged about 2.2 ns
  after the edge, under 1 % push-out) and finds the tables larger than it needs. The
  configuration states ours under ``[models] differs``, and ``usher setups`` (``make setups``,
  a CI stage) runs every setup point of ``build/char`` instead: the cell works at the table's
  value at both loads and fails 30 % short of it (at least 2 ps) at the load that set it
  (``runs/char/setups.txt``). A point that misses stands in ``signoff/pending`` as a
  ``plan:setup:`` row, and ``usher setups`` fails on a miss that is not listed, on a row under
  which nothing misses and on every point that fails at its own value, listed or not (R3).
- Leakage is the DC operating point of each state, with nodesets from a transient that leaves
  the cell in it, and counts the power of every source (VDD, CLK and the inputs). With CLK high
  every input state is a state; with CLK low each input state comes with Y high and with Y low.
  Where the operating point of a CLK-low state loses Y, a source holds Y and its own power is
  left out. Where it loses Y with CLK high, the state is read from a transient instead, the
  last quarter of a 10 ns high phase at a 1 ps step, because holding Y there would meet a
  driven output (H5).
- Internal energy. Each clock edge's window runs from the start of that edge to the start of
  the next, so that a cycle's two windows cover it once. CLK to Y carries the whole cycle in
  which Y switches, the precharge after it included, less the load's C V^2 where Y rises and
  less the CLK fall energy that CLK's own table gives for the state after it (a pass after a
  pass where Y rose, a stop after a stop where it fell), so that a power tool that adds that
  CLK fall charges the cycle its energy from VDD. The precharge after a stop in which Y fell
  draws more than after a stop after a stop, and that difference had landed in no table.
  CLK's own internal power holds the edges that leave Y at rest, under ``when`` conditions: a
  pass after a pass and the precharge after it (``A & Y``), and a stop after a stop and the
  edge after it (``!A & !Y``). These CLK energies are taken at the lightest load only. No
  window holds a data pin's edge, because the pin's own table charges it. The probe follows
  every measured cycle with a repeat of its data, and the data pins move only in the low phase
  after a repeat, which no window covers. After the warm-up it runs a stop, the pass in which Y
  rises, a pass after a pass (measured) and its repeat, the stop in which Y falls and a stop
  after a stop in that state (measured). Before, CLK's fall under ``(A & B) & Y`` in ANT_AND2_X1 held A and B falling
  (26.20 fJ at tt, 100 ps CLK, against 23.11 fJ from a clean window), and at ss its fall arc
  held A's fall. signoff's arcs check takes an arc's energy from its edge alone (ANT_AND2_X1 at
  ss: 5.1 fJ in ngspice against the table's 7.7 fJ for Y's rise and fall), so the configuration
  states ours under ``[models] differs``. ``tests/test_energy_decks.py`` holds the rise cycle,
  CLK under ``(A & B) & Y``, the cycle in which Y stays high and the data-pin arc of ANT_AND2_X1
  at tt to plain decks within 0.2 fJ, and ``tests/test_char.py`` the cycle in which Y falls, a
  stop after a stop and a data pin's own edges (Design review, Second sources of the
  characterised figures).
- A data pin's own energy is an edge while CLK is low (H6): after a pass, every input falls
  early in the low phase, then the pin rises and falls while Y floats high. Before, the pin was
  still high when its rise was due, so the table's rise was an empty window (0.04 to 0.37 fJ in
  ANT_BUF_X1 at tt), and in the two-input cells the other input fell inside its fall's window.
- signoff's energy trial of ``!(A & B) & !Y`` started from the DC point, which leaves the
  floating Y near VDD, so its first evaluation was a stop in which Y fell. Every ANT cell's
  ``[[cell]]`` gives ``start = {Y = "0"}``: with the inputs low, as signoff starts them, every
  evaluation is a stop that leaves Y at 0, and Y then floats low.
- Droop, dip and the hold run are measured at 1 fF as well as 5 fF, and the worse figure is
  reported (S5).
- Wide ORs are characterised at both ends and the middle of their walk, with a check that the
  other pins agree (C7).
- Runs. Every transient of a cell at a corner runs in one ngspice process in pipe mode, which
  holds the cell and its load and alters the PWL sources and the load for each probe, so that
  the models load once for the cell and corner (a deck for each step of a search had spent about
  0.2 s of each run loading them). The leakage states' operating points are one deck, an
  instance a state. A transient that stops on a time step too small is run once more at a
  tenth of the largest step and counted. Each probe starts from the DC point and has one cycle
  fewer than before: one warm-up cycle, with phases of the clock's ramp and 500 ps, before the
  cycles that set the state and those measured (the max_capacitance probe, on the 1 ns clock
  throughout, loses its first cycle). On ANT_OR2_X1 at ss every constraint kind at three grid
  points and both loads moved by 1.5 ps at most against the longer history. A largest step of
  250 ps in the constraint probes moved hold_falling by 11 ps (1 ns data edge), so they keep
  100 ps. ``usher lib`` takes each batch from the library's limit of 15,000
  transients before it runs, across its workers, and stops there; it prints the transients and
  the ngspice CPU seconds by kind and by cell and writes them to ``runs/char/budget.txt`` (C7).
- Grids. A constraint or low-time search proposes only whole picoseconds, so that it ends on a
  pair of grid points 1 ps apart, the working one being the figure. max_capacitance is searched
  on a grid of 0.01 fF: the heaviest grid load at which Y settles, with the next one failing,
  and min_pulse_width_high is Y's settling time there. Before, max_capacitance was bracketed to a
  ratio of 1.01 and rounded down, and the settling time taken at the bracket's load. Constraints,
  low times and pulse widths are rounded up to 0.01 ps, away from the failing side.
- Reference library. ``usher lib --reference DIR`` reads ``DIR/usher_CORNER.lib``, and ``make
  lib`` gives it the committed library. Each search starts from the reference's figure for its
  point, the seed, and checks exactly the pair of grid points that a search would end on.

  - A constraint point runs its seed (taken to the grid on its working side) at both loads.
    If it works at both, the grid point 1 ps past it on the failing side is run at the load
    where the seed's margin is least, and at the other load if it still works there. A seed that
    works at both loads and fails 1 ps past it is the point's value, set by the load where it
    failed. Any other seed is searched again from a bracket around it, at the load where it
    failed or came nearest to failing, and then run at the other load.
  - max_capacitance runs the seed and the grid load above it. min_pulse_width_low's 300 ps edge
    starts from its seed as a constraint point does.
  - A cell that is not in the reference, or that lacks a constraint point, is searched from the
    bounds. A missing file is no reference; one that cannot be read, or is another corner's, or
    is not in ns and pF, fails naming its file and line.

  A confirmed point costs 3 transients, where a search takes 7 to 10, so CI proves each
  committed figure again instead of searching for it. Where the margin is monotonic a figure
  confirms only at its own pair of grid points, so a stale or edited figure moves and signoff's
  rebuilt check sees it. Where the margin jitters, more than one pair may work, and the
  reference keeps the one it holds. A resized or new cell pays the search once, where its views
  are made, before they are committed.
- A value is run at every other load until one holds at all of them, at most four rounds, and
  a point that still moves fails. Before, the rounds stopped at the number of loads, so a value
  found by the second load's search was never run at the first.
- Regula falsi bisects a bracket when neither end is off the margin's plateaus, or when the
  bracket has not halved in two steps. A step from points on one side goes 1.2 times the
  distance to the slope's root and 1 ps more, at most three plain jumps.
- The clock probe at the lightest load runs, after the warm-up, a stop, the pass in which Y
  rises, two passes after a pass, the stop in which Y falls and a stop after a stop in that
  state. At the other loads it has one pass after a pass and ends as the stop after the fall
  begins, after the precharge that follows Y's fall. The data-arc probes stop at CLK's fall.

Benches
-------

- The edge bench is ``usher bench edges NAME``, a signoff ``[[bench]]`` command. It drives one cell
  at 5 fF and one at 1 fF from the same ideal sources, in two decks: the five edges one after
  another, and the slow square wave. Figures come from the waveforms, with the thresholds of the
  plan, and the bench also writes ``edges.json`` with every arc in its run folder.
- Where the period is 1 ns (10, 30 and 100 ps edges), CLK is low for 400 ps, 50 % to 50 %, which
  is the loop's precharge target (C4). At 300 and 1000 ps it is low for half the period, and
  inputs change in the middle of the low phase with the clock's own edge.
- States of the five edges, after two warm-up cycles: every passing state after a stop (its rise)
  and again (its dip), every stopping state after a pass (its fall), all inputs rising 0 and
  100 ps after CLK falls following a stop (C2), and each series chain's top device rising halfway
  through a stop that follows a cycle with the rest of the chain on (F5). The slow square wave
  holds every passing state after a stop and again, a stop and the chain states, each phase 50 ns.
- spread_pct is printed for each edge at 5 fF. droop_pct is the worst sag from its rail of dyn
  during a stop, from the start of CLK's rising edge to the start of its falling edge, and of Y
  while it floats, from the end of CLK's falling edge to the start of its next rising edge. A sag
  is one-sided, so an overshoot past the rail counts as none. dip_pct is the depth of Y in a pass
  after a pass, (VDD - least Y) / VDD x 100. Both are printed for every section and both loads.
  Every ANT cell has a dip row (max 50) in ``signoff/usher.toml`` (C6). ANT_OR2_X1, which meets
  the 10 % spread at 10, 30 and 100 ps edges, has a row that holds it there
  (``spread_fast.ANT_OR2_X1``, its bench run with ``--sections e10,e30,e100``).
- Every deck of the benches, the energy deck too, uses ``reltol=1e-4 trtol=1`` and a largest step
  of 100 ps (edges, energy) or 500 ps (slow wave). A 1 ns step through the slow wave gave a wrong
  stop in ANT_OR2_X1 at ss, and the default trtol missed up to 5 % of a dip. The edge bench cuts
  each of CLK's ramps into PWL points at most 20 ps apart, and ngspice steps to each: without them
  it read ANT_OR2_X1's dip at tt 2.8 % of VDD shallow at 1000 ps edges. ``usher bench edges
  --step-scale S`` scales both steps of every deck, and ``--largest-step``, ``--reltol``,
  ``--piece``, ``--sections`` and ``--loads`` set a run apart. ``benches/edge_convergence.py`` runs the bench
  on the committed cells at tt and ss against a converged run (1 ps largest step and reltol 1e-5
  in both decks), which is within 0.05 % of VDD of 0.5 ps and 1e-6 in ANT_OR2_X1's 1000 ps and
  slow-wave dips at tt. The bench reads no function figure better than the converged run by more
  than 0.93 % of VDD at 10 ps, 0.87 % at 30 ps, 0.86 % at 100 ps, 0.50 % at 300 ps, 0.19 % at
  1000 ps and 0.21 % in the slow wave, all dips at 1 fF, and each spread within 0.3 points
  (``runs/bench/edge_convergence.txt``). The slow wave runs every passing state: with only all
  inputs high it missed ANT_OR2_X1's deepest dip, with A alone.
- The energy bench (``usher bench energy NAME``) gives the energy per clock cycle at 5 fF, over
  eight cycles at 100 ps edges and 1 ns with CLK half low, after the warm-up. The states go stop,
  stop, pass, pass, so that each change of state comes twice (static cells: A toggles each
  cycle). The figure is what VDD gives plus, for CLK and every input, the charge its source
  delivers times VDD, which is what a CMOS driver would draw (G3). No row of the specification
  reads it, so ``signoff run`` leaves it out; ``signoff sim signoff/usher.toml energy_NAME
  --corner CORNER`` prints it, and the loop runs it itself.
- ``usher nodes NAME ... --corner tt,ss`` gives each ANT cell's capacitance on fb and on Y in the
  state just before CLK rises in a pass after a pass (fb at 0 V, Y at VDD): the wiring from the
  extracted netlist, the junctions of the drain areas it gives, with the kit's JUNCAP2
  parameters at that bias, the gate of N3, and the gate overlap and fringe of every device on the
  net. It sets the charge-sharing estimate of the first dip at 1 fF, VDD (C_fb - C_Yfb) /
  (C_fb + C_Y - 2 C_Yfb + 1 fF), beside the edge bench's own dip at 1 fF. The Y-fb wiring
  capacitor is taken off both nodes because N4 shorts it. The estimate stays 0.6 to 13.7 % of
  VDD under the bench at tt and ss (3.7 to 13.7 % at tt) in the three records of ``runs/nodes``,
  because N4 and N2 go on pulling Y down until dyn has fallen. On ANT_BUF_X1 at
  tt the totals were within 11 % (fb) and 6 % (Y) of an AC measurement in ngspice, higher because
  the overlap is taken at its full oxide value and N3's gate as W L Cox.
- Every state of the N-block is run. The wide ORs will need a chosen subset (each input alone and
  all together) when they are built.

Sizing loop
-----------

- The function judge takes each candidate at 1 fF and at 5 fF, and at a fixed CLK low time of
  400 ps; the characterised min_pulse_width_low must stay within that target (S4, S5, C4).
- The search opens with a feasibility phase that raises the worst function margin until a
  candidate works, and only a stalled feasibility phase ends as a listed miss. A step that would
  pass a width bound is clipped at the bound. The seeds are run at 1 fF before any search (C1).
- The edge bench has a state in which every input rises together, from 0 to 100 ps after CLK
  falls, at 1 fF; the droop row and the loop judge it (C2).
- The loop's width bounds are the PCell's (Act_a and four rooms), and a device of a series chain
  stays above the chain's finger count times Act_a. The loop reads back the drawn widths.
- The function judge and the edge bench have a charge-sharing state for every series chain: the
  device nearest dyn rises late in evaluation with the others low, after a cycle that discharged
  the chain's inner nodes, at ss (F5).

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
- The first routed block is ``cla1`` from ``usher block cla --bits 1 --carries``, the carry
  network alone with the propagate A + B from ANT_OR2_X1, which is right for carries and needs
  only the first five cells. It has the 10 cells of C_1 = G_0 + P_0 C_0 and the clock inverter.
  The full adder follows with ANT_XOR2_X1.
- CLKB comes from one INV_X1 on CLK, and the CLK cells take the port directly. The trees of equal
  depth come with CLKBUF_X4.
- Until FILL cells exist the row gaps are filled with TAP cells. Every row cell is a whole number
  of site pairs and the rows start on an even site, so after detailed placement the flow moves
  each cell that sits on an odd site one site left into its gap. Every gap is then an even
  number of sites, which two-site TAPs fill. The flow stops on a cell that is not a whole number
  of site pairs. No gap may stay empty, because a cell between two gaps would have an NWell with
  no tie, and because a cell's NWell reaches 0.205 um past its sides, so an empty gap of one or
  two sites leaves two NWells closer than NW.b (0.62 um).
- The core is sized for 55 % of its area in logic cells, about twice as wide as high, with one row
  of margin at the top and bottom and four sites at the sides for the pins.
- Signals route on Metal2 to Metal4, and the router's default Via2 is the kit's double-cut
  Via2_DC1B. With the single Via2, the detailed router stacks a Via2 on a pin's Via1 and leaves
  a Metal2 island of 0.06 um2, which the kit's DRC flags (M2.d, 0.144 um2). The double cut lands
  on 0.147 um2. Via4 on Via3 would leave the same island on Metal4.
- Parasitics come from OpenRCX with the kit's IHP_rcx_patterns.rules, one nominal SPEF for both
  corners.
- The block's STA (``flow/sta.tcl``) clocks CLK with a 50 % duty cycle, propagated through the
  clock inverter, so the CLKB latches' hold check covers the CLK and CLKB overlap. Inputs change
  0.1 ns after CLK falls with 0.1 ns slews. Outputs drive 5 fF, are required at the next rising
  CLK edge and must not change before CLK falls. The shortest period is found by bisection to
  1 ps. At that period setup, hold and pulse width slacks must not be negative and no ANT data
  pin may borrow, and the period 1 ps shorter must fail. OpenSTA reads rising data as a latch
  opened by the rising edge, so a rising arrival after that edge is borrowing, which the block
  forbids. It reads falling data as a latch opened by the falling edge and closed by the rising
  one, so its borrowing stays in the low phase and its setup_rising check falls at the rising
  edge, as the cells need. The report lists the edges of each check, with their times, for one
  pin on each clock, and counts slew and capacitance violations without failing on them. A SPEF
  that leaves a driver without parasitics, or a load off its net, stops the run, because OpenSTA
  would time that wire as bare: with net n0 left out of the planted case ``setup.spef``, the
  period came out 1.931 ns against 1.981 ns. The planted SPEFs reach every load through
  0.001 ohm. Planted cases in ``tests/cases/flow`` fail the search with a negative setup slack,
  a negative hold slack and a low pulse width, each with its reason from ``judge`` at the period
  one step short, where only that reason applies (``tests/test_flow.py``).

Sign-off
--------

- ANT_OR5_X1 to ANT_OR9_X1 each come with spread and droop rows (max 10, tt and ss) in
  ``signoff/usher.toml`` (S3).
- Every ANT cell gets a dip row (max 50, the worse of 1 fF and 5 fF, tt and ss) in
  ``signoff/usher.toml`` when the edge bench exists (C6).
- ``usher size`` draws each candidate into ``build/size/NAME/eNNN`` and extracts it there with
  ``signoff extract signoff/usher.toml NAME -D build=RUN``, which is why the configuration takes
  its layout and schematic paths from ``$build``. It simulates with the locked corners' models,
  temperature and supply.
- The search is Nelder-Mead in log width from fixed starts (``usher size NAME --starts K --limit
  N``). Start 1 is the cell's sizing file, start k scales each of its widths by a factor drawn
  log-uniformly in [1/2, 2] by a generator seeded with the run's seed and k. Vertices are compared
  by the loop's ranking alone, with coefficients 1, 2, 0.5 and 0.5, and the first simplex steps
  each log width by 1.3. A point past a width bound is not drawn and ranks below every evaluated
  candidate by its distance outside, because a clipped point would flatten the simplex onto the
  bound (J2). Points inside are snapped and made drawable, and a start takes drawn widths that it
  has run already from its own cache without counting them. A simplex that shrinks within 5 %
  of its best vertex width by width, or repeats itself with no new evaluation, starts again fresh
  from the start's best candidate. A start stops at N counted evaluations, or when a restart runs
  nothing new. Starts run in parallel, one worker a start, and the
  chosen candidate is the best over all starts, the earlier start on a tie. The pattern search
  below stays as ``--method pattern``. The first four cells were sized in two passes of three starts of
  70 evaluations (two of 30 for INV_X1), the second from the first's choice and with restarts,
  against the plan's 160 evaluations a cell, because an eight-width simplex takes nine
  evaluations before its first step. The first pass's records are kept beside the second's as
  ``runs/size/NAME.first.json``. ANT_OR2_X1's second choice dipped 51.0 % of VDD in the slow
  wave with A alone once the bench ran that state at its new steps (51.2 % converged); its widths
  are now hand steps on that choice (N2 0.235, N3 0.15, NA 0.42, NB 0.42, P1 0.63, P2 1.7 and
  P3 0.28 um), which the loop judges in one evaluation (``usher size ... --method pattern
  --limit 1``) and which also hold its spread within 10 % at 10 to 100 ps edges. The second
  pass's record is ``runs/size/ANT_OR2_X1.second.json``.
- Every function figure must clear its limit by more than its section's guard, the bench's
  worst error against the converged run above, rounded up to 0.5 % of VDD: 1 % at 10 to 100 ps
  edges and 0.5 % at 300 ps, 1000 ps and in the slow wave. The error is one-sided (the
  bench reads dips shallow), so the guard is taken off the limit. The signoff rows are unchanged,
  and ``dip_converged.ANT_OR2_X1`` reads ANT_OR2_X1's dip at 1000 ps and in the slow wave at 1 fF
  and tt with CLK's ramps in 2 ps pieces and reltol 1e-5, which gives the converged run's dips.
- Spread is ranked at the bench load of 5 fF, where the signoff rows read it (J10).
- Feasibility and the objectives are one search. A working candidate always ranks above one that
  fails, and failing candidates rank by their least function margin. In the pattern search the first factor is 2, and
  halving it takes 2 to 1.5, 1.25, 1.125 and 1.0625, where the search stops. The factor starts
  again at 2 when the first working candidate is found (G2). Candidates are known by their drawn
  widths, so a clipped or rounded step that repeats one is not run again. The plan's rule that
  a step with no working candidate ends the search is read as the stalled feasibility phase: a
  search that reaches its last factor with no working candidate is a listed miss, and
  ``usher size`` exits with 2.
- The energy objective is the worse of the corners' energies, which has been tt in every run. Energies
  are compared exactly, so area decides only between equal energies (G6).
