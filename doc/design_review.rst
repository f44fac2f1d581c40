Design review
=============

The plan was reviewed before design work by three reviewers who had only the requirements and
the plan. Their findings R1 to R11 are below with the fix that the plan adopted and the test or
run that covers it. A row whose covering test belongs to a part that is not built yet says so;
that part is also a row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 8 30 30

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The sizing loop's function check rejects every candidate.
     - ANT_OR2_X1, a pass after a pass: N4 and N2 pull Y to 0.71 to 0.80 V before dyn falls,
       against a 10 % band; every single step from the seed dips 22 to 51 %.
     - high
     - Y is judged at the end of each evaluation and while it floats. The dip is a figure of its
       own, ``dip_pct``, and must stay above VDD/2.
     - ``tests/test_judge.py`` (a 34 % dip accepted, a 55 % dip refused); the edge bench's
       ``dip_pct`` and the dip rows of ``signoff/usher.toml``.
   * - R2
     - The latch model lets timing borrow with falling data.
     - ANT_OR2_X1, tt, 100 ps edges: A falls 60 ps after CLK rises and Y stays 0; at 80 ps Y goes
       to 1.17 V. ANT_XOR2_X1 is not transparent at all.
     - high
     - Setup and hold against the rising CLK edge for rising and falling data, no time borrowing
       in the block's timing, no data-to-Y arc on ANT_XOR2_X1.
     - signoff's arcs check runs each setup and hold at its figure and 30 % short of it;
       ``tests/test_char.py`` does so for one setup_falling. The constraint groups changed in
       the review of the characterisation changes (H7). The STA run comes with the block.
   * - R3
     - The sum pairs P_i with the wrong carry, and nothing checks the adder's function.
     - A = 0x01, B = 0x01, CI = 0 gives S = 0x00 with the printed S_i = C_(i-1) xor P_i.
     - high
     - S_i = P_i xor C_i, CO = C_n, C_0 retimed through phases 2 and 3.
     - Not covered yet. The exhaustive Icarus bench and the extracted ngspice list come with the
       adder block.
   * - R4
     - Rows start 38 um from any tie.
     - ``tapcell -distance 38.4`` staggers odd rows to a 76.8 um pitch and leaves the first TAP
       38.4 um in; LU.a (20 um) fails.
     - high
     - ``-distance`` is D/2 and ``-endcap_master TAP`` puts a TAP at both row ends.
     - Partly. The TAP cell exists and signoff's drc passes LU.a and LU.b with each logic cell
       placed between TAPs. The routed DRC of a block is not run yet.
   * - R5
     - Y is cut off when CLK falls at a heavy load.
     - ANT_OR2_X1, ss, 60 fF, 10 ps edges: the fall takes 461 ps and Y floats at 0.50 V after CLK
       falls, while the Liberty arc says 461 ps.
     - high
     - max_capacitance per corner from settling in half of the 1 ns period, CLK min_pulse_width
       from the same run, two cycles before every measurement.
     - ``tests/test_char.py`` (loads 1 % under and 2 % past max_capacitance). The settling is
       now judged on the 1 ns clock itself (H2, below).
   * - R6
     - The loop can step below the least width.
     - N3 seed 0.168 um; one step of 0.75 gives 0.13 um, which the model clamps and LVS accepts,
       so DRC fails it later.
     - medium
     - The PCell refuses a width under Act_a with an error naming the device; the loop never
       proposes one.
     - The PCell part: ``tests/test_layout.py`` draws N3 at 0.15 um and refuses 0.149 um, both
       through the PCell and through ``usher cell --w``. The loop part comes with the loop.
   * - R7
     - Clock feedthrough fails a two-sided band.
     - dyn reaches 1.383 V (115 %) at tt and 10 ps edges in a stop after a pass.
     - medium
     - dyn is judged one-sided (not under 0.9 VDD while high); a step with no working candidate
       ends the search as a listed miss.
     - ``tests/test_judge.py`` (dyn at 115 % accepted, under 90 % refused).
   * - R8
     - Hold time is proved only where leakage is least.
     - ANT_OR9_X1 in a 47 ns stop phase: dyn falls 3.8 mV at ss 125 C but 176 mV at ff 1.32 V
       125 C.
     - medium
     - The hold run is made at ff, 1.32 V, 125 C from the first release, and the datasheet
       states the lowest clock frequency from it.
     - ``usher hold`` and its records in ``runs/hold``; ff stays on ``signoff/pending``.
   * - R9
     - Characterisation overruns CI on 2 cores.
     - 54 data pins, two constraints, 25 points, ten bisection steps and two corners make
       54,000 transients, about 112 CPU-minutes.
     - high
     - 3 by 3 constraint grids, bisection bracketed around the measured delay, the slowest state
       found once per cell, stored results so that the Liberty writer does not simulate.
     - CI prints each stage's time, and ``usher lib`` prints its transients by kind and fails
       over 15,000. The count and CPU time are over the plan's budget (``plan:review:C7_budget``).
   * - R10
     - Sixty evaluations cannot size the wide ORs.
     - From the seed, OR2 ends at 5.5 % and OR4 at 6.0 %, but OR9 at 13.6 %, reaching 3.1 % only
       at evaluation 81.
     - medium
     - Stop at a factor under 1.1 or after 160 evaluations; a wider OR starts from the sized
       OR one input narrower.
     - The loop's records in ``runs/size``; the wide ORs are not built yet.
   * - R11
     - The template grid cannot hold contacted gates or pins beside the rails.
     - Gates one 0.48 um site apart leave a contact 0.095 um from each gate (Cnt.f needs 0.11 um);
       a pin on the 0.42 um track ends 0.16 um from the rail (M1.b 0.18 um, M1.e 0.22 um).
     - high
     - Gates at the contacted pitch (0.51 um) off the site grid, pins on the five inner tracks.
     - signoff's drc and abutment pass for all five cells in CI's ``signoff run``. The AntGate
       also draws series devices at the contacted pitch, so that both input contacts fit; the
       0.31 um uncontacted pitch is not used yet.

Second review
-------------

