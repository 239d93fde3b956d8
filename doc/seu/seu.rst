..
   ---------------------------------------------------------------------------
   seu.rst      critical charge of the ddff and dice cells
   ---------------------------------------------------------------------------

=================================
Critical charge of the ddff cells
=================================

1. Scope
========

This page gives the critical charge of every storage and dynamic node of
ddff_1 and ddff_slp_1, and of the storage nodes of the kit's
sg13g2_dfrbpq_1, as the bench benches/seu/run_seu.py measures it on the
extracted netlists. The least charge of ddff_1 over that of the reference is
the figure ddff_1_seu.qcrit_ratio of the specification row
ddff_1_qcrit_ratio, which asks for at least 1.0. Section 7 gives the figures
of dice_ddff_1 from the signoff run.

All figures on this page come from runs of the bench outside ``signoff
run``, on build/extracted/CELL.spice of the work tree at commit bddee9d with
the files of this page's change added. The commands are listed below, each
run with --folder under build/seu/runs. One run
was repeated with the environment that signoff hands a command bench (the
header and cells.spice of the ddff_1_timing run at tt) and printed the same
figures.

.. code-block:: sh

   python3 benches/seu/run_seu.py --cell ddff_1 --corner tt
   python3 benches/seu/run_seu.py --cell ddff_1 --corner ss
   python3 benches/seu/run_seu.py --cell ddff_slp_1 --corner tt
   python3 benches/seu/run_seu.py --cell ddff_slp_1 --corner ss

``scstick seu CELL`` writes build/seu/CELL.txt from the output that ``signoff
run`` keeps of the bench, and runs no simulation of its own. Section 5 of
that report gives the pair spacing that the bench CELL_hardening printed in
the same run (build/signoff/scstick/spec/CELL_hardening/CORNER/command.log,
one per corner although the deck reads no corner). A cell with ``pairs = []``
is reported as listing no sensitive pair. The report fails on a missing log,
on a line of neither bench's form, and on a pair of the cell source without
its spacing line.

2. Method
=========

2.1 Strike
----------

A current source between the struck node and VSS carries

   I(t) = Q / (tf - tr) * (exp(-t / tf) - exp(-t / tr)),  tr = 5 ps, tf = 50 ps.

The source is a PWL of 15 points on this curve, spaced geometrically from
0.5 ps to 400 ps after the start and scaled so that its area is Q exactly.
ngspice puts a time point on every corner of a PWL, so the whole charge
reaches the node at any step. An EXP source of the same shape delivered 3.6 %
too little at a 10 ps largest step. tests/test_seu.py strikes a 10 fF
capacitor with 5 fC in both directions and reads 0.7 V and 1.7 V from 1.2 V.

The current leaves a node at one and enters a node at zero. The level is that
of the node in the [char.state] entry of the cell for the phase and the stored
value, and Q is at the stored value. A run with no strike checks every
struck node within 25 % of VDD of that level at the strike time. The margin
is wide because X2 of ddff_1, floating at zero, is coupled to -0.14 V by the
CLK fall at tt. A node with no level in [char.state], such as a clock net,
is struck from the rail it is at in the run with no strike, and the run
fails where it is within 25 % of VDD of neither rail.

2.2 Clock and phases
--------------------

CLK and D have 18.6 ps slews, and Q carries 5 fF. CLK is high for 1.5 ns and
low for 2 ns. Each run starts from the .ic levels of a [char.state] entry and
passes through one real clock edge before the strike. The cases are listed in
the table below.

.. list-table:: Strike cases
   :header-rows: 1
   :widths: 14 28 30 28

   * - Phase
     - Start and D
     - Strike
     - Q is read at
   * - high
     - CLK low, the value stored, D at the stored value, CLK rises
     - 750 ps after the CLK rise, the middle of CLK high
     - the start of the CLK fall
   * - low
     - CLK high, the value stored, D at the stored value, CLK falls
     - 1 ns after the CLK fall, the middle of CLK low
     - the start of the next CLK rise
   * - window
     - CLK low, the value stored, D at the other value, CLK rises
     - at the shares of the window in window_shares (default a quarter, a
       half and three quarters)
     - the start of the CLK fall
   * - late
     - as for window, then D goes back to the stored value after the
       late_after fall
     - at the shares of the late window in window_shares
     - the start of the CLK fall

