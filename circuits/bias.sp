* ------------------------------------------------------------------------------
* bias.sp    PTAT beta-multiplier core and mirror tree
* ------------------------------------------------------------------------------

.subckt bias VDD VSS IMAX ISCL IBED IBGC GAIN1 GAIN0 PD

* ------------------------------------------------------------------------------
* PTAT core
* ------------------------------------------------------------------------------
* The core current is UT*ln(8)/RB on the same poly as the VGA loads, so the
* maximum gain keeps only the pair's slope factor. XMK keeps its body at VSS
* to hold that law.

XMUNIT  NGATE   NGATE   VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=20  l=10 nf=1 ad=5.8  as=5.8  pd=40.58  ps=40.58  m=1  $ weak inversion at 50 nA
XMK     PGATE   NGATE   SK      VSS     sky130_fd_pr__nfet_01v8_lvt w=160 l=10 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 m=1  $ K = 8
XRB     SK      VSS     VSS     sky130_fd_pr__res_high_po w=0.35 l=1240 m=1  $ RB, same width as the VGA loads
XPUNIT  NGATE   PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=8  $ eight mirror units, L=8 for output resistance
XPK     PGATE   PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=8  $ mirror diode, eight units

* ------------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------------
* The long pull-up raises SENSE while the core is off, so XMINJECT feeds the
* PMOS diode current into NGATE. Once the core runs, XMSENSE holds SENSE low and
* the pull-up gate at NGATE trims its standing current.

XMPU1   VDD     NGATE   PU1     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ weak pull-up, 80 um total length
XMPU2   PU1     NGATE   PU2     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ weak pull-up
XMPU3   PU2     NGATE   PU3     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ weak pull-up
XMPU4   PU3     NGATE   PU4     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ weak pull-up
XMPUOFF PU4     PD      SENSE   VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=1  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ opens the chain in PD, short against its 80 um
XMSENSE SENSE   NGATE   VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=80   l=10 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1  $ 4x XMUNIT, outruns the pull-up
XMINJECT PGATE  SENSE   NGATE   VSS     sky130_fd_pr__nfet_01v8     w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ off by VGS = -NGATE in operation

* ------------------------------------------------------------------------------
* Power-down and gain decode
* ------------------------------------------------------------------------------
* PD holds the core off from both rails and keeps the injector's gate low, and
* the pull-up chain is opened above SENSE so that holding it low draws nothing.

XMPDINP PDB     PD      VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=1  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ static, minimum size
XMPDINN PDB     PD      VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=1  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ static, minimum size
XMPDN   NGATE   PD      VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ core off from VSS, minimum load on NGATE
XMPDP   PGATE   PDB     VDD     VDD     sky130_fd_pr__pfet_01v8     w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ mirrors off from VDD
XMPDS   SENSE   PD      VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ injector held off, minimum load on SENSE

XMG1INP G1B     GAIN1   VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=1  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ static, minimum size
XMG1INN G1B     GAIN1   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=1  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ static, minimum size
XMG0INP G0B     GAIN0   VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=1  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ static, minimum size
XMG0INN G0B     GAIN0   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=1  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ static, minimum size

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
* Every output is a whole number of the core's mirror units (1/8 of the core
* current), so the ratios do not depend on the width binning of the models.
* The GAIN codes step iMAX in sixteenths, and the one odd sixteenth is two
* units in series. Doubling the core's units instead made every unit a sixteenth, but
* doubled the gate load on PGATE and slowed the start-up from 25 to 105 us.
* Each bank reaches its pin through a PMOS in its drain, the fixed banks' held
* on, so that every unit sees the same drain voltage.

* iMAX, 7, 10, 14 and 20 sixteenths at GAIN 00 to 11. Only the 20 dB code
* takes the half unit, so the codes above it are whole units.
XPIMXA  IMXA    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=3  mult=3  $ fixed bank
XPIMXHT IMXHT   PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=1  $ half unit at 00, upper
XPIMXHB IMXH    PGATE   IMXHT   VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=1  $ half unit at 00, lower
XPIMXB  IMXB    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=2  mult=2  $ at 01, 10 and 11
XPIMXC  IMXC    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=2  mult=2  $ at 10 and 11
XPIMXD  IMXD    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=3  mult=3  $ at 11
XSIMXA  IMAX    VSS     IMXA    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ held on, a few mV at 60 nA
XSIMXH1 IMXH1   GAIN0   IMXH    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ as XSIMXA, on with both pins low
XSIMXH2 IMAX    GAIN1   IMXH1   VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ as XSIMXA
XSIMXB0 IMAX    G0B     IMXB    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ either of two in parallel
XSIMXB1 IMAX    G1B     IMXB    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ as XSIMXB0
XSIMXC  IMAX    G1B     IMXC    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ as XSIMXA
XSIMXD1 IMXD1   G0B     IMXD    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ as XSIMXA, two in series
XSIMXD2 IMAX    G1B     IMXD1   VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ as XSIMXA

* iSCALE, 2, 8, 14 and 14 sixteenths, which keeps the 4:1 knee near 2 mVpk at
* the lower codes
XPISCA  ISCA    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=1  $ fixed bank, 1 unit
XPISCB  ISCB    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=3  mult=3  $ with either GAIN pin
XPISCC  ISCC    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=3  mult=3  $ with GAIN1
XSISCA  ISCL    VSS     ISCA    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ held on
XSISCB0 ISCL    G0B     ISCB    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ either of two in parallel
XSISCB1 ISCL    G1B     ISCB    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ as XSISCB0
XSISCC  ISCL    G1B     ISCC    VDD     sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58   m=1  $ as XSISCA

* detector and gain-computer bias
XPIBED  IBED    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=16 $ 2x, 100 nA
XPIBGC  IBGC    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=8  $ 1x, 50 nA

* wire loads
Cw_NGATE NGATE VSS 4f
Cw_PGATE PGATE VSS 5f
Cw_SK    SK    VSS 2f
Cw_SENSE SENSE VSS 2f
Cw_PU1   PU1   VSS 1f
Cw_PU2   PU2   VSS 1f
Cw_PU3   PU3   VSS 1f
Cw_PU4   PU4   VSS 1f
Cw_PDB   PDB   VSS 1f
Cw_G1B   G1B   VSS 1f
Cw_G0B   G0B   VSS 1f
Cw_IMXA  IMXA  VSS 1f
Cw_IMXB  IMXB  VSS 1f
Cw_IMXC  IMXC  VSS 1f
Cw_IMXD  IMXD  VSS 1f
Cw_IMXD1 IMXD1 VSS 1f
Cw_IMXH  IMXH  VSS 1f
Cw_IMXHT IMXHT VSS 1f
Cw_IMXH1 IMXH1 VSS 1f
Cw_ISCA  ISCA  VSS 1f
Cw_ISCB  ISCB  VSS 1f
Cw_ISCC  ISCC  VSS 1f

.ends bias
