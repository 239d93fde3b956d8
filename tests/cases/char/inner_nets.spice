* Test case of tests/test_char.py: inner nets of a subcircuit
.subckt other A Y VDD VSS
X9 y a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends other
.subckt probe Q CLK D VDD VSS
X0 x1 clk s0 VSS sg13_lv_nmos ad=1f pd=1u w=0.3u l=0.13u
* a comment line
MN1 s0 d 0 VSS sg13_lv_nmos w=0.3u l=0.13u
+ ad=1f
C1 x1 VSS 1f
Cw2 q s0 0.5f
R1 x1 x1b 10
.ends probe
.subckt broken Q VDD VSS
L1 q n1 1n
.ends broken
