* written by tests/cases/por/make_stress_cases.tcl
.subckt duo a b vss
XM1 a b vss vss sg13_hv_nmos w=1u l=1u
XM2 b a vss vss sg13_hv_nmos w=1u l=1u
.ends duo
