==============
scstick_block
==============

1. Design
=========

scstick_block is the routed block of the library. It is the 4-bit Johnson
up/down counter of "Design of Low Power Dual Dynamic Node Flip-Flop Using
Sleep Transistor with NMOS", section 5, with its four bits on ddff_1 and its
next-state logic on kit cells. Bits 0 to 2 are ddff_1 and bit 3 is
ddff_slp_1, whose SLEEP_B comes from a port. ddff_1 has no reset, so a
synchronous clear is added. Every row cell of signoff/scstick.toml is used,
and the block grows as cells are added. The ports are listed in the table
below.

.. list-table:: Ports of scstick_block
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge
   * - UP
     - input
     - 1 counts up, 0 counts down
   * - CLEAR_B
     - input
     - 0 loads 0000 at the next rising edge
   * - SLEEP_B
     - input
     - SLEEP_B of bit 3; CLK must be low while it is low
   * - Q[3:0]
     - output
     - count

Counting up runs through 0000, 0001, 0011, 0111, 1111, 1110, 1100 and 1000,
and counting down through the same states in reverse.

2. Flow
=======

``make block`` runs OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform
with block/config.mk. The scstick LEF, GDS and Liberty are added as built
(build/lef, build/gds, build/lib), with the slow corner on scstick_ss.lib and
the fast corner on scstick_ff.lib. block/make_tracks.tcl puts the vertical
tracks on the cell columns (0.48 um pitch, 0.24 um offset) and the
horizontal tracks at a 0.42 um pitch, because the platform's own Metal2
tracks do not meet the columns. The core is 120.0 um by 113.4 um, 20.16 um
and 22.68 um inside the die on the site and row grid, so that the
platform's power ring fits. Rows are filled with sg13g2_fill_1 and
sg13g2_fill_2 only, because decap cells break M1.b in the kit's DRC. The
router's seed is OR_SEED = 1. Outputs are under build/block/, and the
``routed`` check of ``signoff run`` reads 6_final.odb and 6_final.gds.

``make block`` then simulates the routed netlist 6_final.v in Icarus Verilog
with the kit's models and verilog/ddff_1.v, with their specify delays
(block/tb_scstick_block.v). The testbench clears the counter, counts up
through all eight states back to 0000 and down again, and reads Q in the CLK
low phase after every edge, with SLEEP_B high. The Verilog model of
ddff_slp_1 does not model sleep, so the testbench does not exercise it. The step fails unless the log ends in its PASS
line.

3. Results
==========

The figures below come from the run of ``make block`` on the sources of
this page's commit (build/block/reports and logs) and from ``signoff run --only routed``
on its output. They are listed in the table below.

.. list-table:: scstick_block after routing
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cells after synthesis
     - 3 ddff_1, 1 ddff_slp_1 and 13 kit cells, 397.4 um2
   * - Placed instances after routing, with clock buffers and fill
     - 3645
   * - Design area after routing
     - 499 um2, 4 % of the core
   * - Worst setup slack at 5 ns, slow and fast corners
     - 2.96 ns, shortest period 2.04 ns
   * - routed check (kit DRC and LVS of the block)
     - no DRC violation, 233 devices match
   * - Testbench on the routed netlist
     - 16 counts up and down, no error

The block step of .ci/run (ORFS and the testbench) took 110.9 core-seconds
on a fresh clone on an 8-core machine (2026-12-20, with ddff_1 alone). At 4 %
utilisation the Metal2 inside ddff_1 costs the router nothing, so a dense
block is still to be tried (signoff/pending, review finding F1).
