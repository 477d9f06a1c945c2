* ==============================================================================
* envelope_detector.sp    class-AB envelope detector, averaged peaks
* ==============================================================================

.subckt envelope_detector OUTP OUTN VMID IBED IED MODE1 MODE0 PD VDD VSS

* ------------------------------------------------------------------------------
* Bias from IBED
* ------------------------------------------------------------------------------

* reference and sinks, 20 nA per unit
XMB0   IBED IBED VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ IBED over five units
XMT    TAIL IBED VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4  $ 80 nA transconductor tail, sets iED per volt
XMAT   ATL  IBED VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ 20 nA servo tail
XMOTP  OTP  IBED VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  $ 40 nA comparator tail
XMOTN  OTN  IBED VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMQN1  GB   IBED QN   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ 1 nA level-shift sink
XMQN2  QN   IBED VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ second half of L=40
XMBOFF IBED PD   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ every tail off in power-down, whatever the pin still carries

* series-parallel divider, first stage 1:25 to 4 nA
XMS1A  VP1  IBED S1A  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ five units in series
XMS1B  S1A  IBED S1B  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMS1C  S1B  IBED S1C  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMS1D  S1C  IBED S1D  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMS1E  S1D  IBED VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMPD1  VP1  VP1  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ five units, 0.8 nA each

* second stage 1:25 to 160 pA
XMS2A  S2A  VP1  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ five units in series
XMS2B  S2B  VP1  S2A  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMS2C  S2C  VP1  S2B  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMS2D  S2D  VP1  S2C  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMS2E  VN2  VP1  S2D  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMND2  VN2  VN2  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ five units, 32 pA each

* level-shift source from VP1
XMQP   GT   VP1  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  $ 1.6 nA, amplifier absorbs the excess

* attack sources, one stack of two units, about 0.5 nA
* Near equilibrium the hold charges at this bounded rate, so the gain falls while
* the hold rises and charging stops at the crest. Charging to the first crest after
* a step would hold the level of the old, higher gain.
XMKP1  KP1  VP1  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ 37 mV/ms on the hold, small overshoot at res and cap low
XMKP2  KP   VP1  KP1  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMKN1  KN1  VP1  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMKN2  KN   VP1  KN1  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* boost sources, three stacks of two units, about 1.6 nA
XMFKP1 FKP1 VP1  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3  $ joins the attack source while a crest stands far above the hold
XMFKP2 FSP  VP1  FKP1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
XMFKN1 FKN1 VP1  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
XMFKN2 FSN  VP1  FKN1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3

* ------------------------------------------------------------------------------
* Input coupling and attenuator
* ------------------------------------------------------------------------------

XCCP   OUTP AP   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1  $ 1 pF, about 1/4.6 with the gates, 0.8 pF on the output
XCCN   OUTN AN   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XCAP   AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=39 l=40 m=1  $ 3.1 pF, 331 mVpk output at 0.5 of the linear range
XCAN   AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=39 l=40 m=1

* bias element, PMOS in own n-well at VMID
* Element and replica are the same W=2 L=10 unit, clear of the model bins' edges
* at W = 1 and 3 um and L = 8 um, so the 1:12 ratio holds at every corner. A
* narrower element falls in another bin, with a threshold about 0.1 V lower and
* a corner ten times higher.
XMBR   VBG  VBG  VMID VMID sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ replica, twelve units at 96 pA
XMBS   VBG  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3  $ three divider units
XMBP   AP   VBG  VMID VMID sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ one unit, about 0.3 nS, 18 Hz on 4.4 pF
XMBN   AN   VBG  VMID VMID sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------

* isolated p-wells, each body tied to its own source
XM1    P1   AP   S1   S1   sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=1  $ 192 um2 for 0.4 mV, W/L=12 for headroom
XD1    S1   S1   TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=1  $ degeneration, same size
XM2    X    AN   S2   S2   sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=1
XD2    S2   S2   TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=1

