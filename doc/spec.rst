=======================
scstick cell template
=======================

1. Row template
===============

Every scstick cell is a row cell on the kit's CoreSite and abuts the kit's own
cells. The origin is at the lower left corner, the VSS rail is centred on the
bottom edge and the VDD rail on the top edge. Rows are flipped in the block,
so the tap strips, implants and well are drawn symmetric about the rails
wherever they cross the cell edge.

The numbers of the template are listed in the table below. The stick writer
(scstick/layout.py) reads them from this table and from nowhere else, and the
test tests/test_template.py measures them again on the built GDS.

.. table:: Template numbers
   :name: template

   ===================  ======  ====  ==================================================
   Key                  Value   Unit  Meaning
   ===================  ======  ====  ==================================================
   cell_height          3.78    um    row height, rail centre to rail centre
   site_width           0.48    um    CoreSite width, also the column pitch
   column_offset        0.24    um    x of column 0 (poly track) from the cell edge
   rail_width           0.44    um    Metal1 VSS and VDD rails, full cell width
   tap_width            0.30    um    ptap and ntap Activ strips centred on the rails
   tap_psd_width        0.36    um    pSD over the ptap strip, centred on y = 0
   psd_bottom           1.75    um    lower edge of the PMOS pSD
   psd_top              3.60    um    upper edge of the PMOS pSD
   psd_overhang         0.07    um    pSD past each side of the cell
   nwell_bottom         1.75    um    lower edge of NWell
   nwell_over_top       0.39    um    NWell above the top edge
   nwell_overhang       0.24    um    NWell past each side of the cell
   nmos_bottom          0.48    um    lower edge of every NMOS diffusion
   pmos_top             3.30    um    upper edge of every PMOS diffusion
   nmos_top_max         1.44    um    highest NMOS diffusion edge (NW.d from NWell)
   pmos_bottom_min      2.06    um    lowest PMOS diffusion edge (NW.c inside NWell)
   track_first          0.52    um    y of Metal1 track 0
   track_pitch          0.34    um    Metal1 track pitch
   track_count          9       \-    tracks 0 to 8
   m2_first             0.52    um    y of Metal2 row 0
   m2_pitch             0.41    um    Metal2 row pitch (M2.a plus M2.b)
   m2_count             8       \-    Metal2 rows 0 to 7
   m1_width             0.16    um    Metal1 line width
   cont_size            0.16    um    Cont edge (Cnt.a)
   cont_space           0.18    um    Cont to Cont (Cnt.b)
   cont_activ_encl      0.07    um    Activ around Cont (Cnt.c)
   cont_poly_encl       0.07    um    GatPoly around Cont (Cnt.d)
   cont_poly_activ      0.14    um    Cont on GatPoly to Activ (Cnt.e)
   m1_cont_endcap       0.05    um    Metal1 past Cont at a line end (M1.c1)
   m1_space             0.18    um    Metal1 to Metal1 (M1.b)
   gate_endcap          0.18    um    GatPoly past Activ (Gat.c)
   poly_space           0.18    um    GatPoly to GatPoly (Gat.b)
   gate_activ_space     0.07    um    GatPoly to Activ (Gat.d)
   activ_gate_ext       0.23    um    Activ past a gate (Act.c)
   pin_grid_x_offset    0.24    um    routing grid x offset in the block
   pin_grid_x_pitch     0.48    um    routing grid x pitch in the block
   pin_grid_y_pitch     0.42    um    routing grid y pitch in the block
   pin_grid_points      2       \-    least reachable routing grid crossings on every signal pin
   ===================  ======  ====  ==================================================

2. Columns and tracks
=====================

Gates, diffusion contacts and gate contacts stand on columns at
x = column_offset + k site_width. A diffusion contact between two gates takes
a column of its own, because two gates across a contact must be 0.51 um apart
(Gat.a, Cnt.f and Cnt.a) and the column pitch is 0.48 um. Gates with no
contact between them sit in adjacent columns and share the diffusion between
them. The first and last column of a cell hold no diffusion, because a contact
there would come closer than Act.b to the diffusion of the neighbouring cell.

Metal1 runs vertically on columns and horizontally on tracks. NMOS
diffusions are aligned at nmos_bottom and PMOS diffusions at pmos_top, so the
tracks between the two rows stay free for gate contacts and straps. A gate
contact must keep cont_poly_activ from every diffusion, so a contact on track
3 needs an NMOS of at most 0.84 um below it, a contact on track 5 a PMOS of at
most 0.86 um above it, and track 4 takes any width the rows allow. A column
whose PMOS and NMOS gates are on different nets has its poly cut, with the
NMOS gate contact on track 3 and the PMOS gate reached on track 5 or by a poly
strap.

Nets that must cross a column in which another net joins its NMOS and PMOS
contacts go over it on Metal2, with a Via1 at each end. Metal2 stays inside
the cell and is given as OBS in the LEF. Metal2 runs horizontally on the
tracks or on its own rows at y = m2_first + k m2_pitch, which fit eight lines
between the rails where the tracks fit five. A Via1 on a row lands on a
Metal1 line along a column. Its Metal1 pad must keep M1.b from the rails, so
rows 0 to 6 take a Via1 and row 7 carries Metal2 only. A poly strap may also run between
tracks (track 4 and a half) where a gate contact below and a diffusion above
leave no room on a track.

3. Pins and labels
==================

Pins are drawn on Metal1 only. Every signal pin covers at least
pin_grid_points crossings of the block's routing grid at which a Via1, with
its Metal1 and Metal2 end caps along the column, keeps M1.b from the cell's
other nets and M2.b from the cell's own Metal2. The stick writer fails a cell
where it does not. Each pin has one label on Metal1.text in the
top cell. Rails carry the VDD and VSS labels. Every internal net with metal
is named by a label on the text-only layer TEXT, for the hardening deck and
the SEU probes.

4. Layers
=========

The writer uses the kit's layer names and numbers, listed in the table below.

.. table:: Layers drawn

   ===============  =======  =====================================
   Layer            GDS      Use
   ===============  =======  =====================================
   Activ            1/0      diffusions and tap strips
   GatPoly          5/0      gates and gate-contact pads
   Cont             6/0      diffusion, tap and gate contacts
   Metal1           8/0      rails, straps and pins
   Metal1.pin       8/2      pin shapes
   Metal1.text      8/25     pin labels
   Via1             19/0     Metal1 to Metal2
   Metal2           10/0     internal straps over joined columns
   pSD              14/0     PMOS diffusion and ptap strip
   NWell            31/0     PMOS well
   TEXT             63/0     internal net labels
   prBoundary       189/4    cell outline
   ===============  =======  =====================================
