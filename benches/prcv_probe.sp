* prcv_probe: P_rcv of the deck against its written waveforms, rect

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of three curves, one point each: the first point of sens50k (va 0.30 V
* into 50 kOhm, VDC = 0.6 V at ss), then near the peak PCE at 953 MHz into
* 10 kOhm and at 2 GHz into 2 kOhm
* pce_dump makes pce.inc write the source voltages and currents of every
* window, so the files hold the last window of each point. The 50 kOhm point
* starts from sens50k's hand estimate, 2.5 V per volt, which settles within
* the cap at tt, ss and ff; the others carry on from the point before.
.control
setplot const
set pce_dump
compose plan_freq values 953e6 953e6 2e9
compose plan_r_load values 50e3 10e3 2e3
compose plan_step_div values 100 100 100
compose plan_window values 150 30 13
compose plan_cap values 4000 600 600
compose plan_tol values 0.005 0.005 0.005
compose plan_bis_kind values 0 0 0
compose plan_bis_target values 0 0 0
compose plan_bis_tol values 0 0 0
compose plan_bis_start values 0 0 0
compose plan_bis_ratio values 0 0 0
compose plan_bis_tries values 0 0 0
compose plan_bis_n values 0 0 0
compose plan_grid_n values 1 1 1
compose plan_grid_lo values 0.30 0.58 0.86
compose plan_grid_hi values 0.30 0.58 0.86
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
let plan_bis_power = 0*plan_freq
let plan_bis_width = 0*plan_freq
let plan_vdc_per_va = 2.5
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the P_rcv of the last window of each settled point
.control
if res_settled[0] eq 1
  let prcv_953m_50k_w = res_prcv[0]
  print prcv_953m_50k_w
end
if res_settled[1] eq 1
  let prcv_953m_10k_w = res_prcv[1]
  print prcv_953m_10k_w
end
if res_settled[2] eq 1
  let prcv_2g_2k_w = res_prcv[2]
  print prcv_2g_2k_w
end
.endc

.end
