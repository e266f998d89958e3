* ---------------------------------------------------------------------------
* front_end.sp    first integrator with Hadamard input and OTA1
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Transmission gate
* ---------------------------------------------------------------------------
.subckt fe_tg A B EN ENB VDD VSS wn=4 wp=4
XMN  A  EN   B  VSS  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP  A  ENB  B  VDD  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends fe_tg

* ---------------------------------------------------------------------------
* OTA1, folded cascode with PMOS input pair
* ---------------------------------------------------------------------------
.subckt fe_ota1 VDD VSS GA GB OA OB CMC VBP VCP VFOLD

* input pair and tail
XMT     TAIL   VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=100   l=0.5   ad=29     as=29     pd=200.58 ps=200.58  $ 85 uA (tt), 80 uA and Vsd 0.18 V at ss_cold with 0.45 V inputs, Vdsat 0.10 V
XM1     FA     GA     TAIL   TAIL sky130_fd_pr__pfet_01v8  w=100   l=0.3   ad=29     as=29     pd=200.58 ps=200.58  $ short L, Vsg 1.0 V at ss_cold with VCM 0.45 V
XM2     FB     GB     TAIL   TAIL sky130_fd_pr__pfet_01v8  w=100   l=0.3   ad=29     as=29     pd=200.58 ps=200.58  $ 0.5 uA/um, gm/ID 15, gm 0.65 mS

* folding sinks, driven by the CMFB
XM3     FA     CMC    VSS    VSS  sky130_fd_pr__nfet_01v8  w=280   l=1     ad=81.2   as=81.2   pd=560.58 ps=560.58  $ 0.35 uA/um, saturated at Vds 0.15 V
XM4     FB     CMC    VSS    VSS  sky130_fd_pr__nfet_01v8  w=280   l=1     ad=81.2   as=81.2   pd=560.58 ps=560.58  $ L 1 for folding-node resistance

* NMOS cascodes, gates driven by the boost amplifiers
XM5     OA     GCA    FA     VSS  sky130_fd_pr__nfet_01v8  w=100   l=0.5   ad=29     as=29     pd=200.58 ps=200.58  $ 0.5 uA/um, short L keeps the boosted gate light
XM6     OB     GCB    FB     VSS  sky130_fd_pr__nfet_01v8  w=100   l=0.5   ad=29     as=29     pd=200.58 ps=200.58  $ output resistance comes from the boost

* PMOS cascode loads
XM7     PA     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=50    l=0.5   ad=14.5   as=14.5   pd=100.58 ps=100.58  $ 43 uA (tt), 41 uA (ss_cold), 5x the bias diode at a lower Vsd
XM8     PB     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=50    l=0.5   ad=14.5   as=14.5   pd=100.58 ps=100.58
XM9     OA     VCP    PA     VDD  sky130_fd_pr__pfet_01v8  w=50    l=0.5   ad=14.5   as=14.5   pd=100.58 ps=100.58  $ 1 uA/um, Vsd 0.9 V spare at 0.50 V out
XM10    OB     VCP    PB     VDD  sky130_fd_pr__pfet_01v8  w=50    l=0.5   ad=14.5   as=14.5   pd=100.58 ps=100.58

* cascode boost, one amplifier per side
* At 125 C the sink and the cascode each need about 0.14 V, so a 0.30 V output
* leaves the cascode near triode. Each amplifier holds its folding node at
* VFOLD through the cascode gate. Its PMOS input works near 0.15 V, where an
* NMOS common-source booster would lift the folding node to a Vgs.
XBTA    BTA    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 8 uA, slews the cascode gate within the settling budget
XBRA    BDA    VFOLD  BTA    BTA  sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58    $ reference side, L 1 for gain
XBFA    GCA    FA     BTA    BTA  sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58    $ folding-node side, inverting
XBDA    BDA    BDA    VSS    VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ mirror load, L 2 for gain
XBMA    GCA    BDA    VSS    VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBTB    BTB    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XBRB    BDB    VFOLD  BTB    BTB  sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XBFB    GCB    FB     BTB    BTB  sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XBDB    BDB    BDB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58
XBMB    GCB    BDB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58

* 0.2 pF holds each cascode gate at AC ground above the boost bandwidth.
* Without it the gate follows the folding node through Cgs, which lowers the
* INT1 phase margin at ff_cold.
XCGA    GCA    VSS    sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85
XCGB    GCB    VSS    sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85
.ends fe_ota1

* ---------------------------------------------------------------------------
* First integrator
* ---------------------------------------------------------------------------
.subckt front_end VDD VSS VINP VINN VREFP VREFN VCM IB H HB CHOP CHOPB P1 P1B P1D P1DB P2 P2B P2D P2DB DP DN DPB DNB OUTP OUTN TP TN

