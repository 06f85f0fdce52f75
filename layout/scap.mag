magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -4425 -4425 9295 9295
<< metal5 >>
rect -2425 -2425 7295 7295
<< metal6 >>
rect -200 4670 5070 5070
rect -200 200 200 4670
rect -200 -200 5070 200
use cap_cmim_KZ747K  c1
timestamp 0
transform 1 0 0 0 1 0
box -2425 -2425 2425 2425
use cap_cmim_KZ747K  c2
timestamp 0
transform 1 0 4870 0 1 0
box -2425 -2425 2425 2425
use cap_cmim_KZ747K  c3
timestamp 0
transform 1 0 0 0 1 4870
box -2425 -2425 2425 2425
use cap_cmim_KZ747K  c4
timestamp 0
transform 1 0 4870 0 1 4870
box -2425 -2425 2425 2425
<< labels >>
flabel metal6 -200 -200 200 200 0 FreeSans 800 0 0 0 PLUS
port 1 nsew
flabel metal5 -2425 -200 -2325 200 0 FreeSans 800 0 0 0 MINUS
port 2 nsew
<< end >>