A second reading of the plan raised five cases, S1 to S5. Each was run in the shortest ngspice deck
that shows it, on netlists that ``signoff extract`` wrote from the seed layouts, with one thread and
two clock cycles before any measurement. The decks are in ``benches/review``, and every figure below
is from ``make review`` on the layouts of the commit that last changed this section. All five held.
None of the parts that would carry the fix is built yet, so each rule
below belongs to that part and the case stands in ``signoff/pending`` until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 8 30 25

   * - id
     - finding
     - measured
     - severity
     - rule for the part
     - covered by
   * - S1
     - A rising input is captured while CLK is still high, so the hold time that matters is taken
       against the closing (falling) edge, which Liberty's hold_rising never sees.
     - ANT_BUF_X1, tt, 100 ps edges, 5 fF: A rising 125 ps before CLK's falling 50 % point or
       earlier leaves Y at a wrong 1 (1.17 V and up), held while Y floats. At 100 ps before, Y
       floats at 0.53 V; from 75 ps before on, Y stays under 0.02 V.
     - high
     - Characterisation gives every ANT data pin a hold_falling constraint for rising data,
       taken against CLK's falling edge, beside hold_rising for falling data. The block's STA
       checks it for both clock phases, so that two ANT cells on one clock cannot race.
     - The Liberty's hold_falling and setup_falling tables, which signoff's arcs check runs at
       one grid point; the STA part comes with the block.
   * - S2
     - CO leaves half a cycle before the sum. C_n is a phase-3 output and is not retimed, so it
       changes at the CLK edge that opens phase 5 while S of the same addition is still held.
     - No adder exists to simulate. As a stand-in, ANT_BUF_X1's Y starts to fall 36 ps (5 fF) and
       23 ps (1 fF) after CLK's 50 % point when it passes twice in a row, which is all the hold
       margin that a reader of CO at the end of phase 4 has.
     - high
     - C_n passes through an ANT_BUF on CLKB in phase 4, so that CO and S leave together. The
       adder bench reads S and CO together during the following CLK-high phase, with another
       addition behind them.
     - Not covered yet; it comes with the adder block.
   * - S3
     - The wide ORs that the adder needs have no spread or droop row.
     - The locked limits hold rows for BUF, OR2, AND2, OR3, OR4, XOR2 and AO21 (spread and droop)
       and INV_X1 and CLKBUF_X4 (spread), none for ANT_OR5_X1 to ANT_OR9_X1.
     - high
     - Each of ANT_OR5_X1 to ANT_OR9_X1 comes with spread and droop rows (max 10, tt and ss) in
       ``signoff/usher.toml``; the locked file stays as it is.
     - Not covered yet; the rows come with the cells.
   * - S4
     - Nothing bounds the CLK low time, so an incomplete precharge passes timing.
     - ANT_OR2_X1, 30 ps edges, 5 fF, a stop after a pass, low phases of 50 to 500 ps: Y goes to
       a wrong 1 at 50 ps (tt) and 70 ps (ss), and is right from 60 ps (tt) and 100 ps (ss). dyn
       stays at or above 0.9 VDD through the stop only from 100 ps (tt) and 150 ps (ss).
     - medium
     - Characterisation writes min_pulse_width_low for CLK at each corner, as C5 below defines
       it, and the sizing loop judges its candidates at a fixed low time (C4).
     - CLK's min_pulse_width_low in the Liberty; signoff does not simulate it, and
       ``tests/test_char.py`` checks one figure by direct runs. ``case4_precharge_low.sp`` and
       ``case4_precharge_low_ss.sp`` show the
       case.
   * - S5
     - Droop, dip and hold time are measured at 5 fF, while Liberty's grid and the adder's
       retiming chains load Y with about 1 fF.
     - ANT_BUF_X1 at the seed sizing. At tt and 100 ps edges, the dip of Y in a pass after a pass
       is 33 % at 5 fF but 74 % at 1 fF (Y at 0.31 V, under VDD/2). At ff, 1.32 V and 125 C, Y
       floating low rises 85 mV (6.4 %) in 50 ns at 5 fF and 230 mV (17.4 %) at 1 fF.
     - high
     - The edge bench, the sizing loop's function judge and the ff hold run take 1 fF as well as
       5 fF and report the worse figure to the rows, the loop and the datasheet. The seed sizing
       fails the dip rule at 1 fF, so the loop has to size for it.
     - Not covered yet; ``case5_light_load.sp`` and ``case5_light_load_ff.sp`` show the case,
       and the failure at the seed sizing is a row of ``signoff/pending``.

Layout findings
---------------

Drawing the first cells turned up rules that the plan does not name:

- The kit's pSD.i asks 0.30 um of pSD around each PFET gate. pSD therefore runs to the top
  edge and merges with the flipped row above, and the TAP keeps its NWell tie 0.105 um inside its
  edges so that it stays clear of that pSD (pSD.d1).
- A TAP one site wide leaves too little pSD for pSD.b between two TAPs and for pSD.d beside a
  logic cell, so the TAP is two sites wide, with its substrate tie's pSD 0.155 um inside the edges.
- The kit models sg13_lv_nmos and sg13_lv_pmos as subcircuits, so the netlister writes each
  transistor as an X line; ngspice then simulates the schematic as it is, and LVS reads it too.
- A trial place and route in OpenROAD, outside the project, of 20 cells and of every abutted pair
  found access to every pin and ended with no routing violation, but each input pin then had a
  single on-track access point. Outputs are now strips over a Metal2 track and input pads reach
  over a second track where there is room. That trial used the router's own checks only; the
  kit's DRC of a routed block comes with the block.

Review of the plan changes
--------------------------

The changes listed in "Changes to the plan" went to one reviewer who had only the requirements and
the changed plan. The reviewer simulated nothing; the failing cases below are the reviewer's
estimates. The fixes adopted are now part of "Changes to the plan", each for the part that will
carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 8 35 25

   * - id
     - finding
     - failing case (estimate)
     - severity
     - disposition
     - covered by
   * - C1
     - Judging candidates at 1 fF may end the sizing of every ANT cell at its first step, because
       one step on one width cannot clear the dip and the finger limits cap the cure.
     - At the seed, Y dips 0.41 V with about 7 fF on it at 5 fF; with about 3 fF at 1 fF the drop
       tends to 0.96 V, against 0.6 V allowed.
     - high
     - Adopted. The loop opens with a feasibility phase that raises the worst function margin
       until a candidate works, clips a step at a width bound instead of dropping it, and runs
       the seeds at 1 fF before any search.
     - Not covered yet; a loop test with a seed two steps from working comes with the loop.
   * - C2
     - Inputs rising while CLK is low share dyn's charge with the discharged foot and can lift a
       held 0 on Y through P2; neither hold_falling nor the droop figure sees it.
     - ANT_OR9_X1 after a stop, all inputs rising just after CLK falls: dyn may drop 0.3 to
       0.4 V, enough to turn P2 on and lift Y on 3 fF.
     - high
     - Adopted. The edge bench gets a state in which every input rises together, from 0 to
       100 ps after CLK falls, at 1 fF, judged by the droop row and the loop; hold_falling is
       defined by Y staying within 10 % of its rail through the float.
     - Not covered yet; comes with the edge bench.
   * - C3
     - STA checks hold_falling only where launch and closing edges coincide, and nothing shows
       that it catches a race.
     - Two ANT cells in series on one clock: single-cycle hold pairs the second cell with the
       CLK fall half a period early and reports about 500 ps of slack.
     - high
     - Adopted. The generator feeds every ANT data pin, through static cells only, from an ANT
       cell of the other clock or from a primary input of its phase, and refuses any other
       netlist.
     - Not covered yet; a netlist with two CLK cells in series (refused) and an SDC that delays
       CLKB by 100 ps (negative hold slack) come with the block.
   * - C4
     - Judging each candidate at its own shortest low time lets the loop trade low time for
       energy until the 1 ns period fails.
     - Narrowing P1 passes at each step while the stated low time creeps towards 500 ps.
     - medium
     - Adopted. The loop judges every candidate at a fixed low-time target of 400 ps, and the
       characterised min_pulse_width_low must stay within it.
     - The loop judges at 400 ps. The characterised figure is over it for ANT_OR2_X1 and, at
       ss, ANT_BUF_X1 (``plan:review:C4_low_target``).
   * - C5
     - min_pulse_width_low defined as dyn back at 0.9 VDD is a state that the function judge
       rejects, and the slowest clock edge need not be the worst.
     - At exactly 0.9 VDD, coupling from Y's fall takes dyn under the line in the next stop.
     - medium
     - Adopted. It is the shortest low time, 50 % to 50 %, after which a stop meets the whole
       function judge at 1 fF and 5 fF, taken as the worst over the five clock slews.
     - ``tests/test_char.py`` (the bisection against direct runs at the figure and 30 %
       short of it).
   * - C6
     - No sign-off row reads dip_pct, so a deep dip at 1 fF can pass sign-off.
     - ANT_OR9_X1 with one input high discharges twice the BUF's dyn capacitance through one
       device, and its dip roughly doubles.
     - medium
     - Adopted. Every ANT cell gets a dip row (max 50, the worse of 1 fF and 5 fF, tt and ss)
       in ``signoff/usher.toml`` when the edge bench exists.
     - Not covered yet; a planted case that doubles N4 and N2 comes with the rows.
   * - C7
     - The new constraints and loads add transients without a new count, against a budget that
       is already tight.
     - hold_falling on a 3 by 3 grid with about ten bisection runs adds about 9,700 transients
       for the whole library.
     - medium
     - Adopted. hold_falling is taken at the three clock slews and one data slew with one full
       grid point checked, wide ORs are characterised at both ends and the middle of their walk
       with a check that the other pins agree, and the characterisation prints its count for
       each kind of constraint and fails over the stated count. H1 of the review of the
       characterisation changes then put hold_falling on the full 3 by 3 grid.
     - ``usher lib`` prints its transients by kind and fails over 15,000
       (``tests/test_char.py`` at the limit and one past it). The figures are over the plan's
       budget (``plan:review:C7_budget``).
   * - C8
     - The TAP's substrate pSD corner may come within pSD.b of a logic cell's pSD.
     - A gap of 0.21 um under the well line would give 0.26 um corner to corner.
     - low
     - Already handled. The TAP's substrate pSD ends about 1 um under the well line, and
       signoff's abutment check, which meets every cell with a TAP beside it in every flip,
       passes.
     - signoff abutment in CI's ``signoff run``.

