* lmatch: source power for VDC = 0.6 V behind an L-match, rect, 953 MHz, 50 kOhm

* A study bench, which no row reads: the sources, capacitors and transformer
* are ideal, and each inductor's only loss is a series resistance omega L / Q.

* Blocks under test
* XDUT sits behind the match of inductor Q 10 (lane 0 of benches/pce.inc),
* XDUT_sb behind that of Q 30 (lane 1).
XDUT xp xn vdd vmid 0 rect
XDUT_sb xp_sb xn_sb vdd_sb vmid_sb 0 rect
.include $ROOT/benches/start_s3.inc

* Match of each lane
* ::abers::zin::lmatch_design solves both forms with the loss included, from
* R_p and C_p of zin's point 0v6_953m_50k at tt, extracted (run
* rect-zin-ext-tt-0-4a60efa-dirty), and keeps the form that sends more of the
* source's power into R_p. Both Q give the series form: the inductor in
* series with the block, the capacitor across the source.
.param rp_design=5129.43 cp_design=623.792f
.param l10=47.583n r10=28.4921 c10=1411.07f
.param l30=48.7587n r30=9.73204 c30=3523.1f
.param rs=50 gm=10m

* Sources of 50 Ohm
* pce.inc's antiphase sources of amplitude va with rs/2 in each leg are a
* source of 2 va and rs seen through an ideal 1:1 balun, so P_av = va^2 / (2 rs).
VRFP_sb rfp_sb 0 sin(0 {va*drive_sb} {freq})
VRFN_sb rfn_sb 0 sin(0 {-va*drive_sb} {freq})
RSP rfp ap {rs/2}
RSN rfn an {rs/2}
RSP_sb rfp_sb ap_sb {rs/2}
RSN_sb rfn_sb an_sb {rs/2}

* Match of Q 10
* Each inductor is a gyrator, a capacitor of L gm^2 behind two
* transconductors, because pce.inc carries node voltages from window to
* window but no inductor current. The capacitor's voltage is the current
* over gm. Each leg holds half of L and of its loss.
CSH ap an {c10}
RLP ap dp {r10/2}
RLN an dn {r10/2}
G1P dp bp gp 0 {gm}
G2P 0 gp dp bp {gm}
CGP gp 0 {l10/2*gm*gm}
G1N dn bn gn 0 {gm}
G2N 0 gn dn bn {gm}
CGN gn 0 {l10/2*gm*gm}

* Match of Q 30
CSH_sb ap_sb an_sb {c30}
RLP_sb ap_sb dp_sb {r30/2}
RLN_sb an_sb dn_sb {r30/2}
G1P_sb dp_sb bp_sb gp_sb 0 {gm}
G2P_sb 0 gp_sb dp_sb bp_sb {gm}
CGP_sb gp_sb 0 {l30/2*gm*gm}
G1N_sb dn_sb bn_sb gn_sb 0 {gm}
G2N_sb 0 gn_sb dn_sb bn_sb {gm}
CGN_sb gn_sb 0 {l30/2*gm*gm}

* Ideal center-tapped 1:1 transformers into the blocks
* The blocks' inputs stay in exact antiphase about ground, as in the row decks.
EP xpe 0 bp bn 0.5
EN xne 0 bp bn -0.5
VIP xpe xp 0
VIN xne xn 0
FP bp bn VIP 0.5
FN bp bn VIN -0.5
EP_sb xpe_sb 0 bp_sb bn_sb 0.5
EN_sb xne_sb 0 bp_sb bn_sb -0.5
VIP_sb xpe_sb xp_sb 0
VIN_sb xne_sb xn_sb 0
FP_sb bp_sb bn_sb VIP_sb 0.5
FN_sb bp_sb bn_sb VIN_sb -0.5
RL_sb vdd_sb 0 {r_load}

