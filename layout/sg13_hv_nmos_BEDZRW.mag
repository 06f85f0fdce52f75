magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -332 -310 332 310
<< hvnmos >>
rect -100 -100 100 100
<< hvndiff >>
rect -168 86 -100 100
rect -168 -86 -154 86
rect -122 -86 -100 86
rect -168 -100 -100 -86
rect 100 86 168 100
rect 100 -86 122 86
rect 154 -86 168 86
rect 100 -100 168 -86
<< hvndiffc >>
rect -154 -86 -122 86
rect 122 -86 154 86
<< hvpsubdiff >>
rect -270 234 270 248
rect -270 202 -178 234
rect 178 202 270 234
rect -270 188 270 202
rect -270 156 -210 188
rect -270 -156 -256 156
rect -224 -156 -210 156
rect 210 156 270 188
rect -270 -188 -210 -156
rect 210 -156 224 156
rect 256 -156 270 156
rect 210 -188 270 -156
rect -270 -202 270 -188
rect -270 -234 -178 -202
rect 178 -234 270 -202
rect -270 -248 270 -234
<< hvpsubdiffcont >>
rect -178 202 178 234
rect -256 -156 -224 156
rect 224 -156 256 156
rect -178 -234 178 -202
<< poly >>
rect -100 160 100 174
rect -100 128 -78 160
rect 78 128 100 160
rect -100 100 100 128
rect -100 -128 100 -100
rect -100 -160 -78 -128
rect 78 -160 100 -128
rect -100 -174 100 -160
<< polycont >>
rect -78 128 78 160
rect -78 -160 78 -128
<< metal1 >>
rect -256 202 -178 234
rect 178 202 256 234
rect -256 156 -224 202
rect -88 164 88 165
rect -88 124 -78 164
rect 78 124 88 164
rect -88 123 88 124
rect 224 156 256 202
rect -168 85 -154 86
rect -122 85 -108 86
rect -168 -85 -158 85
rect -118 -85 -108 85
rect -168 -86 -154 -85
rect -122 -86 -108 -85
rect 108 85 122 86
rect 154 85 168 86
rect 108 -85 118 85
rect 158 -85 168 85
rect 108 -86 122 -85
rect 154 -86 168 -85
rect -256 -202 -224 -156
rect -88 -124 88 -123
rect -88 -164 -78 -124
rect 78 -164 88 -124
rect -88 -165 88 -164
rect 224 -202 256 -156
rect -256 -234 -178 -202
rect 178 -234 256 -202
<< via1 >>
rect -78 160 78 164
rect -78 128 78 160
rect -78 124 78 128
rect -158 -85 -154 85
rect -154 -85 -122 85
rect -122 -85 -118 85
rect 118 -85 122 85
rect 122 -85 154 85
rect 154 -85 158 85
rect -78 -128 78 -124
rect -78 -160 78 -128
rect -78 -164 78 -160
<< metal2 >>
rect -78 164 78 173
rect -78 115 78 124
rect -158 85 -118 94
rect -158 -94 -118 -85
rect 118 85 158 94
rect 118 -94 158 -85
rect -78 -124 78 -115
rect -78 -173 78 -164
<< labels >>
rlabel hvpsubdiffcont 0 -218 0 -218 0 B
port 17 nsew
rlabel hvndiffc -138 0 -138 0 0 D
port 18 nsew
rlabel hvndiffc 138 0 138 0 0 S
port 19 nsew
rlabel polycont 0 144 0 144 0 G
port 20 nsew
<< properties >>
string FIXED_BBOX -240 -218 240 218
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 1.0 l 1.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
