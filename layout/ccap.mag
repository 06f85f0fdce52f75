magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -4429 -4429 4429 4429
<< metal6 >>
rect -2269 -2269 2269 2269
use cap_cmim_KZWNEK  c1
timestamp 0
transform 1 0 0 0 1 0
box -2429 -2429 2429 2429
<< labels >>
flabel metal6 -200 -200 200 200 0 FreeSans 800 0 0 0 PLUS
port 1 nsew
flabel metal5 -2429 -200 -2329 200 0 FreeSans 800 0 0 0 MINUS
port 2 nsew
<< end >>
