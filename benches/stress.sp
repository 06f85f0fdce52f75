* stress: largest terminal-pair voltage and forward PMOS junction bias, rect, 953 MHz into 10 kOhm and 2 GHz into 2 kOhm

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of the two curves
* Curve 0: steps of 30 % in the amplitude of each source sweep P_rcv up from
* about 0 dBm until +10 dBm is passed; five bisection steps then find +10 dBm
* within 0.05 dB. Every settled point at or under +10.05 dBm counts.
* Curve 1: the two highest amplitudes of pce2g's grid (0.62 to 1.4 V in six
* steps), 2 GHz into 2 kOhm, which drive the block to about +14 dBm; the pair
* voltage rises with the drive, so these hold the largest that pce2g applies.
* Each settled point's stress is taken over one more period.
* The step is T/100: at these drives the figures move less than 0.1 % with it
* halved (benches/timestep.sp).
.control
setplot const
compose plan_freq values 953e6 2e9
compose plan_r_load values 10e3 2e3
compose plan_step_div values 100 100
compose plan_window values 30 13
compose plan_cap values 600 600
compose plan_tol values 0.005 0.005
compose plan_bis_kind values 1 0
compose plan_bis_target values 10 0
compose plan_bis_tol values 0.05 0
compose plan_bis_start values 0.5 0
compose plan_bis_ratio values 1.3 0
compose plan_bis_tries values 8 0
compose plan_bis_n values 5 0
compose plan_grid_n values 0 2
compose plan_grid_lo values 0 1.1895447
compose plan_grid_hi values 0 1.4
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
let plan_bis_power = 0*plan_freq
let plan_bis_width = 0*plan_freq
let plan_vdc_per_va = 5
set pce_stress
let stress_body_lo = 1
compose stress_dbm_max values 10.05 100
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the figures
* A check that failed leaves its figure unprinted, so the row fails: the
* bisection to +10 dBm must close and both 2 GHz points must settle.
.control
if bis_ok[0] eq 1 and st_cnt[0] ge 1 and st_cnt[1] eq 2
  let max_pair_v = st_pair
  let max_fwd_v = st_fwd
  let pair_953m_v = st_pair_c[0]
  let pair_2g_v = st_pair_c[1]
  print max_pair_v max_fwd_v pair_953m_v pair_2g_v
  echo "max_pair_v set by $st_pair_at at point $&st_pair_pt, over $&st_n points"
  echo "max_fwd_v set by $st_fwd_at at point $&st_fwd_pt"
end
.endc

.end
