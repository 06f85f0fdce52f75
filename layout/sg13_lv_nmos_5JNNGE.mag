magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -449 -910 449 910
<< nmos >>
rect -217 -700 -191 700
rect -115 -700 -89 700
rect -13 -700 13 700
rect 89 -700 115 700
rect 191 -700 217 700
<< ndiff >>
rect -285 686 -217 700
rect -285 -686 -271 686
rect -239 -686 -217 686
rect -285 -700 -217 -686
rect -191 686 -115 700
rect -191 -686 -169 686
rect -137 -686 -115 686
rect -191 -700 -115 -686
rect -89 686 -13 700
rect -89 -686 -67 686
rect -35 -686 -13 686
rect -89 -700 -13 -686
rect 13 686 89 700
rect 13 -686 35 686
rect 67 -686 89 686
rect 13 -700 89 -686
rect 115 686 191 700
rect 115 -686 137 686
rect 169 -686 191 686
rect 115 -700 191 -686
rect 217 686 285 700
rect 217 -686 239 686
rect 271 -686 285 686
rect 217 -700 285 -686
<< ndiffc >>
rect -271 -686 -239 686
rect -169 -686 -137 686
rect -67 -686 -35 686
rect 35 -686 67 686
rect 137 -686 169 686
rect 239 -686 271 686
<< psubdiff >>
rect -387 834 387 848
rect -387 802 -295 834
rect 295 802 387 834
rect -387 788 387 802
rect -387 756 -327 788
rect -387 -756 -373 756
rect -341 -756 -327 756
rect 327 756 387 788
rect -387 -788 -327 -756
rect 327 -756 341 756
rect 373 -756 387 756
rect 327 -788 387 -756
rect -387 -802 387 -788
rect -387 -834 -295 -802
rect 295 -834 387 -802
rect -387 -848 387 -834
<< psubdiffcont >>
rect -295 802 295 834
rect -373 -756 -341 756
rect 341 -756 373 756
rect -295 -834 295 -802
<< poly >>
rect -234 760 -174 774
rect -234 728 -220 760
rect -188 728 -174 760
rect -234 714 -174 728
rect -132 760 -72 774
rect -132 728 -118 760
rect -86 728 -72 760
rect -132 714 -72 728
rect -30 760 30 774
rect -30 728 -16 760
rect 16 728 30 760
rect -30 714 30 728
rect 72 760 132 774
rect 72 728 86 760
rect 118 728 132 760
rect 72 714 132 728
rect 174 760 234 774
rect 174 728 188 760
rect 220 728 234 760
rect 174 714 234 728
rect -217 700 -191 714
rect -115 700 -89 714
rect -13 700 13 714
rect 89 700 115 714
rect 191 700 217 714
rect -217 -714 -191 -700
rect -115 -714 -89 -700
rect -13 -714 13 -700
rect 89 -714 115 -700
rect 191 -714 217 -700
rect -234 -728 -174 -714
rect -234 -760 -220 -728
rect -188 -760 -174 -728
rect -234 -774 -174 -760
rect -132 -728 -72 -714
rect -132 -760 -118 -728
rect -86 -760 -72 -728
rect -132 -774 -72 -760
rect -30 -728 30 -714
rect -30 -760 -16 -728
rect 16 -760 30 -728
rect -30 -774 30 -760
rect 72 -728 132 -714
rect 72 -760 86 -728
rect 118 -760 132 -728
rect 72 -774 132 -760
rect 174 -728 234 -714
rect 174 -760 188 -728
rect 220 -760 234 -728
rect 174 -774 234 -760
<< polycont >>
rect -220 728 -188 760
rect -118 728 -86 760
rect -16 728 16 760
rect 86 728 118 760
rect 188 728 220 760
rect -220 -760 -188 -728
rect -118 -760 -86 -728
rect -16 -760 16 -728
rect 86 -760 118 -728
rect 188 -760 220 -728
<< metal1 >>
rect -373 802 -295 834
rect 295 802 373 834
rect -373 756 -341 802
rect -255 764 255 765
rect -255 724 -224 764
rect -184 724 -122 764
rect -82 724 -20 764
rect 20 724 82 764
rect 122 724 184 764
rect 224 724 255 764
rect -255 723 255 724
rect 341 756 373 802
rect -281 664 -271 686
rect -239 664 -229 686
rect -281 -664 -275 664
rect -235 -664 -229 664
rect -281 -686 -271 -664
rect -239 -686 -229 -664
rect -179 664 -169 686
rect -137 664 -127 686
rect -179 -664 -173 664
rect -133 -664 -127 664
rect -179 -686 -169 -664
rect -137 -686 -127 -664
rect -77 664 -67 686
rect -35 664 -25 686
rect -77 -664 -71 664
rect -31 -664 -25 664
rect -77 -686 -67 -664
rect -35 -686 -25 -664
rect 25 664 35 686
rect 67 664 77 686
rect 25 -664 31 664
rect 71 -664 77 664
rect 25 -686 35 -664
rect 67 -686 77 -664
rect 127 664 137 686
rect 169 664 179 686
rect 127 -664 133 664
rect 173 -664 179 664
rect 127 -686 137 -664
rect 169 -686 179 -664
rect 229 664 239 686
rect 271 664 281 686
rect 229 -664 235 664
rect 275 -664 281 664
rect 229 -686 239 -664
rect 271 -686 281 -664
rect -373 -802 -341 -756
rect -255 -724 255 -723
rect -255 -764 -224 -724
rect -184 -764 -122 -724
rect -82 -764 -20 -724
rect 20 -764 82 -724
rect 122 -764 184 -724
rect 224 -764 255 -724
rect -255 -765 255 -764
rect 341 -802 373 -756
rect -373 -834 -295 -802
rect 295 -834 373 -802
<< via1 >>
rect -224 760 -184 764
rect -224 728 -220 760
rect -220 728 -188 760
rect -188 728 -184 760
rect -224 724 -184 728
rect -122 760 -82 764
rect -122 728 -118 760
rect -118 728 -86 760
rect -86 728 -82 760
rect -122 724 -82 728
rect -20 760 20 764
rect -20 728 -16 760
rect -16 728 16 760
rect 16 728 20 760
rect -20 724 20 728
rect 82 760 122 764
rect 82 728 86 760
rect 86 728 118 760
rect 118 728 122 760
rect 82 724 122 728
rect 184 760 224 764
rect 184 728 188 760
rect 188 728 220 760
rect 220 728 224 760
rect 184 724 224 728
rect -275 -664 -271 664
rect -271 -664 -239 664
rect -239 -664 -235 664
rect -173 -664 -169 664
rect -169 -664 -137 664
rect -137 -664 -133 664
rect -71 -664 -67 664
rect -67 -664 -35 664
rect -35 -664 -31 664
rect 31 -664 35 664
rect 35 -664 67 664
rect 67 -664 71 664
rect 133 -664 137 664
rect 137 -664 169 664
rect 169 -664 173 664
rect 235 -664 239 664
rect 239 -664 271 664
rect 271 -664 275 664
rect -224 -728 -184 -724
rect -224 -760 -220 -728
rect -220 -760 -188 -728
rect -188 -760 -184 -728
rect -224 -764 -184 -760
rect -122 -728 -82 -724
rect -122 -760 -118 -728
rect -118 -760 -86 -728
rect -86 -760 -82 -728
rect -122 -764 -82 -760
rect -20 -728 20 -724
rect -20 -760 -16 -728
rect -16 -760 16 -728
rect 16 -760 20 -728
rect -20 -764 20 -760
rect 82 -728 122 -724
rect 82 -760 86 -728
rect 86 -760 118 -728
rect 118 -760 122 -728
rect 82 -764 122 -760
rect 184 -728 224 -724
rect 184 -760 188 -728
rect 188 -760 220 -728
rect 220 -760 224 -728
rect 184 -764 224 -760
<< metal2 >>
rect -224 764 -184 773
rect -122 764 -82 773
rect -20 764 20 773
rect 82 764 122 773
rect 184 764 224 773
rect -255 724 -224 764
rect -184 724 -122 764
rect -82 724 -20 764
rect 20 724 82 764
rect 122 724 184 764
rect 224 724 255 764
rect -224 715 -184 724
rect -122 715 -82 724
rect -20 715 20 724
rect 82 715 122 724
rect 184 715 224 724
rect -275 664 -235 673
rect -275 -673 -235 -664
rect -173 664 -133 673
rect -173 -673 -133 -664
rect -71 664 -31 673
rect -71 -673 -31 -664
rect 31 664 71 673
rect 31 -673 71 -664
rect 133 664 173 673
rect 133 -673 173 -664
rect 235 664 275 673
rect 235 -673 275 -664
rect -224 -724 -184 -715
rect -122 -724 -82 -715
rect -20 -724 20 -715
rect 82 -724 122 -715
rect 184 -724 224 -715
rect -255 -764 -224 -724
rect -184 -764 -122 -724
rect -82 -764 -20 -724
rect 20 -764 82 -724
rect 122 -764 184 -724
rect 224 -764 255 -724
rect -224 -773 -184 -764
rect -122 -773 -82 -764
rect -20 -773 20 -764
rect 82 -773 122 -764
rect 184 -773 224 -764
<< labels >>
rlabel psubdiffcont 0 -818 0 -818 0 B
port 9 nsew
rlabel ndiffc -255 0 -255 0 0 D0
port 10 nsew
rlabel polycont -204 744 -204 744 0 G
port 3 nsew
rlabel ndiffc -153 0 -153 0 0 S1
port 11 nsew
rlabel polycont -102 744 -102 744 0 G
port 3 nsew
rlabel ndiffc -51 0 -51 0 0 D2
port 12 nsew
rlabel polycont 0 744 0 744 0 G
port 3 nsew
rlabel ndiffc 51 0 51 0 0 S3
port 13 nsew
rlabel polycont 102 744 102 744 0 G
port 3 nsew
rlabel ndiffc 153 0 153 0 0 D4
port 14 nsew
rlabel ndiffc 255 0 255 0 0 S4
port 15 nsew
rlabel polycont 204 744 204 744 0 G
port 3 nsew
<< properties >>
string FIXED_BBOX -357 -818 357 818
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 7.0 l 0.13 m 1 nf 5 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 1 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
