dice_ddff_1 writes: Q after seven edges, write window and one over one
* Run on the schematic: place the corner lines of scstick/spice.py header()
* and .param tr (CLK slew, 0 to 100 %) after this title line, and write the
* subcircuit of netlist.simulation_text to dice_ddff_1_schematic.spice beside
* the deck. D is 0 1 0 0 1 1 0 at the edges at 1 ns to 25 ns. With
* tr = 31 ps ngspice 45 stops at 6.5 ns (timestep too small); 20 ps runs.
.include dice_ddff_1_schematic.spice
.param tper=4n t0=1n

Vdd  vdd  0  {vdd}
Vss  vss  0  0
Vclk clk  0  pulse(0 {vdd} {t0} {tr} {tr} {tper / 2 - tr} {tper})
Vd   d    0  pwl(0 0 2.5n 0 2.52n {vdd} 6.5n {vdd} 6.52n 0 14.5n 0 14.52n {vdd} 22.5n {vdd} 22.52n 0)
Xdut q clk d vdd vss dice_ddff_1
Cq   q    0  23.4f
.ic v(xdut.n0)=0 v(xdut.n2)=0 v(xdut.n1)={vdd} v(xdut.n3)={vdd}

.tran 2p 28n
.control
run
meas tran q1       find v(q) at=4.9n
meas tran q2       find v(q) at=8.9n
meas tran q3       find v(q) at=12.9n
meas tran q4       find v(q) at=16.9n
meas tran q5       find v(q) at=20.9n
meas tran q6       find v(q) at=24.9n
meas tran q7       find v(q) at=27.9n
meas tran tclk     when v(clk)={vdd/2} rise=2
meas tran tclkda   when v(xdut.clkda)={vdd/2} rise=2
meas tran tclkb    when v(xdut.clkb)={vdd/2} fall=2
meas tran tplafall when v(xdut.pla)={vdd/2} fall=2
meas tran qmin     min v(q) from=21n to=24n
.endc
.end
