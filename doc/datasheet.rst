.. ---------------------------------------------------------------------------
.. datasheet.rst    mekquadsigma datasheet
.. ---------------------------------------------------------------------------

=============================================================
mekquadsigma: four-channel Hadamard-modulated delta-sigma ADC
=============================================================

1. Description
==============

mekquadsigma converts the phase current of a motor drive on SKY130. The input
is applied to four fully differential second-order switched-capacitor
modulators in parallel. Each modulator sits behind a transmission-gate
Hadamard modulator that multiplies the input by one row of the 4x4 Sylvester
matrix, each element held for OSR clocks. The reconstruction filters each
bitstream with a sinc-cubed decimator and an equalizer, demodulates it with
the same row and sums the four channels. The technique follows A Nyquist-Rate
Delta-Sigma A/D Converter (King, Eshraghi, Galton and Fiez), Sections II to
IV.

One 5 MHz clock serves both modes, chosen by OSR_SEL. OSR 15 gives
333.3 kS/s for metering and OSR 5 gives 1 MS/s for the control loop.

2. Operating conditions
=======================

The converter is specified over the conditions below. The four sign-off
corners combine them as given in section 7.

================================  ===========================  =======
Parameter                         Value                        Unit
================================  ===========================  =======
Supply VDD                        1.71 to 1.89                 V
Temperature                       -40 to 125                   C
Clock                             5                            MHz
Reference VREFP, VREFN            1.40, 0.40                   V
Full scale (differential)         +-1.0                        V
Input common mode                 0.45                         V
Bias current IBIAS                10                           uA
================================  ===========================  =======

3. Ports
========

The analog top level (``circuit/mekquadsigma.sp``) and the co-simulated
Hadamard generator (``rtl/hadamard_gen.sv``) have the ports below. The
reconstruction is defined bit for bit by ``model/reconstruct.py``.

==============  ======  ======================================================
Port            Dir     Description
==============  ======  ======================================================
VDD, VSS        supply  1.71 V to 1.89 V
VINP, VINN      in      analog input, common mode 0.45 V
VREFP, VREFN    in      reference, 1.0 V differential
IBIAS           in      10 uA bias current into the bias tree
CLK             in      5 MHz clock, phase 1 while high
LCLK            out     complement of phase 2, clocks the Hadamard generator
HD0..HD3        in      Hadamard elements from the generator, 1 is +1
CHD             in      chopper phase from the generator
BIT0..BIT3      out     modulator bitstreams, strobed at the start of phase 1
RST_N           in      generator reset, active low
OSR_SEL         in      OSR 15 when high, sampled on one edge
==============  ======  ======================================================

4. Architecture
===============

4.1 Channel
-----------

Both integrators sample in phase 1 and integrate in phase 2. One capacitor
Cs1 (1 pF per side) samples the input in phase 1 and the reference in phase
2, so the channel gain is VIN/VREF whatever the capacitor match. The
coefficients are a1 = b1 = Cs1/Ci1 = 1/11 (Ci1 = 11 pF), a2 = 0.5 and
b2 = 2 a1 a2 = 1/11. A 1-bit loop is scale invariant, so the bitstream is that
of the classic 1/2 loop while each integrator side stays within 0.50 +- 0.20 V.
A sampled input reaches the bit that carries it two clocks later.

Because Cs1 carries both the input and the DAC, each channel sees a square
wave that steps by twice the input, so the loop is stable only up to about
-4.5 dBFS, the figure of the plan's review. Above that the integrators clip
at their rails. The model test of a +3 dBFS burst (pytest, ideal blocks)
requires normal outputs again 20 output samples after the burst at both
OSR settings. The transistor run (``make overload``, tt, OSR 5, schematic,
a 100 kHz sine at -6 dBFS with a +3 dBFS burst of 20 outputs) comes back
within 1% FS of the ideal loop's response 28 outputs after the burst, read
on the mean over one Hadamard period. Of these, 17 are the reconstruction
filter's span, and INT2 is back inside its range after 13 outputs. INT2
peaked at 1.073 V differential during the burst, and all 1300 decisions
followed INT2. The 20-output recovery counted from the end of the burst is
therefore not met, and stands in the open items.

OTA1 (about 190 uA) and OTA2 (about 120 uA with its bias) are folded cascodes
with PMOS input pairs and gain-boosted NMOS cascodes, with switched-capacitor
common-mode feedback to VCM. OTA1 is chopped at fclk/2 by break-before-make
chopper phases at its inputs and outputs. The quantizer is a PMOS-input
StrongARM latch with an SR latch, strobed at the start of phase 1.

4.2 Common mode and switches
----------------------------

