* ---------------------------------------------------------------------------
* back_end.sp    second integrator, quantizer and DAC select
* ---------------------------------------------------------------------------
* STB is active low: the StrongARM evaluates while STB is low (phase 1) and
* is reset while STB is high. BIT and BITB hold in the SR latch meanwhile.

* ---------------------------------------------------------------------------
* Capacitor banks, 0.1 pF cap_mim_m3_1 units
* ---------------------------------------------------------------------------
* 6.92 um square plus the kit's 0.15 um edge gives 50 um2 at 2 fF/um2
.subckt back_cap TOP BOT
XC1  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends back_cap

.subckt back_bank1 TOP BOT
XC1   TOP BOT back_cap
.ends back_bank1

.subckt back_bank2 TOP BOT
XC1   TOP BOT back_cap
XC2   TOP BOT back_cap
.ends back_bank2

.subckt back_bank11 TOP BOT
XC1   TOP BOT back_cap
XC2   TOP BOT back_cap
XC3   TOP BOT back_cap
XC4   TOP BOT back_cap
XC5   TOP BOT back_cap
XC6   TOP BOT back_cap
XC7   TOP BOT back_cap
XC8   TOP BOT back_cap
XC9   TOP BOT back_cap
XC10  TOP BOT back_cap
XC11  TOP BOT back_cap
.ends back_bank11

.subckt back_bank22 TOP BOT
XC1   TOP BOT back_cap
XC2   TOP BOT back_cap
XC3   TOP BOT back_cap
XC4   TOP BOT back_cap
XC5   TOP BOT back_cap
XC6   TOP BOT back_cap
XC7   TOP BOT back_cap
XC8   TOP BOT back_cap
XC9   TOP BOT back_cap
XC10  TOP BOT back_cap
XC11  TOP BOT back_cap
XC12  TOP BOT back_cap
XC13  TOP BOT back_cap
XC14  TOP BOT back_cap
XC15  TOP BOT back_cap
XC16  TOP BOT back_cap
XC17  TOP BOT back_cap
XC18  TOP BOT back_cap
XC19  TOP BOT back_cap
XC20  TOP BOT back_cap
XC21  TOP BOT back_cap
XC22  TOP BOT back_cap
.ends back_bank22

* ---------------------------------------------------------------------------
* OTA2, folded cascode with PMOS input pair
* ---------------------------------------------------------------------------
* OUTP - OUTM follows VIP - VIM. CMFB drives the folding sinks and BN is
* their replica bias, the reference level of the switched-capacitor CMFB.
.subckt back_ota2 VDD VSS VIP VIM OUTP OUTM CMFB BN IB

* bias from the IB diode
XMD    IB      IB      VDD     VDD   sky130_fd_pr__pfet_01v8  w=9     l=1     ad=2.61    as=2.61    pd=18.58   ps=18.58    $ 10 uA sunk by bias_tree
* the replica's gate is taken above its cascode so its Vds matches the folding node
XMB1   BN      IB      VDD     VDD   sky130_fd_pr__pfet_01v8  w=9     l=1     ad=2.61    as=2.61    pd=18.58   ps=18.58    $ 10 uA into the sink replica
XMB2   BN      VCN     bns     VSS   sky130_fd_pr__nfet_01v8  w=40    l=1     ad=11.6    as=11.6    pd=80.58   ps=80.58    $ same as XMB5, so bns sits at vfold
XMB3   bns     BN      VSS     VSS   sky130_fd_pr__nfet_01v8  w=10    l=1     ad=2.9     as=2.9     pd=20.58   ps=20.58    $ sink replica, quarter size
XMB4   VCN     IB      VDD     VDD   sky130_fd_pr__pfet_01v8  w=9     l=1     ad=2.61    as=2.61    pd=18.58   ps=18.58    $ 10 uA
XMB5   VCN     VCN     vfold   VSS   sky130_fd_pr__nfet_01v8  w=40    l=1     ad=11.6    as=11.6    pd=80.58   ps=80.58    $ self-cascode top, 0.25 uA/um
XMB8   vfold   VCN     VSS     VSS   sky130_fd_pr__nfet_01v8  w=6     l=2     ad=1.74    as=1.74    pd=12.58   ps=12.58    $ triode, vfold 0.12 V at tt and 0.15 V at 125 C
XMB6   VCP     VCP     VDD     VDD   sky130_fd_pr__pfet_01v8  w=2     l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58     $ diode, leaves 0.3 V across the sources
XMB7   VCP     BN      VSS     VSS   sky130_fd_pr__nfet_01v8  w=10    l=1     ad=2.9     as=2.9     pd=20.58   ps=20.58    $ 10 uA

