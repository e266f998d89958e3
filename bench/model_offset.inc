* ---------------------------------------------------------------------------
* model_offset.inc    channel offsets and DAC coefficients, four channels
* ---------------------------------------------------------------------------
* Needs vdd, res_osr5, front_end, back_resonator, bias_tree and the drivers
* of channel.sp.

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
Vchd   chd_s   0  PULSE(0 {vdd} 0 1n 1n 199n 400n)
Rchd   chd_s   chd    100

* DAC pattern +1 -1 -1 +1, as in the OTA1 offset bench, so that neither the
* pattern nor its product with the chopper sign adds drift
Vdp    dp_s    0  PWL(0 {vdd} 1n 0 102n 0 103n {vdd} 200n {vdd} 201n 0 702n 0 703n {vdd} 800n {vdd} r=0)
Vdpb   dpb_s   0  PWL(0 0 1n {vdd} 102n {vdd} 103n 0 200n 0 201n {vdd} 702n {vdd} 703n 0 800n 0 r=0)
Vdn    dn_s    0  PWL(0 0 302n 0 303n {vdd} 400n {vdd} 401n 0 502n 0 503n {vdd} 600n {vdd} 601n 0 800n 0 r=0)
Vdnb   dnb_s   0  PWL(0 {vdd} 302n {vdd} 303n 0 400n 0 401n {vdd} 502n {vdd} 503n 0 600n 0 601n {vdd} 800n {vdd} r=0)
Rdp    dp_s    dp     100
Rdpb   dpb_s   dpb    100
Rdn    dn_s    dn     100
Rdnb   dnb_s   dnb    100

* ---------------------------------------------------------------------------
* References, bias tree and zero input
* ---------------------------------------------------------------------------
Vrefp  refp_s  0  1.40
Vrefn  refn_s  0  0.40
Rrefp  refp_s  refp  10
Rrefn  refn_s  refn  10
Ibias  vdd     ibias  10u
Xbias  vdd 0 ibias vcm ibf0 ibf1 ibf2 ibf3 vdd vdd vdd vdd  bias_tree

Vin    in_s    0  0.45
Rinp   in_s    inp   50
Rinn   in_s    inn   50

* Resonator on the Cs1 top plates, INT2 held at VCM, in the mode that the
* deck sets with res_osr5: 1 gates it on P2D as in OSR 5, 0 holds it off
* with Cg shorted as in OSR 15, so each mode reads its own channel offsets.
Bgr    gr      0  V = {res_osr5}*v(p2d)
Bgrb   grb     0  V = {res_osr5}*v(p2db) + {1-res_osr5}*{vdd}
Bsh    sh      0  V = {1-res_osr5}*{vdd}

* start state, held by bench switches until 50 ns
Vinit  init  0  PWL(0 1 50n 1 51n 0)
.model fe_init sw vt=0.5 vh=0.1 ron=10 roff=1e15
Vsum0  sum0  0  0.45
Vout0  out0  0  0.50

* ---------------------------------------------------------------------------
* Four channels, each with its own chopper drivers and next-stage load
* ---------------------------------------------------------------------------
* channel 0
Xchdb0  vdd 0 chd      chdb0    channel_driver
Xnora0  vdd 0 chdb0   chopb0   nchop0   channel_nor
Xnorb0  vdd 0 chd      chop0    nchopb0  channel_nor
Xba0    vdd 0 nchop0  chopi0   channel_driver
Xca0    vdd 0 chopi0  chop0    channel_driver
Xbb0    vdd 0 nchopb0 chopbi0  channel_driver
Xcb0    vdd 0 chopbi0 chopb0   channel_driver
Cwc0    chop0   0  8f
Cwcb0   chopb0  0  8f
Xfe0  vdd 0 inp inn refp refn vcm ibf0 h hb chop0 chopb0 p1 p1b p1d p1db
+      p2 p2b p2d p2db dp dn dpb dnb out0p out0n tp_fe0 tn_fe0  front_end
Xrfe0  tp_fe0 tn_fe0 vcm vcm p1d gr grb sh vdd 0  back_resonator
Cwo0p   out0p  0  15f
Cwo0n   out0n  0  15f
XS0a  out0p  p1  ca0p  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0b  out0n  p1  ca0n  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0c  ca0p   p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0d  ca0n   p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCa0p ca0p   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCa0n ca0n   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
Bcm0   cm00   0  V = v(xfe0.nref) + v(out0) - v(vcm)
S0a  xfe0.sump  sum0  init 0 fe_init
S0b  xfe0.sumn  sum0  init 0 fe_init
S0c  out0p      out0  init 0 fe_init
S0d  out0n      out0  init 0 fe_init
S0e  xfe0.cmc   cm00 init 0 fe_init