* mirror to X, own n-wells, four L=20 quarters in series
* Current mismatch of the mirror reaches the input multiplied by the linear range, so
* the stack is made L=80 to push it toward strong inversion. The long stack also keeps
* X low enough at fast_hot for the servo output to stay off the rail.
XML1A  ML1A P1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XML1B  ML1B P1   ML1A ML1A sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XML1C  ML1C P1   ML1B ML1B sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XML1D  P1   P1   ML1C ML1C sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XML2A  ML2A P1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XML2B  ML2B P1   ML2A ML2A sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XML2C  ML2C P1   ML2B ML2B sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XML2D  X    P1   ML2C ML2C sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* ------------------------------------------------------------------------------
* Class-AB rectifier and servo amplifier
* ------------------------------------------------------------------------------

* Every rectifier device sits in its own well with the body tied to its source. On
* the NMOS side this keeps GT off VDD where X is high (fs, 1.98 V, 70 C), and on the
* PMOS side it keeps GB above VSS at slow_cold. The pair is drawn at L=4, because the
* lvt PMOS at fs leaks nanoamperes at L=1 with X across it, and that idle current
* adds to each peak.
XMN    DN   GT   X    X    sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ 1:20 of the shift, lvt for headroom, L=4 against DIBL
XMP    DP   GB   X    X    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ twin of XMN, L=4 against leakage
XMLN   GT   GT   MS   MS   sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1  $ two-diode shift, body tied like XMN
XMLP   GB   GB   MS   MS   sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1

* servo amplifier holds X at P1
* X is held at the mirror diode voltage rather than VMID, so both halves of the
* transconductor see the same drain voltages and its systematic output current cancels.
XMA1   AD   P1   ATL  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMA2   GT   X    ATL  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMAL1  AD   AD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMAL2  GT   AD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XCGT   GT   VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1  $ 0.5 pF servo compensation, margin at 0.5 nA

* rectified halves
* The lvt PMOS mirrors are W/L=1/8. At W/L=1 their diodes dropped only 20 mV at
* fs, 70 C, below 4UT, and the copies doubled the idle current into the log stages.
XMPDN  DN   DN   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ W/L=1/8 keeps the diode saturated at fs, 70 C
XMNDP  DP   DP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMCN   HNI  DN   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ negative half to its log stage, twin of XMPDN
XMCP0  PC   DP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ positive half, turned over
XMCP1  PC   PC   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ as XMPDN
XMCP2  HPI  PC   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ twin of XMCP1

* ------------------------------------------------------------------------------
* Log stages and peak hold
* ------------------------------------------------------------------------------

* degenerated diodes, about 90 mV per e-fold
XMGP1  HPI  HPI  LP   VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ W/L=8, stays weak and low for headroom
XMGP2  LP   LP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XMGN1  HNI  HNI  LN   VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XMGN2  LN   LN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1

* positive peak hold
XMOP1  OPD  HPI  OTP  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ lvt for low common mode
XMOP2  OPG  HP   OTP  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMOP3  OPD  OPD  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMOP4  OPG  OPD  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMHP   KP   OPG  HP   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ small gate, VGS near -0.5 V between crests
* Between crests the clamp holds OPG near 0.3 V, so the tail stays in saturation. Without it
* OTP collapses to VSS and its 0.4 V swing couples about 1.7 mV into the hold through XMOP2.
XMCLP  VDD  HP   OPG  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ output clamp, a gate drop below the hold
* Reset. RST takes the release gates from VN2 to VDD, and each stack then empties
* its hold to within 10 mV in 8 to 12 us. No device is added on HP, whose leakage
* would double, or on the comparator output, whose slew sets the attack.
XCHP   HP   VSS  sky130_fd_pr__cap_mim_m3_1 w=86 l=86 m=1  $ 14.8 pF hold, MIM total under 40 pF
XMRP1  HP   RG   RP1  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ release, eight units in series, L=32
XMRP2  RP1  RG   RP2  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRP3  RP2  RG   RP3  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRP4  RP3  RG   RP4  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRP5  RP4  RG   RP5  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRP6  RP5  RG   RP6  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRP7  RP6  RG   RP7  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRP8  RP7  RG   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* release gates, at VN2 except in reset
XMRGS  RG   RSTB VN2  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ pass, VGS = -VN2 when open
XMRGP  RG   RSTB VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ 0.55 pF of gates in about 1 us, L=4 against leakage into VN2

