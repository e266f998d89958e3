* resonator.spice    Cg beside Ci1, one direct MIM instance
.subckt front_end SUMP OUTP
XCIP1  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP2  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
.ends front_end

.subckt back_end VSS
+ TP RESP
XCgp   TP      resp    sky130_fd_pr__cap_mim_m3_1  w=8.6  l=8.6    $ 0.154 pF on the summing side
.ends back_end
