* ------------------------------------------------------------------------------
* gain_computer.sp    translinear power-law gain computer
* ------------------------------------------------------------------------------

.subckt gain_computer IED IREF ISCL IBGC MODE1 MODE0 PD IGAIN VDD VSS

* ------------------------------------------------------------------------------
* Input diodes
* ------------------------------------------------------------------------------
* Every translinear device and NMOS cascode sits in its own isolated p-well
* (deep n-well) with the body tied to its source. The loops are kept below
* about 2 nA per square at the top of the accuracy range, because the
* subthreshold slope of the kit rises with inversion level and only cancels
* when it is flat.
*
* The reference diode and the gates that it drives sit on ref, behind the PD
* switch, so the switch's drop never enters the translinear loops. The switch is
* an NMOS because the pin can rise a diode drop above VDD in PD, where a PMOS
* drain junction would conduct.

XMPDREF  IREF   pdb    ref    VSS    sky130_fd_pr__nfet_01v8     w=1  l=2 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=1   $ regular Vt, open in PD
XMED     IED    IED    lift   lift   sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1   $ W/L=20 keeps 200 nA in weak inversion
XMREF    ref    ref    lift   lift   sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1   $ twin of XMED
XMLIFT   lift   lift   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=8  l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1   $ about 0.3 V of tail headroom

* ------------------------------------------------------------------------------
* Input floor
* ------------------------------------------------------------------------------
* A tenth of the current in XMED is compared with iREF/20 at floor. While it
* is smaller, XMFILL tops up pin IED until the cells see iREF/2. Above
* iREF/2 the follower is cut off. The comparison runs at a tenth of the current
* because pin IED carries several picofarads of gate, and the loop needs its
* dominant pole at floor. Entry into silence therefore takes 0.2 to 0.5 ms,
* which is short against the release. At fast_hot the floor lies near 12 nA,
* because XMHALF's drain sits about 1 V above XMCOPY's and DIBL raises its
* share.

XMCOPY   floor  IED    lift   lift   sky130_fd_pr__nfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1   $ tenth of XMED
XMHALF   half   ref    lift   lift   sky130_fd_pr__nfet_01v8_lvt w=2  l=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=1   $ twentieth of XMREF
XMHALFD  half   half   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=1  l=8 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=1   $ L=8 for matching
XMHALFO  floor  half   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=1  l=8 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=1   $ twin of XMHALFD
XMFILL   VDD    floor  IED    VSS    sky130_fd_pr__nfet_01v8     w=1  l=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=1   $ regular Vt, cut off by a diode drop
XCFLOOR  floor  VSS    sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ dominant pole of the floor loop
XMPDFLR  floor  PD     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ holds XMFILL off in PD, long against leakage

* ------------------------------------------------------------------------------
* Follower bias
* ------------------------------------------------------------------------------

XMBIASD  IBGC   IBGC   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1  l=8 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=10  $ 50 nA in, 5 nA per unit
XMBIAS1  gate1  IBGC   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1  l=8 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=4   $ 20 nA keeps the follower pole above 1 MHz
XMBIAS2  gate2  IBGC   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1  l=8 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=4   $ 20 nA
XMBIAS3  gate3  IBGC   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1  l=8 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=4   $ 20 nA

* ------------------------------------------------------------------------------
* Mode decode
* ------------------------------------------------------------------------------
* tap1 is high at 01 (2:1) and takes IGAIN from cell 1, tap2 is high at 10
* (3:1) and takes it from cell 2, allunits is high at 11 (4:1) alone, and fixed
* is high at 00. Every gate is static CMOS of minimum size.

XMINVP   modeb  MODE1  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ static, minimum size
XMINVN   modeb  MODE1  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ static, minimum size
XMINV0P  mode0b MODE0  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMINV0N  mode0b MODE0  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMINVDP  pdb    PD     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMINVDN  pdb    PD     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1

