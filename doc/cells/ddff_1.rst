=======
ddff_1
=======

1. Function
===========

ddff_1 is a dual-dynamic-node flip-flop of drive strength 1. Q takes the
value of D at the rising edge of CLK. It is a row cell of 37 sites on the
kit's CoreSite (17.76 um by 3.78 um, 67.13 um2) with 29 transistors. The
circuit, the sizes and the layout are described in
doc/cells/ddff_1_design.rst. The ports are listed in the table below.

.. list-table:: Ports of ddff_1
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

The cell samples D in a short window after the CLK rise, so its setup time
is negative and its hold time is positive. X2 is a dynamic node while CLK is
low, and a stored one is kept only for a limited CLK-low time (section 3).
Inputs may be driven with slews up to 1.263 ns and Q loaded up to 0.18 pF,
the limits stated in the Liberty. The write bench
benches/write/run_write.py, run outside signoff on 2026-12-21 with its
mismatch samples left out, captured 1, 1, 0, 0, 1, 0, 1 right with the tt,
ss and ff models at 1.08 V and 1.32 V by -40 C and 125 C, and at tt 1.2 V
25 C, with CLK and D from kit buffers and on 1.263 ns ramps.

2. Characteristics
==================

The figures of ddff_1 come from its Liberty, lib/tt/scstick_tt.lib and
lib/ss/scstick_ss.lib, written by ``make lib`` (``scstick char ddff_1
--corner tt,ss`` on build/extracted/ddff_1.spice) and compared with fresh
ngspice runs by the arcs check of ``signoff run signoff/scstick.toml``. The
figures of sg13g2_dfrbpq_1 are the entries of the kit's Liberty
(sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib) at
the same grid point. Every entry is taken at a CLK and D slew of 18.6 ps and
23.4 fF on Q, tt at 1.2 V and 25 C and ss at 1.08 V and 125 C. The figures
are listed in the table below.

.. list-table:: ddff_1 beside sg13g2_dfrbpq_1 (Liberty entries)
   :header-rows: 1
   :widths: 34 16 18 16 16

   * - Figure
     - ddff_1 tt
     - dfrbpq_1 tt
     - ddff_1 ss
     - dfrbpq_1 ss
   * - Area
     - 67.13 um2
     - 48.99 um2
     - 67.13 um2
     - 48.99 um2
   * - Clock-to-Q, Q rise / Q fall
     - 322 / 380 ps
     - 222 / 209 ps
     - 512 / 610 ps
     - 344 / 331 ps
   * - Setup, D rise / D fall
     - -73 / -94 ps
     - 113 / 113 ps
     - -117 / -141 ps
     - 191 / 179 ps
   * - Hold, D rise / D fall
     - 157 / 134 ps
     - -59 / -34 ps
     - 261 / 211 ps
     - -98 / -49 ps
   * - Minimum CLK pulse, high / low
     - 145 / 343 ps
     - 93 / 131 ps
     - 239 / 568 ps
     - 144 / 214 ps
   * - Leakage, mean of the states
     - 448 pW
     - 511 pW
     - 2115 pW
     - 2384 pW
   * - Pin capacitance, CLK / D
     - 2.58 / 1.45 fF
     - 2.77 / 1.42 fF
     - 2.48 / 1.36 fF
     - 2.59 / 1.35 fF
   * - Internal energy of a Q edge, rise / fall
     - 40.6 / 38.6 fJ
     - 25.5 / 26.4 fJ
     - 32.7 / 30.2 fJ
     - 20.3 / 21.0 fJ
   * - Internal energy of a CLK cycle, D = Q = 0
     - 35.1 fJ
     - 21.5 fJ
     - 28.7 fJ
     - 17.4 fJ

A negative setup means that D may change after the CLK rise and is still
captured. The hold of ddff_1 is about the length of its sampling window.
The minimum CLK low is the time X1 needs to be precharged. A clock cycle
costs ddff_1 more energy than the reference, because the clock buffer and
the three-inverter chain switch at every edge. With D = Q = 1, X1 is also
discharged and precharged in every cycle, and the cycle costs 59.2 fJ at tt
and 47.4 fJ at ss. Leakage of the eight states lies between 428 and 484 pW
at tt and between 1458 and 2653 pW at ss.

3. Specification figures
========================

The figures of the specification are measured by the benches ddff_1_timing,
ddff_1_retention and ddff_1_glitch inside ``signoff run
signoff/scstick.toml`` on the extracted netlist, with sg13g2_dfrbpq_1 read in
place from the kit's SPICE netlist for the D-to-Q ratio. The values were read
from build/signoff/scstick/spec/values.csv and the bench logs of the full
run of ``make signoff`` on the work tree of the commit that searches each
constraint from both earlier D changes (2026-12-21), in which every failing
item of the spec check was listed. They are listed in the table below.

.. list-table:: Specification rows of ddff_1
   :header-rows: 1
   :widths: 40 16 16 16 12

   * - Row
     - tt
     - ss
     - Limit
     - Status
   * - D to Q over the reference's (setup plus clock-to-Q)
     - 0.872 (285 / 327 ps)
     - 0.885 (469 / 530 ps)
     - at most 0.6
     - pending
   * - Hold at the smallest slews
     - 157 ps
     - 261 ps
     - 120 ps tt, 250 ps ss
     - pending
   * - Window margin at CLK slew 1.263 ns
     - 23.1 %
     - 27.4 %
     - at least 20 %
     - met
   * - Stored one after a 1.263 ns CLK fall
     - kept
     - kept
     - kept
     - met
   * - Lowest X1 after charge sharing above INV1's threshold
     - 479 mV
     - 432 mV
     - at least 200 mV
     - met
   * - Longest CLK low that keeps a one, 125 C, least of five models
     - 14.6 us
     - 15.1 us
     - at least 1 us
     - met
   * - Lowest Q when a one is captured over a one
     - 99.97 %
     - 99.97 %
     - at least 90 %
     - met
   * - Area
     - 67.13 um2
     -
     - at most 47.18 um2
     - pending

