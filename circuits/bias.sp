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
XMPU4   PU3     NGATE   SENSE   VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  $ weak pull-up
XMSENSE SENSE   NGATE   VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=80   l=10 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1  $ 4x XMUNIT, outruns the pull-up
XMINJECT PGATE  SENSE   NGATE   VSS     sky130_fd_pr__nfet_01v8     w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ off by VGS = -NGATE in operation

* ------------------------------------------------------------------------------
* output mirrors
* ------------------------------------------------------------------------------

* Every output is a whole number of the core's mirror units (1/8 of the core
* current), so the ratios do not depend on the width binning of the models.
XPIMAX  IMAX    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=7  $ 7/8, sets the VGA maximum gain
XPISCL  ISCL    PGATE   VDD     VDD     sky130_fd_pr__pfet_01v8     w=2   l=8  nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58   m=7  $ equal to IMAX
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

.ends bias
