* settle50k: what the settling rule leaves at 50 kOhm, rect, 953 MHz

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of five curves of one point each at va 0.30 V, near VDC = 0.6 V at ss
* Curve 0 settles by the rule from the hand estimate, 0.75 V, above the point;
* curve 1 runs the same point on for 6,000 periods with a tolerance that
* never settles, the reference. Curve 2 settles at 0.29 V, which leaves the
* output below; curve 3 settles at 0.30 V again from there, and curve 4 runs
* it on for 6,000 periods. Windows, step and tolerance are those of sens50k.
.control
setplot const
compose plan_freq values 953e6 953e6 953e6 953e6 953e6
compose plan_r_load values 50e3 50e3 50e3 50e3 50e3
compose plan_step_div values 100 100 100 100 100
compose plan_window values 150 150 150 150 150
compose plan_cap values 4000 6000 4000 4000 6000
compose plan_tol values 0.005 1e-9 0.005 0.005 1e-9
compose plan_grid_n values 1 1 1 1 1
compose plan_grid_lo values 0.30 0.30 0.29 0.30 0.30
compose plan_grid_hi values 0.30 0.30 0.29 0.30 0.30
let n_plan = length(plan_freq)
let plan_bis_kind = vector(n_plan)*0
let plan_bis_target = vector(n_plan)*0
let plan_bis_tol = vector(n_plan)*0
let plan_bis_start = vector(n_plan)*0
let plan_bis_ratio = vector(n_plan)*0
let plan_bis_tries = vector(n_plan)*0
let plan_bis_n = vector(n_plan)*0
let plan_cycles = vector(n_plan)*0
let plan_lane = vector(n_plan)*0
let plan_bis_power = vector(n_plan)*0
let plan_bis_width = vector(n_plan)*0
let plan_vdc_per_va = 2.5
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print what the rule left against the reference
* The reference point must have run to its cap and the rule's points settled.
.control
if res_settled[0] eq 1 and res_settled[2] eq 1 and res_settled[3] eq 1 and res_periods[1] eq 6000 and res_periods[4] eq 6000
  let vdc_above_v = res_vdc[0]
  let ref_above_v = res_vdc[1]
  let left_above_pct = 100*(res_vdc[0]/res_vdc[1] - 1)
  let periods_above = res_periods[0]
  let vdc_below_v = res_vdc[3]
  let ref_below_v = res_vdc[4]
  let left_below_pct = 100*(res_vdc[3]/res_vdc[4] - 1)
  let periods_below = res_periods[3]
  print vdc_above_v ref_above_v left_above_pct periods_above vdc_below_v ref_below_v left_below_pct periods_below
end
.endc

.end
