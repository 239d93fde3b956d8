ddff_1 sizing: charge sharing at X1, D = 0 with S0 and S1 discharged beforehand
* corner.inc, bench.inc and cell.cir are written by run_sizing.py (see inv1_vm.sp).
* bench.inc: tr (CLK ramp 0-100 %). D is high while CLK is low (MN1 and MN2 on: S0 and
* S1 go to 0 V), falls 0.5 ns before the CLK rise; X1 is precharged and must stay high.
.include corner.inc
.include bench.inc
.include cell.cir
* 1 Tohm from every node to ground (1 pA at 1 V): ngspice otherwise stops on a
* 'timestep too small' at the corner of some slow ramps
.option rshunt=1e12
.param t0=3n
.csparam tstop={t0+tr+1.5n}

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 {t0} 0 {t0+tr} {vdd})
VD D 0 PWL(0 {vdd} {t0-0.5n} {vdd} {t0-0.5n+18.6p} 0)
XDUT Q CLK D VDD VSS dut
CL Q 0 23.4f

.meas tran s0pre find v(xdut.s0) at={t0}
.meas tran s1pre find v(xdut.s1) at={t0}
.meas tran x1min min v(xdut.x1) from={t0} to={t0+tr+1.5n}
.meas tran x1bmax max v(xdut.x1b) from={t0} to={t0+tr+1.5n}
.meas tran qend find v(q) at={t0+tr+1.4n}

.control
set num_threads=1
tran 1p $&tstop 0 2p
quit
.endc
.end