* tap1, NOR of MODE1 and mode0b
XMT1PA   t1mid  MODE1  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMT1PB   tap1   mode0b t1mid  VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMT1NA   tap1   MODE1  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMT1NB   tap1   mode0b VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1

* tap2, NOR of modeb and MODE0
XMT2PA   t2mid  modeb  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMT2PB   tap2   MODE0  t2mid  VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMT2NA   tap2   modeb  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMT2NB   tap2   MODE0  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1

* allunits, NOR of modeb and mode0b
XMAUPA   aumid  modeb  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMAUPB   allunits mode0b aumid VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMAUNA   allunits modeb VSS   VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMAUNB   allunits mode0b VSS  VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1

* fixed, NOR of MODE1 and MODE0
XMFXPA   fxmid  MODE1  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMFXPB   fixed  MODE0  fxmid  VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMFXNA   fixed  MODE1  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMFXNB   fixed  MODE0  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMFXIP   fixedb fixed  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMFXIN   fixedb fixed  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1

* ------------------------------------------------------------------------------
* Cell 1
* ------------------------------------------------------------------------------
* Each cell forces its input current into the drain of the input device, and
* the tail loop (follower and tail) moves the common source until the input
* device carries it. The output device then carries the input current times
* iREF/iED'. Both sides are cascoded from the loop node, so the pair sees
* equal drain voltages, and the loop node carries the compensation network.
*
* When max_gain clips the last cell's output (cell 3 in silence at 4:1 and at
* 00, cell 2 at 3:1, cell 1 at 2:1), the output device drops into triode. The
* whole tail change then reaches the input device, the loop gain doubles and
* the common-source pole falls to the input device's gm alone. Every cell
* therefore carries a resistor in series with its compensation capacitor,
* which places a zero just above the clipped crossover. Cell 3 also has a
* degenerated tail, which caps its loop gain at high current and leaves the
* slow low-current states, which set the settling, alone. Cell 2 needs no
* degeneration, because its clipped state at 3:1 keeps nearly 70 deg with the
* zero alone. Cell 1 takes a larger capacitor instead, because degeneration
* would lift its loop node, the ISCL pin, above 1 V. The followers run at
* 20 nA so that their pole stays well above every crossover.
*
* The scale current enters at ISCL, which the tail loop holds at a low
* impedance. Three of the five input units are switched out except at 4:1, so
* the cell multiplies iSCALE by 2.5 there. A 1 mVpk input then still asks for
* about four times iMAX at 2:1, 2.5 times with IREF 10 % low, and at least four
* times at 3:1. XMSEL1A is a regular-Vt PMOS, because an lvt switch held off
* with its source near VDD leaks nanoamperes at fast_hot, which swamps the few
* nanoamperes of cell 2's input at 4:1. With about 1 V of gate drive it passes
* only about 80 nA at slow_cold, which clips cell 1 in silence but never above
* the knee. XMSEL1B carries up to four times iMAX at 2:1 from IGAIN, about 1 V
* below VDD, where a PMOS switch has only 1 V of gate drive and clipped iGain
* at 1.5 times iMAX at sf, 1.62 V, 0 C. It is an lvt NMOS instead, driven from
* tap1, with its source at out1 a few hundred millivolts above VSS. At the
* other settings its gate sits more than 1 V below both ends.

