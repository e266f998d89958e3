clocks: nonoverlap gaps and edges of clock_gen under the four-channel load
* ---------------------------------------------------------------------------
* clocks.sp    clock generator, phase gaps and edges
* ---------------------------------------------------------------------------
.param vdd=1.8
.param lo={0.25*vdd} hi={0.75*vdd} e20={0.2*vdd} e80={0.8*vdd}

Vdd   vdd  0  {vdd}

* ---------------------------------------------------------------------------
* Bench clock, 5 MHz
* ---------------------------------------------------------------------------
Vclk  clksrc  0  pulse(0 {vdd} 10n 1n 1n 99n 200n)
Rclk  clksrc  clk  100

Xclk  vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db stb clock_gen

* ---------------------------------------------------------------------------
* Four-channel gate load
* ---------------------------------------------------------------------------
* Gate charge of one clock edge on the extracted front_end and the back_end
* schematic, the larger of 0.15 and 0.75 V inputs at ff_cold, four channels
* and the 50 fF top-level wire estimate of each net:
*
*   net     front end   back end
*   P1      61 fF        9 fF
*   P1D     71 fF       16 fF
*   P2      67 fF       10 fF
*   P2D      1 fF       21 fF
*   P1DB    42 fF        0
*   STB      0          11 fF
*
* P1B, P2B and P2DB reach no gate in either cell (under 1 fF of wire). The
* Hadamard generator's clock input on LCLK (P2B) is not included.
.param lp1={4*70f+50f}  lp1d={4*87f+50f}  lp2={4*77f+50f}  lp2d={4*22f+50f}
.param lp1b={4*1f+50f}  lp1db={4*42f+50f} lp2b={4*1f+50f}  lp2db={4*1f+50f}
.param lstb={4*11f+50f}
Cl_p1    p1    0  {lp1}
Cl_p1d   p1d   0  {lp1d}
Cl_p2    p2    0  {lp2}
Cl_p2d   p2d   0  {lp2d}
Cl_p1b   p1b   0  {lp1b}
Cl_p1db  p1db  0  {lp1db}
Cl_p2b   p2b   0  {lp2b}
Cl_p2db  p2db  0  {lp2db}
Cl_stb   stb   0  {lstb}

.tran 20p 420n

* ---------------------------------------------------------------------------
* Switch turn-on and turn-off instants
* ---------------------------------------------------------------------------
* An NMOS gate counts as on above a quarter of the supply and a PMOS gate
* below three quarters, roughly where each switch starts to conduct.
.meas tran on_p1          when v(p1)=lo rise=1 td=200n
.meas tran off_p1         when v(p1)=lo fall=1 td=300n
.meas tran on_p1d         when v(p1d)=lo rise=1 td=200n
.meas tran off_p1d        when v(p1d)=lo fall=1 td=300n
.meas tran on_p1b         when v(p1b)=hi fall=1 td=200n
.meas tran off_p1b        when v(p1b)=hi rise=1 td=300n
.meas tran on_p1db        when v(p1db)=hi fall=1 td=200n
.meas tran off_p1db       when v(p1db)=hi rise=1 td=300n
.meas tran on_p2          when v(p2)=lo rise=1 td=300n
.meas tran off_p2         when v(p2)=lo fall=1 td=200n
.meas tran on_p2d         when v(p2d)=lo rise=1 td=300n
.meas tran off_p2d        when v(p2d)=lo fall=1 td=200n
.meas tran on_p2b         when v(p2b)=hi fall=1 td=300n
.meas tran off_p2b        when v(p2b)=hi rise=1 td=200n
.meas tran on_p2db        when v(p2db)=hi fall=1 td=300n
.meas tran off_p2db       when v(p2db)=hi rise=1 td=200n

