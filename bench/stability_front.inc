* ---------------------------------------------------------------------------
* stability_front.inc    first integrator loop gains in phase 2
* ---------------------------------------------------------------------------
* The differential loop is cut inside a front_end copy held in phase 2 with
* both chopper phases low, which opens the input and output choppers. The
* OTA1 gates are driven by the bench, a bench NMOS sized as one output
* chopper switch joins each OTA1 output to its integrator output, and the
* loop returns at the summing nodes. The CMFB loop closes inside front_end,
* so OTA1 is instantiated directly with a copy of the CMFB capacitors and
* cut at its CMFB input. 1 Gohm resistors and a 1 GH choke hold the DC
* operating points without closing the loops at AC.

* The drawn front_end is extracted flat, so fe_ota1 for the common-mode loop
* comes from the schematic file. signoff drops that file's front_end copy.
.include $ROOT/circuit/front_end.sp

Vfe_vcm    fe_vcm    0  0.50
Vfe_vin    fe_vin    0  0.45
Vfe_refp   fe_refp   0  1.40
Vfe_refn   fe_refn   0  0.40
Vfe_sum0   fe_sum0   0  0.45
Ife_ib     fe_ib     0  10u

* ---------------------------------------------------------------------------
* Differential loop
* ---------------------------------------------------------------------------
* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM
Xfe  vdd 0 fe_vin fe_vin fe_refp fe_refn fe_vcm fe_ib vdd 0 0 0
+    0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd fe_outp fe_outn tp_fe tn_fe  front_end
Xrfe  tp_fe tn_fe fe_vcm fe_vcm 0 vdd 0 0 vdd 0  back_resonator

* injection, 1 V differential
Vfe_injp   xfe.ga  fe_sum0  DC 0 AC 0.5
Vfe_injn   xfe.gb  fe_sum0  DC 0 AC 0.5 180

* output chopper stand-in
XMfe_chp   xfe.oa  vdd  fe_outp  0  sky130_fd_pr__nfet_01v8  w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfe_chn   xfe.ob  vdd  fe_outn  0  sky130_fd_pr__nfet_01v8  w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* next stage, sampling switch open in phase 2
XMfe_sp    fe_outp  0  fe_cap  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfe_sn    fe_outn  0  fe_can  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCfe_ap    fe_cap   0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCfe_an    fe_can   0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
Rfe_cap    fe_cap   fe_vcm  1g
Rfe_can    fe_can   fe_vcm  1g

* DC paths for the summing nodes and the CMFB node
Rfe_sump   xfe.sump  fe_sum0  1g
Rfe_sumn   xfe.sumn  fe_sum0  1g
Bfe_cmdc   fe_cmdc   0  V = v(xfe.nref) + 0.5*(v(xfe.oa)+v(xfe.ob)) - v(fe_vcm)
Rfe_cmc    xfe.cmc   fe_cmdc  1g

* loop gain
Efe_tdiff  fe_tdiff  0  xfe.sumn xfe.sump  1

* ---------------------------------------------------------------------------
* Common-mode loop
* ---------------------------------------------------------------------------
Xfe_ota   vdd 0 fe_ga fe_gb fe_oa fe_ob fe_cmd fe_ib xfe.vcp xfe.ncs  fe_ota1

* CMFB capacitors, one refresh capacitor per side in parallel in phase 2
XCfe_cca  fe_oa   fe_cmr  sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85
XCfe_ccb  fe_ob   fe_cmr  sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85
XCfe_cra  fe_rat  fe_rab  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCfe_crb  fe_rbt  fe_rbb  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XMfe_ra1  fe_rat  vdd  fe_oa   0  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfe_ra2  fe_rab  vdd  fe_cmr  0  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfe_rb1  fe_rbt  vdd  fe_ob   0  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfe_rb2  fe_rbb  vdd  fe_cmr  0  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The cut CMFB node keeps the gate load of the folding sinks (280/1 each).
XMfe_ga   fe_fold  fe_cmr  fe_fold  0  sky130_fd_pr__nfet_01v8  w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
XMfe_gb   fe_fold  fe_cmr  fe_fold  0  sky130_fd_pr__nfet_01v8  w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
Vfe_fold  fe_fold  0  0.15
Rfe_cmr   fe_cmr   xfe.nref  1g

* output chopper, Ci1, load and Cs1 on each side
XMfe_oca  fe_oa  vdd  fe_op  0  sky130_fd_pr__nfet_01v8  w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfe_ocb  fe_ob  vdd  fe_on  0  sky130_fd_pr__nfet_01v8  w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCfe_cip  fe_sp  fe_op  sky130_fd_pr__cap_mim_m3_1  w=74 l=74
XCfe_cin  fe_sn  fe_on  sky130_fd_pr__cap_mim_m3_1  w=74 l=74
XCfe_lp   fe_op  0      sky130_fd_pr__cap_mim_m3_1  w=2 l=2
XCfe_ln   fe_on  0      sky130_fd_pr__cap_mim_m3_1  w=2 l=2
XMfe_ica  fe_sp  vdd  fe_ga  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfe_icb  fe_sn  vdd  fe_gb  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfe_tpa  fe_sp  vdd  fe_tp  0  sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfe_tpb  fe_sn  vdd  fe_tn  0  sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCfe_csp  fe_tp  fe_refp  sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
XCfe_csn  fe_tn  fe_refp  sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
Rfe_sp    fe_sp  fe_sum0  1g
Rfe_sn    fe_sn  fe_sum0  1g

* CMFB drive, DC through the choke and AC through 1 F
Bfe_cmrep  fe_cmrep  0  V = v(xfe.nref) + 0.5*(v(fe_oa)+v(fe_ob)) - v(fe_vcm)
Lfe_cm     fe_cmrep  fe_cmd  1g
Cfe_cm     fe_cmac   fe_cmd  1
Vfe_cmac   fe_cmac   0  DC 0 AC 1

* loop gain
Efe_tcm    fe_tcm    0  0 fe_cmr  1

.save v(fe_tdiff) v(fe_tcm)

* ---------------------------------------------------------------------------
* Phase margins
* ---------------------------------------------------------------------------
.meas ac fe_ugf_int1   when vdb(fe_tdiff)=0
.meas ac fe_ph_int1    find vp(fe_tdiff) when vdb(fe_tdiff)=0
.meas ac fe_ugf_cm1    when vdb(fe_tcm)=0
.meas ac fe_ph_cm1     find vp(fe_tcm) when vdb(fe_tcm)=0
.meas ac fe_dc_int1    find vdb(fe_tdiff) at=1k
.meas ac fe_dc_cm1     find vdb(fe_tcm) at=1k
.meas ac pm_int1_deg   param='180 + fe_ph_int1*180/3.14159265'
.meas ac pm_cm1_deg    param='180 + fe_ph_cm1*180/3.14159265'
