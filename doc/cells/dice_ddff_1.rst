============================
dice_ddff_1 and dice_ddffr_1
============================

1. Function
===========

dice_ddff_1 is a rising-edge flip-flop (Q takes the value of D at the rising
edge of CLK) that keeps its stored value through a single event on any one
node. Its schematic is the size table cells/dice_ddff_1.toml (69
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

Every node has a pull-up and a pull-down stack of its own. From the node
outward, each stack holds a data transistor (gate X1 for N0 and N2, X1B for N1
and N3), an enable from the first clock buffer (CLKD for the pull-down
stacks, CLKC for the pull-up stacks) and an enable from the second clock
buffer at the rail (P and PB). The NMOS stacks are 0.50 um wide and the PMOS
stacks 0.84 um. No two stacks share a transistor or an inner node, so no
conducting path joins two nodes, and X1 and X1B reach the stacks on gates
only.

The second clock buffer makes the write pulse. It is fed from CLK by its own
inverter MNM and MPM (sized as CLKN), then MNE and MPE drive CLKE, three long
devices in series on each side (0.15 um by 0.50 um) drive the slow copy
CLKL, PB is CLKE NAND CLKL and P is its complement. P is high from the CLKE
rise until the CLKL fall has passed the NAND, and there is no pulse at the
CLK fall. The stacks conduct only while CLKD (CLKC) and P (PB) overlap, from
the CLKD rise to the P fall. CLKE is restored by two inverters, so the pulse
width does not follow the CLK slew. The deck benches/dice_ddff_1_write.sp
(its first lines say how it is run) writes 0, 1, 0, 0, 1, 1, 0 through seven
edges, and the schematic wrote them correctly at tt, ss and ff (1.32 V,
-40 C), and at ss with a CLK ramp of 1.58 ns. A one captured over a one left
Q above 99.9 % of VDD. The window it measured is given in the table below.

.. list-table:: Write window in the schematic, CLK ramp 18.6 ps (0 to 100 %)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event, after the CLK rise
     - tt
     - ss
     - ff
   * - CLKD rise (window opens)
     - 160 ps
     - 249 ps
     - 107 ps
   * - CLKB fall (evaluation ends)
     - 210 ps
     - 334 ps
     - 139 ps
   * - P fall (window closes)
     - 524 ps
     - 717 ps
     - 353 ps

The window starts at the CLKD rise, as the X2 pull-down of ddff_1 does, and
closes 210 to 390 ps after the CLKB fall, when X1 no longer moves. With the
1.58 ns CLK ramp at ss the overlap is 341 ps. In earlier runs of the same
deck, a pulse made with two long devices in series in place of three failed
to write at ss at 176 ps of overlap, and one long device of 0.50 um failed at
every corner.

A strike on a net of one clock buffer can open only that buffer's enables.
With CLK low, a strike that raises CLKI runs the first buffer through a
whole edge and X1 evaluates D, but P stays low and nothing is written. With
CLK high, after the pulse, a strike that lowers CLKI lets X1 precharge and
evaluate D again, but P is low. A strike on P, PB or a net of the second
buffer with CLK high writes the captured value again from X1 and X1B, which
no longer follow D. With CLK low, CLKD and CLKC keep the stacks off.

3. Sensitive pairs
==================

Each node Ni has two kinds of diffusion. A strike on its NMOS drains (Ni/n)
can only pull Ni down and one on its PMOS drains (Ni/p) can only push it up.
benches/seu/run_pairs.py struck the schematic with equal charges on two
kinds at once, for all 28 pairs of the eight kinds, in the middle of CLK low
and of CLK high with each stored value, at tt and ss (752 ngspice runs,
328 core-seconds, report doc/seu/dice_ddff_1_pairs.txt). No single strike
upset the cell at 200 fC, nor did a single strike of 200 fC on any of the 16
inner nodes of the write stacks. The pairs that upset are listed in the table
below with their least charge over both phases and stored values. Every
other pair held at 200 fC.

.. list-table:: Double strikes that upset the schematic, least charge
   :header-rows: 1
   :widths: 30 20 25 25

   * - Pair
     - Stored
     - tt
     - ss
   * - N0/n with N3/p
     - one
     - 3.27 fC
     - 2.47 fC
   * - N1/n with N0/p
     - zero
     - 5.51 fC
     - 4.06 fC
   * - N2/n with N1/p
     - one
     - 4.47 fC
     - 2.89 fC
   * - N3/n with N2/p
     - zero
     - 4.21 fC
     - 3.16 fC
   * - N0/n with N2/n
     - one
     - 6.43 fC
     - 4.68 fC
   * - N0/p with N2/p
     - zero
     - 9.75 fC
     - 6.98 fC
   * - N1/n with N3/n
     - zero
     - 8.85 fC
     - 6.53 fC
   * - N1/p with N3/p
     - one
     - 9.68 fC
     - 6.98 fC

The result is the list of rule 4 in section 6. It is written in the
``[hardening]`` table of the cell, where N0 with N2 and N1 with N3 are taken
whole, and rules/hardening.drc holds each pair 2.0 um apart (rule H.1). The
pairs of neighbouring nodes of opposite kind upset at the least charge.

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
     - 387 / 379 ps
     - 608 / 604 ps
     - no limit
   * - Setup, D rise / D fall
     - -89 / -70 ps
     - -149 / -107 ps
     - no limit
   * - Hold, D rise / D fall
     - 157 / 126 ps
     - 260 / 193 ps
     - 120 ps (tt), 250 ps (ss)
   * - D to Q over sg13g2_dfrbpq_1's
     - 0.945
     - 0.939
     - at most 1.0
   * - Window margin at a 1.263 ns CLK slew
     - 29.5 %
     - 33.1 %
     - at least 20 %
   * - Stored one kept through a 1.263 ns CLK fall
     - yes
     - yes
     - yes
   * - Charge-sharing margin of X1
     - 438 mV
     - 382 mV
     - at least 200 mV

The hold is set by the front end, as in ddff_1, and is already past its
limit before any wiring is added. D to Q has about 6 % left at both corners,
which the wiring of a drawn cell is likely to take.

The SEU bench was run on the schematic with ``python3 benches/seu/run_seu.py
--cell dice_ddff_1 --schematic --corner tt`` (and ss). Every strike is made
with D opposite to the stored value, on the four nodes, X1, X1B, CLKI, CLKD,
CLKC, P, PB and Q, in the middle of CLK high (CLK high for 2.5 ns, so that
the strike comes after the write window) and of CLK low, with each stored
value. X1 and X1B are also struck at ten times of the write window while the
opposite value is captured.

.. list-table:: dice_ddff_1 critical charge on the schematic
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Limit
   * - Strikes of the nodes, enables, CLKI and Q that upset at 200 fC
     - 0 of 48
     - 0 of 48
     - 0
   * - X1 in the write window, least
     - 4.44 fC
     - 3.69 fC
     - no limit
   * - X1B in the write window, least
     - 9.46 fC
     - 6.78 fC
     - no limit
   * - sg13g2_dfrbpq_1, least over its storage nodes
     - 9.05 fC
     - 7.14 fC
     - no limit

The least charge of the cell is that of X1 early in the write window, while
the stacks can still be turned by X1. It is half the reference's least, so
X1 and X1B are the nodes of the next revision (doc/seu/seu.rst, section 7).

5. Layout
=========

The stick diagram is not drawn. A first floorplan placed the four nodes in
groups of six columns (node contacts 2.88 um apart, which meets rule H.1),
but it does not route in one row with Metal1 and Metal2. Each node joins its
NMOS and PMOS drains with a vertical Metal1 in its contact column, which
blocks every Metal1 track there. Metal2 lines must keep M2.b (0.21 um), so no
more than five run over a column, on every other track. The four enables
CLKD, CLKC, P and PB reach all eight stacks, X1 and X1B reach two nodes each,
and the DICE ring needs one node net across the whole group in any
left-to-right order. About ten nets cross the middle of the DICE in that
floorplan. A floorplan that keeps the enables of two stacks local (two stacks
sharing a rail contact, joined by poly straps and short Metal1) is being
tried. The width goal of 42 sites (76.21 um2) cannot be met by either, since
the DICE and its stacks alone take about 25 columns beside the 24 of the
front end and about 14 of the second clock buffer.

6. Rules from the second review
===============================

The rules below come from the cases of the second review of the plan
(doc/design_review.rst, section 2). Each stays in signoff/pending until its
cell and bench have run on the extracted netlist.

1. No single net may enable a write stack on its own (case S2). Each write
   stack has two series enable devices driven from separate clock buffers,
   so that one strike on an enable net or on CLKI cannot write all four
   nodes. dice_ddff_1 does so with CLKD or CLKC from the first buffer and P
   or PB from the second (section 2).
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
   at the CLKD rise and closes at the P fall (``window_nets``), and X1 and
   X1B are struck at ten times in it.

dice_ddffr_1 adds RESET_B, which forces the four nodes and X1 to the reset
state with separate devices per node. It is not drawn.
