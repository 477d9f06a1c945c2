blk_gc: gain law, exponents and supply current of gain_computer
* ------------------------------------------------------------------------------
* blk_gc.sp    gain_computer block testbench
* ------------------------------------------------------------------------------

.include circuits/gain_computer.sp
.include circuits/max_gain.sp

.param ied_dc    = 20n
.param imax_dc   = 1u
.param iscl_dc   = 45n
.param ibgc_dc   = 50n
.param mode1_sel = 1
.param mode0_sel = 1
.param pd_sel    = 0
.param sat_area  = 1e-6
.param step_on   = 0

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
* above VDD and cell 1 cut off. In PD the reference saturates through a diode
* to its own supply, as the channel fixture's does, so that the pin rises above
* VDD and the diode's current stays out of the block's supply current. The
* diode is scaled down otherwise, because at 70 C its reverse current adds
* 0.3 nA to the reference.

Vdd      vdd    0      {vdd}
Vload    vload  0      {vdd}
Vsat     sat    0      {vdd}
Vmode1   mode1  0      {vdd*mode1_sel}
Vmode0   mode0  0      {vdd*mode0_sel}
Vpd      pd     0      {vdd*pd_sel}

Iref     0      iref   20n
Rref     iref   0      10G
Dsat     iref   sat    dsat   area={sat_area}
.model dsat D(is=1e-12 n=1)
Vrefpin  iref   refpin 0
Iscl     0      iscl   {iscl_dc}
XCLAMP   vdd    vdd    iscl   vdd    sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
Ibgc     0      ibgc   {ibgc_dc}
Ied      0      ied    pwl(0 {ied_dc} 200u {ied_dc} 201u {ied_dc+20n*step_on} 600u {ied_dc+20n*step_on}
+                             601u {ied_dc+54n*step_on} 1000u {ied_dc+54n*step_on} 1001u {ied_dc+20n*step_on}
+                             1400u {ied_dc+20n*step_on} 1401u {ied_dc})
Imax     0      imax   {imax_dc}

XGC      ied    refpin iscl   ibgc   mode1  mode0  pd     gcpin  vdd    0      gain_computer

* load
Vgain    mgpin  gcpin  0
XMG      mgpin  imax   ictl   vload  0      max_gain
Vctl     ictl   ctl    0
XFCTL    ctl    ctl    0      0      sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------------------------
* Gain law at 4:1, 2:1 and 3:1
* ------------------------------------------------------------------------------
* Points run from 2 nA to 300 nA in 1 nA steps, so index k is iED = (k+2) nA.
* The exponent is the least-squares slope of ln(iGain) against ln(iED), from
* 24 to 80 nA at 4:1, 24 to 200 nA at 2:1 and 24 to 120 nA at 3:1, the span
* of iED above each setting's knee.

set labels = ( four two three )
set mode1_of = ( 1 0 1 )
set mode0_of = ( 1 1 0 )
set fit_last = ( 78 198 118 )
foreach k 1 2 3
  set label = $labels[$k]
  set last = $fit_last[$k]
  alterparam mode1_sel = $mode1_of[$k]
  alterparam mode0_sel = $mode0_of[$k]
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
  let xs = ln(ied[22,$last])
  let ys = ln(igain[22,$last])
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
  set n_{$label} = $&exponent
  set n_{$label}_lo = $&local_lo
  set n_{$label}_hi = $&local_hi
  set igain_{$label} = $&at_iref
  set floor_{$label} = $&at_silence
  set sweep_power_{$label} = $&power_max
end

* ------------------------------------------------------------------------------
* Silence
* ------------------------------------------------------------------------------
* IED carries no current, and the floor alone sets the cells. The transient
* shows that the floor loop settles from power-up without help.

foreach k 1 2 3
  set label = $labels[$k]
  alterparam mode1_sel = $mode1_of[$k]
  alterparam mode0_sel = $mode0_of[$k]
  alterparam imax_dc = 45n
  alterparam ied_dc = 0
  reset
  op
  let supply = -i(vdd)*1e6
  let spower = supply*v(vdd)
  set silence_{$label} = $&supply
  set spower_{$label} = $&spower
  if $k = 1
    let iedpin = v(ied)
    let isclpin = v(iscl)
    let delivered = i(vrefpin)*1e9
    set vied_silence = $&iedpin
    set viscl_silence = $&isclpin
    set iref_delivered = $&delivered
  end
end

alterparam mode1_sel = 1
alterparam mode0_sel = 1
alterparam imax_dc = 1u
alterparam ied_dc = 0
reset
op
let unclipped = i(vgain)*1e9
set internal_max = $&unclipped

* ------------------------------------------------------------------------------
* Fixed gain
* ------------------------------------------------------------------------------
* At 00 the cells sit at the floor, and iGain must exceed iMAX by at least four
* times at every GAIN code. iSCALE and iMAX take 2 and 7, 8 and 10, 14 and 14,
* and 14 and 20 bias units (45 nA per 14 units) at GAIN 00 to 11. iMAX in the
* load is raised so that max_gain passes iGain unclipped.

