=======================
Design review findings
=======================

1. First review (R1 to R13)
===========================

The first review of the plan found the thirteen faults listed below. For
each, the table gives the failing case, its severity, the fix that the plan
took in, and the test or run that covers it in this project. A test that does
not exist yet is marked "not built yet" and has a row of its own in
signoff/pending.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A diffusion contact between two gates needs 0.51 um, more than the
       0.48 um column pitch, so the first area limit could not be met.
     - high
     - A contact takes a column of its own (doc/spec.rst, section 2). Area
       limits were recounted on the column grid.
     - signoff drc and abutment on every cell. The width goal of ddff_1 is
       not met (37 sites against 26) and is listed in signoff/pending.
   * - R2
     - A slow falling CLK edge lets PM0 lift X1 while the X2 pull-down still
       conducts, so a stored one is lost.
     - high
     - Internal clock buffer. In ddff_1 the X2 pull-down (MN3, MN3D) stops at
       the CLKI fall, and the precharge (MP0D, MP0) starts only after the
       CLKD fall.
     - Row ddff_1_slow_fall of the bench ddff_1_timing, met at tt and ss on
       the extracted netlist (doc/cells/ddff_1.rst, section 3).
   * - R3
     - The window fails at ss with a 1.263 ns CLK slew.
     - high
     - Internal clock buffer. Liberty limits of 1.263 ns and 0.18 pF.
     - Row ddff_1_window_margin, met at 23.1 % (tt) and 27.4 % (ss) on the
       extracted netlist, and the arcs check of the Liberty up to 1.263 ns
       and 0.18 pF, which passes.
   * - R4
     - The DICE write paths could store only one of the two values.
     - high
     - Every write drives all four nodes with its own pull-up and pull-down.
     - Logic check of dice_ddff_1 and dice_ddffr_1, not built yet.
   * - R5
     - The DICE write path joins a sensitive pair for all of CLK high.
     - high
     - Writes are enabled only inside the window, X1 and X1B reach the
       stacks on gates only.
     - SEU bench, row dice_ddff_1_upsets, not built yet.
   * - R6
     - A footer under INV1 and INV3 turns NM4 on in sleep.
     - high
     - Footers under INV2 and INV4 only. See also case S1 below, which
       removes the footer under INV4 as well.
     - Bench ddff_slp_1_sleep: both values kept through 1 ms of sleep at
       125 C over five models, Q driven (doc/cells/ddff_slp_1.rst).
   * - R7
     - A sleep/awake leakage ratio of 0.2 is out of reach.
     - high
     - Sleep devices on the clock buffer and chain, limit 0.5, footer study.
     - Footer study (benches/footer/results.rst) and row
       ddff_slp_1_sleep_leakage: 0.941 at tt and 0.958 at ss, missed and
       listed. The sleep devices that the cell's rules allow reach under 5 %
       of the leakage.
   * - R8
     - Retention was measured where X2 does not decay.
     - medium
     - Retention bench at 125 C over tt, ss, fs, sf and ff with a 100 us
       ceiling.
     - Row ddff_1_retention of the bench ddff_1_retention, met (least 14.6
       us, at fs), and tests/test_benches.py at a bracketed and an
       unbracketed case.
   * - R9
     - The fallback writer broke its own comparison and the rebuilt check.
     - medium
     - The writer is chosen at set-up (netlist_writer.txt), the CDL does not
       name it, hdl21 output is kept in tests/cases/hdl21.
     - tests/test_netlist.py (plain writer against the hdl21 output, hdl21
       writer where its venv exists, an expected miss where it does not) and
       signoff rebuilt on cdl/.
   * - R10
     - Rebuilding overwrote the committed views.
     - medium
     - Views are built under build/ and compared with the committed copies.
     - signoff rebuilt on cdl/, lef/, lib/ and verilog/, and
       tests/test_char.py (a cell left out of the configuration is left out
       of the merged Liberty).
   * - R11
     - Characterisation needed 1.7 to 4.4 times its budget.
     - high
     - Secant search in a fixed bracket, one process per worker, budget per
       constrained pin.
     - Core-seconds printed by scstick char. ddff_1 takes about eight runs
       a constraint and misses the budget of 120 per corner (listed in
       signoff/pending).
   * - R12
     - CI could not end within 60 minutes on two cores.
     - high
     - 7,200 core-second budget, SEU once inside signoff run.
     - .ci/run prints the core-seconds of every step. The SEU study is not
       built yet.
   * - R13
     - The hold limit failed at the slow-D grid point.
     - medium
     - Hold is judged at the smallest slews.
     - Rows ddff_1_hold_tt and ddff_1_hold_ss of the bench ddff_1_timing,
       both missed and listed in signoff/pending with their figures.

