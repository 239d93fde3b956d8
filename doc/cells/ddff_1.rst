=======
ddff_1
=======

Circuit and sizing
==================

ddff_1 is a dual-dynamic-node flip-flop: the DDFF core of "Dual dynamic node
hybrid flip-flop with embedded logic module", section 3.1, with an internal
clock chain. Ports are Q, CLK, D, VDD and VSS.

Two inverters (MNB0/MPB0, MNB1/MPB1) buffer CLK into a sharp internal clock
CLKI. Three more (MNC0 to MNC2) give CLKD, CLKI delayed by two stages, and
CLKB, its complement. CLKI and CLKB are both high for three stage delays after
the CLKI rise: this is the sampling window. Within it, D = 1 discharges the
pseudo-dynamic node X1 through the stack MN0 (CLKI), MN1 (CLKB), MN2 (D). INV1
(MNI1/MPI1) and the weak keeper INV2 (MNI2/MPI2) hold X1 and its complement
X1B. X1 is precharged through MP0D (CLKD) and MP0 (CLKI), which turns off at
the CLKI rise and on only after the CLKD fall. The purely dynamic node X2 is
pulled up by MP1 (X1) and pulled down by MN3 (CLKI), MN3D (CLKD) and MN5 (X1),
which conducts only after the CLKD rise and stops at the CLKI fall. MP2 (X2)
and MN4 (X1B) drive QB; INV3 (MNI3/MPI3) drives Q, and INV4 (MNI4/MPI4) is a
weak keeper on QB. A captured one takes X1 low, X1B and Q high; a captured
zero leaves X1 high and takes X2 low, QB high and Q low.

All figures below are from schematic ngspice runs of the device table
(cells/ddff_1.toml) with estimated wiring load. They are not extracted.

Devices
-------

Widths and lengths in um, as in cells/ddff_1.toml. NMOS bulk is VSS and PMOS
bulk is VDD. Only the two keepers, INV2 and INV4, have a longer channel.

.. list-table:: Devices of ddff_1
   :header-rows: 1
   :widths: 18 10 14 12 12 34

   * - Device
     - Type
     - D / G / S
     - W
     - L
     - Sizing reason
   * - MNB0
     - n
     - CLKN / CLK / VSS
     - 0.89
     - 0.13
     - fast CLKN fall; CLK pin 1.19 um of gate (the reference cell has 1.86 um)
   * - MPB0
     - p
     - CLKN / CLK / VDD
     - 0.30
     - 0.13
     - acts on the falling edge only
   * - MNB1
     - n
     - CLKI / CLKN / VSS
     - 0.30
     - 0.13
     - acts on the falling edge only
   * - MPB1
     - p
     - CLKI / CLKN / VDD
     - 0.99
     - 0.13
     - CLKI rise, which starts evaluation and sets hold
   * - MNC0, MPC0
     - n, p
     - CLKC / CLKI / rails
     - 0.30, 0.30
     - 0.13
     - smallest
   * - MNC1, MPC1
     - n, p
     - CLKD / CLKC / rails
     - 0.30, 0.30
     - 0.13
     - smallest; MPC1 sets the window (see window margin)
   * - MNC2, MPC2
     - n, p
     - CLKB / CLKD / rails
     - 0.30, 0.30
     - 0.13
     - smallest
   * - MP0D
     - p
     - P0 / CLKD / VDD
     - 0.99
     - 0.13
     - precharge must beat MNI2 (see precharge)
   * - MP0
     - p
     - X1 / CLKI / P0
     - 0.64
     - 0.13
     - same; 0.55 fails at tt, 0.58 passes
   * - MN0, MN1, MN2
     - n
     - X1 / CLKI / S0, S0 / CLKB / S1, S1 / D / VSS
     - 0.89
     - 0.13
     - widest: the stack against the keeper MPI2 sets the window
   * - MNI1
     - n
     - X1B / X1 / VSS
     - 0.30
     - 0.13
     - INV1, see the note on its threshold
   * - MPI1
     - p
     - X1B / X1 / VDD
     - 0.64
     - 0.13
     - INV1
   * - MNI2
     - n
     - X1 / X1B / VSS
     - 0.30
     - 0.40
     - weakest keeper
   * - MPI2
     - p
     - X1 / X1B / VDD
     - 0.30
     - 0.40
     - weakest keeper
   * - MP1
     - p
     - X2 / X1 / VDD
     - 0.42
     - 0.13
     - X2 rise ends the MP2 to MN4 fight
   * - MN3, MN3D, MN5
     - n
     - X2 / CLKI / S2, S2 / CLKD / S3, S3 / X1 / VSS
     - 0.50, 0.64, 0.64
     - 0.13
     - X2 fall (clock-to-Q fall)
   * - MP2
     - p
     - QB / X2 / VDD
     - 0.99
     - 0.13
     - QB rise against the keeper MNI4
   * - MN4
     - n
     - QB / X1B / VSS
     - 0.64
     - 0.13
     - QB fall
   * - MNI3, MPI3
     - n, p
     - Q / QB / rails
     - 0.89, 0.99
     - 0.13
     - drive 23.4 fF
   * - MNI4, MPI4
     - n, p
     - QB / Q / rails
     - 0.30, 0.30
     - 0.40
     - weakest keeper

