* ---------------------------------------------------------------------------
* comparator_standin.cir    ideal latch with a set input offset
* ---------------------------------------------------------------------------
.param vdd=1.8
.param offset={offset}

Vdd    vdd   0  {vdd}
Vdiff  diff  0  0

* decision read after a 3 ns strobe, as by the bench
Bbit   bit   0  V = (v(diff) > {offset}) ? {vdd}*(time > 4n) : 0
Bbitb  bitb  0  V = (v(diff) > {offset}) ? 0 : {vdd}*(time > 4n)
Rbit   bit   0  1k
Rbitb  bitb  0  1k
