settling: first integrator settling to 0.1% of a full DAC step
* ---------------------------------------------------------------------------
* settling.sp    INT1 settling from the worst state
* ---------------------------------------------------------------------------
.param vdd=1.8
.options reltol=1e-4

Vdd  vdd  0  {vdd}

* ---------------------------------------------------------------------------
* Clocks, 5 MHz, 1 ns edges, 100 ohm drivers
* ---------------------------------------------------------------------------
* Phase 2 of clock 2 and the chopper phase are held to the end of the run, so
* the integrator reaches its own final value with no further clock edge.
Vp1    p1_s    0  PWL(0 0 2n 0 3n {vdd} 98n {vdd} 99n 0 202n 0 203n {vdd} 298n {vdd} 299n 0 402n 0 403n {vdd} 498n {vdd} 499n 0)
Vp1b   p1b_s   0  PWL(0 {vdd} 2n {vdd} 3n 0 98n 0 99n {vdd} 202n {vdd} 203n 0 298n 0 299n {vdd} 402n {vdd} 403n 0 498n 0 499n {vdd})
Vp1d   p1d_s   0  PWL(0 0 2n 0 3n {vdd} 100n {vdd} 101n 0 202n 0 203n {vdd} 300n {vdd} 301n 0 402n 0 403n {vdd} 500n {vdd} 501n 0)
Vp1db  p1db_s  0  PWL(0 {vdd} 2n {vdd} 3n 0 100n 0 101n {vdd} 202n {vdd} 203n 0 300n 0 301n {vdd} 402n {vdd} 403n 0 500n 0 501n {vdd})
Vp2    p2_s    0  PWL(0 0 102n 0 103n {vdd} 198n {vdd} 199n 0 302n 0 303n {vdd} 398n {vdd} 399n 0 502n 0 503n {vdd})
Vp2b   p2b_s   0  PWL(0 {vdd} 102n {vdd} 103n 0 198n 0 199n {vdd} 302n {vdd} 303n 0 398n 0 399n {vdd} 502n {vdd} 503n 0)
Vp2d   p2d_s   0  PWL(0 0 102n 0 103n {vdd} 200n {vdd} 201n 0 302n 0 303n {vdd} 400n {vdd} 401n 0 502n 0 503n {vdd})
Vp2db  p2db_s  0  PWL(0 {vdd} 102n {vdd} 103n 0 200n 0 201n {vdd} 302n {vdd} 303n 0 400n 0 401n {vdd} 502n {vdd} 503n 0)
Vchop  chop_s  0  PWL(0 {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd})
Vchopb chopb_s 0  PWL(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0)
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
Rh     vdd     h      100
Rhb    hb      0      100

* DAC select, clocks 0 and 2 (dx) or clock 1 (dy)
Vdx    dx_s    0  PWL(0 0 102n 0 103n {vdd} 200n {vdd} 201n 0 502n 0 503n {vdd})
Vdxb   dxb_s   0  PWL(0 {vdd} 102n {vdd} 103n 0 200n 0 201n {vdd} 502n {vdd} 503n 0)
Vdy    dy_s    0  PWL(0 0 302n 0 303n {vdd} 400n {vdd} 401n 0)
Vdyb   dyb_s   0  PWL(0 {vdd} 302n {vdd} 303n 0 400n 0 401n {vdd})
Rdx    dx_s    dx     100
Rdxb   dxb_s   dxb    100
Rdy    dy_s    dy     100
Rdyb   dyb_s   dyb    100

* ---------------------------------------------------------------------------
* References, bias and inputs
* ---------------------------------------------------------------------------
Vrefp  refp_s  0  1.40
Vrefn  refn_s  0  0.40
Vvcm   vcm_s   0  0.50
Rrefp  refp_s  refp  10
Rrefn  refn_s  refn  10
Rvcm   vcm_s   vcm   100
Iba    iba     0  10u
Ibb    ibb     0  10u

* Full-scale input is sampled in clock 2 only.
Vinpa  inpa_s  0  PWL(0 0.45 300n 0.45 301n -0.05)
Vinna  inna_s  0  PWL(0 0.45 300n 0.45 301n 0.95)
Vinpb  inpb_s  0  PWL(0 0.45 300n 0.45 301n 0.95)
Vinnb  innb_s  0  PWL(0 0.45 300n 0.45 301n -0.05)
Rinpa  inpa_s  inpa  50
Rinna  inna_s  inna  50
Rinpb  inpb_s  inpb  50
Rinnb  innb_s  innb  50

* ---------------------------------------------------------------------------
* Integrators under test
* ---------------------------------------------------------------------------
* Copy a starts at the swing limit (+0.40 V) and steps down by the full DAC
* step. Copy b steps up by the full DAC step and ends at the limit.
* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM. signoff supplies
* only the cells that a deck instantiates, and drops this file's back_end.
.include $ROOT/circuit/back_end.sp
Xfea  vdd 0 inpa inna refp refn vcm iba h hb chop chopb p1 p1b p1d p1db
+     p2 p2b p2d p2db dx dy dxb dyb outpa outna tp_fea tn_fea  front_end
Xrfea  tp_fea tn_fea vcm vcm p1d p2d p2db 0 vdd 0  back_resonator
Xfeb  vdd 0 inpb innb refp refn vcm ibb h hb chop chopb p1 p1b p1d p1db
+     p2 p2b p2d p2db dy dx dyb dxb outpb outnb tp_feb tn_feb  front_end
Xrfeb  tp_feb tn_feb vcm vcm p1d p2d p2db 0 vdd 0  back_resonator