* ---------------------------------------------------------------------------
* Gaps
* ---------------------------------------------------------------------------
.meas tran gap21_ns param='(min(min(on_p1, on_p1d), min(on_p1b, on_p1db)) - max(max(off_p2, off_p2d), max(off_p2b, off_p2db)))*1e9'
.meas tran gap12_ns param='(min(min(on_p2, on_p2d), min(on_p2b, on_p2db)) - max(max(off_p1, off_p1d), max(off_p1b, off_p1db)))*1e9'
.meas tran gap_min_ns param='min(gap21_ns, gap12_ns)'

* delayed phases against their own phase
.meas tran delay_p1d_ns param='(off_p1d - off_p1)*1e9'
.meas tran delay_p2d_ns param='(off_p2d - off_p2)*1e9'

* ---------------------------------------------------------------------------
* Edges, 20 to 80 percent
* ---------------------------------------------------------------------------
.meas tran tr_p1    trig v(p1) val=e20 rise=1 td=200n targ v(p1) val=e80 rise=1 td=200n
.meas tran tf_p1    trig v(p1) val=e80 fall=1 td=200n targ v(p1) val=e20 fall=1 td=200n
.meas tran tr_p1d   trig v(p1d) val=e20 rise=1 td=200n targ v(p1d) val=e80 rise=1 td=200n
.meas tran tf_p1d   trig v(p1d) val=e80 fall=1 td=200n targ v(p1d) val=e20 fall=1 td=200n
.meas tran tr_p2    trig v(p2) val=e20 rise=1 td=200n targ v(p2) val=e80 rise=1 td=200n
.meas tran tf_p2    trig v(p2) val=e80 fall=1 td=200n targ v(p2) val=e20 fall=1 td=200n
.meas tran tr_p2d   trig v(p2d) val=e20 rise=1 td=200n targ v(p2d) val=e80 rise=1 td=200n
.meas tran tf_p2d   trig v(p2d) val=e80 fall=1 td=200n targ v(p2d) val=e20 fall=1 td=200n
.meas tran tr_p1b   trig v(p1b) val=e20 rise=1 td=200n targ v(p1b) val=e80 rise=1 td=200n
.meas tran tf_p1b   trig v(p1b) val=e80 fall=1 td=200n targ v(p1b) val=e20 fall=1 td=200n
.meas tran tr_p1db  trig v(p1db) val=e20 rise=1 td=200n targ v(p1db) val=e80 rise=1 td=200n
.meas tran tf_p1db  trig v(p1db) val=e80 fall=1 td=200n targ v(p1db) val=e20 fall=1 td=200n
.meas tran tr_p2b   trig v(p2b) val=e20 rise=1 td=200n targ v(p2b) val=e80 rise=1 td=200n
.meas tran tf_p2b   trig v(p2b) val=e80 fall=1 td=200n targ v(p2b) val=e20 fall=1 td=200n
.meas tran tr_p2db  trig v(p2db) val=e20 rise=1 td=200n targ v(p2db) val=e80 rise=1 td=200n
.meas tran tf_p2db  trig v(p2db) val=e80 fall=1 td=200n targ v(p2db) val=e20 fall=1 td=200n
.meas tran tr_stb   trig v(stb) val=e20 rise=1 td=200n targ v(stb) val=e80 rise=1 td=200n
.meas tran tf_stb   trig v(stb) val=e80 fall=1 td=200n targ v(stb) val=e20 fall=1 td=200n
.meas tran edge_true   param='max(max(max(max(max(max(max(tr_p1, tr_p1d), tr_p2), tr_p2d), tf_p1), tf_p1d), tf_p2), tf_p2d)'
.meas tran edge_comp   param='max(max(max(max(max(max(max(max(max(tr_p1b, tr_p1db), tr_p2b), tr_p2db), tr_stb), tf_p1b), tf_p1db), tf_p2b), tf_p2db), tf_stb)'
.meas tran edge_max_ns param='max(edge_true, edge_comp)*1e9'

* STB falls with the start of phase 1
.meas tran stb_fall    when v(stb)=hi fall=1 td=200n
.meas tran stb_lead_ns param='(on_p1 - stb_fall)*1e9'

.end