* channel 1
Xchdb1  vdd 0 chd      chdb1    channel_driver
Xnora1  vdd 0 chdb1   chopb1   nchop1   channel_nor
Xnorb1  vdd 0 chd      chop1    nchopb1  channel_nor
Xba1    vdd 0 nchop1  chopi1   channel_driver
Xca1    vdd 0 chopi1  chop1    channel_driver
Xbb1    vdd 0 nchopb1 chopbi1  channel_driver
Xcb1    vdd 0 chopbi1 chopb1   channel_driver
Cwc1    chop1   0  8f
Cwcb1   chopb1  0  8f
Xfe1  vdd 0 inp inn refp refn vcm ibf1 h hb chop1 chopb1 p1 p1b p1d p1db
+      p2 p2b p2d p2db dp dn dpb dnb out1p out1n tp_fe1 tn_fe1  front_end
Xrfe1  tp_fe1 tn_fe1 vcm vcm p1d gr grb sh vdd 0  back_resonator
Cwo1p   out1p  0  15f
Cwo1n   out1n  0  15f
XS1a  out1p  p1  ca1p  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1b  out1n  p1  ca1n  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1c  ca1p   p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1d  ca1n   p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCa1p ca1p   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCa1n ca1n   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
Bcm1   cm10   0  V = v(xfe1.nref) + v(out0) - v(vcm)
S1a  xfe1.sump  sum0  init 0 fe_init
S1b  xfe1.sumn  sum0  init 0 fe_init
S1c  out1p      out0  init 0 fe_init
S1d  out1n      out0  init 0 fe_init
S1e  xfe1.cmc   cm10 init 0 fe_init

* channel 2
Xchdb2  vdd 0 chd      chdb2    channel_driver
Xnora2  vdd 0 chdb2   chopb2   nchop2   channel_nor
Xnorb2  vdd 0 chd      chop2    nchopb2  channel_nor
Xba2    vdd 0 nchop2  chopi2   channel_driver
Xca2    vdd 0 chopi2  chop2    channel_driver
Xbb2    vdd 0 nchopb2 chopbi2  channel_driver
Xcb2    vdd 0 chopbi2 chopb2   channel_driver
Cwc2    chop2   0  8f
Cwcb2   chopb2  0  8f
Xfe2  vdd 0 inp inn refp refn vcm ibf2 h hb chop2 chopb2 p1 p1b p1d p1db
+      p2 p2b p2d p2db dp dn dpb dnb out2p out2n tp_fe2 tn_fe2  front_end
Xrfe2  tp_fe2 tn_fe2 vcm vcm p1d gr grb sh vdd 0  back_resonator
Cwo2p   out2p  0  15f
Cwo2n   out2n  0  15f
XS2a  out2p  p1  ca2p  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2b  out2n  p1  ca2n  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2c  ca2p   p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2d  ca2n   p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCa2p ca2p   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCa2n ca2n   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
Bcm2   cm20   0  V = v(xfe2.nref) + v(out0) - v(vcm)
S2a  xfe2.sump  sum0  init 0 fe_init
S2b  xfe2.sumn  sum0  init 0 fe_init
S2c  out2p      out0  init 0 fe_init
S2d  out2n      out0  init 0 fe_init
S2e  xfe2.cmc   cm20 init 0 fe_init

* channel 3
Xchdb3  vdd 0 chd      chdb3    channel_driver
Xnora3  vdd 0 chdb3   chopb3   nchop3   channel_nor
Xnorb3  vdd 0 chd      chop3    nchopb3  channel_nor
Xba3    vdd 0 nchop3  chopi3   channel_driver
Xca3    vdd 0 chopi3  chop3    channel_driver
Xbb3    vdd 0 nchopb3 chopbi3  channel_driver
Xcb3    vdd 0 chopbi3 chopb3   channel_driver
Cwc3    chop3   0  8f
Cwcb3   chopb3  0  8f
Xfe3  vdd 0 inp inn refp refn vcm ibf3 h hb chop3 chopb3 p1 p1b p1d p1db
+      p2 p2b p2d p2db dp dn dpb dnb out3p out3n tp_fe3 tn_fe3  front_end
Xrfe3  tp_fe3 tn_fe3 vcm vcm p1d gr grb sh vdd 0  back_resonator
Cwo3p   out3p  0  15f
Cwo3n   out3n  0  15f
XS3a  out3p  p1  ca3p  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3b  out3n  p1  ca3n  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3c  ca3p   p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3d  ca3n   p2  vcm    0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCa3p ca3p   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCa3n ca3n   0   sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
Bcm3   cm30   0  V = v(xfe3.nref) + v(out0) - v(vcm)
S3a  xfe3.sump  sum0  init 0 fe_init
S3b  xfe3.sumn  sum0  init 0 fe_init
S3c  out3p      out0  init 0 fe_init
S3d  out3n      out0  init 0 fe_init
S3e  xfe3.cmc   cm30 init 0 fe_init
* ---------------------------------------------------------------------------
* Run, 4 clocks to settle and 4 clocks of drift
* ---------------------------------------------------------------------------
* The outputs are read by the model late in phase 1 of clocks 4 to 8.
.control
set num_threads=1
save out0p out0n out1p out1n out2p out2n out3p out3n
tran 0.5n 1.7u 0 10n
set wr_singlescale
wrdata offset.txt v(out0p)-v(out0n) v(out1p)-v(out1n) v(out2p)-v(out2n) v(out3p)-v(out3n)
rusage time tranpoints
.endc
