* vacheck: VDC at two points off the load-line table, rect, extracted

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of the two points
* Each point is one grid point at a fixed amplitude: 953 MHz into 20 kOhm
* near -3 dBm and 2 GHz into 5 kOhm near +6 dBm, loads that the table of
* views/rect_loadline.csv was not fitted to. Window and cap follow R_L Cs as
* in benches/study.sp, and the steps are those of the spec decks.
.control
setplot const
compose plan_freq values 953e6 2e9
compose plan_r_load values 20e3 5e3
compose plan_step_div values 150 100
compose plan_window values 60 32
compose plan_cap values 1500 1260
compose plan_tol values 0.005 0.005
compose plan_grid_n values 1 1
compose plan_grid_lo values 0.41 0.60
compose plan_grid_hi values 0.41 0.60
let n_plan = length(plan_freq)
let plan_bis_kind = vector(n_plan)*0
let plan_bis_target = vector(n_plan)*0
let plan_bis_tol = vector(n_plan)*0
let plan_bis_start = vector(n_plan)*0
let plan_bis_ratio = vector(n_plan)*0
let plan_bis_tries = vector(n_plan)*0
let plan_bis_n = vector(n_plan)*0
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
let plan_bis_power = 0*plan_freq
let plan_bis_width = 0*plan_freq
let plan_vdc_per_va = 5
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the figures of settled points
.control
if res_settled[0] eq 1
  let prcv_p953_dbm = res_dbm[0]
  let vdc_deck_p953_v = res_vdc[0]
  print prcv_p953_dbm vdc_deck_p953_v
end
if res_settled[1] eq 1
  let prcv_p2g_dbm = res_dbm[1]
  let vdc_deck_p2g_v = res_vdc[1]
  print prcv_p2g_dbm vdc_deck_p2g_v
end
.endc

.end
