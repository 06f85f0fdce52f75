magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -494 -302 494 302
<< hvpmos >>
rect -200 -30 200 30
<< hvpdiff >>
rect -268 16 -200 30
rect -268 -16 -254 16
rect -222 -16 -200 16
rect -268 -30 -200 -16
rect 200 16 268 30
rect 200 -16 222 16
rect 254 -16 268 16
rect 200 -30 268 -16
<< hvpdiffc >>
rect -254 -16 -222 16
rect 222 -16 254 16
<< hvnsubdiff >>
rect -370 164 370 178
rect -370 132 -278 164
rect 278 132 370 164
rect -370 118 370 132
rect -370 86 -310 118
rect -370 -86 -356 86
rect -324 -86 -310 86
rect 310 86 370 118
rect -370 -118 -310 -86
rect 310 -86 324 86
rect 356 -86 370 86
rect 310 -118 370 -86
rect -370 -132 370 -118
rect -370 -164 -278 -132
rect 278 -164 370 -132
rect -370 -178 370 -164
<< hvnsubdiffcont >>
rect -278 132 278 164
rect -356 -86 -324 86
rect 324 -86 356 86
rect -278 -164 278 -132
<< poly >>
rect -200 90 200 104
rect -200 58 -178 90
rect 178 58 200 90
rect -200 30 200 58
rect -200 -58 200 -30
rect -200 -90 -178 -58
rect 178 -90 200 -58
rect -200 -104 200 -90
<< polycont >>
rect -178 58 178 90
rect -178 -90 178 -58
<< metal1 >>
rect -356 132 -278 164
rect 278 132 356 164
rect -356 86 -324 132
rect -188 94 188 95
rect -188 54 -178 94
rect 178 54 188 94
rect -188 53 188 54
rect 324 86 356 132
rect -268 20 -208 21
rect -268 -20 -258 20
rect -218 -20 -208 20
rect -268 -21 -208 -20
rect 208 20 268 21
rect 208 -20 218 20
rect 258 -20 268 20
rect 208 -21 268 -20
rect -356 -132 -324 -86
rect -188 -54 188 -53
rect -188 -94 -178 -54
rect 178 -94 188 -54
rect -188 -95 188 -94
rect 324 -132 356 -86
rect -356 -164 -278 -132
rect 278 -164 356 -132
<< via1 >>
rect -178 90 178 94
rect -178 58 178 90
rect -178 54 178 58
rect -258 16 -218 20
rect -258 -16 -254 16
rect -254 -16 -222 16
rect -222 -16 -218 16
rect -258 -20 -218 -16
rect 218 16 258 20
rect 218 -16 222 16
rect 222 -16 254 16
rect 254 -16 258 16
rect 218 -20 258 -16
rect -178 -58 178 -54
rect -178 -90 178 -58
rect -178 -94 178 -90
<< metal2 >>
rect -178 94 178 103
rect -178 45 178 54
rect -258 20 -218 29
rect -258 -29 -218 -20
rect 218 20 258 29
rect 218 -29 258 -20
rect -178 -54 178 -45
rect -178 -103 178 -94
<< labels >>
rlabel hvnsubdiffcont 0 -148 0 -148 0 B
port 1 nsew
rlabel hvpdiffc -238 0 -238 0 0 D
port 2 nsew
rlabel hvpdiffc 238 0 238 0 0 S
port 3 nsew
rlabel polycont 0 74 0 74 0 G
port 4 nsew
<< properties >>
string FIXED_BBOX -340 -148 340 148
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 0.3 l 2.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
