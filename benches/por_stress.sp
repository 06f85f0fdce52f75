* por_stress: largest voltage across every terminal pair of the POR devices, rail 0 V to vdd and back

* Device under test
XDUT vdd 0 rstn por

* Rail from 0 V to vdd in 100 ms and back in 100 ms
VVDD vdd 0 PWL(0 0 100m {vdd} 200m 0)

.options method=gear

* Write every node of the block
* benches/por_stress_post.tcl takes the pairs from this file and fails on a
* device net without a column, so a net added to the cell goes on this list.
* The step is capped at 5 us because node h of the switched leg peaks within
* microseconds of the rising trip. With a cap of 1 ms the VSB of xmhs reads
* 0.03 V in place of 0.38 V. From 5 us to 1 us every figure moves by less
* than 1 mV, except the NMOS forward source bias (under 4 mV), by 2 mV.
.control
set num_threads=1
tran 5u 200m 0 5u
set wr_singlescale
set wr_vecnames
wrdata por_stress.txt v(vdd) v(rstn) v(xdut.nb) v(xdut.pb) v(xdut.ns) v(xdut.su) v(xdut.e) v(xdut.t) v(xdut.y) v(xdut.h) v(xdut.x)
+ v(xdut.sf) v(xdut.sc1) v(xdut.sc2) v(xdut.sc3) v(xdut.st) v(xdut.fr) v(xdut.fk)

* Read two pairs a second way
let xmsw_vds = abs(v(xdut.y) - v(xdut.t))
meas tran meas_xmsw_vds_max_v max xmsw_vds
meas tran meas_xmhs_vsb_max_v max v(xdut.h)
.endc

.end
