============================
dice_ddff_1 and dice_ddffr_1
============================

1. Function
===========

dice_ddff_1 is a rising-edge flip-flop (Q takes the value of D at the rising
edge of CLK) that keeps its stored value through a single event on any one
node. Its schematic is the size table cells/dice_ddff_1.toml (75
transistors). The stick diagram is not drawn yet (section 5), so the cell is
not in the library and every figure on this page comes from the schematic,
with no wiring. The ports are listed in the table below.

.. list-table:: Ports of dice_ddff_1
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - 1.2 V and ground

2. Circuit
==========

The front end is that of ddff_1 (doc/cells/ddff_1_design.rst): the clock
chain CLKN, CLKI, CLKC, CLKD and CLKB, X1 precharged through MP0D and MP0,
the evaluation stack MN0 to MN2 and the latch INV1 and INV2, which holds X1
and X1B from the CLKB fall until CLK falls. X2 and INV3-4 of ddff_1 are
replaced by a four-node dual interlocked storage cell (DICE).

Node Ni is pulled up by MPDi, whose gate is N(i-1), and pulled down by MNDi,
whose gate is N(i+1) (indices modulo 4). Both are 0.15 um wide. N0 and N2
hold the stored value and N1 and N3 its complement. Q is driven from N1 by
the inverter MNQ and MPQ.

Every node has a pull-up and a pull-down stack of its own, of three series
transistors. From the node outward, each stack holds a data transistor, an
enable from the first clock buffer and an enable from the second clock
buffer at the rail. The NMOS stacks are 0.50 um wide and the PMOS stacks
0.84 um. No two stacks share a transistor or an inner node, so no conducting
path joins two nodes, and X1 and X1B reach the stacks on gates only.

The second clock buffer makes the write pulse. It is fed from CLK by its own
inverter MNM and MPM (sized as CLKN), then MNE and MPE drive CLKE, two long
transistors in series on each side (0.50 um long) drive the slow copy CLKL,
and PB is CLKE NAND CLKL. PB is low from the CLKE rise until the CLKL fall
has passed the NAND, and there is no pulse at the CLK fall. CLKE is restored
by two inverters, so the pulse width does not follow the CLK slew.

The stacks form two regions, A (N0 and N1) and B (N2 and N3), so that only
CLKC, PB and X1B cross the node columns of the layout. The PMOS stacks take
CLKC and PB directly. Each region makes its own NMOS enables, CLKDA (or
CLKDB) = not CLKC, which has the timing of CLKD, and PLA (or PLB) = not PB.
The N0 stacks take X1, the N1 and N3 stacks X1B, and the N2 stacks X1L = not
X1B, made in region B. The transistors of the stacks are listed in the table
below.

.. list-table:: Write stacks of node Ni
   :header-rows: 1
   :widths: 16 24 30 30

   * - Stack
     - At the node
     - Middle
     - At the rail
   * - Pull-down
     - MNWi (data)
     - MNAi (CLKDA or CLKDB)
     - MNVi (PLA or PLB)
   * - Pull-up
     - MPWi (data)
     - MPAi (CLKC)
     - MPVi (PB)

The stacks conduct only while both enables are on, from the CLKDA rise to
the PLA fall in region A. The deck benches/dice_ddff_1_write.sp (its first
lines say how it is run) writes 0, 1, 0, 0, 1, 1, 0 through seven edges, and
the schematic wrote them correctly at tt, ss and ff (1.32 V, -40 C), and at
ss with a CLK ramp of 1.58 ns. A one captured over a one left Q above
99.9 % of VDD. The window it measured is given in the table below.

.. list-table:: Write window of region A in the schematic, CLK ramp 18.6 ps (0 to 100 %)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event, after the CLK rise
     - tt
     - ss
     - ff
   * - CLKDA rise (window opens)
     - 133 ps
     - 214 ps
     - 88 ps
   * - CLKB fall (evaluation ends)
     - 214 ps
     - 343 ps
     - 142 ps
   * - PLA fall (window closes)
     - 421 ps
     - 691 ps
     - 276 ps

The window starts about where the X2 pull-down of ddff_1 is enabled and
closes 130 to 350 ps after the CLKB fall, when X1 no longer moves. With the
1.58 ns CLK ramp at ss it is 444 ps long. The nodes have switched about
120 ps (tt) to 160 ps (ss) after the window opens.

