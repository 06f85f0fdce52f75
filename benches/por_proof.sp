* por_proof: bias current, supply current and DC trips of the POR against abers size's hand figures

* Device under test
XDUT vdd 0 rstn por
vdd vdd 0 {vdd}
.csparam vdd_top = {vdd}

* Bias current and supply current at the top rail
.control
set num_threads=1
op
let i0_na = @n.xdut.xmn1.nsg13_hv_nmos[ids] * 1e9
let iq_top_na = -i(vdd) * 1e9
print i0_na iq_top_na

* DC trips, each sweep continuing from point to point
* Under 0.3 V the DC state rests on femtoampere leakage and RSTN can follow
* the rail, which no ramp of a second or less shows (doc/por.md), so the
* rising crossing is sought above 0.5 V.
dc vdd 0 $&vdd_top 0.002
let half = v(vdd) / 2
meas dc rise_v find v(vdd) when v(rstn)=half rise=1 from=0.5
dc vdd $&vdd_top 0 -0.002
let half = v(vdd) / 2
meas dc fall_v find v(vdd) when v(rstn)=half fall=1

* Print the trips where both sweeps crossed
setplot const
if length(dc1.rise_v) > 0 and length(dc2.fall_v) > 0
  let trip_dc_rise_v = dc1.rise_v
  let trip_dc_fall_v = dc2.fall_v
  let hyst_dc_mv = 1000 * (trip_dc_rise_v - trip_dc_fall_v)
  print trip_dc_rise_v trip_dc_fall_v hyst_dc_mv
end
.endc

.end
