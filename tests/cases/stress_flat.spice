* stress_flat: a few lines of rect as Magic extracted it and abers extract merged
* it (build/merged/rect.spice), with the line of XM2 split over continuation lines
.subckt rect RFP RFN VDD VMID VSS
X9 x6 RFP cap_cmim l=19.95u w=19.95u
X18 VDD VSS cap_cmim l=23.05u w=23.05u
Cw0 RFN VDD 2.878e-17
Cw2 RFN VSS 4.06823e-14
XM0 p2 x6 y6 p2 sg13_lv_nmos w=5u l=0.13u m=5 ad=1.1p as=1.1p pd=6.44u ps=6.44u pre_layout=0
XM1 p2 x5 y5 p1 sg13_lv_pmos w=8u l=0.13u m=5 ad=1.76p as=1.76p pd=10.04u ps=10.04u pre_layout=0
XM2 VDD x6 y6 p2 sg13_lv_pmos w=8u l=0.13u m=5
+ ad=1.76p as=1.76p pd=10.04u ps=10.04u
+ pre_layout=0
XM6 VSS x1 y1 VSS sg13_lv_nmos w=5u l=0.13u m=5 ad=1.1p as=1.1p pd=6.44u ps=6.44u pre_layout=0
.ends rect
