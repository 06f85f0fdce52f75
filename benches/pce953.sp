* pce953: peak PCE and VDC at -5 dBm, rect, 953 MHz, 10 kOhm

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of the one curve
* Steps of 8 % in the amplitude of each source bracket P_rcv = -5 dBm, five
* bisection steps then find it within 0.05 dB, and the grid of six amplitudes
* spans the peak PCE at every corner.
* The first point starts from a hand estimate of VDC per volt of amplitude.
* The step is T/150, because PCE near the peak moves 0.12 point from T/100 to
* T/200 and 0.04 point from T/150 to T/300 (extracted, tt).
.control
setplot const
compose plan_freq values 953e6
compose plan_r_load values 10e3
compose plan_step_div values 150
compose plan_window values 30
compose plan_cap values 600
compose plan_tol values 0.005
compose plan_bis_kind values 1
compose plan_bis_target values -5
compose plan_bis_tol values 0.05
compose plan_bis_start values 0.36
compose plan_bis_ratio values 1.08
compose plan_bis_tries values 6
compose plan_bis_n values 5
compose plan_grid_n values 6
compose plan_grid_lo values 0.42
compose plan_grid_hi values 0.95
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
let plan_bis_power = 0*plan_freq
let plan_bis_width = 0*plan_freq
let plan_vdc_per_va = 2
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the figures
* A check that failed leaves its figure unprinted, so the row fails.
.control
if peak_ok[0] eq 1
  let pce_peak_pct = peak_pct[0]
  print pce_peak_pct
end
if bis_ok[0] eq 1
  let vdc_m5dbm_v = bis_vdc[0]
  print vdc_m5dbm_v
end
.endc

.end
