===================
ddff_1 design notes
===================

The datasheet of ddff_1 is doc/cells/ddff_1.rst. This page gives the
circuit, the sizes, the layout and the schematic runs that chose them.

1. Circuit
==========

ddff_1 is a dual-dynamic-node flip-flop, Q <= D on the rising edge of CLK.
Its core is the DDFF of "Dual dynamic node hybrid flip-flop with embedded
logic module", section 3.1, with an internal clock chain. The ports are
listed in the table below.

.. list-table:: Ports of ddff_1
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - Q
     - output
     - stored value
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 V to 1.32 V) and ground, -40 C to 125 C

Two inverters (MNB0/MPB0, MNB1/MPB1) buffer CLK into a sharp internal clock
CLKI. Three more (MNC0 to MNC2) give CLKD, which is CLKI delayed by two
stages, and CLKB, its complement. CLKI and CLKB are both high for three stage
delays after the CLKI rise, which is the sampling window. Within it, D = 1
discharges the pseudo-dynamic node X1 through the stack MN0 (CLKI), MN1
(CLKB) and MN2 (D). INV1 (MNI1/MPI1) and the weak keeper INV2 (MNI2/MPI2) hold
X1 and its complement X1B. X1 is precharged through MP0D (CLKD) and MP0
(CLKI), which turn off at the CLKI rise and on only after the CLKD fall. The
purely dynamic node X2 is pulled up by MP1 (X1) and pulled down by MN3
(CLKI), MN3D (CLKD) and MN5 (X1). This pull-down conducts only after the CLKD
rise, when X1 has fallen if a one is captured, and stops at the CLKI fall,
before X1 is lifted again. MP2 (X2) and MN4 (X1B) drive QB, INV3 (MNI3/MPI3)
drives Q, and INV4 (MNI4/MPI4) is a weak keeper on QB.

A captured one takes X1 low and X1B, Q high. A captured zero leaves X1 high
and takes X2 low, QB high and Q low. X2 floats while CLK is low.

2. Devices
==========

The sizes are those of cells/ddff_1.toml, in um. NMOS bulk is VSS and PMOS
bulk is VDD.

.. list-table:: Devices of ddff_1
   :header-rows: 1
   :widths: 20 30 10 10 30

   * - Devices
     - D / G / S
     - W
     - L
     - Reason
   * - MNB0, MPB0
     - CLKN / CLK / rails
     - 0.89, 0.30
     - 0.13
     - fast CLKN fall at the rising edge
   * - MNB1, MPB1
     - CLKI / CLKN / rails
     - 0.30, 0.99
     - 0.13
     - fast CLKI rise, which starts evaluation
   * - MNC0 to MNC2, MPC0 to MPC2
     - CLKC, CLKD, CLKB
     - 0.30
     - 0.13
     - smallest; the chain sets the window
   * - MP0D, MP0
     - P0 / CLKD / VDD, X1 / CLKI / P0
     - 0.86, 0.99
     - 0.13
     - precharge must overpower MNI2 at fs and -40 C
   * - MN0, MN1, MN2
     - X1 / CLKI / S0, S0 / CLKB / S1, S1 / D / VSS
     - 0.84
     - 0.13
     - widest that leaves room for a gate contact on track 3
   * - MNI1, MPI1
     - X1B / X1 / rails
     - 0.30, 0.64
     - 0.13
     - INV1
   * - MNI2, MPI2
     - X1 / X1B / rails
     - 0.15, 0.20
     - 0.50, 0.40
     - weak keeper
   * - MP1
     - X2 / X1 / VDD
     - 0.36
     - 0.13
     - X2 pull-up
   * - MN3, MN3D, MN5
     - X2 / CLKI / S2, S2 / CLKD / S3, S3 / X1 / VSS
     - 0.50, 0.64, 0.50
     - 0.13
     - X2 pull-down
   * - MP2, MN4
     - QB / X2 / VDD, QB / X1B / VSS
     - 0.99, 0.64
     - 0.13
     - QB against the keeper INV4
   * - MNI3, MPI3
     - Q / QB / rails
     - 0.89, 0.99
     - 0.13
     - drives 23.4 fF
   * - MNI4, MPI4
     - QB / Q / rails
     - 0.30
     - 0.40
     - weak keeper

3. Layout
=========

The layout is drawn from cells/ddff_1.stk on the template of doc/spec.rst.
It is 37 sites wide (17.76 um by 3.78 um, 67.13 um2) and holds the 29
devices of the table. The columns are used as follows.

