* probe_m5dbm: VDC at -5 dBm against interpolation, rect, 953 MHz, 10 kOhm

* Corner
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 27

* Cell netlists
* The include paths are relative to a run folder under build/runs, so copy this
* deck into such a folder and run it there.
.include ../../../cells/stage_ldcf.spice
.include ../../../cells/ccap.spice
.include ../../../cells/scap.spice

* Drive, load and start
* Set vdc_start near the expected VDC to shorten the slow tail of the twelve Cc.
.param va=0.40
.param vdc_start=1.0
.param freq=953e6
.param r_load=10k
.param periods=600
.param window=100
.csparam period={1/freq}
.csparam periods={periods}
.csparam window={window}
.csparam r_load={r_load}

* Rectifier chain
XS1 x1 y1 0    n2   stage_ldcf
XS2 x2 y2 n2   n1   stage_ldcf
XS3 x3 y3 n1   vmid stage_ldcf
XS4 x4 y4 vmid p1   stage_ldcf
XS5 x5 y5 p1   p2   stage_ldcf
XS6 x6 y6 p2   vdd  stage_ldcf

* Coupling capacitors
XCX1 x1 rfp ccap
XCY1 y1 rfn ccap
XCX2 x2 rfp ccap
XCY2 y2 rfn ccap
XCX3 x3 rfp ccap
XCY3 y3 rfn ccap
XCX4 x4 rfp ccap
XCY4 y4 rfn ccap
XCX5 x5 rfp ccap
XCY5 y5 rfn ccap
XCX6 x6 rfp ccap
XCY6 y6 rfn ccap

* Smoothing capacitor and load
XCS vdd 0 scap
RL vdd 0 {r_load}

* Antiphase sources
VRFP rfp 0 sin(0 {va} {freq})
VRFN rfn 0 sin(0 {-va} {freq})

* Start the DC chain and the cell nodes on an even split of vdc_start
.ic v(vdd)={vdc_start} v(p2)={vdc_start*5/6} v(p1)={vdc_start*4/6}
+ v(vmid)={vdc_start*3/6} v(n1)={vdc_start*2/6} v(n2)={vdc_start/6}
+ v(x1)={vdc_start*0.5/6} v(y1)={vdc_start*0.5/6}
+ v(x2)={vdc_start*1.5/6} v(y2)={vdc_start*1.5/6}
+ v(x3)={vdc_start*2.5/6} v(y3)={vdc_start*2.5/6}
+ v(x4)={vdc_start*3.5/6} v(y4)={vdc_start*3.5/6}
+ v(x5)={vdc_start*4.5/6} v(y5)={vdc_start*4.5/6}
+ v(x6)={vdc_start*5.5/6} v(y6)={vdc_start*5.5/6}

.control
set num_threads=1

* Run the transient at a maximum step of T/60
let step_max = period/60
let t_stop = periods*period
save vdd vmid rfp rfn vrfp#branch vrfn#branch
tran $&step_max $&t_stop 0 $&step_max

* Set three equal windows ending at the last period
let t_end = t_stop
let t_mid2 = t_stop - window*period
let t_mid1 = t_stop - 2*window*period
let t_begin = t_stop - 3*window*period

* Average VDC over each window
meas tran vdc_first avg v(vdd) from=$&t_begin to=$&t_mid1
meas tran vdc_second avg v(vdd) from=$&t_mid1 to=$&t_mid2
meas tran vdc_last avg v(vdd) from=$&t_mid2 to=$&t_end
meas tran vmid_last avg v(vmid) from=$&t_mid2 to=$&t_end

* Average the source powers over the last two windows
let power_rfp = v(rfp)*i(vrfp)
let power_rfn = v(rfn)*i(vrfn)
meas tran power_rfp_second avg power_rfp from=$&t_mid1 to=$&t_mid2
meas tran power_rfn_second avg power_rfn from=$&t_mid1 to=$&t_mid2
meas tran power_rfp_last avg power_rfp from=$&t_mid2 to=$&t_end
meas tran power_rfn_last avg power_rfn from=$&t_mid2 to=$&t_end

* Derive the figures of the last window
* Source current flows into the + terminal, so delivered power is -v*i.
let vdc_v = vdc_last
let prcv_w = -(power_rfp_last + power_rfn_last)
let prcv_dbm = 10*log10(prcv_w/1e-3)
let pce_pct = 100*vdc_v*vdc_v/r_load/prcv_w
let vmid_ratio = vmid_last/vdc_v

* Derive the settling figures
let vdc_change_v = vdc_last - vdc_second
let vdc_change_pct = 100*vdc_change_v/vdc_last
let vdc_change_before_v = vdc_second - vdc_first
let vdc_change_ratio = vdc_change_v/vdc_change_before_v
let prcv_second_w = -(power_rfp_second + power_rfn_second)
let prcv_change_pct = 100*(prcv_w - prcv_second_w)/prcv_w

* Print the figures
echo "probe figures"
print vdc_v prcv_w prcv_dbm pce_pct vmid_ratio
print vdc_first vdc_second vdc_last
print vdc_change_v vdc_change_pct vdc_change_before_v vdc_change_ratio prcv_change_pct
.endc

.end
