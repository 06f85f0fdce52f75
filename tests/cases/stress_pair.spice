* stress_pair: a block of two levels with three MOS, for the stress twin
* The PMOS of half has its body on LO, as in stage_ldcf.
.subckt pair IN OUT VDD WELL VSS
XH1 IN MID VSS VDD half
* the top PMOS, its model on a continuation line
XMP3 OUT MID VDD WELL
+ sg13_lv_pmos w=2u l=0.13u
XC1 OUT VSS cap_cmim w=5u l=5u
.ends pair

.subckt half A B LO HI
XMN1 A B LO LO sg13_lv_nmos w=1u l=0.13u
XMP1 B A HI LO sg13_lv_pmos w=2u l=0.13u
.ends half
