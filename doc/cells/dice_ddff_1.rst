============================
dice_ddff_1 and dice_ddffr_1
============================

1. Function
===========

dice_ddff_1 is a rising-edge flip-flop (Q takes the value of D at the rising
edge of CLK) that keeps its stored value through a single event on any one
storage node, once a write has settled (section 5). Its schematic is the size table cells/dice_ddff_1.toml (84
transistors) and its layout the stick diagram cells/dice_ddff_1.stk, wired by
scstick/route.py from the placement cells/dice_ddff_1.place.stk. The ports
are listed in the table below.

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
     - 1.2 V (1.08 V to 1.32 V) and ground, -40 C to 125 C

2. Circuit
==========

The front end is that of ddff_1 (doc/cells/ddff_1_design.rst). The first
clock buffer (CLKN, CLKI, CLKC, CLKD, CLKB) opens the evaluation of X1 at the
CLKI rise and closes it at the CLKB fall. X1 is precharged through MP0 (gate
CLKI) and MP0D, and INV1 with the weak INV2 hold X1 and X1B while CLK is
high. X2 and INV3-4 of ddff_1 are replaced by a four-node dual interlocked
storage cell (DICE) with nodes N0 to N3. N0 and N2 hold the stored value, N1
and N3 its complement, and Q is driven from N1 by the inverter MNQ and MPQ.

A second clock buffer is fed from CLK by its own inverter MNM and MPM, and
MNE and MPE drive CLKE, which has the timing of CLKI. From CLKE it makes the
nets listed below.

- CLKL = not CLKE, which falls slowly through five NMOS of 0.30/0.50 um in
  series and rises through one PMOS of 0.30/0.13 um.
- PB = CLKE NAND CLKL, the write pulse, low from the CLKE rise until the
  CLKL fall has passed the NAND. There is no pulse at the CLK fall.
- CLKBB = not CLKE after three inverters of 0.30/0.34 um, a copy of CLKB.

The evaluation stack from X1 to VSS is MN0 (CLKI), MN2 (D), MN1 (CLKB) and
MN1B (CLKBB), 0.94 um wide, so it conducts only while nets of both buffers
allow it. D is second from X1, so that with D low X1 shares its charge with
S0 only. MP0D is gated by CLKE, so X1 is precharged only while CLKI and CLKE
are both low. A net of one buffer alone can neither reopen the evaluation
nor reset X1 while CLK is high.

Node Ni is pulled up by MPDi (gate N(i-1)) and pulled down by MNDi (gate
N(i+1)), both 0.15 um wide. Every node has its own pull-up and pull-down
write stack of three series transistors, 0.50 um (NMOS) and 0.84 um (PMOS)
wide. The order from the node outward is given in the table below.

.. list-table:: Write stacks of node Ni
   :header-rows: 1
   :widths: 16 28 28 28

   * - Stack
     - At the node
     - Middle
     - At the rail
   * - Pull-down
     - MNVi (PLA or PLB)
     - MNWi (data)
     - MNAi (CLKDA or CLKDB)
   * - Pull-up
     - MPVi (PB)
     - MPWi (data)
     - MPAi (CLKC)

The data gate is X1 for N0, X1B for N1 and N3, and X1L = not X1B for N2. The
stacks form two regions, A (N0 and N1) and B (N2 and N3), and each region
makes its own NMOS enables CLKDA (or CLKDB) = not CLKC and PLA (or PLB) = not
PB. No two stacks share a transistor or an inner net, and X1, X1B and X1L
reach the stacks on gates only. The stacks conduct from the CLKDA rise to the
PLA fall in region A. Outside the pulse the transistor next to the node is
off, so the node's swing does not reach the data gate.

The five CLKL pull-down devices set the pulse long enough for the extracted
cell to finish its write at -40 C and at 1.08 V, where the stacks are
slowest. The write window (CLKDA rise to PLA fall) of the extracted cell is
723 ps at tt and 1277 ps at ss in the SEU bench (18.6 ps CLK ramp, report
doc/seu/dice_ddff_1.txt). A CLK fall ends the pulse through CLKE, so a short CLK high
cuts it once the nodes have been written.