The window runs from the rise of its opening net to the fall of its closing
net (50 % points), read from a run with no strike. These are CLKI and CLKB
unless the [seu] table names others in window_nets. In the window phase only
the window nodes are struck, and the direction follows the level that the
capture drives the node to, that of the CLK-high state of the captured
value. The bench fails where the window does not close before the CLK-high
strike, or where the run with no strike does not keep or capture its value.

With ``data = "opposite"`` D is held at the value opposite to the stored
one at every strike, so that a strike that opens a write path stores the
wrong value. In CLK low D is at that value for the whole run. In CLK high D
is at the stored value at the rising edge, so that the edge keeps it, and
changes 100 ps before the strike (50 % point). The bench fails unless the
window has closed before the D ramp starts. The run with no strike must
still keep its value.

The late phase is run where the [seu] table lists late nets. The edge
captures the value opposite to the stored one, as in the window phase, and D
then goes back to the stored value. Its ramp starts where the late_after net
falls through VDD/2, which ends the evaluation window of the front end as
the timing bench measures it, so the 50 % point of D is 15.5 ps after that
fall. The late window runs from that point to the fall of the closing window
net, and the late nets are struck at its window_shares. A strike that turns
the evaluation stack on again or precharges X1 lets X1 take the late D, and
the write stacks, still open, then store it. Q is expected at the captured
value. A first run with no strike times the late_after fall and the closing
net. A second run with the late D and no strike must keep the captured value,
so D must change after the hold time of the cell, and the bench fails where
it does not or where the late window is empty. A late net with no level in
[char.state] is struck from the nearer rail at each strike time, and the run
fails only where the net is within 10 % of VDD of VDD/2. The usual 25 % is
too tight here because CLKB of the dice_ddff_1 schematic is still at about
18 % to 28 % of VDD at the first strike time.

The phase lengths follow from the slowest corner. At ss X1 reaches 90 % of
VDD 704 ps after the CLK fall in ddff_1 and 743 ps in ddff_slp_1 when a one
was stored, and X2 of ddff_slp_1 falls to 10 % of VDD 541 ps after the CLK
rise with a zero stored. With 1 ns phases the bench stopped on both nodes at
ss, because they were still moving at the strike.

2.3 Criterion and search
------------------------

A strike upsets the cell when Q is more than 10 % of VDD away from the rail
of the expected value (the stored one, or the captured one in the window
phase) at the end of the phase in which it falls. For a CLK-low strike that
is the next rising edge, where the flip-flops fed by Q sample it. For a
CLK-high strike it is the CLK fall, after which ddff_1 holds Q on the
floating X2 and the reference on its slave latch. In an earlier form of the
bench with 1 ns phases and a 10 ps step, reading Q at the next rising edge in
place of the CLK fall moved the CLK-high charges of ddff_1 by -0.7 % to
+2.3 % at tt and left its window charges and the reference's unchanged.

The critical charge is bisected in log space between 0.1 fC and 200 fC. The
top is tried first, and a node that does not upset there is reported as
"> 200 fC", printed as 200 with a note. Geometric midpoints follow until the
interval spans at most 1 %. The bottom is tried only when every charge tried
upset, and an upset at 0.1 fC fails the run. The figure is the least charge
seen to upset, at most 1 % above the boundary. A node that upsets takes 11
runs (12 where every charge tried upset) and one that does not takes one, and
a search stops with an error after 16 charges. The search assumes that a larger charge never upsets less. In the
window phase one search covers the three strike times, a charge upsetting
when it upsets at any of them, and the time that upset last is tried first.
The result is the least charge over the times.

2.4 Reference
-------------

sg13g2_dfrbpq_1 is read in place from the kit's
libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice with RESET_B at VDD. Its
storage nodes are named in the bench and checked in the kit netlist. They are
net6 and net4 of the master latch, which holds while CLK is high, and net5 and
net2 of the slave latch, which holds while CLK is low. Db, net1 and Q are
gate outputs and store nothing. The same strike, clock, load and criterion
apply. The reference has no window phase. Its netlist is the kit's schematic
netlist without wiring, while ddff_1 is extracted, which raises the charges
of ddff_1 against it.

