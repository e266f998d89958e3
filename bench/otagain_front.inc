* ---------------------------------------------------------------------------
* otagain_front.inc    OTA1 incremental gain across the swing
* ---------------------------------------------------------------------------

* common sources, static phase 1 with the chopper straight
Vfe_vcm    fe_vcm    0  0.50
Vfe_vin    fe_vin    0  0.45
Vfe_refp   fe_refp   0  1.40
Vfe_refn   fe_refn   0  0.40
Ife_ib     fe_ib     0  10u

* OSR 5 resonator on the Cs1 top plates, INT2 held at VCM. signoff supplies
* only the cells that a deck instantiates, and drops this file's back_end.
.include $ROOT/circuit/back_end.sp
Xfe  vdd 0 fe_vin fe_vin fe_refp fe_refn fe_vcm fe_ib vdd 0 vdd 0
+    vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd fe_op fe_on tp_fe tn_fe  front_end
Xrfe  tp_fe tn_fe fe_vcm fe_vcm vdd 0 vdd 0 vdd 0  back_resonator

* summing nodes and outputs held by the bench
Vfe_sump   xfe.sump  0  DC 0.45  AC 0.5
Vfe_sumn   xfe.sumn  0  DC 0.45  AC 0.5 180
Vfe_op     fe_op     0  DC 0.50  AC 0
Vfe_on     fe_on     0  DC 0.50  AC 0 180

* The switched-capacitor CMFB has no DC path, so its settled state
* (CMC = NREF + output common mode - VCM) is imposed on the CMFB node.
Bfe_cmc    xfe.cmc   0  V = v(xfe.nref) + 0.5*(v(fe_op)+v(fe_on)) - v(fe_vcm)

* ---------------------------------------------------------------------------
* Gain, gm over gout at each output level
* ---------------------------------------------------------------------------
* Both are taken from small-signal output currents at 1 Hz. DC output
* currents are not differenced, because that needs nanoampere accuracy from
* separate operating points, which the solver does not hold above 70 dB.
.control
set num_threads=1
let gain_min_int1_db = 1000
let step = 0
while step <= 40
  let outp = 0.30 + 0.01*step
  let outn = 1.0 - outp
  alter vfe_op dc = $&outp
  alter vfe_on dc = $&outn

  * gm, 1 V differential at the summing nodes
  alter @vfe_sump[acmag] = 0.5
  alter @vfe_sumn[acmag] = 0.5
  alter @vfe_op[acmag] = 0
  alter @vfe_on[acmag] = 0
  ac lin 1 1 1
  let gm = mag(i(vfe_op) - i(vfe_on))
  set gm_value = "$&gm"

  * gout, 1 V differential at the outputs
  alter @vfe_sump[acmag] = 0
  alter @vfe_sumn[acmag] = 0
  alter @vfe_op[acmag] = 0.5
  alter @vfe_on[acmag] = 0.5
  ac lin 1 1 1
  let gout = mag(i(vfe_op) - i(vfe_on))

  let gain = 20*log10($gm_value/gout)
  if gain < gain_min_int1_db
    let gain_min_int1_db = gain
  end
  let step = step + 1
end

* no figure at all if no point was measured
if gain_min_int1_db < 1000
  print gain_min_int1_db
end
.endc
