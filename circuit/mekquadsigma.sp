* ---------------------------------------------------------------------------
* mekquadsigma.sp    four channels, clocks and bias
* ---------------------------------------------------------------------------
* The leaves clock_gen and bias_tree, and the channel level, are supplied by
* the netlist that includes this file, so they are instantiated here only.
* LCLK clocks the Hadamard generator. It is the complement of phase 2, so h
* changes on the rising edge of phase 2, after the sampling switches of
* phase 1 have opened.

.subckt mekquadsigma VDD VSS VINP VINN VREFP VREFN IBIAS CLK LCLK
+ HD0 HD1 HD2 HD3 CHD MD BIT0 BIT1 BIT2 BIT3

* bias and clocks
xbias VDD VSS IBIAS VCM IBF0 IBF1 IBF2 IBF3 IBB0 IBB1 IBB2 IBB3 bias_tree
xclk  VDD VSS CLK P1 P1B P1D P1DB P2 LCLK P2D P2DB STB clock_gen

* resonator enable, high in OSR 5
* MD is the generator's registered mode bit. It changes on the LCLK rising
* edge, in phase 1, while the resonator's phase-2 gate is low.
xmd1  VDD VSS MD   RES  channel_driver
xmd2  VDD VSS RES  RESB channel_driver

* four channels
xch0 VDD VSS VINP VINN VREFP VREFN VCM IBF0 IBB0 HD0 CHD
+ P1 P1B P1D P1DB P2 LCLK P2D P2DB STB BIT0 RES RESB channel
xch1 VDD VSS VINP VINN VREFP VREFN VCM IBF1 IBB1 HD1 CHD
+ P1 P1B P1D P1DB P2 LCLK P2D P2DB STB BIT1 RES RESB channel
xch2 VDD VSS VINP VINN VREFP VREFN VCM IBF2 IBB2 HD2 CHD
+ P1 P1B P1D P1DB P2 LCLK P2D P2DB STB BIT2 RES RESB channel
xch3 VDD VSS VINP VINN VREFP VREFN VCM IBF3 IBB3 HD3 CHD
+ P1 P1B P1D P1DB P2 LCLK P2D P2DB STB BIT3 RES RESB channel

* wire estimates
* Input, reference and clock nets run across all four channels, about
* 400 um of metal 2 each at 0.12 fF/um.
cw_vinp   VINP  VSS  50f
cw_vinn   VINN  VSS  50f
cw_vrefp  VREFP VSS  50f
cw_vrefn  VREFN VSS  50f
cw_vcm    VCM   VSS  50f
cw_p1     P1    VSS  50f
cw_p1b    P1B   VSS  50f
cw_p1d    P1D   VSS  50f
cw_p1db   P1DB  VSS  50f
cw_p2     P2    VSS  50f
cw_p2b    LCLK  VSS  50f
cw_p2d    P2D   VSS  50f
cw_p2db   P2DB  VSS  50f
cw_stb    STB   VSS  50f
cw_chd    CHD   VSS  50f
cw_res    RES   VSS  50f
cw_resb   RESB  VSS  50f
.ends mekquadsigma