2.5 Nodes of the cells
----------------------

The bench strikes the nodes of the [seu] table at the end of the cell's size
table, and a node or window net missing from the netlist fails the run. The
keys of the table are listed below. An unknown key or a value of another
form fails the run.

.. list-table:: Keys of the [seu] table
   :header-rows: 1
   :widths: 20 20 60

   * - Key
     - Default
     - Meaning
   * - nodes
     - none
     - nodes struck in CLK high and CLK low, schematic names
   * - window
     - []
     - nodes also struck inside the window, a subset of nodes
   * - data
     - not given
     - "stored" or "opposite", the level of D at the strikes. Where the key
       is given, the bench prints storage_upsets_200fc.
   * - window_nets
     - ["CLKI", "CLKB"]
     - the net whose rise opens the window and the net whose fall closes it
       (the second also closes the late window)
   * - window_shares
     - [0.25, 0.5, 0.75]
     - strike times as shares of the window and of the late window, rising,
       from 0 to 1
   * - late
     - []
     - nets struck in the late phase, schematic names, not necessarily in
       nodes
   * - late_after
     - none
     - the net whose fall starts the D ramp of the late phase, required
       with late
   * - high_ns
     - 1.5
     - CLK high of every run, in ns, above 0 and at most 10; the CLK-high
       strike falls in its middle

The figure storage_upsets_200fc counts the CLK-high, CLK-low and late cases
(node, phase and stored value) that upset at 200 fC. A late case is counted
because the strike stores a value that D did not present at the edge, although
it acts through an enable net. The search tries 200 fC first, so the count
comes from the searches with no further run. Each counted case is named in a
note, and the window cases are not counted. The tables of
ddff_1 and ddff_slp_1 read as below, with no key but nodes and window, so
their runs are those of sections 3 and 4.

.. code-block:: toml

   [seu]
   nodes  = ["X1", "X1B", "X2", "QB", "Q"]
   window = ["X1", "X1B"]

The inner nets of the series stacks of ddff_slp_1 (S0, S1, S2, S3 and P0)
are not counted as storage or dynamic nodes. They hold no value of the cell,
since the devices around them set their level again in every phase. In CLK
high after the window S0 is joined to X1 through MN0, so a strike on S0 is a
strike on X1 through a device (6.73 fC against 6.68 fC for X1 at tt). In CLK
low S2 and S3 float but carry no value. The bench's rule by level would push
a stack net at zero up, which cannot upset the cell. What does upset it is a
strike that pulls an NMOS-only net below VSS, so that the device above turns
on. That is a rule by diffusion, which the study of section 6 applies. There
the least charges of the stack nets of ddff_slp_1 were 6.73 fC at tt and
5.67 fC at ss, above the cell's least of 6.11 fC and 5.04 fC. They do not set
the figure, and they are watched by the study rather than by the [seu] table.

3. ddff_1
=========

The critical charges of ddff_1 are listed in the table below, in fC, by
phase and stored value. In the window phase the stored value is the one
before the edge, and the edge captures the other.

.. list-table:: Critical charge of ddff_1 (fC)
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Node
     - Phase
     - tt, zero
     - tt, one
     - ss, zero
     - ss, one
   * - X1
     - high
     - 6.53
     - 10.3
     - 5.55
     - 8.16
   * - X1
     - low
     - 17.7
     - > 200
     - 13.6
     - > 200
   * - X1
     - window
     - 9.46
     - 5.97
     - 8.22
     - 4.89
   * - X1B
     - high
     - 19.4
     - 28.2
     - 14.7
     - 22.7
   * - X1B
     - low
     - > 200
     - > 200
     - > 200
     - > 200
   * - X1B
     - window
     - 16.3
     - 17.9
     - 14.8
     - 13.3
   * - X2
     - high
     - > 200
     - > 200
     - > 200
     - > 200
   * - X2
     - low
     - > 200
     - 2.51
     - > 200
     - 2.28
   * - QB
     - high
     - > 200
     - > 200
     - > 200
     - > 200
   * - QB
     - low
     - > 200
     - 12.0
     - > 200
     - 8.72
   * - Q
     - high
     - > 200
     - > 200
     - > 200
     - > 200
   * - Q
     - low
     - > 200
     - 49.5
     - > 200
     - 39.9