The bench benches/write/run_write.py captures 1, 1, 0, 0, 1, 0, 1 on the
extracted cell, so that each value is written over each value. CLK and D
come from sg13g2_buf_1 behind 200 ohm, or from straight 1.263 ns ramps, and
Q drives sg13g2_inv_1 and 1 fF. A capture is right when Q is within 10 % of
its rail just before the next CLK ramp. The points are listed in the table
below. The signoff rows dice_ddff_1_write and dice_ddff_1_write_mismatch
allow no wrong capture.

.. list-table:: Points of the write bench
   :header-rows: 1
   :widths: 30 70

   * - Signoff corner
     - Points, each with both drives
   * - tt
     - tt and ff models at 1.08 and 1.32 V by -40 and 125 C; tt at 1.2 V,
       25 C; 40 mismatch samples (mos_tt_mismatch, seeds 1 to 40) at tt,
       1.2 V, 25 C
   * - ss
     - ss models at 1.08 and 1.32 V by -40 and 125 C

On the schematic, the deck benches/dice_ddff_1_write.sp (its first lines say
how it is run) writes 0, 1, 0, 0, 1, 1, 0 right at tt, ss and ff (1.32 V,
-40 C) with tr = 20 ps.

3. Sensitive pairs
==================

Each node Ni has two kinds of diffusion. A strike on its NMOS drains (Ni/n)
can only pull Ni down and one on its PMOS drains (Ni/p) can only push it up.
benches/seu/run_pairs.py struck the schematic in the middle of CLK low, with
D opposite to the stored value, with equal charges on two kinds at once, at
tt and ss (1422 ngspice runs, 829 core-seconds, report
doc/seu/dice_ddff_1_pairs.txt). The charges are bisected from 1 fC to 200 fC
to 10 %. No single strike of 200 fC upset the cell, on a node, an inner stack
net or a clock net. The node pairs that upset are listed in the table below
with their least charge. Every other node pair held at 200 fC.

.. list-table:: Node pairs that upset the schematic, least charge in CLK low
   :header-rows: 1
   :widths: 30 20 25 25

   * - Pair
     - Stored
     - tt
     - ss
   * - N0/n with N3/p
     - one
     - 3.19 fC
     - 2.29 fC
   * - N1/n with N0/p
     - zero
     - 4.44 fC
     - 3.19 fC
   * - N2/n with N1/p
     - one
     - 4.44 fC
     - 2.93 fC
   * - N3/n with N2/p
     - zero
     - 3.19 fC
     - 2.29 fC
   * - N0/n with N2/n
     - one
     - 6.18 fC
     - 4.44 fC
   * - N0/p with N2/p
     - zero
     - 8.61 fC
     - 6.18 fC
   * - N1/n with N3/n
     - zero
     - 7.29 fC
     - 5.24 fC
   * - N1/p with N3/p
     - one
     - 9.35 fC
     - 6.71 fC

The node pairs are the list of rule 4 in section 7. It is written in the
``[hardening]`` table of the cell, and rules/hardening.drc holds each pair
2.0 um apart (rule H.1). The inner stack nets add 64 pairs that upset, from
2.93 fC (VP2 with N3/n, at ss): a strike that drives an inner net past its
rail turns on the pulse enable between it and the node, although that enable
is off. Pairs of one net of each clock buffer upset from 8.61 fC. These pairs
are not in the ``[hardening]`` table, because the deck finds a net by its
label and an inner net of shared diffusion has no Metal1 to carry one
(finding D3 of doc/design_review.rst).

4. Characteristics
==================