Regular-Vt transmission gates barely conduct near mid-rail at the slow cold
corner. Every signal therefore sits near one rail, as listed below.

==========================  ===============  =====================
Node                        Common mode (V)  Switch
==========================  ===============  =====================
Input and Hadamard gates    0.45             TG, NMOS conducts
VREFP, VREFN                1.40, 0.40       PMOS only, NMOS only
Cs1 top plate, phase 1      0                NMOS
INT1 virtual ground         0.45             NMOS
Integrator outputs          0.50 (VCM)       NMOS
==========================  ===============  =====================

4.3 Clocks and Hadamard timing
------------------------------

clock_gen makes phase 1 (P1, P1D) and phase 2 (P2, P2D) with complements,
and STB, active low through phase 1. The Hadamard generator is clocked by
LCLK, so every element changes on the rising edge of phase 2, after both
phase 1 switches have opened. The chopper phase changes at the start of
phase 1.

5. Reconstruction and output format
===================================

Each channel has three integrators at fclk, decimation by OSR and three combs
of differential delay M, then an equalizer at the output rate. The channel
word is scaled to full-scale units before its offset word is subtracted, so
one word serves both modes. The table gives the choice per mode and its
ideal SNDR at the row frequency, from ``python3 -m model.ideal`` (model,
ideal blocks, one 8192-output record).

=========  =====  =====  ==============  =====================  ======  ==========
Mode       OSR    M      Equalizer taps  Flat to                Fill    Ideal SNDR
=========  =====  =====  ==============  =====================  ======  ==========
Control    5      3      9               125 kHz                17      38.79 dB
Metering   15     4      15              25 kHz, unity above    26      66.35 dB
=========  =====  =====  ==============  =====================  ======  ==========

The output word formats are given in the following table.

=================  =====  ====================================================
Word               Bits   Scale
=================  =====  ====================================================
OFFSET0..3         16     two's complement, LSB 2^-19 FS (+-62.5 mV)
Channel sum        24     sum of the four demodulated words
DOUT               20     sum saturated to [-2^19, 2^19 - 1], LSB 2^-19 V
=================  =====  ====================================================

A positive overload therefore reads 524287 and never wraps to a negative
code.

6. Performance
==============

The figures below come from the CI run of ``make check`` on a clean clone of
commit aea00c2 (signoff 1.6c). Converter figures are from whole-converter
transients on transistors with the Hadamard generator co-simulated. The
front end is simulated from the capacitance-only extraction of its layout,
with its parallel fingers merged, and the other blocks from their SPICE schematics with junction areas and
estimated wire loads.

=========================================  ==========  ==========  ==============  ==========================
Parameter                                  Limit       Worst       Corner          Source
=========================================  ==========  ==========  ==============  ==========================
DC error, OSR 5, inputs 0 and +-FS/4       1 %FS       0.144 %FS   ss_hot          transistors, extracted FE
Channel mean error, +FS/4                  1 %FS       0.081 %FS   ss_hot          transistors, extracted FE
DC error, +FS/4, two mismatch samples      1 %FS       0.089 %FS   ss_hot          transistors, extracted FE
Channel error, two mismatch samples        1 %FS       0.110 %FS   ss_hot          transistors, extracted FE
Sine fundamental error, 100 kHz, -6 dBFS   1 %FS       0.462 %FS     tt              transistors, extracted FE
Supply power, OSR 5, 1.8 V, 27 C           5 mW        2.57 mW     tt              transistors, extracted FE
SNDR, OSR 15, 20 kHz                       60 dB       not built   all             model
SNDR, OSR 5, 100 kHz                       38 dB       not built   all             model
SFDR, OSR 15, 20 kHz, offsets cancelled    66 dB       not built   all             model
Ideal SNDR, OSR 5 and OSR 15                           38.79 dB,   none            model, ideal blocks
                                                       66.35 dB
Ideal model against theory                 1 dB        1.56 dB     none            model, missed
=========================================  ==========  ==========  ==============  ==========================

The sine figure is the vector error of the fitted fundamental against the
mean fundamental of 16 bit-true ideal runs on the same samples. The record
is 200 clocks, two periods of 100 kHz (20 outputs) after the fill, so the
quantization noise of one record, a few tenths of a percent of full scale
in its fitted fundamental, makes up most of the figure; the 300-clock
record of the CI run on 4c4247c read 0.199 %FS. Against the linear response
of the reconstruction the 200-clock record reads 0.45 %FS, because the
quantizer's effective gain moves the signal transfer away from two clocks of
delay at 100 kHz. Each DC record averages 8 outputs (two Hadamard
periods) after the fill of 17 outputs, and the channel error holds each
channel's words against that channel's exact response to the input.
In the mismatch samples each comparator decides against its own offset, so
the decision check there fits one threshold a channel (12.4 and 19.9 mV of
INT2 at most in the two samples) and counts every decision against it.

