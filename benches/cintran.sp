* cintran: source waveforms of rect at -5 dBm, 953 MHz into 10 kOhm and 2 GHz into 2 kOhm

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of the two curves, each a bisection to P_rcv = -5 dBm
* pce_dump makes pce.inc write the source voltages and currents of every
* window, so each file holds the last window of its curve's last point.
* The 953 MHz curve takes pce953's search; the 2 GHz one starts from the same
* amplitude, because near threshold P_rcv depends far more on the amplitude
* than on the frequency. The target is set by let, because compose reads
* "-5 -5" as one sum.
.control
setplot const
set pce_dump
compose plan_freq values 953e6 2e9
compose plan_r_load values 10e3 2e3
compose plan_step_div values 100 100
compose plan_window values 30 13
compose plan_cap values 2000 2000
compose plan_tol values 0.005 0.005
compose plan_bis_kind values 1 1
let plan_bis_target = 0*plan_freq - 5
compose plan_bis_tol values 0.05 0.05
compose plan_bis_start values 0.36 0.36
compose plan_bis_ratio values 1.08 1.08
compose plan_bis_tries values 8 8
compose plan_bis_n values 5 5
compose plan_grid_n values 0 0
compose plan_grid_lo values 0 0
compose plan_grid_hi values 0 0
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
let plan_bis_power = 0*plan_freq
let plan_bis_width = 0*plan_freq
let plan_vdc_per_va = 2
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

.end
