* ---------------------------------------------------------------------------
* model_ron.inc    sampling path resistance and load across the input range
* ---------------------------------------------------------------------------
* Copies a and b hold phase 1 with H high and low. Each bottom plate takes a
* 1 A AC current, so its voltage is the path impedance from its input pin.

Vmr_in    mr_in    0  0.45
Vmr_vcm   mr_vcm   0  0.50
Vmr_refp  mr_refp  0  1.40
Vmr_refn  mr_refn  0  0.40
Vmr_sum   mr_sum   0  0.45
Vmr_out   mr_out   0  0.50
Imr_iba   mr_iba   0  10u
Imr_ibb   mr_ibb   0  10u

* H high
* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM
Xmr_a  vdd 0 mr_in mr_in mr_refp mr_refn mr_vcm mr_iba vdd 0 vdd 0
+      vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd mr_a_outp mr_a_outn tp_mr_a tn_mr_a  front_end
Xrmr_a  tp_mr_a tn_mr_a mr_vcm mr_vcm vdd 0 vdd 0 vdd 0  back_resonator
Vmr_a_sump  mr_sum   xmr_a.sump  0
Vmr_a_sumn  mr_sum   xmr_a.sumn  0
Vmr_a_outp  mr_out   mr_a_outp   0
Vmr_a_outn  mr_out   mr_a_outn   0
Vmr_a_cmc   xmr_a.nref  xmr_a.cmc  0
Imr_a_bp    0  xmr_a.bp  DC 0 AC 1
Imr_a_bn    0  xmr_a.bn  DC 0 AC 1

* H low
Xmr_b  vdd 0 mr_in mr_in mr_refp mr_refn mr_vcm mr_ibb 0 vdd vdd 0
+      vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd mr_b_outp mr_b_outn tp_mr_b tn_mr_b  front_end
Xrmr_b  tp_mr_b tn_mr_b mr_vcm mr_vcm vdd 0 vdd 0 vdd 0  back_resonator
Vmr_b_sump  mr_sum   xmr_b.sump  0
Vmr_b_sumn  mr_sum   xmr_b.sumn  0
Vmr_b_outp  mr_out   mr_b_outp   0
Vmr_b_outn  mr_out   mr_b_outn   0
Vmr_b_cmc   xmr_b.nref  xmr_b.cmc  0
Imr_b_bp    0  xmr_b.bp  DC 0 AC 1
Imr_b_bn    0  xmr_b.bn  DC 0 AC 1

* ---------------------------------------------------------------------------
* Sweep, 0.10 to 0.80 V at each input pin, 5 points
* ---------------------------------------------------------------------------
* At 1 Hz the plate sees the path resistance alone. At 20 MHz the sampling
* capacitor and the plate parasitics load it too, so the capacitance is the
* imaginary part of the admittance there.
.control
set num_threads=1
let step = 0
while step <= 4
  let level = 0.10 + 0.175*step
  alter vmr_in dc = $&level
  ac lin 1 1 1
  let r1 = real(v(xmr_a.bp))
  let r2 = real(v(xmr_a.bn))
  let r3 = real(v(xmr_b.bp))
  let r4 = real(v(xmr_b.bn))
  set ron = "$&r1 $&r2 $&r3 $&r4"
  ac lin 1 20Meg 20Meg
  let c1 = imag(1/v(xmr_a.bp))/(2*pi*20e6)
  let c2 = imag(1/v(xmr_a.bn))/(2*pi*20e6)
  let c3 = imag(1/v(xmr_b.bp))/(2*pi*20e6)
  let c4 = imag(1/v(xmr_b.bn))/(2*pi*20e6)
  echo "path $&level $ron $&c1 $&c2 $&c3 $&c4"
  let step = step + 1
end
.endc
