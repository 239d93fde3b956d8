============================
dice_ddff_1 and dice_ddffr_1
============================

dice_ddff_1 is not drawn yet. This page holds the rules that its design
must follow, so that they are in place before the schematic is started.

1. Circuit
==========

dice_ddff_1 keeps the DDFF front end of ddff_1 (CLKI, CLKB, X1, X1B) and
replaces X2 and INV3-4 with a four-node dual interlocked storage cell (nodes
N0 to N3, N0 and N2 equal, N1 and N3 their complement). Every write drives
all four nodes, each with its own pull-up and pull-down stack. The stacks are
enabled only inside the evaluation window, and X1 and X1B reach them only on
gates. dice_ddffr_1 adds RESET_B, which forces the four nodes and X1 to the
reset state with separate devices per node.

2. Rules from the second review
===============================

The rules below come from the cases of the second review of the plan
(doc/design_review.rst, section 2). Each is listed in signoff/pending until
its cell and bench exist.

1. No single net may enable more than one write stack (case S2). Each write
   stack has two series enable devices driven from separate clock buffers, so
   that one strike on an enable net or on CLKI cannot write all four nodes.
2. In dice_ddffr_1, each reset pull-down has its own inverter (case S2), so
   that one strike on an inverter output cannot pull down both nodes of a
   sensitive pair.
3. The SEU bench strikes the write-enable nets, CLKI and the reset inverter
   outputs as well as the storage nodes, each with D opposite to the stored
   value (case S2), and counts them in the upset row.
4. The sensitive pairs held to rule H.1 are (N0, N2), (N1, N3) and, for each
   node Ni, its NMOS drain with the PMOS drain of N(i-1) (case S4). The full
   pair list is confirmed by double-strike simulations of the schematic before
   the layout is drawn.
5. The SEU bench strikes X1 and X1B at several times while the write stacks
   are enabled, for both captured values, and reports the least critical
   charge over all strike times (case S5).