XMIN1A   cas1   IED    src1   src1   sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1   $ five units for the 2.5 step
XMIN1B   cas1   IED    src1   src1   sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1   $ unit 2
XMIN1C   part1  IED    src1   src1   sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1   $ units 3 to 5, switched
XMIN1D   part1  IED    src1   src1   sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XMIN1E   part1  IED    src1   src1   sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XMPART1  cas1   allunits part1  VSS    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ on at 4:1
XMOUT1   drain1 ref    src1   src1   sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 m=1   $ equals the five input units
XMCAS1A  ISCL   ISCL   cas1   cas1   sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=1   $ wide lvt, small drop
XMCAS1B  out1   ISCL   drain1 drain1 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=1   $ twin of XMCAS1A
XMTAIL1  src1   gate1  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=1   $ small gate load on the follower
XMFOL1   VDD    ISCL   gate1  VSS    sky130_fd_pr__nfet_01v8     w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1   $ W=4 keeps the 5 nA gate drop at 20 nA
XRZ1     ISCL   zero1  VSS    sky130_fd_pr__res_high_po w=0.35 l=355 m=1   $ 330 kohm, zero near 170 kHz
XCCMP1   zero1  VSS    sky130_fd_pr__cap_mim_m3_1 w=38 l=38   $ dominant pole, sized for the clipped state at 2:1
XMSEL1A  next1  tap1   out1   VDD    sky130_fd_pr__pfet_01v8     w=20 l=0.5 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=1   $ regular Vt, wide for 1 V of drive at slow_cold
XMSEL1B  IGAIN  tap1   out1   VSS    sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=1   $ lvt NMOS, 1 V of drive above out1 at 2:1
XMMIR1D  next1  next1  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4  l=8 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1   $ L=8 for matching
XMMIR1O  in2    next1  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4  l=8 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1   $ twin of XMMIR1D

* ------------------------------------------------------------------------------
* Cell 2
* ------------------------------------------------------------------------------
* At 3:1 XMSEL2B, an lvt NMOS like XMSEL1B, takes cell 2's output to IGAIN,
* and the mirror into cell 3 is opened at its sources, where the switches have
* the whole supply as gate drive. A series switch at next2, as in cell 1,
* clipped cell 2's output at 80 nA at slow_cold. Cell 3 then has no input and
* passes nothing into IGAIN. XMSEL2B is narrow because its drain junction
* leaks into IGAIN at the other settings: at W = 20 it added 2.7 pA at fast_hot
* and moved the 4:1 exponent there by 0.003.

XMIN2    cas2   IED    src2   src2   sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1   $ W/L=40, weak inversion
XMOUT2   drain2 ref    src2   src2   sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1   $ twin of XMIN2
XMCAS2A  in2    in2    cas2   cas2   sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=1   $ as cell 1
XMCAS2B  next2  in2    drain2 drain2 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=1   $ as cell 1
XMTAIL2  src2   gate2  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=1   $ as cell 1
XMFOL2   VDD    in2    gate2  VSS    sky130_fd_pr__nfet_01v8     w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1   $ as cell 1
XRZ2     in2    zero2  VSS    sky130_fd_pr__res_high_po w=0.35 l=355 m=1   $ 330 kohm, zero near 330 kHz
XCCMP2   zero2  VSS    sky130_fd_pr__cap_mim_m3_1 w=27 l=27   $ dominant pole of the tail loop
XMSEL2B  IGAIN  tap2   next2  VSS    sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1   $ narrow, its drain junction leaks into IGAIN
XMSEL2D  sup2d  tap2   VDD    VDD    sky130_fd_pr__pfet_01v8     w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ full drive, a few mV at 450 nA
XMSEL2O  sup2o  tap2   VDD    VDD    sky130_fd_pr__pfet_01v8     w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ twin of XMSEL2D
XMMIR2D  next2  next2  sup2d  VDD    sky130_fd_pr__pfet_01v8_lvt w=4  l=8 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1   $ L=8 for matching
XMMIR2O  in3    next2  sup2o  VDD    sky130_fd_pr__pfet_01v8_lvt w=4  l=8 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1   $ twin of XMMIR2D

