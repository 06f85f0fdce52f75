* cinac: input capacitance of rect at RF off, AC at 953 MHz and 2 GHz

* Device under test
XDUT rfp rfn vdd vmid 0 rect
RL vdd 0 10k

* Antiphase AC drive on a DC level of 0 V
* With RF off every node rests at 0 V, so all four devices of each cell are off.
VRFP rfp 0 dc 0 ac 0.5
VRFN rfn 0 dc 0 ac 0.5 180

* Print the differential capacitance at each frequency
* The differential current is half the difference of the currents into RFP
* and RFN; ngspice's source current flows into the + terminal.
.control
set num_threads=1
foreach freq 953e6 2e9
  ac lin 1 $freq $freq
  let vd = v(rfp) - v(rfn)
  let id = (i(vrfn) - i(vrfp))/2
  let cd = 1e15*imag(id/vd)/(2*pi*frequency)
  let gd = 1e6*real(id/vd)
  let cin_ac_ff = real(cd)
  let gin_ac_us = real(gd)
  echo "ac at $freq Hz"
  if $freq eq 953e6
    let cin_ac_953m_ff = cin_ac_ff
    let gin_ac_953m_us = gin_ac_us
    print cin_ac_953m_ff gin_ac_953m_us
  else
    let cin_ac_2g_ff = cin_ac_ff
    let gin_ac_2g_us = gin_ac_us
    print cin_ac_2g_ff gin_ac_2g_us
  end
  destroy
end
.endc

.end
