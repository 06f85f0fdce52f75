* written by tests/cases/por/make_stress_cases.tcl
.subckt leaf a b vss
XMN a b k vss sg13_hv_nmos w=1u l=1u m=2
XQ vss vss k pnpMPA a=20p p=24u
.ends leaf

.subckt top vdd vss out
XL1 vdd mid vss leaf
XR mid vss vss rhigh w=0.5u l=100u
XC vdd out cap_cmim w=5u l=5u
* the PMOS gate length sits on a continuation line
XMP out mid vdd vdd sg13_hv_pmos w=1u
+ l=0.4u
C1 out vss 1f
.ends top
