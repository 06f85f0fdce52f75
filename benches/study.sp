* study: PCE and VDC against P_rcv, rect, 953 MHz and 2 GHz, 2, 10 and 50 kOhm

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of the curves
* abers sim -short sets study_short to 1, which keeps the two binding curves
* at 12 points each. Each grid runs from the end where the curve before it
* stopped, so that every curve starts near a settled state. A window is about
* one R_L Cs, and the cap holds the same time as 600 periods at 953 MHz
* (4,000 at 50 kOhm). The steps are those of the spec decks.
.param study_short=0
.csparam study_short={study_short}
.control
setplot const
if study_short eq 1
  compose plan_freq values 953e6 2e9
  compose plan_r_load values 10e3 2e3
  compose plan_step_div values 150 100
  compose plan_window values 30 13
  compose plan_cap values 600 1260
  compose plan_tol values 0.005 0.005
  compose plan_grid_n values 12 12
  compose plan_grid_lo values 0.32 1.8
  compose plan_grid_hi values 1.6 0.42
else
  compose plan_freq values 953e6 953e6 953e6 2e9 2e9 2e9
  compose plan_r_load values 10e3 50e3 2e3 2e3 10e3 50e3
  compose plan_step_div values 150 100 100 100 100 100
  compose plan_window values 30 150 7 13 64 320
  compose plan_cap values 600 4000 600 1260 1260 8400
  compose plan_tol values 0.005 0.005 0.005 0.005 0.005 0.005
  compose plan_grid_n values 16 16 16 16 16 16
  compose plan_grid_lo values 0.32 1.6 0.4 1.8 0.4 1.8
  compose plan_grid_hi values 1.6 0.24 1.8 0.42 1.8 0.24
end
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
let plan_vdc_per_va = 2
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

.end
