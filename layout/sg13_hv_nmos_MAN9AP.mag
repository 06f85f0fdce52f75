magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -1832 -1810 1832 1810
<< hvnmos >>
rect -1600 -1600 1600 1600
<< hvndiff >>
rect -1668 1586 -1600 1600
rect -1668 -1586 -1654 1586
rect -1622 -1586 -1600 1586
rect -1668 -1600 -1600 -1586
rect 1600 1586 1668 1600
rect 1600 -1586 1622 1586
rect 1654 -1586 1668 1586
rect 1600 -1600 1668 -1586
<< hvndiffc >>
rect -1654 -1586 -1622 1586
rect 1622 -1586 1654 1586
<< hvpsubdiff >>
rect -1770 1734 1770 1748
rect -1770 1702 -1678 1734
rect 1678 1702 1770 1734
rect -1770 1688 1770 1702
rect -1770 1656 -1710 1688
rect -1770 -1656 -1756 1656
rect -1724 -1656 -1710 1656
rect 1710 1656 1770 1688
rect -1770 -1688 -1710 -1656
rect 1710 -1656 1724 1656
rect 1756 -1656 1770 1656
rect 1710 -1688 1770 -1656
rect -1770 -1702 1770 -1688
rect -1770 -1734 -1678 -1702
rect 1678 -1734 1770 -1702
rect -1770 -1748 1770 -1734
<< hvpsubdiffcont >>
rect -1678 1702 1678 1734
rect -1756 -1656 -1724 1656
rect 1724 -1656 1756 1656
rect -1678 -1734 1678 -1702
<< poly >>
rect -1600 1660 1600 1674
rect -1600 1628 -1578 1660
rect 1578 1628 1600 1660
rect -1600 1600 1600 1628
rect -1600 -1628 1600 -1600
rect -1600 -1660 -1578 -1628
rect 1578 -1660 1600 -1628
rect -1600 -1674 1600 -1660
<< polycont >>
rect -1578 1628 1578 1660
rect -1578 -1660 1578 -1628
<< metal1 >>
rect -1756 1702 -1678 1734
rect 1678 1702 1756 1734
rect -1756 1656 -1724 1702
rect -1588 1664 1588 1665
rect -1588 1624 -1578 1664
rect 1578 1624 1588 1664
rect -1588 1623 1588 1624
rect 1724 1656 1756 1702
rect -1668 1585 -1654 1586
rect -1622 1585 -1608 1586
rect -1668 -1585 -1658 1585
rect -1618 -1585 -1608 1585
rect -1668 -1586 -1654 -1585
rect -1622 -1586 -1608 -1585
rect 1608 1585 1622 1586
rect 1654 1585 1668 1586
rect 1608 -1585 1618 1585
rect 1658 -1585 1668 1585
rect 1608 -1586 1622 -1585
rect 1654 -1586 1668 -1585
rect -1756 -1702 -1724 -1656
rect -1588 -1624 1588 -1623
rect -1588 -1664 -1578 -1624
rect 1578 -1664 1588 -1624
rect -1588 -1665 1588 -1664
rect 1724 -1702 1756 -1656
rect -1756 -1734 -1678 -1702
rect 1678 -1734 1756 -1702
<< via1 >>
rect -1578 1660 1578 1664
rect -1578 1628 1578 1660
rect -1578 1624 1578 1628
rect -1658 -1585 -1654 1585
rect -1654 -1585 -1622 1585
rect -1622 -1585 -1618 1585
rect 1618 -1585 1622 1585
rect 1622 -1585 1654 1585
rect 1654 -1585 1658 1585
rect -1578 -1628 1578 -1624
rect -1578 -1660 1578 -1628
rect -1578 -1664 1578 -1660
<< metal2 >>
rect -1578 1664 1578 1673
rect -1578 1615 1578 1624
rect -1658 1585 -1618 1594
rect -1658 -1594 -1618 -1585
rect 1618 1585 1658 1594
rect 1618 -1594 1658 -1585
rect -1578 -1624 1578 -1615
rect -1578 -1673 1578 -1664
<< labels >>
rlabel hvpsubdiffcont 0 -1718 0 -1718 0 B
port 1 nsew
rlabel hvndiffc -1638 0 -1638 0 0 D
port 2 nsew
rlabel hvndiffc 1638 0 1638 0 0 S
port 3 nsew
rlabel polycont 0 1644 0 1644 0 G
port 4 nsew
<< properties >>
string FIXED_BBOX -1740 -1718 1740 1718
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 16.0 l 16.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
