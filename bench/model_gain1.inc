* ---------------------------------------------------------------------------
* model_gain1.inc    OTA1 incremental gain at nine output levels
* ---------------------------------------------------------------------------
* Same operating point as the OTA1 gain bench: static phase 1, chopper
* straight, summing nodes and outputs held, CMFB node at its settled level.

Vmg_vcm    mg_vcm    0  0.50
Vmg_vin    mg_vin    0  0.45
Vmg_refp   mg_refp   0  1.40
Vmg_refn   mg_refn   0  0.40
Img_ib     mg_ib     0  10u

* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM
Xmg  vdd 0 mg_vin mg_vin mg_refp mg_refn mg_vcm mg_ib vdd 0 vdd 0
+    vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd mg_op mg_on tp_mg tn_mg  front_end
Xrmg  tp_mg tn_mg mg_vcm mg_vcm vdd 0 vdd 0 vdd 0  back_resonator

Vmg_sump   xmg.sump  0  DC 0.45  AC 0.5
Vmg_sumn   xmg.sumn  0  DC 0.45  AC 0.5 180
Vmg_op     mg_op     0  DC 0.50  AC 0
Vmg_on     mg_on     0  DC 0.50  AC 0 180
Bmg_cmc    xmg.cmc   0  V = v(xmg.nref) + 0.5*(v(mg_op)+v(mg_on)) - v(mg_vcm)

* ---------------------------------------------------------------------------
* gm and gout at 1 Hz, differential output -0.40 to +0.40 V
* ---------------------------------------------------------------------------
.control
set num_threads=1
let step = 0
while step <= 8
  let outp = 0.30 + 0.05*step
  let outn = 1.0 - outp
  let level = outp - outn
  alter vmg_op dc = $&outp
  alter vmg_on dc = $&outn

  alter @vmg_sump[acmag] = 0.5
  alter @vmg_sumn[acmag] = 0.5
  alter @vmg_op[acmag] = 0
  alter @vmg_on[acmag] = 0
  ac lin 1 1 1
  let gm = mag(i(vmg_op) - i(vmg_on))
  set gm_value = "$&gm"

  alter @vmg_sump[acmag] = 0
  alter @vmg_sumn[acmag] = 0
  alter @vmg_op[acmag] = 0.5
  alter @vmg_on[acmag] = 0.5
  ac lin 1 1 1
  let gout = mag(i(vmg_op) - i(vmg_on))
  let gain = $gm_value/gout
  echo "gain1 $&level $&gain"
  let step = step + 1
end
.endc
