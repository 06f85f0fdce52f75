magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -2209 -2209 2209 2209
<< metal6 >>
rect -1129 -1129 1129 1129
use cap_cmim_Z79SRV  c1
timestamp 0
transform 1 0 0 0 1 0
box -1209 -1209 1209 1209
<< labels >>
flabel metal6 -100 -100 100 100 0 FreeSans 400 0 0 0 PLUS
port 1 nsew
flabel metal5 -1209 -100 -1159 100 0 FreeSans 400 0 0 0 MINUS
port 2 nsew
<< end >>