The figures of dice_ddff_1 come from its Liberty, lib/tt/scstick_tt.lib and
lib/ss/scstick_ss.lib, written by ``make lib`` (``scstick char dice_ddff_1
--corner tt,ss,ff`` on build/extracted/dice_ddff_1.spice) and compared with
fresh ngspice runs by the arcs check of ``signoff run signoff/scstick.toml``,
which passed (114 of 114 items) in the full run of ``make signoff`` on the
work tree of the commit that searches each constraint from both earlier D
changes (2026-12-21). Each delay run of this cell
first captures the stored value one cycle earlier (``prior_edge`` in the
``[char]`` table), because the inner nets of the write stacks keep what the
last write left. The figures of
sg13g2_dfrbpq_1 are the entries of the kit's Liberty at the same grid point,
as in doc/cells/ddff_1.rst. Every entry is taken at a CLK and D slew of
18.6 ps and 23.4 fF on Q. As for every cell, each constraint and width run
starts from the levels that an earlier cycle left on every net
(doc/cells/ddff_1.rst, section 5). The figures are listed in the table
below.

.. list-table:: dice_ddff_1 beside sg13g2_dfrbpq_1 (Liberty entries)
   :header-rows: 1
   :widths: 34 16 18 16 16

   * - Figure
     - dice_ddff_1 tt
     - dfrbpq_1 tt
     - dice_ddff_1 ss
     - dfrbpq_1 ss
   * - Area
     - 215.91 um2
     - 48.99 um2
     - 215.91 um2
     - 48.99 um2
   * - Clock-to-Q, Q rise / Q fall
     - 600 / 528 ps
     - 222 / 209 ps
     - 969 / 852 ps
     - 344 / 331 ps
   * - Setup, D rise / D fall
     - -101 / -130 ps
     - 113 / 113 ps
     - -161 / -200 ps
     - 191 / 179 ps
   * - Hold, D rise / D fall
     - 211 / 190 ps
     - -59 / -34 ps
     - 342 / 308 ps
     - -98 / -49 ps
   * - Minimum CLK pulse, high / low
     - 199 / 598 ps
     - 93 / 131 ps
     - 316 / 981 ps
     - 144 / 214 ps
   * - Leakage, mean of the states
     - 1190 pW
     - 511 pW
     - 4386 pW
     - 2384 pW
   * - Pin capacitance, CLK / D
     - 4.82 / 1.69 fF
     - 2.77 / 1.42 fF
     - 4.62 / 1.63 fF
     - 2.59 / 1.35 fF
   * - Internal energy of a Q edge, rise / fall
     - 186 / 162 fJ
     - 25.5 / 26.4 fJ
     - 143 / 123 fJ
     - 20.3 / 21.0 fJ
   * - Internal energy of a CLK cycle, D = Q = 0
     - 179 fJ
     - 21.5 fJ
     - 130 fJ
     - 17.4 fJ

The extracted cell is about 2.7 times slower from CLK to Q than the
reference at tt, and 1.5 times slower than its own schematic (399 / 357 ps
at tt in the timing bench, section 5). The enables CLKC and PB, X1B and X1L
run over most of the 57 um of the cell and are driven by the 0.30 um devices
of the schematic, so the write pulse and the data reach the far stacks late,
and CLKC, X1B and X1L settle more than 1 ns after the CLK fall at ss. The
minimum CLK low is the time the cell needs to be ready for the next edge.
Leakage of the eight states lies between 896 and 1454 pW at tt and between
3402 and 5294 pW at ss.

5. Specification figures
========================

The figures of the specification are measured by the benches
dice_ddff_1_timing, dice_ddff_1_write, dice_ddff_1_seu and
dice_ddff_1_hardening inside ``signoff run signoff/scstick.toml`` on the
extracted netlist, with sg13g2_dfrbpq_1 read in place from the kit's SPICE
netlist. They were read from the spec table and the bench logs of the full
run of ``make signoff`` on the work tree of the commit that searches each
constraint from both earlier D changes (2026-12-21). The schematic figures
come from runs of benches/timing/run_timing.py with ``--schematic`` (no
wiring) on the work tree of the commit that gave CLKL five pull-down
devices, with constraint runs from the .ic levels. They are listed in the table below.

