ddff_slp_1 review S1: a stored value through a long sleep with CLK low
* ---------------------------------------------------------------------------
* sleep_hold.sp      stored value held through sleep, CLK low
* ---------------------------------------------------------------------------
* corner.inc, bench.inc and cell.cir are written by run_review.py.
* bench.inc: value (stored 0 or 1), tsleep (SLEEP_B low), tmax (largest step).
.include corner.inc
.include bench.inc
.include cell.cir

* No rshunt here: 1 pA per node is of the order of the leakage under test.

* ---- timing ---------------------------------------------------------------
.param tr    = 18.6p
.param tsl   = 10n
.param twk   = {tsl+tsleep}
.csparam tstop = {twk+10n}
.csparam tmax  = {tmax}

* ---- sources --------------------------------------------------------------
VDD    VDD     0 {vdd}
VSS    VSS     0 0
VCLK   CLK     0 0
VD     D       0 {value*vdd}
VSLP   SLEEP_B 0 PWL(0 {vdd} {tsl} {vdd} {tsl+tr} 0 {twk} 0 {twk+tr} {vdd})
XDUT   Q CLK D SLEEP_B VDD VSS dut
CL     Q 0 23.4f

* ---- stored state ---------------------------------------------------------
* The state that a capture leaves at the CLK fall is forced during the
* operating point only. X2 starts at the rail, its best case.
.ic v(xdut.x1)={vdd} v(xdut.x1b)=0 v(xdut.x2)={value*vdd}
+   v(xdut.qb)={(1-value)*vdd} v(q)={value*vdd}

* ---- measurements ---------------------------------------------------------
.meas tran qpre   find v(q)        at={tsl-1n}
.meas tran tflip  when v(q)={vdd/2} cross=1 from={tsl}
.meas tran q1u    find v(q)        at={tsl+1u}
.meas tran qb1u   find v(xdut.qb)  at={tsl+1u}
.meas tran x21u   find v(xdut.x2)  at={tsl+1u}
.meas tran qend   find v(q)        at={twk}
.meas tran qbend  find v(xdut.qb)  at={twk}
.meas tran x2end  find v(xdut.x2)  at={twk}
.meas tran qwake  find v(q)        at={twk+10n}

.control
set num_threads=1
tran 1p $&tstop 0 $&tmax
quit
.endc
.end
