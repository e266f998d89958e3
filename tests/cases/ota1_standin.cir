* ---------------------------------------------------------------------------
* ota1_standin.cir    integrator output with a set input offset
* ---------------------------------------------------------------------------
.param offset={offset}
.param slope={offset/11/200n}

* DAC pattern (+91, 0, -91, 0 mV) and a 1 mV chopper ripple at fclk/2
Vdac    dac    0  PWL(0 0.091 200n 0.091 201n 0 400n 0 401n -0.091 600n -0.091 601n 0 800n 0 r=0)
Vchop   chop   0  PULSE(0.001 -0.001 200n 1n 1n 199n 400n)
Voutcm  outcm  0  0.5

Boutp   outp   0  V = v(outcm) + 0.5*({slope}*time + v(dac) + v(chop))
Boutn   outn   0  V = v(outcm) - 0.5*({slope}*time + v(dac) + v(chop))