* negative peak hold
XMON1  OND  HNI  OTN  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMON2  ONG  HN   OTN  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMON3  OND  OND  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMON4  ONG  OND  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMHN   KN   ONG  HN   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1
XMCLN  VDD  HN   ONG  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1
XCHN   HN   VSS  sky130_fd_pr__cap_mim_m3_1 w=86 l=86 m=1
XMRN1  HN   RG   RN1  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRN2  RN1  RG   RN2  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRN3  RN2  RG   RN3  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRN4  RN3  RG   RN4  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRN5  RN4  RG   RN5  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRN6  RN5  RG   RN6  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRN7  RN6  RG   RN7  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMRN8  RN7  RG   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ------------------------------------------------------------------------------
* Attack boost
* ------------------------------------------------------------------------------

* A hold that charges alone reaches its crest while the other hold still lags, and
* it then sits above its final level, which only the release removes. While either
* crest stands more than about 46 mV above its hold, both holds charge from both
* sources, so they rise together and stop short of the crest. The hold that is
* higher is never pushed by the other, or an offset between the peaks would lift it
* past its own crest. The gain follows a hold with some lag, and the crest falls
* three times as fast as the hold rises, so the boost must stop while the gap is
* still more than four times its rise within that lag, or the hold ends above the
* next crest.

* boost comparators, FGP and FGN low while the crest leads the hold
XMFTP  FTP  IBED VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ 20 nA tail
XMFP1  FGP  HPI  FTP  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ 1:4 pair, trips nUT ln 4 above the hold
XMFP2  FDP  HP   FTP  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  $ 16 um2 units halve the offset that moves the threshold
XMFP3  FDP  FDP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ load sized as the pair, its mismatch counts as much
XMFP4  FGP  FDP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMFTN  FTN  IBED VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMFN1  FGN  HNI  FTN  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMFN2  FDN  HN   FTN  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMFN3  FDN  FDN  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMFN4  FGN  FDN  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* boost switches, either comparator
XMFSPP KP   FGP  FSP  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ minimum switch, the source sets the current
XMFSPN KP   FGN  FSP  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMFSNP KN   FGP  FSN  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMFSNN KN   FGN  FSN  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* hold order, PAN low while HP is above HN, NAP low while HN is above HP
XMDT1  DT1  IBED VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ 20 nA tail
XMDA1  PAN  HP   DT1  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ a few mV of offset only matters while the holds are that close
XMDA2  DA   HN   DT1  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMDA3  DA   DA   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMDA4  PAN  DA   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMDT2  DT2  IBED VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMDB1  NAP  HN   DT2  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMDB2  DB   HP   DT2  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMDB3  DB   DB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMDB4  NAP  DB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* the lower hold's comparator output forced high
XMXN   XN1  FGP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ microamps, far above the 40 nA comparator tail
XMXN2  ONG  PAN  XN1  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMXP   XP1  FGN  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMXP2  OPG  NAP  XP1  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ------------------------------------------------------------------------------
* Peak sum and readout
* ------------------------------------------------------------------------------

* one copy of the log stage on each hold, currents summed
* An offset c moves the two peaks to A + c and A - c, so their sum stays 2A while
* |c| < A. A mean of the hold voltages would give sqrt(A^2 - c^2) and fall to the
* floor as the signal nears the offset.
XMRO1  RD   HP   RS1  VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ copy of the log stage
XMRO2  RS1  RS1  VSS  VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XMRO3  RD   HN   RS2  VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XMRO4  RS2  RS2  VSS  VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XMPO0  RD   RD   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMPO1  IED  RD   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ 1:2 output mirror
XMPO2  IED  RD   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* ------------------------------------------------------------------------------
* Hold reset
* ------------------------------------------------------------------------------