2. Second review (cases S1 to S6)
=================================

A second review of the plan, done by reading the plan and the specification,
gave six cases. Each was checked by the shortest simulation that could show
it where the part exists, or on a schematic variant where that serves. The
outcome of each case is listed in the table below. Rules for parts that are
not built yet are written into the pages of those cells (doc/cells), and each
such case has a row in signoff/pending.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 12 52

   * - Case
     - Failing case
     - Outcome
     - Runs and fix
   * - S1
     - In ddff_slp_1 nothing holds a stored one in sleep, and a 1 us sleep
       bench hides it.
     - held, fixed
     - Variant of ddff_1 with footers under INV2 and INV4, 125 C, five models
       (benches/review, ``python3 benches/review/run_review.py``): a stored
       one flips after 0.43 us (ff) to 13.3 us (ss), so a 1 us bench catches
       it at ff only. With INV4 on VSS and a PMOS gated by CLKN in series
       with MP2, both values are held through 1 ms in all 20 runs. The cell
       as drawn keeps INV4 on VSS and holds X2 high with CLK low through MPK
       (gate CLKD); the bench ddff_slp_1_sleep keeps both values through 1 ms
       at 125 C over five models on the extracted netlist, at tt and ss.
   * - S2
     - One strike on a shared write-enable, CLKI or reset net rewrites the
       DICE cell, and no bench strikes these nets.
     - not built yet
     - Not simulated, because dice_ddff_1 has no schematic yet. Separate
       enables per write stack, an inverter per reset pull-down, and strikes
       on these nets are rules 1 to 3 of doc/cells/dice_ddff_1.rst.
   * - S3
     - Q of the DDFF cells dips when a one is captured over a one.
     - held, fixed
     - On the plan's original phases Q fell to 74 to 78 % of VDD with the
       first sizes and to 60 to 66 % with the final ones
       (benches/sizing/glitch.sp). ddff_1 pulls X2 down only
       after the CLKD rise (MN3D) and precharges X1 through MP0D and MP0, and
       Q stays at 100 %. The project row ddff_1_one_over_one (bench
       benches/ddff_1_glitch.sp, at least 90 %) measures 99.97 % on the
       extracted netlist at tt and ss in signoff run.
   * - S4
     - The pair list of H.1 omits the NMOS and PMOS drains of neighbouring
       DICE nodes.
     - not built yet
     - Not simulated. The extended pair list, confirmed by double strikes
       before the layout, is rule 4 of doc/cells/dice_ddff_1.rst.
   * - S5
     - The SEU bench never strikes X1 or X1B while they can write the DICE
       cell.
     - not built yet
     - Not simulated. Strikes inside the write window, with the least
       critical charge over all strike times, are rule 5 of
       doc/cells/dice_ddff_1.rst.
   * - S6
     - No limit says how long SLEEP_B must be high before CLK rises.
     - wrong for the variant run and for the final cell
     - Variant of ddff_1 with a sleep NMOS under MNB0 (benches/review): the
       node under MNB0 stays within 35 mV of VSS in sleep, and the first
       clock-to-Q after wake-up is within 1.3 % of the settled one even with
       CLK rising together with SLEEP_B, at tt and ss. The final cell has
       further sleep devices on the chain, and the bench ddff_slp_1_sleep
       captures with CLK rising together with SLEEP_B and 50 to 500 ps later:
       clock-to-Q within 0.4 % of the settled one at tt and ss (extracted),
       so no delay is needed.