* bias from IB
XMB0    IB     IB     VDD    VDD  sky130_fd_pr__pfet_01v8  w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 10 uA from IB, sets VBP
XMB1    NREF   IB     VDD    VDD  sky130_fd_pr__pfet_01v8  w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58 
XMB2    NREF   NREF   VSS    VSS  sky130_fd_pr__nfet_01v8  w=28    l=1     ad=8.12   as=8.12   pd=56.58  ps=56.58   $ sink replica at 1/10, CMFB reference
XMB3    VCN    IB     VDD    VDD  sky130_fd_pr__pfet_01v8  w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58 
XMB4    VCN    VCN    NCS    VSS  sky130_fd_pr__nfet_01v8  w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58   $ self-cascode top, 0.5 uA/um
XMB5    NCS    VCN    VSS    VSS  sky130_fd_pr__nfet_01v8  w=3     l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58    $ triode, NCS is the folding-node reference
XMB6    VCP    NREF   VSS    VSS  sky130_fd_pr__nfet_01v8  w=28    l=1     ad=8.12   as=8.12   pd=56.58  ps=56.58 
XMB7    VCP    VCP    PCS    VDD  sky130_fd_pr__pfet_01v8  w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58   $ cascode replica at 1/5
XMB8    PCS    VCP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ triode, load source Vsd near 0.4 V

* Hadamard modulator, 20/0.15 NMOS carries 0.15 to 0.75 V at ss_cold, 343 ohm at 0.75 V
XTH1  VINP  HP  H   HB  VDD VSS  fe_tg  wn=20 wp=20
XTH2  VINN  HN  H   HB  VDD VSS  fe_tg  wn=20 wp=20
XTH3  VINP  HN  HB  H   VDD VSS  fe_tg  wn=20 wp=20
XTH4  VINN  HP  HB  H   VDD VSS  fe_tg  wn=20 wp=20

* bottom-plate sampling
XTS1  HP    BP  P1D P1DB VDD VSS fe_tg  wn=20 wp=20
XTS2  HN    BN  P1D P1DB VDD VSS fe_tg  wn=20 wp=20
XMS3    TP     P1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 200 ohm near VSS
XMS4    TN     P1     VSS    VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58  

* reference switches
XMR1    BP     DPB    VREFP  VDD  sky130_fd_pr__pfet_01v8  w=16    l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58   $ below 450 ohm at ss_cold
XMR2    BP     DN     VREFN  VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ below 450 ohm at ss_cold
XMR3    BN     DNB    VREFP  VDD  sky130_fd_pr__pfet_01v8  w=16    l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58 
XMR4    BN     DP     VREFN  VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58 

* charge transfer
XMS5    TP     P2     SUMP   VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ near 0.45 V, below 250 ohm
XMS6    TN     P2     SUMN   VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58 

* input chopper
XMC1    SUMP   CHOP   GA     VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 300 to 335 ohm over 0.40 to 0.45 V at ss_cold
XMC2    SUMN   CHOP   GB     VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58  
XMC3    SUMP   CHOPB  GB     VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58  
XMC4    SUMN   CHOPB  GA     VSS  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58  

* output chopper
XMC5    OA     CHOP   OUTP   VSS  sky130_fd_pr__nfet_01v8  w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58   $ NMOS only, 470 ohm at 0.70 V, ss_cold
XMC6    OB     CHOP   OUTN   VSS  sky130_fd_pr__nfet_01v8  w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58 
XMC7    OA     CHOPB  OUTN   VSS  sky130_fd_pr__nfet_01v8  w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58 
XMC8    OB     CHOPB  OUTP   VSS  sky130_fd_pr__nfet_01v8  w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58 

* OTA1
XOTA  VDD VSS GA GB OA OB CMC IB VCP NCS  fe_ota1

* CMFB, 0.2 pF sense and two 0.1 pF refresh capacitors per side
XCCA   OA   CMC   sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85
XCRA1  RA1T  RA1B  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCRA2  RA2T  RA2B  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XMFA11  RA1T   P1     VCM    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ refresh of 0.1 pF only
XMFA12  RA1B   P1     NREF   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFA13  RA1T   P2     OA     VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFA14  RA1B   P2     CMC    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFA21  RA2T   P2     VCM    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFA22  RA2B   P2     NREF   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFA23  RA2T   P1     OA     VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFA24  RA2B   P1     CMC    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XCCB   OB   CMC   sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85
XCRB1  RB1T  RB1B  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCRB2  RB2T  RB2B  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XMFB11  RB1T   P1     VCM    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFB12  RB1B   P1     NREF   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFB13  RB1T   P2     OB     VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFB14  RB1B   P2     CMC    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFB21  RB2T   P2     VCM    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFB22  RB2B   P2     NREF   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFB23  RB2T   P1     OB     VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMFB24  RB2B   P1     CMC    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  

* Cs1, 1 pF per side
XCSP1   BP    TP    sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCSP2   BP    TP    sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCSN1   BN    TN    sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCSN2   BN    TN    sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66

* Ci1, 11 pF per side
XCIP1   SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP2   SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP3   SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP4   SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP5   SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP6   SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP7   SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP8   SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP9   SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP10  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP11  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP12  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP13  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP14  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP15  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP16  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP17  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP18  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP19  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP20  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP21  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIP22  SUMP  OUTP  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN1   SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN2   SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN3   SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN4   SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN5   SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN6   SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN7   SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN8   SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN9   SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN10  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN11  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN12  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN13  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN14  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN15  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN16  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN17  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN18  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN19  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN20  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN21  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
XCIN22  SUMN  OUTN  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66

.ends front_end
