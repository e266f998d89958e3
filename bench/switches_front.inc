* ---------------------------------------------------------------------------
* switches_front.inc    front_end signal switch on-resistance
* ---------------------------------------------------------------------------
* Each switch sees 10 mV between a bench-driven port and a bench-driven inner
* node, and its resistance is 10 mV over the current. Copies a and b hold
* phase 1 with H and CHOP high and low, copies c and d hold phase 2 with DP
* and DN.

* signal ranges, the input over the stable range (-4.5 dBFS)
Bfe_vin   fe_vin   0  V = 0.15 + 0.60*v(sweep)
Bfe_vsum  fe_vsum  0  V = 0.35 + 0.20*v(sweep)
Bfe_vout  fe_vout  0  V = 0.30 + 0.40*v(sweep)
Bfe_vtop  fe_vtop  0  V = 0.01 + 0.04*v(sweep)
Bfe_vrp   fe_vrp   0  V = 1.38 + 0.04*v(sweep)
Bfe_vrn   fe_vrn   0  V = 0.38 + 0.04*v(sweep)
Bfe_hi    fe_hi    0  V = v(fe_vin) + 0.01
Bfe_shi   fe_shi   0  V = v(fe_vsum) + 0.01
Bfe_ohi   fe_ohi   0  V = v(fe_vout) + 0.01
Bfe_rplo  fe_rplo  0  V = v(fe_vrp) - 0.01
Bfe_rnhi  fe_rnhi  0  V = v(fe_vrn) + 0.01

* fixed levels
Vfe_vcm   fe_vcm   0  0.50
Vfe_out0  fe_out0  0  0.50
Vfe_vin0  fe_vin0  0  0.45
Vfe_sum0  fe_sum0  0  0.45
Vfe_refp  fe_refp  0  1.40
Vfe_refn  fe_refn  0  0.40
Ife_iba   fe_iba   0  10u
Ife_ibb   fe_ibb   0  10u
Ife_ibc   fe_ibc   0  10u
Ife_ibd   fe_ibd   0  10u

* ---------------------------------------------------------------------------
* Phase 1, H and CHOP high
* ---------------------------------------------------------------------------
* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM
Xfe_a  vdd 0 fe_a_inp fe_a_inn fe_refp fe_refn fe_vcm fe_iba vdd 0 vdd 0
+      vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd fe_a_outp fe_a_outn tp_fe_a tn_fe_a  front_end
Xrfe_a  tp_fe_a tn_fe_a fe_vcm fe_vcm vdd 0 vdd 0 vdd 0  back_resonator
Vfe_a_inp   fe_vin   fe_a_inp   0
Vfe_a_inn   fe_vin   fe_a_inn   0
Vfe_a_hp    fe_hi    xfe_a.hp   0
Vfe_a_hn    fe_hi    xfe_a.hn   0
Vfe_a_bp    fe_vin   xfe_a.bp   0
Vfe_a_bn    fe_vin   xfe_a.bn   0
Vfe_a_tp    fe_vtop  tp_fe_a   0
Vfe_a_tn    fe_vtop  tn_fe_a   0
Vfe_a_sump  fe_shi   xfe_a.sump 0
Vfe_a_sumn  fe_shi   xfe_a.sumn 0
Vfe_a_ga    fe_vsum  xfe_a.ga   0
Vfe_a_gb    fe_vsum  xfe_a.gb   0
Vfe_a_outp  fe_ohi   fe_a_outp  0
Vfe_a_outn  fe_ohi   fe_a_outn  0
Vfe_a_oa    fe_vout  xfe_a.oa   0
Vfe_a_ob    fe_vout  xfe_a.ob   0
Vfe_a_cmc   xfe_a.nref  xfe_a.cmc  0

* ---------------------------------------------------------------------------
* Phase 1, H and CHOP low
* ---------------------------------------------------------------------------
Xfe_b  vdd 0 fe_b_inp fe_b_inn fe_refp fe_refn fe_vcm fe_ibb 0 vdd 0 vdd
+      vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd fe_b_outp fe_b_outn tp_fe_b tn_fe_b  front_end
Xrfe_b  tp_fe_b tn_fe_b fe_vcm fe_vcm vdd 0 vdd 0 vdd 0  back_resonator
Vfe_b_inp   fe_vin   fe_b_inp   0
Vfe_b_inn   fe_vin   fe_b_inn   0
Vfe_b_hp    fe_hi    xfe_b.hp   0
Vfe_b_hn    fe_hi    xfe_b.hn   0
Vfe_b_sump  fe_shi   xfe_b.sump 0
Vfe_b_sumn  fe_shi   xfe_b.sumn 0
Vfe_b_ga    fe_vsum  xfe_b.ga   0
Vfe_b_gb    fe_vsum  xfe_b.gb   0
Vfe_b_outp  fe_ohi   fe_b_outp  0
Vfe_b_outn  fe_ohi   fe_b_outn  0
Vfe_b_oa    fe_vout  xfe_b.oa   0
Vfe_b_ob    fe_vout  xfe_b.ob   0
Vfe_b_cmc   xfe_b.nref  xfe_b.cmc  0

* ---------------------------------------------------------------------------
* Phase 2, DP high
* ---------------------------------------------------------------------------
Xfe_c  vdd 0 fe_vin0 fe_vin0 fe_c_refp fe_c_refn fe_vcm fe_ibc vdd 0 vdd 0
+      0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd fe_out0 fe_out0 tp_fe_c tn_fe_c  front_end
Xrfe_c  tp_fe_c tn_fe_c fe_vcm fe_vcm 0 vdd 0 0 vdd 0  back_resonator
Vfe_c_refp  fe_vrp   fe_c_refp  0
Vfe_c_refn  fe_vrn   fe_c_refn  0
Vfe_c_bp    fe_rplo  xfe_c.bp   0
Vfe_c_bn    fe_rnhi  xfe_c.bn   0
Vfe_c_tp    fe_shi   tp_fe_c   0
Vfe_c_sump  fe_vsum  xfe_c.sump 0
Vfe_c_sumn  fe_sum0  xfe_c.sumn 0
Vfe_c_cmc   xfe_c.nref  xfe_c.cmc  0

