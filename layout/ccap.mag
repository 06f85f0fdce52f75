magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -4115 -4115 4115 4115
<< metal6 >>
rect -1955 -1955 1955 1955
use cap_cmim_WH4VMW  c1
timestamp 0
transform 1 0 0 0 1 0
box -2115 -2115 2115 2115
<< labels >>
flabel metal6 -200 -200 200 200 0 FreeSans 800 0 0 0 PLUS
port 1 nsew
flabel metal5 -2115 -200 -2015 200 0 FreeSans 800 0 0 0 MINUS
port 2 nsew
<< end >>
