blk_gc: gain law, exponents and supply current of gain_computer
* ------------------------------------------------------------------------------
* blk_gc.sp    gain_computer block testbench
* ------------------------------------------------------------------------------

.include circuits/gain_computer.sp
.include circuits/max_gain.sp

.param ied_dc   = 20n
.param imax_dc  = 1u
.param mode_sel = 1
.param step_on  = 0

* Trapezoidal integration rings the ammeter current at a capacitive pin.
.options method=gear

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* The gain computer has its own supply so that its current excludes the load.
* For the sweep, iMAX is raised to 1 uA so that max_gain passes iGain
* unclipped. The silence case runs with the channel's 45 nA.
* The clamp stands in for the compliance of the bias block's PMOS output at
* ISCL. Without it the DC sweep can land on a false solution with the pin far
* above VDD and cell 1 cut off.

Vdd      vdd    0      {vdd}
Vload    vload  0      {vdd}
Vmode    mode   0      {vdd*mode_sel}

Iref     0      iref   20n
Rref     iref   0      10G
Iscl     0      iscl   45n
XCLAMP   vdd    vdd    iscl   vdd    sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
Ibgc     0      ibgc   50n
Ied      0      ied    pwl(0 {ied_dc} 200u {ied_dc} 201u {ied_dc+20n*step_on} 600u {ied_dc+20n*step_on}
+                             601u {ied_dc+54n*step_on} 1000u {ied_dc+54n*step_on} 1001u {ied_dc+20n*step_on}
+                             1400u {ied_dc+20n*step_on} 1401u {ied_dc})
Imax     0      imax   {imax_dc}

XGC      ied    iref   iscl   ibgc   mode   vdd    0      gcpin  vdd    0      gain_computer

* load
Vgain    mgpin  gcpin  0
XMG      mgpin  imax   ictl   vload  0      max_gain
Vctl     ictl   ctl    0
XFCTL    ctl    ctl    0      0      sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------------------------
* Gain law at 4:1 and 2:1
* ------------------------------------------------------------------------------
* Points run from 2 nA to 300 nA in 1 nA steps, so index k is iED = (k+2) nA.
* The exponent is the least-squares slope of ln(iGain) against ln(iED).

foreach sel 1 0
  alterparam mode_sel = $sel
  alterparam imax_dc = 1u
  reset
  dc Ied 2n 300n 1n
  let igain = i(vgain)
  let ied = 2e-9 + 1e-9*vector(299)
  if length(igain) < 299
    set failed = 1
    let igain = 1e-15 + 0*ied
  end
  if vecmin(igain) <= 0
    set failed = 1
    let igain = 1e-15 + 0*ied
  end
  if $sel = 1
    let xs = ln(ied[22,78])
    let ys = ln(igain[22,78])
  else
    let xs = ln(ied[22,198])
    let ys = ln(igain[22,198])
  end
  let slope = (mean(xs*ys) - mean(xs)*mean(ys))/(mean(xs*xs) - mean(xs)^2)
  let exponent = -slope
  let local = -deriv(ys)/deriv(xs)
  let local_lo = vecmin(local)
  let local_hi = vecmax(local)
  let at_iref = igain[18]*1e9
  let at_silence = igain[0]*1e9
  let supply = -i(vdd)
  let supply_max = vecmax(supply)*1e6
  let power_max = supply_max*v(vdd)[0]
  let lift_max = vecmax(v(xgc.lift))
  if $sel = 1
    set n_4to1 = $&exponent
    set n_4to1_lo = $&local_lo
    set n_4to1_hi = $&local_hi
    set igain_4to1 = $&at_iref
    set floor_4to1 = $&at_silence
    set sweep_supply_4to1 = $&supply_max
    set sweep_power_4to1 = $&power_max
  else
    set n_2to1 = $&exponent
    set n_2to1_lo = $&local_lo
    set n_2to1_hi = $&local_hi
    set igain_2to1 = $&at_iref
    set floor_2to1 = $&at_silence
    set sweep_supply_2to1 = $&supply_max
    set sweep_power_2to1 = $&power_max
  end
end

* ------------------------------------------------------------------------------
* Silence
* ------------------------------------------------------------------------------
* IED carries no current, and the floor alone sets the cells. The transient
* shows that the floor loop settles from power-up without help.

