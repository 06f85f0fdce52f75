* devop: operating point of the rectifier's transistors, on and off, and two MIM squares
*
* Abers writes a title line, the corner's model lines (.lib cornerMOSlv.lib,
* .lib cornerCAP.lib, .temp) and these parameters ahead of this text:
*   p_wn p_wp  total width of the NMOS and PMOS (m)
*   p_l        channel length (m)
*   p_ng       finger count
*   p_von      bias of the on and off devices (V)
* The sizes start from the thesis, section 4.2.1, Table 4.1. Parameter names
* avoid w, l and ng: the kit's subcircuits read those as their own.
* Figures: `name = number`, capacitances in fF, lengths in nm.

* Bias. The on-term of eq. 2.22 (thesis, section 2.6), 2/3 Cox W L, is the
* saturation case: each on device is diode-connected, Vgs = Vds = p_von, so
* Vds > Vgs - Vth. Each off device has Vgs = 0 and the same |Vds| = p_von, as a
* device that blocks. Bodies sit on the sources (Vsb = 0).
vsup hi 0 {p_von}

* NMOS on: d = g = hi, s = b = 0
xmn_on hi hi 0 0 sg13_lv_nmos w={p_wn} l={p_l} ng={p_ng}
* NMOS off: d = hi, g = s = b = 0
xmn_off hi 0 0 0 sg13_lv_nmos w={p_wn} l={p_l} ng={p_ng}
* PMOS on: s = b = hi, g = d = 0 (Vsg = Vsd = p_von)
xmp_on 0 0 hi hi sg13_lv_pmos w={p_wp} l={p_l} ng={p_ng}
* PMOS off: s = b = g = hi, d = 0 (Vsg = 0, Vsd = p_von)
xmp_off 0 hi hi hi sg13_lv_pmos w={p_wp} l={p_l} ng={p_ng}

* Linear region, Vds = 0 and |Vgs| = p_von: the intrinsic gate capacitance
* cgg is then the whole channel, Cox W L_cv, with the model's own length for
* charge, a check of the 2/3 of eq. 2.22 apart from the drawn L.
* NMOS linear: g = hi, d = s = b = 0
xmn_lin 0 hi 0 0 sg13_lv_nmos w={p_wn} l={p_l} ng={p_ng}
* PMOS linear: g = 0, d = s = b = hi
xmp_lin hi 0 hi hi sg13_lv_pmos w={p_wp} l={p_l} ng={p_ng}

* MIM squares of 10 um and 20 um: their two capacitances give the kit's
* area term and edge term of cap_cmim at this corner.
vmim mim 0 0
xcm10 mim 0 cap_cmim w=10u l=10u
xcm20 mim 0 cap_cmim w=20u l=20u