A strike on a net of one clock buffer can open only that buffer's enables.
With CLK low, a strike that raises CLKI runs the first buffer through a
whole edge and X1 evaluates D, but PB stays high and nothing is written.
With CLK high, after the pulse, a strike that lowers CLKI lets X1 precharge
and evaluate D again, but PB is high. A strike on PB, PLA, PLB or a net of
the second buffer with CLK high writes the captured value again from X1 and
X1B, which no longer follow D. With CLK low, CLKC, CLKDA and CLKDB keep the
stacks off. A strike on CLKDA, PLA, CLKDB or PLB opens one enable of the
stacks of one region only.

3. Sensitive pairs
==================

Each node Ni has two kinds of diffusion. A strike on its NMOS drains (Ni/n)
can only pull Ni down and one on its PMOS drains (Ni/p) can only push it up.
The inner nets of the write stacks have one kind each. benches/seu/run_pairs.py
struck the schematic in the middle of CLK low, with D opposite to the stored
value, with equal charges on two kinds at once, at tt and ss (1374 ngspice
runs, 698 core-seconds, report doc/seu/dice_ddff_1_pairs.txt). The charges
are bisected from 1 fC to 200 fC to 10 %. No single strike of 200 fC upset the
cell, on a node, an inner stack net or a clock net. The node pairs that upset
are listed in the table below with their least charge. Every other node pair
held at 200 fC.

.. list-table:: Node pairs that upset the schematic, least charge in CLK low
   :header-rows: 1
   :widths: 30 20 25 25

   * - Pair
     - Stored
     - tt
     - ss
   * - N0/n with N3/p
     - one
     - 3.46 fC
     - 2.49 fC
   * - N1/n with N0/p
     - zero
     - 5.69 fC
     - 4.09 fC
   * - N2/n with N1/p
     - one
     - 4.82 fC
     - 2.93 fC
   * - N3/n with N2/p
     - zero
     - 4.44 fC
     - 3.19 fC
   * - N0/n with N2/n
     - one
     - 6.71 fC
     - 4.82 fC
   * - N0/p with N2/p
     - zero
     - 10.2 fC
     - 7.29 fC
   * - N1/n with N3/n
     - zero
     - 9.35 fC
     - 6.71 fC
   * - N1/p with N3/p
     - one
     - 10.2 fC
     - 7.29 fC

The node pairs are the list of rule 4 in section 7. It is written in the
``[hardening]`` table of the cell, where N0 with N2 and N1 with N3 are taken
whole, and rules/hardening.drc holds each pair 2.0 um apart (rule H.1). An
earlier run of the study on the schematic before the stack enables were split
into two regions, in both clock phases, gave the same eight pairs.

The inner stack nets add 63 pairs that upset, from 2.49 fC (the inner net
next to N3 of its pull-up stack, with N0/n, at ss), because a data transistor
that is on joins the inner net next to the node. Nine pairs of one net of
each clock buffer (CLKN, CLKI or CLKC with CLKM, CLKE or PB) fire both buffers
and write D, from 10.2 fC at tt; at ss only the pairs with PB do so (from
15.4 fC), because CLKL has not recharged 1 ns after the CLK fall. These 72
pairs are not in the ``[hardening]`` table yet (finding D3 in section 6).
The inner stack nets have no Metal1 in a stack of shared diffusion, so the
hardening deck could not name them.

4. Schematic figures
====================

The timing bench was run on the schematic with ``python3
benches/timing/run_timing.py --cell dice_ddff_1 --schematic --corner tt``
(and ss). Its figures are listed in the table below next to the limits of
the specification, which are judged on the extracted netlist.

.. list-table:: dice_ddff_1 timing on the schematic (smallest slews, 23.4 fF)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Limit
   * - Clock-to-Q, Q rise / Q fall
     - 372 / 339 ps
     - 583 / 540 ps
     - no limit
   * - Setup, D rise / D fall
     - -76 / -74 ps
     - -126 / -110 ps
     - no limit
   * - Hold, D rise / D fall
     - 150 / 115 ps
     - 244 / 176 ps
     - 120 ps (tt), 250 ps (ss)
   * - D to Q over sg13g2_dfrbpq_1's
     - 0.902
     - 0.858
     - at most 1.0
   * - Window margin at a 1.263 ns CLK slew
     - 41.8 %
     - 46.1 %
     - at least 20 %
   * - Stored one kept through a 1.263 ns CLK fall
     - yes
     - yes
     - yes
   * - Charge-sharing margin of X1
     - 417 mV
     - 361 mV
     - at least 200 mV

