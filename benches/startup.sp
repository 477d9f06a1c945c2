startup: bias start-up from 10 us and 5 ms supply ramps
* ------------------------------------------------------------------------------
* startup.sp    bias settling after supply ramps
* ------------------------------------------------------------------------------

.include circuits/bias.sp

* ------------------------------------------------------------------------------
* fast ramp
* ------------------------------------------------------------------------------

Vfast   VDDF  0 pwl(0 0 10u {vdd})
XFAST VDDF 0 IMAXF ISCLF IBEDF IBGCF VDDF 0 0 bias
VimaxF  IMAXF DIMAXF 0
ViscF   ISCLF DISCLF 0
VibedF  IBEDF DIBEDF 0
VibgcF  IBGCF DIBGCF 0
XDIMAXF DIMAXF DIMAXF 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDISCLF DISCLF DISCLF 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBEDF DIBEDF DIBEDF 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBGCF DIBGCF DIBGCF 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* ------------------------------------------------------------------------------
* slow ramp
* ------------------------------------------------------------------------------

Vslow   VDDS  0 pwl(0 0 5m {vdd})
XSLOW VDDS 0 IMAXS ISCLS IBEDS IBGCS VDDS 0 0 bias
VimaxS  IMAXS DIMAXS 0
ViscS   ISCLS DISCLS 0
VibedS  IBEDS DIBEDS 0
VibgcS  IBGCS DIBGCS 0
XDIMAXS DIMAXS DIMAXS 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDISCLS DISCLS DISCLS 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBEDS DIBEDS DIBEDS 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBGCS DIBGCS DIBGCS 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* ------------------------------------------------------------------------------
* reference at full supply
* ------------------------------------------------------------------------------

Vref    VDDR  0 {vdd}
XREF VDDR 0 IMAXR ISCLR IBEDR IBGCR VDDR 0 0 bias
VimaxR  IMAXR DIMAXR 0
ViscR   ISCLR DISCLR 0
VibedR  IBEDR DIBEDR 0
VibgcR  IBGCR DIBGCR 0
XDIMAXR DIMAXR DIMAXR 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDISCLR DISCLR DISCLR 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBEDR DIBEDR DIBEDR 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBGCR DIBGCR DIBGCR 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* Gear integration, because trapezoidal ringing in the sensed branch currents
* reaches 4 % at this step size while every node voltage is still.
.options method=gear

.control
set num_threads=1
set noaskquit

* steady state at full supply
* Each final value comes from the reference copy held at full supply, and a
* ramp whose end value misses it by 2 % counts as a failed start.
set fast_settle_us = 1e9
set slow_settle_us = 1e9
set bias_settle_us = 1e9
set started = 0
op
let final = vector(4)
let final[0] = i(VimaxR)
let final[1] = i(ViscR)
let final[2] = i(VibedR)
let final[3] = i(VibgcR)
let started = (final[0] gt 10n) and (final[1] gt 10n) and (final[2] gt 10n) and (final[3] gt 10n)
set started = "$&started"

* ramps from zero
save i(VimaxF) i(ViscF) i(VibedF) i(VibgcF) i(VimaxS) i(ViscS) i(VibedS) i(VibgcS) v(VDDF) v(VDDS)
tran 0.2u 7m 0 5u
if $started > 0
  let last = length(time) - 1
  let worst = 0
  let badfast = (abs(i(VimaxF) - op1.final[0]) gt 0.02*op1.final[0]) or (abs(i(ViscF) - op1.final[1]) gt 0.02*op1.final[1]) or (abs(i(VibedF) - op1.final[2]) gt 0.02*op1.final[2]) or (abs(i(VibgcF) - op1.final[3]) gt 0.02*op1.final[3])
  let badslow = (abs(i(VimaxS) - op1.final[0]) gt 0.02*op1.final[0]) or (abs(i(ViscS) - op1.final[1]) gt 0.02*op1.final[1]) or (abs(i(VibedS) - op1.final[2]) gt 0.02*op1.final[2]) or (abs(i(VibgcS) - op1.final[3]) gt 0.02*op1.final[3])
  if (badfast[last] eq 0) and (badslow[last] eq 0)
    let fast = vecmax(badfast*time) - 10u
    let slow = vecmax(badslow*time) - 5m
    let fast = (fast gt 0)*fast*1e6 + 0
    let slow = (slow gt 0)*slow*1e6 + 0
    let worst = (fast gt slow)*fast + (fast le slow)*slow
    set fast_settle_us = "$&fast"
    set slow_settle_us = "$&slow"
    set bias_settle_us = "$&worst"
  end
end

* figures
echo "fast_settle_us = $fast_settle_us"
echo "slow_settle_us = $slow_settle_us"
echo "bias_settle_us = $bias_settle_us"

* waveforms
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(VDDF) i(VimaxF) i(ViscF) i(VibedF) i(VibgcF) v(VDDS) i(VimaxS) i(ViscS) i(VibedS) i(VibgcS)
.endc
.end
