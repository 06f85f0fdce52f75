* zin: waveforms of the row points for the input impedance, rect

* Device under test
XDUT rfp rfn vdd vmid 0 rect
.include $ROOT/benches/start_s3.inc

* Plan of five curves
* 0: sens50k's aimed search for VDC = 0.6 V into 50 kOhm, first, so that it
* starts from that deck's hand estimate of 2.5 V per volt
* 1: pce953's bracket and bisection to P_rcv = -5 dBm into 10 kOhm
* 2: 953 MHz into 10 kOhm at va 0.582 V, pce953's third grid point, near the peak
* 3: 2 GHz into 2 kOhm at va 0.859 V, pce2g's third grid point, near the peak
* 4: a bisection to -5 dBm at 2 GHz into 2 kOhm, a study point that no row has
* Curve 4 may take 3,000 periods a point, because its first point falls from
* the peak's VDC of about 3.9 V and did not settle in 600 at tt.
* pce_dump writes each window over the one before, so wave_curveN holds the
* last window of the last point of curve N. For a bisection that is its last
* step, and the figures below are that point's, not the nearest one's.
* The targets of -5 dBm are in parentheses, because compose reads 0.6 -5 as
* 0.6 - 5.
.control
setplot const
set pce_dump
compose plan_freq values 953e6 953e6 953e6 2e9 2e9
compose plan_r_load values 50e3 10e3 10e3 2e3 2e3
compose plan_step_div values 100 150 150 100 100
compose plan_window values 150 30 30 13 13
compose plan_cap values 4000 600 600 600 3000
compose plan_tol values 0.005 0.005 0.005 0.005 0.005
compose plan_bis_kind values 2 1 0 0 1
compose plan_bis_target values 0.6 (-5) 0 0 (-5)
compose plan_bis_tol values 0.01 0.05 0 0 0.05
compose plan_bis_start values 0.30 0.36 0 0 0.45
compose plan_bis_ratio values 1.005 1.08 0 0 1.08
compose plan_bis_tries values 6 6 0 0 14
compose plan_bis_n values 4 5 0 0 5
compose plan_bis_power values 8 0 0 0 0
compose plan_bis_width values 1.015 0 0 0 0
compose plan_grid_n values 0 0 1 1 0
compose plan_grid_lo values 0 0 0.582 0.859 0
compose plan_grid_hi values 0 0 0.582 0.859 0
let plan_cycles = 0*plan_freq
let plan_lane = 0*plan_freq
let plan_vdc_per_va = 2.5
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the P_rcv of the written point of each curve
* An unsettled point leaves its figure unprinted, so its impedance fails.
.control
let last_pt = vector(n_curves + 1)*0 - 1
let j = 0
while j lt n_pts
  let c = res_curve[j]
  let last_pt[c] = j
  let j = j + 1
end
set zin_names = ( prcv_0v6_953m_50k_w prcv_m5dbm_953m_10k_w prcv_peak_953m_10k_w prcv_peak_2g_2k_w prcv_m5dbm_2g_2k_w )
let c = 0
foreach name $zin_names
  let k = last_pt[c]
  if k ge 0
    if res_settled[k] eq 1
      let $name = res_prcv[k]
      print $name
    end
  end
  let c = c + 1
end
.endc

.end
