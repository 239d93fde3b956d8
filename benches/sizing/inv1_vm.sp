ddff_1 sizing: switching threshold of INV1 (MNI1/MPI1, X1 -> X1B) alone, DC sweep
* Written by benches/sizing/run_sizing.py into its run folder:
*   corner.inc  .lib cornerMOSlv.lib mos_xx, .temp, .param vdd
*   cell.cir    the cell from cells/ddff_1.toml, with .param w_<dev> / l_<dev>
.include corner.inc
.include cell.cir

VDD VDD 0 {vdd}
VX1 X1 0 0
XMNI1 X1B X1 0   0   sg13_lv_nmos w={w_mni1} l={l_mni1}
XMPI1 X1B X1 VDD VDD sg13_lv_pmos w={w_mpi1} l={l_mpi1}

* switching threshold: input = output
.meas dc vm when v(x1b)=v(x1)

.control
set num_threads=1
dc vx1 0 $&vdd 0.5m
quit
.endc
.end
