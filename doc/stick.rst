=====================
Stick diagram format
=====================

1. Purpose
==========

A stick diagram (cells/CELL.stk) places every device of a cell on the column
grid of the template (doc/spec.rst) and states every wire of the cell. Device
widths and lengths are not written in the diagram. They are read from the
cell's size table (cells/CELL.toml), which also feeds the netlist writer, so
the layout and the schematic share one set of sizes. `scstick stick
cells/CELL.stk` writes build/gds/CELL.gds and build/lef/CELL.lef from the same
geometry.

2. Statements
=============

A line holds one statement. Text after ``#`` is a comment. The statements
are listed in the table below.

.. table:: Statements

   ========================  ====================================================================================
   Statement                 Meaning
   ========================  ====================================================================================
   ``cell NAME``             the cell, whose size table is cells/NAME.toml
   ``sites N``               cell width in sites, also the number of columns
   ``pmos T0 T1 ...``        one token per column for the PMOS row
   ``nmos T0 T1 ...``        one token per column for the NMOS row
   ``gc NET C:T``            gate contact on column C, track T
   ``m1 NET P0 P1 ...``      Metal1 path through points, each segment along a column or a track
   ``m2 NET P0 P1 ...``      Metal2 path on tracks or rows, with a Via1 at both ends
   ``poly NET C0:T C1:T``    horizontal GatPoly strap on track T between two columns (T+ is half a pitch above T)
   ========================  ====================================================================================

A row token is ``.`` (no diffusion), ``g:DEVICE`` (the gate of a device of
the size table), ``c:NET`` (a diffusion contact stack) or ``c:NET/K`` (only
the K contacts nearest the rail). A point is ``C:T`` with a track number, or
``C:N`` and ``C:P`` for the contact stack of the NMOS or PMOS row in column C.
In ``m2`` and ``m1`` a point may also be ``C:rK``, Metal2 row K of the
template (doc/spec.rst). Metal1 reaches a row only along a column, to meet a
Via1 there.

3. Drawing rules
================

The writer derives the following from the statements:

- Diffusion runs without a break from the first to the last non-empty token
  of a strip. A contact column takes the width of the wider gate beside it,
  and at least that of a contact with its Activ enclosure (Cnt.a and Cnt.c,
  0.30 um). A wider diffusion ends Gat.d short of a narrower neighbour gate.
- VSS contacts in the NMOS row and VDD contacts in the PMOS row are joined to
  their rail in their own column.
- A gate's poly reaches every gate contact and poly strap of its net in its
  column. Where the PMOS and NMOS gates of a column are on different nets the
  poly is cut between them.
- Gate contact pads are drawn with their Metal1 end caps along x, so that
  they leave the tracks above and below free.
- Same-net Metal1 and Metal2 notches narrower than M1.b and M2.b are filled.
- Every Metal1 and Metal2 shape belongs to OBS in the LEF, except the Metal1
  of ports, which becomes the port's geometry.

4. Errors
=========

The reader and the writer fail with the file, line and column, and write no
file, on any of the following:

- an unknown statement, token or point, a column or track past the grid;
- a row whose length differs from ``sites``;
- a device, or a net, that is in the size table only or in the diagram only;
- a device drawn twice, in the wrong row, or wider than its row;
- a gate without diffusion on both sides, or whose neighbours are not the
  device's drain and source;
- a gate contact closer than Cnt.e or Gat.d to any diffusion, or a gate that
  reaches no gate contact or strap;
- a diffusion step between columns of unequal width that cannot keep Gat.d,
  Act.c and Cnt.c, or GatPoly that crosses Activ where no gate of the size
  table stands;
- Metal1, Metal2 or GatPoly of two nets that touch or come closer than the
  kit's spacing;
- a signal pin that covers fewer than pin_grid_points crossings of the
  block's routing grid at which a Via1 fits.
