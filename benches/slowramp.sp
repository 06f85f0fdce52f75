* slowramp: RSTN under the trip on rails that rise in 1 s to 60 s, a study bench

* Device under test
XDUT vdd 0 rstn por

* Rail rising from 0 V to vdd in trise
.param trise=1
vdd vdd 0 pwl(0 0 {trise} {vdd})
.options method=gear

* Largest RSTN over the first fifth of each ramp, up to 0.6 V of rail
* The step is a two-thousandth of the ramp, 1.5 mV of rail. Each figure ends
* in the ramp's time in seconds.
.csparam vdd_top = {vdd}
.control
set num_threads=1
foreach ramp 1 3 5 7 10 60
  alterparam trise = $ramp
  reset
  let span = 0.2 * $ramp
  let step = $ramp / 2000
  tran $&step $&span 0 $&step
  meas tran low_max_v max v(rstn)
  meas tran low_max_s max_at v(rstn)
  let low_rail_v = vdd_top * low_max_s / $ramp
  echo rstn_low_max_v_$ramp = $&low_max_v
  echo rstn_low_rail_v_$ramp = $&low_rail_v
end
.endc

.end