* Each pin is compared with a copy of itself delayed by a starved inverter on
* MOS gate capacitance, and Y falls for the delay after every edge. RST is high
* while any Y is low, while PD is high, and while MODE1 = MODE0 = 0. The logic
* is static and draws leakage only.

* MODE1
XMM1IN  M1B  MODE1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ static, L=1 against leakage
XMM1IP  M1B  MODE1  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ static, L=1 against leakage
XMM1BN  M1A  M1B  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ buffer, sharp edges from a slow pin
XMM1BP  M1A  M1B  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ buffer
XMM1DP  M1D  M1A  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ starved pull-up, a 9 to 13 us pulse
XMM1DN1 M1D  M1A  M1S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ four in series, about as slow as the PMOS
XMM1DN2 M1S1 M1A  M1S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ second quarter of L=80
XMM1DN3 M1S2 M1A  M1S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ third quarter
XMM1DN4 M1S3 M1A  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ last quarter
XMM1CN  VSS  M1D  VSS  VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1  $ 6.6 pF of gate on D
XMM1CP  VDD  M1D  VDD  VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1  $ 6.6 pF, evens the load over the swing
XMM1EN  M1E  M1D  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ restores a sharp edge
XMM1EP  M1E  M1D  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ restores a sharp edge
XMM1FN  M1F  M1E  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ complement for the comparison
XMM1FP  M1F  M1E  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ complement for the comparison
XMM1Y1  M1Y  M1A  M1Y1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ XNOR of the pin and its copy, low between them
XMM1Y2  M1Y1 M1F  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMM1Y3  M1Y  M1B  M1Y2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMM1Y4  M1Y2 M1E  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMM1Y5  M1Y3 M1A  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMM1Y6  M1Y3 M1F  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMM1Y7  M1Y  M1B  M1Y3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMM1Y8  M1Y  M1E  M1Y3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size

* MODE0
XMM0IN  M0B  MODE0  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1IN
XMM0IP  M0B  MODE0  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1IP
XMM0BN  M0A  M0B  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1BN
XMM0BP  M0A  M0B  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1BP
XMM0DP  M0D  M0A  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1DP
XMM0DN1 M0D  M0A  M0S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ as XMM1DN1
XMM0DN2 M0S1 M0A  M0S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ as XMM1DN2
XMM0DN3 M0S2 M0A  M0S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ as XMM1DN3
XMM0DN4 M0S3 M0A  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ as XMM1DN4
XMM0CN  VSS  M0D  VSS  VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1  $ as XMM1CN
XMM0CP  VDD  M0D  VDD  VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1  $ as XMM1CP
XMM0EN  M0E  M0D  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1EN
XMM0EP  M0E  M0D  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1EP
XMM0FN  M0F  M0E  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1FN
XMM0FP  M0F  M0E  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1FP
XMM0Y1  M0Y  M0A  M0Y1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y1
XMM0Y2  M0Y1 M0F  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y2
XMM0Y3  M0Y  M0B  M0Y2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y3
XMM0Y4  M0Y2 M0E  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y4
XMM0Y5  M0Y3 M0A  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y5
XMM0Y6  M0Y3 M0F  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y6
XMM0Y7  M0Y  M0B  M0Y3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y7
XMM0Y8  M0Y  M0E  M0Y3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y8

