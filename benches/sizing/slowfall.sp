ddff_1 sizing: a stored one through a slow falling CLK edge and 50 ns of CLK low
* corner.inc, bench.inc and cell.cir are written by run_sizing.py (see inv1_vm.sp).
* bench.inc: tr (CLK ramps 0-100 %, 1.263 ns), thigh (CLK high), tlow (CLK low after the fall).
* D = 1 captures a one at the slow rising edge; D falls 1 ns after CLK is high.
.include corner.inc
.include bench.inc
.include cell.cir
* 1 Tohm from every node to ground (1 pA at 1 V): ngspice otherwise stops on a
* 'timestep too small' at the corner of some slow ramps
.option rshunt=1e12
.param t0=1n tf={t0+tr+thigh}
.csparam tstop={tf+tr+tlow}

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {tf} {vdd} {tf+tr} 0)
VD D 0 PWL(0 {vdd} {t0+tr+1n} {vdd} {t0+tr+1n+18.6p} 0)
XDUT Q CLK D VDD VSS dut
CL Q 0 23.4f

.meas tran qcap find v(q) at={tf}
.meas tran qmin min v(q) from={tf} to={tf+tr+tlow}
.meas tran x2min min v(xdut.x2) from={tf} to={tf+tr+tlow}
.meas tran qbmax max v(xdut.qb) from={tf} to={tf+tr+tlow}

.control
set num_threads=1
tran 2p $&tstop 0 20p
quit
.endc
.end
