==========
ddff_slp_1
==========

ddff_slp_1 is not drawn yet. This page holds the rules that its design must
follow, so that they are in place before the schematic is started.

1. Circuit
==========

ddff_slp_1 is ddff_1 with sleep devices and an active-low SLEEP_B pin
(SLEEP_B high is normal operation). CLK must be low whenever SLEEP_B is low.
INV1 and INV3 stay on VSS, because X1B is the gate of MN4 and INV3 drives the
output. The clock buffer and the CLKB chain, whose levels in sleep are known
because CLK is low, get sleep devices on the side that is off in that state.

2. Rules from the second review
===============================

The rules below come from the cases of the second review of the plan
(doc/design_review.rst, section 2). Each is listed in signoff/pending until
the cell and its benches exist.

1. A stored one must be held actively in sleep (case S1). A variant with
   footers under INV2 and INV4 lost a stored one after 0.43 us to 13.3 us at
   125 C (benches/review/README.rst). INV4 therefore stays on VSS with no
   footer, and X2 must not turn MP2 on while it decays, for example by a PMOS
   in series with MP2 that is off while CLK is low. The sleep bench keeps both
   stored values through 1 ms of sleep at 125 C over the tt, ss, fs, sf and
   ff models.
2. The first capture after wake-up is benched on the final cell, with CLK
   rising together with SLEEP_B and at later times, at both corners (case
   S6). A sleep NMOS under the first clock inverter alone added no delay at
   wake-up (benches/review/README.rst). If the final cell needs a delay, the
   least time from the SLEEP_B rise to the CLK rise is characterised, written
   to Liberty as a constraint between the two pins and stated in the
   datasheet.
