* ---------------------------------------------------------------------------
* stability_back.inc    second integrator loop gains in phase 2
* ---------------------------------------------------------------------------
* Both loops close inside back_end, so OTA2 is instantiated directly with
* the cell's own capacitor banks and latch. Each loop is cut at an OTA2
* gate. The returned node keeps its load through a replica OTA2, and
* 1 TH chokes hold the DC operating point without closing the loop at AC.

Vbe_refn  be_refn  0  0.40
Vbe_vg    be_vgdc  0  0.05
Vbe_cm    be_vcm   0  0.50

* static copy of the cell
Ibe_ibc   be_ibc   0  10u
* resonator plates grounded and enabled, the OSR 5 load on INT2
Xbe_cell  vdd 0 be_vcm be_vcm be_refn be_refn be_vcm be_ibc vdd 0 vdd 0 0 vdd 0 vdd vdd
+         be_bitc be_bitbc be_dpc be_dnc be_dpbc be_dnbc
+       0 0 vdd 0  back_end
Vbe_vgpc  xbe_cell.vgp  0  0.05
Vbe_vgnc  xbe_cell.vgn  0  0.05
Bbe_cmc   xbe_cell.cmfb 0  V = v(xbe_cell.bn)

* ---------------------------------------------------------------------------
* Differential loop, cut at the OTA2 gates
* ---------------------------------------------------------------------------
Ibe_ib1   be_ib1  0  10u
Ibe_ib1r  be_ib1r 0  10u
Vbe_injp  be_vip1  be_vgdc  dc 0 ac 0.5
Vbe_injm  be_vim1  be_vgdc  dc 0 ac 0.5 180
Xbe_ota1  vdd 0 be_vip1 be_vim1 be_op1 be_om1 be_cs1 be_bn1 be_ib1 back_ota2
Xbe_rep1  vdd 0 be_fbn1 be_fbp1 be_rop1 be_rom1 be_cs1 be_bn1r be_ib1r back_ota2

* phase 2 network, switch on-resistances from the switches bench at ss_cold
Xbe_cip1  be_fbp1  be_op1   back_bank22
Xbe_cin1  be_fbn1  be_om1   back_bank22
Rbe_vgp1  be_fbp1  be_tp1   450
Rbe_vgn1  be_fbn1  be_tn1   450
Xbe_cap1  be_tp1   be_ap1   back_bank11
Xbe_can1  be_tn1   be_an1   back_bank11
Xbe_cbp1  be_tp1   be_bp1   back_bank2
Xbe_cbn1  be_tn1   be_bn1x  back_bank2
Rbe_ap1   be_ap1   be_refn  500
Rbe_an1   be_an1   be_refn  500
Rbe_bp1   be_bp1   be_refn  500
Rbe_bn1   be_bn1x  be_refn  500
Lbe_fbp1  be_fbp1  be_vgdc  1e12
Lbe_fbn1  be_fbn1  be_vgdc  1e12

* CMFB capacitors in phase 2 and the latch in reset
Xbe_ccp1  be_cs1   be_op1   back_bank2
Xbe_ccn1  be_cs1   be_om1   back_bank2
Xbe_crp1  be_cs1   be_op1   back_bank1
Xbe_crn1  be_cs1   be_om1   back_bank1
Xbe_lat1  vdd 0 be_op1 be_om1 vdd be_q1 be_qb1  back_latch
Bbe_srv1  be_srv1  0  V = v(be_bn1) + 10*(0.5*(v(be_op1)+v(be_om1)) - 0.5)
Lbe_srv1  be_srv1  be_cs1  1e12
Cbe_rol1  be_rop1  0  1p
Cbe_rom1  be_rom1  0  1p

* loop gain, returned over injected
* The dB and phase measures are not parsed into the save list, so every
* node is saved. A narrower save list would drop other groups' nodes.
Ebe_t1    be_t1  0  be_fbp1 be_fbn1  1
.save all
.meas ac be_ugf_int2  when vdb(be_t1)=0 fall=1
.meas ac be_ph_int2   find vp(be_t1) when vdb(be_t1)=0 fall=1
.meas ac pm_int2_deg  param='180 + be_ph_int2*180/3.14159265'

* ---------------------------------------------------------------------------
* Common-mode loop, cut at the OTA2 CMFB gate
* ---------------------------------------------------------------------------
Ibe_ib2   be_ib2  0  10u
Ibe_ib2r  be_ib2r 0  10u
Xbe_ota2  vdd 0 be_fbn2 be_fbp2 be_op2 be_om2 be_gate2 be_bn2 be_ib2 back_ota2
Xbe_rep2  vdd 0 be_vgdc be_vgdc be_rop2 be_rom2 be_cs2 be_bn2r be_ib2r back_ota2

Xbe_cip2  be_fbp2  be_op2   back_bank22
Xbe_cin2  be_fbn2  be_om2   back_bank22
Rbe_vgp2  be_fbp2  be_tp2   450
Rbe_vgn2  be_fbn2  be_tn2   450
Xbe_cap2  be_tp2   be_ap2   back_bank11
Xbe_can2  be_tn2   be_an2   back_bank11
Xbe_cbp2  be_tp2   be_bp2   back_bank2
Xbe_cbn2  be_tn2   be_bn2x  back_bank2
Rbe_ap2   be_ap2   be_refn  500
Rbe_an2   be_an2   be_refn  500
Rbe_bp2   be_bp2   be_refn  500
Rbe_bn2   be_bn2x  be_refn  500
Lbe_fbp2  be_fbp2  be_vgdc  1e12
Lbe_fbn2  be_fbn2  be_vgdc  1e12

Xbe_ccp2  be_cs2   be_op2   back_bank2
Xbe_ccn2  be_cs2   be_om2   back_bank2
Xbe_crp2  be_cs2   be_op2   back_bank1
Xbe_crn2  be_cs2   be_om2   back_bank1
Xbe_lat2  vdd 0 be_op2 be_om2 vdd be_q2 be_qb2  back_latch
Bbe_srv2  be_srv2  0  V = v(be_bn2) + 10*(0.5*(v(be_op2)+v(be_om2)) - 0.5)
Lbe_srv2  be_srv2  be_gdc2  1e12
Cbe_gdc2  be_gdc2  0  1
Vbe_injc  be_gate2 be_gdc2  dc 0 ac 1
Lbe_cs2   be_cs2   be_gdc2  1e12
Cbe_rol2  be_rop2  0  1p
Cbe_rom2  be_rom2  0  1p

* a rising CMFB gate pulls the outputs down, so the loop gain is -v(cs)
Ebe_t2    be_t2  0  be_cs2 0  -1
.meas ac be_ugf_cm2   when vdb(be_t2)=0 fall=1
.meas ac be_ph_cm2    find vp(be_t2) when vdb(be_t2)=0 fall=1
.meas ac pm_cm2_deg   param='180 + be_ph_cm2*180/3.14159265'
