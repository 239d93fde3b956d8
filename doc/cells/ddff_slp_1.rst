===========
ddff_slp_1
===========

1. Function
===========

ddff_slp_1 is ddff_1 (doc/cells/ddff_1.rst) with sleep devices. Q takes the
value of D at the rising edge of CLK while SLEEP_B is high. CLK must be low
whenever SLEEP_B is low, and the stored value is kept through sleep. The
cell is a row cell of 45 sites (21.60 um by 3.78 um, 81.65 um2) with 34
transistors. The ports are listed in the table below.

.. list-table:: Ports of ddff_slp_1
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge; low whenever SLEEP_B is low
   * - D
     - input
     - data
   * - SLEEP_B
     - input
     - high for normal operation, low for sleep
   * - Q
     - output
     - stored value, driven in sleep too
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 V to 1.32 V) and ground, -40 C to 125 C

The write bench benches/write/run_write.py, run outside signoff on
2026-12-21 with its mismatch samples left out and SLEEP_B high, captured
1, 1, 0, 0, 1, 0, 1 right with the tt, ss and ff models at 1.08 V and
1.32 V by -40 C and 125 C, and at tt 1.2 V 25 C, with CLK and D from kit
buffers and on 1.263 ns ramps.

The circuit is that of ddff_1 with three changes, all in cells/ddff_slp_1.toml.

1. The first two stages of the CLKB chain have sleep devices on the side
   that is off while CLK is low. MNC0 sits on VSSV2 behind the footer MNF2
   (gate SLEEP_B, 0.84 um), and MPC1 on VDDV2 behind the header MPH2 (gate
   SLEEP, 0.86 um). SLEEP comes from the inverter MNS/MPS. The clock buffer
   has none, because a footer under MNB0 and a header over MPB1 cost 18 % of
   clock-to-Q (schematic, tt). INV1, INV3 and INV4 stay on the rails (rule 1
   below).
2. MPK (0.30 um, gate CLKD) holds X2 high while CLK is low, awake or asleep,
   so a decaying X2 can never turn MP2 on. X2 is no longer dynamic, and the
   stored value is held by the INV3-INV4 latch alone.
3. The X2 pull-down has MN3D next to X2 and MN3 below it, so that the layout
   can reach both gates.

2. Characteristics
==================

The figures of ddff_slp_1 and ddff_1 come from their Liberty in
lib/tt/scstick_tt.lib and lib/ss/scstick_ss.lib, written by ``make lib`` and
compared with fresh ngspice runs by the arcs check of ``signoff run
signoff/scstick.toml``. The figures of sg13g2_dfrbpq_1 are the kit's Liberty
entries. Every entry is taken at a CLK and D slew of 18.6 ps and 23.4 fF on
Q, with SLEEP_B high, tt at 1.2 V and 25 C and ss at 1.08 V and 125 C. The
figures are listed in the table below.

.. list-table:: ddff_slp_1 beside ddff_1 and sg13g2_dfrbpq_1 (Liberty entries)
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - slp tt
     - ddff_1 tt
     - dfrbpq tt
     - slp ss
     - ddff_1 ss
     - dfrbpq ss
   * - Area (um2)
     - 81.65
     - 67.13
     - 48.99
     - 81.65
     - 67.13
     - 48.99
   * - Clock-to-Q, Q rise / fall (ps)
     - 330 / 449
     - 322 / 380
     - 222 / 209
     - 524 / 720
     - 512 / 610
     - 344 / 331
   * - Setup, D rise / fall (ps)
     - -77 / -110
     - -73 / -94
     - 113 / 113
     - -123 / -167
     - -117 / -141
     - 191 / 179
   * - Hold, D rise / fall (ps)
     - 212 / 140
     - 157 / 134
     - -59 / -34
     - 353 / 220
     - 261 / 211
     - -98 / -49
   * - Minimum CLK pulse, high / low (ps)
     - 202 / 360
     - 145 / 343
     - 93 / 131
     - 330 / 597
     - 239 / 568
     - 144 / 214
   * - Leakage awake, mean of the states (pW)
     - 481
     - 448
     - 511
     - 2246
     - 2115
     - 2384
   * - Pin capacitance, CLK / D / SLEEP_B (fF)
     - 2.59 / 1.44 / 4.65
     - 2.58 / 1.45
     - 2.77 / 1.42
     - 2.49 / 1.35 / 4.55
     - 2.48 / 1.36
     - 2.59 / 1.35

