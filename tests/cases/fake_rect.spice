* fake_rect: a linear stand-in for rect, to test the PCE driver benches/pce.inc
* Each source of amplitude va sees fake_r_in, so P_rcv = va^2/fake_r_in. The
* output settles to VDC = sqrt(PCE/100 R_L P_rcv), where PCE is the parabola
* fake_p0 - fake_k (x - fake_x0)^2 in x = P_rcv in dBm, with the time constant
* R_L fake_c. A slow cycle of fake_cyc RF periods scales the input current
* and the output current by 1 + fake_m cos(phase), so P_rcv averages to
* va^2/fake_r_in over whole cycles. The phase is that of an oscillator on X1
* and Y1, two capacitors that feed each other; the sources of a transient
* restart at t = 0 in every window, but X1 and Y1 carry on through the start
* state, as the nodes of the real block do. A slow tail scales the output
* current by 1 + fake_bs V(X3), where X3 decays from its start state with
* the time constant 1 MOhm fake_cs3.
.param fake_r_in=1k fake_r_in_sb=2k fake_p0=10 fake_k=0 fake_x0=0 fake_c=1p fake_m=0 fake_cyc=40
.param fake_bs=0 fake_cs3=1f
.param fake_g={2*3.141592653589793*1e-12*freq/fake_cyc}
.param fake_prcv={va*va/fake_r_in}
.param fake_x={10*log10(fake_prcv/1e-3)}
.param fake_pce={fake_p0 - fake_k*(fake_x - fake_x0)*(fake_x - fake_x0)}
.param fake_i={sqrt(fake_pce/100*r_load*fake_prcv)/r_load}

.subckt rect RFP RFN VDD VMID VSS
BP RFP VSS I={V(RFP,VSS)/fake_r_in*(1 + fake_m*V(X1,VSS)/sqrt(V(X1,VSS)*V(X1,VSS) + V(Y1,VSS)*V(Y1,VSS) + 1e-30))}
BN RFN VSS I={V(RFN,VSS)/fake_r_in*(1 + fake_m*V(X1,VSS)/sqrt(V(X1,VSS)*V(X1,VSS) + V(Y1,VSS)*V(Y1,VSS) + 1e-30))}
BOUT VSS VDD I={fake_i*(1 + fake_m*V(X1,VSS)/sqrt(V(X1,VSS)*V(X1,VSS) + V(Y1,VSS)*V(Y1,VSS) + 1e-30))*(1 + fake_bs*V(X3,VSS))}
COUT VDD VSS {fake_c}
RM1 VDD VMID 1e12
RM2 VMID VSS 1e12
* slow tail
CX3 X3 VSS {fake_cs3}
* cycle oscillator
CX1 X1 VSS 1p
CY1 Y1 VSS 1p
BX1 VSS X1 I={-fake_g*V(Y1,VSS)}
BY1 VSS Y1 I={fake_g*V(X1,VSS)}
* nets of the start state
RX2 X2 VSS 1meg
RY2 Y2 VSS 1meg
RX3 X3 VSS 1meg
RY3 Y3 VSS 1meg
RX4 X4 VSS 1meg
RY4 Y4 VSS 1meg
RX5 X5 VSS 1meg
RY5 Y5 VSS 1meg
RX6 X6 VSS 1meg
RY6 Y6 VSS 1meg
RN1 N1 VSS 1meg
RN2 N2 VSS 1meg
RP1 P1 VSS 1meg
RP2 P2 VSS 1meg
.ends rect

* rect_sb: the second lane's block, whose sources each see fake_r_in_sb
.subckt rect_sb RFP RFN VDD VMID VSS
RP RFP VSS {fake_r_in_sb}
RN RFN VSS {fake_r_in_sb}
BOUT VSS VDD I={fake_i}
COUT VDD VSS {fake_c}
RM1 VDD VMID 1e12
RM2 VMID VSS 1e12
* nets of the start state
RX1 X1 VSS 1meg
RY1 Y1 VSS 1meg
RX2 X2 VSS 1meg
RY2 Y2 VSS 1meg
RX3 X3 VSS 1meg
RY3 Y3 VSS 1meg
RX4 X4 VSS 1meg
RY4 Y4 VSS 1meg
RX5 X5 VSS 1meg
RY5 Y5 VSS 1meg
RX6 X6 VSS 1meg
RY6 Y6 VSS 1meg
RN1 N1 VSS 1meg
RN2 N2 VSS 1meg
RP1 P1 VSS 1meg
RP2 P2 VSS 1meg
.ends rect_sb
