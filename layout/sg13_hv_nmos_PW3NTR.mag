magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -292 -410 292 410
<< hvnmos >>
rect -60 -200 60 200
<< hvndiff >>
rect -128 186 -60 200
rect -128 -186 -114 186
rect -82 -186 -60 186
rect -128 -200 -60 -186
rect 60 186 128 200
rect 60 -186 82 186
rect 114 -186 128 186
rect 60 -200 128 -186
<< hvndiffc >>
rect -114 -186 -82 186
rect 82 -186 114 186
<< hvpsubdiff >>
rect -230 334 230 348
rect -230 302 -138 334
rect 138 302 230 334
rect -230 288 230 302
rect -230 256 -170 288
rect -230 -256 -216 256
rect -184 -256 -170 256
rect 170 256 230 288
rect -230 -288 -170 -256
rect 170 -256 184 256
rect 216 -256 230 256
rect 170 -288 230 -256
rect -230 -302 230 -288
rect -230 -334 -138 -302
rect 138 -334 230 -302
rect -230 -348 230 -334
<< hvpsubdiffcont >>
rect -138 302 138 334
rect -216 -256 -184 256
rect 184 -256 216 256
rect -138 -334 138 -302
<< poly >>
rect -60 260 60 274
rect -60 228 -38 260
rect 38 228 60 260
rect -60 200 60 228
rect -60 -228 60 -200
rect -60 -260 -38 -228
rect 38 -260 60 -228
rect -60 -274 60 -260
<< polycont >>
rect -38 228 38 260
rect -38 -260 38 -228
<< metal1 >>
rect -216 302 -138 334
rect 138 302 216 334
rect -216 256 -184 302
rect -48 264 48 265
rect -48 224 -38 264
rect 38 224 48 264
rect -48 223 48 224
rect 184 256 216 302
rect -128 185 -114 186
rect -82 185 -68 186
rect -128 -185 -118 185
rect -78 -185 -68 185
rect -128 -186 -114 -185
rect -82 -186 -68 -185
rect 68 185 82 186
rect 114 185 128 186
rect 68 -185 78 185
rect 118 -185 128 185
rect 68 -186 82 -185
rect 114 -186 128 -185
rect -216 -302 -184 -256
rect -48 -224 48 -223
rect -48 -264 -38 -224
rect 38 -264 48 -224
rect -48 -265 48 -264
rect 184 -302 216 -256
rect -216 -334 -138 -302
rect 138 -334 216 -302
<< via1 >>
rect -38 260 38 264
rect -38 228 38 260
rect -38 224 38 228
rect -118 -185 -114 185
rect -114 -185 -82 185
rect -82 -185 -78 185
rect 78 -185 82 185
rect 82 -185 114 185
rect 114 -185 118 185
rect -38 -228 38 -224
rect -38 -260 38 -228
rect -38 -264 38 -260
<< metal2 >>
rect -38 264 38 273
rect -38 215 38 224
rect -118 185 -78 194
rect -118 -194 -78 -185
rect 78 185 118 194
rect 78 -194 118 -185
rect -38 -224 38 -215
rect -38 -273 38 -264
<< labels >>
rlabel hvpsubdiffcont 0 -318 0 -318 0 B
port 5 nsew
rlabel hvndiffc -98 0 -98 0 0 D
port 6 nsew
rlabel hvndiffc 98 0 98 0 0 S
port 7 nsew
rlabel polycont 0 244 0 244 0 G
port 8 nsew
<< properties >>
string FIXED_BBOX -200 -318 200 318
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 2.0 l 0.6 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