The sleep devices slow the CLKB chain, so the sampling window grows from
163 ps to 229 ps at tt and from 267 ps to 376 ps at ss (bench
ddff_slp_1_timing). Hold grows with it, and Q fall, which waits for the
CLKD rise, is 18 % slower than ddff_1's at tt. SLEEP_B's capacitance is
not simulated by the arcs check, because no legal input sequence moves
SLEEP_B. tests/test_char.py holds it to an AC run of the extracted cell
(3.99 fF against 4.65 fF at tt).

3. Sleep
========

The sleep figures come from the bench ddff_slp_1_sleep inside the same
``signoff run`` (benches/sleep/run_sleep.py, build/signoff/scstick/spec).
Leakage is the VDD current of the four CLK-low states, read after the
virtual rails have settled. The figures are listed in the table below.

.. list-table:: Sleep figures of ddff_slp_1 (extracted)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Limit
   * - VDD current awake, mean of the CLK-low states
     - 408 pA
     - 2267 pA
     -
   * - VDD current asleep, mean of the CLK-low states
     - 383 pA
     - 2161 pA
     -
   * - Asleep over awake, worst state
     - 0.941
     - 0.958
     - at most 0.5
   * - Values kept through 1 ms of sleep at 125 C, tt ss fs sf ff models
     - 2 of 2
     - 2 of 2
     - 2
   * - Least SLEEP_B rise to CLK rise for a clock-to-Q within 10 %
     - 0 ps
     - 0 ps
     -

A capture with CLK rising together with SLEEP_B was 0.06 to 0.36 % faster
than the settled clock-to-Q, so no delay after wake-up is needed and Liberty holds
no constraint between SLEEP_B and CLK. Both values were kept, Q within
0.003 % of its rail, at all five models.

The sleep devices cut only 4 to 6 % of the leakage, and the limit of 0.5 is
missed by design. The footer study of benches/footer/results.rst shows
where the current flows at ss in the worst state asleep: the output
inverters and MN4 about 43 %, the clock buffer 22 %, the X1 node 17 % and
MPI1 10 %. MNC0 and MPC1, which the footer and header cut, carry under 5 %.
The rules of section 6 keep INV3 and INV4 on the rails and the buffer on the
clock path, so no sleep device of this circuit can reach 0.5. Review finding
R7 of doc/design_review.rst expected 0.6 to 0.7 for a perfect footer.

4. Footer study
===============

The study compares six forms of MNF2 and MPH2 on the schematic with an
estimated wiring load (``python3 benches/footer/run_footer.py``, 414
ngspice runs, 2026-12-20, benches/footer/results.rst). For each form the
least width that keeps clock-to-Q within 10 % of the cell without sleep
devices was taken. The results at ss are listed in the table below.

.. list-table:: Footer and header forms of ddff_slp_1 (schematic)
   :header-rows: 1
   :widths: 26 18 18 12 13 13

   * - Form
     - Footer / header (um)
     - Clock-to-Q over none, tt / ss
     - Extra sites
     - Worst ratio tt
     - Worst ratio ss
   * - none
     - \-
     - 1.000 / 1.000
     - 0
     - 1.000
     - 1.000
   * - single, L = 0.13 um (drawn)
     - 0.84 / 0.86
     - 1.104 / 1.101
     - 6
     - 0.940
     - 0.958
   * - stack of two
     - 0.84 / 2.58
     - 1.095 / 1.093
     - 13
     - 0.809
     - 0.949
   * - stack of three
     - 2.52 / 2.58
     - 1.098 / 1.096
     - 16
     - 0.747
     - 0.946
   * - L = 0.5 um
     - 1.68 / 4.3
     - 1.080 / 1.081
     - 14
     - 0.678
     - 0.950
   * - L = 1.0 um
     - 4.2 / 4.3 (none within 10 %)
     - 1.104 / 1.106
     - 24
     - 0.536
     - 0.930

By the rule of the plan (lowest ratio at ss within 10 %, ties by width) the
stack of two would be chosen. It is not used. Asleep, every form draws 99.8
to 101.4 % of what the cell without sleep devices draws awake at ss, and the
stack's lower ratio comes from its wider header's gate leakage while awake,
not from less leakage asleep. The cell keeps the single devices, which fit
the layout's gate contacts, are 0.1 to 0.4 % past the 10 % penalty in this
schematic estimate, and cost 6 sites against 13. The deviation is listed in
signoff/pending.