* input pair and tail
XMT    tail    IB      VDD     VDD   sky130_fd_pr__pfet_01v8  w=36    l=1     ad=10.44   as=10.44   pd=72.58   ps=72.58    $ 40 uA, four diodes
XM1    foldm   VIP     tail    tail  sky130_fd_pr__pfet_01v8  w=56    l=0.5   ad=16.24   as=16.24   pd=112.6   ps=112.6    $ gm/ID about 16, inputs near 0.05 V
XM2    foldp   VIM     tail    tail  sky130_fd_pr__pfet_01v8  w=56    l=0.5   ad=16.24   as=16.24   pd=112.6   ps=112.6    $ bodies on the tail

* folding sinks
XM3    foldm   CMFB    VSS     VSS   sky130_fd_pr__nfet_01v8  w=40    l=1     ad=11.6    as=11.6    pd=80.58   ps=80.58    $ 40 uA, Vds held at vfold
XM4    foldp   CMFB    VSS     VSS   sky130_fd_pr__nfet_01v8  w=40    l=1     ad=11.6    as=11.6    pd=80.58   ps=80.58

* cascodes, NMOS gates driven by the boost amplifiers
XM5    OUTM    gcm     foldm   VSS   sky130_fd_pr__nfet_01v8  w=80    l=0.5   ad=23.2    as=23.2    pd=160.6   ps=160.6    $ 20 uA, short L keeps the boosted gate light
XM6    OUTP    gcp     foldp   VSS   sky130_fd_pr__nfet_01v8  w=80    l=0.5   ad=23.2    as=23.2    pd=160.6   ps=160.6
XM7    OUTM    VCP     srcm    VDD   sky130_fd_pr__pfet_01v8  w=40    l=1     ad=11.6    as=11.6    pd=80.58   ps=80.58    $ 20 uA
XM8    OUTP    VCP     srcp    VDD   sky130_fd_pr__pfet_01v8  w=40    l=1     ad=11.6    as=11.6    pd=80.58   ps=80.58

* sources
XM9    srcm    IB      VDD     VDD   sky130_fd_pr__pfet_01v8  w=36    l=2     ad=10.44   as=10.44   pd=72.58   ps=72.58    $ about 20 uA, L 2 for output resistance
XM10   srcp    IB      VDD     VDD   sky130_fd_pr__pfet_01v8  w=36    l=2     ad=10.44   as=10.44   pd=72.58   ps=72.58

* cascode boost, one amplifier per side
* Each amplifier holds its folding node at vfold through the cascode gate, so
* the sink and the cascode share a 0.30 V output evenly at 125 C. Its PMOS
* input works near 0.15 V, where an NMOS common-source booster would lift the
* folding node to a Vgs.
XBTM   btm     IB      VDD     VDD   sky130_fd_pr__pfet_01v8  w=3.6   l=1     ad=1.044   as=1.044   pd=7.78    ps=7.78     $ 4 uA, 0.4 of the bias diode
XBRM   bdm     vfold   btm     btm   sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16    as=1.16    pd=8.58    ps=8.58     $ reference side, L 1 for gain
XBFM   gcm     foldm   btm     btm   sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16    as=1.16    pd=8.58    ps=8.58     $ folding-node side, inverting
XBDM   bdm     bdm     VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58     $ mirror load, L 2 for gain
XBMM   gcm     bdm     VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58
XBTP   btp     IB      VDD     VDD   sky130_fd_pr__pfet_01v8  w=3.6   l=1     ad=1.044   as=1.044   pd=7.78    ps=7.78
XBRP   bdp     vfold   btp     btp   sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16    as=1.16    pd=8.58    ps=8.58
XBFP   gcp     foldp   btp     btp   sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16    as=1.16    pd=8.58    ps=8.58
XBDP   bdp     bdp     VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58
XBMP   gcp     bdp     VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58

