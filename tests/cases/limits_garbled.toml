# limits with one line that is not TOML
kind = "analog"
[[spec]]
name = "vdc"
min 0.8
figure = "pce953.vdc_m5dbm_v"
