* sbgain: peak PCE of rect (LDCF) against rect_sb (SB), 953 MHz, 10 kOhm

* Blocks under test
* The one curve, of lane 2, drives rect through benches/pce.inc's sources and
* rect_sb through those of benches/lane_sb.inc at the same amplitude, so both
* blocks settle in one transient.
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc
.include $ROOT/benches/lane_sb.inc

* Plan of the curve
* pce953's grid and step, and the cycle rule: rect_sb can fall into a slow
* cycle of about 40 periods, which windows of whole cycles average.
.control
setplot const
compose plan_freq values 953e6
compose plan_r_load values 10e3
compose plan_step_div values 150
compose plan_window values 30
compose plan_cap values 600
compose plan_tol values 0.005
compose plan_cycles values 1
compose plan_lane values 2
compose plan_bis_power values 0
compose plan_bis_width values 0
compose plan_grid_n values 6
compose plan_grid_lo values 0.42
compose plan_grid_hi values 0.95
compose plan_bis_kind values 0
compose plan_bis_target values 0
compose plan_bis_tol values 0
compose plan_bis_start values 0
compose plan_bis_ratio values 0
compose plan_bis_tries values 0
compose plan_bis_n values 0
let plan_vdc_per_va = 3
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the figures
* A check that failed leaves its figure unprinted, so the row fails.
.control
if peak_ok[0] eq 1 and peak_ok_b[0] eq 1
  let pce_ldcf_pct = peak_pct[0]
  let pce_sb_pct = peak_pct_b[0]
  let ldcf_minus_sb_pts = pce_ldcf_pct - pce_sb_pct
  print pce_ldcf_pct pce_sb_pct ldcf_minus_sb_pts
end
.endc

.end
