ddff_1 sizing: one captured over one, lowest Q at the second rising edge
* corner.inc, bench.inc and cell.cir are written by run_sizing.py (see inv1_vm.sp).
* bench.inc: tper, tr (CLK ramp 0-100 %). D = 1 throughout: the first edge stores a
* one, the second captures a one again. run_sizing.py runs it twice: on ddff_1, and
* with cell.cir written for the plan's original phases (variant "orig": no MN3D,
* a single precharge PMOS gated by CLKD).
.include corner.inc
.include bench.inc
.include cell.cir
* 1 Tohm from every node to ground (1 pA at 1 V): ngspice otherwise stops on a
* 'timestep too small' at the corner of some slow ramps
.option rshunt=1e12
.param t0=1n t2={t0+tper}
.csparam tstop={t2+tper/2}

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {t0} {tr} {tr} {tper/2-tr} {tper})
VD D 0 {vdd}
XDUT Q CLK D VDD VSS dut
CL Q 0 23.4f

.meas tran qpre find v(q) at={t2}
.meas tran qmin min v(q) from={t2} to={t2+tper/2}
.meas tran qbmax max v(xdut.qb) from={t2} to={t2+tper/2}
.meas tran x2min min v(xdut.x2) from={t2} to={t2+tper/2}
.meas tran qend find v(q) at={t2+tper/2}

.control
set num_threads=1
tran 1p $&tstop 0 2p
quit
.endc
.end
