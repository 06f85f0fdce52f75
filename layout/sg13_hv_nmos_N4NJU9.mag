magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -1832 -260 1832 260
<< hvnmos >>
rect -1600 -50 1600 50
<< hvndiff >>
rect -1668 36 -1600 50
rect -1668 -36 -1654 36
rect -1622 -36 -1600 36
rect -1668 -50 -1600 -36
rect 1600 36 1668 50
rect 1600 -36 1622 36
rect 1654 -36 1668 36
rect 1600 -50 1668 -36
<< hvndiffc >>
rect -1654 -36 -1622 36
rect 1622 -36 1654 36
<< hvpsubdiff >>
rect -1770 184 1770 198
rect -1770 152 -1678 184
rect 1678 152 1770 184
rect -1770 138 1770 152
rect -1770 106 -1710 138
rect -1770 -106 -1756 106
rect -1724 -106 -1710 106
rect 1710 106 1770 138
rect -1770 -138 -1710 -106
rect 1710 -106 1724 106
rect 1756 -106 1770 106
rect 1710 -138 1770 -106
rect -1770 -152 1770 -138
rect -1770 -184 -1678 -152
rect 1678 -184 1770 -152
rect -1770 -198 1770 -184
<< hvpsubdiffcont >>
rect -1678 152 1678 184
rect -1756 -106 -1724 106
rect 1724 -106 1756 106
rect -1678 -184 1678 -152
<< poly >>
rect -1600 110 1600 124
rect -1600 78 -1578 110
rect 1578 78 1600 110
rect -1600 50 1600 78
rect -1600 -78 1600 -50
rect -1600 -110 -1578 -78
rect 1578 -110 1600 -78
rect -1600 -124 1600 -110
<< polycont >>
rect -1578 78 1578 110
rect -1578 -110 1578 -78
<< metal1 >>
rect -1756 152 -1678 184
rect 1678 152 1756 184
rect -1756 106 -1724 152
rect -1588 114 1588 115
rect -1588 74 -1578 114
rect 1578 74 1588 114
rect -1588 73 1588 74
rect 1724 106 1756 152
rect -1668 35 -1654 36
rect -1622 35 -1608 36
rect -1668 -35 -1658 35
rect -1618 -35 -1608 35
rect -1668 -36 -1654 -35
rect -1622 -36 -1608 -35
rect 1608 35 1622 36
rect 1654 35 1668 36
rect 1608 -35 1618 35
rect 1658 -35 1668 35
rect 1608 -36 1622 -35
rect 1654 -36 1668 -35
rect -1756 -152 -1724 -106
rect -1588 -74 1588 -73
rect -1588 -114 -1578 -74
rect 1578 -114 1588 -74
rect -1588 -115 1588 -114
rect 1724 -152 1756 -106
rect -1756 -184 -1678 -152
rect 1678 -184 1756 -152
<< via1 >>
rect -1578 110 1578 114
rect -1578 78 1578 110
rect -1578 74 1578 78
rect -1658 -35 -1654 35
rect -1654 -35 -1622 35
rect -1622 -35 -1618 35
rect 1618 -35 1622 35
rect 1622 -35 1654 35
rect 1654 -35 1658 35
rect -1578 -78 1578 -74
rect -1578 -110 1578 -78
rect -1578 -114 1578 -110
<< metal2 >>
rect -1578 114 1578 123
rect -1578 65 1578 74
rect -1658 35 -1618 44
rect -1658 -44 -1618 -35
rect 1618 35 1658 44
rect 1618 -44 1658 -35
rect -1578 -74 1578 -65
rect -1578 -123 1578 -114
<< labels >>
rlabel hvpsubdiffcont 0 -168 0 -168 0 B
port 1 nsew
rlabel hvndiffc -1638 0 -1638 0 0 D
port 2 nsew
rlabel hvndiffc 1638 0 1638 0 0 S
port 3 nsew
rlabel polycont 0 94 0 94 0 G
port 4 nsew
<< properties >>
string FIXED_BBOX -1740 -168 1740 168
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 0.5 l 16.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