* ---------------------------------------------------------------------------
* Phase 2, DN high
* ---------------------------------------------------------------------------
Xfe_d  vdd 0 fe_vin0 fe_vin0 fe_d_refp fe_d_refn fe_vcm fe_ibd vdd 0 vdd 0
+      0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 fe_out0 fe_out0 tp_fe_d tn_fe_d  front_end
Xrfe_d  tp_fe_d tn_fe_d fe_vcm fe_vcm 0 vdd 0 0 vdd 0  back_resonator
Vfe_d_refp  fe_vrp   fe_d_refp  0
Vfe_d_refn  fe_vrn   fe_d_refn  0
Vfe_d_bp    fe_rnhi  xfe_d.bp   0
Vfe_d_bn    fe_rplo  xfe_d.bn   0
Vfe_d_tn    fe_shi   tn_fe_d   0
Vfe_d_sump  fe_sum0  xfe_d.sump 0
Vfe_d_sumn  fe_vsum  xfe_d.sumn 0
Vfe_d_cmc   xfe_d.nref  xfe_d.cmc  0

* ---------------------------------------------------------------------------
* On-resistance of every switch
* ---------------------------------------------------------------------------
* Hadamard TGs
Bfe_r01  fe_r01  0  V = 0.01/(abs(i(Vfe_a_inp)) + 1e-15)
Bfe_r02  fe_r02  0  V = 0.01/(abs(i(Vfe_a_inn)) + 1e-15)
Bfe_r03  fe_r03  0  V = 0.01/(abs(i(Vfe_b_inp)) + 1e-15)
Bfe_r04  fe_r04  0  V = 0.01/(abs(i(Vfe_b_inn)) + 1e-15)

* sampling TGs and top-plate switches
Bfe_r05  fe_r05  0  V = 0.01/(abs(i(Vfe_a_bp)) + 1e-15)
Bfe_r06  fe_r06  0  V = 0.01/(abs(i(Vfe_a_bn)) + 1e-15)
Bfe_r07  fe_r07  0  V = v(fe_vtop)/(abs(i(Vfe_a_tp)) + 1e-15)
Bfe_r08  fe_r08  0  V = v(fe_vtop)/(abs(i(Vfe_a_tn)) + 1e-15)

* charge transfer switches
Bfe_r09  fe_r09  0  V = 0.01/(abs(i(Vfe_c_tp)) + 1e-15)
Bfe_r10  fe_r10  0  V = 0.01/(abs(i(Vfe_d_tn)) + 1e-15)

* reference switches
Bfe_r11  fe_r11  0  V = 0.01/(abs(i(Vfe_c_refp)) + 1e-15)
Bfe_r12  fe_r12  0  V = 0.01/(abs(i(Vfe_c_refn)) + 1e-15)
Bfe_r13  fe_r13  0  V = 0.01/(abs(i(Vfe_d_refp)) + 1e-15)
Bfe_r14  fe_r14  0  V = 0.01/(abs(i(Vfe_d_refn)) + 1e-15)

* input chopper
Bfe_r15  fe_r15  0  V = 0.01/(abs(i(Vfe_a_ga)) + 1e-15)
Bfe_r16  fe_r16  0  V = 0.01/(abs(i(Vfe_a_gb)) + 1e-15)
Bfe_r17  fe_r17  0  V = 0.01/(abs(i(Vfe_b_ga)) + 1e-15)
Bfe_r18  fe_r18  0  V = 0.01/(abs(i(Vfe_b_gb)) + 1e-15)

* output chopper
Bfe_r19  fe_r19  0  V = 0.01/(abs(i(Vfe_a_outp)) + 1e-15)
Bfe_r20  fe_r20  0  V = 0.01/(abs(i(Vfe_a_outn)) + 1e-15)
Bfe_r21  fe_r21  0  V = 0.01/(abs(i(Vfe_b_outp)) + 1e-15)
Bfe_r22  fe_r22  0  V = 0.01/(abs(i(Vfe_b_outn)) + 1e-15)

Bfe_rin   fe_rin   0  V = max(max(max(v(fe_r01), v(fe_r02)), max(v(fe_r03), v(fe_r04))), max(v(fe_r05), v(fe_r06)))
Bfe_rtop  fe_rtop  0  V = max(max(v(fe_r07), v(fe_r08)), max(v(fe_r09), v(fe_r10)))
Bfe_rref  fe_rref  0  V = max(max(v(fe_r11), v(fe_r12)), max(v(fe_r13), v(fe_r14)))
Bfe_rchop fe_rchop 0  V = max(max(max(v(fe_r15), v(fe_r16)), max(v(fe_r17), v(fe_r18))), max(max(v(fe_r19), v(fe_r20)), max(v(fe_r21), v(fe_r22))))
Bfe_rmax  fe_rmax  0  V = max(max(v(fe_rin), v(fe_rtop)), max(v(fe_rref), v(fe_rchop)))

.meas dc ron_front_input_ohm  max v(fe_rin)
.meas dc ron_front_plate_ohm  max v(fe_rtop)
.meas dc ron_front_ref_ohm    max v(fe_rref)
.meas dc ron_front_chop_ohm   max v(fe_rchop)
.meas dc ron_front_ohm        max v(fe_rmax)
