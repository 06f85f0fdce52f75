* lane_sb.inc: rect_sb beside rect, the _sb lane of benches/pce.inc

* Block, sources and load
* Its sources run while pce.inc's drive_sb parameter is 1, that is while a
* curve of lane 1 or 2 runs, and rest at 0 V otherwise.
XDUT_sb rfp_sb rfn_sb vdd_sb vmid_sb 0 rect_sb
VRFP_sb rfp_sb 0 sin(0 {va*drive_sb} {freq})
VRFN_sb rfn_sb 0 sin(0 {-va*drive_sb} {freq})
RL_sb vdd_sb 0 {r_load}

* Start state
.param ic_vdd_sb=0 ic_vmid_sb=0 ic_p2_sb=0 ic_p1_sb=0 ic_n1_sb=0 ic_n2_sb=0
+ ic_x1_sb=0 ic_y1_sb=0 ic_x2_sb=0 ic_y2_sb=0 ic_x3_sb=0 ic_y3_sb=0
+ ic_x4_sb=0 ic_y4_sb=0 ic_x5_sb=0 ic_y5_sb=0 ic_x6_sb=0 ic_y6_sb=0
.ic v(vdd_sb)={ic_vdd_sb} v(vmid_sb)={ic_vmid_sb} v(xdut_sb.p2)={ic_p2_sb} v(xdut_sb.p1)={ic_p1_sb}
+ v(xdut_sb.n1)={ic_n1_sb} v(xdut_sb.n2)={ic_n2_sb}
+ v(xdut_sb.x1)={ic_x1_sb} v(xdut_sb.y1)={ic_y1_sb} v(xdut_sb.x2)={ic_x2_sb} v(xdut_sb.y2)={ic_y2_sb}
+ v(xdut_sb.x3)={ic_x3_sb} v(xdut_sb.y3)={ic_y3_sb} v(xdut_sb.x4)={ic_x4_sb} v(xdut_sb.y4)={ic_y4_sb}
+ v(xdut_sb.x5)={ic_x5_sb} v(xdut_sb.y5)={ic_y5_sb} v(xdut_sb.x6)={ic_x6_sb} v(xdut_sb.y6)={ic_y6_sb}
