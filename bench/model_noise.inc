* ---------------------------------------------------------------------------
* model_noise.inc    noise across Cs1 in phase 1 and phase 2
* ---------------------------------------------------------------------------
* Copy 1 holds phase 1, copy 2 holds phase 2 with DP high. The voltage
* across the two Cs1 halves at the end of each phase is what the integrator
* takes, so its integrated noise is the sampled noise of that phase.
* ngspice has no periodic noise analysis, so this is an estimate.

Vmn_in     mn_in     0  DC 0.45 AC 1
Vmn_vcm    mn_vcm    0  0.50
Vmn_refp   mn_refp   0  1.40
Vmn_refn   mn_refn   0  0.40
Vmn_sum    mn_sum    0  0.45
Vmn_out    mn_out    0  0.50
Imn_ib1    mn_ib1    0  10u
Imn_ib2    mn_ib2    0  10u

* phase 1, OTA1 holds and is cut off from Cs1, so the bench holds its nodes
* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM
Xmn1  vdd 0 mn_in mn_in mn_refp mn_refn mn_vcm mn_ib1 vdd 0 vdd 0
+     vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd mn1_outp mn1_outn tp_mn1 tn_mn1  front_end
Xrmn1  tp_mn1 tn_mn1 mn_vcm mn_vcm vdd 0 vdd 0 vdd 0  back_resonator
Vmn1_sump  mn_sum   xmn1.sump  0
Vmn1_sumn  mn_sum   xmn1.sumn  0
Vmn1_outp  mn_out   mn1_outp   0
Vmn1_outn  mn_out   mn1_outn   0
Vmn1_cmc   xmn1.nref  xmn1.cmc  0
Bmn1  mn1_cs  0  V = v(xmn1.bp) - v(tp_mn1) - v(xmn1.bn) + v(tn_mn1)

* phase 2, OTA1 closed around Ci1
* The 1 Gohm resistors only set the DC level of the integrator and are made
* noiseless, since their noise below 15 Hz is not the integrator's.
Xmn2  vdd 0 mn_in mn_in mn_refp mn_refn mn_vcm mn_ib2 vdd 0 vdd 0
+     0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd mn2_outp mn2_outn tp_mn2 tn_mn2  front_end
Xrmn2  tp_mn2 tn_mn2 mn_vcm mn_vcm 0 vdd 0 0 vdd 0  back_resonator
Rmn2_p  mn2_outp  xmn2.sump  1G  noisy=0
Rmn2_n  mn2_outn  xmn2.sumn  1G  noisy=0
Bmn2_cmc   xmn2.cmc  0  V = v(xmn2.nref) + 0.5*(v(mn2_outp)+v(mn2_outn)) - v(mn_vcm)
Bmn2  mn2_cs  0  V = v(xmn2.bp) - v(tp_mn2) - v(xmn2.bn) + v(tn_mn2)

* ---------------------------------------------------------------------------
* Integrated noise, 1 MHz to 100 GHz
* ---------------------------------------------------------------------------
* OTA1 flicker noise below 1 MHz is left out, because the chopper moves it
* to fclk/2.
.control
set num_threads=1
noise v(mn1_cs) vmn_in dec 10 1Meg 100G
let total1 = onoise_total
set phase1 = "$&total1"
noise v(mn2_cs) vmn_in dec 10 1Meg 100G
let total2 = onoise_total
echo "noise $phase1 $&total2"
.endc
