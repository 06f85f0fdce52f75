magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -449 -1210 449 1210
<< nmos >>
rect -217 -1000 -191 1000
rect -115 -1000 -89 1000
rect -13 -1000 13 1000
rect 89 -1000 115 1000
rect 191 -1000 217 1000
<< ndiff >>
rect -285 986 -217 1000
rect -285 -986 -271 986
rect -239 -986 -217 986
rect -285 -1000 -217 -986
rect -191 986 -115 1000
rect -191 -986 -169 986
rect -137 -986 -115 986
rect -191 -1000 -115 -986
rect -89 986 -13 1000
rect -89 -986 -67 986
rect -35 -986 -13 986
rect -89 -1000 -13 -986
rect 13 986 89 1000
rect 13 -986 35 986
rect 67 -986 89 986
rect 13 -1000 89 -986
rect 115 986 191 1000
rect 115 -986 137 986
rect 169 -986 191 986
rect 115 -1000 191 -986
rect 217 986 285 1000
rect 217 -986 239 986
rect 271 -986 285 986
rect 217 -1000 285 -986
<< ndiffc >>
rect -271 -986 -239 986
rect -169 -986 -137 986
rect -67 -986 -35 986
rect 35 -986 67 986
rect 137 -986 169 986
rect 239 -986 271 986
<< psubdiff >>
rect -387 1134 387 1148
rect -387 1102 -295 1134
rect 295 1102 387 1134
rect -387 1088 387 1102
rect -387 1056 -327 1088
rect -387 -1056 -373 1056
rect -341 -1056 -327 1056
rect 327 1056 387 1088
rect -387 -1088 -327 -1056
rect 327 -1056 341 1056
rect 373 -1056 387 1056
rect 327 -1088 387 -1056
rect -387 -1102 387 -1088
rect -387 -1134 -295 -1102
rect 295 -1134 387 -1102
rect -387 -1148 387 -1134
<< psubdiffcont >>
rect -295 1102 295 1134
rect -373 -1056 -341 1056
rect 341 -1056 373 1056
rect -295 -1134 295 -1102
<< poly >>
rect -234 1060 -174 1074
rect -234 1028 -220 1060
rect -188 1028 -174 1060
rect -234 1014 -174 1028
rect -132 1060 -72 1074
rect -132 1028 -118 1060
rect -86 1028 -72 1060
rect -132 1014 -72 1028
rect -30 1060 30 1074
rect -30 1028 -16 1060
rect 16 1028 30 1060
rect -30 1014 30 1028
rect 72 1060 132 1074
rect 72 1028 86 1060
rect 118 1028 132 1060
rect 72 1014 132 1028
rect 174 1060 234 1074
rect 174 1028 188 1060
rect 220 1028 234 1060
rect 174 1014 234 1028
rect -217 1000 -191 1014
rect -115 1000 -89 1014
rect -13 1000 13 1014
rect 89 1000 115 1014
rect 191 1000 217 1014
rect -217 -1014 -191 -1000
rect -115 -1014 -89 -1000
rect -13 -1014 13 -1000
rect 89 -1014 115 -1000
rect 191 -1014 217 -1000
rect -234 -1028 -174 -1014
rect -234 -1060 -220 -1028
rect -188 -1060 -174 -1028
rect -234 -1074 -174 -1060
rect -132 -1028 -72 -1014
rect -132 -1060 -118 -1028
rect -86 -1060 -72 -1028
rect -132 -1074 -72 -1060
rect -30 -1028 30 -1014
rect -30 -1060 -16 -1028
rect 16 -1060 30 -1028
rect -30 -1074 30 -1060
rect 72 -1028 132 -1014
rect 72 -1060 86 -1028
rect 118 -1060 132 -1028
rect 72 -1074 132 -1060
rect 174 -1028 234 -1014
rect 174 -1060 188 -1028
rect 220 -1060 234 -1028
rect 174 -1074 234 -1060
<< polycont >>
rect -220 1028 -188 1060
rect -118 1028 -86 1060
rect -16 1028 16 1060
rect 86 1028 118 1060
rect 188 1028 220 1060
rect -220 -1060 -188 -1028
rect -118 -1060 -86 -1028
rect -16 -1060 16 -1028
rect 86 -1060 118 -1028
rect 188 -1060 220 -1028
<< metal1 >>
rect -373 1102 -295 1134
rect 295 1102 373 1134
rect -373 1056 -341 1102
rect -255 1064 255 1065
rect -255 1024 -224 1064
rect -184 1024 -122 1064
rect -82 1024 -20 1064
rect 20 1024 82 1064
rect 122 1024 184 1064
rect 224 1024 255 1064
rect -255 1023 255 1024
rect 341 1056 373 1102
rect -281 964 -271 986
rect -239 964 -229 986
rect -281 -964 -275 964
rect -235 -964 -229 964
rect -281 -986 -271 -964
rect -239 -986 -229 -964
rect -179 964 -169 986
rect -137 964 -127 986
rect -179 -964 -173 964
rect -133 -964 -127 964
rect -179 -986 -169 -964
rect -137 -986 -127 -964
rect -77 964 -67 986
rect -35 964 -25 986
rect -77 -964 -71 964
rect -31 -964 -25 964
rect -77 -986 -67 -964
rect -35 -986 -25 -964
rect 25 964 35 986
rect 67 964 77 986
rect 25 -964 31 964
rect 71 -964 77 964
rect 25 -986 35 -964
rect 67 -986 77 -964
rect 127 964 137 986
rect 169 964 179 986
rect 127 -964 133 964
rect 173 -964 179 964
rect 127 -986 137 -964
rect 169 -986 179 -964
rect 229 964 239 986
rect 271 964 281 986
rect 229 -964 235 964
rect 275 -964 281 964
rect 229 -986 239 -964
rect 271 -986 281 -964
rect -373 -1102 -341 -1056
rect -255 -1024 255 -1023
rect -255 -1064 -224 -1024
rect -184 -1064 -122 -1024
rect -82 -1064 -20 -1024
rect 20 -1064 82 -1024
rect 122 -1064 184 -1024
rect 224 -1064 255 -1024
rect -255 -1065 255 -1064
rect 341 -1102 373 -1056
rect -373 -1134 -295 -1102
rect 295 -1134 373 -1102
<< via1 >>
rect -224 1060 -184 1064
rect -224 1028 -220 1060
rect -220 1028 -188 1060
rect -188 1028 -184 1060
rect -224 1024 -184 1028
rect -122 1060 -82 1064
rect -122 1028 -118 1060
rect -118 1028 -86 1060
rect -86 1028 -82 1060
rect -122 1024 -82 1028
rect -20 1060 20 1064
rect -20 1028 -16 1060
rect -16 1028 16 1060
rect 16 1028 20 1060
rect -20 1024 20 1028
rect 82 1060 122 1064
rect 82 1028 86 1060
rect 86 1028 118 1060
rect 118 1028 122 1060
rect 82 1024 122 1028
rect 184 1060 224 1064
rect 184 1028 188 1060
rect 188 1028 220 1060
rect 220 1028 224 1060
rect 184 1024 224 1028
rect -275 -964 -271 964
rect -271 -964 -239 964
rect -239 -964 -235 964
rect -173 -964 -169 964
rect -169 -964 -137 964
rect -137 -964 -133 964
rect -71 -964 -67 964
rect -67 -964 -35 964
rect -35 -964 -31 964
rect 31 -964 35 964
rect 35 -964 67 964
rect 67 -964 71 964
rect 133 -964 137 964
rect 137 -964 169 964
rect 169 -964 173 964
rect 235 -964 239 964
rect 239 -964 271 964
rect 271 -964 275 964
rect -224 -1028 -184 -1024
rect -224 -1060 -220 -1028
rect -220 -1060 -188 -1028
rect -188 -1060 -184 -1028
rect -224 -1064 -184 -1060
rect -122 -1028 -82 -1024
rect -122 -1060 -118 -1028
rect -118 -1060 -86 -1028
rect -86 -1060 -82 -1028
rect -122 -1064 -82 -1060
rect -20 -1028 20 -1024
rect -20 -1060 -16 -1028
rect -16 -1060 16 -1028
rect 16 -1060 20 -1028
rect -20 -1064 20 -1060
rect 82 -1028 122 -1024
rect 82 -1060 86 -1028
rect 86 -1060 118 -1028
rect 118 -1060 122 -1028
rect 82 -1064 122 -1060
rect 184 -1028 224 -1024
rect 184 -1060 188 -1028
rect 188 -1060 220 -1028
rect 220 -1060 224 -1028
rect 184 -1064 224 -1060
<< metal2 >>
rect -224 1064 -184 1073
rect -122 1064 -82 1073
rect -20 1064 20 1073
rect 82 1064 122 1073
rect 184 1064 224 1073
rect -255 1024 -224 1064
rect -184 1024 -122 1064
rect -82 1024 -20 1064
rect 20 1024 82 1064
rect 122 1024 184 1064
rect 224 1024 255 1064
rect -224 1015 -184 1024
rect -122 1015 -82 1024
rect -20 1015 20 1024
rect 82 1015 122 1024
rect 184 1015 224 1024
rect -275 964 -235 973
rect -275 -973 -235 -964
rect -173 964 -133 973
rect -173 -973 -133 -964
rect -71 964 -31 973
rect -71 -973 -31 -964
rect 31 964 71 973
rect 31 -973 71 -964
rect 133 964 173 973
rect 133 -973 173 -964
rect 235 964 275 973
rect 235 -973 275 -964
rect -224 -1024 -184 -1015
rect -122 -1024 -82 -1015
rect -20 -1024 20 -1015
rect 82 -1024 122 -1015
rect 184 -1024 224 -1015
rect -255 -1064 -224 -1024
rect -184 -1064 -122 -1024
rect -82 -1064 -20 -1024
rect 20 -1064 82 -1024
rect 122 -1064 184 -1024
rect 224 -1064 255 -1024
rect -224 -1073 -184 -1064
rect -122 -1073 -82 -1064
rect -20 -1073 20 -1064
rect 82 -1073 122 -1064
rect 184 -1073 224 -1064
<< labels >>
rlabel psubdiffcont 0 -1118 0 -1118 0 B
port 9 nsew
rlabel ndiffc -255 0 -255 0 0 D0
port 10 nsew
rlabel polycont -204 1044 -204 1044 0 G
port 3 nsew
rlabel ndiffc -153 0 -153 0 0 S1
port 11 nsew
rlabel polycont -102 1044 -102 1044 0 G
port 3 nsew
rlabel ndiffc -51 0 -51 0 0 D2
port 12 nsew
rlabel polycont 0 1044 0 1044 0 G
port 3 nsew
rlabel ndiffc 51 0 51 0 0 S3
port 13 nsew
rlabel polycont 102 1044 102 1044 0 G
port 3 nsew
rlabel ndiffc 153 0 153 0 0 D4
port 14 nsew
rlabel ndiffc 255 0 255 0 0 S4
port 15 nsew
rlabel polycont 204 1044 204 1044 0 G
port 3 nsew
<< properties >>
string FIXED_BBOX -357 -1118 357 1118
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 10.0 l 0.13 m 1 nf 5 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 1 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
