* iq: largest DC current of the power-on reset, rail swept 0 to vdd and back

* Top of the sweep
.csparam vdd_top={vdd}

* Device under test
XDUT vdd 0 rstn por

* Swept rail
VDD vdd 0 0

* Sweep the rail up and down in 5 mV steps
* ngspice solves each point from the one before, except the first point of a
* sweep, which it solves afresh. The down sweep therefore starts from its own
* operating point at vdd, not from the end of the up sweep, and must land on
* the running core with RSTN high. The twin checks that both sweeps meet there.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let up_peak_na = 0
let up_peak_v = 0

dc VDD 0 $&vdd_top 5m
let up_na = -i(vdd) * 1e9
meas dc iq_up_max_na max up_na
meas dc iq_up_max_v max_at up_na
wrdata iq_up.txt v(vdd) i(vdd) v(rstn)
let up_peak_na[0] = iq_up_max_na
let up_peak_v[0] = iq_up_max_v

dc VDD $&vdd_top 0 -5m
let down_na = -i(vdd) * 1e9
meas dc iq_down_max_na max down_na
meas dc iq_down_max_v max_at down_na
wrdata iq_down.txt v(vdd) i(vdd) v(rstn)

* Keep the larger sweep
* A tie keeps the up sweep. iq_max_sweep is 1 for the up sweep, -1 for the down.
if iq_down_max_na > up_peak_na
  let iq_max_na = iq_down_max_na
  let iq_max_v = iq_down_max_v
  let iq_max_sweep = -1
else
  let iq_max_na = up_peak_na
  let iq_max_v = up_peak_v
  let iq_max_sweep = 1
end
print iq_max_na iq_max_v iq_max_sweep
.endc

.end
