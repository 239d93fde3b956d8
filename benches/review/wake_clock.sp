ddff_1 review S6: first capture after SLEEP_B rises shortly before CLK
* ---------------------------------------------------------------------------
* wake_clock.sp      clock-to-Q of the first edge after sleep
* ---------------------------------------------------------------------------
* corner.inc, bench.inc and cell.cir are written by run_review.py.
* bench.inc: value (captured by the second edge, the first stores the other),
* sleep (1 = SLEEP_B low for tsleep, 0 = awake throughout), tsleep, delay
* (50 % of SLEEP_B rising to 50 % of CLK rising), tmax (largest step).
.include corner.inc
.include bench.inc
.include cell.cir

* ---- timing ---------------------------------------------------------------
.param t0    = 1n
.param tr    = 18.6p
.param thigh = 2n
.param tsl   = {t0+thigh+3n}
.param twk   = {tsl+tsleep}
.param tck   = {twk+delay}
.param vslp  = {(1-sleep)*vdd}
.param d0    = {(1-value)*vdd}
.param d1    = {value*vdd}
.csparam tstop = {tck+thigh+3n}
.csparam tmax  = {tmax}

* ---- sources --------------------------------------------------------------
* D changes early in the sleep, so the second edge must move Q.
VDD    VDD     0 {vdd}
VSS    VSS     0 0
VCLK   CLK     0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t0+thigh} {vdd} {t0+thigh+tr} 0
+                    {tck} 0 {tck+tr} {vdd} {tck+thigh} {vdd} {tck+thigh+tr} 0)
VD     D       0 PWL(0 {d0} {tsl+5n} {d0} {tsl+5n+tr} {d1})
VSLP   SLEEP_B 0 PWL(0 {vdd} {tsl} {vdd} {tsl+tr} {vslp} {twk} {vslp} {twk+tr} {vdd})
XDUT   Q CLK D SLEEP_B VDD VSS dut
CL     Q 0 23.4f

* ---- measurements ---------------------------------------------------------
.meas tran qpre   find v(q)            at={twk}
.meas tran vnb0   find v(xdut.nb0)     at={twk}
.meas tran tclk   when v(clk)={vdd/2}        rise=2
.meas tran tclki  when v(xdut.clki)={vdd/2}  rise=2
.meas tran tq     when v(q)={vdd/2}    cross=1 from={tck}
.meas tran qcap   find v(q)            at={tck+thigh+2n}
* differences here, because the log prints six digits of absolute time
.meas tran clki   param='tclki-tclk'
.meas tran c2q    param='tq-tclk'

.control
set num_threads=1
tran 0.5p $&tstop 0 $&tmax
quit
.endc
.end