* Count limit of the operating point (ngspice's default, written out).
.options itl1=100

.control
set num_threads=1
op
* nmos on: PSP operating-point capacitances (intrinsic, overlap, junction)
let nmos_on_cgs_ff = 1e15*@n.xmn_on.nsg13_lv_nmos[cgs]
let nmos_on_cgsol_ff = 1e15*@n.xmn_on.nsg13_lv_nmos[cgsol]
let nmos_on_cgd_ff = 1e15*@n.xmn_on.nsg13_lv_nmos[cgd]
let nmos_on_cgdol_ff = 1e15*@n.xmn_on.nsg13_lv_nmos[cgdol]
let nmos_on_cgb_ff = 1e15*@n.xmn_on.nsg13_lv_nmos[cgb]
let nmos_on_cjd_ff = 1e15*@n.xmn_on.nsg13_lv_nmos[cjd]
let nmos_on_cjs_ff = 1e15*@n.xmn_on.nsg13_lv_nmos[cjs]
print nmos_on_cgs_ff nmos_on_cgsol_ff nmos_on_cgd_ff nmos_on_cgdol_ff nmos_on_cgb_ff nmos_on_cjd_ff nmos_on_cjs_ff
* nmos off: PSP operating-point capacitances (intrinsic, overlap, junction)
let nmos_off_cgs_ff = 1e15*@n.xmn_off.nsg13_lv_nmos[cgs]
let nmos_off_cgsol_ff = 1e15*@n.xmn_off.nsg13_lv_nmos[cgsol]
let nmos_off_cgd_ff = 1e15*@n.xmn_off.nsg13_lv_nmos[cgd]
let nmos_off_cgdol_ff = 1e15*@n.xmn_off.nsg13_lv_nmos[cgdol]
let nmos_off_cgb_ff = 1e15*@n.xmn_off.nsg13_lv_nmos[cgb]
let nmos_off_cjd_ff = 1e15*@n.xmn_off.nsg13_lv_nmos[cjd]
let nmos_off_cjs_ff = 1e15*@n.xmn_off.nsg13_lv_nmos[cjs]
print nmos_off_cgs_ff nmos_off_cgsol_ff nmos_off_cgd_ff nmos_off_cgdol_ff nmos_off_cgb_ff nmos_off_cjd_ff nmos_off_cjs_ff
* nmos model at this corner: oxide, overlap oxide, overlap length, oxide permittivity
let nmos_tox_nm = 1e9*@xmn_on:sg13g2_lv_nmos_psp[toxo]
let nmos_toxov_nm = 1e9*@xmn_on:sg13g2_lv_nmos_psp[toxovo]
let nmos_lov_nm = 1e9*@xmn_on:sg13g2_lv_nmos_psp[lov]
let nmos_epsrox = @xmn_on:sg13g2_lv_nmos_psp[epsroxo]
print nmos_tox_nm nmos_toxov_nm nmos_lov_nm nmos_epsrox
* pmos on: PSP operating-point capacitances (intrinsic, overlap, junction)
let pmos_on_cgs_ff = 1e15*@n.xmp_on.nsg13_lv_pmos[cgs]
let pmos_on_cgsol_ff = 1e15*@n.xmp_on.nsg13_lv_pmos[cgsol]
let pmos_on_cgd_ff = 1e15*@n.xmp_on.nsg13_lv_pmos[cgd]
let pmos_on_cgdol_ff = 1e15*@n.xmp_on.nsg13_lv_pmos[cgdol]
let pmos_on_cgb_ff = 1e15*@n.xmp_on.nsg13_lv_pmos[cgb]
let pmos_on_cjd_ff = 1e15*@n.xmp_on.nsg13_lv_pmos[cjd]
let pmos_on_cjs_ff = 1e15*@n.xmp_on.nsg13_lv_pmos[cjs]
print pmos_on_cgs_ff pmos_on_cgsol_ff pmos_on_cgd_ff pmos_on_cgdol_ff pmos_on_cgb_ff pmos_on_cjd_ff pmos_on_cjs_ff
* pmos off: PSP operating-point capacitances (intrinsic, overlap, junction)
let pmos_off_cgs_ff = 1e15*@n.xmp_off.nsg13_lv_pmos[cgs]
let pmos_off_cgsol_ff = 1e15*@n.xmp_off.nsg13_lv_pmos[cgsol]
let pmos_off_cgd_ff = 1e15*@n.xmp_off.nsg13_lv_pmos[cgd]
let pmos_off_cgdol_ff = 1e15*@n.xmp_off.nsg13_lv_pmos[cgdol]
let pmos_off_cgb_ff = 1e15*@n.xmp_off.nsg13_lv_pmos[cgb]
let pmos_off_cjd_ff = 1e15*@n.xmp_off.nsg13_lv_pmos[cjd]
let pmos_off_cjs_ff = 1e15*@n.xmp_off.nsg13_lv_pmos[cjs]
print pmos_off_cgs_ff pmos_off_cgsol_ff pmos_off_cgd_ff pmos_off_cgdol_ff pmos_off_cgb_ff pmos_off_cjd_ff pmos_off_cjs_ff
* pmos model at this corner: oxide, overlap oxide, overlap length, oxide permittivity
let pmos_tox_nm = 1e9*@xmp_on:sg13g2_lv_pmos_psp[toxo]
let pmos_toxov_nm = 1e9*@xmp_on:sg13g2_lv_pmos_psp[toxovo]
let pmos_lov_nm = 1e9*@xmp_on:sg13g2_lv_pmos_psp[lov]
let pmos_epsrox = @xmp_on:sg13g2_lv_pmos_psp[epsroxo]
print pmos_tox_nm pmos_toxov_nm pmos_lov_nm pmos_epsrox
* linear region: intrinsic gate capacitance cgg (= cgs + cgd + cgb, no overlap)
let nmos_lin_cgg_ff = 1e15*@n.xmn_lin.nsg13_lv_nmos[cgg]
let pmos_lin_cgg_ff = 1e15*@n.xmp_lin.nsg13_lv_pmos[cgg]
print nmos_lin_cgg_ff pmos_lin_cgg_ff
* threshold of the off devices (Vsb = 0), for the hand VDC of the stage count
let nmos_off_vth_v = @n.xmn_off.nsg13_lv_nmos[vth]
let pmos_off_vth_v = @n.xmp_off.nsg13_lv_pmos[vth]
print nmos_off_vth_v pmos_off_vth_v
* MIM squares
let mim10_ff = 1e15*@c.xcm10.c1[capacitance]
let mim20_ff = 1e15*@c.xcm20.c1[capacitance]
print mim10_ff mim20_ff
.endc
.end
