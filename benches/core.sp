* core: drain-current distortion of the VGA core at 30 mVpk
* ------------------------------------------------------------------------------
* core.sp    VGA core alone, tail and drains set as in the settled channel
* ------------------------------------------------------------------------------

.include circuits/vga_core.sp

* ------------------------------------------------------------------------------
* supplies and input
* ------------------------------------------------------------------------------
* 30 mVpk differential at 1 kHz, centred on VMID

Vdd     VDD   0     {vdd}
Vinp    INP   0     dc {vdd/2} sin({vdd/2}  15m 1k)
Vinn    INN   0     dc {vdd/2} sin({vdd/2} -15m 1k)

* ------------------------------------------------------------------------------
* tail and drains
* ------------------------------------------------------------------------------
* The channel settles to 4.95 nA of control current at 30 mVpk (thd bench
* schematic, tt), about a ninth of its maximum-gain tail. Its drains then sit
* 0.43 V under VDD, each on its PMOS diode and degeneration resistor. Both
* typical values serve at every corner. In weak inversion the pair's distortion
* hardly depends on either: on the extracted core, half and twice this tail
* give 0.439 and 0.427 % at tt, and the drains at their own corner voltages
* (0.57 V under VDD at slow_cold, 0.27 V at fast_hot) move the figure by less
* than 0.001 %.

Ictl    VDD   TAILGATE 4.95n
Vdp     VDRAIN DRAINP 0
Vdn     VDRAIN DRAINN 0
Vdrain  VDRAIN 0 {vdd - 0.43}

XCORE   INP INN DRAINP DRAINN TAILGATE VDD 0 vga_core

.control
set num_threads=1
set noaskquit
save i(Vdp) i(Vdn)
set itail_na = -1e9
tran 2u 12m 0 2u
if length(time) > 1000
  let itail = 1e9*mean(i(Vdp) + i(Vdn))
  set itail_na = "$&itail"
end
echo "itail_na = $itail_na"
let idiff = i(Vdp) - i(Vdn)
set wr_singlescale
set wr_vecnames
wrdata core.dat idiff
.endc
.end