Set-up of the runs
------------------

* Models: $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit copied into each
  run folder, PDK=ihp-sg13g2, ``.lib cornerMOSlv.lib mos_tt`` or ``mos_ss``;
  ngspice 45 in batch mode, one thread (OMP_NUM_THREADS=1, num_threads=1).
* Corners: tt at 1.2 V and 25 C, ss at 1.08 V and 125 C.
* Load: 23.4 fF on Q. CLK and D ramps 18.6 ps (0 to 100 %), slow CLK ramp
  1.263 ns (0 to 100 %).
* Wiring load, estimated from the span of each net: 2 fF on CLKI (crosses the
  cell), 1.5 fF on X1 and CLKD, 1 fF on CLKN, CLKC, CLKB, X1B, X2 and QB, 0.5 fF
  on the nodes inside series stacks (P0, S0 to S3).
* The reference sg13g2_dfrbpq_1 is run from the kit's
  libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice with RESET_B at VDD, on
  the same benches, and with the same wiring rule on its nets (2 fF on its two
  clock nets, 1 fF on its routed nets, 0.5 fF inside stacks).
* The decks are in benches/sizing/. The runner benches/sizing/run_sizing.py
  writes the netlist from cells/ddff_1.toml (X-prefixed instances of
  sg13_lv_nmos and sg13_lv_pmos), runs the decks in /tmp/sizing (``--out`` to
  change), up to four at a time, and prints the figures. Runs with the same
  deck, parameters and netlist are reused from that folder.
* The decks other than inv1_vm.sp and leak.sp put 1 Tohm from every node to
  ground (ngspice rshunt, 1 pA at 1 V). Where ngspice still stops with
  "timestep too small" at the corner of a slow ramp, the runner halves the
  maximum time step and says so in the deck it leaves in the run folder.

Each command below is run from the repository root; without ``--corner`` it
runs tt and ss.

Figures
-------