The hold is set by the front end, as in ddff_1, and is past its limit at tt
before any wiring is added. D to Q has 10 % (tt) and 14 % (ss) left for the
wiring of a drawn cell.

The SEU bench was run on the schematic with ``python3 benches/seu/run_seu.py
--cell dice_ddff_1 --schematic --corner tt`` (and ss). Every strike is made
with D opposite to the stored value, on the four nodes, X1, X1B, X1L, CLKI,
CLKC, CLKDA, CLKDB, PB, PLA, PLB and Q, in the middle of CLK high (CLK high for 2.5 ns, so that
the strike comes after the write window) and of CLK low, with each stored
value. X1 and X1B are also struck at ten times of the write window while the
opposite value is captured. In the late case, CLKN, CLKI, CLKC, CLKD, CLKB,
CLKDA and CLKDB are struck while the write window is still open after the
CLKB fall, with D changed to the other value at that fall (finding D2 of
the review). The storage upset row of the specification counts the
middle-of-phase and the late cases.

.. list-table:: dice_ddff_1 critical charge on the schematic
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Limit
   * - Strikes in the middle of CLK high or CLK low that upset at 200 fC
     - 0 of 60
     - 0 of 60
     - 0
   * - Late strikes that upset at 200 fC
     - 1 of 14
     - 2 of 14
     - 0
   * - CLKB, late, one stored
     - 15.2 fC
     - 8.40 fC
     - no limit
   * - CLKD, late, one stored
     - > 200 fC
     - 9.05 fC
     - no limit
   * - X1 in the write window, least
     - 4.82 fC
     - 3.58 fC
     - no limit
   * - X1B in the write window, least
     - 12.1 fC
     - 8.34 fC
     - no limit
   * - sg13g2_dfrbpq_1, least over its storage nodes
     - 9.05 fC
     - 7.14 fC
     - no limit

The least charge of the cell is that of X1 at the opening of the write
window (CLKDA rise), while the stacks can still be turned by X1. It is half
the reference's least, so X1 and X1B are the nodes of the next revision
(doc/design_review.rst, section 4, finding D1). The late strikes that
upset pull CLKB up, or CLKD down, so that the evaluation opens again and X1
takes the late D while the stacks are still open. The runs took 606 runs and
239 core-seconds at tt, and 675 runs and 252 core-seconds at ss.

5. Layout
=========

The stick diagram is not drawn. Each node joins its NMOS and PMOS drains in
its contact column, so a node column blocks every Metal1 track from rail to
rail. Only Metal2 and a GatPoly strap cross it. Metal2 lines must keep M2.b
(0.21 um), so no more than five run over a column, on every other track, and
a strap can pass under the node column only where no gate stands beside it
on its track. A node column therefore passes at most six nets.

With the enables of section 2 as first drawn up (CLKD, CLKC, P and PB to all
eight stacks, X1 and X1B to two nodes each), a search over every order of the
four node columns, every side of each node's stacks and every place of the
front end and the second buffer found no floorplan with fewer than eight
nets over one of the two inner node columns. The stack regions of section 2,
with the NMOS enables and X1L made inside them, bring the count to six or
fewer. The floorplan chosen on that count places the node columns in the
order N0, N1, N3, N2, ten or more columns apart, and is estimated at about
87 sites (front end 24, second buffer about 14, DICE and stacks about 49).
Its routing was still being searched when this page was written. The width
goal of 42 sites (76.21 um2) cannot be met by a one-row stick diagram of
this circuit.

A contact column takes the width of the wider gate beside it, so a rail
contact between two 0.15 um gates (the DICE transistors, or the long devices
of CLKL) would hold a 0.16 um contact in a 0.15 um diffusion, against the
kit's rule Cnt.c. The stick writer stops on such a column (a contact needs a
gate of at least 0.30 um beside it), which is why MNL0 and MPL0 are 0.30 um
wide and why each DICE transistor must share its rail contact with a wider
gate.

6. Open design decision
=======================

