blk_gain_ask: iGain asked at a 1 mVpk input over iMAX, three settings
* ------------------------------------------------------------------------------
* blk_gain_ask.sp    control-path bench of the maximum-gain margin
* ------------------------------------------------------------------------------

.include circuits/envelope_detector.sp
.include circuits/gain_computer.sp
.include circuits/bias.sp

* ------------------------------------------------------------------------------
* Supplies and detector
* ------------------------------------------------------------------------------
* The detector sees the output of a channel at 26 dB with a 1 mVpk input,
* 20 mVpk differential at 1 kHz from 1.5 Mohm and 2 pF per side. Its current
* is copied by ideal current sources into five gain computers, which each
* take their scale current and iMAX from a bias block of their own.

Vdd    vdd    0      {vdd}
Vmid   vmid   0      {vdd/2}
Vhigh  high   0      {vdd}

Vp     sp     vmid   SIN(0  10m 1k 0)
Vn     sn     vmid   SIN(0 -10m 1k 0)
Rp     sp     outp   1.5meg
Rn     sn     outn   1.5meg
Cp     outp   0      2p
Cn     outn   0      2p

Xb0    vdd    0      imax0  iscl0  ibed   ibgc0  vdd    0      0      bias
Xed    outp   outn   vmid   ibed   ied    vdd    vdd    0      vdd    0      envelope_detector
Ved    ied    iedd   0
XMED   iedd   iedd   0      0      sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1
Vmx0   imax0  mx0    0
XMX0   mx0    mx0    0      0      sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Rs0    iscl0  0      1G
Rg0    ibgc0  0      1G

* ------------------------------------------------------------------------------
* Gain computers: 4:1 and 2:1, IREF at 20 and 18 nA, and 3:1
* ------------------------------------------------------------------------------
* Each output sinks from a PMOS diode at VDD, so iGain is read unclipped, and
* each iMAX runs into an NMOS diode like the max_gain input.

.subckt ask_chain IED IREF MODE1 MODE0 GOUT IMAX VDD VSS
Xb     VDD    VSS    IMAX   iscl   ibed   ibgc   VDD    VSS    VSS    bias
Rbed   ibed   VSS    1G
Xgc    IED    IREF   iscl   ibgc   MODE1  MODE0  VSS    GOUT   VDD    VSS    gain_computer
.ends ask_chain

.subckt ask_loads GOUT IMAX VDD VSS
XMGL   GOUT   GOUT   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMX    IMAX   IMAX   VSS    VSS    sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
.ends ask_loads

* 4:1, 20 nA
F1     vdd    ied1   Ved    1
I1     vdd    iref1  DC 20n
R1     vdd    iref1  10G
Xc1    ied1   iref1  high   high   g1     m1     vdd    0      ask_chain
Vg1    l1     g1     0
Vm1    m1     n1     0
Xl1    l1     n1     vdd    0      ask_loads

* 2:1, 20 nA
F2     vdd    ied2   Ved    1
I2     vdd    iref2  DC 20n
R2     vdd    iref2  10G
Xc2    ied2   iref2  0      high   g2     m2     vdd    0      ask_chain
Vg2    l2     g2     0
Vm2    m2     n2     0
Xl2    l2     n2     vdd    0      ask_loads

* 4:1, 18 nA
F3     vdd    ied3   Ved    1
I3     vdd    iref3  DC 18n
R3     vdd    iref3  10G
Xc3    ied3   iref3  high   high   g3     m3     vdd    0      ask_chain
Vg3    l3     g3     0
Vm3    m3     n3     0
Xl3    l3     n3     vdd    0      ask_loads

* 2:1, 18 nA
F4     vdd    ied4   Ved    1
I4     vdd    iref4  DC 18n
R4     vdd    iref4  10G
Xc4    ied4   iref4  0      high   g4     m4     vdd    0      ask_chain
Vg4    l4     g4     0
Vm4    m4     n4     0
Xl4    l4     n4     vdd    0      ask_loads

* 3:1, 20 nA
F5     vdd    ied5   Ved    1
I5     vdd    iref5  DC 20n
R5     vdd    iref5  10G
Xc5    ied5   iref5  high   0      g5     m5     vdd    0      ask_chain
Vg5    l5     g5     0
Vm5    m5     n5     0
Xl5    l5     n5     vdd    0      ask_loads

.control
set num_threads=1
save i(ved) i(vg1) i(vg2) i(vg3) i(vg4) i(vg5) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
tran 20u 40m 0 20u
if length(time) < 10
  echo "tran failed"
  quit 1
end

* averages over the last two periods
meas tran ied  avg i(ved) from=38m to=40m
meas tran ig1  avg i(vg1) from=38m to=40m
meas tran ig2  avg i(vg2) from=38m to=40m
meas tran ig3  avg i(vg3) from=38m to=40m
meas tran ig4  avg i(vg4) from=38m to=40m
meas tran ig5  avg i(vg5) from=38m to=40m
meas tran im1  avg i(vm1) from=38m to=40m
meas tran im2  avg i(vm2) from=38m to=40m
meas tran im3  avg i(vm3) from=38m to=40m
meas tran im4  avg i(vm4) from=38m to=40m
meas tran im5  avg i(vm5) from=38m to=40m
let ied_1mv_na = ied*1e9
let imax_na = im1*1e9
echo "ied_1mv_na = $&ied_1mv_na"
echo "imax_na = $&imax_na"

* a failed measure leaves a failing ratio
let ask_4to1_ratio = 0
let ask_2to1_ratio = 0
let ask_4to1_iref18_ratio = 0
let ask_2to1_iref18_ratio = 0
let ask_3to1_ratio = 0
if im1 > 0
  let ask_4to1_ratio = ig1/im1
end
if im2 > 0
  let ask_2to1_ratio = ig2/im2
end
if im3 > 0
  let ask_4to1_iref18_ratio = ig3/im3
end
if im4 > 0
  let ask_2to1_iref18_ratio = ig4/im4
end
if im5 > 0
  let ask_3to1_ratio = ig5/im5
end
echo "ask_4to1_ratio = $&ask_4to1_ratio"
echo "ask_2to1_ratio = $&ask_2to1_ratio"
echo "ask_4to1_iref18_ratio = $&ask_4to1_iref18_ratio"
echo "ask_2to1_iref18_ratio = $&ask_2to1_iref18_ratio"
echo "ask_3to1_ratio = $&ask_3to1_ratio"
.endc
.end
