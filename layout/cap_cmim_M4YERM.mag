magic
tech ihp-sg13g2
timestamp 0
<< metal5 >>
rect -310 -310 310 310
<< mimcap >>
rect -250 230 250 250
rect -250 -230 -230 230
rect 230 -230 250 230
rect -250 -250 250 -230
<< mimcapcontact >>
rect -230 -230 230 230
<< labels >>
rlabel mimcapcontact 0 0 0 0 0 C1
port 1 nsew
rlabel metal5 260 0 260 0 0 C2
port 2 nsew
<< properties >>
string FIXED_BBOX -310 -310 310 310
string gencell cap_cmim
string library sg13g2
string parameters w 5.0 l 5.0 val 6.0 carea 1.50 cperi 0.19 class capacitor compatible {cap_cmim cap_rfcmim} nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 tabwidth 1.0 upcontact 0 bconnect 1 tconnect 1 ccov 100 doports 1
<< end >>