The critical charges of the reference are listed in the table below, in fC.

.. list-table:: Critical charge of sg13g2_dfrbpq_1 (fC)
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Node
     - Phase
     - tt, zero
     - tt, one
     - ss, zero
     - ss, one
   * - net6
     - high
     - 9.05
     - 10.6
     - 7.14
     - 7.92
   * - net6
     - low
     - > 200
     - > 200
     - > 200
     - > 200
   * - net4
     - high
     - 45.0
     - 38.8
     - 33.2
     - 31.0
   * - net4
     - low
     - 101
     - 60.1
     - 118
     - 67.2
   * - net5
     - high
     - 51.0
     - 40.2
     - 37.9
     - 32.5
   * - net5
     - low
     - 14.3
     - 10.7
     - 10.7
     - 8.47
   * - net2
     - high
     - > 200
     - > 200
     - > 200
     - > 200
   * - net2
     - low
     - 12.3
     - 11.0
     - 9.46
     - 7.75

The least charges and their ratio are listed in the table below.

.. list-table:: Least critical charge of ddff_1
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - Least of ddff_1
     - 2.51 fC (X2, low, one)
     - 2.28 fC (X2, low, one)
   * - Least of sg13g2_dfrbpq_1
     - 9.05 fC (net6, high, zero)
     - 7.14 fC (net6, high, zero)
   * - qcrit_ratio
     - 0.277
     - 0.319
   * - Runs
     - 335
     - 329

The row ddff_1_qcrit_ratio (at least 1.0) is missed at both corners. With
CLK low and a one stored, X2 floats with no keeper, and a strike that takes
it from about 1.15 V down to the trip level of the QB-Q latch (0.36 V at tt)
turns MP2 on for the rest of the phase. Section 5 finds a charge within 9 %
of it from the capacitance of X2. Without X2 the least of ddff_1 would still be X1 in the
window (5.97 fC and 4.89 fC), below the reference's.

4. ddff_slp_1
=============

The critical charges of ddff_slp_1 are listed in the table below, in fC.

.. list-table:: Critical charge of ddff_slp_1 (fC)
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Node
     - Phase
     - tt, zero
     - tt, one
     - ss, zero
     - ss, one
   * - X1
     - high
     - 6.68
     - 10.6
     - 5.59
     - 8.40
   * - X1
     - low
     - 17.9
     - > 200
     - 13.8
     - > 200
   * - X1
     - window
     - 14.4
     - 6.11
     - 12.1
     - 5.04
   * - X1B
     - high
     - 19.7
     - 28.6
     - 14.6
     - 23.4
   * - X1B
     - low
     - 17.3
     - > 200
     - 12.4
     - > 200
   * - X1B
     - window
     - 24.1
     - 18.2
     - 19.2
     - 13.7
   * - X2
     - high
     - > 200
     - > 200
     - > 200
     - > 200
   * - X2
     - low
     - > 200
     - 10.7
     - > 200
     - 7.92
   * - QB
     - high
     - > 200
     - > 200
     - > 200
     - > 200
   * - QB
     - low
     - 7.09
     - 12.0
     - 5.89
     - 8.72
   * - Q
     - high
     - > 200
     - > 200
     - > 200
     - > 200
   * - Q
     - low
     - 51.0
     - 49.5
     - 38.2
     - 39.9

The least charge of ddff_slp_1 is X1 in the window with a one stored, 6.11 fC
at tt and 5.04 fC at ss, and its ratio to the reference is 0.675 at tt and
0.705 at ss. MPK holds X2 high while CLK is low, which raises the X2 charge
to 10.7 fC and 7.92 fC. With X2 high, MP2 is off for both stored values, and
QB is held by the INV3-INV4 latch alone (7.09 fC with a zero stored at tt).
The specification has no row on the critical charge of ddff_slp_1.

5. Second method
================

