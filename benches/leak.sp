* leak: discharge of the rectifier output held at 1.0 V, RF off

* Device under test
* VMID stays open because only the thesis's +/- supply uses the midpoint.
XDUT rfp rfn vdd vmid 0 rect

* RF off, output held
VRFP rfp 0 0
VRFN rfn 0 0
VOUT vdd 0 1.0

* Print the current drawn from the output
* ngspice's source current flows into the + terminal, so the discharge is -i(vout).
.control
set num_threads=1
op
let discharge_na = -i(vout) * 1e9
print discharge_na
.endc

.end
