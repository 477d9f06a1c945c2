blk_maxgain: minimum accuracy, power and loop damping of max_gain
* ------------------------------------------------------------------------------
* blk_maxgain.sp    max_gain block testbench
* ------------------------------------------------------------------------------

.include circuits/max_gain.sp

.param imax_dc = 45n
.param igain_dc = 67.5n
.param step_a = 0
.param step_g = 0

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* The iGain sink is an NMOS mirror of the same kind as the gain computer
* output, so the minimum circuit can starve it into triode. It has its own
* supply, which is not counted. Both steps rise at 50 us over 1 us.

Vdd      vdd    0      {vdd}
Vfix     vfix   0      {vdd}

Imax     0      imax   pwl(0 {imax_dc} 50u {imax_dc} 51u {imax_dc+step_a})
Rmax     imax   0      10G

Igain    vfix   gref   pwl(0 {igain_dc} 50u {igain_dc} 51u {igain_dc+step_g})
XFGD     gref   gref   0      0      sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XFGO     gsink  gref   0      0      sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Vgain    igain  gsink  0

* VGA control diode
Vctl     ictl   ctl    0
XFCTL    ctl    ctl    0      0      sky130_fd_pr__nfet_01v8_lvt w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=1

XDUT     igain  imax   ictl   vdd    0      max_gain

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------------------------
* Minimum accuracy
* ------------------------------------------------------------------------------

alterparam imax_dc = 45n
alterparam igain_dc = 67.5n
reset
op
let ratio = i(vctl)/45e-9
let power = -i(vdd)*v(vdd)
set ratio_a = $&ratio
set power_a = $&power
set vctl_a = $&v(ictl)
set vimax_a = $&v(imax)

* the fixture gains on its drain voltage, so its input is trimmed once
alterparam imax_dc = 45n
alterparam igain_dc = 30n
reset
op
let trimmed = 30e-9*30e-9/i(vgain)
set igain_b = $&trimmed
alterparam igain_dc = $igain_b
reset
op
let ratio = i(vctl)/i(vgain)
let power = -i(vdd)*v(vdd)
let spread = 45e-9/i(vgain)
set ratio_b = $&ratio
set power_b = $&power
set spread_b = $&spread

alterparam imax_dc = 45n
alterparam igain_dc = 360n
reset
op
let power = -i(vdd)*v(vdd)
let ratio = i(vctl)/45e-9
set power_c = $&power
set ratio_c = $&ratio

setplot const
let ratio_a = $ratio_a
let ratio_b = $ratio_b
let power_a = $power_a
let power_b = $power_b
let power_c = $power_c
let ratio_c = $ratio_c
let vctl_a = $vctl_a
let mg_imax_pin_v = $vimax_a
let mg_ratio_a = ratio_a
let mg_ratio_b = ratio_b
let mg_min_ratio = ratio_a
if ratio_b < ratio_a
  let mg_min_ratio = ratio_b
end
let mg_power_uw = power_a*1e6
if power_b > power_a
  let mg_power_uw = power_b*1e6
end
if power_c*1e6 > mg_power_uw
  let mg_power_uw = power_c*1e6
end
let mg_silence_ratio = ratio_c
let mg_vctl_v = vctl_a

* ------------------------------------------------------------------------------
* Small-step damping
* ------------------------------------------------------------------------------
* The Wilson loop cannot be opened from outside the cell, so its damping is
* read from the overshoot of I(ICTL) after a 2 % input step. The phase
* margin is the second-order equivalent of that damping. Below 0.1 %
* overshoot the figure is the bound at 0.1 %.

set pm_worst = 1e9
foreach case 1 2
  if $case = 1
    alterparam imax_dc = 45n
    alterparam igain_dc = 67.5n
    alterparam step_a = 0.9n
    alterparam step_g = 0
  else
    alterparam imax_dc = 45n
    alterparam igain_dc = $igain_b
    alterparam step_a = 0
    alterparam step_g = 0.6n
  end
  reset
  tran 0.2u 400u
  let ictl_now = i(vctl)
  let before = 0
  let after = 0
  let peak = 1e9
  meas tran before avg ictl_now from=40u to=50u
  meas tran after avg ictl_now from=350u to=400u
  meas tran peak max ictl_now from=50u to=400u
  if (after - before) > 0
    let overshoot = (peak - after)/(after - before)
  else
    let overshoot = 1e9
    set failed = 1
  end
  echo "mg_overshoot_$case = $&overshoot"
  if overshoot < 1e-3
    let overshoot = 1e-3
  end
  if overshoot < 1
    let lnover = ln(overshoot)
    let zeta = -lnover/sqrt(pi*pi + lnover*lnover)
    let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  else
    let pm = -1e9
  end
  if pm < $pm_worst
    set pm_worst = $&pm
  end
  echo "mg_pm_deg_$case = $&pm"
end

* ------------------------------------------------------------------------------
* Settling at 2 nA
* ------------------------------------------------------------------------------

alterparam imax_dc = 45n
alterparam igain_dc = 2n
alterparam step_a = 0
alterparam step_g = 0.2n
reset
tran 0.5u 400u
let ictl_now = i(vctl)
let before = 0
let after = 0
let reach = 1
meas tran before avg ictl_now from=40u to=50u
meas tran after avg ictl_now from=350u to=400u
let band_hi = after - 0.05*(after - before)
meas tran reach when ictl_now = band_hi rise=1 from=50u
let settle = (reach - 50e-6)*1e6
if (after - before) < 0.15e-9
  let settle = 1e9
end
set settle_us = $&settle

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

setplot const
let mg_pm_deg = $pm_worst
let mg_settle_us = $settle_us
let mg_spread_b = $spread_b
if $failed > 0
  let mg_pm_deg = -1e9
end
echo "mg_ratio_a = $&mg_ratio_a"
echo "mg_ratio_b = $&mg_ratio_b"
echo "mg_min_ratio = $&mg_min_ratio"
echo "mg_silence_ratio = $&mg_silence_ratio"
echo "mg_power_uw = $&mg_power_uw"
echo "mg_pm_deg = $&mg_pm_deg"
echo "mg_settle_us = $&mg_settle_us"
echo "mg_vctl_v = $&mg_vctl_v"
echo "mg_spread_b = $&mg_spread_b"
echo "mg_imax_pin_v = $&mg_imax_pin_v"
.endc
.end
