* pce.inc: drive, load and settled points of the PCE decks

* Antiphase sources and load
* freq, r_load, drive and drive_sb are set again for each curve of the plan:
* lane 0 drives this block, lane 1 the second block of a deck (suffix _sb,
* benches/lane_sb.inc), lane 2 both at once.
.param va=0.4 freq=953e6 r_load=10k drive=1 drive_sb=0
VRFP rfp 0 sin(0 {va*drive} {freq})
VRFN rfn 0 sin(0 {-va*drive} {freq})
RL vdd 0 {r_load}

* The deck includes its block's start state (benches/start_s3.inc) ahead of
* this file: the .ic of each node, the node lists and their shares of VDC.
.control
set num_threads=1
setplot const

* Size the result tables
* ngspice cannot index a vector of length 1, so each curve's entries are
* copied into cur_ scalars and every table has one spare entry.
set plan_keys = ( freq r_load step_div window cap tol cycles lane grid_n grid_lo grid_hi bis_kind bis_target bis_tol bis_start bis_ratio bis_power bis_width bis_tries bis_n )
let n_curves = length(plan_freq)
let n_max = 0
let curve = 0
while curve lt n_curves
  foreach key $plan_keys
    let tmp = plan_$key
    if n_curves gt 1
      let cur_$key = tmp[curve]
    else
      let cur_$key = tmp
    end
  end
  let n_max = n_max + cur_grid_n + cur_bis_n + cur_bis_tries
  let curve = curve + 1
end
let n_max = n_max + 1
let res_curve = vector(n_max)*0
let res_phase = vector(n_max)*0
let res_va = vector(n_max)*0
let res_vdc = vector(n_max)*0
let res_vmid = vector(n_max)*0
let res_prcv = vector(n_max)*0
let res_dbm = vector(n_max)*0
let res_pce = vector(n_max)*0
let res_periods = vector(n_max)*0
let res_settled = vector(n_max)*0
let peak_ok = vector(n_curves + 1)*0
let peak_pct = vector(n_curves + 1)*0
let peak_dbm = vector(n_curves + 1)*0
let bis_ok = vector(n_curves + 1)*0
let bis_va = vector(n_curves + 1)*0
let bis_vdc = vector(n_curves + 1)*0
let bis_prcv = vector(n_curves + 1)*0
let bis_dbm = vector(n_curves + 1)*0
let res_vdc_b = vector(n_max)*0
let res_prcv_b = vector(n_max)*0
let res_dbm_b = vector(n_max)*0
let res_pce_b = vector(n_max)*0
let peak_ok_b = vector(n_curves + 1)*0
let peak_pct_b = vector(n_curves + 1)*0
let peak_dbm_b = vector(n_curves + 1)*0
let w_fig = vector(6)*0
let h_win = vector(16)*0
let res_pair = vector(n_max)*0
let res_fwd = vector(n_max)*0

* Per-period P_rcv of a point in each lane, for the cycle rule
let cap_max = vecmax(plan_cap)
let hist = vector(2*cap_max + 2)*0

* Rise of the ratio of changes taken on in the settling rule
let settle_rise = 2

* Stage nets of the stress rule, from VSS up (architecture 1.1)
set st_lo = ( vss n2 n1 vmid p1 p2 )
set st_hi = ( n2 n1 vmid p1 p2 vdd )
set st_name = ( xs1. xs2. xs3. xs4. xs5. xs6. )
let st_n = 0
let st_cnt = vector(n_curves + 1)*0
let st_pair_c = vector(n_curves + 1)*0 - 1
let st_pair = -1
let st_fwd = -1e30
let st_pair_pt = -1
let st_fwd_pt = -1
set st_pair_at = none
set st_fwd_at = none