* 0.1 pF holds each cascode gate at AC ground above the boost bandwidth
XCGM   gcm   VSS  back_cap
XCGP   gcp   VSS  back_cap
.ends back_ota2

* ---------------------------------------------------------------------------
* StrongARM latch and SR latch
* ---------------------------------------------------------------------------
* PMOS input pair for the 0.50 V input common mode. DECP rises when
* INP > INN, and both decisions return low while STB is high.
.subckt back_latch VDD VSS INP INN STB BIT BITB
XMT    tail    STB     VDD     VDD   sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ tail switch, wide for the 0.2 V left at ss_cold
XM1    xm      INP     tail    tail  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58     $ short for speed, offset is shaped by the loop
XM2    xp      INN     tail    tail  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58
XM3    decm    decp    xm      VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ regeneration, 2 ns at ss_cold
XM4    decp    decm    xp      VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XM5    decm    decp    VSS     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XM6    decp    decm    VSS     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58

* reset
XM7    decm    STB     VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58     $ reset, small to keep the nodes light
XM8    decp    STB     VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XM9    xm      STB     VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XM10   xp      STB     VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58

* Two equal inverters in each path isolate the decision nodes from the
* latch, whose input load depends on its state and would otherwise favour
* the previous bit by more than the 10 uV test input. The first inverter
* trips above the level that both decision nodes share before regeneration.
XI1n   decpb   decp    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ weak pull-down raises the threshold
XI1p   decpb   decp    VDD     VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XI2n   decmb   decm    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XI2p   decmb   decm    VDD     VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XI3n   set     decpb   VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XI3p   set     decpb   VDD     VDD   sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XI4n   rst     decmb   VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XI4p   rst     decmb   VDD     VDD   sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58

* NOR latch, holds while both decisions are low
XN1a   BIT     rst     VSS     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XN1b   BIT     BITB    VSS     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XP1a   mid1    rst     VDD     VDD   sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58
XP1b   BIT     BITB    mid1    VDD   sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58
XN2a   BITB    set     VSS     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XN2b   BITB    BIT     VSS     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XP2a   mid2    set     VDD     VDD   sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58
XP2b   BITB    BIT     mid2    VDD   sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58
.ends back_latch

* ---------------------------------------------------------------------------
* DAC select gate
* ---------------------------------------------------------------------------
.subckt back_and VDD VSS A B Y YB
XN1    YB      A       mid     VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XN2    mid     B       VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XP1    YB      A       VDD     VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XP2    YB      B       VDD     VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XN3    Y       YB      VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ about 100 fF with the front end
XP3    Y       YB      VDD     VDD   sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58
.ends back_and

* ---------------------------------------------------------------------------
* OSR 5 resonator
* ---------------------------------------------------------------------------
* Cg shares the Cs1 top plates TP and TN of the front end, so it is grounded
* in phase 1 and dumps into INT1's summing node in phase 2. Its bottom plate
* is shorted to its top plate in phase 1, while TP sits at VSS, and follows
* INT2's output of the same side in phase 2, while INT2 integrates, so INT1
* takes -g times the new INT2 state. g = Cg/Ci1 = 0.154/11 = 0.014 puts the
* noise-transfer zeros near 67 kHz. In OSR 15 GATE stays low and SHORT holds
* each Cg shorted, so Cg adds only its bottom plate's few fF to the top-plate
* node and no charge from the OTA1 offset at the summing node.
.subckt back_resonator TP TN INP INN P1D GATE GATEB SHORT VDD VSS
XCgp   TP      resp    sky130_fd_pr__cap_mim_m3_1  w=8.6  l=8.6                                                     $ 0.154 pF, capm plate on the summing side
XCgn   TN      resn    sky130_fd_pr__cap_mim_m3_1  w=8.6  l=8.6
XG1p   resp    P1D     TP      VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ discharge through the Cs1 top-plate switch, both ends near VSS
XG1n   resn    P1D     TN      VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XG2p   resp    GATE    INP     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ TG over INT2's 0.15 to 0.85 V
XG3p   resp    GATEB   INP     VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ PMOS carries the upper half at ss_cold
XG2n   resn    GATE    INN     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XG3n   resn    GATEB   INN     VDD   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XG4p   resp    SHORT   TP      VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ OSR 15, Cg shorted, ends near 0.45 V at most
XG4n   resn    SHORT   TN      VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
Cw1    resp    VSS     2f
Cw2    resn    VSS     2f
.ends back_resonator

