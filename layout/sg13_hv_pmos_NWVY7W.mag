magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -694 -1072 694 1072
<< hvpmos >>
rect -400 -800 400 800
<< hvpdiff >>
rect -468 786 -400 800
rect -468 -786 -454 786
rect -422 -786 -400 786
rect -468 -800 -400 -786
rect 400 786 468 800
rect 400 -786 422 786
rect 454 -786 468 786
rect 400 -800 468 -786
<< hvpdiffc >>
rect -454 -786 -422 786
rect 422 -786 454 786
<< hvnsubdiff >>
rect -570 934 570 948
rect -570 902 -478 934
rect 478 902 570 934
rect -570 888 570 902
rect -570 856 -510 888
rect -570 -856 -556 856
rect -524 -856 -510 856
rect 510 856 570 888
rect -570 -888 -510 -856
rect 510 -856 524 856
rect 556 -856 570 856
rect 510 -888 570 -856
rect -570 -902 570 -888
rect -570 -934 -478 -902
rect 478 -934 570 -902
rect -570 -948 570 -934
<< hvnsubdiffcont >>
rect -478 902 478 934
rect -556 -856 -524 856
rect 524 -856 556 856
rect -478 -934 478 -902
<< poly >>
rect -400 860 400 874
rect -400 828 -378 860
rect 378 828 400 860
rect -400 800 400 828
rect -400 -828 400 -800
rect -400 -860 -378 -828
rect 378 -860 400 -828
rect -400 -874 400 -860
<< polycont >>
rect -378 828 378 860
rect -378 -860 378 -828
<< metal1 >>
rect -556 902 -478 934
rect 478 902 556 934
rect -556 856 -524 902
rect -388 864 388 865
rect -388 824 -378 864
rect 378 824 388 864
rect -388 823 388 824
rect 524 856 556 902
rect -468 785 -454 786
rect -422 785 -408 786
rect -468 -785 -458 785
rect -418 -785 -408 785
rect -468 -786 -454 -785
rect -422 -786 -408 -785
rect 408 785 422 786
rect 454 785 468 786
rect 408 -785 418 785
rect 458 -785 468 785
rect 408 -786 422 -785
rect 454 -786 468 -785
rect -556 -902 -524 -856
rect -388 -824 388 -823
rect -388 -864 -378 -824
rect 378 -864 388 -824
rect -388 -865 388 -864
rect 524 -902 556 -856
rect -556 -934 -478 -902
rect 478 -934 556 -902
<< via1 >>
rect -378 860 378 864
rect -378 828 378 860
rect -378 824 378 828
rect -458 -785 -454 785
rect -454 -785 -422 785
rect -422 -785 -418 785
rect 418 -785 422 785
rect 422 -785 454 785
rect 454 -785 458 785
rect -378 -828 378 -824
rect -378 -860 378 -828
rect -378 -864 378 -860
<< metal2 >>
rect -378 864 378 873
rect -378 815 378 824
rect -458 785 -418 794
rect -458 -794 -418 -785
rect 418 785 458 794
rect 418 -794 458 -785
rect -378 -824 378 -815
rect -378 -873 378 -864
<< labels >>
rlabel hvnsubdiffcont 0 -918 0 -918 0 B
port 1 nsew
rlabel hvpdiffc -438 0 -438 0 0 D
port 2 nsew
rlabel hvpdiffc 438 0 438 0 0 S
port 3 nsew
rlabel polycont 0 844 0 844 0 G
port 4 nsew
<< properties >>
string FIXED_BBOX -540 -918 540 918
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 8.0 l 4.0 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
