* start_s3.inc: start state of a 3-stage block, the XDUT of the PCE decks
* written by ::abers::size::start_text 3 (tcl/abers/size.tcl)

* Node voltages at the start of a window
* Each window ends on a whole period, where both sources are 0 V, so the node
* voltages at its end are the start state of the next window.
.param ic_vdd=0 ic_vmid=0 ic_p2=0 ic_p1=0 ic_n1=0 ic_n2=0
+ ic_x1=0 ic_y1=0 ic_x2=0 ic_y2=0 ic_x3=0 ic_y3=0
+ ic_x4=0 ic_y4=0 ic_x5=0 ic_y5=0 ic_x6=0 ic_y6=0
.ic v(vdd)={ic_vdd} v(vmid)={ic_vmid} v(xdut.p2)={ic_p2} v(xdut.p1)={ic_p1}
+ v(xdut.n1)={ic_n1} v(xdut.n2)={ic_n2} v(xdut.x1)={ic_x1} v(xdut.y1)={ic_y1}
+ v(xdut.x2)={ic_x2} v(xdut.y2)={ic_y2} v(xdut.x3)={ic_x3} v(xdut.y3)={ic_y3}
+ v(xdut.x4)={ic_x4} v(xdut.y4)={ic_y4} v(xdut.x5)={ic_x5} v(xdut.y5)={ic_y5}
+ v(xdut.x6)={ic_x6} v(xdut.y6)={ic_y6}

.control
setplot const

* Nodes of the start state, with their share of VDC in the hand estimate
* An RF node starts halfway between the two DC nodes of its cell.
set state_top = ( vdd vmid )
set state_dut = ( p2 p1 n1 n2 x1 y1 x2 y2 x3 y3 x4 y4 x5 y5 x6 y6 )
let share_vdd = 1
let share_vmid = 3/6
let share_p2 = 5/6
let share_p1 = 4/6
let share_n1 = 2/6
let share_n2 = 1/6
let share_x1 = 0.5/6
let share_y1 = 0.5/6
let share_x2 = 1.5/6
let share_y2 = 1.5/6
let share_x3 = 2.5/6
let share_y3 = 2.5/6
let share_x4 = 3.5/6
let share_y4 = 3.5/6
let share_x5 = 4.5/6
let share_y5 = 4.5/6
let share_x6 = 5.5/6
let share_y6 = 5.5/6
.endc