.. list-table:: Specification rows of dice_ddff_1
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss
     - Schematic tt
     - Schematic ss
     - Limit
   * - D to Q over sg13g2_dfrbpq_1's
     - 1.526
     - 1.527
     - 0.984
     - 0.958
     - at most 1.0
   * - Hold
     - 211 ps
     - 342 ps
     - 145 ps
     - 224 ps
     - 120 ps (tt), 250 ps (ss)
   * - Window margin at a 1.263 ns CLK slew
     - 14.9 %
     - 16.5 %
     - 21.7 %
     - 23.4 %
     - at least 20 %
   * - Stored one kept through a 1.263 ns CLK fall
     - yes
     - yes
     - yes
     - yes
     - yes
   * - Charge-sharing margin of X1
     - 528 mV
     - 467 mV
     - 522 mV
     - 475 mV
     - at least 200 mV
   * - Wrong captures of the write bench
     - 0
     - 0
     - 
     - 
     - 0
   * - Wrong captures over 40 mismatch samples
     - 0
     - 
     - 
     - 
     - 0
   * - Strikes that upset at 200 fC (upset row)
     - 2
     - 2
     - 
     - 
     - 0
   * - Least pair spacing (rule H.1)
     - 2.58 um
     - 2.58 um
     - 
     - 
     - at least 2.0 um
   * - Markers of the hardening deck
     - 0
     - 0
     - 
     - 
     - 0

The window margin is measured to the first of the CLKB and CLKBB falls. D to
Q, hold, the window margin and the upset row fail on the extracted cell. The
window is 257 ps at tt and X1 takes 219 ps to fall to 10 % of VDD in it.
The mismatch samples run at tt only, in the bench's run of the tt corner.

The SEU bench (report doc/seu/dice_ddff_1.txt, written by ``scstick seu
dice_ddff_1`` from the same run) struck the four nodes, X1, X1B, X1L, CLKI,
CLKC, CLKDA, CLKDB, PB, PLA, PLB and Q in the middle of CLK high (CLK high for
4 ns, because PLA falls about 1.6 ns after the CLK rise at ss) and of CLK
low (CLK low for 4 ns, because CLKC and X1L of the extracted cell are still
moving 1 ns after the CLK fall at ss), with each stored value and D opposite
to it. With these phases none of the 64 cases per corner upset at 200 fC.
A run of the same bench outside signoff (2026-12-21) used the phases of
doc/seu/seu.rst, CLK high for 1.5 ns and low for 2 ns, and struck N0 to N3
and PB. At ss the four nodes held at 200 fC in both phases, and a strike on
PB in the middle of CLK low upset a stored one at 85.8 fC. At tt the middle
of the 1.5 ns CLK high falls inside the write pulse (PB at 0.40 V), where
the bench strikes no net. X1 and X1B were struck at ten times of the write window, and CLKN,
CLKI, CLKC, CLKD, CLKB, CLKDA and CLKDB in the late case, after the CLKB fall
with D changed at that fall. The least charges are listed in the table
below.

.. list-table:: Critical charge of the extracted dice_ddff_1
   :header-rows: 1
   :widths: 52 24 24

   * - Case
     - tt
     - ss
   * - Middle of CLK high (4 ns) and CLK low (4 ns), every struck net
     - > 200 fC
     - > 200 fC
   * - PB in the middle of a 2 ns CLK low, one stored (run outside signoff)
     - > 200 fC
     - 85.8 fC
   * - X1 in the write window, least
     - 11.0 fC
     - 9.33 fC
   * - X1B in the write window, least
     - 34.2 fC
     - 28.2 fC
   * - Late CLKC, least
     - 45.0 fC
     - 51.4 fC
   * - Late CLKN, CLKI, CLKD, CLKB, CLKDA, CLKDB
     - > 200 fC
     - > 200 fC
   * - sg13g2_dfrbpq_1, least over its storage nodes
     - 9.05 fC
     - 7.14 fC

A late strike on CLKC that upsets closes the PMOS stacks while the nodes are
still being written, and the cell keeps the old value, which is the late D.
It upsets at 200 fC with either value, and these are the two cases of the
upset row at each corner. No strike reopens the evaluation: the late CLKB
and CLKD strikes that wrote a late D into an earlier schematic (finding D2)
hold at 200 fC. X1 is least when struck at the CLKDA rise, where the window
opens. The runs took 681 runs and 505 core-seconds at tt, and 744 runs and
542 core-seconds at ss.

