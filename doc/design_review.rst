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
     - Not covered yet. The loop test (a 34 % dip accepted, a 55 % dip refused) and the edge
       bench's ``dip_pct`` come with the sizing loop.
   * - R2
     - The latch model lets timing borrow with falling data.
     - ANT_OR2_X1, tt, 100 ps edges: A falls 60 ps after CLK rises and Y stays 0; at 80 ps Y goes
       to 1.17 V. ANT_XOR2_X1 is not transparent at all.
     - high
     - Setup and hold against the rising CLK edge for rising and falling data, no time borrowing
       in the block's timing, no data-to-Y arc on ANT_XOR2_X1.
     - Not covered yet. The bench of a falling input at the setup time and 30 % short of it comes
       with characterisation, the STA run with the block.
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
     - Not covered yet. The test just past max_capacitance comes with characterisation.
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
     - Not covered yet; the loop test with an overshooting case comes with the loop.
   * - R8
     - Hold time is proved only where leakage is least.
     - ANT_OR9_X1 in a 47 ns stop phase: dyn falls 3.8 mV at ss 125 C but 176 mV at ff 1.32 V
       125 C.
     - medium
     - The hold run is made at ff, 1.32 V, 125 C from the first release, and the datasheet
       states the lowest clock frequency from it.
     - Not covered yet; the hold run comes with the edge bench.
   * - R9
     - Characterisation overruns CI on 2 cores.
     - 54 data pins, two constraints, 25 points, ten bisection steps and two corners make
       54,000 transients, about 112 CPU-minutes.
     - high
     - 3 by 3 constraint grids, bisection bracketed around the measured delay, the slowest state
       found once per cell, stored results so that the Liberty writer does not simulate.
     - Not covered yet; CI prints each stage's time, and characterisation counts its transients
       when it exists.
   * - R10
     - Sixty evaluations cannot size the wide ORs.
     - From the seed, OR2 ends at 5.5 % and OR4 at 6.0 %, but OR9 at 13.6 %, reaching 3.1 % only
       at evaluation 81.
     - medium
     - Stop at a factor under 1.1 or after 160 evaluations; a wider OR starts from the sized
       OR one input narrower.
     - Not covered yet; the loop's record in ``runs/size`` comes with the loop.
   * - R11
     - The template grid cannot hold contacted gates or pins beside the rails.
     - Gates one 0.48 um site apart leave a contact 0.095 um from each gate (Cnt.f needs 0.11 um);
       a pin on the 0.42 um track ends 0.16 um from the rail (M1.b 0.18 um, M1.e 0.22 um).
     - high
     - Gates at the contacted pitch (0.51 um) off the site grid, pins on the five inner tracks.
     - signoff's drc and abutment pass for all five cells in CI's ``signoff run``. The AntGate
       also draws series devices at the contacted pitch, so that both input contacts fit; the
       0.31 um uncontacted pitch is not used yet.
