ddff_1 sizing: clock-to-Q, D-to-Q and hold, two rising CLK edges, 23.4 fF on Q
* corner.inc, bench.inc and cell.cir are written by run_sizing.py (see inv1_vm.sp);
* for its benches ref and ref0, cell.cir holds sg13g2_dfrbpq_1 (RESET_B = VDD).
* bench.inc: tper, tr (CLK ramp), tdr (D ramp), d0 (D at the first edge), d1 (D set
* early for the second edge), d2 (D after its late change), tdat (50 % of that change
* relative to 50 % of the second CLK rise; d1 = d2 means no late change).
.include corner.inc
.include bench.inc
.include cell.cir
* 1 Tohm from every node to ground (1 pA at 1 V): ngspice otherwise stops on a
* 'timestep too small' at the corner of some slow ramps
.option rshunt=1e12
.param t0=1n t2={t0+tper+tr/2}
.csparam tstop={t0+2*tper}

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {t0} {tr} {tr} {tper/2-tr} {tper})
VD D 0 PWL(0 {d0} {t0+0.6*tper} {d0} {t0+0.6*tper+tdr} {d1}
+          {t2+tdat-tdr/2} {d1} {t2+tdat+tdr/2} {d2})
XDUT Q CLK D VDD VSS dut
CL Q 0 23.4f

.meas tran tclk2 when v(clk)={vdd/2} rise=2
.meas tran qfirst find v(q) at={t2-tr/2}
.meas tran tq    when v(q)={vdd/2} cross=1 from={t2-tr/2}
* value held after the falling edge that follows
.meas tran qcap  find v(q) at={t0+2*tper-0.05*tper}

.control
set num_threads=1
tran 0.5p $&tstop 0 2p
quit
.endc
.end
