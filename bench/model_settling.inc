* ---------------------------------------------------------------------------
* model_settling.inc    INT1 charge left on Cs1 after a full and a quarter step
* ---------------------------------------------------------------------------
* Three clocks as in the settling bench, except that phase 2 of clock 2 is
* held to 900 ns. The top-plate voltage at 597 ns, where phase 2 normally
* ends, against its value at 897 ns gives the charge that a real clock
* leaves behind.

* ---------------------------------------------------------------------------
* Clocks, 1 ns edges, 100 ohm drivers
* ---------------------------------------------------------------------------
Vp1    p1_s    0  PWL(0 0 2n 0 3n {vdd} 97n {vdd} 98n 0 202n 0 203n {vdd} 297n {vdd} 298n 0 402n 0 403n {vdd} 497n {vdd} 498n 0)
Vp1b   p1b_s   0  PWL(0 {vdd} 2n {vdd} 3n 0 97n 0 98n {vdd} 202n {vdd} 203n 0 297n 0 298n {vdd} 402n {vdd} 403n 0 497n 0 498n {vdd})
Vp1d   p1d_s   0  PWL(0 0 2n 0 3n {vdd} 99n {vdd} 100n 0 202n 0 203n {vdd} 299n {vdd} 300n 0 402n 0 403n {vdd} 499n {vdd} 500n 0)
Vp1db  p1db_s  0  PWL(0 {vdd} 2n {vdd} 3n 0 99n 0 100n {vdd} 202n {vdd} 203n 0 299n 0 300n {vdd} 402n {vdd} 403n 0 499n 0 500n {vdd})
Vp2    p2_s    0  PWL(0 0 102n 0 103n {vdd} 197n {vdd} 198n 0 302n 0 303n {vdd} 397n {vdd} 398n 0 502n 0 503n {vdd})
Vp2b   p2b_s   0  PWL(0 {vdd} 102n {vdd} 103n 0 197n 0 198n {vdd} 302n {vdd} 303n 0 397n 0 398n {vdd} 502n {vdd} 503n 0)
Vp2d   p2d_s   0  PWL(0 0 102n 0 103n {vdd} 199n {vdd} 200n 0 302n 0 303n {vdd} 399n {vdd} 400n 0 502n 0 503n {vdd})
Vp2db  p2db_s  0  PWL(0 {vdd} 102n {vdd} 103n 0 199n 0 200n {vdd} 302n {vdd} 303n 0 399n 0 400n {vdd} 502n {vdd} 503n 0)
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
Ibc    ibc     0  10u

* Clock 2 samples -1.0 V on copy a (full step, 2 V against the reference)
* and +0.5 V on copy c (quarter step).
Vinpa  inpa_s  0  PWL(0 0.45 300n 0.45 301n -0.05)
Vinna  inna_s  0  PWL(0 0.45 300n 0.45 301n 0.95)
Vinpc  inpc_s  0  PWL(0 0.45 300n 0.45 301n 0.70)
Vinnc  innc_s  0  PWL(0 0.45 300n 0.45 301n 0.20)
Rinpa  inpa_s  inpa  50
Rinna  inna_s  inna  50
Rinpc  inpc_s  inpc  50
Rinnc  innc_s  innc  50

* ---------------------------------------------------------------------------
* Integrators under test, both from the +0.40 V swing limit
* ---------------------------------------------------------------------------
* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM
Xfea  vdd 0 inpa inna refp refn vcm iba h hb chop chopb p1 p1b p1d p1db
+     p2 p2b p2d p2db dx dy dxb dyb outpa outna tp_fea tn_fea  front_end
Xrfea  tp_fea tn_fea vcm vcm p1d p2d p2db 0 vdd 0  back_resonator
Xfec  vdd 0 inpc innc refp refn vcm ibc h hb chop chopb p1 p1b p1d p1db
+     p2 p2b p2d p2db dx dy dxb dyb outpc outnc tp_fec tn_fec  front_end
Xrfec  tp_fec tn_fec vcm vcm p1d p2d p2db 0 vdd 0  back_resonator

* next stage, Ca2 = 1.1 pF per side sampled in phase 1
XSa1  outpa  p1  capa1  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSa2  outna  p1  capa2  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSa3  capa1  p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSa4  capa2  p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCa1  capa1  0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCa2  capa2  0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XSc1  outpc  p1  capc1  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSc2  outnc  p1  capc2  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSc3  capc1  p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSc4  capc2  p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCc1  capc1  0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCc2  capc2  0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3

* start state, held by bench switches until 50 ns
Vinit  init  0  PWL(0 1 50n 1 51n 0)
.model fe_init sw vt=0.5 vh=0.1 ron=10 roff=1e15
Vsum   sum0   0  0.45
Vop0   op0    0  0.70
Von0   on0    0  0.30
Bcma0  cma0   0  V = v(xfea.nref) + 0.5*(v(op0)+v(on0)) - v(vcm)
Bcmc0  cmc0   0  V = v(xfec.nref) + 0.5*(v(op0)+v(on0)) - v(vcm)
S1  xfea.sump  sum0   init 0 fe_init
S2  xfea.sumn  sum0   init 0 fe_init
S3  outpa      op0    init 0 fe_init
S4  outna      on0    init 0 fe_init
S5  xfea.cmc   cma0   init 0 fe_init
S6  xfec.sump  sum0   init 0 fe_init
S7  xfec.sumn  sum0   init 0 fe_init
S8  outpc      op0    init 0 fe_init
S9  outnc      on0    init 0 fe_init
S10 xfec.cmc   cmc0   init 0 fe_init

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set num_threads=1
save outpa outna outpc outnc tp_fea tn_fea tp_fec tn_fec
tran 0.2n 900n 0 1n
set wr_singlescale
wrdata settling.txt v(outpa)-v(outna) v(outpc)-v(outnc) v(tp_fea)-v(tn_fea) v(tp_fec)-v(tn_fec)
.endc