* PD
XMPDIN  PDB  PD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1IN
XMPDIP  PDB  PD  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1IP
XMPDBN  PDA  PDB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1BN
XMPDBP  PDA  PDB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1BP
XMPDDP  PDD  PDA  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1DP
XMPDDN1 PDD  PDA  PDS1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ as XMM1DN1
XMPDDN2 PDS1 PDA  PDS2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ as XMM1DN2
XMPDDN3 PDS2 PDA  PDS3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ as XMM1DN3
XMPDDN4 PDS3 PDA  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1  $ as XMM1DN4
XMPDCN  VSS  PDD  VSS  VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1  $ as XMM1CN
XMPDCP  VDD  PDD  VDD  VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1  $ as XMM1CP
XMPDEN  PDE  PDD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1EN
XMPDEP  PDE  PDD  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1EP
XMPDFN  PDF  PDE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1FN
XMPDFP  PDF  PDE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1FP
XMPDY1  PDY  PDA  PDY1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y1
XMPDY2  PDY1 PDF  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y2
XMPDY3  PDY  PDB  PDY2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y3
XMPDY4  PDY2 PDE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y4
XMPDY5  PDY3 PDA  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y5
XMPDY6  PDY3 PDF  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y6
XMPDY7  PDY  PDB  PDY3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y7
XMPDY8  PDY  PDE  PDY3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ as XMM1Y8

* RST = not(M1Y.M0Y.PDY.PDB.(M1A + M0A))
XMRSN1 RST   M1Y  RSN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ static, L=1 against leakage
XMRSN2 RSN1  M0Y  RSN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSN3 RSN2  PDY  RSN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSN4 RSN3  PDB  RSN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSN5 RSN4  M1A  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSN6 RSN4  M0A  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSP1 RST   M1Y  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSP2 RST   M0Y  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSP3 RST   PDY  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSP4 RST   PDB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSP5 RSP1  M1A  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSP6 RST   M0A  RSP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ minimum size
XMRSIN RSTB  RST  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ drives the release-gate switches
XMRSIP RSTB  RST  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ drives the release-gate switches

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* bias nets
Cw_S1A  S1A  VSS 1f
Cw_S1B  S1B  VSS 1f
Cw_S1C  S1C  VSS 1f
Cw_S1D  S1D  VSS 1f
Cw_VP1  VP1  VSS 4f
Cw_S2A  S2A  VSS 1f
Cw_S2B  S2B  VSS 1f
Cw_S2C  S2C  VSS 1f
Cw_S2D  S2D  VSS 1f
Cw_VN2  VN2  VSS 4f
Cw_QN   QN   VSS 1f
Cw_KP1  KP1  VSS 1f
Cw_KN1  KN1  VSS 1f
Cw_VBG  VBG  VSS 2f

* input and transconductor
Cw_AP   AP   VSS 3f
Cw_AN   AN   VSS 3f
Cw_S1   S1   VSS 1f
Cw_S2   S2   VSS 1f
Cw_TAIL TAIL VSS 2f
Cw_P1   P1   VSS 2f
Cw_ML1A  ML1A VSS 1f
Cw_ML1B  ML1B VSS 1f
Cw_ML1C  ML1C VSS 1f
Cw_ML2A  ML2A VSS 1f
Cw_ML2B  ML2B VSS 1f
Cw_ML2C  ML2C VSS 1f

* rectifier and servo
Cw_X    X    VSS 3f
Cw_GT   GT   VSS 2f
Cw_GB   GB   VSS 2f
Cw_MS   MS   VSS 1f
Cw_AD   AD   VSS 1f
Cw_ATL  ATL  VSS 1f
Cw_DN   DN   VSS 2f
Cw_DP   DP   VSS 2f
Cw_PC   PC   VSS 2f

* log stages and holds
Cw_HPI  HPI  VSS 3f
Cw_HNI  HNI  VSS 3f
Cw_LP   LP   VSS 1f
Cw_LN   LN   VSS 1f
Cw_OPD  OPD  VSS 1f
Cw_OND  OND  VSS 1f
Cw_OPG  OPG  VSS 1f
Cw_ONG  ONG  VSS 1f
Cw_OTP  OTP  VSS 1f
Cw_OTN  OTN  VSS 1f
Cw_KP   KP   VSS 1f
Cw_KN   KN   VSS 1f
Cw_HP   HP   VSS 5f
Cw_HN   HN   VSS 5f
Cw_RP1  RP1  VSS 1f
Cw_RP2  RP2  VSS 1f
Cw_RP3  RP3  VSS 1f
Cw_RP4  RP4  VSS 1f
Cw_RP5  RP5  VSS 1f
Cw_RP6  RP6  VSS 1f
Cw_RP7  RP7  VSS 1f
Cw_RN1  RN1  VSS 1f
Cw_RN2  RN2  VSS 1f
Cw_RN3  RN3  VSS 1f
Cw_RN4  RN4  VSS 1f
Cw_RN5  RN5  VSS 1f
Cw_RN6  RN6  VSS 1f
Cw_RN7  RN7  VSS 1f