The D-to-Q ratio compares the extracted ddff_1 with the kit's schematic
netlist of the reference, which has no wiring load, so it favours the
reference. The retention time is set by the fs model. At tt, ss, sf and ff
the one was kept for the whole 100 us of the bench at both supplies. A
stored zero is not at risk, because a rising X2 only turns MP2 off (one run
at fs and 125 C kept Q within 1 uV of VSS for 100 us). The pending rows and
their reasons are in signoff/pending.

4. Single-event upset
=====================

The critical charge of each storage node was measured by the bench
ddff_1_seu in a local ``signoff run signoff/scstick.toml`` on the sources of
this page's commit (2026-12-20), with sg13g2_dfrbpq_1 read in place from the
kit in the same run. ``scstick seu ddff_1`` wrote the report from that run
(doc/seu/ddff_1.txt, method in doc/seu/seu.rst). The least charge of each
node over both clock phases and both stored values is listed in the table
below, in fC.

.. list-table:: Least critical charge per node (extracted ddff_1, kit schematic reference)
   :header-rows: 1
   :widths: 30 35 17 18

   * - Node
     - Where it is least
     - tt
     - ss
   * - ddff_1 X2
     - CLK low, one stored
     - 2.51
     - 2.28
   * - ddff_1 X1
     - in the window, one stored
     - 5.97
     - 4.89
   * - ddff_1 QB
     - CLK low, one stored
     - 12.0
     - 8.72
   * - ddff_1 X1B
     - in the window
     - 16.3
     - 13.3
   * - ddff_1 Q
     - CLK low, one stored
     - 49.5
     - 39.9
   * - dfrbpq_1 net6
     - CLK high, zero stored
     - 9.05
     - 7.14
   * - dfrbpq_1 net5
     - CLK low, one stored
     - 10.7
     - 8.47
   * - dfrbpq_1 net2
     - CLK low, one stored
     - 11.0
     - 7.75
   * - dfrbpq_1 net4
     - CLK high, one stored
     - 38.8
     - 31.0

The least charge of ddff_1 is 0.277 of the reference's at tt and 0.319 at ss,
against a limit of at least 1.0 (row ddff_1_qcrit_ratio, pending). With CLK
low X2 floats at VDD while a one is stored, and 2.5 fC pulls it low enough
for MP2 to overpower the QB keeper. X2 stays dynamic in ddff_1, the circuit
of the plan. ddffx2d_1 splits X2 into two copies driving series pull-ups,
and dice_ddff_1 replaces X2 with DICE storage, so those cells harden it.
The hardening deck rules/hardening.drc finds no marker in ddff_1, which
lists no sensitive pair.

5. Characterisation
====================

The Liberty holds 5 by 5 delay, slew and energy tables over CLK slews of
18.6 ps to 1.263 ns and loads of 1 fF to 180 fF, 3 by 3 setup and hold
tables over slews of 18.6 ps to 1.263 ns, the minimum pulse width of CLK
high and low, the pin capacitances and the leakage of all eight states of
CLK, D and Q. Thresholds are the kit's (50 % for delays, 20 % to 80 % for
slews) with straight input ramps. A constraint is the last data time at
which clock-to-Q is within 10 % of its settled value and Q ends right, found
to 1 ps in a fixed bracket. Every constraint and width run, and the run that
gives the settled value, starts from the levels that an earlier cycle left
on every net of the cell: a capture of the stored value with D at that
value, D then at the level the run starts with, and 2.5 ns in each CLK
phase. Where D must change after that capture, it is changed once 0.75 ns
after the CLK rise and once in the middle of CLK low, the search is done
from each, and the Liberty states the worse result. A CLK low pulse starts
from CLK high, so its D change can only lie in CLK high. The two changes
leave S0 and S1 of the X1 stack at different levels (0.19 V and -0.11 V at
ss in the ``make lib`` run below). Which of them gives the longer hold
depends on the corner and the D slew. For a rising D it is the change in CLK
low at every ss entry, and the change in CLK high at 1.263 ns D slews at tt
and ff. The bench benches/constraints/run_constraints.py searches the setup
of a rising D at 18.6 ps slews, and the hold of a rising D at the four
corner slews after either change, with the earlier cycle inside each run.
The row ddff_1_constraints holds the Liberty to them within 5 % or 2 ps. The
Verilog model verilog/ddff_1.v takes its delays, setup, hold and widths from
the tt Liberty at the grid point of section 2.

``scstick char`` prints its runs and core-seconds per corner, and writes
them per job in build/char/ddff_1/CORNER/jobs.txt. The run of ``make
lib`` that wrote the committed Liberty took 603 runs at tt and 664 at ss,
and 161 and 222 core-seconds with eight workers on an 8-core machine (ff at
1.32 V and -40 C, for the routed block, took 617 runs and 158), against a
budget of 120 per corner. The miss is listed in signoff/pending.
