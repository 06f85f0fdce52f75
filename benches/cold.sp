* cold: a point from zero against points that continue, rect, 953 MHz, 10 kOhm

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan: the first point starts with every node at 0 V and settles to 0.05 %,
* so its windows show how long a plain transient takes to come within 0.5
* point of PCE. The grid of pce953 then runs on from its state.
.control
setplot const
compose plan_freq values 953e6 953e6
compose plan_r_load values 10e3 10e3
compose plan_step_div values 100 100
compose plan_window values 30 30
compose plan_cap values 3000 600
compose plan_tol values 0.0005 0.005
compose plan_grid_n values 1 6
compose plan_grid_lo values 0.58 0.42
compose plan_grid_hi values 0.58 0.95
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
let plan_vdc_per_va = 0
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

.end