6. Layout
=========

The cell is 119 sites wide (57.12 um, 215.91 um2), against the width goal of
42 sites (76.21 um2). Its columns hold, from the left, the second clock
buffer (columns 0 to 26), the first buffer and the X1 stage (27 to 59), Q and
the region A enables (60 to 71), the N0 and N1 stacks (72 to 87), the N3 and
N2 stacks (93 to 109) and the region B enables (110 to 118). Every node joins
its NMOS and PMOS drains in its own column, which only Metal2 crosses, and
the enables CLKC and PB run on Metal2 rows 5 and 6 over the whole region.
The Metal2 rows of the template (doc/spec.rst, 0.41 um pitch) fit eight
lines between the rails where the Metal1 tracks fit five.

The stick diagram is written by ``python3 -m scstick.route
cells/dice_ddff_1.place.stk cells/dice_ddff_1.stk`` (also a rule of the
Makefile). The placement file holds the rows, gate contacts, poly straps, the
node and output columns, the CLKC and PB rows and a few Metal1 pieces grown
to the kit's least Metal1 area (M1.d). scstick/route.py wires every other net
on Metal1 tracks, Metal1 along columns and Metal2 rows, by negotiated
routing. It keeps Metal2 off rows 2 to 4 over the pins, so that each pin
keeps two routing grid points for a Via1, and keeps the Via1 of two nets
off adjacent rows of one column, which the extraction of signoff's lvs
joined although the kit's DRC passes them. tests/test_route.py checks that
the placement routes to the committed stick diagram.

The MPD2 and MPD0 devices stand apart from their nodes, MPD2 beside N1 and
MPD0 beside N3, with drains of their own that are wired to N2 and N0. So N1
and N3 stay inside their own regions, and only N0, N2, CLKC, PB and X1B cross
the middle of the cell. The pair spacings that rules/hardening.drc measures
on the layout are listed in the table below (``dice_ddff_1_hardening`` in the
signoff run). The deck finds no marker.

.. list-table:: Pair spacings of dice_ddff_1 (rule H.1, at least 2.0 um)
   :header-rows: 1
   :widths: 50 50

   * - Pair
     - Spacing
   * - N0 with N2 (the MPD0 and MPD2 drains)
     - 2.58 um
   * - N1 with N3
     - 5.89 um
   * - N0/n with N3/p
     - 9.97 um
   * - N1/n with N0/p
     - 3.59 um
   * - N2/n with N1/p
     - 9.97 um
   * - N3/n with N2/p
     - 3.59 um

The planted fault tests/faults/dice_pair_close.patch moves the MPD2 island
four columns towards the MPD0 island. The deck then measures 0.66 um for
N0 with N2, and the pair spacing row fails, as the faults check of the
signoff run confirms.


7. Open findings
================

The findings of the three reviews of this cell that are still open are listed
in doc/design_review.rst (sections 4 to 6) and in signoff/pending. The ones
that the next revision must answer are listed below.

- The wiring of the drawn cell makes its clock-to-Q 1.5 times that of its
  schematic. CLKC, PB, X1B and X1L need drivers sized for 30 to 45 um of
  wire, and CLKC, which also starts the CLKB chain, should drive the stacks
  from a copy of its own, so that the evaluation window does not follow the
  stack load.
- A strike on CLKL or PB can end the write pulse early, and one on CLKC can
  close the stacks during the write (G1, G2 and the late row of section 5). The cell then keeps its old value. A faster write, ending
  well before the CLKB fall, shortens the time in which this can happen.
- Strikes on CLKBB, CLKB and CLKI during the evaluation stop the discharge
  of X1 (G4), and the bench does not strike the evaluation clocks inside the
  evaluation window.
- The inner stack nets make 64 more sensitive pairs, which the hardening deck
  cannot name (D3).

8. Rules from the second review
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
   its own. The same holds for the evaluation of X1, which needs CLKB and
   CLKBB.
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
