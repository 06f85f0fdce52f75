* sens50k: P_rcv for VDC = 0.6 V, rect, 953 MHz, 50 kOhm

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of the one curve
* From 0.30 V each point aims 0.5 % past VDC = 0.6 V along VDC ~ va^k, with
* k = 8 until two points give their own. Once the nearest points on either
* side lie within 1.5 % of each other, four bisection steps find the target
* within 1 %, which moves P_rcv by about 1.5 %. Each jump of VDC costs about
* a thousand periods of slow tail at this load, so aimed points, which jump
* little, save more than they cost.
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
compose plan_bis_ratio values 1.005
compose plan_bis_tries values 6
compose plan_bis_n values 4
compose plan_grid_n values 0
compose plan_grid_lo values 0
compose plan_grid_hi values 0
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
compose plan_bis_power values 8
compose plan_bis_width values 1.015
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
