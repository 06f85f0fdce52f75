* leak_slope: discharge of the released rectifier output, from its slope at 1.0 V

* Two copies of the block
* XCAL carries a known extra current, which calibrates the capacitance at the
* output. Both see the same capacitance, so the ratio of their slopes gives the
* leak of XOPEN. VMID stays open in both.
.param p_ical=20n
XOPEN rfp rfn vopen vmid_open 0 rect
XCAL rfp rfn vcal vmid_cal 0 rect
ICAL vcal 0 {p_ical}

* RF off
VRFP rfp 0 0
VRFN rfn 0 0

* Start both outputs at 1.0 V
* No uic, so the operating point holds the outputs and settles the inner nodes
* before the transient releases them.
.ic v(vopen)=1.0 v(vcal)=1.0

* Tolerances
* The open output falls by only 0.3 mV over the window, so the solver must
* resolve about a microvolt at 1 V. A tighter vntol or abstol stalls the time
* step on the 55 mOhm series resistors of the MIM caps.
.options reltol=1e-6 vntol=1e-8

* Slopes over 10 ns to 110 ns, at 1 ns and 0.5 ns steps
* The window must end long before the cross-coupled cells leave their balanced
* point (tens of microseconds after release), because the latched cells leak
* far less than the operating point. The output then moves by under 1 mV.
.control
set num_threads=1
save v(vopen) v(vcal)
let i_cal = @ical[dc]

tran 1n 110n 0 1n
linearize v(vopen) v(vcal)
let slope_open_v_per_s = (v(vopen)[110] - v(vopen)[10]) / (time[110] - time[10])
let slope_cal_v_per_s = (v(vcal)[110] - v(vcal)[10]) / (time[110] - time[10])
let c_vdd_pf = 1e12 * i_cal / (slope_open_v_per_s - slope_cal_v_per_s)
let leak_slope_na = -1e9 * c_vdd_pf * 1e-12 * slope_open_v_per_s
print slope_open_v_per_s slope_cal_v_per_s c_vdd_pf leak_slope_na

tran 0.5n 110n 0 0.5n
linearize v(vopen) v(vcal)
let slope_open = (v(vopen)[220] - v(vopen)[20]) / (time[220] - time[20])
let slope_cal = (v(vcal)[220] - v(vcal)[20]) / (time[220] - time[20])
let leak_slope_fine_na = 1e9 * i_cal * slope_open / (slope_cal - slope_open)
print leak_slope_fine_na
.endc

.end
