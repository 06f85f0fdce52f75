* small block for the substrate PNP overlay, written by hand for tests/pnp.test
.subckt blk A B G W VSS
XM1 A G B W sg13_lv_pmos w=1u l=0.13u m=2 ad=0.5p as=0.3p pd=3u
+ ps=2u
XM2 A G VSS VSS sg13_lv_nmos w=1u l=0.13u m=2 ad=0.5p as=0.5p pd=3u ps=3u
C1 A VSS 1f
.ends blk
