magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -449 -710 449 710
<< nmos >>
rect -217 -500 -191 500
rect -115 -500 -89 500
rect -13 -500 13 500
rect 89 -500 115 500
rect 191 -500 217 500
<< ndiff >>
rect -285 486 -217 500
rect -285 -486 -271 486
rect -239 -486 -217 486
rect -285 -500 -217 -486
rect -191 486 -115 500
rect -191 -486 -169 486
rect -137 -486 -115 486
rect -191 -500 -115 -486
rect -89 486 -13 500
rect -89 -486 -67 486
rect -35 -486 -13 486
rect -89 -500 -13 -486
rect 13 486 89 500
rect 13 -486 35 486
rect 67 -486 89 486
rect 13 -500 89 -486
rect 115 486 191 500
rect 115 -486 137 486
rect 169 -486 191 486
rect 115 -500 191 -486
rect 217 486 285 500
rect 217 -486 239 486
rect 271 -486 285 486
rect 217 -500 285 -486
<< ndiffc >>
rect -271 -486 -239 486
rect -169 -486 -137 486
rect -67 -486 -35 486
rect 35 -486 67 486
rect 137 -486 169 486
rect 239 -486 271 486
<< psubdiff >>
rect -387 634 387 648
rect -387 602 -295 634
rect 295 602 387 634
rect -387 588 387 602
rect -387 556 -327 588
rect -387 -556 -373 556
rect -341 -556 -327 556
rect 327 556 387 588
rect -387 -588 -327 -556
rect 327 -556 341 556
rect 373 -556 387 556
rect 327 -588 387 -556
rect -387 -602 387 -588
rect -387 -634 -295 -602
rect 295 -634 387 -602
rect -387 -648 387 -634
<< psubdiffcont >>
rect -295 602 295 634
rect -373 -556 -341 556
rect 341 -556 373 556
rect -295 -634 295 -602
<< poly >>
rect -234 560 -174 574
rect -234 528 -220 560
rect -188 528 -174 560
rect -234 514 -174 528
rect -132 560 -72 574
rect -132 528 -118 560
rect -86 528 -72 560
rect -132 514 -72 528
rect -30 560 30 574
rect -30 528 -16 560
rect 16 528 30 560
rect -30 514 30 528
rect 72 560 132 574
rect 72 528 86 560
rect 118 528 132 560
rect 72 514 132 528
rect 174 560 234 574
rect 174 528 188 560
rect 220 528 234 560
rect 174 514 234 528
rect -217 500 -191 514
rect -115 500 -89 514
rect -13 500 13 514
rect 89 500 115 514
rect 191 500 217 514
rect -217 -514 -191 -500
rect -115 -514 -89 -500
rect -13 -514 13 -500
rect 89 -514 115 -500
rect 191 -514 217 -500
rect -234 -528 -174 -514
rect -234 -560 -220 -528
rect -188 -560 -174 -528
rect -234 -574 -174 -560
rect -132 -528 -72 -514
rect -132 -560 -118 -528
rect -86 -560 -72 -528
rect -132 -574 -72 -560
rect -30 -528 30 -514
rect -30 -560 -16 -528
rect 16 -560 30 -528
rect -30 -574 30 -560
rect 72 -528 132 -514
rect 72 -560 86 -528
rect 118 -560 132 -528
rect 72 -574 132 -560
rect 174 -528 234 -514
rect 174 -560 188 -528
rect 220 -560 234 -528
rect 174 -574 234 -560
<< polycont >>
rect -220 528 -188 560
rect -118 528 -86 560
rect -16 528 16 560
rect 86 528 118 560
rect 188 528 220 560
rect -220 -560 -188 -528
rect -118 -560 -86 -528
rect -16 -560 16 -528
rect 86 -560 118 -528
rect 188 -560 220 -528
<< metal1 >>
rect -373 602 -295 634
rect 295 602 373 634
rect -373 556 -341 602
rect -255 564 255 565
rect -255 524 -224 564
rect -184 524 -122 564
rect -82 524 -20 564
rect 20 524 82 564
rect 122 524 184 564
rect 224 524 255 564
rect -255 523 255 524
rect 341 556 373 602
rect -281 464 -271 486
rect -239 464 -229 486
rect -281 -464 -275 464
rect -235 -464 -229 464
rect -281 -486 -271 -464
rect -239 -486 -229 -464
rect -179 464 -169 486
rect -137 464 -127 486
rect -179 -464 -173 464
rect -133 -464 -127 464
rect -179 -486 -169 -464
rect -137 -486 -127 -464
rect -77 464 -67 486
rect -35 464 -25 486
rect -77 -464 -71 464
rect -31 -464 -25 464
rect -77 -486 -67 -464
rect -35 -486 -25 -464
rect 25 464 35 486
rect 67 464 77 486
rect 25 -464 31 464
rect 71 -464 77 464
rect 25 -486 35 -464
rect 67 -486 77 -464
rect 127 464 137 486
rect 169 464 179 486
rect 127 -464 133 464
rect 173 -464 179 464
rect 127 -486 137 -464
rect 169 -486 179 -464
rect 229 464 239 486
rect 271 464 281 486
rect 229 -464 235 464
rect 275 -464 281 464
rect 229 -486 239 -464
rect 271 -486 281 -464
rect -373 -602 -341 -556
rect -255 -524 255 -523
rect -255 -564 -224 -524
rect -184 -564 -122 -524
rect -82 -564 -20 -524
rect 20 -564 82 -524
rect 122 -564 184 -524
rect 224 -564 255 -524
rect -255 -565 255 -564
rect 341 -602 373 -556
rect -373 -634 -295 -602
rect 295 -634 373 -602
<< via1 >>
rect -224 560 -184 564
rect -224 528 -220 560
rect -220 528 -188 560
rect -188 528 -184 560
rect -224 524 -184 528
rect -122 560 -82 564
rect -122 528 -118 560
rect -118 528 -86 560
rect -86 528 -82 560
rect -122 524 -82 528
rect -20 560 20 564
rect -20 528 -16 560
rect -16 528 16 560
rect 16 528 20 560
rect -20 524 20 528
rect 82 560 122 564
rect 82 528 86 560
rect 86 528 118 560
rect 118 528 122 560
rect 82 524 122 528
rect 184 560 224 564
rect 184 528 188 560
rect 188 528 220 560
rect 220 528 224 560
rect 184 524 224 528
rect -275 -464 -271 464
rect -271 -464 -239 464
rect -239 -464 -235 464
rect -173 -464 -169 464
rect -169 -464 -137 464
rect -137 -464 -133 464
rect -71 -464 -67 464
rect -67 -464 -35 464
rect -35 -464 -31 464
rect 31 -464 35 464
rect 35 -464 67 464
rect 67 -464 71 464
rect 133 -464 137 464
rect 137 -464 169 464
rect 169 -464 173 464
rect 235 -464 239 464
rect 239 -464 271 464
rect 271 -464 275 464
rect -224 -528 -184 -524
rect -224 -560 -220 -528
rect -220 -560 -188 -528
rect -188 -560 -184 -528
rect -224 -564 -184 -560
rect -122 -528 -82 -524
rect -122 -560 -118 -528
rect -118 -560 -86 -528
rect -86 -560 -82 -528
rect -122 -564 -82 -560
rect -20 -528 20 -524
rect -20 -560 -16 -528
rect -16 -560 16 -528
rect 16 -560 20 -528
rect -20 -564 20 -560
rect 82 -528 122 -524
rect 82 -560 86 -528
rect 86 -560 118 -528
rect 118 -560 122 -528
rect 82 -564 122 -560
rect 184 -528 224 -524
rect 184 -560 188 -528
rect 188 -560 220 -528
rect 220 -560 224 -528
rect 184 -564 224 -560
<< metal2 >>
rect -224 564 -184 573
rect -122 564 -82 573
rect -20 564 20 573
rect 82 564 122 573
rect 184 564 224 573
rect -255 524 -224 564
rect -184 524 -122 564
rect -82 524 -20 564
rect 20 524 82 564
rect 122 524 184 564
rect 224 524 255 564
rect -224 515 -184 524
rect -122 515 -82 524
rect -20 515 20 524
rect 82 515 122 524
rect 184 515 224 524
rect -275 464 -235 473
rect -275 -473 -235 -464
rect -173 464 -133 473
rect -173 -473 -133 -464
rect -71 464 -31 473
rect -71 -473 -31 -464
rect 31 464 71 473
rect 31 -473 71 -464
rect 133 464 173 473
rect 133 -473 173 -464
rect 235 464 275 473
rect 235 -473 275 -464
rect -224 -524 -184 -515
rect -122 -524 -82 -515
rect -20 -524 20 -515
rect 82 -524 122 -515
rect 184 -524 224 -515
rect -255 -564 -224 -524
rect -184 -564 -122 -524
rect -82 -564 -20 -524
rect 20 -564 82 -524
rect 122 -564 184 -524
rect 224 -564 255 -524
rect -224 -573 -184 -564
rect -122 -573 -82 -564
rect -20 -573 20 -564
rect 82 -573 122 -564
rect 184 -573 224 -564
<< labels >>
rlabel psubdiffcont 0 -618 0 -618 0 B
port 9 nsew
rlabel ndiffc -255 0 -255 0 0 D0
port 10 nsew
rlabel polycont -204 544 -204 544 0 G
port 3 nsew
rlabel ndiffc -153 0 -153 0 0 S1
port 11 nsew
rlabel polycont -102 544 -102 544 0 G
port 3 nsew
rlabel ndiffc -51 0 -51 0 0 D2
port 12 nsew
rlabel polycont 0 544 0 544 0 G
port 3 nsew
rlabel ndiffc 51 0 51 0 0 S3
port 13 nsew
rlabel polycont 102 544 102 544 0 G
port 3 nsew
rlabel ndiffc 153 0 153 0 0 D4
port 14 nsew
rlabel ndiffc 255 0 255 0 0 S4
port 15 nsew
rlabel polycont 204 544 204 544 0 G
port 3 nsew
<< properties >>
string FIXED_BBOX -357 -618 357 618
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 5.0 l 0.13 m 1 nf 5 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 1 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
