* sens50k: P_rcv for VDC = 0.6 V, rect, 953 MHz, 50 kOhm

* Device under test
XDUT rfp rfn vdd vmid 0 rect

* Plan of the one curve
* Steps of 6 % in the amplitude of each source bracket VDC = 0.6 V, and six
* bisection steps then find it within 1 %, which moves P_rcv by about 1.5 %.
* The first point starts from a hand estimate of VDC per volt of amplitude.
.control
setplot const
compose plan_freq values 953e6
compose plan_r_load values 50e3
compose plan_step_div values 100
compose plan_window values 150
compose plan_cap values 4000
compose plan_tol values 0.005
compose plan_bis_kind values 2
compose plan_bis_target values 0.6
compose plan_bis_tol values 0.01
compose plan_bis_start values 0.30
compose plan_bis_ratio values 1.06
compose plan_bis_tries values 8
compose plan_bis_n values 6
compose plan_grid_n values 0
compose plan_grid_lo values 0
compose plan_grid_hi values 0
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
let plan_vdc_per_va = 2.5
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the figure
* A check that failed leaves the figure unprinted, so the row fails.
.control
if bis_ok[0] eq 1
  let prcv_0v6_uw = bis_prcv[0]*1e6
  print prcv_0v6_uw
end
.endc

.end
