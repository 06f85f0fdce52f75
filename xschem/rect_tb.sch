v {xschem version=3.4.7 file_version=1.2
* rect_tb: rect symbol at one point of 953 MHz into 10 kOhm
}
G {}
K {}
V {}
S {}
E {}
T {rect at one point: two antiphase sources of amplitude va, 10 kOhm load} -340 -180 0 0 0.4 0.4 {}
C {tcleval([xschem get current_dirname]/rect.sym)} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -20 0 0 {name=p1 lab=RFP}
C {lab_pin.sym} -80 20 0 0 {name=p2 lab=RFN}
C {lab_pin.sym} 80 -40 0 1 {name=p3 lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=p4 lab=VMID}
C {lab_pin.sym} 80 40 0 1 {name=p5 lab=VSS}
C {vsource.sym} -300 200 0 0 {name=VRFP value="sin(0 \{va\} \{freq\})" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=p6 lab=RFP}
C {lab_pin.sym} -300 230 0 0 {name=p7 lab=VSS}
C {vsource.sym} -160 200 0 0 {name=VRFN value="sin(0 \{-va\} \{freq\})" savecurrent=false}
C {lab_pin.sym} -160 170 0 0 {name=p8 lab=RFN}
C {lab_pin.sym} -160 230 0 0 {name=p9 lab=VSS}
C {res.sym} 160 200 0 0 {name=RL value=\{r_load\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 160 170 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} 160 230 0 1 {name=p11 lab=VSS}
C {vsource.sym} 300 200 0 0 {name=VGND value=0 savecurrent=false}
C {lab_pin.sym} 300 170 0 1 {name=p12 lab=VSS}
C {gnd.sym} 300 230 0 0 {name=l1 lab=GND}
C {code_shown.sym} -340 340 0 0 {name=MODELS only_toplevel=true value="* Models of corner tt
* ngspice finds these files through the sourcepath that the kit's .spiceinit
* sets, so run it in a folder that holds a copy of that file.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27"}
C {code_shown.sym} -340 520 0 0 {name=START only_toplevel=true value="* Drive and load
.param va=0.496339 freq=953e6 r_load=10k
.csparam freq=\{freq\}
.csparam r_load=\{r_load\}

* Start state
* Every node starts on its share of vdc_start, six times the amplitude, which
* lies near the settled VDC around the PCE peak. A worse start only takes
* more windows.
.param vdc_start=\{6*va\}
.param ic_vdd=\{vdc_start\} ic_vmid=\{vdc_start/2\} ic_p2=\{vdc_start*5/6\} ic_p1=\{vdc_start*4/6\}
+ ic_n1=\{vdc_start*2/6\} ic_n2=\{vdc_start*1/6\} ic_x1=\{vdc_start*1/12\} ic_y1=\{vdc_start*1/12\}
+ ic_x2=\{vdc_start*3/12\} ic_y2=\{vdc_start*3/12\} ic_x3=\{vdc_start*5/12\} ic_y3=\{vdc_start*5/12\}
+ ic_x4=\{vdc_start*7/12\} ic_y4=\{vdc_start*7/12\} ic_x5=\{vdc_start*9/12\} ic_y5=\{vdc_start*9/12\}
+ ic_x6=\{vdc_start*11/12\} ic_y6=\{vdc_start*11/12\}
.ic v(vdd)=\{ic_vdd\} v(vmid)=\{ic_vmid\} v(xdut.p2)=\{ic_p2\} v(xdut.p1)=\{ic_p1\} v(xdut.n1)=\{ic_n1\}
+ v(xdut.n2)=\{ic_n2\} v(xdut.x1)=\{ic_x1\} v(xdut.y1)=\{ic_y1\} v(xdut.x2)=\{ic_x2\} v(xdut.y2)=\{ic_y2\}
+ v(xdut.x3)=\{ic_x3\} v(xdut.y3)=\{ic_y3\} v(xdut.x4)=\{ic_x4\} v(xdut.y4)=\{ic_y4\} v(xdut.x5)=\{ic_x5\}
+ v(xdut.y5)=\{ic_y5\} v(xdut.x6)=\{ic_x6\} v(xdut.y6)=\{ic_y6\}"}
C {code_shown.sym} 700 -100 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
option noinit

* Windows of 30 RF periods at a step of T/150
let period = 1/freq
let t_step = period/150
let t_win = 30*period
let tol = 0.001
let cap = 40
let fig = vector(3)*0
let win_vdc = vector(4)*0
let win_prcv = vector(4)*0
let windows = 0
let settled = 0
let whole = 1
set state_top = ( vdd vmid )
set state_dut = ( p2 p1 n1 n2 x1 y1 x2 y2 x3 y3 x4 y4 x5 y5 x6 y6 )

while settled eq 0 and windows lt cap and whole eq 1
  reset
  tran $&t_step $&t_win 0 $&t_step
  set run_plot = $curplot
  let n_last = length(time) - 1

  * Check that the window ends on a period boundary
  let tmp = time[n_last]/period
  let fig[2] = 1
  if abs(tmp - floor(tmp + 0.5))*period gt t_step
    let fig[2] = 0
  end

  * Average VDC and the power that both sources deliver
  * A source's current flows into its + terminal, so it delivers -v*i.
  * Vectors made here go with the run's plot, so the figures pass through fig.
  let p_in = -(v(rfp)*i(vrfp) + v(rfn)*i(vrfn))
  let tmp = integ(v(vdd))
  let fig[0] = tmp[n_last]/time[n_last]
  let tmp = integ(p_in)
  let fig[1] = tmp[n_last]/time[n_last]

  * Carry the end state into the next window
  foreach node $state_top
    let tmp = v($node)[n_last]
    alterparam ic_$node = $&tmp
  end
  foreach node $state_dut
    let tmp = v(xdut.$node)[n_last]
    alterparam ic_$node = $&tmp
  end
  setplot const
  destroy $run_plot
  let vdc_now = fig[0]
  let prcv_now = fig[1]
  let whole = fig[2]

  * Keep the last four windows
  let windows = windows + 1
  let k = 0
  while k lt 3
    let win_vdc[k] = win_vdc[k + 1]
    let win_prcv[k] = win_prcv[k + 1]
    let k = k + 1
  end
  let win_vdc[3] = vdc_now
  let win_prcv[3] = prcv_now
  echo \\"window $&windows vdc $&vdc_now prcv $&prcv_now\\"

  * Settle when both figures have stopped or their tails are under tol
  * The tail is the last change times r/(1 - r), with r the ratio of the
  * last changes, raised when the ratio still rises.
  if windows ge 3
    let n_ok = 0
    foreach figure vdc prcv
      let h = win_$figure
      let d0 = h[1] - h[0]
      let d1 = h[2] - h[1]
      let d2 = h[3] - h[2]
      let floor_level = tol/100*abs(h[3])
      let ok = 0
      if abs(d1) le floor_level and abs(d2) le floor_level
        let ok = 1
      end
      if ok eq 0 and windows ge 4 and d0 ne 0 and d1 ne 0
        let r1 = d1/d0
        let r2 = d2/d1
        if r1 gt 0 and r1 lt 1 and r2 gt 0 and r2 lt 1
          let r = r1
          if r2 gt r1
            let r = r2 + 2*(r2 - r1)
          end
          if r lt 1
            if abs(d2)*r/(1 - r) lt tol*abs(h[3])
              let ok = 1
            end
          end
        end
      end
      let n_ok = n_ok + ok
    end
    if n_ok eq 2
      let settled = 1
    end
  end
end

* Print the figures of the last window
* A run that did not settle, or a window off the period grid, prints none.
if settled eq 1 and whole eq 1
  let vdc_v = win_vdc[3]
  let prcv_uw = win_prcv[3]*1e6
  let pce_pct = 100*vdc_v*vdc_v/r_load/win_prcv[3]
  print vdc_v
  print prcv_uw
  print pce_pct
else
  echo \\"no figure: settled $&settled after $&windows windows, whole periods $&whole\\"
end
.endc"}
