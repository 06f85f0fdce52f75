magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -394 -2272 394 2272
<< hvpmos >>
rect -100 -2000 100 2000
<< hvpdiff >>
rect -168 1986 -100 2000
rect -168 -1986 -154 1986
rect -122 -1986 -100 1986
rect -168 -2000 -100 -1986
rect 100 1986 168 2000
rect 100 -1986 122 1986
rect 154 -1986 168 1986
rect 100 -2000 168 -1986
<< hvpdiffc >>
rect -154 -1986 -122 1986
rect 122 -1986 154 1986
<< hvnsubdiff >>
rect -270 2134 270 2148
rect -270 2102 -178 2134
rect 178 2102 270 2134
rect -270 2088 270 2102
rect -270 2056 -210 2088
rect -270 -2056 -256 2056
rect -224 -2056 -210 2056
rect 210 2056 270 2088
rect -270 -2088 -210 -2056
rect 210 -2056 224 2056
rect 256 -2056 270 2056
rect 210 -2088 270 -2056
rect -270 -2102 270 -2088
rect -270 -2134 -178 -2102
rect 178 -2134 270 -2102
rect -270 -2148 270 -2134
<< hvnsubdiffcont >>
rect -178 2102 178 2134
rect -256 -2056 -224 2056
rect 224 -2056 256 2056
rect -178 -2134 178 -2102
<< poly >>
rect -100 2060 100 2074
rect -100 2028 -78 2060
rect 78 2028 100 2060
rect -100 2000 100 2028
rect -100 -2028 100 -2000
rect -100 -2060 -78 -2028
rect 78 -2060 100 -2028
rect -100 -2074 100 -2060
<< polycont >>
rect -78 2028 78 2060
rect -78 -2060 78 -2028
<< metal1 >>
rect -256 2102 -178 2134
rect 178 2102 256 2134
rect -256 2056 -224 2102
rect -88 2064 88 2065
rect -88 2024 -78 2064
rect 78 2024 88 2064
rect -88 2023 88 2024
rect 224 2056 256 2102
rect -168 1985 -154 1986
rect -122 1985 -108 1986
rect -168 -1985 -158 1985
rect -118 -1985 -108 1985
rect -168 -1986 -154 -1985
rect -122 -1986 -108 -1985
rect 108 1985 122 1986
rect 154 1985 168 1986
rect 108 -1985 118 1985
rect 158 -1985 168 1985
rect 108 -1986 122 -1985
rect 154 -1986 168 -1985
rect -256 -2102 -224 -2056
rect -88 -2024 88 -2023
rect -88 -2064 -78 -2024
rect 78 -2064 88 -2024
rect -88 -2065 88 -2064
rect 224 -2102 256 -2056
rect -256 -2134 -178 -2102
rect 178 -2134 256 -2102
<< via1 >>
rect -78 2060 78 2064
rect -78 2028 78 2060
rect -78 2024 78 2028
rect -158 -1985 -154 1985
rect -154 -1985 -122 1985
rect -122 -1985 -118 1985
rect 118 -1985 122 1985
rect 122 -1985 154 1985
rect 154 -1985 158 1985
rect -78 -2028 78 -2024
rect -78 -2060 78 -2028
rect -78 -2064 78 -2060
<< metal2 >>
rect -78 2064 78 2073
rect -78 2015 78 2024
rect -158 1985 -118 1994
rect -158 -1994 -118 -1985
rect 118 1985 158 1994
rect 118 -1994 158 -1985
rect -78 -2024 78 -2015
rect -78 -2073 78 -2064
<< labels >>
rlabel hvnsubdiffcont 0 -2118 0 -2118 0 B
port 1 nsew
rlabel hvpdiffc -138 0 -138 0 0 D
port 2 nsew
rlabel hvpdiffc 138 0 138 0 0 S
port 3 nsew
rlabel polycont 0 2044 0 2044 0 G
port 4 nsew
<< properties >>
string FIXED_BBOX -240 -2118 240 2118
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 20.0 l 1.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
