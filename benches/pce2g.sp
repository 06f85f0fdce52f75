* pce2g: peak PCE, rect, 2 GHz, 2 kOhm

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of the one curve
* The grid of six amplitudes spans the peak PCE at every corner. The first
* point starts from a hand estimate of VDC per volt of amplitude.
.control
setplot const
compose plan_freq values 2e9
compose plan_r_load values 2e3
compose plan_step_div values 100
compose plan_window values 13
compose plan_cap values 600
compose plan_tol values 0.005
compose plan_bis_kind values 0
compose plan_bis_target values 0
compose plan_bis_tol values 0
compose plan_bis_start values 0
compose plan_bis_ratio values 0
compose plan_bis_tries values 0
compose plan_bis_n values 0
compose plan_grid_n values 6
compose plan_grid_lo values 0.62
compose plan_grid_hi values 1.4
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
let plan_bis_power = 0*plan_freq
let plan_bis_width = 0*plan_freq
let plan_vdc_per_va = 3.2
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the figure
* A check that failed leaves the figure unprinted, so the row fails.
.control
if peak_ok[0] eq 1
  let pce_peak_pct = peak_pct[0]
  print pce_peak_pct
end
.endc

.end