* ------------------------------------------------------------------------------
* Cell 3
* ------------------------------------------------------------------------------
* At 00 the floor holds the cells at iREF/2, but at 12 nA instead of 10 nA at
* fast_hot, where 20 iSCALE would ask for only 3.4 times iMAX at GAIN 00.
* XMOUT3B doubles cell 3's output there. Only the ask grows, because max_gain
* clips cell 3 at iMAX. At the other settings its drain is opened and its gate
* is tied to its source, which is also its body. With the gate held at VSS
* instead, its gate-to-body capacitance loaded src3 and cost about 15 deg in
* the clipped state at 4:1. With the gate left on ref, the channel stayed on
* src3 and slowed the settling of cell 3's low-current states from 50 to 59 us.

XMIN3    cas3   IED    src3   src3   sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1   $ as cell 2
XMOUT3   drain3 ref    src3   src3   sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1   $ twin of XMIN3
XMCAS3A  in3    in3    cas3   cas3   sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=1   $ as cell 1
XMOUT3B  drain3b gate3b src3  src3   sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1   $ second output unit, in at 00 only
XMSEL3   drain3 fixed  drain3b VSS   sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ small, to keep drain3 light
XMSEL3G  ref    fixed  gate3b VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ gate to ref at 00
XMOFF3   gate3b fixedb src3   VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1   $ gate to source otherwise
XMCAS3B  IGAIN  in3    drain3 drain3 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 m=1   $ as cell 1
XMTAIL3  src3   gate3  deg3   deg3   sky130_fd_pr__nfet_01v8_lvt w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=1   $ as cell 1, own p-well
XRDEG3   deg3   VSS    VSS    sky130_fd_pr__res_high_po w=0.35 l=300 m=1   $ 280 kohm, about halves the tail gm in silence
XMFOL3   VDD    in3    gate3  VSS    sky130_fd_pr__nfet_01v8     w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1   $ as cell 1
XRZ3     in3    zero3  VSS    sky130_fd_pr__res_high_po w=0.35 l=355 m=1   $ 330 kohm, zero near 330 kHz
XCCMP3   zero3  VSS    sky130_fd_pr__cap_mim_m3_1 w=27 l=27   $ dominant pole of the tail loop

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_lift   lift   VSS  4f
Cw_ref    ref    VSS  4f
Cw_floor  floor  VSS  2f
Cw_half   half   VSS  2f
Cw_modeb  modeb  VSS  3f
Cw_mode0b mode0b VSS  2f
Cw_pdb    pdb    VSS  1f
Cw_t1mid  t1mid  VSS  1f
Cw_tap1   tap1   VSS  3f
Cw_t2mid  t2mid  VSS  1f
Cw_tap2   tap2   VSS  3f
Cw_aumid  aumid  VSS  1f
Cw_allunits allunits VSS 1f
Cw_fxmid  fxmid  VSS  1f
Cw_fixed  fixed  VSS  2f
Cw_fixedb fixedb VSS  1f
Cw_part1  part1  VSS  1f
Cw_src1   src1   VSS  3f
Cw_cas1   cas1   VSS  2f
Cw_drain1 drain1 VSS  2f
Cw_gate1  gate1  VSS  1f
Cw_out1   out1   VSS  2f
Cw_zero1  zero1  VSS  1f
Cw_next1  next1  VSS  2f
Cw_in2    in2    VSS  2f
Cw_src2   src2   VSS  2f
Cw_cas2   cas2   VSS  1f
Cw_drain2 drain2 VSS  1f
Cw_gate2  gate2  VSS  1f
Cw_zero2  zero2  VSS  1f
Cw_next2  next2  VSS  2f
Cw_sup2d  sup2d  VSS  1f
Cw_sup2o  sup2o  VSS  1f
Cw_in3    in3    VSS  2f
Cw_src3   src3   VSS  2f
Cw_cas3   cas3   VSS  1f
Cw_drain3 drain3 VSS  1f
Cw_gate3b gate3b VSS  1f
Cw_drain3b drain3b VSS 1f
Cw_gate3  gate3  VSS  1f
Cw_deg3   deg3   VSS  1f
Cw_zero3  zero3  VSS  1f

.ends gain_computer