tests/test_seu.py compares the critical charge of X2 of ddff_1 (CLK low, a
one stored) with an estimate from the node alone. X2 is held by a source in
the CLK-low state of a stored one. A DC sweep from X2's level before the
strike down in 1 mV steps gives the trip level, where Q falls through 90 % of
VDD. The capacitance of X2 is the imaginary part of the source's admittance
at 100 MHz at six levels between the two. It holds the extracted wiring
capacitors on X2 (1.22 fF) and the charge of the devices. The integral of the
capacitance over the swing is the estimate. The figures are listed in the
table below. The test runs at tt and allows a factor of 1.25 either way.

.. list-table:: X2 of ddff_1 from its capacitance
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - X2 before the strike
     - 1.150 V
     - 1.036 V
   * - Trip level of the QB-Q latch
     - 0.358 V
     - 0.326 V
   * - Capacitance of X2 over the swing
     - 2.72 to 3.07 fF
     - 2.78 to 3.44 fF
   * - Estimate
     - 2.28 fC
     - 2.13 fC
   * - Bench
     - 2.51 fC
     - 2.28 fC
   * - Estimate over bench
     - 0.91
     - 0.94

6. Study of other nets
======================

benches/seu/study_nodes.py strikes the nets outside the [seu] tables with
the bench's own jobs, in the high and low phases: the stack nets S0, S1, S2,
S3 and P0, the clock nets CLKN, CLKI, CLKC, CLKD and CLKB, and in ddff_slp_1
VSSV2, VDDV2 and SLEEP. A net with NMOS diffusion only is pulled down and one
with PMOS diffusion only is pushed up, whatever its level. Nets with both
follow the rule by level. A second run holds D at the opposite of the stored
value in CLK low, where the next edge would capture it; with D at the stored
value a spurious capture stores the same value and cannot upset. The nets
that upset below 200 fC are listed in the table below, in fC. Every other
case of the study held at 200 fC.

.. list-table:: Nets outside the [seu] tables that upset (fC)
   :header-rows: 1
   :widths: 14 12 10 16 12 12 12 12

   * - Net
     - Phase
     - Stored
     - D
     - ddff_1 tt
     - ddff_1 ss
     - slp tt
     - slp ss
   * - S0
     - high
     - zero
     - stored
     - 6.58
     - 5.59
     - 6.73
     - 5.67
   * - S1
     - high
     - zero
     - stored
     - 13.6
     - 12.5
     - 13.9
     - 12.8
   * - S0
     - low
     - zero
     - stored
     - 39.4
     - 64.7
     - 40.8
     - 69.2
   * - S1
     - low
     - zero
     - stored
     - 65.7
     - 187
     - 68.7
     - > 200
   * - P0
     - high
     - one
     - stored
     - 19.7
     - 20.5
     - 20.2
     - 21.4
   * - S2
     - low
     - one
     - stored
     - 5.51
     - 5.23
     - 20.2
     - 25.4
   * - S3
     - low
     - one
     - stored
     - 51.8
     - 57.9
     - 197
     - > 200
   * - CLKN
     - low
     - zero
     - opposite
     - 10.7
     - 8.10
     - 11.0
     - 8.34
   * - CLKN
     - low
     - one
     - opposite
     - 13.7
     - 12.5
     - 22.2
     - 36.0
   * - CLKI
     - low
     - zero
     - opposite
     - 22.2
     - 16.8
     - 23.4
     - 17.8
   * - CLKI
     - low
     - one
     - opposite
     - 29.7
     - 28.4
     - 48.8
     - 72.9

S2 of ddff_1 upsets at 5.51 fC at tt. A strike of 6 fC pulls it to
-0.67 V, and X2 falls from 1.15 V to 0.39 V, below the trip level, through
MN3, whose gate CLKI is at 0 V. S2 and S0 are the nets of the study below the
reference's least, and S0 follows X1 through MN0. The stack and clock nets do
not lower the least charge of either cell. CLKC, CLKD, CLKB, VSSV2, VDDV2 and
SLEEP held at 200 fC in every case run. The study ran no window strikes and no
CLK-high strikes with D at the opposite value.

7. dice_ddff_1
==============

