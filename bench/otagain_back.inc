* ---------------------------------------------------------------------------
* otagain_back.inc    OTA2 incremental gain across the swing
* ---------------------------------------------------------------------------

* static phase 1, comparator in reset
Vbe_vcm    be_vcm    0  0.50
Vbe_in     be_in     0  0.50
Vbe_refp   be_refp   0  1.40
Vbe_refn   be_refn   0  0.40
Ibe_ibp    be_ibp    0  10u
Ibe_ibn    be_ibn    0  10u

* Two back_end copies sit 5 uV apart at the OTA2 input, so that their
* output difference gives the gain without differentiating a servo voltage.
* resonator plates grounded and enabled, the OSR 5 load on INT2
Xbe_p  vdd 0 be_in be_in be_refp be_refn be_vcm be_ibp vdd 0 vdd 0 0 vdd 0 vdd vdd
+      be_bit_p be_bitb_p be_dp_p be_dn_p be_dpb_p be_dnb_p
+       0 0 vdd 0  back_end
Xbe_n  vdd 0 be_in be_in be_refp be_refn be_vcm be_ibn vdd 0 vdd 0 0 vdd 0 vdd vdd
+      be_bit_n be_bitb_n be_dp_n be_dn_n be_dpb_n be_dnb_n
+       0 0 vdd 0  back_end

* The SR latches are held from the bench, since a bistable latch in a DC
* sweep can stall the operating point.
Vbe_bit_p   be_bit_p   0  0
Vbe_bitb_p  be_bitb_p  0  {vdd}
Vbe_bit_n   be_bit_n   0  0
Vbe_bitb_n  be_bitb_n  0  {vdd}

* Capacitor-only plates give the sweep a singular matrix at some corners,
* so every node gets a 1 Tohm shunt.
.options rshunt=1e12

* output target, 0.30 to 0.70 V per side
Bbe_target  be_target  0  V = -0.4 + 0.8*v(sweep)
Bbe_servo   be_servo   0  V = 10*(0.5*(v(xbe_p.outp)-v(xbe_p.outn)+v(xbe_n.outp)-v(xbe_n.outn)) - v(be_target))

* virtual grounds driven from the bench, near their 0.05 V operating point
Bbe_vgp_p   xbe_p.vgp  0  V = 0.05 + 0.5*v(be_servo) + 1.25u
Bbe_vgn_p   xbe_p.vgn  0  V = 0.05 - 0.5*v(be_servo) - 1.25u
Bbe_vgp_n   xbe_n.vgp  0  V = 0.05 + 0.5*v(be_servo) - 1.25u
Bbe_vgn_n   xbe_n.vgn  0  V = 0.05 - 0.5*v(be_servo) + 1.25u

* The switched-capacitor CMFB has no DC path, so its settled state
* (CMFB = BN + output common mode - VCM) is imposed on the CMFB node.
Bbe_cmfb_p  xbe_p.cmfb  0  V = v(xbe_p.bn) + 0.5*(v(xbe_p.outp)+v(xbe_p.outn)) - v(be_vcm)
Bbe_cmfb_n  xbe_n.cmfb  0  V = v(xbe_n.bn) + 0.5*(v(xbe_n.outp)+v(xbe_n.outn)) - v(be_vcm)

* gain in dB
Bbe_gain    be_gain     0  V = 20*log10(abs((v(xbe_n.outp)-v(xbe_n.outn)-v(xbe_p.outp)+v(xbe_p.outn))/5u) + 1e-9)

.meas dc gain_min_int2_db  min v(be_gain)
