input_cm: OTA1 gain, tail headroom and switch resistance over the input common mode
* ---------------------------------------------------------------------------
* input_cm.sp    first integrator over the input common mode
* ---------------------------------------------------------------------------
.param vdd=1.8

Vdd      vdd      0  {vdd}
Vicm     icm      0  0.45
Vcm      cm_vcm   0  0.50
Vrefp    cm_refp  0  1.40
Vrefn    cm_refn  0  0.40
Icm_ibg  cm_ibg   0  10u
Icm_ibs  cm_ibs   0  10u

* ---------------------------------------------------------------------------
* Switch resistance
* ---------------------------------------------------------------------------
* Copy s holds phase 2 with H and CHOP high and the reference switches on.
* Each switch sees 10 mV, and its resistance is 10 mV over the current. At
* input common mode icm the input swings icm +-0.30 V (-4.5 dBFS) and the
* summing nodes 0.90 V - icm +-0.10 V. Every switch here is NMOS-dominated,
* so its largest resistance lies at the top of its range, which is the point
* taken.
Bcm_vin   cm_vin   0  V = v(icm) + 0.30
Bcm_vsum  cm_vsum  0  V = 1.00 - v(icm)
Bcm_hi    cm_hi    0  V = v(cm_vin) + 0.01
Bcm_shi   cm_shi   0  V = v(cm_vsum) + 0.01
Bcm_stop  cm_stop  0  V = v(cm_vsum) + 0.02

Xcm_s  vdd 0 cm_s_inp cm_s_inn cm_refp cm_refn cm_vcm cm_ibs vdd 0 vdd 0
+      0 vdd 0 vdd vdd 0 vdd 0 0 0 0 0 cm_s_outp cm_s_outn cm_s_tp cm_s_tn  front_end
Vcm_s_inp   cm_vin   cm_s_inp    0
Vcm_s_inn   cm_vin   cm_s_inn    0
Vcm_s_hp    cm_hi    xcm_s.hp    0
Vcm_s_hn    cm_hi    xcm_s.hn    0
Vcm_s_sump  cm_shi   xcm_s.sump  0
Vcm_s_sumn  cm_shi   xcm_s.sumn  0
Vcm_s_ga    cm_vsum  xcm_s.ga    0
Vcm_s_gb    cm_vsum  xcm_s.gb    0
Vcm_s_tp    cm_stop  cm_s_tp     0
Vcm_s_tn    cm_stop  cm_s_tn     0
Vcm_s_outp  cm_vcm   cm_s_outp   0
Vcm_s_outn  cm_vcm   cm_s_outn   0
Vcm_s_cmc   xcm_s.nref  xcm_s.cmc  0

Bcm_rin   cm_rin   0  V = 0.01/(abs(i(Vcm_s_inp)) + 1e-15)
Bcm_rchop cm_rchop 0  V = 0.01/(abs(i(Vcm_s_ga)) + 1e-15)
Bcm_rtop  cm_rtop  0  V = 0.01/(abs(i(Vcm_s_tp)) + 1e-15)
Bcm_rmax  cm_rmax  0  V = max(v(cm_rin), max(v(cm_rchop), v(cm_rtop)))

* ---------------------------------------------------------------------------
* OTA1 gain and tail headroom
* ---------------------------------------------------------------------------
* Copy g holds phase 1 with the chopper straight, as in the gain bench, with
* its summing nodes at the OTA1 input common mode.
Xcm_g  vdd 0 cm_vcm cm_vcm cm_refp cm_refn cm_vcm cm_ibg vdd 0 vdd 0
+      vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd cm_g_op cm_g_on 0 0  front_end
Vcm_g_sump  xcm_g.sump  0  DC 0.45  AC 0.5
Vcm_g_sumn  xcm_g.sumn  0  DC 0.45  AC 0.5 180
Vcm_g_op    cm_g_op     0  DC 0.50  AC 0
Vcm_g_on    cm_g_on     0  DC 0.50  AC 0 180
Bcm_g_cmc   xcm_g.cmc   0  V = v(xcm_g.nref) + 0.5*(v(cm_g_op)+v(cm_g_on)) - v(cm_vcm)

* The tail is a net inside the flat extraction, so its drain voltage and
* saturation voltage come from a replica of the tail and the input pair. It
* shares the bias node of copy g, and its drains sit at the folding level.
* The replica takes the drawn eight fingers, because the kit bins its models
* by finger width.
Bcm_ga      cm_ga     0  V = v(xcm_g.sump)
Bcm_fold    cm_fold   0  V = v(xcm_g.ncs)
XMcm_tail   cm_tail   cm_ibg  vdd      vdd      sky130_fd_pr__pfet_01v8  w=100 l=0.5 nf=8 ad=22.5 as=28.125 pd=103.6 ps=129.5
XMcm_pa     cm_fold   cm_ga   cm_tail  cm_tail  sky130_fd_pr__pfet_01v8  w=100 l=0.3 nf=8 ad=22.5 as=28.125 pd=103.6 ps=129.5
XMcm_pb     cm_fold   cm_ga   cm_tail  cm_tail  sky130_fd_pr__pfet_01v8  w=100 l=0.3 nf=8 ad=22.5 as=22.5 pd=103.6 ps=103.6

