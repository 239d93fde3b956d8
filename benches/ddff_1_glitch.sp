ddff_1 one captured over one: lowest Q at the second rising edge
* D stays high. The first edge stores a one, the second captures a one again,
* and Q must not dip. Smallest slews, 23.4 fF on Q.

.param tper=4n tr=18.6p t0=1n t2={t0 + tper}

Vdd  vdd  0  {vdd}
Vss  vss  0  0
Vclk clk  0  pulse(0 {vdd} {t0} {tr} {tr} {tper / 2 - tr} {tper})
Vd   d    0  {vdd}
Xdut q clk d vdd vss ddff_1
Cq   q    0  23.4f

.tran 2p {t2 + tper / 2}

.meas tran q_before  find v(q) at={t2}
.meas tran q_low     min  v(q) from={t2} to={t2 + tper / 2}
.meas tran q_min_pct param='100 * q_low / vdd'
.meas tran q_kept    param='q_before > 0.9 * vdd ? 1 : 0'
.end
