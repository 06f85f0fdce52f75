magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -449 -1010 449 1010
<< pmos >>
rect -217 -800 -191 800
rect -115 -800 -89 800
rect -13 -800 13 800
rect 89 -800 115 800
rect 191 -800 217 800
<< pdiff >>
rect -285 786 -217 800
rect -285 -786 -271 786
rect -239 -786 -217 786
rect -285 -800 -217 -786
rect -191 786 -115 800
rect -191 -786 -169 786
rect -137 -786 -115 786
rect -191 -800 -115 -786
rect -89 786 -13 800
rect -89 -786 -67 786
rect -35 -786 -13 786
rect -89 -800 -13 -786
rect 13 786 89 800
rect 13 -786 35 786
rect 67 -786 89 786
rect 13 -800 89 -786
rect 115 786 191 800
rect 115 -786 137 786
rect 169 -786 191 786
rect 115 -800 191 -786
rect 217 786 285 800
rect 217 -786 239 786
rect 271 -786 285 786
rect 217 -800 285 -786
<< pdiffc >>
rect -271 -786 -239 786
rect -169 -786 -137 786
rect -67 -786 -35 786
rect 35 -786 67 786
rect 137 -786 169 786
rect 239 -786 271 786
<< nsubdiff >>
rect -387 934 387 948
rect -387 902 -295 934
rect 295 902 387 934
rect -387 888 387 902
rect -387 856 -327 888
rect -387 -856 -373 856
rect -341 -856 -327 856
rect 327 856 387 888
rect -387 -888 -327 -856
rect 327 -856 341 856
rect 373 -856 387 856
rect 327 -888 387 -856
rect -387 -902 387 -888
rect -387 -934 -295 -902
rect 295 -934 387 -902
rect -387 -948 387 -934
<< nsubdiffcont >>
rect -295 902 295 934
rect -373 -856 -341 856
rect 341 -856 373 856
rect -295 -934 295 -902
<< poly >>
rect -234 860 -174 874
rect -234 828 -220 860
rect -188 828 -174 860
rect -234 814 -174 828
rect -132 860 -72 874
rect -132 828 -118 860
rect -86 828 -72 860
rect -132 814 -72 828
rect -30 860 30 874
rect -30 828 -16 860
rect 16 828 30 860
rect -30 814 30 828
rect 72 860 132 874
rect 72 828 86 860
rect 118 828 132 860
rect 72 814 132 828
rect 174 860 234 874
rect 174 828 188 860
rect 220 828 234 860
rect 174 814 234 828
rect -217 800 -191 814
rect -115 800 -89 814
rect -13 800 13 814
rect 89 800 115 814
rect 191 800 217 814
rect -217 -814 -191 -800
rect -115 -814 -89 -800
rect -13 -814 13 -800
rect 89 -814 115 -800
rect 191 -814 217 -800
rect -234 -828 -174 -814
rect -234 -860 -220 -828
rect -188 -860 -174 -828
rect -234 -874 -174 -860
rect -132 -828 -72 -814
rect -132 -860 -118 -828
rect -86 -860 -72 -828
rect -132 -874 -72 -860
rect -30 -828 30 -814
rect -30 -860 -16 -828
rect 16 -860 30 -828
rect -30 -874 30 -860
rect 72 -828 132 -814
rect 72 -860 86 -828
rect 118 -860 132 -828
rect 72 -874 132 -860
rect 174 -828 234 -814
rect 174 -860 188 -828
rect 220 -860 234 -828
rect 174 -874 234 -860
<< polycont >>
rect -220 828 -188 860
rect -118 828 -86 860
rect -16 828 16 860
rect 86 828 118 860
rect 188 828 220 860
rect -220 -860 -188 -828
rect -118 -860 -86 -828
rect -16 -860 16 -828
rect 86 -860 118 -828
rect 188 -860 220 -828
<< metal1 >>
rect -373 902 -295 934
rect 295 902 373 934
rect -373 856 -341 902
rect -255 864 255 865
rect -255 824 -224 864
rect -184 824 -122 864
rect -82 824 -20 864
rect 20 824 82 864
rect 122 824 184 864
rect 224 824 255 864
rect -255 823 255 824
rect 341 856 373 902
rect -281 764 -271 786
rect -239 764 -229 786
rect -281 -764 -275 764
rect -235 -764 -229 764
rect -281 -786 -271 -764
rect -239 -786 -229 -764
rect -179 764 -169 786
rect -137 764 -127 786
rect -179 -764 -173 764
rect -133 -764 -127 764
rect -179 -786 -169 -764
rect -137 -786 -127 -764
rect -77 764 -67 786
rect -35 764 -25 786
rect -77 -764 -71 764
rect -31 -764 -25 764
rect -77 -786 -67 -764
rect -35 -786 -25 -764
rect 25 764 35 786
rect 67 764 77 786
rect 25 -764 31 764
rect 71 -764 77 764
rect 25 -786 35 -764
rect 67 -786 77 -764
rect 127 764 137 786
rect 169 764 179 786
rect 127 -764 133 764
rect 173 -764 179 764
rect 127 -786 137 -764
rect 169 -786 179 -764
rect 229 764 239 786
rect 271 764 281 786
rect 229 -764 235 764
rect 275 -764 281 764
rect 229 -786 239 -764
rect 271 -786 281 -764
rect -373 -902 -341 -856
rect -255 -824 255 -823
rect -255 -864 -224 -824
rect -184 -864 -122 -824
rect -82 -864 -20 -824
rect 20 -864 82 -824
rect 122 -864 184 -824
rect 224 -864 255 -824
rect -255 -865 255 -864
rect 341 -902 373 -856
rect -373 -934 -295 -902
rect 295 -934 373 -902
<< via1 >>
rect -224 860 -184 864
rect -224 828 -220 860
rect -220 828 -188 860
rect -188 828 -184 860
rect -224 824 -184 828
rect -122 860 -82 864
rect -122 828 -118 860
rect -118 828 -86 860
rect -86 828 -82 860
rect -122 824 -82 828
rect -20 860 20 864
rect -20 828 -16 860
rect -16 828 16 860
rect 16 828 20 860
rect -20 824 20 828
rect 82 860 122 864
rect 82 828 86 860
rect 86 828 118 860
rect 118 828 122 860
rect 82 824 122 828
rect 184 860 224 864
rect 184 828 188 860
rect 188 828 220 860
rect 220 828 224 860
rect 184 824 224 828
rect -275 -764 -271 764
rect -271 -764 -239 764
rect -239 -764 -235 764
rect -173 -764 -169 764
rect -169 -764 -137 764
rect -137 -764 -133 764
rect -71 -764 -67 764
rect -67 -764 -35 764
rect -35 -764 -31 764
rect 31 -764 35 764
rect 35 -764 67 764
rect 67 -764 71 764
rect 133 -764 137 764
rect 137 -764 169 764
rect 169 -764 173 764
rect 235 -764 239 764
rect 239 -764 271 764
rect 271 -764 275 764
rect -224 -828 -184 -824
rect -224 -860 -220 -828
rect -220 -860 -188 -828
rect -188 -860 -184 -828
rect -224 -864 -184 -860
rect -122 -828 -82 -824
rect -122 -860 -118 -828
rect -118 -860 -86 -828
rect -86 -860 -82 -828
rect -122 -864 -82 -860
rect -20 -828 20 -824
rect -20 -860 -16 -828
rect -16 -860 16 -828
rect 16 -860 20 -828
rect -20 -864 20 -860
rect 82 -828 122 -824
rect 82 -860 86 -828
rect 86 -860 118 -828
rect 118 -860 122 -828
rect 82 -864 122 -860
rect 184 -828 224 -824
rect 184 -860 188 -828
rect 188 -860 220 -828
rect 220 -860 224 -828
rect 184 -864 224 -860
<< metal2 >>
rect -224 864 -184 873
rect -122 864 -82 873
rect -20 864 20 873
rect 82 864 122 873
rect 184 864 224 873
rect -255 824 -224 864
rect -184 824 -122 864
rect -82 824 -20 864
rect 20 824 82 864
rect 122 824 184 864
rect 224 824 255 864
rect -224 815 -184 824
rect -122 815 -82 824
rect -20 815 20 824
rect 82 815 122 824
rect 184 815 224 824
rect -275 764 -235 773
rect -275 -773 -235 -764
rect -173 764 -133 773
rect -173 -773 -133 -764
rect -71 764 -31 773
rect -71 -773 -31 -764
rect 31 764 71 773
rect 31 -773 71 -764
rect 133 764 173 773
rect 133 -773 173 -764
rect 235 764 275 773
rect 235 -773 275 -764
rect -224 -824 -184 -815
rect -122 -824 -82 -815
rect -20 -824 20 -815
rect 82 -824 122 -815
rect 184 -824 224 -815
rect -255 -864 -224 -824
rect -184 -864 -122 -824
rect -82 -864 -20 -824
rect 20 -864 82 -824
rect 122 -864 184 -824
rect 224 -864 255 -824
rect -224 -873 -184 -864
rect -122 -873 -82 -864
rect -20 -873 20 -864
rect 82 -873 122 -864
rect 184 -873 224 -864
<< labels >>
rlabel nsubdiffcont 0 -918 0 -918 0 B
port 9 nsew
rlabel pdiffc -255 0 -255 0 0 D0
port 10 nsew
rlabel polycont -204 844 -204 844 0 G
port 3 nsew
rlabel pdiffc -153 0 -153 0 0 S1
port 11 nsew
rlabel polycont -102 844 -102 844 0 G
port 3 nsew
rlabel pdiffc -51 0 -51 0 0 D2
port 12 nsew
rlabel polycont 0 844 0 844 0 G
port 3 nsew
rlabel pdiffc 51 0 51 0 0 S3
port 13 nsew
rlabel polycont 102 844 102 844 0 G
port 3 nsew
rlabel pdiffc 153 0 153 0 0 D4
port 14 nsew
rlabel pdiffc 255 0 255 0 0 S4
port 15 nsew
rlabel polycont 204 844 204 844 0 G
port 3 nsew
<< properties >>
string FIXED_BBOX -357 -918 357 918
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 8.0 l 0.13 m 1 nf 5 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 1 gate_ring 0 ccols 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