* ---------------------------------------------------------------------------
* Sweep and figures
* ---------------------------------------------------------------------------
* The OTA1 input common mode follows 0.90 V - icm by charge balance on Cs1.
* Each input common mode is held over +-25 mV around that level, an
* allowance for charge injection and the resonator that no bench measures.
* The stated range is 0.40 to 0.50 V, and the figures are its worst values.
.control
set num_threads=1

* switches at icm = 0.35 to 0.55 V
dc Vicm 0.35 0.55 0.025
set sweep_plot = $curplot
let ron = v(cm_rmax)
let ron_in = v(cm_rin)
let ron_chop = v(cm_rchop)
let ron_top = v(cm_rtop)
let icm_ron_max_ohm = 0
let ron_ok = vector(9)
let i = 0
while i < 9
  let ron_ok[i] = ron[i] <= 1000
  if i >= 2 & i <= 6
    if ron[i] > icm_ron_max_ohm
      let icm_ron_max_ohm = ron[i]
    end
  end
  let level = 0.35 + 0.025*i
  let r_in = ron_in[i]
  let r_chop = ron_chop[i]
  let r_top = ron_top[i]
  echo "icm $&level input $&r_in chopper $&r_chop transfer $&r_top ohm"
  let i = i + 1
end

* gain and tail margin at OTA1 input common modes 0.325 to 0.575 V
* Every analysis opens a plot of its own, so results are carried back to
* the sweep plot, which holds the loop vectors.
let gain = vector(11)
let margin = vector(11)
let j = 0
while j < 11
  let vsum = 0.325 + 0.025*j
  alter vcm_g_sump dc = $&vsum
  alter vcm_g_sumn dc = $&vsum
  let least = 1000
  let k = 0
  while k < 3
    let outp = 0.30 + 0.20*k
    let outn = 1.0 - outp
    alter vcm_g_op dc = $&outp
    alter vcm_g_on dc = $&outn

    alter @vcm_g_sump[acmag] = 0.5
    alter @vcm_g_sumn[acmag] = 0.5
    alter @vcm_g_op[acmag] = 0
    alter @vcm_g_on[acmag] = 0
    ac lin 1 1 1
    let gm = mag(i(vcm_g_op) - i(vcm_g_on))
    set gm_value = "$&gm"
    setplot $sweep_plot

    alter @vcm_g_sump[acmag] = 0
    alter @vcm_g_sumn[acmag] = 0
    alter @vcm_g_op[acmag] = 0.5
    alter @vcm_g_on[acmag] = 0.5
    ac lin 1 1 1
    let gout = mag(i(vcm_g_op) - i(vcm_g_on))
    set gout_value = "$&gout"
    setplot $sweep_plot
    let point = 20*log10($gm_value/$gout_value)
    if point < least
      let least = point
    end
    let k = k + 1
  end
  let gain[j] = least

  alter vcm_g_op dc = 0.5
  alter vcm_g_on dc = 0.5
  op
  let vsd = v(vdd) - v(cm_tail)
  let headroom = (vsd - @m.xmcm_tail.msky130_fd_pr__pfet_01v8[vdsat])*1000
  let itail = abs(@m.xmcm_tail.msky130_fd_pr__pfet_01v8[id])*1e6
  set vsd_value = "$&vsd"
  set headroom_value = "$&headroom"
  set itail_value = "$&itail"
  setplot $sweep_plot
  let margin[j] = $headroom_value
  echo "ota_cm $&vsum gain $&least dB tail vsd $vsd_value V margin $headroom_value mV $itail_value uA"
  let j = j + 1
end

* input common mode i takes OTA1 points 8 - i to 10 - i
let ok = vector(9)
let icm_gain_min_db = 1000
let icm_tail_margin_mv = 1000
let i = 0
while i < 9
  let ok[i] = ron_ok[i]
  let j = 8 - i
  while j <= 10 - i
    if gain[j] < 60 | margin[j] < 0
      let ok[i] = 0
    end
    if i >= 2 & i <= 6
      if gain[j] < icm_gain_min_db
        let icm_gain_min_db = gain[j]
      end
      if margin[j] < icm_tail_margin_mv
        let icm_tail_margin_mv = margin[j]
      end
    end
    let j = j + 1
  end
  let i = i + 1
end

* widest grid range around 0.45 V that holds every figure
if ok[4] > 0
  let lo = 4
  let more = 1
  while more > 0
    let more = 0
    if lo > 0
      if ok[lo - 1] > 0
        let lo = lo - 1
        let more = 1
      end
    end
  end
  let hi = 4
  let more = 1
  while more > 0
    let more = 0
    if hi < 8
      if ok[hi + 1] > 0
        let hi = hi + 1
        let more = 1
      end
    end
  end
  let icm_low_v = 0.35 + 0.025*lo
  let icm_high_v = 0.35 + 0.025*hi
  print icm_low_v icm_high_v
end

* no figure at all if a part was not measured
if icm_gain_min_db < 1000 & icm_tail_margin_mv < 1000 & icm_ron_max_ohm > 0
  print icm_ron_max_ohm icm_gain_min_db icm_tail_margin_mv
end
.endc
.end
