magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -292 -610 292 610
<< hvnmos >>
rect -60 -400 60 400
<< hvndiff >>
rect -128 386 -60 400
rect -128 -386 -114 386
rect -82 -386 -60 386
rect -128 -400 -60 -386
rect 60 386 128 400
rect 60 -386 82 386
rect 114 -386 128 386
rect 60 -400 128 -386
<< hvndiffc >>
rect -114 -386 -82 386
rect 82 -386 114 386
<< hvpsubdiff >>
rect -230 534 230 548
rect -230 502 -138 534
rect 138 502 230 534
rect -230 488 230 502
rect -230 456 -170 488
rect -230 -456 -216 456
rect -184 -456 -170 456
rect 170 456 230 488
rect -230 -488 -170 -456
rect 170 -456 184 456
rect 216 -456 230 456
rect 170 -488 230 -456
rect -230 -502 230 -488
rect -230 -534 -138 -502
rect 138 -534 230 -502
rect -230 -548 230 -534
<< hvpsubdiffcont >>
rect -138 502 138 534
rect -216 -456 -184 456
rect 184 -456 216 456
rect -138 -534 138 -502
<< poly >>
rect -60 460 60 474
rect -60 428 -38 460
rect 38 428 60 460
rect -60 400 60 428
rect -60 -428 60 -400
rect -60 -460 -38 -428
rect 38 -460 60 -428
rect -60 -474 60 -460
<< polycont >>
rect -38 428 38 460
rect -38 -460 38 -428
<< metal1 >>
rect -216 502 -138 534
rect 138 502 216 534
rect -216 456 -184 502
rect -48 464 48 465
rect -48 424 -38 464
rect 38 424 48 464
rect -48 423 48 424
rect 184 456 216 502
rect -128 385 -114 386
rect -82 385 -68 386
rect -128 -385 -118 385
rect -78 -385 -68 385
rect -128 -386 -114 -385
rect -82 -386 -68 -385
rect 68 385 82 386
rect 114 385 128 386
rect 68 -385 78 385
rect 118 -385 128 385
rect 68 -386 82 -385
rect 114 -386 128 -385
rect -216 -502 -184 -456
rect -48 -424 48 -423
rect -48 -464 -38 -424
rect 38 -464 48 -424
rect -48 -465 48 -464
rect 184 -502 216 -456
rect -216 -534 -138 -502
rect 138 -534 216 -502
<< via1 >>
rect -38 460 38 464
rect -38 428 38 460
rect -38 424 38 428
rect -118 -385 -114 385
rect -114 -385 -82 385
rect -82 -385 -78 385
rect 78 -385 82 385
rect 82 -385 114 385
rect 114 -385 118 385
rect -38 -428 38 -424
rect -38 -460 38 -428
rect -38 -464 38 -460
<< metal2 >>
rect -38 464 38 473
rect -38 415 38 424
rect -118 385 -78 394
rect -118 -394 -78 -385
rect 78 385 118 394
rect 78 -394 118 -385
rect -38 -424 38 -415
rect -38 -473 38 -464
<< labels >>
rlabel hvpsubdiffcont 0 -518 0 -518 0 B
port 1 nsew
rlabel hvndiffc -98 0 -98 0 0 D
port 2 nsew
rlabel hvndiffc 98 0 98 0 0 S
port 3 nsew
rlabel polycont 0 444 0 444 0 G
port 4 nsew
<< properties >>
string FIXED_BBOX -200 -518 200 518
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 4.0 l 0.6 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
