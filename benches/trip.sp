* trip: rising and falling trip of the power-on reset on 1 ms and 100 ms rail ramps

* Ramp time, one way
.param tramp=1m
.csparam vdd_top={vdd}

* Device under test
XDUT vdd 0 rstn por

* Rail from 0 V to vdd and back
VVDD vdd 0 PWL(0 0 {tramp} {vdd} {2*tramp} 0)

.options method=gear

* Run each ramp from 0 V and write its waveform
* The largest step is tramp * 1 mV / vdd, so the rail moves at most 1 mV between points.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose ramp_s values 1e-3 100e-3
let ramp = 0
foreach label 1ms 100ms
  setplot const
  let tramp_now = ramp_s[ramp]
  let ramp = ramp + 1
  alterparam tramp = $&tramp_now
  reset
  let step = tramp_now * 1e-3 / vdd_top
  let stop = 2 * tramp_now
  tran $&step $&stop 0 $&step
  wrdata trip_{$label}.txt v(vdd) v(rstn)

  * Measure the crossings of half the rail
  * Take the last fall, because RSTN drops under half the rail at the first step.
  let half = v(vdd) / 2
  meas tran trip_rise_meas_{$label}_v find v(vdd) when v(rstn)=half rise=1
  meas tran trip_fall_meas_{$label}_v find v(vdd) when v(rstn)=half fall=last
end
.endc

.end