7. Block figures by corner
==========================

Every figure below is from the same CI run, with the front end extracted
from its layout and the other blocks on their schematics, at the four
sign-off corners: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, res and cap
high), ss_hot (1.71 V, 125 C, res and cap high) and ff_cold (1.89 V, -40 C,
res and cap low).

=====================================  ========  =======  =======  =======  =======
Figure                                 Limit     tt       ss_cold  ss_hot   ff_cold
=====================================  ========  =======  =======  =======  =======
INT1 settling (ns)                     <= 80     55.0     64.8     50.3     53.0
Sampling network THD (dBc)             <= -72    -88.6    -83.1    -78.2    -94.0
DC error, worst of three inputs (%FS)  <= 1      0.115    0.077    0.144    0.118
Channel mean error, +FS/4 (%FS)        <= 1      0.062    0.062    0.081    0.052
Phase margin INT1 (deg)                >= 60     75.8     77.1     76.7     72.6
Phase margin INT2 (deg)                >= 60     84.0     85.8     84.5     82.7
Phase margin CM1 (deg)                 >= 45     77.5     76.8     77.3     75.5
Phase margin CM2 (deg)                 >= 45     77.7     79.5     78.9     75.5
Start-up (us)                          <= 20     1.41     2.82     1.62     1.01
Start-up wrong decisions               0         0        0        0        0
Switch on-resistance (ohm)             <= 1000   489      827      819      473
OTA1 gain, 0.30 to 0.70 V (dB)         >= 60     82.2     80.4     75.6     84.8
OTA2 gain, 0.30 to 0.70 V (dB)         >= 60     87.0     89.2     82.1     89.8
Nonoverlap gap (ns)                    >= 2      3.72     4.35     5.17     2.67
Comparator decision, 10 uV (ns)        <= 10     0.90     2.05     1.14     0.68
VCM error (mV)                         <= 30     2.8      13.9     11.7     14.3
Bias output error (%)                  <= 1      0.053    0.165    0.044    0.054
Hadamard rows, wrong elements          0         0        0        0        0
=====================================  ========  =======  =======  =======  =======

8. Layout
=========

One channel's front end (Hadamard gates, sampling and reference switches,
Cs1, Ci1, OTA1 with its boosters and CMFB) is drawn by
``layout/front_end.py`` in gdstk. Cs1 (4 units a side) and Ci1 (44 units a
side) are arrays of 15.66 um cap_mim_m3_1 units in P N N P columns, so each
array is common-centroid, inside a ring of dummies whose plates are tied to
VSS. The OTA1 input pair is drawn ABBA ABBA, and the folding sinks and
cascodes are interdigitated. The transistor rows sit in ten rows with their
own buses, and a channel of met3 trunks joins them to the arrays. Every port
is labelled on met3.

.. image:: front_end_layout.png
   :width: 90%

The figures below come from ``signoff run signoff/front_end.toml``, which
checks the layout and simulates the capacitance-only extraction.

================================  ==============================================
Check                             Result
================================  ==============================================
Size                              379 um x 283 um (107,325 um2)
DRC, KLayout deck and Magic       0 errors
LVS, netgen                       circuits match uniquely
Extracted wiring capacitance      3873 fF
Extracted devices                 152 transistors (one a finger), 104 MIM units;
                                  74 transistors after the finger merge
================================  ==============================================

Magic adds 23 fF to 26 fF between the plates of each MIM unit beside the
device itself, which raises Ci1 by 5.3% and Cs1 by 4.6% in the extracted
netlist. Every bench that uses front_end in the sign-off configuration
simulates this extracted netlist, the whole-converter runs included.

9. Open items
=============

The rows and parts below are not met or not built yet. Each stands in
``signoff/pending`` with its reason.

=============================  ================================================================
Item                           State
=============================  ================================================================
Model rows (SNDR, SFDR)        model bench not built, mismatch samples come with it
Model against transistors      comes with the model bench
Ideal model against theory     1.56 dB against 1 dB after three recorded attempts
Chopped OTA1 residual offset   -68 to +402 uV (six samples, extracted) against +-90 uV
Reconstruction RTL             rtl/reconstruct.sv, its cocotb bench and the flow not built
Overload recovery              28 outputs against 20, 17 of them the reconstruction filter's span
Planted faults                 the model and logic faults come with their parts
CI time                        over the 45 minutes aimed at on 8 cores
=============================  ================================================================
