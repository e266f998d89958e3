ota1_offset: chopped OTA1 residual input offset from the INT1 drift at zero input
* ---------------------------------------------------------------------------
* ota1_offset.sp    INT1 drift with zero input, chopped OTA1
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
Rp1    p1_s    p1     100
Rp1b   p1b_s   p1b    100
Rp1d   p1d_s   p1d    100
Rp1db  p1db_s  p1db   100
Rp2    p2_s    p2     100
Rp2b   p2b_s   p2b    100
Rp2d   p2d_s   p2d    100
Rp2db  p2db_s  p2db   100
Rh     vdd     h      100
Rhb    hb      0      100

* chopper phase at fclk/2, changing at the start of phase 1
Vchd   chd_s   0  PULSE(0 {vdd} 0 1n 1n 199n 400n)
Rchd   chd_s   chd    100

* ---------------------------------------------------------------------------
* Break-before-make chopper phases, as built in the channel
* ---------------------------------------------------------------------------
.include ../circuit/channel.sp

Xchdb  vdd 0 chd     chdb     channel_driver
Xnora  vdd 0 chdb    chopb    nchop    channel_nor
Xnorb  vdd 0 chd     chop     nchopb   channel_nor
Xba    vdd 0 nchop   chopi    channel_driver
Xca    vdd 0 chopi   chop     channel_driver
Xbb    vdd 0 nchopb  chopbi   channel_driver
Xcb    vdd 0 chopbi  chopb    channel_driver
Cw_chop   chop   0  8f
Cw_chopb  chopb  0  8f

* ---------------------------------------------------------------------------
* DAC pattern +1 -1 -1 +1, orthogonal to the chopper
* ---------------------------------------------------------------------------
* The pattern sums to zero over four clocks, so it adds no drift, and the
* output swings only +-91 mV differential. Its product with the chopper sign
* also sums to zero, so a chopper-phase error of the DAC adds none either.
* Each period opens with the fall of the last +1, so DP is high for the first
* nanosecond of the run, while the start state is still held.
Vdp    dp_s    0  PWL(0 {vdd} 1n 0 102n 0 103n {vdd} 200n {vdd} 201n 0 702n 0 703n {vdd} 800n {vdd} r=0)
Vdpb   dpb_s   0  PWL(0 0 1n {vdd} 102n {vdd} 103n 0 200n 0 201n {vdd} 702n {vdd} 703n 0 800n 0 r=0)
Vdn    dn_s    0  PWL(0 0 302n 0 303n {vdd} 400n {vdd} 401n 0 502n 0 503n {vdd} 600n {vdd} 601n 0 800n 0 r=0)
Vdnb   dnb_s   0  PWL(0 {vdd} 302n {vdd} 303n 0 400n 0 401n {vdd} 502n {vdd} 503n 0 600n 0 601n {vdd} 800n {vdd} r=0)
Rdp    dp_s    dp     100
Rdpb   dpb_s   dpb    100
Rdn    dn_s    dn     100
Rdnb   dnb_s   dnb    100

* ---------------------------------------------------------------------------
* References, bias and zero input
* ---------------------------------------------------------------------------
Vrefp  refp_s  0  1.40
Vrefn  refn_s  0  0.40
Vvcm   vcm_s   0  0.50
Rrefp  refp_s  refp  10
Rrefn  refn_s  refn  10
Rvcm   vcm_s   vcm   100
Ib     ib      0  10u

Vin    in_s    0  0.45
Rinp   in_s    inp   50
Rinn   in_s    inn   50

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

* ---------------------------------------------------------------------------
* Run, 4 clocks to settle and 48 clocks of drift
* ---------------------------------------------------------------------------
* The output is read late in phase 1 of clocks 4 and 52, at the same point of
* the DAC pattern and the same chopper phase. Each clock moves the
* differential output by Cs1/Ci1 = 1/11 of the differential input.
.control
set num_threads=1
save outp outn
tran 0.5n 10.5u 0 2n
let vout = v(outp) - v(outn)
meas tran start find vout at=896n
meas tran end   find vout at=10496n
let offset_uv = 1e6*11*(end - start)/48
echo "offset_uv = $&offset_uv"
rusage time tranpoints
.endc
.end
