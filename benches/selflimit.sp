* selflimit: rise of VDC from +5 to +10 dBm, rect, 953 MHz, 10 kOhm

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of the two points
* Steps of 8 % in the amplitude bracket each target, and four bisection
* steps find it within 0.05 dB.
* The step is T/100: at these drives VDC moves less than 0.1 % with it
* halved (benches/timestep.sp).
.control
setplot const
compose plan_freq values 953e6 953e6
compose plan_r_load values 10e3 10e3
compose plan_step_div values 100 100
compose plan_window values 30 30
compose plan_cap values 600 600
compose plan_tol values 0.005 0.005
compose plan_bis_kind values 1 1
compose plan_bis_target values 5 10
compose plan_bis_tol values 0.05 0.05
compose plan_bis_start values 0.85 1.4
compose plan_bis_ratio values 1.08 1.08
compose plan_bis_tries values 8 8
compose plan_bis_n values 4 4
compose plan_grid_n values 0 0
compose plan_grid_lo values 0 0
compose plan_grid_hi values 0 0
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
let plan_bis_power = 0*plan_freq
let plan_bis_width = 0*plan_freq
let plan_vdc_per_va = 5
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the figures
* A check that failed leaves its figure unprinted, so the row fails.
.control
if bis_ok[0] eq 1 and bis_ok[1] eq 1
  let vdc_5dbm_v = bis_vdc[0]
  let vdc_10dbm_v = bis_vdc[1]
  let vdc_rise_v = vdc_10dbm_v - vdc_5dbm_v
  print vdc_5dbm_v vdc_10dbm_v vdc_rise_v
end
.endc

.end