The review of the write pulse (doc/design_review.rst, section 4) found that
the write window outlasts the evaluation window. While the stacks are still
open after the CLKB fall, X1 is held by INV2 alone (finding D1), and a strike
on CLKB, CLKD, CLKI or CLKC can reopen the evaluation or precharge X1 and
write a D that changed after the hold time (finding D2). The write needs
about 120 ps (tt) to 160 ps (ss) after the window opens, while the evaluation
window leaves 80 ps (tt) and 130 ps (ss) after the CLKDA rise. Two ways out
are open.

1. Lengthen the CLKB chain by two inverters and end the pulse before the
   CLKB fall, so that every write lies inside the evaluation window. The
   hold grows by about two inverter delays, past its limit at both corners.
   A trial of this way on variants of the schematic (with the pulse enable
   next to the node and a fast CLKL rise), made by a scratch script that was
   not kept, with benches/dice_ddff_1_write.sp, did not
   write at tt and ff when the windows were 196 ps (NMOS stacks) and 160 ps
   (PMOS stacks) long. The windows that wrote at all four corners ended
   155 to 210 ps after the CLKB fall at tt even with four more inverters in
   the CLKB chain, so this way costs far more hold than two inverters.
2. Keep the window and gate the front end from the second buffer as well: a
   transistor in series with the evaluation stack, driven by a copy of CLKB
   made in the second buffer, and one in series with the precharge, so that
   no net of one buffer can reopen or reset X1. This adds about eight
   transistors and a fourth transistor to the evaluation stack, and leaves
   X1 as soft as INV2 makes it for the rest of the write window. A trial on
   a variant of the schematic, made by the same kind of scratch script
   (CLKBB from CLKE through three inverters of 0.30 um by 0.20 um, 0.84 um
   in the evaluation stack, the precharge transistor gated by CLKE), gave a
   hold of 123 ps (tt) and 206 ps (ss), D to Q of 1.01 and 0.94 of the
   reference's, a window margin of 22 % and 27 % and a charge-sharing margin
   of 298 mV and 265 mV. In the late case at tt CLKB and CLKD no longer
   upset the cell, but CLKC (23.6 fC and 27.8 fC) and CLKI (60.5 fC) did,
   which was not looked into further.

Findings D3, D5 and D6 have fixes that fit either way: the pulse enable next
to the node and the data transistor at the rail, so that the inner stack
diffusions are cut off from the node outside the pulse and the nodes do not
kick X1, and a slow fall only for CLKL. The cell is drawn once the choice has
been reviewed.

7. Rules from the second review
===============================

The rules below come from the cases of the second review of the plan
(doc/design_review.rst, section 2). Each stays in signoff/pending until its
cell and bench have run on the extracted netlist.

1. No single net may enable more than one write stack (case S2). Each write
   stack has two series enable devices driven from separate clock buffers,
   so that one strike on an enable net or on CLKI cannot write all four
   nodes. dice_ddff_1 has the two series enables, CLKC, CLKDA or CLKDB from
   the first buffer and PB, PLA or PLB from the second (section 2), but each
   enable net serves two or four stacks, so it meets the rule only in the
   reading of its second sentence, that no single net can open a stack on
   its own. A strike on CLKB or CLKD can still write a late D (section 6).
2. In dice_ddffr_1, each reset pull-down has its own inverter (case S2), so
   that one strike on an inverter output cannot pull down both nodes of a
   sensitive pair.
3. The SEU bench strikes the write-enable nets, CLKI and the reset inverter
   outputs as well as the storage nodes, each with D opposite to the stored
   value (case S2), and counts them in the upset row. The bench does so for
   every cell whose ``[seu]`` table sets ``data = "opposite"``
   (doc/seu/seu.rst).
4. The sensitive pairs held to rule H.1 are (N0, N2), (N1, N3) and, for each
   node Ni, its NMOS drain with the PMOS drain of N(i-1) (case S4). The
   double strikes of section 3 confirm this list and add no pair. The
   hardening deck takes one kind of diffusion of a net as NET/n or NET/p
   (benches/hardening/README.rst).
5. The SEU bench strikes X1 and X1B at several times while the write stacks
   are enabled, for both captured values, and reports the least critical
   charge over all strike times (case S5). For dice_ddff_1 the window opens
   at the CLKDA rise and closes at the PLA fall (``window_nets``), and X1
   and X1B are struck at ten times in it.

dice_ddffr_1 adds RESET_B, which forces the four nodes and X1 to the reset
state with separate devices per node. It is not drawn.