Review of the fingered floor plan
---------------------------------

The fingered floor plan and the split of devices into fingers and stacks went to one fresh
reviewer who had only the issue that asked for fingers, the plan's sections on the cells, row
template and layout, and the new text of "Changes to the plan". The reviewer did not read the
code. F3 was checked with the kit's DRC on a two-device scratch layout and F5 with ngspice on a
scratch schematic of ANT_AND2_X1 with the reviewer's own diffusion estimates; the other cases are
worked by hand from the plan. Where the code already did what a finding asks, the plan text did
not say so, and the rule is now stated in "Changes to the plan".

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 8 30 30

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The plan does not say what happens when neighbouring finger groups end on different nets.
     - N4 in two or four fingers ends on Y, and N2 in an even count ends on fb, so neither can
       share its last column with the next group.
     - high
     - Already drawn so; now stated. Groups share a column only where their end nets agree and
       are split by a diffusion break otherwise, and P3 and N2 start on the net that makes them
       end on VDD and VSS.
     - The variants with N4 in two, three and four fingers and N2 in two and four fingers pass
       signoff's drc, lvs and lef in CI.
   * - F2
     - The joins of Y and fb between the strips could cross if the P strip grows longer than the
       N strip.
     - ANT_BUF_X1 with P3 at 4.64 um, read as if the strips were aligned on the dyn contact.
     - high
     - Already drawn so; now stated. The N strip starts under P2's first Y column and P3 follows
       P2, so fb joins right of Y however long the P strip is.
     - The variants with P3 at its bound, and with P2 and P3 at their bound over N4 and N2 at
       the seed, in CI.
   * - F3
     - A contact column beside a finger under 0.30 um breaks Gat.d at the 0.51 um pitch.
     - Every device at Act_a; NB of ANT_AND2_X1 in four fingers of 0.15 um.
     - medium
     - Already drawn so; now stated. A column whose active reaches past the device stands
       0.285 um from the gate. A random probe also found the case of a column stretched past a
       taller neighbour to a shorter one, which is now handled by the same rule.
     - The Act_a variants, the four-stack chain with NB fingers at 0.15 um, and the two probe
       cases kept as variants, in CI.
   * - F4
     - The schematic writes a fingered device as one wide finger, so ngspice takes the wrong
       diffusion before layout.
     - N1 at 3.96 um: the model takes 1.35 um² a side for one finger, against about 0.75 um²
       drawn on the foot side.
     - medium
     - Adopted. The netlister writes ``ng`` with the finger count, and the kit's model then
       computes the diffusion of each finger. Stack rows keep ``ng=1``.
     - ``tests/test_fingers.py`` checks the written row; signoff's lvs passes with ``ng`` on
       every variant.
   * - F5
     - Charge sharing from the inner nodes of a wide series chain can pull dyn under 0.9 VDD.
     - ANT_AND2_X1 with NA and NB at 3.0 um (four stacks) and a lean dyn load, ss, A rising
       0.5 ns into evaluation with B low: dyn at 87.0 % of VDD (100 ps edges) in the reviewer's
       schematic, 94.2 % with two stacks, 100.2 % with one.
     - medium
     - Adopted as a rule for the sizing loop and the edge bench: a charge-sharing state for
       every series chain at ss. Drawing equal chains at the 0.31 um uncontacted pitch, which
       shortens the inner node, is left for later.
     - Not covered yet; comes with the sizing loop (``plan:review:F5_charge_sharing``).
   * - F6
     - The Inverter plan covers one stage, not CLKBUF_X4's two.
     - The kit's sg13g2_buf_4 takes N 0.74 and P 1.68 um in the first stage and N 2.96 and
       P 4.48 um in the second, near the P bound of 4.64 um.
     - medium
     - Adopted as a rule for CLKBUF_X4: a stage plan and variants at those widths and at the
       bound.
     - Not covered yet; comes with CLKBUF_X4 (``plan:cell:CLKBUF_X4``).
   * - F7
     - The rounding of a finger width to the grid is not stated, and two roundings would split
       LVS.
     - N2 at 0.705 um gives 2 × 0.350 or 2 × 0.355 um depending on how halves round.
     - low
     - Adopted. One function gives the split to the PCell and the netlister, and each finger
       rounds down, so the drawn width never exceeds the request.
     - ``tests/test_fingers.py`` (N4 at 0.885 um draws and netlists 2 × 0.440 um).

