magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -332 -260 332 260
<< hvnmos >>
rect -100 -50 100 50
<< hvndiff >>
rect -168 36 -100 50
rect -168 -36 -154 36
rect -122 -36 -100 36
rect -168 -50 -100 -36
rect 100 36 168 50
rect 100 -36 122 36
rect 154 -36 168 36
rect 100 -50 168 -36
<< hvndiffc >>
rect -154 -36 -122 36
rect 122 -36 154 36
<< hvpsubdiff >>
rect -270 184 270 198
rect -270 152 -178 184
rect 178 152 270 184
rect -270 138 270 152
rect -270 106 -210 138
rect -270 -106 -256 106
rect -224 -106 -210 106
rect 210 106 270 138
rect -270 -138 -210 -106
rect 210 -106 224 106
rect 256 -106 270 106
rect 210 -138 270 -106
rect -270 -152 270 -138
rect -270 -184 -178 -152
rect 178 -184 270 -152
rect -270 -198 270 -184
<< hvpsubdiffcont >>
rect -178 152 178 184
rect -256 -106 -224 106
rect 224 -106 256 106
rect -178 -184 178 -152
<< poly >>
rect -100 110 100 124
rect -100 78 -78 110
rect 78 78 100 110
rect -100 50 100 78
rect -100 -78 100 -50
rect -100 -110 -78 -78
rect 78 -110 100 -78
rect -100 -124 100 -110
<< polycont >>
rect -78 78 78 110
rect -78 -110 78 -78
<< metal1 >>
rect -256 152 -178 184
rect 178 152 256 184
rect -256 106 -224 152
rect -88 114 88 115
rect -88 74 -78 114
rect 78 74 88 114
rect -88 73 88 74
rect 224 106 256 152
rect -168 35 -154 36
rect -122 35 -108 36
rect -168 -35 -158 35
rect -118 -35 -108 35
rect -168 -36 -154 -35
rect -122 -36 -108 -35
rect 108 35 122 36
rect 154 35 168 36
rect 108 -35 118 35
rect 158 -35 168 35
rect 108 -36 122 -35
rect 154 -36 168 -35
rect -256 -152 -224 -106
rect -88 -74 88 -73
rect -88 -114 -78 -74
rect 78 -114 88 -74
rect -88 -115 88 -114
rect 224 -152 256 -106
rect -256 -184 -178 -152
rect 178 -184 256 -152
<< via1 >>
rect -78 110 78 114
rect -78 78 78 110
rect -78 74 78 78
rect -158 -35 -154 35
rect -154 -35 -122 35
rect -122 -35 -118 35
rect 118 -35 122 35
rect 122 -35 154 35
rect 154 -35 158 35
rect -78 -78 78 -74
rect -78 -110 78 -78
rect -78 -114 78 -110
<< metal2 >>
rect -78 114 78 123
rect -78 65 78 74
rect -158 35 -118 44
rect -158 -44 -118 -35
rect 118 35 158 44
rect 118 -44 158 -35
rect -78 -74 78 -65
rect -78 -123 78 -114
<< labels >>
rlabel hvpsubdiffcont 0 -168 0 -168 0 B
port 5 nsew
rlabel hvndiffc -138 0 -138 0 0 D
port 6 nsew
rlabel hvndiffc 138 0 138 0 0 S
port 7 nsew
rlabel polycont 0 94 0 94 0 G
port 8 nsew
<< properties >>
string FIXED_BBOX -240 -168 240 168
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 0.5 l 1.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