* Counters and the state of the search
let n_pts = 0
let first = 1
let phase = 0
let grid_i = 0
let grid_start = 0
let bis_step = 0
let bis_start = 0
let b_lo = 0
let b_hi = 0
let f_prev = 0
let va_prev = 0
let direction = 0
let tries = 0
let va_prev2 = 0
let f_prev2 = 0
let g_lo = 0
let g_hi = 1e30
let k_fit = 0
let f_now = 0
let b_ok = 0
let va_now = 0
let windows = 0
let pt_state = 0
let ok_vdc = 0
let ok_prcv = 0
let n_last = 0
let tmp = 0
let out_vdc = 0
let out_vmid = 0
let out_prcv = 0
let out_dbm = 0
let out_pce = 0
let out_periods = 0
let out_settled = 0
let err = 0
let best_err = 0
let best = 0
let periods = 0
let win_len = 0
let cyc_len = 0
let n_hist = 0
let lane_prev = -1
let win_bad = 0
let w_periods = 0
let n_new = 0
let ih = 0
let iw = 0
let ho = 0
let k = 0
let tmp2 = 0
let n_ok = 0
let n_figs = 0
let fig_ok = 0
let d0 = 0
let d1 = 0
let d2 = 0
let last = 0
let r1 = 0
let r2 = 0
let r = 0
let ln0 = 0
let smax = 0
let g_ok = 0
let xv = 0
let yv = 0

