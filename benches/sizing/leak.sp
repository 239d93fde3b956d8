ddff_1 sizing: VDD leakage in one static state (DC point with the latch nodes set)
* corner.inc, bench.inc and cell.cir are written by run_sizing.py (see inv1_vm.sp).
* bench.inc: clkv, dv (CLK and D levels), x1, x1b, x2, qb, qv (the levels of the
* latch and dynamic nodes in the state; run_sizing.py runs the four states, D = Q).
* The current is read at the initial point of a transient, where ngspice solves
* the DC point with the .ic nodes held: the nodes inside the stacks take their
* leakage balance. (A transient average over a short window reads tens of nA too
* much: those nodes settle as 1/t over microseconds.)
.include corner.inc
.include bench.inc
.include cell.cir

VDD VDD 0 {vdd}
VCLK CLK 0 {clkv}
VD D 0 {dv}
XDUT Q CLK D VDD 0 dut
CL Q 0 23.4f
.ic v(xdut.x1)={x1} v(xdut.x1b)={x1b} v(xdut.x2)={x2} v(xdut.qb)={qb} v(q)={qv}

.control
set num_threads=1
tran 1p 2p
let ileak = -i(vdd)[0]
let vq = v(q)[0]
let vx2 = v(xdut.x2)[0]
let vx1 = v(xdut.x1)[0]
print ileak vq vx2 vx1
quit
.endc
.end