.. list-table:: Column use of ddff_1
   :header-rows: 1
   :widths: 20 80

   * - Columns
     - Contents
   * - 1 to 5
     - clock buffer (CLKN, CLKI)
   * - 7 to 11
     - first two chain inverters (CLKC, CLKD)
   * - 13 to 23
     - third chain inverter (CLKB), precharge, evaluation stack, INV1, INV2
   * - 25 to 35
     - X2 pull-down, MP1, MP2, MN4, INV3, INV4
   * - 0, 6, 12, 24, 36
     - no diffusion (cell edges and breaks between strips)

The NMOS row sets the width. With a diffusion contact in its own 0.48 um
column, its 16 gates, 16 contacts and three breaks fill columns 1 to 35. The
nine inverters each need an output contact of their own, the twelve devices
on VSS share six VSS contacts, and a break separates strips whose end nets
differ. The edge columns cannot hold a contact, because Act.b would fail
against the neighbouring cell. The width goal of 26 sites is therefore not
met and is listed in signoff/pending.

Nine columns join an NMOS and a PMOS contact of the same net, and no Metal1
track can cross them. CLKI, CLKD, X1B and X2 therefore cross on Metal2 inside
the cell, and CLKI, CLKD and X1 reach some of their gates through poly straps.
The Metal2 is given as OBS in the LEF. The pins CLK (column 2), D (column 16)
and Q (column 35) are vertical Metal1 on the routing grid's columns and cover
at least two grid crossings each.

The results of the layout checks are listed in the table below. They come
from ``signoff run signoff/scstick.toml`` on this layout (report in
build/signoff/scstick/report.json), run as the last step of .ci/run.

.. list-table:: Sign-off checks of ddff_1
   :header-rows: 1
   :widths: 25 75

   * - Check
     - Result
   * - drc
     - no violation of the kit's KLayout deck
   * - abutment
     - no violation in every pair and flip with the kit's cells
   * - lvs
     - 29 devices and 5 ports match the CDL
   * - pex
     - 12.84 fF of wiring capacitance
   * - lef, original, rebuilt
     - pass
   * - faults
     - x2_cut (the X2 strap cut) fails lvs, as it must
   * - ddff_1_one_over_one (project row, extracted)
     - lowest Q 99.97 % of VDD at tt and ss when a one is captured over a one

4. Schematic figures
====================

The figures below are from schematic ngspice runs of the device table, not
from the extracted netlist. They chose the sizes and are not signed off. The
runs use the kit's models with its .spiceinit, tt at 1.2 V and 25 C, ss at
1.08 V and 125 C, 23.4 fF on Q, 18.6 ps CLK and D ramps (0 to 100 %) and a
slow CLK ramp of 1.263 ns. Wiring load is estimated: 2 fF on CLKI, 1.5 fF on X1
and CLKD, 1 fF on the other routed nets and 0.5 fF inside the stacks. The
decks are in benches/sizing/, and every figure comes from
``python3 benches/sizing/run_sizing.py`` run from the repository root (runs in
build/sizing, four at a time, one thread each).

.. list-table:: Schematic figures of ddff_1 (estimated wiring, not extracted)
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - tt
     - ss
     - Limit of the plan
   * - Function, D = 1,0,1,1,0,0, largest distance of Q from its rail
     - 0.9 mV
     - 0.8 mV
     - rail to rail
   * - Window, CLKI rise to CLKB fall, slow CLK
     - 164.7 ps
     - 266.2 ps
     -
   * - Window margin, slow CLK
     - 22.9 %
     - 26.2 %
     - at least 20 %
   * - Lowest Q over a 1.263 ns CLK fall and 50 ns of CLK low, one stored
     - 99.9 %
     - 99.9 %
     - one kept
   * - INV1 switching threshold
     - 622 mV
     - 564 mV
     -
   * - Charge-sharing margin, lowest X1 above the INV1 threshold
     - 381 mV
     - 342 mV
     - at least 200 mV
   * - Lowest Q, one captured over one
     - 100.0 %
     - 100.0 %
     - at least 90 % (project row)
   * - Clock-to-Q, Q rise / Q fall
     - 326 / 406 ps
     - 513 / 634 ps
     -
   * - Hold, D = 1 kept / D = 0 kept
     - 106 / 139 ps
     - 162 / 211 ps
     - at most 120 ps (tt), 250 ps (ss)
   * - Least D-to-Q, Q rise / Q fall
     - 293 / 350 ps
     - 463 / 563 ps
     - at most 0.6 of the reference
   * - Setup at the least D-to-Q, Q rise / Q fall
     - -70 / -67 ps
     - -112 / -96 ps
     -
   * - VDD leakage, four states (Q, CLK)
     - 0.17 to 0.23 nA
     - 1.07 to 1.48 nA
     -
   * - Supply energy per cycle over the D pattern
     - 74.2 fJ
     - 58.5 fJ
     -

