magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -449 -1330 449 1330
<< pmos >>
rect -217 -1120 -191 1120
rect -115 -1120 -89 1120
rect -13 -1120 13 1120
rect 89 -1120 115 1120
rect 191 -1120 217 1120
<< pdiff >>
rect -285 1106 -217 1120
rect -285 -1106 -271 1106
rect -239 -1106 -217 1106
rect -285 -1120 -217 -1106
rect -191 1106 -115 1120
rect -191 -1106 -169 1106
rect -137 -1106 -115 1106
rect -191 -1120 -115 -1106
rect -89 1106 -13 1120
rect -89 -1106 -67 1106
rect -35 -1106 -13 1106
rect -89 -1120 -13 -1106
rect 13 1106 89 1120
rect 13 -1106 35 1106
rect 67 -1106 89 1106
rect 13 -1120 89 -1106
rect 115 1106 191 1120
rect 115 -1106 137 1106
rect 169 -1106 191 1106
rect 115 -1120 191 -1106
rect 217 1106 285 1120
rect 217 -1106 239 1106
rect 271 -1106 285 1106
rect 217 -1120 285 -1106
<< pdiffc >>
rect -271 -1106 -239 1106
rect -169 -1106 -137 1106
rect -67 -1106 -35 1106
rect 35 -1106 67 1106
rect 137 -1106 169 1106
rect 239 -1106 271 1106
<< nsubdiff >>
rect -387 1254 387 1268
rect -387 1222 -295 1254
rect 295 1222 387 1254
rect -387 1208 387 1222
rect -387 1176 -327 1208
rect -387 -1176 -373 1176
rect -341 -1176 -327 1176
rect 327 1176 387 1208
rect -387 -1208 -327 -1176
rect 327 -1176 341 1176
rect 373 -1176 387 1176
rect 327 -1208 387 -1176
rect -387 -1222 387 -1208
rect -387 -1254 -295 -1222
rect 295 -1254 387 -1222
rect -387 -1268 387 -1254
<< nsubdiffcont >>
rect -295 1222 295 1254
rect -373 -1176 -341 1176
rect 341 -1176 373 1176
rect -295 -1254 295 -1222
<< poly >>
rect -234 1180 -174 1194
rect -234 1148 -220 1180
rect -188 1148 -174 1180
rect -234 1134 -174 1148
rect -132 1180 -72 1194
rect -132 1148 -118 1180
rect -86 1148 -72 1180
rect -132 1134 -72 1148
rect -30 1180 30 1194
rect -30 1148 -16 1180
rect 16 1148 30 1180
rect -30 1134 30 1148
rect 72 1180 132 1194
rect 72 1148 86 1180
rect 118 1148 132 1180
rect 72 1134 132 1148
rect 174 1180 234 1194
rect 174 1148 188 1180
rect 220 1148 234 1180
rect 174 1134 234 1148
rect -217 1120 -191 1134
rect -115 1120 -89 1134
rect -13 1120 13 1134
rect 89 1120 115 1134
rect 191 1120 217 1134
rect -217 -1134 -191 -1120
rect -115 -1134 -89 -1120
rect -13 -1134 13 -1120
rect 89 -1134 115 -1120
rect 191 -1134 217 -1120
rect -234 -1148 -174 -1134
rect -234 -1180 -220 -1148
rect -188 -1180 -174 -1148
rect -234 -1194 -174 -1180
rect -132 -1148 -72 -1134
rect -132 -1180 -118 -1148
rect -86 -1180 -72 -1148
rect -132 -1194 -72 -1180
rect -30 -1148 30 -1134
rect -30 -1180 -16 -1148
rect 16 -1180 30 -1148
rect -30 -1194 30 -1180
rect 72 -1148 132 -1134
rect 72 -1180 86 -1148
rect 118 -1180 132 -1148
rect 72 -1194 132 -1180
rect 174 -1148 234 -1134
rect 174 -1180 188 -1148
rect 220 -1180 234 -1148
rect 174 -1194 234 -1180
<< polycont >>
rect -220 1148 -188 1180
rect -118 1148 -86 1180
rect -16 1148 16 1180
rect 86 1148 118 1180
rect 188 1148 220 1180
rect -220 -1180 -188 -1148
rect -118 -1180 -86 -1148
rect -16 -1180 16 -1148
rect 86 -1180 118 -1148
rect 188 -1180 220 -1148
<< metal1 >>
rect -373 1222 -295 1254
rect 295 1222 373 1254
rect -373 1176 -341 1222
rect -255 1184 255 1185
rect -255 1144 -224 1184
rect -184 1144 -122 1184
rect -82 1144 -20 1184
rect 20 1144 82 1184
rect 122 1144 184 1184
rect 224 1144 255 1184
rect -255 1143 255 1144
rect 341 1176 373 1222
rect -281 1084 -271 1106
rect -239 1084 -229 1106
rect -281 -1084 -275 1084
rect -235 -1084 -229 1084
rect -281 -1106 -271 -1084
rect -239 -1106 -229 -1084
rect -179 1084 -169 1106
rect -137 1084 -127 1106
rect -179 -1084 -173 1084
rect -133 -1084 -127 1084
rect -179 -1106 -169 -1084
rect -137 -1106 -127 -1084
rect -77 1084 -67 1106
rect -35 1084 -25 1106
rect -77 -1084 -71 1084
rect -31 -1084 -25 1084
rect -77 -1106 -67 -1084
rect -35 -1106 -25 -1084
rect 25 1084 35 1106
rect 67 1084 77 1106
rect 25 -1084 31 1084
rect 71 -1084 77 1084
rect 25 -1106 35 -1084
rect 67 -1106 77 -1084
rect 127 1084 137 1106
rect 169 1084 179 1106
rect 127 -1084 133 1084
rect 173 -1084 179 1084
rect 127 -1106 137 -1084
rect 169 -1106 179 -1084
rect 229 1084 239 1106
rect 271 1084 281 1106
rect 229 -1084 235 1084
rect 275 -1084 281 1084
rect 229 -1106 239 -1084
rect 271 -1106 281 -1084
rect -373 -1222 -341 -1176
rect -255 -1144 255 -1143
rect -255 -1184 -224 -1144
rect -184 -1184 -122 -1144
rect -82 -1184 -20 -1144
rect 20 -1184 82 -1144
rect 122 -1184 184 -1144
rect 224 -1184 255 -1144
rect -255 -1185 255 -1184
rect 341 -1222 373 -1176
rect -373 -1254 -295 -1222
rect 295 -1254 373 -1222
<< via1 >>
rect -224 1180 -184 1184
rect -224 1148 -220 1180
rect -220 1148 -188 1180
rect -188 1148 -184 1180
rect -224 1144 -184 1148
rect -122 1180 -82 1184
rect -122 1148 -118 1180
rect -118 1148 -86 1180
rect -86 1148 -82 1180
rect -122 1144 -82 1148
rect -20 1180 20 1184
rect -20 1148 -16 1180
rect -16 1148 16 1180
rect 16 1148 20 1180
rect -20 1144 20 1148
rect 82 1180 122 1184
rect 82 1148 86 1180
rect 86 1148 118 1180
rect 118 1148 122 1180
rect 82 1144 122 1148
rect 184 1180 224 1184
rect 184 1148 188 1180
rect 188 1148 220 1180
rect 220 1148 224 1180
rect 184 1144 224 1148
rect -275 -1084 -271 1084
rect -271 -1084 -239 1084
rect -239 -1084 -235 1084
rect -173 -1084 -169 1084
rect -169 -1084 -137 1084
rect -137 -1084 -133 1084
rect -71 -1084 -67 1084
rect -67 -1084 -35 1084
rect -35 -1084 -31 1084
rect 31 -1084 35 1084
rect 35 -1084 67 1084
rect 67 -1084 71 1084
rect 133 -1084 137 1084
rect 137 -1084 169 1084
rect 169 -1084 173 1084
rect 235 -1084 239 1084
rect 239 -1084 271 1084
rect 271 -1084 275 1084
rect -224 -1148 -184 -1144
rect -224 -1180 -220 -1148
rect -220 -1180 -188 -1148
rect -188 -1180 -184 -1148
rect -224 -1184 -184 -1180
rect -122 -1148 -82 -1144
rect -122 -1180 -118 -1148
rect -118 -1180 -86 -1148
rect -86 -1180 -82 -1148
rect -122 -1184 -82 -1180
rect -20 -1148 20 -1144
rect -20 -1180 -16 -1148
rect -16 -1180 16 -1148
rect 16 -1180 20 -1148
rect -20 -1184 20 -1180
rect 82 -1148 122 -1144
rect 82 -1180 86 -1148
rect 86 -1180 118 -1148
rect 118 -1180 122 -1148
rect 82 -1184 122 -1180
rect 184 -1148 224 -1144
rect 184 -1180 188 -1148
rect 188 -1180 220 -1148
rect 220 -1180 224 -1148
rect 184 -1184 224 -1180
<< metal2 >>
rect -224 1184 -184 1193
rect -122 1184 -82 1193
rect -20 1184 20 1193
rect 82 1184 122 1193
rect 184 1184 224 1193
rect -255 1144 -224 1184
rect -184 1144 -122 1184
rect -82 1144 -20 1184
rect 20 1144 82 1184
rect 122 1144 184 1184
rect 224 1144 255 1184
rect -224 1135 -184 1144
rect -122 1135 -82 1144
rect -20 1135 20 1144
rect 82 1135 122 1144
rect 184 1135 224 1144
rect -275 1084 -235 1093
rect -275 -1093 -235 -1084
rect -173 1084 -133 1093
rect -173 -1093 -133 -1084
rect -71 1084 -31 1093
rect -71 -1093 -31 -1084
rect 31 1084 71 1093
rect 31 -1093 71 -1084
rect 133 1084 173 1093
rect 133 -1093 173 -1084
rect 235 1084 275 1093
rect 235 -1093 275 -1084
rect -224 -1144 -184 -1135
rect -122 -1144 -82 -1135
rect -20 -1144 20 -1135
rect 82 -1144 122 -1135
rect 184 -1144 224 -1135
rect -255 -1184 -224 -1144
rect -184 -1184 -122 -1144
rect -82 -1184 -20 -1144
rect 20 -1184 82 -1144
rect 122 -1184 184 -1144
rect 224 -1184 255 -1144
rect -224 -1193 -184 -1184
rect -122 -1193 -82 -1184
rect -20 -1193 20 -1184
rect 82 -1193 122 -1184
rect 184 -1193 224 -1184
<< labels >>
rlabel nsubdiffcont 0 -1238 0 -1238 0 B
port 9 nsew
rlabel pdiffc -255 0 -255 0 0 D0
port 10 nsew
rlabel polycont -204 1164 -204 1164 0 G
port 3 nsew
rlabel pdiffc -153 0 -153 0 0 S1
port 11 nsew
rlabel polycont -102 1164 -102 1164 0 G
port 3 nsew
rlabel pdiffc -51 0 -51 0 0 D2
port 12 nsew
rlabel polycont 0 1164 0 1164 0 G
port 3 nsew
rlabel pdiffc 51 0 51 0 0 S3
port 13 nsew
rlabel polycont 102 1164 102 1164 0 G
port 3 nsew
rlabel pdiffc 153 0 153 0 0 D4
port 14 nsew
rlabel pdiffc 255 0 255 0 0 S4
port 15 nsew
rlabel polycont 204 1164 204 1164 0 G
port 3 nsew
<< properties >>
string FIXED_BBOX -357 -1238 357 1238
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 11.200000000000001 l 0.13 m 1 nf 5 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 1 gate_ring 0 ccols 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
