blk_vga: VGA gain, headroom, power, noise and distortion
* ------------------------------------------------------------------------------
* blk_vga.sp    VGA block bench with bias and fixtures
* ------------------------------------------------------------------------------

.include circuits/vga.sp
.include circuits/bias.sp

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

Vdd     VDD   0    {vdd}
Vddvga  VDDA  0    {vdd}
Vmid    VMID  0    {vdd/2}

XBIAS VDD 0 IMAX ISCL IBED IBGC VDD 0 0 bias
XDISCL ISCL ISCL 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBED IBED IBED 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBGC IBGC IBGC 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* ------------------------------------------------------------------------------
* maximum gain, ICTL from IMAX
* ------------------------------------------------------------------------------
* Vdiff alone drives the inputs, so .noise refers everything to it.

Vdiff   SRCP  SRCN dc 0 ac 1
Vcm     SRCN  VMID 0
Rmicp   SRCP  INP  2.2k
Rmicn   SRCN  INN  2.2k
Cmicp   INP   0    20p
Cmicn   INN   0    20p
Victl   IMAX  ICTL 0
XVGA INP INN OUTP OUTN VMID ICTL VDDA 0 vga
Coutp   OUTP  0    2p
Coutn   OUTN  0    2p
Cedp    OUTP  0    1p
Cedn    OUTN  0    1p

* ------------------------------------------------------------------------------
* distortion, ICTL from a bench source
* ------------------------------------------------------------------------------

Vsinp   SRC2P VMID dc 0 sin(0  15m 1k) ac 0.5
Vsinn   SRC2N VMID dc 0 sin(0 -15m 1k) ac 0.5 180
Rmic2p  SRC2P IN2P 2.2k
Rmic2n  SRC2N IN2N 2.2k
Cmic2p  IN2P  0    20p
Cmic2n  IN2N  0    20p
Ithd    VDD   ICTL2 5n
XVGA2 IN2P IN2N OUT2P OUT2N VMID ICTL2 VDD 0 vga
Cout2p  OUT2P 0    2p
Cout2n  OUT2N 0    2p
Ced2p   OUT2P 0    1p
Ced2n   OUT2N 0    1p

.control
set num_threads=1
set noaskquit

* operating point at maximum gain
set tail_vds_v = 1e9
set itail_ua = -1e9
set vga_power_uw = 1e9
set ictl_na = -1e9
op
if length(v(xvga.xcore.tail)) > 0
  let tail_vds = v(xvga.xcore.tail)
* The tail current is a third of the VGA's own supply, which feeds three equal
* PMOS branches per side. Extraction renames the core's devices, so no probe
* reaches into it.
  let itail = -i(Vddvga)*1e6/3
  let power = -i(Vddvga)*v(VDDA)*1e6
  let ictl = i(Victl)*1e9
  set tail_vds_v = "$&tail_vds"
  set itail_ua = "$&itail"
  set vga_power_uw = "$&power"
  set ictl_na = "$&ictl"
end

* gain at 1 kHz
ac dec 10 100 10k
let gain_db = -1e9
let vdiff_db = db(v(OUTP) - v(OUTN))
meas ac gain_db find vdiff_db at=1k
set vga_gain_db = "$&gain_db"

* tail for a gain of 2.5, one proportional correction of the bench current
let gain2_db = -1e9
let vdiff2_db = db(v(OUT2P) - v(OUT2N))
meas ac gain2_db find vdiff2_db at=1k
let ictl_thd = 5n*2.5/10^(gain2_db/20)
alter Ithd dc = $&ictl_thd
ac lin 1 1k 1k
let gain2 = mag(v(OUT2P) - v(OUT2N))
set thd_small_gain = "$&gain2"

* input-referred noise, 100 Hz to 8 kHz
set noise_uvrms = 1e9
noise v(OUTP,OUTN) Vdiff dec 20 100 8k 0
if length(inoise_total) > 0
  let noise = inoise_total*1e6
  set noise_uvrms = "$&noise"
end

* linear range, input where the output reaches tanh(1) of its full swing
set linear_range_mv = -1e9
save v(OUT2P) v(OUT2N)
dc Vsinp 0 0.4 2m
let vout_dc = v(OUT2P) - v(OUT2N)
let swing_ratio = vout_dc/vout_dc[length(vout_dc) - 1]
let range = -1e9
meas dc range when swing_ratio=0.7616 cross=1
let range_mv = range*1e3
set linear_range_mv = "$&range_mv"

* THD at 30 mVpk with the tail set for a gain of 2.5
set thd_30mv_pct = 1e9
set thd_gain = -1e9
tran 2u 14m 4m
if length(time) > 1000
  linearize v(OUT2P) v(OUT2N)
  let vout = v(OUT2P) - v(OUT2N)
  let npts = length(vout) - 1
  let phase = 2*pi*1k*(time - 4m)
  let window = vout[0,npts-1]
  let wphase = phase[0,npts-1]
  let a1 = 2*mean(window*sin(wphase))
  let b1 = 2*mean(window*cos(wphase))
  let fundamental = sqrt(a1^2 + b1^2)
  let sumsq = 0
  let k = 2
  while k <= 10
    let ak = 2*mean(window*sin(k*wphase))
    let bk = 2*mean(window*cos(k*wphase))
    let sumsq = sumsq + ak^2 + bk^2
    let k = k + 1
  end
  let thd = 100*sqrt(sumsq)/fundamental
  let gain = fundamental/30m
  set thd_30mv_pct = "$&thd"
  set thd_gain = "$&gain"
end

* figures
echo "vga_gain_db = $vga_gain_db"
echo "tail_vds_v = $tail_vds_v"
echo "itail_ua = $itail_ua"
echo "ictl_na = $ictl_na"
echo "vga_power_uw = $vga_power_uw"
echo "noise_uvrms = $noise_uvrms"
echo "thd_30mv_pct = $thd_30mv_pct"
echo "linear_range_mv = $linear_range_mv"
echo "thd_small_gain = $thd_small_gain"
echo "thd_gain = $thd_gain"
.endc
.end
