* lowrail: RSTN under the trip at the slowest rails, DC sweeps and slow rises

* Device under test
XDUT vdd 0 rstn por

* Rail: swept by dc, ramped from 0 V to rise_top in trise by tran
.param trise=1
.param rise_top=1.5
VVDD vdd 0 dc 0 pwl(0 0 {trise} {rise_top})

* Solver floor
* At 0.2 V of rail the low state rests on a trip PMOS current of 5.6e-17 A
* (ss, -40 C) to 7.4e-14 A (ss, 27 C), so gmin and abstol sit a hundred times
* and more below it. ngspice's default gmin of 1e-12 S would decide the state
* on its own under 0.3 V of rail. itl1 is 500, not 100, chgtol 1e-18 C,
* not 1e-14 C, and srcsteps 20, not 1, because with the fall reset's store,
* whose node st has only leakage to either rail, the operating points at
* -40 C failed (the rise at 0 V at tt, the sweep down from 3.0 V at tt and
* ff on the schematic).
.options method=gear gmin=1e-18 abstol=1e-19 itl1=500 chgtol=1e-18 srcsteps=20

* Sweep up from 0 V and down from vdd, then the three rises
* A dc sweep solves each point from the last, so the hysteresis is kept.
* Each rise runs from 0 V in steps of a two-thousandth of the ramp,
* 0.75 mV of rail, and writes its waveform for benches/lowrail_post.tcl.
* The measures of the first crossing of half the rail are the post's twin.
.csparam vdd_top = {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Write 15 digits
* The kit's .spiceinit leaves wrdata at 9 digits, and two steps of the 60 s
* rise 1e-7 s apart at 39.7 s then print the same time, which the post
* refuses as a time that does not rise (tt, the netlist with the fall reset).
set numdgt=15
let sweep_step = 2e-3
dc VVDD 0 $&vdd_top $&sweep_step
wrdata lowrail_up.txt v(vdd) v(rstn)
let half = v(vdd) / 2
meas dc trip_rise_dc_meas_v find v(vdd) when v(rstn)=half rise=1
let sweep_back = -sweep_step
dc VVDD $&vdd_top 0 $&sweep_back
wrdata lowrail_down.txt v(vdd) v(rstn)
let half = v(vdd) / 2
meas dc trip_fall_dc_meas_v find v(vdd) when v(rstn)=half fall=1

foreach ramp 1 10 60
  alterparam trise = $ramp
  reset
  let step = $ramp / 2000
  tran $&step $ramp 0 $&step
  wrdata lowrail_rise_{$ramp}.txt v(vdd) v(rstn)
  let half = v(vdd) / 2
  meas tran trip_rise_meas_{$ramp}s_v find v(vdd) when v(rstn)=half rise=1
end
.endc

.end