* ---------------------------------------------------------------------------
* Second integrator
* ---------------------------------------------------------------------------
.subckt back_end VDD VSS INP INN VREFP VREFN VCM IB P1 P1B P1D P1DB P2 P2B P2D P2DB STB BIT BITB DP DN DPB DNB
+ TP TN RES RESB

* Ca2 bottom plates take VREFN in phase 2 and Cb2 bottom plates VSS in
* phase 1, which puts the OTA2 inputs near 0.05 V by charge balance.
* P side
XS1p   sampp   P1D     INP     VSS   sky130_fd_pr__nfet_01v8  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58   ps=10.58    $ input sample, <= 1 kohm to 0.70 V at ss_cold
XS2p   sampp   P2D     VREFN   VSS   sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58     $ W 3 holds 1 kohm at ss_hot
XS3p   topp    P1      VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ opens first
XS4p   topp    P2      vgp     VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XS5p   dacp    P1D     VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ W 2 holds 1 kohm at ss_hot
XS6p   dacp    DPB     VREFP   VDD   sky130_fd_pr__pfet_01v8  w=12    l=0.15  ad=3.48    as=3.48    pd=24.58   ps=24.58    $ BIT = 1 takes VREFP here, PMOS near 1 V threshold
XS7p   dacp    DN      VREFN   VSS   sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58
XCap   topp  sampp  back_bank11
XCbp   topp  dacp   back_bank2
XCip   vgp   outp   back_bank22

* N side
XS1n   sampn   P1D     INN     VSS   sky130_fd_pr__nfet_01v8  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58   ps=10.58
XS2n   sampn   P2D     VREFN   VSS   sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58
XS3n   topn    P1      VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XS4n   topn    P2      vgn     VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XS5n   dacn    P1D     VSS     VSS   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XS6n   dacn    DNB     VREFP   VDD   sky130_fd_pr__pfet_01v8  w=12    l=0.15  ad=3.48    as=3.48    pd=24.58   ps=24.58
XS7n   dacn    DP      VREFN   VSS   sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58
XCan   topn  sampn  back_bank11
XCbn   topn  dacn   back_bank2
XCin   vgn   outn   back_bank22

* OTA2, P-side virtual ground on the inverting input
Xota   VDD VSS vgn vgp outp outn cmfb bn IB back_ota2

* switched-capacitor CMFB, refreshed in phase 1
XCcp   cmfb   outp back_bank2
XCrp   crpt  crpb  back_bank1
XR1p   crpb    P1      VCM     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ 0.1 pF settles in a few ns
XR2p   crpt    P1      bn      VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XR3p   crpb    P2      outp    VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XR4p   crpt    P2      cmfb    VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XCcn   cmfb   outn back_bank2
XCrn   crnt  crnb  back_bank1
XR1n   crnb    P1      VCM     VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XR2n   crnt    P1      bn      VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XR3n   crnb    P2      outn    VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XR4n   crnt    P2      cmfb    VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58

* OSR 5 resonator
Xres   TP TN outp outn P1D gres gresb RESB VDD VSS back_resonator
Xgres  VDD VSS P2D RES gres gresb back_and

* quantizer
Xlatch VDD VSS outp outn STB BIT BITB back_latch

* DAC select
Xselp  VDD VSS P2D BIT  DP DPB back_and
Xseln  VDD VSS P2D BITB DN DNB back_and

* wire estimates
Cw1    outp  VSS  5f
Cw2    outn  VSS  5f
Cw3    vgp   VSS  3f
Cw4    vgn   VSS  3f
Cw5    cmfb  VSS  3f
.ends back_end
