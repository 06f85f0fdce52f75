* dip: RSTN after a fast fall of the rail, a dip and its return

* Event of one case
* ngspice reads floor as a function, so the floor is dip_floor.
.param t_fall=10m t_drop=1u
.param dip_floor=0.3 dip_hold=10m dip_back=1m
.csparam vdd_top={vdd}
.csparam fall_at={t_fall}
.csparam drop={t_drop}

* Device under test
XDUT vdd 0 rstn por
CRSTN rstn 0 20f

* Rail through the rectifier's source resistance, onto its Cs
VSRC src 0 PWL(0 0 10u {vdd} {t_fall} {vdd} {t_fall+t_drop} {dip_floor}
+ {t_fall+t_drop+dip_hold} {dip_floor} {t_fall+t_drop+dip_hold+dip_back} {vdd})
RSRC src vdd 5k
CS vdd 0 3.2p

* Solver
* The returns from 0 V pass the low rails, where the state rests on currents
* of 1e-17 to 1e-13 A (doc/por.md, Slow rails), so gmin and abstol are those
* of benches/lowrail.sp. trtol is 1, not 7, so that the step follows the
* fast edges: with the default the PNP stopped some 10 us returns with
* "Timestep too small" at tt, ss and ff. chgtol is 1e-18 C, because the
* nodes hold femtocoulombs: with the default of 1e-14 C the PNP stopped the
* fall of the schematic at ff with the same message.
.options method=gear gmin=1e-18 abstol=1e-19 trtol=1 chgtol=1e-18

* Run each case from 0 V and write its waveform and its event
* dip_events.txt gives benches/dip_post.tcl the floor, the start of the
* fall, the start of the return and the end of each run. The measures of
* the largest RSTN over each return under 0.9 V, and of the largest rail
* minus RSTN over the fall to 1.2 V, are the post's twin.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Write 16 digits, because the steps around the edges at 20 ms go under 1 ps
set numdgt=15
let after = 2e-3
echo label floor_v fall_s return_s stop_s > dip_events.txt

* Falls to 0.3 V and 0 V, each back over 1 ms and over 10 us
compose floors values 0.3 0.3 0 0 0 0
compose holds values 10e-3 10e-3 100e-6 100e-6 1e-3 1e-3
compose backs values 1e-3 10e-6 1e-3 10e-6 1e-3 10e-6
let case = 0
foreach label f03h10m_r1m f03h10m_r10u f0h100u_r1m f0h100u_r10u f0h1m_r1m f0h1m_r10u
  setplot const
  let floor_now = floors[case]
  let hold_now = holds[case]
  let back_now = backs[case]
  let case = case + 1
  alterparam dip_floor = $&floor_now
  alterparam dip_hold = $&hold_now
  alterparam dip_back = $&back_now
  reset
  let return_at = fall_at + drop + hold_now
  let stop = return_at + back_now + after
  tran 5u $&stop 0 5u
  wrdata dip_{$label}.txt v(vdd) v(rstn)
  echo $label $&floor_now $&fall_at $&return_at $&stop >> dip_events.txt

  * Measure the largest RSTN until the rail is back at 0.9 V
  * The window is every sample from the return on with the rail under 0.9 V,
  * as the rail stays above once back. Neither from= and to= nor the time of
  * the crossing can close it, because $& gives six digits and a measure
  * keeps seven, which cut the 10 us returns short of their last sample.
  meas tran dip_back_{$label}_s when v(vdd)=0.9 rise=1 td=$&return_at
  let window = (time ge return_at) and (v(vdd) lt 0.9)
  let dip_meas_{$label}_v = vecmax(v(rstn) * window - 10 * (1 - window))
  print dip_meas_{$label}_v
end

* Dips to 0.7 V, under the trip window, held from 2 us to 10 ms
setplot const
compose holds values 2e-6 5e-6 10e-6 20e-6 50e-6 100e-6 200e-6 500e-6 1e-3 2e-3 5e-3 10e-3
let resp_floor = 0.7
let case = 0
foreach label 2u 5u 10u 20u 50u 100u 200u 500u 1m 2m 5m 10m
  setplot const
  let hold_now = holds[case]
  let case = case + 1
  alterparam dip_floor = $&resp_floor
  alterparam dip_hold = $&hold_now
  alterparam dip_back = 10e-6
  reset
  let return_at = fall_at + drop + hold_now
  let stop = return_at + 10e-6 + after
  tran 5u $&stop 0 5u
  wrdata dip_resp_{$label}.txt v(vdd) v(rstn)
  echo resp_$label $&resp_floor $&fall_at $&return_at $&stop >> dip_events.txt
end

* Fall to 1.2 V, over the trip window, held 1 ms and back over 10 us
* 1.2 V is 0.1 V clear of the window's top, over which RSTN must stay high.
setplot const
let high_floor = 1.2
let high_hold = 1e-3
alterparam dip_floor = $&high_floor
alterparam dip_hold = $&high_hold
alterparam dip_back = 10e-6
reset
let return_at = fall_at + drop + high_hold
let stop = return_at + 10e-6 + after
tran 5u $&stop 0 5u
wrdata dip_high.txt v(vdd) v(rstn)
echo high $&high_floor $&fall_at $&return_at $&stop >> dip_events.txt

* Measure the largest rail minus RSTN from the fall to the return, above 1.1 V
* The return is left out, because on its rise of 1.8 V in 10 us xcsu lifts
* the core-off flag su, which resets y and holds RSTN low for about 10 us,
* with or without the fall reset.
let window = (time ge fall_at) and (time lt return_at) and (v(vdd) gt 1.1)
let dip_meas_high_drop_v = vecmax((v(vdd) - v(rstn)) * window - 10 * (1 - window))
print dip_meas_high_drop_v
.endc

.end
