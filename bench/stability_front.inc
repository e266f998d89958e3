* ---------------------------------------------------------------------------
* stability_front.inc    first integrator loop gains in phase 2
* ---------------------------------------------------------------------------
* The drawn front_end is extracted flat, so neither loop can be cut inside
* the cell. Each loop is driven in one copy and returned in a second copy
* that holds the same operating point. 1 GH chokes hold the DC operating
* points without closing the loops at AC. Leakage reaches 0.4 nA on a summing
* node at ss_hot, so a 1 Gohm resistor would leave it near 0.06 V.

Vfe_vcm    fe_vcm    0  0.50
Vfe_vin    fe_vin    0  0.45
Vfe_refp   fe_refp   0  1.40
Vfe_refn   fe_refn   0  0.40
Vfe_sum0   fe_sum0   0  0.45
Ife_ib     fe_ib     0  10u
Ife_ibl    fe_ibl    0  10u
Ife_ibc    fe_ibc    0  10u
Ife_ibr    fe_ibr    0  10u

* ---------------------------------------------------------------------------
* Differential loop
* ---------------------------------------------------------------------------
* Both chopper phases are low in copies fe and fl, which opens the cell's
* own choppers. Bench NMOS sized as the chopper switches take their place,
* so the loop is cut between the summing nodes and the input chopper.

* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM
Xfe  vdd 0 fe_vin fe_vin fe_refp fe_refn fe_vcm fe_ib vdd 0 0 0
+    0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd fe_outp fe_outn tp_fe tn_fe  front_end
Xrfe  tp_fe tn_fe fe_vcm fe_vcm 0 vdd 0 0 vdd 0  back_resonator

* injection, 1 V differential, through the input chopper to the OTA1 gates
Vfe_injp   fe_injp  fe_sum0  DC 0 AC 0.5
Vfe_injn   fe_injn  fe_sum0  DC 0 AC 0.5 180
XMfe_cip   fe_injp  vdd  xfe.ga  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfe_cin   fe_injn  vdd  xfe.gb  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
Lfe_sump   xfe.sump  fe_sum0  1g
Lfe_sumn   xfe.sumn  fe_sum0  1g
Bfe_cmdc   fe_cmdc   0  V = v(xfe.nref) + 0.5*(v(xfe.oa)+v(xfe.ob)) - v(fe_vcm)
Lfe_cmc    xfe.cmc   fe_cmdc  1g

* return load, the input chopper and the OTA1 gates of copy fl
* Copy fl follows the outputs and CMFB node of copy fe, so its input pair
* loads the summing nodes at the operating point of the loop.
XMfe_crp   xfe.sump  vdd  xfl.ga  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfe_crn   xfe.sumn  vdd  xfl.gb  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfl  vdd 0 fe_vin fe_vin fe_refp fe_refn fe_vcm fe_ibl vdd 0 0 0
+    0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd fe_vcm fe_vcm fe_sum0 fe_sum0  front_end
Efl_oa     xfl.oa   0  xfe.oa   0  1
Efl_ob     xfl.ob   0  xfe.ob   0  1
Efl_cmc    xfl.cmc  0  xfe.cmc  0  1

* loop gain
Efe_tdiff  fe_tdiff  0  xfe.sumn xfe.sump  1

* ---------------------------------------------------------------------------
* Common-mode loop
* ---------------------------------------------------------------------------
* Copy fc runs in phase 2 with its choppers closed, and its CMFB node is
* driven. Copy fr follows the outputs of copy fc, so its CMFB node returns
* the loop through the drawn CMFB capacitors and folding sink gates.
* The injected node also carries the CMFB capacitors of copy fc, which load
* its outputs with 0.3 pF to the injection rather than to the return. On the
* schematic this reads the margin about 2 degrees low.
Xfc  vdd 0 fe_vin fe_vin fe_refp fe_refn fe_vcm fe_ibc vdd 0 vdd 0
+    0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd fc_outp fc_outn tp_fc tn_fc  front_end
Xrfc  tp_fc tn_fc fe_vcm fe_vcm 0 vdd 0 0 vdd 0  back_resonator

* next stage, sampling switch open in phase 2
XMfc_sp    fc_outp  0  fc_cap  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfc_sn    fc_outn  0  fc_can  0  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCfc_ap    fc_cap   0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
XCfc_an    fc_can   0  sky130_fd_pr__cap_mim_m3_1  w=23.3 l=23.3
Rfc_cap    fc_cap   fe_vcm  1g
Rfc_can    fc_can   fe_vcm  1g

* The differential loop of copy fc is open at DC, so an input offset from
* leakage would drive its outputs to a rail.
Lfc_sump   xfc.sump  fe_sum0  1g
Lfc_sumn   xfc.sumn  fe_sum0  1g

* CMFB drive, DC through the choke and AC through 1 F
Bfc_cmrep  fc_cmrep  0  V = v(xfc.nref) + 0.5*(v(xfc.oa)+v(xfc.ob)) - v(fe_vcm)
Lfc_cm     fc_cmrep  xfc.cmc  1g
Cfc_cm     fc_cmac   xfc.cmc  1
Vfc_cmac   fc_cmac   0  DC 0 AC 1

* return copy, OTA1 gates held at the summing-node level
Xfr  vdd 0 fe_vin fe_vin fe_refp fe_refn fe_vcm fe_ibr vdd 0 0 0
+    0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd fe_vcm fe_vcm fe_sum0 fe_sum0  front_end
Efr_oa     xfr.oa   0  xfc.oa   0  1
Efr_ob     xfr.ob   0  xfc.ob   0  1
Vfr_ga     xfr.ga   fe_sum0  0
Vfr_gb     xfr.gb   fe_sum0  0
Efr_cmdc   fr_cmdc  0  xfc.cmc  0  1
Lfr_cmc    fr_cmdc  xfr.cmc  1g

* loop gain
Efe_tcm    fe_tcm    0  0 xfr.cmc  1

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
