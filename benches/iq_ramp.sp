* iq_ramp: supply current of the power-on reset on a slow rail ramp, the twin of iq

* Top of the sweep
.csparam vdd_top={vdd}

* Device under test
XDUT vdd 0 rstn por

* Rail swept in DC, then ramped from 0 V to vdd in 100 ms and back in 100 ms
VDD vdd 0 dc 0 pwl(0 0 100m {vdd} 200m 0)

.options method=gear

* Repeat the sweeps of iq
* The twin compares the ramp with DC sweeps of the same run.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VDD 0 $&vdd_top 5m
wrdata iq_up.txt v(vdd) i(vdd) v(rstn)
dc VDD $&vdd_top 0 -5m
wrdata iq_down.txt v(vdd) i(vdd) v(rstn)

* Ramp the rail
* A step of 20 us moves the rail by 0.6 mV, so each 10 mV window of the twin
* holds over 15 points.
tran 20u 200m 0 20u
wrdata iq_ramp.txt v(vdd) v(rstn) i(vdd)
.endc

.end