foreach sel 1 0
  alterparam mode_sel = $sel
  alterparam imax_dc = 45n
  alterparam ied_dc = 0
  reset
  op
  let supply = -i(vdd)*1e6
  let spower = supply*v(vdd)
  let iedpin = v(ied)
  let isclpin = v(iscl)
  let delivered = (20e-9 - v(iref)/10e9)*1e9
  if $sel = 1
    set silence_4to1 = $&supply
    set spower_4to1 = $&spower
    set vied_silence = $&iedpin
    set viscl_silence = $&isclpin
    set iref_delivered = $&delivered
  else
    set silence_2to1 = $&supply
    set spower_2to1 = $&spower
  end
end

alterparam mode_sel = 1
alterparam imax_dc = 1u
alterparam ied_dc = 0
reset
op
let unclipped = i(vgain)*1e9
set internal_max = $&unclipped

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* iED steps from silence to iREF, up to 2.7 iREF, back to iREF and back to
* silence, each edge in 1 us. The settling time of each step is the last
* moment at which iGain lies more than 5 % from its final value. Entry into
* silence is reported on its own, because the floor node slews there.

alterparam mode_sel = 1
alterparam imax_dc = 1u
alterparam ied_dc = 0
alterparam step_on = 1
reset
tran 1u 2400u
let ig = i(vgain)
let t = time
set settle_worst = 0
foreach edge 200 600 1000 1400
  let t0 = $edge*1e-6
  let t1 = t0 + 400e-6
  if $edge = 1400
    let t1 = t0 + 1000e-6
  end
  let window = (t gt (t1 - 50e-6)) * (t lt t1)
  let final = mean(ig*window)/mean(window)
  let inside = (t gt t0) * (t lt t1)
  let outside = abs(ig/final - 1) gt 0.05
  let settle = vecmax(t*inside*outside) - t0
  if settle < 0
    let settle = 0
  end
  let settle_us = settle*1e6
  if settle_us > (t1 - t0)*1e6 - 10
    let settle_us = 1e9
  end
  if $edge = 1400
    set silence_entry = $&settle_us
  else
    if settle_us > $settle_worst
      set settle_worst = $&settle_us
    end
  end
end
alterparam step_on = 0

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

setplot const
let n_4to1 = $n_4to1
let n_2to1 = $n_2to1
let igain_at_iref_4to1_na = $igain_4to1
let igain_at_iref_2to1_na = $igain_2to1
let gc_silence_ua = $silence_4to1
if $silence_2to1 > $silence_4to1
  let gc_silence_ua = $silence_2to1
end
let gc_max_internal_na = $internal_max
let gc_power_uw = $sweep_power_4to1
if $sweep_power_2to1 > $sweep_power_4to1
  let gc_power_uw = $sweep_power_2to1
end
if $spower_4to1 > gc_power_uw
  let gc_power_uw = $spower_4to1
end
if $spower_2to1 > gc_power_uw
  let gc_power_uw = $spower_2to1
end
if $failed > 0
  let n_4to1 = -1e9
  let n_2to1 = -1e9
  let igain_at_iref_4to1_na = -1e9
  let igain_at_iref_2to1_na = -1e9
end
echo "iref_na = $iref_delivered"
echo "n_4to1 = $&n_4to1"
echo "n_4to1_local_min = $n_4to1_lo"
echo "n_4to1_local_max = $n_4to1_hi"
echo "n_2to1 = $&n_2to1"
echo "n_2to1_local_min = $n_2to1_lo"
echo "n_2to1_local_max = $n_2to1_hi"
echo "igain_at_iref_4to1_na = $&igain_at_iref_4to1_na"
echo "igain_at_iref_2to1_na = $&igain_at_iref_2to1_na"
echo "igain_at_2na_4to1_na = $floor_4to1"
echo "igain_at_2na_2to1_na = $floor_2to1"
echo "gc_silence_ua = $&gc_silence_ua"
echo "gc_silence_2to1_ua = $silence_2to1"
echo "gc_max_internal_na = $&gc_max_internal_na"
echo "gc_power_uw = $&gc_power_uw"
echo "gc_ied_pin_silence_v = $vied_silence"
echo "gc_iscl_pin_silence_v = $viscl_silence"
echo "gc_settle_us = $settle_worst"
echo "gc_silence_entry_us = $silence_entry"
.endc
.end