.. list-table:: Schematic figures of ddff_1 (estimated wiring, not extracted)
   :header-rows: 1
   :widths: 26 13 13 18 30

   * - Figure
     - tt
     - ss
     - Required
     - Deck and command
   * - Function, D = 1,0,1,1,0,0: largest distance of Q from its rail over
       each cycle (CLK high and low)
     - 0.6 mV
     - 0.5 mV
     - rail to rail
     - func.sp, ``python3 benches/sizing/run_sizing.py func``
   * - Window (CLKI rise to CLKB fall, 50 %), slow CLK
     - 167.5 ps
     - 270.4 ps
     -
     - window.sp, ``python3 benches/sizing/run_sizing.py window``
   * - Window margin: (CLKB fall - X1 at 10 %) / window, slow CLK, D = 1 early
     - 22.4 %
     - 25.4 %
     - at least 20 %
     - window.sp, same command (18.6 ps CLK: 22.5 %, 25.3 %)
   * - Slow falling edge: lowest Q over the 1.263 ns fall and 50 ns of CLK low,
       a one stored
     - 100.0 %
     - 100.0 %
     - above 90 %
     - slowfall.sp, ``python3 benches/sizing/run_sizing.py slowfall`` (lowest
       X2 99.1 % at both)
   * - INV1 switching threshold (DC sweep of INV1 alone)
     - 622 mV
     - 564 mV
     -
     - inv1_vm.sp, ``python3 benches/sizing/run_sizing.py vm``
   * - Lowest X1 after the CLK rise, D = 0, S0 and S1 at 0 V before
     - 1019 mV
     - 913 mV
     -
     - share.sp, ``python3 benches/sizing/run_sizing.py share``
   * - Charge-sharing margin (lowest X1 - INV1 threshold)
     - 397 mV
     - 349 mV
     - at least 200 mV
     - share.sp and inv1_vm.sp, same command (slow CLK: 393 mV, 345 mV)
   * - One over one: lowest Q at the second rising edge
     - 100.0 %
     - 100.0 %
     - above 90 %
     - glitch.sp, ``python3 benches/sizing/run_sizing.py glitch``
   * - Clock-to-Q, Q rise / Q fall
     - 333 / 395 ps
     - 525 / 620 ps
     - small
     - timing.sp, ``python3 benches/sizing/run_sizing.py c2q``
   * - Hold, D = 1 kept / D = 0 kept
     - 109 / 131 ps
     - 168 / 199 ps
     - about 100 ps (tt), 220 ps (ss)
     - timing.sp, ``python3 benches/sizing/run_sizing.py hold``
   * - Least D-to-Q, Q rise / Q fall
     - 304 / 332 ps
     - 480 / 532 ps
     - at most 0.6 of the reference
     - timing.sp, ``python3 benches/sizing/run_sizing.py dq``
   * - Setup at the least D-to-Q, Q rise / Q fall (negative: D after CLK)
     - -67 / -70 ps
     - -104 / -104 ps
     -
     - timing.sp, same command
   * - VDD leakage, Q = 1 CLK high / Q = 1 CLK low / Q = 0 CLK high / Q = 0
       CLK low
     - 0.18 / 0.23 / 0.21 / 0.24 nA
     - 1.05 / 1.43 / 1.17 / 1.51 nA
     - reasonable
     - leak.sp, ``python3 benches/sizing/run_sizing.py leak``
   * - Supply energy per cycle over the D = 1,0,1,1,0,0 run (with the Q load)
     - 93.7 fJ
     - 67.2 fJ
     -
     - func.sp, ``python3 benches/sizing/run_sizing.py func``

Hold is the earliest time after the CLK rise (50 %) at which a change of D no
longer alters the captured value; it is found by bisection in 2 ps steps, with
D set up early at the value to keep. D-to-Q is from D at 50 % to Q at 50 %,
taken at its least over the arrival of D (the latest captured arrival is found
in 4 ps steps, then D-to-Q is sampled 5 to 100 ps before it). Clock-to-Q has D
set up 1.6 ns early. Leakage is the DC point of each state with the latch
nodes held at their levels; the nodes inside the stacks take their leakage
balance.

Comparison with sg13g2_dfrbpq_1
-------------------------------

.. list-table:: The reference flip-flop on the same benches
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Command
   * - Clock-to-Q rise / fall, kit netlist alone
     - 209 / 193 ps
     - 328 / 309 ps
     - ``python3 benches/sizing/run_sizing.py ref0``
   * - Clock-to-Q rise / fall, same wiring rule as ddff_1
     - 232 / 220 ps
     - 366 / 355 ps
     - ``python3 benches/sizing/run_sizing.py ref``
   * - Least D-to-Q rise / fall, same wiring rule
     - 406 / 383 ps
     - 661 / 618 ps
     - same command
   * - Setup at the least D-to-Q, rise / fall
     - 156 / 156 ps
     - 263 / 251 ps
     - same command
   * - ddff_1 least D-to-Q over the reference's, rise / fall / worst over worst
     - 0.75 / 0.87 / 0.82
     - 0.73 / 0.86 / 0.80
     -

