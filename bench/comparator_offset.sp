comparator_offset: StrongARM and SR latch input offset by bisection over strobes
* ---------------------------------------------------------------------------
* comparator_offset.sp    quantizer input offset, bisection search
* ---------------------------------------------------------------------------
.param vdd=1.8

Vdd   vdd  0  {vdd}

* ---------------------------------------------------------------------------
* Cell instance
* ---------------------------------------------------------------------------
* The latch under test is a separate instance driven from the bench, as in the
* decision-time bench. This static copy carries the cell into the run.
Vcell_ref  cell_refp  0  1.40
Vcell_refn cell_refn  0  0.40
Vcell_cm   cell_cm    0  0.50
Icell_ib   cell_ib    0  10u
* resonator plates grounded and enabled, the OSR 5 load on INT2
Xcell  vdd 0 cell_cm cell_cm cell_refp cell_refn cell_cm cell_ib 0 vdd 0 vdd 0 vdd 0 vdd vdd
+      cell_bit cell_bitb cell_dp cell_dn cell_dpb cell_dnb
+       0 0 vdd 0  back_end

* ---------------------------------------------------------------------------
* Input, 0.50 V common mode, differential level set by the search
* ---------------------------------------------------------------------------
Vdiff  diff  0  0
Ecm_p  inp_s  0  value={0.5 + 0.5*v(diff)}
Ecm_n  inn_s  0  value={0.5 - 0.5*v(diff)}
Rinp   inp_s  inp  1k
Rinn   inn_s  inn  1k
* integrator output load besides the latch: Ci2 in series and CMFB caps
Cinp   inp  0  1p
Cinn   inn  0  1p

* ---------------------------------------------------------------------------
* One strobe a run, active low
* ---------------------------------------------------------------------------
Vstb   stb_s  0  pwl(0 {vdd} 3n {vdd} 3.3n 0)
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

* ---------------------------------------------------------------------------
* Bisection, 18 strobes over +-100 mV
* ---------------------------------------------------------------------------
* Every strobe starts from a fresh operating point in reset, so no decision
* carries over to the next one. BIT high means that the input lies above the
* offset. The search is void if it never saw both decisions or ends at a
* bound of its range.
.control
set num_threads=1
save bit bitb
let low = -0.1
let high = 0.1
let ones = 0
let zeros = 0
let step = 0
while step < 18
  let middle = 0.5*(low + high)
  alter vdiff dc = $&middle
  tran 20p 12n
  let last = length(v(bit)) - 1
  let decided = v(bit)[last] - v(bitb)[last]
  set decided_value = "$&decided"
  destroy all
  if $decided_value > 0
    let high = middle
    let ones = ones + 1
  else
    let low = middle
    let zeros = zeros + 1
  end
  let step = step + 1
end

let offset_mv = 1000*0.5*(low + high)
let resolution_uv = 1e6*(high - low)
if ones > 0
  if zeros > 0
    if abs(offset_mv) < 99
      echo "offset_mv = $&offset_mv"
      echo "resolution_uv = $&resolution_uv"
    end
  end
end
rusage time tranpoints
.endc
.end
