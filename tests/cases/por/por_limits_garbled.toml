# written by tests/cases/por/make_por_cases.tcl from signoff/por.limits.toml, with the line max = 100 of por_iq garbled to max 100
# Specification of the power-on reset and brown-out monitor `por`.
# Stretch rows, which the project aims to meet. Locked: the project's copy must
# equal this file, and no bound here may be eased.
kind = "analog"
kit = "ihp-sg13g2"

# Process corners at 27 C (MOS, resistors, capacitors and bipolars move together);
# vdd is the highest rail that the POR is specified for.
[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27

[[corner]]
name = "ss"
process = "ss"
cap = "wcs"
res = "wcs"
hbt = "wcs"
vdd = 3.0
temp = 27

[[corner]]
name = "ff"
process = "ff"
cap = "bcs"
res = "bcs"
hbt = "bcs"
vdd = 3.0
temp = 27

[[spec]]
name = "por_iq"
figure = "iq.iq_max_na"
max 100
unit = "nA"
cell = "por"
stretch = true
about = "largest DC current from the rail, rail swept 0 to 3.0 V"

[[spec]]
name = "por_trip"
figure = "trip.trip_rise_v"
min = 0.9
max = 1.1
unit = "V"
cell = "por"
stretch = true
about = "rail at which RSTN rises on a slow rising ramp"

[[spec]]
name = "por_trip_mc"
figure = "trip.trip_rise_v"
min = 0.9
max = 1.1
unit = "V"
cell = "por"
samples = 30
stretch = true
about = "rising trip over 30 mismatch samples at tt"

[[spec]]
name = "por_hyst"
figure = "trip.hyst_mv"
min = 50
unit = "mV"
cell = "por"
stretch = true
about = "rising trip minus falling trip"

[[spec]]
name = "por_hyst_mc"
figure = "trip.hyst_mv"
min = 50
unit = "mV"
cell = "por"
samples = 30
stretch = true
about = "hysteresis over 30 mismatch samples at tt"