* Start state of XDUT_sb and of both matches
.param ic_vdd_sb=0 ic_vmid_sb=0 ic_p2_sb=0 ic_p1_sb=0 ic_n1_sb=0 ic_n2_sb=0
+ ic_x1_sb=0 ic_y1_sb=0 ic_x2_sb=0 ic_y2_sb=0 ic_x3_sb=0 ic_y3_sb=0
+ ic_x4_sb=0 ic_y4_sb=0 ic_x5_sb=0 ic_y5_sb=0 ic_x6_sb=0 ic_y6_sb=0
.ic v(vdd_sb)={ic_vdd_sb} v(vmid_sb)={ic_vmid_sb} v(xdut_sb.p2)={ic_p2_sb} v(xdut_sb.p1)={ic_p1_sb}
+ v(xdut_sb.n1)={ic_n1_sb} v(xdut_sb.n2)={ic_n2_sb}
+ v(xdut_sb.x1)={ic_x1_sb} v(xdut_sb.y1)={ic_y1_sb} v(xdut_sb.x2)={ic_x2_sb} v(xdut_sb.y2)={ic_y2_sb}
+ v(xdut_sb.x3)={ic_x3_sb} v(xdut_sb.y3)={ic_y3_sb} v(xdut_sb.x4)={ic_x4_sb} v(xdut_sb.y4)={ic_y4_sb}
+ v(xdut_sb.x5)={ic_x5_sb} v(xdut_sb.y5)={ic_y5_sb} v(xdut_sb.x6)={ic_x6_sb} v(xdut_sb.y6)={ic_y6_sb}
.param ic_ap=0 ic_an=0 ic_bp=0 ic_bn=0 ic_dp=0 ic_dn=0 ic_gp=0 ic_gn=0
+ ic_ap_sb=0 ic_an_sb=0 ic_bp_sb=0 ic_bn_sb=0 ic_dp_sb=0 ic_dn_sb=0 ic_gp_sb=0 ic_gn_sb=0
.ic v(ap)={ic_ap} v(an)={ic_an} v(bp)={ic_bp} v(bn)={ic_bn} v(dp)={ic_dp} v(dn)={ic_dn} v(gp)={ic_gp} v(gn)={ic_gn}
+ v(ap_sb)={ic_ap_sb} v(an_sb)={ic_an_sb} v(bp_sb)={ic_bp_sb} v(bn_sb)={ic_bn_sb}
+ v(dp_sb)={ic_dp_sb} v(dn_sb)={ic_dn_sb} v(gp_sb)={ic_gp_sb} v(gn_sb)={ic_gn_sb}

* Plan of two curves, one a lane
* sens50k's aimed search for VDC = 0.6 V, from amplitudes near the hand
* figure P_av = P_rcv / share at tt. The match nodes join the carried state
* and start from 0 V.
* A point may take 6,000 periods, because at ss the first point of Q 10 fell
* from the hand estimate of 0.68 V towards 0.33 V and had not settled after
* 3,900. The estimate of 6 V per volt starts below VDC at tt.
.control
setplot const
set state_top = ( vdd vmid ap an bp bn dp dn gp gn )
foreach node ap an bp bn dp dn gp gn
  let share_$node = 0
end
compose plan_freq values 953e6 953e6
compose plan_r_load values 50e3 50e3
compose plan_step_div values 100 100
compose plan_window values 150 150
compose plan_cap values 6000 6000
compose plan_tol values 0.005 0.005
compose plan_lane values 0 1
compose plan_bis_kind values 2 2
compose plan_bis_target values 0.6 0.6
compose plan_bis_tol values 0.01 0.01
compose plan_bis_start values 0.091 0.068
compose plan_bis_ratio values 1.005 1.005
compose plan_bis_tries values 6 6
compose plan_bis_n values 4 4
compose plan_bis_power values 8 8
compose plan_bis_width values 1.015 1.015
compose plan_grid_n values 0 0
compose plan_grid_lo values 0 0
compose plan_grid_hi values 0 0
let plan_cycles = 0*plan_freq
let plan_vdc_per_va = 6
.endc

* Drive, load and settled points
.include $ROOT/benches/pce.inc

* Print the figures of each Q
* A check that failed leaves its figures unprinted, so the bench fails.
* The source resistance is given again, since .param values do not reach here.
.control
let rs_ohm = 50
if bis_ok[0] eq 1
  let va_q10_v = bis_va[0]
  let vdc_q10_v = bis_vdc[0]
  let pav_q10_uw = 1e6*va_q10_v^2/(2*rs_ohm)
  print va_q10_v
  print vdc_q10_v
  print pav_q10_uw
end
if bis_ok[1] eq 1
  let va_q30_v = bis_va[1]
  let vdc_q30_v = bis_vdc[1]
  let pav_q30_uw = 1e6*va_q30_v^2/(2*rs_ohm)
  print va_q30_v
  print vdc_q30_v
  print pav_q30_uw
end
.endc

.end