The kit netlist alone gives the clock-to-Q that the kit quotes (about
0.21 ns). With the same wiring rule on both cells, ddff_1 has a D-to-Q of 0.80
to 0.82 of the reference's (worst edge over worst edge), not the 0.6 aimed
at, and a clock-to-Q about 1.7 times the reference's.

The glitch of one captured over one
-----------------------------------

With a one stored and D = 1, at the next rising edge X1 is precharged high
until the stack discharges it again. If X2 could be pulled down during that
time, MP2 would lift QB and Q would dip. glitch.sp stores a one at the first
edge and captures a one again at the second, and reports the lowest Q after
the second edge. ``python3 benches/sizing/run_sizing.py glitch`` runs it on
ddff_1 and on the plan's original phases, for which the runner writes the
netlist with MN3D removed, so that X2 is
pulled down by MN3 (CLKI) and MN5 (X1) alone, and the precharge a single PMOS
gated by CLKD, of MP0's width (0.64 um).

.. list-table:: Lowest Q at the second rising edge, one over one (Q is 100 % before)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Phases
     - tt, 18.6 ps CLK
     - tt, 1.263 ns CLK
     - ss, 18.6 ps CLK
     - ss, 1.263 ns CLK
   * - ddff_1 (MN3D on CLKD, precharge MP0D and MP0)
     - 100.0 %
     - 100.0 %
     - 100.0 %
     - 100.0 %
   * - Original phases (no MN3D, precharge one PMOS on CLKD)
     - 78.0 %
     - 76.9 %
     - 73.6 %
     - 73.3 %

The glitch exists on the original phases: Q falls to 74 to 78 % of VDD,
below the 90 % limit, at both corners. ddff_1 does not glitch: X2 is pulled
down only after the CLKD rise, when X1 has already fallen.

Limits and open points
----------------------

* Hold at tt is 109 ps (D = 1 kept) and 131 ps (D = 0 kept), above the
  100 ps aimed at; at ss both are below 220 ps. The window cannot be made
  shorter: at tt X1 reaches 10 % of VDD 130 ps after the CLKI rise, because
  the keeper MPI2 (already at the weakest size, 0.30/0.40) holds X1 up until
  INV1 has switched, and the stack is at its widest (0.89). With MPC1 at
  0.36 um instead of 0.30 the window is 156.5 ps and the margin 17.2 %, below
  20 % (``python3 benches/sizing/run_sizing.py window --corner tt --set
  MPC1.w=0.36``). With the widths limited to 0.89 um (NMOS) and 0.99 um (PMOS), the
  window margin and the hold goal at tt cannot both be met.
* D-to-Q is 0.80 to 0.82 of the reference's, not 0.6, and clock-to-Q is
  longer than the reference's: Q rise passes six stages (CLKN, CLKI, X1, X1B,
  QB, Q), Q fall seven (CLKN, CLKI, CLKC, CLKD, X2, QB, Q), and QB rises
  through a PMOS against the NMOS keeper MNI4.
* INV1 came out balanced, not skewed with a strong NMOS: its threshold is
  622 mV at tt, just above VDD/2, and the charge-sharing margin (397 mV tt,
  349 mV ss) is about twice the 200 mV required. An NMOS-skewed INV1 costs
  clock-to-Q rise for no needed margin: with MNI1 = MPI1 = 0.50 the threshold
  is 585 mV (tt) and 528 mV (ss), the window margin 21.3 % and 24.6 %, and
  clock-to-Q rise 351 ps and 554 ps (``--set MNI1.w=0.50 --set MPI1.w=0.50``).
* The precharge (MP0D, MP0) must overpower the keeper NMOS MNI2 until X1
  passes INV1's threshold; the NMOS of this kit is about twice as strong as
  the PMOS of the same width, so this ratio is the narrowest of the cell: at
  tt the function fails with MP0 at 0.55 um and passes at 0.58 um
  (``python3 benches/sizing/run_sizing.py func --corner tt --set MP0.w=0.55``).
  Only tt and ss were run; a corner with fast NMOS and slow PMOS would narrow
  it further.
