* ---------------------------------------------------------------------------
* clock_gen.sp    nonoverlapping two-phase clock generator
* ---------------------------------------------------------------------------
* STB is active low. It falls with P1B at the start of phase 1 and stays low
* for the whole of phase 1, which is the evaluate window of the PMOS-tail
* StrongARM in back_end. It is high (comparator reset) through phase 2.

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------
* PMOS twice the NMOS width everywhere, from the delay table
.subckt clock_inv in out vdd vss wn=1
XMn  out in vss vss sky130_fd_pr__nfet_01v8 w={wn}   l=0.15 ad={wn*0.29}   as={wn*0.29}   pd={2*wn+0.58}   ps={2*wn+0.58}
XMp  out in vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={4*wn+0.58} ps={4*wn+0.58}
.ends clock_inv

* long-channel stage, about 0.33 ns at ff_cold and 0.55 ns at ss_cold for L = 1
.subckt clock_slow in out vdd vss lg=1
XMn  out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lg} ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp  out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lg} ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clock_slow

* series PMOS doubled against the single NMOS
.subckt clock_nor a b out vdd vss
XMna out a   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb out b   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa mid a   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb out b   mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clock_nor

* four slow stages, non-inverting
.subckt clock_delay4 in out vdd vss lg=1
X1  in  n1  vdd vss clock_slow lg={lg}
X2  n1  n2  vdd vss clock_slow lg={lg}
X3  n2  n3  vdd vss clock_slow lg={lg}
X4  n3  out vdd vss clock_slow lg={lg}
.ends clock_delay4

* ---------------------------------------------------------------------------
* Generator
* ---------------------------------------------------------------------------
.subckt clock_gen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB STB

* input buffer
Xin1   CLK     clkb    VDD VSS clock_inv wn=1
Xin2   clkb    clk     VDD VSS clock_inv wn=2

* phase gates
* Each phase waits for the other phase's delayed complement to turn off,
* through five slow stages, so the gap covers every switch of both phases.
Xnor1  clkb    hold1   p1on    VDD VSS clock_nor
Xnor2  clk     hold2   p2on    VDD VSS clock_nor

* phase 1 drivers
* Final stages from the delay table: wn 8 edges stay near 0.3 ns on the
* 330 to 400 fF of the true phases, and wn 4 serves the complements (up to
* 220 fF on P1DB).
Xa1    p1on    p1pre   VDD VSS clock_inv wn=1
Xa2    p1pre   p1mid   VDD VSS clock_inv wn=2
Xa3    p1pre   P1      VDD VSS clock_inv wn=8
Xa4    p1mid   P1B     VDD VSS clock_inv wn=4
Xa5    p1mid   STB     VDD VSS clock_inv wn=2

* phase 1 delayed drivers
Xd1    p1on    p1dly   VDD VSS clock_delay4 lg=1    $ 1.4 ns at ff_cold, 2.6 ns at ss_hot
Xb1    p1dly   p1dpre  VDD VSS clock_inv wn=1
Xb2    p1dpre  p1dmid  VDD VSS clock_inv wn=2
Xb3    p1dpre  P1D     VDD VSS clock_inv wn=8
Xb4    p1dmid  P1DB    VDD VSS clock_inv wn=4

* phase 1 release of phase 2
Xf1    P1DB    f1a     VDD VSS clock_delay4 lg=1.2  $ gap 2.6 ns at ff_cold
Xf2    f1a     hold2   VDD VSS clock_slow lg=1.2

* phase 2 drivers
Xc1    p2on    p2pre   VDD VSS clock_inv wn=1
Xc2    p2pre   p2mid   VDD VSS clock_inv wn=2
Xc3    p2pre   P2      VDD VSS clock_inv wn=8
Xc4    p2mid   P2B     VDD VSS clock_inv wn=4

* phase 2 delayed drivers
Xd2    p2on    p2dly   VDD VSS clock_delay4 lg=1
Xe1    p2dly   p2dpre  VDD VSS clock_inv wn=1
Xe2    p2dpre  p2dmid  VDD VSS clock_inv wn=2
Xe3    p2dpre  P2D     VDD VSS clock_inv wn=8
Xe4    p2dmid  P2DB    VDD VSS clock_inv wn=4

* phase 2 release of phase 1
Xf3    P2DB    f2a     VDD VSS clock_delay4 lg=1.2
Xf4    f2a     hold1   VDD VSS clock_slow lg=1.2

* wire estimates, feedback runs across the block
Cw1    hold1   VSS  5f
Cw2    hold2   VSS  5f
Cw3    p1on    VSS  3f
Cw4    p2on    VSS  3f
.ends clock_gen