A random probe of 136 cells (OR2, AND2, BUF, OR4, AO21, XOR2 and inverters at widths drawn with
a fixed seed, outside the repository) through signoff's drc, lvs and lef found five failing
cells with three causes: the stretched column of F3, a notch between P3's last gate and the dyn
poly contact, and an inverter whose A pin found no Metal2 track at the first offset. All are
fixed, and their widths are kept as variants (names ending in STRETCHED, DYN_NOTCH, SHORT_P and
WIDE_P, the last for the inverter's strips, which now line up on their first Y columns). Signoff's abutment check on the variants, which is not part of their gate,
found a pSD.a neck where two cells' pSD overhangs meet corner to corner across a row edge beside
a TAP. The library cells have it too. It is listed as ``plan:template:psd_corner``.

Review of the benches and the sizing loop
-----------------------------------------

The edge and energy benches and the sizing loop, as "Changes to the plan" describes them under
Benches and Sizing loop, went to one fresh reviewer who had only the issue that asked for them,
the plan's sections on the ANT block, benches and sizing loop, and that text. The reviewer did not
read the code. The figures below are from the reviewer's scratch ngspice decks on the seed
schematics, which have no parasitics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 8 35 25

   * - id
     - finding
     - failing case
     - severity
     - disposition
     - covered by
   * - G1
     - The text called dip_pct the least Y, a level, while the row (max 50) and the judge treat
       it as a depth.
     - ANT_BUF_X1, tt, 10 ps edges: least Y 0.777 V at 5 fF (a 35 % dip) and 0.294 V at 1 fF.
     - high
     - Text corrected. The code already took the depth, (VDD - least Y) / VDD.
     - ``tests/test_judge.py`` (34 % accepted, 55 % refused).
   * - G2
     - Feasibility uses up the factor schedule and much of the 160 evaluations before the
       objectives are searched.
     - ANT_BUF_X1 at 1 fF dips 81 % (tt); the best single step, P2 doubled, still dips 64 %, so
       feasibility takes two steps or more, and a step costs 16 to 18 candidates.
     - high
     - Adopted. The factor starts again at 2 at the first working candidate. A search that ends
       on its 160 evaluations with no working candidate is a miss too, and the stop reason is in
       the run record. Ranking failing candidates by a sum of shortfalls is not adopted.
     - ``tests/test_size.py``; the run records in ``runs/size``.
   * - G3
     - Energy from VDD alone leaves out the clock, and a stop and a pass in turn miss the
       costlier pass after a pass.
     - ANT_BUF_X1, tt, 5 fF: 12.64 fJ from VDD against about 6.7 fJ for a driver of CLK.
       Doubling P1, N1 and N4 raises the VDD figure by 21 % and the total by 46 %.
     - medium
     - Adopted. The figure adds, for CLK and each input, the charge its source delivers times
       VDD, and the states go stop, stop, pass, pass.
     - ``tests/test_bench_check.py``: the load slope against C V^2 / 4 and a 10 fF stand-in
       cell against C V^2.
   * - G4
     - A rising input just before CLK falls leaves Y floating mid-rail, and the bench's C2 points
       (0 and 100 ps after the fall) do not reach that window.
     - ANT_BUF_X1, tt, 10 ps edges, 5 fF: A's 50 % point 50 ps before CLK's fall leaves Y at
       42 % of VDD; the window runs from about -75 to -35 ps (ss, 100 ps: -145 to -95 ps).
     - medium
     - Adopted for characterisation: a rising input must meet setup and hold around CLK's
       falling edge, as for a latch, beside hold_falling (S1).
     - The Liberty's setup_falling tables, and signoff's arcs check at one grid point.
   * - G5
     - The droop windows were loosely worded, and a two-sided droop would refuse good cells.
     - A stop after a pass (ss, 10 ps): dyn falls to 88 % of VDD during CLK's falling edge, while
       P1 already conducts. Y floats at 118 % and -18 % of VDD at 1 fF.
     - low
     - Already drawn so; the text now gives the windows and the one-sided sag.
     - ``tests/test_judge.py`` (dyn at 115 % accepted).
   * - G6
     - Energy is compared exactly, so area never decides, and the worse corner is always tt.
     - A 10 nm change in P2 moves energy by 0.15 %; tt gives 12.64 fJ and ss 10.20 fJ.
     - low
     - Stated, not changed: the issue gives the order and a tie band for the spread only.
     - Not covered by a test.
   * - G7
     - The energy deck and the plain reference deck had no stated tolerances.
     - With ngspice's defaults and a 100 ps step, the dip reads 5 % for 28 %, and the energy
       3.4 % low.
     - low
     - Adopted. The energy deck uses the edge decks' settings, as the text now says. The plain
       deck of the test takes a 0.2 ps step.
     - ``tests/test_bench_check.py`` (delays within 2 ps of the plain deck).

Review of the characterisation changes
--------------------------------------

The characterisation changes in "Changes to the plan" went, as first proposed, to one reviewer
who had only the issue, the plan's sections on the ANT block and characterisation, and the
proposal. The reviewer read no code. Its figures come from its own ANT_BUF deck with the kit's
PSP models and guessed widths, so they show direction and size rather than our cells' values,
and the OpenSTA cases from a toy Liberty in OpenSTA 3.1.0. The proposal then had clock slews
capped at 300 ps, hold_falling at one data slew, every constraint at 1 fF, setup_rising without
the dyn rule, leakage from the DC point with a held Y, and clock energy only where Y switched.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 8 35 25

   * - id
     - finding
     - failing case
     - severity
     - disposition
     - covered by
   * - H1
     - hold_falling at one data slew lets STA apply the 100 ps figure to a slow rising input,
       whose N-block turns on well before its 50 % point.
     - ANT_BUF, tt, 300 ps CLK fall: -41 ps at a 100 ps rise and +45 ps at a 1000 ps rise. A
       1000 ps rise at CLK's falling 50 % point has 41 ps of slack in STA and leaves Y floating
       at 56 % of VDD.
     - high
     - Adopted. hold_falling has the 3 by 3 grid of the other constraints.
     - The Liberty's hold_falling tables; signoff's arcs check at one grid point.
   * - H2
     - max_capacitance and min_pulse_width high came from a clock that rises and stays high. A
       1 GHz clock with 300 ps edges starts to fall 250 ps after its rising 50 % point.
     - ANT_BUF, ss, 8 fF: Y within 10 % of 0 at 491 ps with CLK held high, but at 0.34 V when
       the 1 GHz clock falls through 50 %, and it floats there.
     - high
     - Adopted. Both come from the 1 GHz clock itself, judged at CLK's falling 50 % point and
       through the float after.
     - ``tests/test_char.py`` (loads just under and past max_capacitance, on INV_X1).
   * - H3
     - Both setups grow with the load, and Liberty's constraint tables have no load index.
     - ANT_BUF, ss, CLK 10 ps, data 100 ps: setup_falling 89 ps at 1 fF and 135 ps at 5 fF.
     - high
     - Adopted, for holds too. The reviewer found 1 fF the worse load for both holds, but the
       first run of the proposed check found ANT_BUF_X1's hold_rising 132.2 ps at 9.43 fF
       against 125.0 ps at 1 fF (tt, data and CLK 100 ps). Every point now runs at both loads
       and the worse is kept.
     - The result files' ``by_load_ps`` entries.
   * - H4
     - setup_rising without the dyn rule lets dyn sit part way down while P2 conducts.
     - ANT_BUF, ss, 1 fF: data falling 40 ps after CLK rises passes with Y at 0.089 V and dyn at
       59 % of VDD; at ff and 125 C Y flips to VDD 18 ns into the high phase.
     - high
     - Adopted. setup_rising keeps dyn at or above 0.9 VDD through evaluation.
     - Items of signoff's arcs check that find the table too large are listed in
       ``signoff/pending`` with this reason.
   * - H5
     - A DC point cannot hold a stopped cell with CLK high, and holding Y there counts a crowbar
       current as leakage.
     - ANT_BUF, tt, CLK high, A low: the point lands with dyn at 0 V and Y at VDD; held at 0 V,
       Y draws 271 uA from VDD.
     - medium
     - Partly adopted. The DC point stays where it keeps the state, because a clock stopped
       high ends there and signoff judges leakage so too. A state with CLK high whose point
       loses Y is read instead from a transient, averaged over the last quarter of a 10 ns high
       phase at a 1 ps step (ANT_OR2_X1 at tt, ``CLK & !A & !B``: 907 pW). With CLK low, dyn is
       precharged, so a held Y meets no driver.
     - signoff's arcs check (three leakage states against its own DC points);
       ``tests/test_char.py`` (a DC point against a transient, in a pass).
   * - H6
     - Clock energy was attached only to arcs where Y switches, and most of it goes into
       discharging and precharging dyn on every pass.
     - ANT_BUF, tt, 1 fF, 1 GHz: a pass after a pass draws 4.9 fJ and 12.1 fJ with no arc.
     - medium
     - Adopted. CLK gets internal power under ``when`` conditions for a pass after a pass and a
       stop after a stop, and the windows of a cycle cover it once.
     - ``tests/test_char.py`` (energy against a plain deck); signoff's arcs check (each pin's
       rise plus fall energy).
   * - H7
     - OpenSTA times rising data as a latch that may borrow into the high phase, and
       ``set_max_time_borrow 0`` moves the falling-data check to the closing edge.
     - Two ANT_BUF on complementary 1 GHz clocks: with the borrow limit at 0, every falling path
       from phase 1 to phase 2 fails (slack -0.08 ns).
     - medium
     - Adopted as a rule for the block: ANT clocks take no borrow limit. The reviewer could not
       reproduce warning 1113 in OpenSTA 3.1.0; signoff's OpenSTA gave it on the draft.
     - Not covered yet; a two-phase STA case comes with the block (``signoff/pending``).
   * - H8
     - setup_falling was worded as the earliest passing rise, which has no finite answer, and a
       setup 30 % short moves a negative figure to the passing side.
     - ANT_BUF, tt, 1 fF: setup_rising near -27 ps without the dyn rule.
     - low
     - Adopted. The text names the latest passing rise, and the search finds the boundary from
       either side. The test probes 30 % short of a positive setup_falling.
     - ``tests/test_char.py`` (setup by bisection against direct runs).