3. Review of the changed plan
=============================

Drawing ddff_1 changed the plan in six places: Metal2 inside cells (C1), poly
straps on and between tracks (C2), gate-contact pads with their end caps
along x (C3), the series phases of ddff_1 (C4), the width of 37 sites (C5)
and the diffusion steps between columns of unequal width (C6). The change
was written up after ddff_1 had been drawn, and one reviewer, given only the
plan with its requirements and the write-up, looked for faults that it
introduces. The reviewer read the platform files of ORFS and ran short
ngspice runs on hand-written netlists with assumed sizes, and did not run
ORFS, KLayout or an extraction. The findings and what was done about them
are listed in the table below.

.. list-table:: Findings of the review of the changed plan
   :header-rows: 1
   :widths: 6 30 8 56

   * - Finding
     - Failing case
     - Severity
     - Outcome
   * - F1
     - Metal2 straps over a pin leave no Via1 site. No vertical Metal2 of
       the block can cross columns 5 to 30, and the pin rule of two grid
       crossings does not see either.
     - high
     - Held for D, whose pin lay under two straps. D now runs from track 3
       to track 6 in a column free of Metal2 above track 3, and the stick
       writer counts only crossings at which a Via1 with its end caps keeps
       M1.b and M2.b (tests/test_stick.py, test_pin_under_metal2). The loss
       of vertical Metal2 over the cell and the fill over it are judged in
       the routed block, which routes clean with four registers at 3 to 4 %
       utilisation. A dense block is not tried yet (signoff/pending).
   * - F2
     - The platform's track script puts Metal2 at a 0.42 um pitch and
       offsets, so the block's tracks do not meet the cell columns.
     - medium
     - Held by reading. block/make_tracks.tcl sets the block's tracks
       (0.48 um in x on the columns, 0.42 um in y), and the routed check
       passes.
   * - F3
     - The series precharge is too weak against the X1 keeper at a fast NMOS
       and slow PMOS corner, and no minimum CLK-low pulse is specified.
     - high
     - Held: with the sizes of that time the function failed at fs, -40 C,
       1.08 V. MP0 went to 0.99 um and MNI2 to 0.15/0.50 um, and the function
       and the slow falling edge pass at six corners outside sign-off
       (doc/cells/ddff_1_design.rst, section 6). The minimum CLK-low pulse
       is in the Liberty (343 ps at tt, 567 ps at ss) and is checked by the
       arcs check.
   * - F4
     - Gating the X2 pull-down with CLKD adds two stages to D-to-Q for a
       falling Q.
     - medium
     - Held: Q fall is the slower edge (D-to-Q 350 ps against 293 ps at tt,
       schematic; 285 ps against 237 ps extracted, bench ddff_1_timing). A
       lighter tap for MN3D is not tried yet; the D-to-Q row stays in
       signoff/pending.
   * - F5
     - The width miss makes the area goals of the other cells and of the
       embedded-logic cells likely to be missed as well.
     - medium
     - Held by reasoning. The goals stay, and every cell's width is counted
       from its stick diagram before it is drawn (signoff/pending).

Checked by the reviewer and not held: the resistance of poly straps (about
26 ohm per column) and their coupling onto X1 (about 25 mV), Metal2 density
inside the cell (7 %), X2 floating between the CLKI and CLKD rises (only
while X1 is high), the diffusion steps of C6, and a half-track poly strap
near a gate-contact pad, which the kit's DRC passes on ddff_1.

4. Review of the DICE write pulse
=================================

Drawing the schematic of dice_ddff_1 changed section 2.3 of the plan: a
second clock buffer, fed from CLK by its own inverter, makes a write pulse,
and each write stack has one enable from each buffer. The write window runs
from the CLKD rise to the fall of the pulse, 150 to 390 ps after the CLKB
fall that closes the evaluation window. One reviewer, given only the
requirements and the changed section (with its schematic figures), looked for
faults that it introduces. The reviewer ran ngspice on a netlist of their own
with assumed sizes, at tt, ss and ff, with no wiring, and did not run the
project's benches, mismatch, the fs and sf corners or an extraction. The
schematic work went on while the review ran. The findings and what was done
about them are listed in the table below.

