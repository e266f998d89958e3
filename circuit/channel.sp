* ---------------------------------------------------------------------------
* channel.sp    one modulator channel with Hadamard drivers
* ---------------------------------------------------------------------------
* The leaves front_end and back_end are supplied by the netlist that includes
* this file, so they are instantiated here and never included.

.subckt channel VDD VSS VINP VINN VREFP VREFN VCM IBF IBB HD CHD
+ P1 P1B P1D P1DB P2 P2B P2D P2DB STB BIT RES RESB

* Hadamard drivers
xhb   VDD VSS HD    HB    channel_driver
xh    VDD VSS HB    H     channel_driver

* Chopper phases break before they make. An overlap turns on both output
* chopper pairs at once and shorts OUTP to OUTN while INT1 holds.
xchdb VDD VSS CHD   CHDB    channel_driver
xnora VDD VSS CHDB  CHOPB   NCHOP  channel_nor
xnorb VDD VSS CHD   CHOP    NCHOPB channel_nor
xba   VDD VSS NCHOP  CHOPI  channel_driver
xca   VDD VSS CHOPI  CHOP   channel_driver
xbb   VDD VSS NCHOPB CHOPBI channel_driver
xcb   VDD VSS CHOPBI CHOPB  channel_driver

* integrators and quantizer
xfe VDD VSS VINP VINN VREFP VREFN VCM IBF H HB CHOP CHOPB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DN DPB DNB OUTP OUTN TP TN front_end
xbe VDD VSS OUTP OUTN VREFP VREFN VCM IBB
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
.ends channel

* Hadamard and chopper gates see only the TG and chopper gates of one
* channel, 110 to 120 fF, so 2/0.15 over 1/0.15 gives edges near 1 ns
.subckt channel_driver VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends channel_driver

* series PMOS at twice the width keep the rise near the inverter's
.subckt channel_nor VDD VSS A B Y
xpa M  A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb Y  B M   VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna Y  A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb Y  B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends channel_nor
