comparator: StrongARM and SR latch decision time for a 10 uV input
* ---------------------------------------------------------------------------
* comparator.sp    quantizer decision time
* ---------------------------------------------------------------------------
.param vdd=1.8

Vdd   vdd  0  {vdd}

* ---------------------------------------------------------------------------
* Cell instance
* ---------------------------------------------------------------------------
* The latch is driven directly, because its inputs are the OTA2 outputs
* inside back_end. This static copy carries the cell into the run.
Vcell_ref  cell_refp  0  1.40
Vcell_refn cell_refn  0  0.40
Vcell_cm   cell_cm    0  0.50
Icell_ib   cell_ib    0  10u
* resonator plates grounded and enabled, the OSR 5 load on INT2
Xcell  vdd 0 cell_cm cell_cm cell_refp cell_refn cell_cm cell_ib 0 vdd 0 vdd 0 vdd 0 vdd vdd
+      cell_bit cell_bitb cell_dp cell_dn cell_dpb cell_dnb
+       0 0 vdd 0  back_end

* ---------------------------------------------------------------------------
* Input, 0.50 V common mode
* ---------------------------------------------------------------------------
* The sign flips while the latch is in reset, so each strobe must move BIT.
Vdiff  diff  0  pwl(0 -10u 95n -10u 96n 10u 295n 10u 296n -10u)
Ecm_p  inp_s  0  value={0.5 + 0.5*v(diff)}
Ecm_n  inn_s  0  value={0.5 - 0.5*v(diff)}
Rinp   inp_s  inp  1k
Rinn   inn_s  inn  1k
* integrator output load besides the latch: Ci2 in series and CMFB caps
Cinp   inp  0  1p
Cinn   inn  0  1p

* ---------------------------------------------------------------------------
* Strobe, active low, 200 ns period
* ---------------------------------------------------------------------------
Vstb   stb_s  0  pulse({vdd} 0 100n 0.3n 0.3n 96n 200n)
Rstb   stb_s  stb  100

Xlatch  vdd 0 inp inn stb bit bitb  back_latch

* DAC select gates and the front end gate load
Vp2d   p2d  0  0
Xselp  vdd 0 p2d bit  dp dpb back_and
Xseln  vdd 0 p2d bitb dn dnb back_and
Cdp    dp   0  30f
Cdn    dn   0  30f
Cdpb   dpb  0  30f
Cdnb   dnb  0  30f

.ic v(bit)=0 v(bitb)={vdd}
.tran 20p 400n

* ---------------------------------------------------------------------------
* Decision times
* ---------------------------------------------------------------------------
.meas tran strobe1    when v(stb)={vdd/2} fall=1 td=50n
.meas tran bit_rise   when v(bit)={vdd/2} rise=1 td=50n
.meas tran strobe2    when v(stb)={vdd/2} fall=1 td=250n
.meas tran bit_fall   when v(bit)={vdd/2} fall=1 td=250n
.meas tran decide_rise_ns param='(bit_rise - strobe1)*1e9'
.meas tran decide_fall_ns param='(bit_fall - strobe2)*1e9'
.meas tran decide_ns      param='max(decide_rise_ns, decide_fall_ns)'
.end
