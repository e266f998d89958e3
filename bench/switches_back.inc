* ---------------------------------------------------------------------------
* switches_back.inc    back end switch on-resistance
* ---------------------------------------------------------------------------

* references swept 50 mV either side, integrator outputs 0.30 to 0.70 V
Vbe_cm    be_cm    0  0.50
Bbe_refp  be_refp  0  V = 1.35 + 0.1*v(sweep)
Bbe_refn  be_refn  0  V = 0.35 + 0.1*v(sweep)
Bbe_in    be_in    0  V = 0.30 + 0.4*v(sweep)
Bbe_vg    be_vg    0  V = 0.15*v(sweep)
Ibe_ib1   be_ib1   0  10u
Ibe_ib2   be_ib2   0  10u
Ibe_ib3   be_ib3   0  10u

* ---------------------------------------------------------------------------
* Phase 1: input sampling and plate resets
* ---------------------------------------------------------------------------
* resonator plates grounded and enabled, the OSR 5 load on INT2
Xbe_s1  vdd 0 be_in be_in be_refp be_refn be_cm be_ib1 vdd 0 vdd 0 0 vdd 0 vdd vdd
+       be_bit1 be_bitb1 be_dp1 be_dn1 be_dpb1 be_dnb1
+       0 0 vdd 0  back_end

* ---------------------------------------------------------------------------
* Phase 2 with BIT held at 1, then at 0
* ---------------------------------------------------------------------------
* BIT and BITB are forced from the bench over the latch outputs.
Vbe_bit2   be_bit2   0  {vdd}
Vbe_bitb2  be_bitb2  0  0
Xbe_s2  vdd 0 be_in be_in be_refp be_refn be_cm be_ib2 0 vdd 0 vdd vdd 0 vdd 0 vdd
+       be_bit2 be_bitb2 be_dp2 be_dn2 be_dpb2 be_dnb2
+       0 0 vdd 0  back_end

Vbe_bit3   be_bit3   0  0
Vbe_bitb3  be_bitb3  0  {vdd}
Xbe_s3  vdd 0 be_in be_in be_refp be_refn be_cm be_ib3 0 vdd 0 vdd vdd 0 vdd 0 vdd
+       be_bit3 be_bitb3 be_dp3 be_dn3 be_dpb3 be_dnb3
+       0 0 vdd 0  back_end

* capacitor-only nodes pinned near their operating points
Bbe_cmfb1  xbe_s1.cmfb  0  V = v(xbe_s1.bn)
Bbe_cmfb2  xbe_s2.cmfb  0  V = v(xbe_s2.bn)
Bbe_cmfb3  xbe_s3.cmfb  0  V = v(xbe_s3.bn)
Vbe_vgp1   xbe_s1.vgp   0  0.05
Vbe_vgn1   xbe_s1.vgn   0  0.05
Vbe_vgp2   xbe_s2.vgp   be_vg  0
Vbe_vgn2   xbe_s2.vgn   be_vg  0
Vbe_vgp3   xbe_s3.vgp   be_vg  0
Vbe_vgn3   xbe_s3.vgn   be_vg  0

* ---------------------------------------------------------------------------
* Test currents, 1 uA into each switched plate
* ---------------------------------------------------------------------------
Ibe_t1p  0  xbe_s1.sampp  1u
Ibe_t1n  0  xbe_s1.sampn  1u
Ibe_t2p  0  xbe_s1.topp   1u
Ibe_t2n  0  xbe_s1.topn   1u
Ibe_t3p  0  xbe_s1.dacp   1u
Ibe_t3n  0  xbe_s1.dacn   1u
Ibe_t4p  0  xbe_s2.sampp  1u
Ibe_t4n  0  xbe_s2.sampn  1u
Ibe_t5p  0  xbe_s2.topp   1u
Ibe_t5n  0  xbe_s2.topn   1u
Ibe_t6p  xbe_s2.dacp  0   1u
Ibe_t6n  0  xbe_s2.dacn   1u
Ibe_t7p  0  xbe_s3.dacp   1u
Ibe_t7n  xbe_s3.dacn  0   1u

* ---------------------------------------------------------------------------
* On-resistances
* ---------------------------------------------------------------------------
Bbe_r1  be_r1  0  V = 1e6*max(v(xbe_s1.sampp)-v(be_in), v(xbe_s1.sampn)-v(be_in))
Bbe_r2  be_r2  0  V = 1e6*max(v(xbe_s1.topp), v(xbe_s1.topn))
Bbe_r3  be_r3  0  V = 1e6*max(v(xbe_s1.dacp), v(xbe_s1.dacn))
Bbe_r4  be_r4  0  V = 1e6*max(v(xbe_s2.sampp)-v(be_refn), v(xbe_s2.sampn)-v(be_refn))
Bbe_r5  be_r5  0  V = 1e6*max(v(xbe_s2.topp)-v(be_vg), v(xbe_s2.topn)-v(be_vg))
Bbe_r6  be_r6  0  V = 1e6*max(v(be_refp)-v(xbe_s2.dacp), v(be_refp)-v(xbe_s3.dacn))
Bbe_r7  be_r7  0  V = 1e6*max(v(xbe_s2.dacn)-v(be_refn), v(xbe_s3.dacp)-v(be_refn))
.meas dc be_ron_sample   max v(be_r1)
.meas dc be_ron_top      max v(be_r2)
.meas dc be_ron_dacreset max v(be_r3)
.meas dc be_ron_refn     max v(be_r4)
.meas dc be_ron_vg       max v(be_r5)
.meas dc be_ron_dac1     max v(be_r6)
.meas dc be_ron_dac0     max v(be_r7)
.meas dc ron_back_ohm    param='max(max(max(be_ron_sample, be_ron_top), max(be_ron_dacreset, be_ron_refn)), max(be_ron_vg, max(be_ron_dac1, be_ron_dac0)))'