.. list-table:: Findings of the review of the DICE write pulse
   :header-rows: 1
   :widths: 6 30 8 56

   * - Finding
     - Failing case
     - Severity
     - Outcome
   * - D1
     - The write window outlasts the evaluation window. After the CLKB fall
       X1 is held by INV2 alone, so a strike on X1 or X1B of 10 to 50 fC
       flips the X1 latch and the open stacks write all four nodes.
     - high
     - Held. The SEU bench strikes X1 and X1B at ten times of the write
       window and finds 4.82 fC at tt and 3.58 fC at ss on the schematic as
       changed for the layout (doc/seu/seu.rst, section 7), at the opening
       of the window. Not fixed. Ending the pulse at the CLKB fall leaves 80
       to 130 ps to write, against about 120 to 160 ps needed. Two ways out
       are written in doc/cells/dice_ddff_1.rst, section 6. Open in
       signoff/pending.
   * - D2
     - With D changed just after the hold time, a strike on CLKB, CLKD, CLKI
       or CLKC during that extension reopens the evaluation or precharges
       X1, and the stacks write the late D (10 to 100 fC).
     - high
     - Held. The SEU bench has a late case (keys late and late_after,
       doc/seu/seu.rst): with D changed at the CLKB fall, a strike on CLKB
       upsets the schematic at 15.2 fC (tt) and 8.40 fC (ss), and one on CLKD
       at 9.05 fC (ss), so storage_upsets_200fc is 1 and 2. Not fixed, open
       in signoff/pending.
   * - D3
     - Inner stack diffusions act as storage nodes while the data
       transistor is on, and a double strike on the inner diffusions of the
       N0 and N2 pull-down stacks upset at 10 fC. A double strike on CLKN
       and CLKM (or CLKI and CLKE) fires both buffers and writes D.
     - high
     - Held. The extended pair study (doc/seu/dice_ddff_1_pairs.txt) found
       63 pairs with an inner stack net that upset, from 2.49 fC at ss, and
       nine clock pairs of one net of each buffer, from 10.2 fC at tt. They
       are not in the pair list, and the deck cannot name inner nets of
       shared diffusion. Placing the pulse enable next to the node would cut
       the inner diffusions off outside the pulse. Open.
   * - D4
     - The plan had no strike results for the changed circuit.
     - high
     - Held and done. The pair study, the SEU bench with the rules 3 and 5
       keys and the timing bench were run on the schematic
       (doc/cells/dice_ddff_1.rst, sections 3 and 4).
   * - D5
     - The slow inverter also recharges CLKL slowly, so a CLK low of less
       than 0.4 to 1.2 ns skips the next write, and strikes on the second
       buffer before an edge skip it as well.
     - medium
     - Held. In the pair study CLKL had reached only 0.54 V 1 ns after the
       CLK fall at ss (1.07 V at tt), so a pulse could not form there. A slow
       NMOS with a fast PMOS would fix it. Open.
   * - D6
     - Writing a zero over a one kicks X1 down by about 270 mV through the
       data transistors next to the swinging nodes.
     - medium
     - Not measured on the cell. The charge-sharing row of the timing
       bench, 438 mV at tt and 382 mV at ss on the schematic, does not write
       against X1. The data transistor at the rail end of the stack would
       avoid it. Open.
   * - D7
     - The area goal (42 sites) is not met.
     - medium
     - Held. Listed in signoff/pending with the count of the floorplan.
   * - D8
     - The D-to-Q row was not shown with setup.
     - medium
     - Done. D to Q over the reference's is 0.945 (tt) and 0.939 (ss) on the
       schematic of that time, with setup -89 and -149 ps.
   * - D9
     - The PMOS stacks open one stage before the NMOS stacks, while X1 may
       still fall, and N1 rose by up to 0.19 V with a late D.
     - low
     - Held by reasoning. A one captured over a one with D held left Q above
       99.9 % of VDD (benches/dice_ddff_1_write.sp). The late-D case was not
       run.

