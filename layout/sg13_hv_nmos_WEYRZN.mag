magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -632 -240 632 240
<< hvnmos >>
rect -400 -30 400 30
<< hvndiff >>
rect -468 16 -400 30
rect -468 -16 -454 16
rect -422 -16 -400 16
rect -468 -30 -400 -16
rect 400 16 468 30
rect 400 -16 422 16
rect 454 -16 468 16
rect 400 -30 468 -16
<< hvndiffc >>
rect -454 -16 -422 16
rect 422 -16 454 16
<< hvpsubdiff >>
rect -570 164 570 178
rect -570 132 -478 164
rect 478 132 570 164
rect -570 118 570 132
rect -570 86 -510 118
rect -570 -86 -556 86
rect -524 -86 -510 86
rect 510 86 570 118
rect -570 -118 -510 -86
rect 510 -86 524 86
rect 556 -86 570 86
rect 510 -118 570 -86
rect -570 -132 570 -118
rect -570 -164 -478 -132
rect 478 -164 570 -132
rect -570 -178 570 -164
<< hvpsubdiffcont >>
rect -478 132 478 164
rect -556 -86 -524 86
rect 524 -86 556 86
rect -478 -164 478 -132
<< poly >>
rect -400 90 400 104
rect -400 58 -378 90
rect 378 58 400 90
rect -400 30 400 58
rect -400 -58 400 -30
rect -400 -90 -378 -58
rect 378 -90 400 -58
rect -400 -104 400 -90
<< polycont >>
rect -378 58 378 90
rect -378 -90 378 -58
<< metal1 >>
rect -556 132 -478 164
rect 478 132 556 164
rect -556 86 -524 132
rect -388 94 388 95
rect -388 54 -378 94
rect 378 54 388 94
rect -388 53 388 54
rect 524 86 556 132
rect -468 20 -408 21
rect -468 -20 -458 20
rect -418 -20 -408 20
rect -468 -21 -408 -20
rect 408 20 468 21
rect 408 -20 418 20
rect 458 -20 468 20
rect 408 -21 468 -20
rect -556 -132 -524 -86
rect -388 -54 388 -53
rect -388 -94 -378 -54
rect 378 -94 388 -54
rect -388 -95 388 -94
rect 524 -132 556 -86
rect -556 -164 -478 -132
rect 478 -164 556 -132
<< via1 >>
rect -378 90 378 94
rect -378 58 378 90
rect -378 54 378 58
rect -458 16 -418 20
rect -458 -16 -454 16
rect -454 -16 -422 16
rect -422 -16 -418 16
rect -458 -20 -418 -16
rect 418 16 458 20
rect 418 -16 422 16
rect 422 -16 454 16
rect 454 -16 458 16
rect 418 -20 458 -16
rect -378 -58 378 -54
rect -378 -90 378 -58
rect -378 -94 378 -90
<< metal2 >>
rect -378 94 378 103
rect -378 45 378 54
rect -458 20 -418 29
rect -458 -29 -418 -20
rect 418 20 458 29
rect 418 -29 458 -20
rect -378 -54 378 -45
rect -378 -103 378 -94
<< labels >>
rlabel hvpsubdiffcont 0 -148 0 -148 0 B
port 1 nsew
rlabel hvndiffc -438 0 -438 0 0 D
port 2 nsew
rlabel hvndiffc 438 0 438 0 0 S
port 3 nsew
rlabel polycont 0 74 0 74 0 G
port 4 nsew
<< properties >>
string FIXED_BBOX -540 -148 540 148
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 0.3 l 4.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
