[[spec]]
name = "vdc"
figure = "pce953.vdc_m5dbm_v"
unit = "V"