alterparam mode1_sel = 0
alterparam mode0_sel = 0
alterparam ied_dc = 0
alterparam imax_dc = 4u
set scale_units = ( 2 8 14 14 )
set max_units = ( 7 10 14 20 )
set gain_codes = ( g00 g01 g10 g11 )
set fixed_ratio = 1e9
set fixed_supply = 0
set fixed_power = 0
foreach code 1 2 3 4
  let iscl_code = $scale_units[$code]*45e-9/14
  let imax_code = $max_units[$code]*45e-9/14
  set imax_code = $&imax_code
  alterparam iscl_dc = $&iscl_code
  reset
  op
  let ratio = 0
  if i(vgain) > 0
    let ratio = i(vgain)/$imax_code
  end
  let supply = -i(vdd)*1e6
  set gain_code = $gain_codes[$code]
  echo "fixed_ask_ratio_$gain_code = $&ratio"
  if ratio < $fixed_ratio
    set fixed_ratio = $&ratio
  end
  let spower = supply*v(vdd)
  if supply > $fixed_supply
    set fixed_supply = $&supply
    set fixed_power = $&spower
  end
end
alterparam iscl_dc = 45n

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* The bias block and the detector are off, so ISCL, IBGC and IED carry
* nothing, while the reference source stays on. The block's current is its
* supply current plus what enters IREF and IGAIN, worst over the four
* settings.

alterparam pd_sel = 1
alterparam sat_area = 1
alterparam iscl_dc = 0
alterparam ibgc_dc = 0
alterparam ied_dc = 0
alterparam imax_dc = 45n
set pd_mode1 = ( 1 0 1 0 )
set pd_mode0 = ( 1 1 0 0 )
set pd_worst = 0
set pd_iref_worst = 0
foreach k 1 2 3 4
  alterparam mode1_sel = $pd_mode1[$k]
  alterparam mode0_sel = $pd_mode0[$k]
  reset
  op
  let pd_total = 1e9
  let pd_ref = 1e9
  let pd_supply = -i(vdd)*1e9
  let pd_ref = i(vrefpin)*1e9
  let pd_gain = i(vgain)*1e9
  let pd_total = pd_supply + pd_ref + pd_gain
  if pd_total > $pd_worst
    set pd_worst = $&pd_total
  end
  if pd_ref > $pd_iref_worst
    set pd_iref_worst = $&pd_ref
  end
end
alterparam pd_sel = 0
alterparam sat_area = 1e-6
alterparam iscl_dc = 45n
alterparam ibgc_dc = 50n

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* iED steps from silence to iREF, up to 2.7 iREF, back to iREF and back to
* silence, each edge in 1 us. The settling time of each step is the last
* moment at which iGain lies more than 5 % from its final value. Entry into
* silence is reported on its own, because the floor node slews there.

alterparam mode1_sel = 1
alterparam mode0_sel = 1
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
let n_4to1 = $n_four
let n_2to1 = $n_two
let n_3to1 = $n_three
let igain_at_iref_4to1_na = $igain_four
let igain_at_iref_2to1_na = $igain_two
let igain_at_iref_3to1_na = $igain_three
let gc_max_internal_na = $internal_max
let fixed_ask_min_ratio = $fixed_ratio
let gc_pd_na = $pd_worst

* silence and power, worst over the three compressing settings
let gc_silence_ua = $silence_four
let gc_power_uw = $sweep_power_four
if $silence_two > gc_silence_ua
  let gc_silence_ua = $silence_two
end
if $silence_three > gc_silence_ua
  let gc_silence_ua = $silence_three
end
if $sweep_power_two > gc_power_uw
  let gc_power_uw = $sweep_power_two
end
if $sweep_power_three > gc_power_uw
  let gc_power_uw = $sweep_power_three
end
if $spower_four > gc_power_uw
  let gc_power_uw = $spower_four
end
if $spower_two > gc_power_uw
  let gc_power_uw = $spower_two
end
if $spower_three > gc_power_uw
  let gc_power_uw = $spower_three
end

if $failed > 0
  let n_4to1 = -1e9
  let n_2to1 = -1e9
  let n_3to1 = -1e9
  let igain_at_iref_4to1_na = -1e9
  let igain_at_iref_2to1_na = -1e9
  let igain_at_iref_3to1_na = -1e9
end
echo "iref_na = $iref_delivered"
echo "n_4to1 = $&n_4to1"
echo "n_4to1_local_min = $n_four_lo"
echo "n_4to1_local_max = $n_four_hi"
echo "n_2to1 = $&n_2to1"
echo "n_2to1_local_min = $n_two_lo"
echo "n_2to1_local_max = $n_two_hi"
echo "n_3to1 = $&n_3to1"
echo "n_3to1_local_min = $n_three_lo"
echo "n_3to1_local_max = $n_three_hi"
echo "igain_at_iref_4to1_na = $&igain_at_iref_4to1_na"
echo "igain_at_iref_2to1_na = $&igain_at_iref_2to1_na"
echo "igain_at_iref_3to1_na = $&igain_at_iref_3to1_na"
echo "igain_at_2na_4to1_na = $floor_four"
echo "igain_at_2na_2to1_na = $floor_two"
echo "igain_at_2na_3to1_na = $floor_three"
echo "gc_silence_ua = $&gc_silence_ua"
echo "gc_silence_2to1_ua = $silence_two"
echo "gc_silence_3to1_ua = $silence_three"
echo "gc_silence_fixed_ua = $fixed_supply"
echo "gc_power_fixed_uw = $fixed_power"
echo "fixed_ask_min_ratio = $&fixed_ask_min_ratio"
echo "gc_pd_na = $&gc_pd_na"
echo "gc_pd_iref_na = $pd_iref_worst"
echo "gc_max_internal_na = $&gc_max_internal_na"
echo "gc_power_uw = $&gc_power_uw"
echo "gc_ied_pin_silence_v = $vied_silence"
echo "gc_iscl_pin_silence_v = $viscl_silence"
echo "gc_settle_us = $settle_worst"
echo "gc_silence_entry_us = $silence_entry"
.endc
.end
