blk_bias: bias operating point and supply current
* ------------------------------------------------------------------------------
* blk_bias.sp    bias outputs into NMOS diode loads
* ------------------------------------------------------------------------------

.include circuits/bias.sp

* supply
Vdd VDD 0 {vdd}

* bias and consumer diodes
XBIAS VDD 0 IMAX ISCL IBED IBGC VDD 0 0 bias
Vimax IMAX DIMAX 0
Viscl ISCL DISCL 0
Vibed IBED DIBED 0
Vibgc IBGC DIBGC 0
XDIMAX DIMAX DIMAX 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDISCL DISCL DISCL 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBED DIBED DIBED 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBGC DIBGC DIBGC 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

.control
set num_threads=1
set imax_na = -1e9
set iscl_na = -1e9
set ibed_na = -1e9
set ibgc_na = -1e9
set startup_na = 1e9
set bias_power_uw = 1e9
op
if length(i(Vimax)) > 0
  let imax = i(Vimax)*1e9
  let iscl = i(Viscl)*1e9
  let ibed = i(Vibed)*1e9
  let ibgc = i(Vibgc)*1e9
  let startup = @m.xbias.xmpu1.msky130_fd_pr__pfet_01v8[id]*1e9
  let power = -i(Vdd)*v(VDD)*1e6
  set imax_na = "$&imax"
  set iscl_na = "$&iscl"
  set ibed_na = "$&ibed"
  set ibgc_na = "$&ibgc"
  set startup_na = "$&startup"
  set bias_power_uw = "$&power"
end

* figures
echo "imax_na = $imax_na"
echo "iscl_na = $iscl_na"
echo "ibed_na = $ibed_na"
echo "ibgc_na = $ibgc_na"
echo "startup_na = $startup_na"
echo "bias_power_uw = $bias_power_uw"
.endc
.end
