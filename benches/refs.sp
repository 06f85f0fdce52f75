* refs: candidate trip references of the POR, each device diode-connected at its planned current

* Planned currents
* The POR's core runs near 6.7 nA a branch: the junction is fed half of it,
* the trip PMOS passes twice it before the trip and a quarter of it after.
.param p_i_mos=10n
.param p_i_q=3.33n
.param p_i_sw=13.3n
.param p_i_fall=1.67n

* The POR itself, powered at the top rail, for its junction node in place
XDUT vdd 0 rstn por
vdd vdd 0 {vdd}

* MOS thresholds, lv and hv, NMOS and PMOS, 10 um by 1 um
* Each source pulls its current out of ground and pushes it into its node.
ilvn 0 lvn {p_i_mos}
xlvn lvn lvn 0 0 sg13_lv_nmos w=10u l=1u
ilvp 0 lvp {p_i_mos}
xlvp 0 0 lvp lvp sg13_lv_pmos w=10u l=1u
ihvn 0 hvn {p_i_mos}
xhvn hvn hvn 0 0 sg13_hv_nmos w=10u l=1u
ihvp 0 hvp {p_i_mos}
xhvp 0 0 hvp hvp sg13_hv_pmos w=10u l=1u

* Junctions: pnpMPA emitter 2 um by 10 um, npn13G2 one emitter
ipnp 0 pnp {p_i_q}
xpnp 0 0 pnp pnpMPA a=20p p=24u
ipnpf 0 pnpf {p_i_q/10}
xpnpf 0 0 pnpf pnpMPA a=20p p=24u
inpn 0 npn {p_i_q}
xnpn npn npn 0 0 npn13G2 Nx=1

* Trip PMOS of the POR, 20 um by 1 um, at the rising and the falling current
isw 0 sw {p_i_sw}
xsw 0 0 sw sw sg13_hv_pmos w=20u l=1u
iswf 0 swf {p_i_fall}
xswf 0 0 swf swf sg13_hv_pmos w=20u l=1u

* Print each reference
.control
set num_threads=1
op
let lvn_vgs_v = v(lvn)
let lvp_vsg_v = v(lvp)
let hvn_vgs_v = v(hvn)
let hvp_vsg_v = v(hvp)
let pnp_veb_v = v(pnp)
let pnp_veb_tenth_v = v(pnpf)
let npn_vbe_v = v(npn)
let sw_vsg_v = v(sw)
let sw_vsg_fall_v = v(swf)
let stack_v = v(pnp) + v(sw)
print lvn_vgs_v lvp_vsg_v hvn_vgs_v hvp_vsg_v pnp_veb_v pnp_veb_tenth_v npn_vbe_v sw_vsg_v sw_vsg_fall_v stack_v

* Print the junction node of the POR in place
let por_veb_v = v(xdut.e)
print por_veb_v
.endc

.end