Setup is negative, because D is sampled until CLKB falls. Hold is the
earliest time after the CLK rise at which a change of D no longer alters the
captured value (2 ps steps). D-to-Q runs from D at 50 % to Q at 50 %, at its
least over the arrival of D. Leakage is the DC point of each state with the
storage nodes held at their levels.

The reference sg13g2_dfrbpq_1 was run from the kit's SPICE netlist on the
same benches, with RESET_B at VDD and the same wiring rule on its nets
(``python3 benches/sizing/run_sizing.py ref ref0``). The results are listed
in the table below.

.. list-table:: ddff_1 beside sg13g2_dfrbpq_1 (schematic, same wiring rule)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ddff_1 tt
     - reference tt
     - ddff_1 ss
     - reference ss
   * - Clock-to-Q rise / fall
     - 326 / 406 ps
     - 232 / 220 ps
     - 513 / 634 ps
     - 366 / 355 ps
   * - Least D-to-Q rise / fall
     - 293 / 350 ps
     - 406 / 383 ps
     - 463 / 563 ps
     - 661 / 618 ps
   * - Worst D-to-Q over the reference's worst
     - 0.86
     -
     - 0.85
     -
   * - Area
     - 67.13 um2
     - 48.99 um2
     -
     -

The reference's kit netlist without added wiring gives 209 / 193 ps at tt,
the clock-to-Q that the kit quotes.

5. One captured over one
========================

With a one stored and D = 1, X1 is precharged high when CLK rises, until the
stack discharges it. If X2 were pulled down in that time, MP2 would lift QB
and Q would dip. ddff_1 pulls X2 down only after the CLKD rise, so X1 has
fallen first, and Q stays at 100 % of VDD (glitch.sp, and the extracted
bench ddff_1_glitch of signoff/scstick.toml).

The same bench on the plan's original phases (MN3D removed, so that MN3 and
MN5 alone pull X2 down, and the precharge a single PMOS gated by CLKD) gave a
lowest Q of 74 to 78 % of VDD with the first set of sizes (MP1 0.42 um, MN5
0.64 um, keepers 0.30/0.40), 92 to 94 % with an intermediate set (MP0 0.64
um), and 60 to 66 % with the sizes above. The dip on the original phases
depends on the sizes, and the phases of ddff_1 remove it at every set run.

6. Process corners outside sign-off
===================================

Sign-off runs tt and ss only. The precharge (MP0D and MP0 in series) must
overpower the keeper MNI2 until X1 passes INV1's threshold, and the NMOS of
this kit is about twice as strong as the PMOS of the same width, so this
ratio is the narrowest of the cell. With MP0 at 0.64 um and MNI2 at
0.20/0.40 the function failed at fs, -40 C and 1.08 V (Q off by a full
rail). With the sizes above it passes at every corner run, which are listed
in the table below (``python3 benches/sizing/run_sizing.py --corner fs sf
fs_cold fs_hot ff_cold sf_hot -- func slowfall``).

.. list-table:: Function and slow falling edge outside the sign-off corners (schematic)
   :header-rows: 1
   :widths: 30 20 25 25

   * - Model
     - Supply, temperature
     - Function (Q from rail)
     - Slow fall, lowest Q
   * - fs
     - 1.2 V, 25 C
     - 0.9 mV
     - 99.9 %
   * - sf
     - 1.2 V, 25 C
     - 0.9 mV
     - 99.9 %
   * - fs
     - 1.08 V, -40 C
     - 0.6 mV
     - 99.9 %
   * - fs
     - 1.08 V, 125 C
     - 0.9 mV
     - 99.9 %
   * - ff
     - 1.32 V, -40 C
     - 1.1 mV
     - 99.9 %
   * - sf
     - 1.08 V, 125 C
     - 0.8 mV
     - 99.9 %

The shortest CLK low that still precharges X1 is the minimum pulse width of
CLK low in the Liberty (doc/cells/ddff_1.rst).

7. Open points
==============

* Hold at tt was 139 ps against 120 ps in these runs. A faster chain
  shortens it but costs more window margin than it saves in hold (MPC1 at
  0.50 um gave 117 ps and a margin of 12.8 % with the intermediate sizes).
  The signed-off figure is the extracted one of the datasheet.
* D-to-Q is 0.85 to 0.86 of the reference's, not 0.6. Q rise passes six
  stages (CLKN, CLKI, X1, X1B, QB, Q) and Q fall seven (CLKN, CLKI, CLKC,
  CLKD, X2, QB, Q).
* INV1 is balanced rather than skewed with a strong NMOS, because the
  charge-sharing margin is already above 300 mV.
