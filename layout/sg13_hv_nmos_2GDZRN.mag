magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -632 -310 632 310
<< hvnmos >>
rect -400 -100 400 100
<< hvndiff >>
rect -468 86 -400 100
rect -468 -86 -454 86
rect -422 -86 -400 86
rect -468 -100 -400 -86
rect 400 86 468 100
rect 400 -86 422 86
rect 454 -86 468 86
rect 400 -100 468 -86
<< hvndiffc >>
rect -454 -86 -422 86
rect 422 -86 454 86
<< hvpsubdiff >>
rect -570 234 570 248
rect -570 202 -478 234
rect 478 202 570 234
rect -570 188 570 202
rect -570 156 -510 188
rect -570 -156 -556 156
rect -524 -156 -510 156
rect 510 156 570 188
rect -570 -188 -510 -156
rect 510 -156 524 156
rect 556 -156 570 156
rect 510 -188 570 -156
rect -570 -202 570 -188
rect -570 -234 -478 -202
rect 478 -234 570 -202
rect -570 -248 570 -234
<< hvpsubdiffcont >>
rect -478 202 478 234
rect -556 -156 -524 156
rect 524 -156 556 156
rect -478 -234 478 -202
<< poly >>
rect -400 160 400 174
rect -400 128 -378 160
rect 378 128 400 160
rect -400 100 400 128
rect -400 -128 400 -100
rect -400 -160 -378 -128
rect 378 -160 400 -128
rect -400 -174 400 -160
<< polycont >>
rect -378 128 378 160
rect -378 -160 378 -128
<< metal1 >>
rect -556 202 -478 234
rect 478 202 556 234
rect -556 156 -524 202
rect -388 164 388 165
rect -388 124 -378 164
rect 378 124 388 164
rect -388 123 388 124
rect 524 156 556 202
rect -468 85 -454 86
rect -422 85 -408 86
rect -468 -85 -458 85
rect -418 -85 -408 85
rect -468 -86 -454 -85
rect -422 -86 -408 -85
rect 408 85 422 86
rect 454 85 468 86
rect 408 -85 418 85
rect 458 -85 468 85
rect 408 -86 422 -85
rect 454 -86 468 -85
rect -556 -202 -524 -156
rect -388 -124 388 -123
rect -388 -164 -378 -124
rect 378 -164 388 -124
rect -388 -165 388 -164
rect 524 -202 556 -156
rect -556 -234 -478 -202
rect 478 -234 556 -202
<< via1 >>
rect -378 160 378 164
rect -378 128 378 160
rect -378 124 378 128
rect -458 -85 -454 85
rect -454 -85 -422 85
rect -422 -85 -418 85
rect 418 -85 422 85
rect 422 -85 454 85
rect 454 -85 458 85
rect -378 -128 378 -124
rect -378 -160 378 -128
rect -378 -164 378 -160
<< metal2 >>
rect -378 164 378 173
rect -378 115 378 124
rect -458 85 -418 94
rect -458 -94 -418 -85
rect 418 85 458 94
rect 418 -94 458 -85
rect -378 -124 378 -115
rect -378 -173 378 -164
<< labels >>
rlabel hvpsubdiffcont 0 -218 0 -218 0 B
port 25 nsew
rlabel hvndiffc -438 0 -438 0 0 D
port 26 nsew
rlabel hvndiffc 438 0 438 0 0 S
port 27 nsew
rlabel polycont 0 144 0 144 0 G
port 28 nsew
<< properties >>
string FIXED_BBOX -540 -218 540 218
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 1.0 l 4.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