* next stage, Ca2 = 1.1 pF per side sampled in phase 1
XSa1  outpa  p1  capa1  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSa2  outna  p1  capa2  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSa3  capa1  p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSa4  capa2  p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCa1  capa1  0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCa2  capa2  0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XSb1  outpb  p1  capb1  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSb2  outnb  p1  capb2  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSb3  capb1  p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSb4  capb2  p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCb1  capb1  0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCb2  capb2  0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3

* ---------------------------------------------------------------------------
* Initial state
* ---------------------------------------------------------------------------
* The summing nodes, outputs and CMFB node have no DC path, so bench switches
* hold them at the start state until 50 ns, in phase 1 of clock 0.
Vinit  init  0  PWL(0 1 50n 1 51n 0)
.model fe_init sw vt=0.5 vh=0.1 ron=10 roff=1e15
Vsum   sum0   0  0.45
Vopa0  opa0   0  0.70
Vona0  ona0   0  0.30
Vopb0  opb0   0  0.609
Vonb0  onb0   0  0.391
Bcma0  cma0   0  V = v(xfea.nref) + 0.5*(v(opa0)+v(ona0)) - v(vcm)
Bcmb0  cmb0   0  V = v(xfeb.nref) + 0.5*(v(opb0)+v(onb0)) - v(vcm)
S1  xfea.sump  sum0   init 0 fe_init
S2  xfea.sumn  sum0   init 0 fe_init
S3  outpa      opa0   init 0 fe_init
S4  outna      ona0   init 0 fe_init
S5  xfea.cmc   cma0   init 0 fe_init
S6  xfeb.sump  sum0   init 0 fe_init
S7  xfeb.sumn  sum0   init 0 fe_init
S8  outpb      opb0   init 0 fe_init
S9  outnb      onb0   init 0 fe_init
S10 xfeb.cmc   cmb0   init 0 fe_init

* ---------------------------------------------------------------------------
* Run and measure, phase 2 of clock 2 starts at 502 ns
* ---------------------------------------------------------------------------
* The final value is read at 897 ns, after 395 ns of phase 2, so a slow
* doublet tail of the cascode boost counts against the settling time. A
* normal phase 2 ends at 597 ns, and the error left there is printed too.
.control
set num_threads=1
save outpa outna outpb outnb xfea.sump xfea.sumn xfeb.sump xfeb.sumn
tran 0.05n 900n 0 0.2n
let vda = v(outpa) - v(outna)
let vdb = v(outpb) - v(outnb)
meas tran finala find vda at=897n
meas tran finalb find vdb at=897n
meas tran starta find vda at=500n
meas tran startb find vdb at=500n
meas tran enda find vda at=597n
meas tran endb find vdb at=597n
let band = 0.001*2/11
let erra = abs(vda - finala)
let errb = abs(vdb - finalb)
meas tran lasta when erra=band fall=last from=502n to=897n
meas tran lastb when errb=band fall=last from=502n to=897n
let settle_ns = (max(lasta, lastb) - 502n)*1e9
let step_a_v = finala - starta
let step_b_v = finalb - startb
let left_a_uv = (enda - finala)*1e6
let left_b_uv = (endb - finalb)*1e6
print step_a_v step_b_v starta finalb
print left_a_uv left_b_uv

* INT1 outputs and summing nodes over the P2D kick, per side
meas tran opa_lo min v(outpa) from=502n to=540n
meas tran opa_hi max v(outpa) from=502n to=540n
meas tran ona_lo min v(outna) from=502n to=540n
meas tran ona_hi max v(outna) from=502n to=540n
meas tran opb_lo min v(outpb) from=502n to=540n
meas tran opb_hi max v(outpb) from=502n to=540n
meas tran onb_lo min v(outnb) from=502n to=540n
meas tran onb_hi max v(outnb) from=502n to=540n
let kick_lo_v = min(min(opa_lo, ona_lo), min(opb_lo, onb_lo))
let kick_hi_v = max(max(opa_hi, ona_hi), max(opb_hi, onb_hi))
meas tran spa_lo min v(xfea.sump) from=502n to=540n
meas tran spa_hi max v(xfea.sump) from=502n to=540n
meas tran sna_lo min v(xfea.sumn) from=502n to=540n
meas tran sna_hi max v(xfea.sumn) from=502n to=540n
meas tran spb_lo min v(xfeb.sump) from=502n to=540n
meas tran spb_hi max v(xfeb.sump) from=502n to=540n
meas tran snb_lo min v(xfeb.sumn) from=502n to=540n
meas tran snb_hi max v(xfeb.sumn) from=502n to=540n
let sum_lo_v = min(min(spa_lo, sna_lo), min(spb_lo, snb_lo))
let sum_hi_v = max(max(spa_hi, sna_hi), max(spb_hi, snb_hi))
print kick_lo_v kick_hi_v sum_lo_v sum_hi_v

print settle_ns
.endc
.end
