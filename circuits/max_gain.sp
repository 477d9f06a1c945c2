* ------------------------------------------------------------------------------
* max_gain.sp    Wilson-derived minimum of iGain and iMAX
* ------------------------------------------------------------------------------

.subckt max_gain IGAIN IMAX ICTL VDD VSS

* ------------------------------------------------------------------------------
* Maximum-gain reference
* ------------------------------------------------------------------------------
* The cascodes sit in isolated p-wells with their bodies tied to their sources.

XMMAXK   IMAX   IMAX   foot   foot   sky130_fd_pr__nfet_01v8_lvt w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1   $ lvt cascode keeps the pin below 1 V
XMMAXD   foot   foot   VSS    VSS    sky130_fd_pr__nfet_01v8     w=2  l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16  $ 256 um2, iMAX error under 2 %
XMMAXO   sink   foot   VSS    VSS    sky130_fd_pr__nfet_01v8     w=2  l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16  $ iMAX into the Wilson input
XMMAXOK  sense  IMAX   sink   sink   sky130_fd_pr__nfet_01v8_lvt w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1   $ holds XMMAXO at the drain voltage of XMMAXD
XMMAXC   stack  foot   VSS    VSS    sky130_fd_pr__nfet_01v8     w=2  l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ quarter copy for the cascode bias

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

XMSTK1   mid    mid    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1   $ quarter width at a quarter of iMAX
XMSTK2   stack  stack  mid    VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1   $ two gate drops below VDD

* ------------------------------------------------------------------------------
* Wilson minimum
* ------------------------------------------------------------------------------
* The iGain sink pulls on the drain of XMPASS. When iGain is the larger, the
* loop through XMSENSE regulates the pass current to iMAX and starves the sink
* into triode. When iGain is the smaller, sense falls low and the pass device
* simply carries iGain. The output copies XMDIODE, so I(ICTL) is the smaller
* of the two. No pole is placed on the output, to avoid delaying iControl in
* attack.

XMSENSE  drop   diode  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=8  l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1   $ matches XMDIODE
XMSCAS   sense  stack  drop   VDD    sky130_fd_pr__pfet_01v8_lvt w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ holds XMSENSE at a diode drop
XMDIODE  diode  diode  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=8  l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1   $ 128 um2 for matching at the old W/L, whose VSG stays above 4UT
XMPASS   IGAIN  sense  diode  VDD    sky130_fd_pr__pfet_01v8_lvt w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1   $ low drop keeps the sink cascode saturated
XCSENSE  sense  VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ dominant pole, well below the diode node

* ------------------------------------------------------------------------------
* Output copy
* ------------------------------------------------------------------------------

XMOUT    tap    diode  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=8  l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1   $ matches XMDIODE
XMOCAS   ICTL   stack  tap    VDD    sky130_fd_pr__pfet_01v8_lvt w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ holds XMOUT at a diode drop

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_sense  sense  VSS  2f
Cw_foot   foot   VSS  1f
Cw_sink   sink   VSS  1f
Cw_stack  stack  VSS  2f
Cw_mid    mid    VSS  1f
Cw_drop   drop   VSS  1f
Cw_diode  diode  VSS  3f
Cw_tap    tap    VSS  1f

.ends max_gain