dice_ddff_1 is struck on its extracted netlist by the bench dice_ddff_1_seu
inside ``signoff run``, and ``scstick seu dice_ddff_1`` writes the report
doc/seu/dice_ddff_1.txt. Its write stacks are enabled by CLKC and PB and by
CLKDA and PLA (region A) or CLKDB and PLB (region B), made from them
(doc/cells/dice_ddff_1.rst, section 2). The [seu] table of the cell reads as
below.

.. code-block:: toml

   data          = "opposite"
   window_nets   = ["CLKDA", "PLA"]
   window_shares = [0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.75]
   high_ns       = 4
   low_ns        = 4
   late          = ["CLKN", "CLKI", "CLKC", "CLKD", "CLKB", "CLKDA", "CLKDB"]
   late_after    = "CLKB"

At ss PLA of the extracted cell falls about 1.6 ns after the CLK rise, after
the strike of a 1.5 ns or 2.5 ns CLK-high phase, so CLK is high for 4 ns.
CLKC and X1L of the extracted cell are still moving 1 ns after the CLK fall
at ss, where the strike of a 2 ns CLK-low phase falls, so CLK is low for
4 ns. None of the 64 CLK-high and CLK-low cases (N0 to N3, X1, X1B, X1L,
CLKI, CLKC, CLKDA, CLKDB, PB, PLA, PLB and Q, each stored value) upset at
200 fC at either corner. X1 in the write window is least at 11.0 fC (tt)
and 9.33 fC (ss), against 9.05 and 7.14 fC of the reference. Late strikes
on CLKC upset from 45.0 fC, with either value at both corners, and are
counted in storage_upsets_200fc. They close the PMOS stacks while the write
is still under way, so the cell keeps its old value, which is the late D.
Late strikes on CLKI, CLKDA and CLKDB hold at 200 fC, and so do those on
CLKB and CLKD, which reopened the evaluation in an earlier schematic,
because the evaluation now needs CLKBB of the second buffer as well. The
datasheet (doc/cells/dice_ddff_1.rst, section 5) lists the figures.

8. Cost
=======

Each job opens one ngspice process with one thread. ddff_1 with the reference
took 335 runs at tt and 329 at ss. In the runs of section 1 the bench
reported 61.6 and 56.1 core-seconds, and in earlier runs with the same
settings 64.6 and 62.9, against a budget of about 90 per corner. ddff_slp_1 with the
reference took 371 and 368 runs and 58.2 and 56.2 core-seconds. dice_ddff_1
with the reference took 681 runs and 505 core-seconds at tt and 744 runs and
542 core-seconds at ss on its extracted netlist in the signoff run (section
7). A late case that holds at 200 fC costs one run per strike time. A run costs
about 0.1 core-second for its operating point under .ic and about 0.1 for its
transient. The bench limits its work by the number of charges a search may
try, not by time. The study of section 6 took 19 to 29 core-seconds per cell,
corner and form, and tests/test_seu.py about 5.

9. Limits of the method
=======================

1. The CLK-high critical charge depends on the time between the strike and
   the CLK fall. With a 1 ns CLK high and a 10 ps step, X2 of ddff_1 with a
   one stored upset at 57 fC at ss, a slow recovery that the 1.5 ns phase
   lets finish.
2. Without ``data = "opposite"`` D is held at the stored value in the high
   and low phases. A clock glitch with D at the other value upsets ddff_1
   (section 6), and no node of the [seu] tables of ddff_1 and ddff_slp_1
   was struck that way.
3. The reference is the kit's schematic netlist, with no wiring, and ddff_1
   is extracted. Both carry 5 fF on Q, a light load that favours upsets of Q.
4. The bisection assumes that upsets grow with the charge. A node whose upset
   range has a hole would be reported at the edge of whichever part it
   found.
5. Only single strikes on one node are run, and no charge shared by
   neighbouring drains. The spacing of sensitive pairs in the layout comes
   from the hardening deck rules/hardening.drc, and ``scstick seu`` only
   reports it. Double strikes of dice_ddff_1 are run by
   benches/seu/run_pairs.py (doc/seu/dice_ddff_1_pairs.txt).
6. The late phase changes D at one time, 15.5 ps after the late_after fall,
   and strikes only from that time on. An earlier D change that still meets
   the hold time, or a strike between the late_after fall and the D change,
   upsets with less charge (section 7).
