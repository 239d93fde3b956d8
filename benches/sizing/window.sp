ddff_1 sizing: sampling window margin, D = 1 set up early, one rising CLK edge
* corner.inc, bench.inc and cell.cir are written by run_sizing.py (see inv1_vm.sp).
* bench.inc: tr (CLK ramp 0-100 %, 1.263 ns for the figure).
* window = CLKI rise (50 %) to CLKB fall (50 %); margin = (CLKB fall - X1 at 10 %) / window
.include corner.inc
.include bench.inc
.include cell.cir
* 1 Tohm from every node to ground (1 pA at 1 V): ngspice otherwise stops on a
* 'timestep too small' at the corner of some slow ramps
.option rshunt=1e12
.param t0=1n
.csparam tstop={t0+tr+2n}

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 {t0} 0 {t0+tr} {vdd})
VD D 0 {vdd}
XDUT Q CLK D VDD VSS dut
CL Q 0 23.4f

.meas tran tclk  when v(clk)={vdd/2} rise=1
.meas tran tclki when v(xdut.clki)={vdd/2} rise=1
.meas tran tclkb when v(xdut.clkb)={vdd/2} fall=1
.meas tran tx1   when v(xdut.x1)={0.1*vdd} fall=1
.meas tran window param='tclkb-tclki'
.meas tran margin param='(tclkb-tx1)/(tclkb-tclki)'
.meas tran qend find v(q) at={t0+tr+1.9n}

.control
set num_threads=1
tran 1p $&tstop 0 2p
quit
.endc
.end