* Run each curve of the plan
let curve = 0
while curve lt n_curves
  foreach key $plan_keys
    let tmp = plan_$key
    if n_curves gt 1
      let cur_$key = tmp[curve]
    else
      let cur_$key = tmp
    end
  end
  let period = 1/cur_freq
  let t_step = period/cur_step_div
  let t_win = cur_window*period
  let tol = cur_tol
  let target = cur_bis_target
  alterparam freq = $&cur_freq
  alterparam r_load = $&cur_r_load

  * Lanes of the curve: the blocks that its sources drive
  * The point's figures are those of the first lane; a curve of lane 2 also
  * keeps the second block's figures beside them (res_*_b).
  set sfx = ""
  set inst = "xdut."
  set run_lanes = ( 0 )
  if cur_lane eq 1
    set sfx = "_sb"
    set inst = "xdut_sb."
    set run_lanes = ( 1 )
  end
  if cur_lane eq 2
    set run_lanes = ( 0 1 )
  end
  let tmp = cur_lane ne 1
  alterparam drive = $&tmp
  let tmp = cur_lane ge 1
  alterparam drive_sb = $&tmp
  if cur_lane ne lane_prev
    let first = 1
  end
  let lane_prev = cur_lane
  echo "curve $&curve: freq $&cur_freq Hz, r_load $&cur_r_load Ohm, window $&cur_window periods, cap $&cur_cap periods, step T/$&cur_step_div"

  * Bisection first when the curve has one, then the grid
  let phase = 4
  if cur_bis_kind gt 0
    let phase = 1
    let bis_start = n_pts
    let bis_step = 0
    let tries = 0
    let b_ok = 0
    let g_lo = 0
    let g_hi = 1e30
  end
  let grid_i = 0
  let grid_start = -1

  while phase lt 5

    * Pick the amplitude of the point
    if phase eq 1
      let va_now = cur_bis_start
      if tries gt 0 and cur_bis_power eq 0
        let va_now = va_prev*cur_bis_ratio^direction
      end

      * Aim past the target along VDC ~ va^k (bis_power > 0, VDC targets)
      * k comes from the last two points once they give a rising VDC, else
      * from the plan. The aim lies a step of bis_ratio past the target, so
      * that points fall on both sides of it close together.
      if tries gt 0 and cur_bis_power gt 0
        let k_fit = cur_bis_power
        if tries gt 1 and va_prev ne va_prev2
          let tmp = ln(f_prev/f_prev2)/ln(va_prev/va_prev2)
          if tmp gt 0
            let k_fit = tmp
          end
        end
        let direction = 1
        if f_prev gt target
          let direction = -1
        end
        let va_now = va_prev*(target/f_prev)^(1/k_fit)*cur_bis_ratio^direction
        if g_lo gt 0 and g_hi lt 1e30
          if va_now le g_lo or va_now ge g_hi
            let va_now = sqrt(g_lo*g_hi)
          end
        end
      end
    end
    if phase eq 3
      let va_now = sqrt(b_lo*b_hi)
    end
    if phase eq 4
      if grid_start lt 0
        let grid_start = n_pts
      end
      let va_now = cur_grid_lo
      if cur_grid_n gt 1
        let va_now = cur_grid_lo*(cur_grid_hi/cur_grid_lo)^(grid_i/(cur_grid_n - 1))
      end
    end
    alterparam va = $&va_now

    * Start the first point of a lane from the hand estimate
    if first eq 1
      foreach ln $run_lanes
        set lsfx = ""
        if $ln eq 1
          set lsfx = "_sb"
        end
        foreach node $state_top $state_dut
          let tmp = plan_vdc_per_va*va_now*share_$node
          alterparam ic_$node$lsfx = $&tmp
        end
      end
      let first = 0
    end

    * Run windows until they settle or the cap is reached
    let windows = 0
    let periods = 0
    let pt_state = 0
    let win_len = cur_window
    let t_win = win_len*period
    let cyc_len = 0
    let n_hist = 0
    while pt_state eq 0
      reset
      tran $&t_step $&t_win 0 $&t_step
      set run_plot = $curplot
      let n_last = length(time) - 1

      * Check the window: whole RF periods
      * The means below are P_rcv and VDC only over whole periods, so a window
      * that does not start at 0 and stop on a period boundary within one
      * time step fails its point, and the deck prints no figure from it.
      let w_periods = time[n_last]/period
      let tmp = abs(w_periods - floor(w_periods + 0.5))*period
      let win_bad = 0
      if time[0] gt t_step or tmp gt t_step or w_periods lt 0.5
        let win_bad = 1
      end

      * Average each lane over the window
      * A source's current flows into its + terminal, so the power it delivers is -v*i.
      * The integrals are trapezoidal over the solver's own time points; meas
      * would print each window's figures as name = value lines. Lane ln keeps
      * VDC, VMID and P_rcv at w_fig[3 ln] to w_fig[3 ln + 2].
      foreach ln $run_lanes
        set lsfx = ""
        if $ln eq 1
          set lsfx = "_sb"
        end
        let iw = $ln*3
        let p_in_$ln = -(v(rfp$lsfx)*i(vrfp$lsfx) + v(rfn$lsfx)*i(vrfn$lsfx))
        let tmp = integ(v(vdd$lsfx))
        let w_fig[iw] = tmp[n_last]/time[n_last]
        let tmp = integ(v(vmid$lsfx))
        let w_fig[iw + 1] = tmp[n_last]/time[n_last]
        let tmp = integ(p_in_$ln)
        let w_fig[iw + 2] = tmp[n_last]/time[n_last]
      end

      * Per-period P_rcv of each lane, while no cycle is known
      * linearize puts step_div samples in each period. Lane ln keeps its
      * series from hist[ln (cap_max + 1)] on.
      if cur_cycles gt 0 and cyc_len eq 0
        let n_new = n_hist
        foreach ln $run_lanes
          linearize p_in_$ln
          set lin_plot = $curplot
          let pp = p_in_$ln
          let ih = $ln*(cap_max + 1)
          let k = 0
          let n_new = n_hist
          while k lt win_len
            let ia = k*cur_step_div
            let ib = ia + cur_step_div - 1
            let tmp = mean(pp[ia, ib])
            if n_new lt cap_max
              let hist[ih + n_new] = tmp
              let n_new = n_new + 1
            end
            let k = k + 1
          end
          setplot $run_plot
          destroy $lin_plot
        end
        let n_hist = n_new
      end

      * Write the waveforms of the window for the P_rcv twin
      if $?pce_dump
        set wr_singlescale
        set wr_vecnames
        wrdata wave_curve$&curve v(rfp) i(vrfp) v(rfn) i(vrfn)
      end

      * Carry the end state into the next window
      foreach ln $run_lanes
        set lsfx = ""
        set linst = "xdut."
        if $ln eq 1
          set lsfx = "_sb"
          set linst = "xdut_sb."
        end
        foreach node $state_top
          let tmp = v($node$lsfx)[n_last]
          alterparam ic_$node$lsfx = $&tmp
        end
        foreach node $state_dut
          let tmp = v($linst$node)[n_last]
          alterparam ic_$node$lsfx = $&tmp
        end
      end

      * Keep the last four windows of each lane
      * Lane ln keeps VDC at h_win[8 ln] to h_win[8 ln + 3], oldest first,
      * and P_rcv in the four entries after.
      let windows = windows + 1
      let periods = periods + win_len
      set wsfx = ""
      foreach ln $run_lanes
        let iw = $ln*3
        let ih = $ln*8
        let k = 0
        while k lt 3
          let h_win[ih + k] = h_win[ih + k + 1]
          let h_win[ih + 4 + k] = h_win[ih + 5 + k]
          let k = k + 1
        end
        let h_win[ih + 3] = w_fig[iw]
        let h_win[ih + 7] = w_fig[iw + 2]
        let tmp = w_fig[iw]
        let tmp2 = w_fig[iw + 2]
        echo "window$wsfx $&windows vdc $&tmp prcv $&tmp2 periods $&win_len"
        set wsfx = "_b"
      end
      destroy $run_plot
      setplot const

      * Find a cycle in the last three windows' per-period P_rcv of a lane
      * Only windows whose P_rcv turns back by more than the noise floor are
      * searched, so a settling that runs one way never sets a cycle. A turning
      * point of the per-period P_rcv counts once it has moved back by a quarter
      * of the tolerance. Three turning points span a whole cycle; the window
      * then becomes a whole number of cycles. The first lane to show a cycle
      * sets the window of both.
      foreach ln $run_lanes
        let ih = $ln*8 + 4
        let turned = 0
        if windows ge 3
          let d1 = h_win[ih + 2] - h_win[ih + 1]
          let d2 = h_win[ih + 3] - h_win[ih + 2]
          let noise = tol/100*abs(h_win[ih + 3])
          if d1*d2 lt 0 and abs(d1) gt noise and abs(d2) gt noise
            let turned = 1
          end
        end
        if cur_cycles gt 0 and cyc_len eq 0 and turned eq 1 and n_hist ge 3*cur_window
          let ho = $ln*(cap_max + 1)
          let j0 = n_hist - 3*cur_window
          let j1 = n_hist - 1
          let hyst = tol/4*abs(mean(hist[ho + j0, ho + j1]))
          let ex_hi = hist[ho + j0]
          let ex_lo = hist[ho + j0]
          let ex_hi_i = j0
          let ex_lo_i = j0
          let ex_dir = 0
          let ex_n = 0
          let ex_first = 0
          let ex_last = 0
          let j = j0
          while j le j1
            let x = hist[ho + j]
            if x gt ex_hi
              let ex_hi = x
              let ex_hi_i = j
            end
            if x lt ex_lo
              let ex_lo = x
              let ex_lo_i = j
            end
            if ex_dir ge 0 and x lt ex_hi - hyst
              if ex_hi_i gt j0
                if ex_n eq 0
                  let ex_first = ex_hi_i
                end
                let ex_last = ex_hi_i
                let ex_n = ex_n + 1
              end
              let ex_dir = -1
              let ex_lo = x
              let ex_lo_i = j
            else
              if ex_dir le 0 and x gt ex_lo + hyst
                if ex_lo_i gt j0
                  if ex_n eq 0
                    let ex_first = ex_lo_i
                  end
                  let ex_last = ex_lo_i
                  let ex_n = ex_n + 1
                end
                let ex_dir = 1
                let ex_hi = x
                let ex_hi_i = j
              end
            end
            let j = j + 1
          end
          if ex_n ge 3
            let cyc_len = 2*(ex_last - ex_first)/(ex_n - 1)
            let tmp = floor(cur_window/cyc_len + 0.5)
            if tmp lt 1
              let tmp = 1
            end
            let win_len = floor(tmp*cyc_len + 0.5)
            let t_win = win_len*period
            let windows = 0
            echo "cycle of $&cyc_len periods: windows of $&win_len periods"
          end
        end
      end

      * Judge the settling of VDC and P_rcv of every lane
      * Changes under a hundredth of the tolerance are the solver's noise, so
      * three windows within that floor settle without the ratio test; over
      * whole cycles, changes under the tolerance are the cycle's, so that is
      * the floor. Above the floor four windows give two ratios of successive
      * changes, both in 0 to 1. The error left is extrapolated geometrically
      * from the last change with the larger ratio, and a ratio that rose is
      * taken to rise for settle_rise more windows at the same pace: after an
      * amplitude step the fast part of the change gives a small ratio, and
      * the slow tail behind it a larger one that creeps up, so the ratio of
      * the first windows alone reads too little left (doc/rect.md, settling).
      let floor_frac = tol/100
      if cyc_len gt 0
        let floor_frac = tol
      end
      if windows ge 3
        let n_ok = 0
        let n_figs = 0
        foreach ln $run_lanes
          foreach ih_add 0 4
            let ih = $ln*8 + $ih_add
            let n_figs = n_figs + 1
            let fig_ok = 0
            let d0 = h_win[ih + 1] - h_win[ih]
            let d1 = h_win[ih + 2] - h_win[ih + 1]
            let d2 = h_win[ih + 3] - h_win[ih + 2]
            let last = h_win[ih + 3]
            let noise = floor_frac*abs(last)
            if abs(d1) le noise and abs(d2) le noise
              let fig_ok = 1
            end
            if fig_ok eq 0 and windows ge 4 and d0 ne 0 and d1 ne 0
              let r1 = d1/d0
              let r2 = d2/d1
              if r1 gt 0 and r1 lt 1 and r2 gt 0 and r2 lt 1
                let r = r1
                if r2 gt r1
                  let r = r2 + settle_rise*(r2 - r1)
                end
                if r lt 1
                  if abs(d2)*r/(1 - r) lt tol*abs(last)
                    let fig_ok = 1
                  end
                end
              end
            end
            let n_ok = n_ok + fig_ok
          end
        end
        if n_ok eq n_figs
          let pt_state = 1
        end
      end
      if win_bad eq 1
        echo "curve $&curve: a window of $&w_periods periods is not a whole number of RF periods, so no figure"
        let pt_state = 2
      end
      if pt_state eq 0 and periods + win_len gt cur_cap
        let pt_state = 2
      end
    end

    * Record the point
    * The point holds the first lane's figures; lane 2 puts rect_sb's in res_*_b.
    let res_curve[n_pts] = curve
    let res_phase[n_pts] = phase
    let res_va[n_pts] = va_now
    let res_periods[n_pts] = periods
    let res_settled[n_pts] = pt_state eq 1
    let ln0 = 0
    if cur_lane eq 1
      let ln0 = 1
    end
    let ih = ln0*8
    let iw = ln0*3
    let res_vdc[n_pts] = h_win[ih + 3]
    let res_prcv[n_pts] = h_win[ih + 7]
    let res_vmid[n_pts] = w_fig[iw + 1]
    let res_dbm[n_pts] = 10*log10(res_prcv[n_pts]/1e-3)
    let res_pce[n_pts] = 100*res_vdc[n_pts]*res_vdc[n_pts]/cur_r_load/res_prcv[n_pts]
    let out_vdc = res_vdc[n_pts]
    let out_vmid = res_vmid[n_pts]
    let out_prcv = res_prcv[n_pts]
    let out_dbm = res_dbm[n_pts]
    let out_pce = res_pce[n_pts]
    let out_periods = res_periods[n_pts]
    let out_settled = res_settled[n_pts]
    echo "point $&n_pts curve $&curve phase $&phase va $&va_now vdc $&out_vdc vmid $&out_vmid prcv $&out_prcv dbm $&out_dbm pce $&out_pce periods $&out_periods settled $&out_settled"
    if cur_lane eq 2
      let res_vdc_b[n_pts] = h_win[11]
      let res_prcv_b[n_pts] = h_win[15]
      let res_dbm_b[n_pts] = 10*log10(res_prcv_b[n_pts]/1e-3)
      let res_pce_b[n_pts] = 100*res_vdc_b[n_pts]*res_vdc_b[n_pts]/cur_r_load/res_prcv_b[n_pts]
      let ob_vdc = res_vdc_b[n_pts]
      let ob_prcv = res_prcv_b[n_pts]
      let ob_dbm = res_dbm_b[n_pts]
      let ob_pce = res_pce_b[n_pts]
      echo "point_b $&n_pts vdc $&ob_vdc prcv $&ob_prcv dbm $&ob_dbm pce $&ob_pce"
    end

    * Stress over one more period of a settled point (decks that set pce_stress)
    * Every pair of terminals of the four devices of a stage is a pair of its
    * nets X, Y, LO and HI, with the PMOS body on LO (stress_body_lo = 1) or HI.
    * A strictly larger value takes the lead, so a tie keeps the first device.
    * stress_dbm_max holds one bound for the deck or one for each curve.
    if $?pce_stress
      let smax = stress_dbm_max
      if length(stress_dbm_max) gt 1
        let smax = stress_dbm_max[curve]
      end
      if pt_state eq 1 and out_dbm le smax
        reset
        tran $&t_step $&period 0 $&t_step
        set run_plot = $curplot
        let nd_vss = 0*time
        foreach node $state_top
          let nd_$node = v($node$sfx)
        end
        foreach node $state_dut
          let nd_$node = v($inst$node)
        end
        let pt_pair = -1
        let pt_fwd = -1e30
        set pt_pair_at = none
        set pt_fwd_at = none
        foreach s 1 2 3 4 5 6
          set lo = $st_lo[$s]
          set hi = $st_hi[$s]
          let tmp = vecmax(abs(nd_x$s - nd_y$s))
          if tmp gt pt_pair
            let pt_pair = tmp
            set pt_pair_at = "$st_name[$s]xmn1 d-g (x$s y$s)"
          end
          let tmp = vecmax(abs(nd_x$s - nd_$lo))
          if tmp gt pt_pair
            let pt_pair = tmp
            set pt_pair_at = "$st_name[$s]xmn1 d-s (x$s $lo)"
          end
          let tmp = vecmax(abs(nd_y$s - nd_$lo))
          if tmp gt pt_pair
            let pt_pair = tmp
            set pt_pair_at = "$st_name[$s]xmn1 g-s (y$s $lo)"
          end
          let tmp = vecmax(abs(nd_x$s - nd_$hi))
          if tmp gt pt_pair
            let pt_pair = tmp
            set pt_pair_at = "$st_name[$s]xmp1 d-s (x$s $hi)"
          end
          let tmp = vecmax(abs(nd_y$s - nd_$hi))
          if tmp gt pt_pair
            let pt_pair = tmp
            set pt_pair_at = "$st_name[$s]xmp1 g-s (y$s $hi)"
          end
          if stress_body_lo eq 1
            let tmp = vecmax(abs(nd_$hi - nd_$lo))
            if tmp gt pt_pair
              let pt_pair = tmp
              set pt_pair_at = "$st_name[$s]xmp1 s-b ($hi $lo)"
            end
            let tmp = vecmax(nd_$hi - nd_$lo)
            if tmp gt pt_fwd
              let pt_fwd = tmp
              set pt_fwd_at = "$st_name[$s]xmp1 s-b ($hi $lo)"
            end
            let tmp = vecmax(nd_x$s - nd_$lo)
            if tmp gt pt_fwd
              let pt_fwd = tmp
              set pt_fwd_at = "$st_name[$s]xmp1 d-b (x$s $lo)"
            end
            let tmp = vecmax(nd_y$s - nd_$lo)
            if tmp gt pt_fwd
              let pt_fwd = tmp
              set pt_fwd_at = "$st_name[$s]xmp2 d-b (y$s $lo)"
            end
          else
            let tmp = vecmax(nd_x$s - nd_$hi)
            if tmp gt pt_fwd
              let pt_fwd = tmp
              set pt_fwd_at = "$st_name[$s]xmp1 d-b (x$s $hi)"
            end
            let tmp = vecmax(nd_y$s - nd_$hi)
            if tmp gt pt_fwd
              let pt_fwd = tmp
              set pt_fwd_at = "$st_name[$s]xmp2 d-b (y$s $hi)"
            end
          end
        end

        * Write the period's node voltages for the twin in Tcl
        set wr_singlescale
        set wr_vecnames
        wrdata stress_pt$&n_pts nd_vdd nd_vmid nd_p2 nd_p1 nd_n1 nd_n2 nd_x1 nd_y1 nd_x2 nd_y2 nd_x3 nd_y3 nd_x4 nd_y4 nd_x5 nd_y5 nd_x6 nd_y6

        * Carry the end state on
        let n_last = length(time) - 1
        foreach node $state_top
          let tmp = v($node$sfx)[n_last]
          alterparam ic_$node$sfx = $&tmp
        end
        foreach node $state_dut
          let tmp = v($inst$node)[n_last]
          alterparam ic_$node$sfx = $&tmp
        end

        * Keep the point's figures and the largest so far
        * Vectors made while the run's plot is current go with it, so the
        * figures pass through the tables of the const plot.
        let res_pair[n_pts] = pt_pair
        let res_fwd[n_pts] = pt_fwd
        destroy $run_plot
        setplot const
        let pt_pair = res_pair[n_pts]
        let pt_fwd = res_fwd[n_pts]
        let st_n = st_n + 1
        let st_cnt[curve] = st_cnt[curve] + 1
        if pt_pair gt st_pair_c[curve]
          let st_pair_c[curve] = pt_pair
        end
        echo "stress $&n_pts pair $&pt_pair at $pt_pair_at fwd $&pt_fwd at $pt_fwd_at"
        if pt_pair gt st_pair
          let st_pair = pt_pair
          let st_pair_pt = n_pts
          set st_pair_at = "$pt_pair_at"
        end
        if pt_fwd gt st_fwd
          let st_fwd = pt_fwd
          let st_fwd_pt = n_pts
          set st_fwd_at = "$pt_fwd_at"
        end
      end
    end
    if cur_bis_kind eq 1
      let f_now = res_dbm[n_pts]
    else
      let f_now = res_vdc[n_pts]
    end
    let n_pts = n_pts + 1

    * Step the search
    if phase eq 4
      let grid_i = grid_i + 1
      if grid_i ge cur_grid_n
        let phase = 5
      end
    end
    if phase eq 3
      if pt_state ne 1
        echo "curve $&curve: a bisection point did not settle, so no figure"
        let b_ok = 0
      end
      if f_now lt target
        let b_lo = va_now
      else
        let b_hi = va_now
      end
      let bis_step = bis_step + 1
      if bis_step ge cur_bis_n or b_ok eq 0
        let phase = 4
      end
    end
    if phase eq 1
      if pt_state ne 1
        echo "curve $&curve: a point of the bracket search did not settle, so no figure"
        let phase = 4
      else
        if cur_bis_power gt 0

          * Keep the nearest points on each side; a close pair starts the bisection
          if f_now lt target and va_now gt g_lo
            let g_lo = va_now
          end
          if f_now ge target and va_now lt g_hi
            let g_hi = va_now
          end
          if g_lo gt 0 and g_hi lt 1e30
            if g_hi/g_lo le cur_bis_width or tries + 1 ge cur_bis_tries
              let b_ok = 1
              let b_lo = g_lo
              let b_hi = g_hi
              let phase = 3
            end
          end
        end
        if tries eq 0 and cur_bis_power eq 0
          let direction = 1
          if f_now gt target
            let direction = -1
          end
        end
        if tries gt 0 and cur_bis_power eq 0
          if (f_now - target)*(f_prev - target) le 0
            let b_ok = 1
            let b_lo = va_prev
            let b_hi = va_now
            if va_now lt va_prev
              let b_lo = va_now
              let b_hi = va_prev
            end
            let phase = 3
          end
        end
        let va_prev2 = va_prev
        let f_prev2 = f_prev
        let va_prev = va_now
        let f_prev = f_now
        let tries = tries + 1
        if phase eq 1 and tries ge cur_bis_tries
          echo "curve $&curve: the target is not bracketed in $&tries points, so no figure"
          let phase = 4
        end
      end
    end
    if phase eq 4 and cur_grid_n eq 0
      let phase = 5
    end
  end

  * Pick the bisection point nearest the target, within its tolerance
  if cur_bis_kind gt 0 and b_ok eq 1
    let best = -1
    let best_err = 1e30
    let j = bis_start
    while j lt n_pts
      if res_phase[j] lt 4
        if cur_bis_kind eq 1
          let err = abs(res_dbm[j] - target)
        else
          let err = abs(res_vdc[j] - target)/target
        end
        if err lt best_err
          let best_err = err
          let best = j
        end
      end
      let j = j + 1
    end
    if best_err le cur_bis_tol
      let bis_ok[curve] = 1
      let bis_va[curve] = res_va[best]
      let bis_vdc[curve] = res_vdc[best]
      let bis_prcv[curve] = res_prcv[best]
      let bis_dbm[curve] = res_dbm[best]
    else
      echo "curve $&curve: nearest bisection point misses the target by $&best_err, over $&cur_bis_tol, so no figure"
    end
  end

  * Fit the peak PCE of each lane through its best grid point and neighbours
  set fit_lanes = ( 0 )
  if cur_lane eq 2
    set fit_lanes = ( 0 1 )
  end
  foreach fl $fit_lanes
    set ftag = ""
    let f_pce = res_pce
    let f_dbm = res_dbm
    if $fl eq 1
      set ftag = " lane b"
      let f_pce = res_pce_b
      let f_dbm = res_dbm_b
    end
    let g_ok = 0
    if cur_grid_n ge 3
      let g_ok = 1
      let best = grid_start
      let j = grid_start
      while j lt grid_start + cur_grid_n
        if res_settled[j] ne 1
          let g_ok = 0
        end
        if f_pce[j] gt f_pce[best]
          let best = j
        end
        let j = j + 1
      end
      if best eq grid_start or best eq grid_start + cur_grid_n - 1
        let g_ok = 0
        echo "curve $&curve$ftag: the best grid point is at an end of the grid, so no peak"
      end
      if g_ok eq 1
        let x0 = f_dbm[best - 1]
        let x1 = f_dbm[best]
        let x2 = f_dbm[best + 1]
        let y0 = f_pce[best - 1]
        let y1 = f_pce[best]
        let y2 = f_pce[best + 1]
        if (x1 - x0)*(x2 - x1) le 0
          let g_ok = 0
          echo "curve $&curve$ftag: P_rcv does not move one way along the grid, so no peak"
        end
      end
    end
    * The first best point lies above the point before it and not below the
    * one after, so with P_rcv moving one way the parabola opens downward and
    * its vertex lies between the two neighbours.
    let xv = 0
    let yv = 0
    if g_ok eq 1
      let s01 = (y1 - y0)/(x1 - x0)
      let s12 = (y2 - y1)/(x2 - x1)
      let a = (s12 - s01)/(x2 - x0)
      let b = s01 - a*(x0 + x1)
      let xv = -b/(2*a)
      let yv = y0 + s01*(xv - x0) + a*(xv - x0)*(xv - x1)
    end
    if $fl eq 0
      let peak_ok[curve] = g_ok
      let peak_dbm[curve] = xv
      let peak_pct[curve] = yv
    else
      let peak_ok_b[curve] = g_ok
      let peak_dbm_b[curve] = xv
      let peak_pct_b[curve] = yv
      echo "curve $&curve lane b: peak_ok $&g_ok peak_pct $&yv peak_dbm $&xv"
    end
  end
  let out_peak_ok = peak_ok[curve]
  let out_peak_pct = peak_pct[curve]
  let out_peak_dbm = peak_dbm[curve]
  let out_bis_ok = bis_ok[curve]
  let out_bis_vdc = bis_vdc[curve]
  let out_bis_dbm = bis_dbm[curve]
  echo "curve $&curve: peak_ok $&out_peak_ok peak_pct $&out_peak_pct peak_dbm $&out_peak_dbm bis_ok $&out_bis_ok bis_vdc $&out_bis_vdc bis_dbm $&out_bis_dbm"

  let curve = curve + 1
end
.endc
