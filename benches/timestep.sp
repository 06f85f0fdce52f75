* timestep: the spec decks' figures with the maximum step halved, rect and rect_sb

* Blocks under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc
.include $ROOT/benches/lane_sb.inc

* Plan of one point of each spec deck, at its own step and again at half of it
* Each halved point starts from the settled state of the point before it.
* The points lie near the peak PCE at 953 MHz and 2 GHz, near VDC = 0.6 V
* into 50 kOhm, near +10 dBm at 953 MHz (stress and selflimit), at the
* highest 2 GHz drive of the stress deck (va 1.4 V, about +15 dBm) and near
* the peak PCE of rect_sb (sbgain, lane 1). They settle to 0.05 %, a tenth of
* the spec decks' tolerance, because a move of 0.1 % could not be told from
* what 0.5 % leaves.
* A point at 953 MHz into 10 kOhm can be taken for settled and then drop by
* half a per cent a few windows later (doc/rect.md, Time step), so each lane
* and the 50 kOhm pair begin with a hold point at the pair's amplitude and
* step, which runs 600 periods (3,000 at 50 kOhm) whatever it reads: its
* tolerance never settles, and its figures are not used.
.control
setplot const
compose plan_freq values 953e6 953e6 953e6 2e9 2e9 953e6 953e6 953e6 953e6 953e6 2e9 2e9 953e6 953e6 953e6
compose plan_r_load values 10e3 10e3 10e3 2e3 2e3 50e3 50e3 50e3 10e3 10e3 2e3 2e3 10e3 10e3 10e3
compose plan_step_div values 150 150 300 100 200 100 100 200 100 200 100 200 150 150 300
compose plan_window values 30 30 30 13 13 150 150 150 30 30 13 13 30 30 30
compose plan_cap values 600 3000 3000 3000 3000 3000 12000 12000 3000 3000 3000 3000 600 3000 3000
compose plan_tol values 1e-9 0.0005 0.0005 0.0005 0.0005 1e-9 0.0005 0.0005 0.0005 0.0005 0.0005 0.0005 1e-9 0.0005 0.0005
compose plan_grid_n values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose plan_grid_lo values 0.58 0.58 0.58 0.86 0.86 0.275 0.275 0.275 1.4 1.4 1.4 1.4 0.62 0.62 0.62
compose plan_grid_hi values 0.58 0.58 0.58 0.86 0.86 0.275 0.275 0.275 1.4 1.4 1.4 1.4 0.62 0.62 0.62
let n_plan = length(plan_freq)
let plan_bis_kind = vector(n_plan)*0
let plan_bis_target = vector(n_plan)*0
let plan_bis_tol = vector(n_plan)*0
let plan_bis_start = vector(n_plan)*0
let plan_bis_ratio = vector(n_plan)*0
let plan_bis_tries = vector(n_plan)*0
let plan_bis_n = vector(n_plan)*0
compose plan_cycles values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1
compose plan_lane values 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1
let plan_bis_power = 0*plan_freq
let plan_bis_width = 0*plan_freq
let plan_vdc_per_va = 5.6
set pce_stress
let stress_body_lo = 1
let stress_dbm_max = 100
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print how far each figure moved
* A point that did not settle leaves its figures unprinted.
.control
if res_settled[1] eq 1 and res_settled[2] eq 1
  let pce953_step_pts = abs(res_pce[2] - res_pce[1])
  let vdc953_step_pct = 100*abs(res_vdc[2]/res_vdc[1] - 1)
  print pce953_step_pts vdc953_step_pct
end
if res_settled[3] eq 1 and res_settled[4] eq 1
  let pce2g_step_pts = abs(res_pce[4] - res_pce[3])
  print pce2g_step_pts
end
if res_settled[6] eq 1 and res_settled[7] eq 1
  let prcv50k_step_pct = 100*abs(res_prcv[7]/res_prcv[6] - 1)
  let vdc50k_step_pct = 100*abs(res_vdc[7]/res_vdc[6] - 1)
  print prcv50k_step_pct vdc50k_step_pct
end
if res_settled[8] eq 1 and res_settled[9] eq 1
  let vdc10dbm_step_pct = 100*abs(res_vdc[9]/res_vdc[8] - 1)
  let stress_step_pct = 100*abs(res_pair[9]/res_pair[8] - 1)
  print vdc10dbm_step_pct stress_step_pct
end
if res_settled[10] eq 1 and res_settled[11] eq 1
  let stress2g_step_pct = 100*abs(res_pair[11]/res_pair[10] - 1)
  print stress2g_step_pct
end
if res_settled[13] eq 1 and res_settled[14] eq 1
  let pce953sb_step_pts = abs(res_pce[14] - res_pce[13])
  print pce953sb_step_pts
end
.endc

.end