Checked by the reviewer and not held: a stored one survives a 1.263 ns CLK
fall, also with a strike on CLKL holding the pulse up to that fall, no pulse
is made on the CLK fall, and with CLK low no conducting path joins two nodes
or a node to X1 or X1B.

5. Review of the stack regions
==============================

To fit the layout, the enables of dice_ddff_1 were changed a second time.
The stacks form two regions, the PMOS stacks take CLKC and PB directly, each
region makes its NMOS enables CLKDA (or CLKDB) and PLA (or PLB) from them, and
X1L = not X1B drives the N2 stacks. One reviewer, given only the requirements
and the changed section with its schematic figures, looked for faults. The
reviewer ran ngspice on a netlist of their own with assumed sizes and some
wiring capacitance, at tt and ss (ff for timing only), with single strikes
of 5 to 200 fC, and did not run double strikes, mismatch, a 180 fF load or
the project's benches. The findings and what was done about them are listed
in the table below.

.. list-table:: Findings of the review of the stack regions
   :header-rows: 1
   :widths: 6 30 8 56

   * - Finding
     - Failing case
     - Severity
     - Outcome
   * - E1
     - A strike on CLKB or CLKD while the write window is still open, with D
       changed just after the hold time, writes the late D (10 to 20 fC).
       The two buffers protect the enables but not the data the stacks read.
     - high
     - Held, the same case as D2 of section 4. The bench's late case gives
       15.2 fC (CLKB, tt) and 8.40 and 9.05 fC (CLKB, CLKD, ss). The
       reviewer's fix, a device from the second buffer in series with the
       evaluation stack and with the precharge, is the second way of
       doc/cells/dice_ddff_1.rst, section 6. Open.
   * - E2
     - Hold misses its limit at tt (150 ps against 120 ps) and has 6 ps to
       spare at ss, and CLKC now carries the stack load ahead of CLKD.
     - high
     - Held. The hold is listed with the specification rows in
       signoff/pending. Moving the stack load off CLKC and widening the
       evaluation stack is not tried.
   * - E3
     - Strikes on CLKC, CLKI, CLKN, CLKL or PB early in the window cancel
       the write (from about 40 fC), so Q keeps the old value for a cycle.
     - medium
     - Held by reasoning. The bench counts an upset of the stored value
       only, and a lost capture is not counted. Open.
   * - E4
     - CLKL recharges slowly, so a CLK low under about 0.5 ns (tt) or
       0.7 ns (ss) gives no pulse on the next rise.
     - medium
     - Held, the same case as D5. Open.
   * - E5
     - The area goal is missed by a wide margin.
     - medium
     - Held. Listed in signoff/pending.
   * - E6
     - Rule 4 is not shown for the new grouping, with N0 beside N1 and N2
       beside N3.
     - medium
     - Done after the review ran. The pair study on the changed schematic
       found the same eight node pairs (doc/seu/dice_ddff_1_pairs.txt).
       The layout keeps the node columns of each pair ten or more columns
       apart in its floorplan.
   * - E7
     - The SEU evidence of rules 3 and 5 is missing, and rule 1 holds only
       in its series-pair reading.
     - medium
     - Done after the review ran: storage upsets, late case and window
       figures of the SEU bench on the schematic (doc/seu/seu.rst, section
       7). The cell meets rule 1 only in the reading of its second
       sentence, and doc/cells/dice_ddff_1.rst, section 7, says so. Whether
       that reading stands is open.
   * - E8
     - The stacks open before X1 has settled and X1L reaches the N2 stacks
       last. With D at the setup edge, a one over a one dips Q to 97.8 %
       of VDD, and the cell can take a value that X1 later leaves.
     - low
     - Held by reasoning. The one-over-one run of
       benches/dice_ddff_1_write.sp holds D early and gives 99.9 %. Not run
       at the setup edge. Open.

Checked by the reviewer and not held: no strike on CLKDA, CLKDB, PLA, PLB,
X1L, CLKC or PB upset the cell with CLK low, inside or after the window or at
a 1.263 ns CLK fall, also with 6 fF of extra wiring on one region's enables.

6. Review of the front-end gating and stack order
=================================================

