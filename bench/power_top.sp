* ---------------------------------------------------------------------------
* power_top.sp    top level with a supply net for each block
* ---------------------------------------------------------------------------
* Bench copy of circuit/channel.sp and circuit/mekquadsigma.sp. Only the
* supply nets differ, and bench/power_blocks.py stops when the instances or
* wire estimates drift from the product files.

.subckt power_channel VDD_FE VDD_BE VDD_DRV VSS VINP VINN VREFP VREFN VCM IBF IBB HD CHD
+ P1 P1B P1D P1DB P2 P2B P2D P2DB STB BIT RES RESB

* Hadamard drivers
xhb   VDD_DRV VSS HD    HB    channel_driver
xh    VDD_DRV VSS HB    H     channel_driver

* chopper phases
xchdb VDD_DRV VSS CHD   CHDB    channel_driver
xnora VDD_DRV VSS CHDB  CHOPB   NCHOP  channel_nor
xnorb VDD_DRV VSS CHD   CHOP    NCHOPB channel_nor
xba   VDD_DRV VSS NCHOP  CHOPI  channel_driver
xca   VDD_DRV VSS CHOPI  CHOP   channel_driver
xbb   VDD_DRV VSS NCHOPB CHOPBI channel_driver
xcb   VDD_DRV VSS CHOPBI CHOPB  channel_driver

* integrators and quantizer
xfe VDD_FE VSS VINP VINN VREFP VREFN VCM IBF H HB CHOP CHOPB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DN DPB DNB OUTP OUTN TP TN front_end
xbe VDD_BE VSS OUTP OUTN VREFP VREFN VCM IBB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB STB BIT BITB DP DN DPB DNB TP TN RES RESB back_end

* wire estimates
cw_out_p  OUTP  VSS  15f
cw_out_n  OUTN  VSS  15f
cw_dac_p  DP    VSS  10f
cw_dac_n  DN    VSS  10f
cw_dac_pb DPB   VSS  10f
cw_dac_nb DNB   VSS  10f
cw_h      H     VSS  8f
cw_hb     HB    VSS  8f
cw_chop   CHOP  VSS  8f
cw_chopb  CHOPB VSS  8f
cw_tp     TP    VSS  10f
cw_tn     TN    VSS  10f
.ends power_channel

.subckt power_mekquadsigma VDD_BIAS VDD_CLK
+ VDD_FE0 VDD_BE0 VDD_DRV0 VDD_FE1 VDD_BE1 VDD_DRV1
+ VDD_FE2 VDD_BE2 VDD_DRV2 VDD_FE3 VDD_BE3 VDD_DRV3
+ VSS VINP VINN VREFP VREFN IBIAS CLK LCLK HD0 HD1 HD2 HD3 CHD MD BIT0 BIT1 BIT2 BIT3

* bias and clocks
xbias VDD_BIAS VSS IBIAS VCM IBF0 IBF1 IBF2 IBF3 IBB0 IBB1 IBB2 IBB3 bias_tree
xclk  VDD_CLK VSS CLK P1 P1B P1D P1DB P2 LCLK P2D P2DB STB clock_gen

* resonator enable, high in OSR 5
xmd1  VDD_CLK VSS MD   RES  channel_driver
xmd2  VDD_CLK VSS RES  RESB channel_driver

* four channels
xch0 VDD_FE0 VDD_BE0 VDD_DRV0 VSS VINP VINN VREFP VREFN VCM IBF0 IBB0 HD0 CHD
+ P1 P1B P1D P1DB P2 LCLK P2D P2DB STB BIT0 RES RESB power_channel
xch1 VDD_FE1 VDD_BE1 VDD_DRV1 VSS VINP VINN VREFP VREFN VCM IBF1 IBB1 HD1 CHD
+ P1 P1B P1D P1DB P2 LCLK P2D P2DB STB BIT1 RES RESB power_channel
xch2 VDD_FE2 VDD_BE2 VDD_DRV2 VSS VINP VINN VREFP VREFN VCM IBF2 IBB2 HD2 CHD
+ P1 P1B P1D P1DB P2 LCLK P2D P2DB STB BIT2 RES RESB power_channel
xch3 VDD_FE3 VDD_BE3 VDD_DRV3 VSS VINP VINN VREFP VREFN VCM IBF3 IBB3 HD3 CHD
+ P1 P1B P1D P1DB P2 LCLK P2D P2DB STB BIT3 RES RESB power_channel

* wire estimates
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
.ends power_mekquadsigma
