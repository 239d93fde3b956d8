ddff_1 sizing: VDD leakage in the four static states (Q = 1, 0 with CLK high, low)
* corner.inc, bench.inc and cell.cir are written by run_sizing.py (see inv1_vm.sp).
* bench.inc: tper (long, states settle), tr. D = 1 for the first edge, D = 0 for the
* second (D changes 0.5 ns before it); the current is averaged over the last 1 ns
* of each half period.
.include corner.inc
.include bench.inc
.include cell.cir
.param t0=1n
.csparam tstop={t0+2*tper}

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {t0} {tr} {tr} {tper/2-tr} {tper})
VD D 0 PWL(0 {vdd} {t0+tper-0.5n} {vdd} {t0+tper-0.5n+tr} 0)
XDUT Q CLK D VDD VSS dut
CL Q 0 23.4f

.meas tran i_q1_clkhi avg i(vdd) from={t0+tper/2-1n} to={t0+tper/2}
.meas tran i_q1_clklo avg i(vdd) from={t0+tper-1.5n} to={t0+tper-0.5n}
.meas tran i_q0_clkhi avg i(vdd) from={t0+1.5*tper-1n} to={t0+1.5*tper}
.meas tran i_q0_clklo avg i(vdd) from={t0+2*tper-1n} to={t0+2*tper}
.meas tran q1 find v(q) at={t0+tper-0.5n}
.meas tran q0 find v(q) at={t0+2*tper}

.control
set num_threads=1
tran 1p $&tstop 0 20p
quit
.endc
.end
