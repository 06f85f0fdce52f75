magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1043 1050 5593
<< poly >>
rect 0 4586 50 4593
rect 0 4570 7 4586
rect 43 4570 50 4586
rect 0 4550 50 4570
rect 0 -20 50 0
rect 0 -36 7 -20
rect 43 -36 50 -20
rect 0 -43 50 -36
<< polycont >>
rect 7 4570 43 4586
rect 7 -36 43 -20
<< xpolyres >>
rect 0 0 50 4550
<< metal1 >>
rect 2 4586 48 4591
rect 2 4570 7 4586
rect 43 4570 48 4586
rect 2 4565 48 4570
rect 2 -20 48 -15
rect 2 -36 7 -20
rect 43 -36 48 -20
rect 2 -41 48 -36
<< labels >>
flabel comment s 25 2275 25 2275 0 FreeSans 100 90 0 0 rhigh r=134841.739
<< properties >>
string GDS_END 27920
string GDS_FILE por_devices.gds
string GDS_START 26352
string MASKHINTS_CONTBAR 7 4570 43 4586 7 -36 43 -20
<< end >>