The reviewer accepted the Liberty groups on condition (H7) and the batched runs with two
additions, both now in: a run that still fails after its retry stops the characterisation and
names the cell, and the bisection never counts it as a pass or a fail.

Review of the floor plan for the light load
-------------------------------------------

The new AntGate floor plan (N1 and N3 beside N2, CLK through a riser before the N-block, N3's
contact under the channel bars, Y on P2's outer columns), the Nelder-Mead search and the guard
band went to one fresh reviewer who had only the requirement, the plan and the new text of
"Changes to the plan". The reviewer did not read the code. J1 was checked with the kit's DRC
deck on small scratch layouts of the reviewer's own, J2 with a Nelder-Mead of the reviewer's
own on 300 synthetic four-width bowls, and J4 and J9 with a pre-layout ANT_BUF_X1 in ngspice
with lumped capacitors (dip 42.6 % of VDD at its baseline). The other cases are worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 8 30 30

   * - id
     - finding
     - failing case
     - severity
     - disposition
     - covered by
   * - J1
     - N3's fb contact at 1.12 um breaks Cnt.e and Gat.d against N1's shared column and N3's dyn
       column.
     - The reviewer's layout with the contact flush with the gate's left edge, N3's gate
       0.345 um from the shared column and N1 at 0.84 um: Cnt.e 0.13 um and Gat.d 0.06 um.
     - high
     - Already drawn otherwise. The drawn contact ends flush with the gate's right edge, away
       from the dyn column, the 0.345 um lead covers N1's diffusion reaching Act_c past its
       gate, and N3's fingers meet on a bar at 1.22 to 1.35 um, 0.21 um over the dyn columns'
       active. The case of a lead taken from the column centre alone failed the kit's DRC while
       the plan was drawn and set the lead.
     - signoff's drc on the library and on the variants, with four new ones: N1 at its room on
       a shared column, N1 in three fingers, N3 in two and in three fingers.
   * - J2
     - Clipping every point to the width bounds lets Nelder-Mead stop on a bound.
     - 300 bowls with the optimum inside: clipped and kept, 182 starts end more than 10 % off
       (157 on a bound); rejected without a simulation, 12.
     - high
     - Adopted. A point past a bound is not drawn and ranks below every evaluated candidate by
       its distance outside. A simplex that shrinks or stalls before the limit starts again from
       its best candidate, as the reviewer also proposed.
     - ``tests/test_simplex.py``: INV_X1 from P at its bound reaches an optimum 30 % inside it
       within 5 %.
   * - J3
     - The judge does not hold max_capacitance to the loads each cell drives in the adder.
     - ANT_AND2_X1 at ss had max_capacitance 2.49 fF, under its own A pin (3.06 fF).
     - high
     - Not adopted in the loop. The judge's 5 fF end-of-evaluation check holds some drive, and
       the adder's loads are not known before the block exists. max_capacitance at ss is set
       beside the pins each cell drives in the plan's adder in the README, and the row
       ``plan:case:X1_drive`` stays open.
     - The Liberty's max_capacitance; the block's own check when it exists.
   * - J4
     - The guard band is not well defined: reference, direction and sizing dependence.
     - Pre-layout dip 42.57 % at 0.1 ps, 41.99 % at 5 ps; the error is one-sided.
     - medium
     - Adopted. The guard is the bench's worst one-sided error on the committed cells against a
       converged run (1 ps and reltol 1e-5, held to 0.5 ps and 1e-6), per section, taken off the
       limit, and stated in "Changes to the plan". The bench read ANT_OR2_X1's dip 2.8 % shallow
       at 1000 ps and ran no single-input pass in the slow wave, so a 51.2 % dip passed its row;
       CLK's ramps are now cut into 20 ps pieces.
     - ``tests/test_judge.py`` (each section's guard, just inside and just past);
       ``runs/bench/edge_convergence.txt``, whose guards ``tests/test_edge_convergence.py``
       holds the source to; ``dip_converged.ANT_OR2_X1`` in ``signoff/usher.toml``.
   * - J5
     - The CLK contact's place is not stated, and the N-block's dyn riser may crowd it.
     - By hand: a contact on the riser above 1.15 um is 0.125 um from the dyn column's Metal1.
     - medium
     - Already drawn otherwise. The CLK contact stays on the channel CLK bar at 0.61 um right of
       the last dyn gate, and the N-block moves right by up to three half sites when the CLK
       pin finds no Metal2 track.
     - signoff's drc; VAR_BUF_LONG_P needs the shift.
   * - J6
     - A cache shared by parallel starts makes counts depend on timing.
     - By hand.
     - medium
     - Already so. Each start has its own cache, and the limit is per start.
     - ``tests/test_simplex.py`` (one and two workers give the same records).
   * - J7
     - N2 starts at 0.58 um for the CLK bar, so the shared fb column is taller than N2.
     - By hand: the column grows from 0.28 to about 0.53 um at N2 = N4 = 0.28 um, about 0.1 fF
       more on fb.
     - medium
     - Not adopted now. Top-aligning N4 and N2 needs N4's Y column off the outer line. Listed
       as the next lever on fb.
     - ``usher nodes`` gives the junction part of fb.
   * - J8
     - fb still crosses dyn and CLK.
     - Over N2's dyn gates, N1's CLK gates and the channel dyn bar, about 0.02 um2 each.
     - low
     - Stated in "Changes to the plan", with fb's coupling to dyn and CLK measured there.
     - The extracted netlists.
   * - J9
     - The Y column choice changes the width and Y's capacitance in steps with P2's count.
     - Pre-layout: 0.3 fF more on Y takes the dip from 42.6 to 39.1 %, 0.86 fF less on fb to
       39.8 %.
     - low
     - Stated. The area objective sees the width.
     - The loop's records.
   * - J10
     - The load at which spread is ranked is not stated.
     - By hand.
     - low
     - Stated: 5 fF, the load of the signoff rows.
     - ``tests/test_size.py``.
   * - J11
     - The text given for review was cut off in two places.
     - By hand.
     - low
     - The excerpt, not the document, was cut.
     - None needed.
   * - J12
     - The CLK poly path is longer.
     - About 28 squares of poly to N4, RC well under 1 ps; 0.05 to 0.1 fF more on CLK.
     - low
     - Stated. CLK's pin capacitance before and after is in the README.
     - The Liberty.
   * - J13
     - After the review, ranking by the worst edge let the dip's hand step lift ANT_OR2_X1's
       100 ps spread from 4.9 to 14.0 %.
     - tt, 5 fF: rise 90.9, fall 104.6 ps.
     - medium
     - Adopted: five widths resized.
     - ``spread_fast.ANT_OR2_X1``

Review of the first routed block
--------------------------------

The block's part of "Changes to the plan" (cla1, the clock inverter, TAP fill and the odd-site
shift, the default Via2, one SPEF, the STA's period) went to one fresh reviewer with the
requirement and that text. The reviewer read ``flow/block.tcl``, ``flow/sta.tcl``, the kit's
files, the Liberty and the cla1 outputs of an earlier run, and OpenSTA's latch code, but ran no
flow. K6's Metal4 case and K5's couplings are read from that run's DEF and SPEF.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 8 30 30

   * - id
     - finding
     - failing case
     - severity
     - disposition
     - covered by
   * - K1
     - Slew and capacitance violations do not fail the period, so the ss figures use the
       Liberty tables past their last load.
     - cla1 at ss: clkb_inv/Y 18.1 fF against 11.9 fF, p4_buf_CO/Y 7.2 fF against 3.87 fF,
       p1_buf_C0/Y 5.0 fF against 3.87 fF.
     - high
     - Adopted in part. Each report's second line counts the violations and the row
       ``plan:block:electrical`` holds them. They are not a gate of the period, because the X1
       cells cannot drive the adder's loads at ss until stronger cells exist
       (``plan:case:X1_drive``), and CLKB gets its own buffer with CLKBUF_X4.
     - ``runs/block``; ``signoff/pending``
   * - K2
     - The overlap hold check uses an ideal CLK port, no uncertainty and no fast corner.
     - Overlap hold margin 43 ps at tt and 97 ps at ss, at p4_buf_CO/A.
     - high
     - Not adopted yet. The CLK driver and tree come with CLKBUF_X4, and the fast corner with
       ``plan:corner:ff``. No uncertainty figure is given by the specification.
     - ``plan:block:clock_trees``, ``plan:corner:ff``
   * - K3
     - The output constraint has no hold side, so the next block's CLK stage is not checked
       against a change of S or CO at CLKB's rise.
     - ``set_output_delay 0`` against CLK's rise gives a hold check half a cycle before launch.
     - medium
     - Adopted. Outputs have a minimum delay of 0 against CLK's fall, where the reader closes.
       The maximum stays at CLK's rise, so the reader's wire and inverter have no budget.
     - ``flow/sta.tcl``
   * - K4
     - Inputs arrive at one fixed time and slew that need not match what the outputs allow.
     - Inputs at 0.1 ns after CLK's fall for both minimum and maximum.
     - medium
     - Not adopted. cla1's inputs are its own primary inputs, and the block-to-block budget
       comes with the hierarchical adder.
     - ``plan:block:cla64``
   * - K5
     - Floating ANT outputs are not checked for coupled noise.
     - cla1's SPEF: C0 to CLKB 0.27 fF of about 5 fF, roughly 60 mV at CLKB's rise.
     - medium
     - Not adopted yet. The row ``plan:block:noise`` holds it, and the longest period is the
       hold time of the cells' own run (``runs/hold``), which the STA does not set.
     - ``plan:block:noise``
   * - K6
     - The double-cut Via2 leaves the same island one layer up, Via4 on Via3 over Metal4.
     - Metal4 island of about 0.06 um2 against 0.144 um2 if signals use Metal5.
     - medium
     - Adopted. Signals route on Metal2 to Metal4. The double cut's tall Metal3 pad crowds the
       horizontal tracks, which cla8 will show.
     - signoff's routed DRC
   * - K7
     - Antennas are checked nowhere, and the cell LEFs carry no antenna areas.
     - Metal2 cumulative ratio 200 without a diode.
     - medium
     - Not adopted yet. Row ``plan:block:antenna``.
     - ``plan:block:antenna``
   * - K8
     - One nominal SPEF serves both corners.
     - Wire resistance some 35 to 40 % higher at 125 C.
     - low
     - Not adopted. The kit's OpenRCX file has one model. Row ``plan:block:rc_corners``.
     - ``plan:block:rc_corners``
   * - K9
     - The fill argument cites NW.b, while untied NWell is the real reason, and the odd-site shift
       depends on every cell being a whole number of site pairs.
     - A future cell of odd width would leave a one-site gap.
     - low
     - Adopted. The flow stops on a master that is not a whole number of site pairs, and the
       text gives both reasons.
     - ``flow/block.tcl``; signoff's routed DRC and LVS
   * - K10
     - The report hides margins: setup slack is always zero, the edge table has no times and the
       limiting check is not named.
     - cla1's period is set by pulse width.
     - low
     - Adopted in part. The edge table gives each edge's time, and the first line names what fails
       1 ps below the period. Setup slack stays as OpenSTA gives it.
     - ``tests/test_flow.py``

Review of the characterisation budget and setup changes
-------------------------------------------------------

The Characterisation section of "Changes to the plan", as changed for the budget, the setup
definition and the energy tables, went to one reviewer who had only the issue and that section.
The reviewer read no code and ran no simulation, so its figures are estimates or quotes from the
section. It read OpenSTA's power code for R8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 8 35 25

   * - id
     - finding
     - failing case
     - severity
     - disposition
     - covered by
   * - R1
     - hold_rising is judged at the end of evaluation only, with no float, next cycle or dyn
       condition.
     - A fall just after CLK rises into a pass after a stop leaves dyn part way down, and Y may
       leave its band in the float at max_capacitance with a 1 ns data edge.
     - high
     - Not adopted yet. Row ``plan:review:R1_hold_rising_float``.
     - ``plan:review:R1_hold_rising_float``
   * - R2
     - setup_falling bounds no push-out of Y's rise, which the block's STA times by the data-to-Y
       table.
     - ANT_OR2_X1 at ss, 300 ps clock edges, 7.06 fF, data near its setup: Y's rise later than
       the table says.
     - high
     - Not adopted yet. Row ``plan:review:R2_setup_falling_push_out``.
     - ``plan:review:R2_setup_falling_push_out``
   * - R3
     - A listed miss could excuse a table value at which the cell fails.
     - A point that fails at its own value, listed, passes CI with an optimistic constraint.
     - high
     - Adopted. ``usher setups`` fails on every point that fails at its value, listed or not;
       rows stand only for points that work 30 % short.
     - ``tests/test_setups.py``
   * - R4
     - min_pulse_width_low and the droop, dip and hold runs stop at 5 fF, under max_capacitance.
     - A heavier Y in a stop after a pass sends more charge into fb, so the low time may grow
       past 5 fF.
     - medium
     - Not adopted yet. Row ``plan:review:R4_low_time_load``.
     - ``plan:review:R4_low_time_load``
   * - R5
     - The dyn rule stands in for a high-phase length that nothing states.
     - The run that keeps the rule fails only with a 50 ns evaluation, and nothing longer ran.
     - medium
     - Not adopted yet. Row ``plan:review:R5_longest_high``.
     - ``plan:review:R5_longest_high``
   * - R6
     - Only regula falsi is tested against bisection, and the shorter history once by a run.
     - hold_falling moves with its history.
     - medium
     - Adopted in part. A test holds hold_falling with one warm-up cycle and regula falsi to
       the longer history and bisection, and a search from a neighbour's value to one from its
       bounds. A wide OR is not built yet.
     - ``tests/test_char.py``
   * - R7
     - Nothing checks the constraint between the 3 by 3 grid's slews, which OpenSTA interpolates.
     - setup_rising with a 300 ps data edge, between the 100 and 1000 ps points.
     - medium
     - Not adopted yet. Row ``plan:review:R7_between_points``.
     - ``plan:review:R7_between_points``
   * - R8
     - OpenSTA weights CLK's ``when`` groups as if Y were independent of the inputs.
     - ANT_BUF_X1 with A at OpenSTA's default activity: resting clock energy charged at little
       over half its value (estimate).
     - medium
     - Not adopted yet. Row ``plan:review:R8_when_weights``.
     - ``plan:review:R8_when_weights``

Since these changes the result files name the load that set each constraint point
(``set_by_ff``) in place of the ``by_load_ps`` entries of H3, and ``usher setups`` covers H4's
setups where signoff's arcs check no longer compares them.

Review of the reference library
-------------------------------

The searches that start from the committed library, the grid, the rounds at every load and the
shorter arc probes went, as first proposed (seeds confirmed 1 ps past their 0.01 ps Liberty
value, max_capacitance at 1 % past its seed, no grid), to one fresh reviewer. The reviewer had
the proposal and its measured figures; its copy of the requirements did not reach it, so it
judged the proposal against the rules the proposal quotes. It read no code and ran no
simulation. The grid and the search again from a bracket around a seed came from P1, P3 and P5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 8 35 25

   * - id
     - finding
     - failing case
     - severity
     - disposition
     - covered by
   * - P1
     - The rebuilt check compares the committed library with a build seeded from it, so a
       figure edited within the search's resolution confirms itself.
     - A setup_rising figure raised by 0.5 ps by hand still works, and fails 1 ps past it,
       so it is written back.
     - high
     - Adopted in part. Figures lie on a 1 ps grid, and a seed confirms only at its own pair
       of grid points, so under a monotonic margin an edited or stale figure moves. A build from
       the bounds in CI is not adopted for its cost; where a margin jitters, the reference keeps
       the pair it holds. Row ``plan:review:P1_jitter``.
     - ``tests/test_seeds.py`` (a seed 1 ps off and off the grid), ``plan:review:P1_jitter``
   * - P2
     - A search that goes on from a seed that works 1 ps past itself can step over a failing
       pocket and report a figure with a failure on its working side.
     - The 5.7 ps move of ANT_AND2_X1's A setup_rising at tt in the first seeded run.
     - high
     - Adopted in part. A seed that does not confirm is searched again from a bracket around
       it, not from its own points. No search scans the working side for a pocket. Row
       ``plan:review:P2_pockets``.
     - ``tests/test_seeds.py``, ``plan:review:P2_pockets``
   * - P3
     - A figure found by the search is not a fixed point of the seeded check, which runs 1 ps or
       1 % past a rounded value.
     - A bracket from 211.341 to 212.341 ps with its boundary at 211.345 ps gives 212.35 ps,
       and 211.35 ps works, so the next build searches again and moves the point.
     - high
     - Adopted. The search and the seeded check end on the same pair of grid points (1 ps, and
       0.01 fF for max_capacitance).
     - The build from the bounds then seeded twice (README, Liberty and Verilog)
   * - P4
     - The budget holds only for a build whose reference is still right.
     - A new corner, a missing reference or a resized cell pays the search.
     - high
     - Adopted as a statement. The README gives the cost of a build from the bounds beside the
       seeded one. A CPU-time gate in CI is not adopted, because CI limits by count. Row
       ``plan:review:C7_budget``.
     - ``plan:review:C7_budget``
   * - P5
     - Liberty values read back as floats and rounded one way can move by 0.01 each build.
     - "0.21235" ns reads as 212.35000000000002 ps and rounds up to 212.36 ps.
     - medium
     - Adopted. Figures on the grid are whole picoseconds and hundredths of a femtofarad, and the
       reader rounds to the nearest hundredth.
     - ``tests/test_seeds.py``
   * - P6
     - Constraint seeds might be run at a max_capacitance that the Liberty no longer reports.
     - A resized cell whose max_capacitance grows from 7.40 to 7.90 fF.
     - medium
     - Not needed. Each cell and corner is one job, which finds max_capacitance before it runs
       any constraint at the new loads.
     - ``usher/char/cell.py`` (Characteriser.run)
   * - P7
     - Stopping the arc probes earlier could change the time steps and so the figures.
     - A hold point at max_capacitance that moves by 1 ps.
     - medium
     - Not needed. Every deck sets its largest step, and every field of the records of
       ANT_OR2_X1 at tt and ANT_BUF_X1 and ANT_AND2_X1 at ss, constraints and max_capacitance
       included, came out as before with the shorter probes.
     - The comparison of those records
   * - P8
     - A step along a flat slope goes far past the window.
     - A seed and the point 1 ps past it both on the working plateau.
     - medium
     - Adopted. A step along the slope is at most three plain jumps, and every point stays in
       the window.
     - ``tests/test_char.py``, ``tests/test_seeds.py``
   * - P9
     - Seeds might be matched by position, and a broken reference might stop every build.
     - A reference with other slews, or a truncated file.
     - low
     - Already so. Seeds are matched by cell, pin, kind and slew values, a missing figure is
       searched from the bounds, and a truncated file fails naming its line. ``make lib`` reads
       lib and writes build/lib.
     - ``tests/test_seeds.py``
   * - P10
     - The round limit, min_pulse_width_high's rounding and the low-time searches are not
       stated.
     - A point that moves between its loads four times.
     - low
     - Adopted. The point fails naming its cell, kind, pin and slews, the low-time searches take
       the same rounds, and min_pulse_width_high is rounded up.
     - ``tests/test_seeds.py``

Second sources of the characterised figures
-------------------------------------------

signoff's arcs check simulates the delays, transitions, pin capacitances, holds and the DC
leakage states again. Every other kind that the Liberty carries is held at one point to a source
that shares no stimulus, window or margin code with the characteriser: a plain deck with its own
PWL or PULSE sources and ``.meas`` lines, read by the test's own code, or a second simulation of
another kind. The points are on the extracted netlist where the test says so, else on the
schematic. The energies and settling times are from the tests' runs on the tables of this
commit.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - figure
     - point
     - second source
     - agreement
   * - CLK-to-Y rise energy, with CLK's fall under ``(A & B) & Y``
     - ANT_AND2_X1 extracted, tt, 100 ps CLK, 1 fF and max_capacitance
     - ``char_bench/ant_and2_pass.sp``, the cycle in which Y rises less C V^2
       (``tests/test_energy_decks.py``)
     - 30.03 against 30.05 fJ at 1 fF
   * - CLK's rise and fall under ``(A & B) & Y``, and the cycle in which Y stays high
     - as above
     - the same deck, a pass after a pass followed by another
     - 5.99 against 6.00 fJ, 23.09 against 23.11 fJ, 29.08 against 29.11 fJ
   * - data-pin-to-Y rise energy
     - ANT_AND2_X1 extracted, tt, A at 100 ps with B high, 1 fF and max_capacitance
     - ``char_bench/ant_and2_data.sp``
     - 11.73 against 11.74 fJ at 1 fF
   * - CLK-to-Y fall energy, with CLK's fall under ``!A & !Y``, and CLK under ``!A & !Y``
     - ANT_BUF_X1 schematic, tt, 100 ps, 5 fF
     - ``char_bench/ant_cycle.sp`` (``tests/test_char.py``)
     - 1.99 against 1.99 fJ; the stop after a stop 0.08 against 0.05 fJ
   * - a data pin's own energy
     - ANT_BUF_X1 schematic, tt, A at 100 ps
     - ``char_bench/ant_pin_energy.sp`` (``tests/test_char.py``)
     - -0.58 against -0.58 fJ rising, 0.64 against 0.63 fJ falling
   * - INV_X1 energy
     - INV_X1 schematic, tt, 100 ps, 5 fF
     - ``char_bench/inv_energy.sp`` (``tests/test_char.py``)
     - 4.34 against 4.30 fJ rising, -1.46 against -1.49 fJ falling
   * - max_capacitance and min_pulse_width_high
     - ANT_BUF_X1 extracted, ss, 3.84 fF and 20 % past it; CLK high for 500 ps and 20 % less
     - ``settle_bench/ant_buf_settle.sp`` and ``ant_buf_pulse.sp`` (``tests/test_settle.py``);
       the settle probe's step against 0.1 ps in ``runs/char/settle_step.txt``
     - Y at 9.91 % of VDD at CLK's fall at the figure and out of its band 20 % past; settling
       493.79 ps in the deck against 493.75 ps; Y in its band with CLK high for the Liberty's
       500 ps and out of it with 400 ps
   * - setup_rising, setup_falling, hold_rising
     - ANT_AND2_X1 extracted, tt, pin A: 339 ps (1 ns data, 100 ps CLK), 120 ps and 140 ps
       (100 ps each), at both loads and 30 % short
     - ``constraint_bench/*.sp`` (``tests/test_constraint_decks.py``), which also run the
       characteriser's own check from each figure; ``tests/faults/probe_edge_swap.patch`` fails it
     - every figure works at both loads and fails 30 % short in the decks, and the
       characteriser confirms it; on the tables of 86f5f0d the decks' margins were within 0.006
       of VDD of the characteriser's (0.001 at the figures)
   * - min_pulse_width_low
     - ANT_AND2_X1 extracted, tt, 358 ps at 300 ps edges, 1, 5 and 8.08 fF and 30 % short
     - ``constraint_bench/low_time.sp``
     - works at the figure and fails 30 % short; on the tables of 86f5f0d the margins were
       within 0.0001 of VDD of the characteriser's
   * - the ANT cells' Verilog models
     - the three ANT cells extracted, tt and ss, 1 fF: data falling 350 ps after CLK's rise, and
       rising 150 ps after it
     - Icarus against ngspice (``tests/test_models.py``); ``model_follows_late_fall.patch`` fails it
     - Y agrees at all 20 samples
   * - leakage read from a transient
     - ANT_BUF_X1 schematic, tt, ``CLK & A``
     - the DC operating point (``tests/test_char.py``)
     - within 25 %
   * - the setup margin and the low time's margin
     - every limit, just inside and just past it
     - waves written in the test (``tests/test_margins.py``)
     - by hand, within 1e-9

Review of the second sources
----------------------------

The changes to Characterisation in "Changes to the plan" went to one fresh reviewer who had only
the architecture's Characterisation and Budgets sections, the issue that asked for them, and the
changed section with its difference. The reviewer read no code, README or test, so its S6 lists
deliverables that the tests hold but the section does not name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 8 35 25

   * - id
     - finding
     - failing case
     - severity
     - disposition
     - covered by
   * - S1
     - The constraint probes keep the 100 ps largest step that the settle probe was shown to be
       too coarse at, with guards of 0.5 % and none on dyn.
     - A setup_rising point of B in ANT_OR2_X1 at tt whose float reads inside the band at
       100 ps and outside it at 0.1 ps.
     - high
     - Run, not yet fixed. Against a run at 1 ps (within 0.0001 of VDD of 0.1 ps), 125 of the
       732 points of the tables of 86f5f0d work at 100 ps and fail, among them 26 of
       ANT_OR2_X1 at tt; the float reads up to 6.9 % of VDD safe, the push-out 4.0 % and dyn
       0.46 %. A 10 ps step still leaves 10 and costs about three times the CPU. A 2 ps step,
       which a sample puts within the guards with a dyn guard of about 0.1 %, cost 30 and 27
       times the CPU in seeded searches of ANT_BUF_X1 and ANT_AND2_X1 at tt, about two
       CPU-hours for the library, which the budget does not hold, so the step and guards are
       open.
     - ``runs/char/convergence.txt``; ``plan:char:constraint_step``
   * - S2
     - The dyn rule holds only in the searched history, which starts with a short warm-up, and
       "stands in" gives no threshold and no CI stage.
     - ANT_BUF_X1 at ss after full-phase passes, dyn 0.899 VDD; ANT_AND2_X1 at tt after a stop
       after a stop, 0.878 VDD; Y right in both.
     - medium
     - Adopted in part. The least dyn of every history run, 0.874 VDD, is stated in the
       definition, the README and ``[models] differs``, and CI runs the bench at tt and ss
       (``make dyn-rule``), failing where Y is wrong. No search over the histories was added.
     - ``runs/char/dyn_rule.txt``; ``make dyn-rule``
   * - S3
     - min_pulse_width_high is never run as a pulse, and settling time plus 0.5 ps departs
       from the requirement's wording.
     - ANT_OR2_X1 at tt, whose pulse width sets cla1's period, with no deck holding Y in band
       with CLK high for the table's figure.
     - medium
     - Adopted. A pulse deck showed the figure short: ANT_BUF_X1 at ss and 3.84 fF misses its
       band with CLK high for 494.25 ps and holds it from about 499.7 ps. The figure is now
       the settle probe's whole 500 ps high phase, and the deck holds it there and fails 20 %
       shorter.
     - ``tests/test_settle.py``
   * - S4
     - The energy text reads as a contradiction, does not say that CLK's when-energies come
       from the lightest load, and no longer names its tests and tolerance.
     - ANT_AND2_X1 at tt, 100 ps CLK: 26.20 fJ from the old window against 23.11 fJ.
     - medium
     - Adopted. The text gives the probe's cycles, the lightest load, and the tests with their
       0.2 fJ. The cycle in which Y stays high agrees with the plain deck within 0.03 fJ.
     - ``tests/test_energy_decks.py``
   * - S5
     - The SPEF check stops only on a driver without parasitics, not on a load that its net
       misses, and the planted STA cases are said only to fail the search.
     - A cla1 SPEF whose carry net misses a load.
     - medium
     - Adopted. sta.tcl also stops on partially annotated drivers, the planted SPEFs reach
       every load through 0.001 ohm, and each planted case asserts the reason that ``judge``
       gives one step short. The supply ports stay the only exemption.
     - ``tests/test_flow.py``
   * - S6
     - Most deliverables (independent constraint decks, settle tests, margin tests, the second
       trial of at_every_load, max_capacitance on its working side, the two empty rows) are not
       shown in the section.
     - A data edge swapped in ``Search.probe``, which ``usher setups`` repeats.
     - high
     - Already delivered as tests, which the section now points to through the table above.
       The edge swap is the fault ``probe_edge_swap``.
     - ``tests/test_constraint_decks.py``, ``tests/test_settle.py``, ``tests/test_margins.py``,
       ``tests/test_seeds.py``
   * - S7
     - Figures disagree with the issue or name no run, and the load rounds are described twice.
     - A reader sent to the wrong history for ANT_AND2_X1's least dyn.
     - low
     - Adopted. The dyn figures are those of the rerun on this commit's tables (the issue's
       were of the earlier tables), the settle step figures name their run, and the load rounds
       are described once with their limit of four.
     - ``runs/char/dyn_rule.txt``, ``runs/char/settle_step.txt``