The third change of dice_ddff_1 answers findings D1 to D6 and E1 to E4: the
evaluation stack of X1 takes a fourth device, MN1B, gated by CLKBB from the
second clock buffer (three inverters after CLKE), the precharge device MP0D
is gated by CLKE, D moves to second place in the evaluation stack, each write
stack has its pulse enable next to the node and its data device in the
middle, and CLKL rises through one short PMOS and falls through three long
NMOS. One reviewer, given only the requirements (architecture section 2.3,
the specification rows, issue 10 and rules 1 to 5) and the changed plan with
its size table, write deck and schematic figures, looked for faults. The
reviewer ran ngspice on the size table at tt, ss and ff with no wiring, 62
bisected single strikes of their own shape (2 ps rise, 50 ps fall), a hold
sweep and the write deck, and did not run the project's benches, double
strikes, mismatch, the fs and sf corners or the layout. The findings and what
was done about them are listed in the table below.

.. list-table:: Findings of the review of the front-end gating and stack order
   :header-rows: 1
   :widths: 6 30 8 56

   * - Finding
     - Failing case
     - Severity
     - Outcome
   * - G1
     - A strike that pulls CLKL down during the pulse, or just before the
       CLK rise, ends or prevents the pulse, so no node is written and the
       cell keeps its old value. 0.80 fC at tt and 0.69 fC at ss at the CLKE
       rise, 2.1 to 2.6 fC 30 ps before the CLK rise.
     - high
     - Held (reviewer's runs). CLKL is the slow node that times the pulse,
       held only by the three long NMOS while the pulse lasts. The SEU bench
       does not strike it (G2). Not fixed. Open in signoff/pending.
   * - G2
     - PB is not struck in the late case. Raising PB at the CLKB fall
       closes every stack and cuts the write: 6.9 fC at tt and 6.3 fC at ss.
     - high
     - Held (reviewer's runs). Not struck by the SEU bench. On the extracted
       cell PB is at mid-rail (0.50 V at tt) at the first late strike time,
       so the bench, which takes a late strike's direction from the nearer
       rail, stops on it, and PB and CLKL were taken out of the late list
       again. The cut write is open with G1.
   * - G3
     - The upset row of the specification fails by the plan's own figures:
       the late CLKC strike upsets at 25.6 fC (tt) and 16.4 fC (ss).
     - high
     - Held. The row is in signoff/pending with its figures.
   * - G4
     - Strikes on CLKBB (4.1 fC at tt, 3.4 fC at ss), CLKB (6.0 fC, 4.5 fC)
       and CLKI (18 fC) during the evaluation stop the discharge of X1, so a
       one is not captured over a zero. CLKBB is new and driven by a 0.30 um
       inverter.
     - medium
     - Held (reviewer's runs). The SEU bench does not strike the
       evaluation clocks inside the evaluation window. Not fixed. Open in
       signoff/pending.
   * - G5
     - Hold at tt is 160 ps against 120 ps.
     - high
     - Held. Listed with the specification rows in signoff/pending, as for
       ddff_1.
   * - G6
     - The width misses the 42-site goal.
     - high
     - Held. The drawn cell has 119 sites, listed in signoff/pending.
   * - G7
     - The PMOS stacks open at the PB fall (136 ps at tt), 12 ps before the
       CLKDA rise from which the X1 window strikes start, and a strike on X1
       in those 12 ps upsets at 6.9 fC against 7.63 fC.
     - low
     - Held. The window of the bench starts at a rising net, and PB falls.
       Open in signoff/pending.
   * - G8
     - In the literal reading of rule 1, PB and CLKC each enable all eight
       stacks.
     - low
     - Held, the same as E7. Open.

Checked by the reviewer and held: the write sequence at tt, ss and ff, the
stored one through a 1.263 ns CLK fall with no pulse, the window margin
(21.5 % and 22.7 %), CLKBB falling 49 to 111 ps after CLKB at every corner
and slew tried, the charge-sharing margin (532 mV and 478 mV), no upset from
PLA, PLB, CLKE or CLKM strikes at the CLKB fall, and a pulse with a 250 ps
CLK low.
