sampling: Hadamard switch and sampling network distortion at 19.53 kHz
* ---------------------------------------------------------------------------
* sampling.sp    charge sampled on Cs1 with the loop running
* ---------------------------------------------------------------------------
.param vdd=1.8
.options reltol=1e-5 vntol=1e-7

Vdd  vdd  0  {vdd}

* ---------------------------------------------------------------------------
* Clocks, 5 MHz, 1 ns edges, 100 ohm drivers
* ---------------------------------------------------------------------------
Vp1    p1_s    0  PULSE(0 {vdd} 2n   1n 1n 95n 200n)
Vp1b   p1b_s   0  PULSE({vdd} 0 2n   1n 1n 95n 200n)
Vp1d   p1d_s   0  PULSE(0 {vdd} 2n   1n 1n 97n 200n)
Vp1db  p1db_s  0  PULSE({vdd} 0 2n   1n 1n 97n 200n)
Vp2    p2_s    0  PULSE(0 {vdd} 102n 1n 1n 95n 200n)
Vp2b   p2b_s   0  PULSE({vdd} 0 102n 1n 1n 95n 200n)
Vp2d   p2d_s   0  PULSE(0 {vdd} 102n 1n 1n 97n 200n)
Vp2db  p2db_s  0  PULSE({vdd} 0 102n 1n 1n 97n 200n)
Vchop  chop_s  0  PULSE({vdd} 0 200n 1n 1n 199n 400n)
Vchopb chopb_s 0  PULSE(0 {vdd} 200n 1n 1n 199n 400n)
Rp1    p1_s    p1     100
Rp1b   p1b_s   p1b    100
Rp1d   p1d_s   p1d    100
Rp1db  p1db_s  p1db   100
Rp2    p2_s    p2     100
Rp2b   p2b_s   p2b    100
Rp2d   p2d_s   p2d    100
Rp2db  p2db_s  p2db   100
Rchop  chop_s  chop   100
Rchopb chopb_s chopb  100

* Hadamard element, toggled every 16 clocks at the start of phase 2
Vh     h_s     0  PULSE({vdd} 0 3202n 1n 1n 3199n 6400n)
Vhb    hb_s    0  PULSE(0 {vdd} 3202n 1n 1n 3199n 6400n)
Rh     h_s     h      100
Rhb    hb_s    hb     100

* ---------------------------------------------------------------------------
* References, bias and input
* ---------------------------------------------------------------------------
Vrefp  refp_s  0  1.40
Vrefn  refn_s  0  0.40
Vvcm   vcm_s   0  0.50
Rrefp  refp_s  refp  10
Rrefn  refn_s  refn  10
Rvcm   vcm_s   vcm   100
Ib     ib      0  10u

* 5 MHz/256, -6 dBFS
Vinp   inp_s   0  SIN(0.45  0.25 19.53125k)
Vinn   inn_s   0  SIN(0.45 -0.25 19.53125k)
Rinp   inp_s   inp  50
Rinn   inn_s   inn  50

* ---------------------------------------------------------------------------
* Integrator under test and next stage
* ---------------------------------------------------------------------------
* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM. signoff supplies
* only the cells that a deck instantiates, and drops this file's back_end.
.include $ROOT/circuit/back_end.sp
Xfe  vdd 0 inp inn refp refn vcm ib h hb chop chopb p1 p1b p1d p1db
+    p2 p2b p2d p2db dp dn dpb dnb outp outn tp_fe tn_fe  front_end
Xrfe  tp_fe tn_fe vcm vcm p1d p2d p2db 0 vdd 0  back_resonator

XS1  outp  p1  ca1  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2  outn  p1  ca2  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3  ca1   p2  vcm  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4  ca2   p2  vcm  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCa1 ca1   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCa2 ca2   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3

* ---------------------------------------------------------------------------
* First-order loop around INT1
* ---------------------------------------------------------------------------
* The bit is the sign of the INT1 output, taken at the start of phase 1 and
* gated by P2D, so that the DAC toggles as in the converter.
Vstrobe strobe 0  PULSE(0 1 3n 0.5n 0.5n 4n 200n)
.model fe_strobe sw vt=0.5 vh=0.1 ron=100 roff=1e15
Bsign  sign  0  V = {vdd}*0.5*(1 + tanh(2000*(v(outp)-v(outn))))
Sbit   sign  bit  strobe 0 fe_strobe
Cbit   bit   0  1p
Bdp    dp_s   0  V = v(p2d_s)*v(bit)/{vdd}
Bdn    dn_s   0  V = v(p2d_s)*(1 - v(bit)/{vdd})
Bdpb   dpb_s  0  V = {vdd} - v(dp_s)
Bdnb   dnb_s  0  V = {vdd} - v(dn_s)
Rdp    dp_s   dp    100
Rdn    dn_s   dn    100
Rdpb   dpb_s  dpb   100
Rdnb   dnb_s  dnb   100

* ---------------------------------------------------------------------------
* Initial state
* ---------------------------------------------------------------------------
* The summing nodes, outputs and CMFB node have no DC path, so bench switches
* hold them until 50 ns.
Vinit  init  0  PWL(0 1 50n 1 51n 0)
.model fe_init sw vt=0.5 vh=0.1 ron=10 roff=1e15
Vsum0  sum0  0  0.45
Vout0  out0  0  0.50
Bcm0   cm0   0  V = v(xfe.nref) + v(out0) - v(vcm)
S1  xfe.sump  sum0  init 0 fe_init
S2  xfe.sumn  sum0  init 0 fe_init
S3  outp      out0  init 0 fe_init
S4  outn      out0  init 0 fe_init
S5  xfe.cmc   cm0   init 0 fe_init
.ic v(bit)=0

* ---------------------------------------------------------------------------
* Run, 4 clocks to settle and one tone period of 256 clocks
* ---------------------------------------------------------------------------
* The charge on the top plates is frozen from 101 ns to 102 ns of every
* clock, and the post script reads it there. The clock edges are breakpoints
* and reltol 1e-5 holds the step; a 5 ns step limit read the same THD as
* 0.5 ns at ss_hot (-78.21 dBc) in 447 CPU seconds against 761 s. reltol
* 1e-4 moved it by 0.45 dB and a 300 fC charge tolerance by 2.2 dB, so
* neither is taken.
.control
set num_threads=1
save tp_fe xfe.bp tn_fe xfe.bn h outp outn
tran 0.5n 52.1u 0 5n
let vcs = v(xfe.bp) - v(tp_fe) - v(xfe.bn) + v(tn_fe)
let vout = v(outp) - v(outn)
meas tran vout_max max vout
meas tran vout_min min vout
wrdata sampling.dat vcs v(h)
.endc
.end
