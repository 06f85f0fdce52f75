* leak_latched: discharge of the rectifier output held at 1.0 V, RF off, cells latched

* Device under test
XDUT rfp rfn vdd vmid 0 rect

* RF off, output held
VRFP rfp 0 0
VRFN rfn 0 0
VOUT vdd 0 1.0

* Start every stage cell latched, X on its LO and Y on its HI
* With RF off each cell is a cross-coupled pair, so it is bistable. A plain
* operating point lands on its unstable balanced point, which the leak bench
* measures; this bench measures the state that the cells come to rest in.
.nodeset v(xdut.x1)=0 v(xdut.y1)=0.1667 v(xdut.x2)=0.1667 v(xdut.y2)=0.3333
+ v(xdut.x3)=0.3333 v(xdut.y3)=0.5 v(xdut.x4)=0.5 v(xdut.y4)=0.6667
+ v(xdut.x5)=0.6667 v(xdut.y5)=0.8333 v(xdut.x6)=0.8333 v(xdut.y6)=1.0

* Print the current drawn from the output and the least swing of a cell
* ngspice's source current flows into the + terminal, so the discharge is -i(vout).
.control
set num_threads=1
op
let latched_na = -i(vout) * 1e9
let swing = abs(v(xdut.y1) - v(xdut.x1))
let cell = abs(v(xdut.y2) - v(xdut.x2))
if cell < swing
  let swing = cell
end
let cell = abs(v(xdut.y3) - v(xdut.x3))
if cell < swing
  let swing = cell
end
let cell = abs(v(xdut.y4) - v(xdut.x4))
if cell < swing
  let swing = cell
end
let cell = abs(v(xdut.y5) - v(xdut.x5))
if cell < swing
  let swing = cell
end
let cell = abs(v(xdut.y6) - v(xdut.x6))
if cell < swing
  let swing = cell
end
let latched_swing_v = swing
print latched_na latched_swing_v
.endc

.end
