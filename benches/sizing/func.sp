ddff_1 sizing: function, D = 1 0 1 1 0 0 on six rising CLK edges, 23.4 fF on Q
* corner.inc, bench.inc and cell.cir are written by run_sizing.py (see inv1_vm.sp).
* bench.inc: tper (CLK period), tr (CLK and D ramp, 0-100 %), tstop.
* Edge k starts at t0 + k*tper, t0 = tper/2; D changes a quarter period before.
.include corner.inc
.include bench.inc
.include cell.cir
* 1 Tohm from every node to ground (1 pA at 1 V): ngspice otherwise stops on a
* 'timestep too small' at the corner of some slow ramps
.option rshunt=1e12
.param t0={tper/2}
.csparam tstop={t0+6*tper}

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {t0} {tr} {tr} {tper/2-tr} {tper})
VD D 0 PWL(0 0 {t0-tper/4} 0 {t0-tper/4+tr} {vdd}
+          {t0+0.75*tper} {vdd} {t0+0.75*tper+tr} 0
+          {t0+1.75*tper} 0 {t0+1.75*tper+tr} {vdd}
+          {t0+3.75*tper} {vdd} {t0+3.75*tper+tr} 0)
XDUT Q CLK D VDD VSS dut
CL Q 0 23.4f

* Q over each cycle from 30 % after its rising edge to just before the next one
* (this includes the falling CLK edge and the CLK-low phase): min and max.
.meas tran qmin0 min v(q) from={t0+0.3*tper} to={t0+0.98*tper}
.meas tran qmax0 max v(q) from={t0+0.3*tper} to={t0+0.98*tper}
.meas tran qmin1 min v(q) from={t0+1.3*tper} to={t0+1.98*tper}
.meas tran qmax1 max v(q) from={t0+1.3*tper} to={t0+1.98*tper}
.meas tran qmin2 min v(q) from={t0+2.3*tper} to={t0+2.98*tper}
.meas tran qmax2 max v(q) from={t0+2.3*tper} to={t0+2.98*tper}
.meas tran qmin3 min v(q) from={t0+3.3*tper} to={t0+3.98*tper}
.meas tran qmax3 max v(q) from={t0+3.3*tper} to={t0+3.98*tper}
.meas tran qmin4 min v(q) from={t0+4.3*tper} to={t0+4.98*tper}
.meas tran qmax4 max v(q) from={t0+4.3*tper} to={t0+4.98*tper}
.meas tran qmin5 min v(q) from={t0+5.3*tper} to={t0+5.98*tper}
.meas tran qmax5 max v(q) from={t0+5.3*tper} to={t0+5.98*tper}
* supply current over the six cycles (energy per cycle = vdd * ivdd * tper)
.meas tran ivdd avg i(vdd) from={t0} to={t0+6*tper}

.control
set num_threads=1
tran 1p $&tstop 0 5p
quit
.endc
.end
