* fingers: five fingers of one NMOS as Magic extracts them, two of them turned
* round, with a MIM cap and a wiring cap that the merge leaves alone
.subckt fingers D G S B
X1 D G S B sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X2 S G D B sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 D G S B sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 S G D B sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X5 D G S B sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X6 D B cap_cmim l=10u w=10u
C1 D G 1.5e-15
.ends fingers
