magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -394 -472 394 472
<< hvpmos >>
rect -100 -200 100 200
<< hvpdiff >>
rect -168 186 -100 200
rect -168 -186 -154 186
rect -122 -186 -100 186
rect -168 -200 -100 -186
rect 100 186 168 200
rect 100 -186 122 186
rect 154 -186 168 186
rect 100 -200 168 -186
<< hvpdiffc >>
rect -154 -186 -122 186
rect 122 -186 154 186
<< hvnsubdiff >>
rect -270 334 270 348
rect -270 302 -178 334
rect 178 302 270 334
rect -270 288 270 302
rect -270 256 -210 288
rect -270 -256 -256 256
rect -224 -256 -210 256
rect 210 256 270 288
rect -270 -288 -210 -256
rect 210 -256 224 256
rect 256 -256 270 256
rect 210 -288 270 -256
rect -270 -302 270 -288
rect -270 -334 -178 -302
rect 178 -334 270 -302
rect -270 -348 270 -334
<< hvnsubdiffcont >>
rect -178 302 178 334
rect -256 -256 -224 256
rect 224 -256 256 256
rect -178 -334 178 -302
<< poly >>
rect -100 260 100 274
rect -100 228 -78 260
rect 78 228 100 260
rect -100 200 100 228
rect -100 -228 100 -200
rect -100 -260 -78 -228
rect 78 -260 100 -228
rect -100 -274 100 -260
<< polycont >>
rect -78 228 78 260
rect -78 -260 78 -228
<< metal1 >>
rect -256 302 -178 334
rect 178 302 256 334
rect -256 256 -224 302
rect -88 264 88 265
rect -88 224 -78 264
rect 78 224 88 264
rect -88 223 88 224
rect 224 256 256 302
rect -168 185 -154 186
rect -122 185 -108 186
rect -168 -185 -158 185
rect -118 -185 -108 185
rect -168 -186 -154 -185
rect -122 -186 -108 -185
rect 108 185 122 186
rect 154 185 168 186
rect 108 -185 118 185
rect 158 -185 168 185
rect 108 -186 122 -185
rect 154 -186 168 -185
rect -256 -302 -224 -256
rect -88 -224 88 -223
rect -88 -264 -78 -224
rect 78 -264 88 -224
rect -88 -265 88 -264
rect 224 -302 256 -256
rect -256 -334 -178 -302
rect 178 -334 256 -302
<< via1 >>
rect -78 260 78 264
rect -78 228 78 260
rect -78 224 78 228
rect -158 -185 -154 185
rect -154 -185 -122 185
rect -122 -185 -118 185
rect 118 -185 122 185
rect 122 -185 154 185
rect 154 -185 158 185
rect -78 -228 78 -224
rect -78 -260 78 -228
rect -78 -264 78 -260
<< metal2 >>
rect -78 264 78 273
rect -78 215 78 224
rect -158 185 -118 194
rect -158 -194 -118 -185
rect 118 185 158 194
rect 118 -194 158 -185
rect -78 -224 78 -215
rect -78 -273 78 -264
<< labels >>
rlabel hvnsubdiffcont 0 -318 0 -318 0 B
port 5 nsew
rlabel hvpdiffc -138 0 -138 0 0 D
port 6 nsew
rlabel hvpdiffc 138 0 138 0 0 S
port 7 nsew
rlabel polycont 0 244 0 244 0 G
port 8 nsew
<< properties >>
string FIXED_BBOX -240 -318 240 318
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 2.0 l 1.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