5. Specification figures
========================

The rows of the locked limits for ddff_slp_1 were measured by the benches
ddff_slp_1_timing, ddff_slp_1_retention, ddff_slp_1_sleep, ddff_slp_1_seu
and ddff_slp_1_hardening in the full run of ``make signoff`` on the work
tree of the commit that searches each constraint from both earlier D changes
(2026-12-21). They are listed in the table below. With MPK, X2 no longer floats, and the least critical charge is that
of X1 inside the window (6.11 fC at tt, 5.04 fC at ss, doc/seu/ddff_slp_1.txt).

.. list-table:: Specification rows of ddff_slp_1
   :header-rows: 1
   :widths: 40 15 15 18 12

   * - Row
     - tt
     - ss
     - Limit
     - Status
   * - D to Q over the reference's
     - 1.036 (339 / 327 ps)
     - 1.044 (553 / 530 ps)
     - at most 0.6
     - pending
   * - Hold at the smallest slews
     - 212 ps
     - 353 ps
     - 120 ps tt, 250 ps ss
     - pending
   * - Window margin at CLK slew 1.263 ns
     - 44.4 %
     - 47.8 %
     - at least 20 %
     - met
   * - Stored one after a 1.263 ns CLK fall
     - kept
     - kept
     - kept
     - met
   * - Lowest X1 after charge sharing above INV1's threshold
     - 481 mV
     - 434 mV
     - at least 200 mV
     - met
   * - Longest CLK low that keeps a one, 125 C, five models
     - 100 us, the ceiling
     - 100 us, the ceiling
     - at least 1 us
     - met
   * - Leakage asleep over awake, worst CLK-low state
     - 0.941
     - 0.958
     - at most 0.5
     - pending
   * - Values kept through sleep
     - 2
     - 2
     - 2
     - met
   * - Area
     - 81.65 um2
     -
     - at most 54.44 um2
     - pending
   * - Least critical charge over the reference's (project stretch row)
     - 0.675
     - 0.705
     - at least 1.0
     - missed, gates nothing
   * - Hardening deck markers (H.2 to H.4; no pair listed)
     - 0
     -
     - 0
     - met

6. Layout
=========

The layout is drawn from cells/ddff_slp_1.stk on the template of
doc/spec.rst and passes drc, abutment, lvs, pex, lef, original and the
routed block. Its width was counted from the column plan before the
diagram was finished: the sleep inverter takes four columns with its break,
the footer and header a gate column and one more contact column, and MPK
fits in the PMOS row beside X2, so the cell has 45 sites against the
30-site goal (F5 of doc/design_review.rst). The column use is listed in the
table below.

.. list-table:: Column use of ddff_slp_1
   :header-rows: 1
   :widths: 20 80

   * - Columns
     - Contents
   * - 1 to 3
     - sleep inverter (SLEEP), SLEEP_B pin in column 2
   * - 5 to 9
     - clock buffer (CLKN, CLKI), CLK pin in column 6
   * - 11 to 17
     - first two chain stages (CLKC, CLKD) with MNF2 and MPH2 in column 14
   * - 19 to 29
     - third chain stage (CLKB), precharge, evaluation stack, INV1, INV2, D pin in column 22
   * - 31 to 43
     - MPK, X2 pull-up and pull-down, MP2, MN4, INV3, INV4, Q pin in column 43
   * - 0, 4, 10, 18, 30, 44
     - no diffusion (cell edges and breaks)

SLEEP and SLEEP_B reach column 14 on Metal2, CLKD reaches MPK on Metal2 on
track 8, and the X1 poly strap runs half a track above track 4 so that it
passes between the gate contacts of columns 32 to 35.

7. Rules from the second review
===============================

The rules below come from cases S1 and S6 of the second review
(doc/design_review.rst, section 2). Their status is given with each.

1. A stored one must be held actively in sleep (case S1). INV4 has no
   footer, and MPK keeps X2 high while CLK is low, so MP2 stays off. The
   sleep bench keeps both values through 1 ms of sleep at 125 C over the
   tt, ss, fs, sf and ff models. Met.
2. The first capture after wake-up is benched on the final cell, with CLK
   rising together with SLEEP_B and at later times, at both corners (case
   S6). No delay is needed (section 3). Met.