* attack boost
Cw_FKP1 FKP1 VSS 1f
Cw_FKN1 FKN1 VSS 1f
Cw_FSP  FSP  VSS 1f
Cw_FSN  FSN  VSS 1f
Cw_FTP  FTP  VSS 1f
Cw_FTN  FTN  VSS 1f
Cw_FDP  FDP  VSS 1f
Cw_FDN  FDN  VSS 1f
Cw_FGP  FGP  VSS 2f
Cw_FGN  FGN  VSS 2f
Cw_DT1  DT1  VSS 1f
Cw_DT2  DT2  VSS 1f
Cw_DA   DA   VSS 1f
Cw_DB   DB   VSS 1f
Cw_PAN  PAN  VSS 1f
Cw_NAP  NAP  VSS 1f
Cw_XN1  XN1  VSS 1f
Cw_XP1  XP1  VSS 1f

* readout
Cw_RS1  RS1  VSS 1f
Cw_RS2  RS2  VSS 1f
Cw_RD   RD   VSS 2f

* reset and edge detector
Cw_RG   RG   VSS 2f
Cw_M1B  M1B  VSS 1f
Cw_M1A  M1A  VSS 1f
Cw_M1D  M1D  VSS 1f
Cw_M1S1 M1S1 VSS 1f
Cw_M1S2 M1S2 VSS 1f
Cw_M1S3 M1S3 VSS 1f
Cw_M1E  M1E  VSS 1f
Cw_M1F  M1F  VSS 1f
Cw_M1Y  M1Y  VSS 1f
Cw_M1Y1 M1Y1 VSS 1f
Cw_M1Y2 M1Y2 VSS 1f
Cw_M1Y3 M1Y3 VSS 1f
Cw_M0B  M0B  VSS 1f
Cw_M0A  M0A  VSS 1f
Cw_M0D  M0D  VSS 1f
Cw_M0S1 M0S1 VSS 1f
Cw_M0S2 M0S2 VSS 1f
Cw_M0S3 M0S3 VSS 1f
Cw_M0E  M0E  VSS 1f
Cw_M0F  M0F  VSS 1f
Cw_M0Y  M0Y  VSS 1f
Cw_M0Y1 M0Y1 VSS 1f
Cw_M0Y2 M0Y2 VSS 1f
Cw_M0Y3 M0Y3 VSS 1f
Cw_PDB  PDB  VSS 1f
Cw_PDA  PDA  VSS 1f
Cw_PDD  PDD  VSS 1f
Cw_PDS1 PDS1 VSS 1f
Cw_PDS2 PDS2 VSS 1f
Cw_PDS3 PDS3 VSS 1f
Cw_PDE  PDE  VSS 1f
Cw_PDF  PDF  VSS 1f
Cw_PDY  PDY  VSS 1f
Cw_PDY1 PDY1 VSS 1f
Cw_PDY2 PDY2 VSS 1f
Cw_PDY3 PDY3 VSS 1f
Cw_RSN1 RSN1 VSS 1f
Cw_RSN2 RSN2 VSS 1f
Cw_RSN3 RSN3 VSS 1f
Cw_RSN4 RSN4 VSS 1f
Cw_RSP1 RSP1 VSS 1f
Cw_RST  RST  VSS 1f
Cw_RSTB RSTB VSS 1f

.ends envelope_detector
