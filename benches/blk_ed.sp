blk_ed envelope detector block bench
* ==============================================================================
* blk_ed.sp    envelope detector levels, dynamics, offset and leakage
* ==============================================================================

.include circuits/envelope_detector.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vmid  vmid  0 {vdd/2}
Iba   0 ibeda 100n
Ibb   0 ibedb PWL(0 100n 100m 100n 100.005m 0 140m 0 140.005m 100n)

* ------------------------------------------------------------------------------
* Instance A: 10x step up at 25 ms, 10x step down at 50 ms, AC at its input
* ------------------------------------------------------------------------------

Vpa0  spa1 vmid DC 0 AC 0.5 SIN(0  16.55m 1k 0)
Vpa1  spa2 spa1 SIN(0 148.95m 1k 25m)
Vpa2  spa  spa2 SIN(0 -148.95m 1k 50m)
Vna0  sna1 vmid DC 0 AC -0.5 SIN(0 -16.55m 1k 0)
Vna1  sna2 sna1 SIN(0 -148.95m 1k 25m)
Vna2  sna  sna2 SIN(0 148.95m 1k 50m)
Rpa   spa outpa 1.5meg
Rna   sna outna 1.5meg
Cpa   outpa 0 2p
Cna   outna 0 2p

Xeda  outpa outna vmid ibeda ieda vdd vdd   0     vdd   0     envelope_detector
Vsa   ieda ida 0
XMDA  ida ida 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* ------------------------------------------------------------------------------
* Instance B: 20, 36.8, 100, 331 mVpk, 2 mV offset step at 35 ms
* ------------------------------------------------------------------------------
* After 95 ms, with 331 mVpk still present, PD is high from 100 to 140 ms with
* IBED off, and MODE0 falls at 155 ms and rises at 165 ms.

Vpb0  spb1 vmid SIN(0  10m   1k 0)
Vpb1  spb2 spb1 SIN(0  8.4m  1k 20m)
Vpb2  spb3 spb2 SIN(0  31.6m 1k 55m)
Vpb3  spb4 spb3 SIN(0 115.5m 1k 75m)
Vpbo  spb  spb4 PWL(0 0 35m 0 35.02m 1m)
Vnb0  snb1 vmid SIN(0 -10m   1k 0)
Vnb1  snb2 snb1 SIN(0 -8.4m  1k 20m)
Vnb2  snb3 snb2 SIN(0 -31.6m 1k 55m)
Vnb3  snb4 snb3 SIN(0 -115.5m 1k 75m)
Vnbo  snb  snb4 PWL(0 0 35m 0 35.02m -1m)
Rpb   spb outpb 1.5meg
Rnb   snb outnb 1.5meg
Cpb   outpb 0 2p
Cnb   outnb 0 2p

Vm0b  m0b 0 PWL(0 {vdd} 155m {vdd} 155.005m 0 165m 0 165.005m {vdd})
Vpdb  pdb 0 PWL(0 0 100m 0 100.005m {vdd} 140m {vdd} 140.005m 0)
Xedb  outpb outnb vmidb ibedb iedb vddb m0b pdb vddb 0    envelope_detector
Vsb   iedb idb 0
XMDB  idb idb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* supply currents of instance B alone
Vddb  vdd vddb 0
Vmidb vmid vmidb 0

.save i(vsa) i(vsb) i(vddb) i(vmidb) v(xedb.rst) v(xedb.hp) v(xedb.hn) v(vdd) v(xeda.hp) v(xeda.hn) v(outpa) v(outna) v(xeda.ap) v(xeda.an)
.save @m.xeda.xmrp1.msky130_fd_pr__nfet_01v8[id] @m.xeda.xmrn1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 20u 180m 0 20u
if length(time) < 10
  echo "tran failed"
  quit 1
end

* levels, averaged over the last two periods of each step
let ied_20mv_na  = 1e9
let ied_37mv_na  = 1e9
let ied_100mv_na = 1e9
let ied_331mv_na = 1e9
meas tran ib20  avg i(vsb) from=18m to=20m
meas tran ib37  avg i(vsb) from=33m to=35m
meas tran ib100 avg i(vsb) from=73m to=75m
meas tran ib331 avg i(vsb) from=93m to=95m
if ib20 > 0
  let ied_20mv_na = ib20*1e9
end
if ib37 > 0
  let ied_37mv_na = ib37*1e9
end
if ib100 > 0
  let ied_100mv_na = ib100*1e9
end
if ib331 > 0
  let ied_331mv_na = ib331*1e9
end
echo "ied_20mv_na = $&ied_20mv_na"
echo "ied_37mv_na = $&ied_37mv_na"
echo "ied_100mv_na = $&ied_100mv_na"
echo "ied_331mv_na = $&ied_331mv_na"

* slope from 36.8 to 331 mVpk and spread of iED per volt
let ed_gm_na_per_v = (ied_331mv_na - ied_37mv_na)/(0.331 - 0.0368)
let ed_gm_ratio = ed_gm_na_per_v/543
let r20  = ied_20mv_na/0.020
let r37  = ied_37mv_na/0.0368
let r100 = ied_100mv_na/0.100
let r331 = ied_331mv_na/0.331
let rmax = max(max(r20, r37), max(r100, r331))
let rmin = min(min(r20, r37), min(r100, r331))
let ed_prop_spread_pct = 100*(rmax - rmin)/(rmax + rmin)
let ed_target_err_pct = 100*(rmax/543 - 1)
if abs(rmin/543 - 1) > abs(rmax/543 - 1)
  let ed_target_err_pct = 100*(rmin/543 - 1)
end
echo "ed_gm_na_per_v = $&ed_gm_na_per_v"
echo "ed_gm_ratio = $&ed_gm_ratio"
echo "ed_prop_spread_pct = $&ed_prop_spread_pct"
echo "ed_target_err_pct = $&ed_target_err_pct"

* ripple at 100 mVpk, peak to peak over two periods
let ripple_pct = 1e9
meas tran ibmax max i(vsb) from=73m to=75m
meas tran ibmin min i(vsb) from=73m to=75m
if ib100 > 0
  let ripple_pct = 100*(ibmax - ibmin)/ib100
end
echo "ripple_pct = $&ripple_pct"

* 2 mV step at 35 ms, largest excursion over 20 ms as equivalent peak input
let ed_offset_mv = 1e9
meas tran ibomax max i(vsb) from=35m to=55m
meas tran ibomin min i(vsb) from=35m to=55m
if ib37 > 0
  let dev = max(abs(ibomax - ib37), abs(ibomin - ib37))
  let ed_offset_mv = 1000*dev*0.0368/ib37
end
echo "ed_offset_mv = $&ed_offset_mv"

* attack, 33.1 to 331 mVpk at 25 ms, to within 2 dB of the level at 48 to 50 ms
let attack_ms = 1e9
meas tran iahigh avg i(vsa) from=48m to=50m
meas tran ialow  avg i(vsa) from=23m to=25m
let athr = iahigh*0.7943
meas tran tatt when i(vsa)=athr rise=last from=25m to=50m
if tatt > 25m
  let attack_ms = (tatt - 25m)*1000
end
echo "attack_ms = $&attack_ms"

* attack rate, open loop, between 14 and 6 dB below the final level
let attack_db_per_ms = -1e9
let a14 = iahigh*0.1995
let a6  = iahigh*0.5012
let ta14 = 0
let ta6  = 0
meas tran ta14 when i(vsa)=a14 rise=1 from=25m to=50m
meas tran ta6  when i(vsa)=a6  rise=1 from=25m to=50m
if ta6 > ta14
  if ta14 > 25m
    let attack_db_per_ms = 8/((ta6 - ta14)*1000)
  end
end
echo "attack_db_per_ms = $&attack_db_per_ms"

* release, 331 to 33.1 mVpk at 50 ms. The hold falls at a constant rate in dB, so
* the time to fall from 20 dB to within 2 dB of the final level is taken from the
* rate between 70 and 170 ms, to keep the run short.
let release_ms = 1e9
let release_tau_ms = 1e9
meas tran ir70  avg i(vsa) from=69.5m to=70.5m
meas tran ir170 avg i(vsa) from=169m to=170m
meas tran iafin avg i(vsa) from=23m to=25m
if ir170 > 0
  let fall_db_per_ms = 20*log10(ir70/ir170)/100
  if fall_db_per_ms > 0
    let release_ms = 18/fall_db_per_ms
    let release_tau_ms = 8.686/fall_db_per_ms
  end
end
echo "release_ms = $&release_ms"
echo "release_tau_ms = $&release_tau_ms"

* hold leakage: magnitude of the discharge of HP from 120 to 170 ms less the
* release device current
let hold_leak_pa = 1e9
meas tran vh120 find v(xeda.hp) at=120m
meas tran vh170 find v(xeda.hp) at=170m
meas tran irel  avg @m.xeda.xmrp1.msky130_fd_pr__nfet_01v8[id] from=120m to=170m
let chold = @c.xeda.xchp.c1[capacitance]
if vh120 > vh170
  let hold_leak_pa = 1e12*abs(chold*(vh120 - vh170)/50m - irel)
end
let irel_pa = irel*1e12
let chold_pf = chold*1e12
echo "irel_pa = $&irel_pa"
echo "chold_pf = $&chold_pf"
echo "hold_leak_pa = $&hold_leak_pa"

* power of instance B, worst of 20 and 331 mVpk
let ed_power_uw = 1e9
meas tran ivdd20  avg i(vddb) from=18m to=20m
meas tran ivdd331 avg i(vddb) from=93m to=95m
let ed_power_uw = 1e6*mean(v(vdd))*max(abs(ivdd20), abs(ivdd331))
echo "ed_power_uw = $&ed_power_uw"

* power-down current of instance B from VDD and VMID, late in PD
let ed_pd_na = 1e9
meas tran ipdvdd  avg i(vddb)  from=130m to=140m
meas tran ipdvmid avg i(vmidb) from=130m to=140m
let ed_pd_na = 1e9*(abs(ipdvdd) + abs(ipdvmid))
echo "ed_pd_na = $&ed_pd_na"

* reset pulse on the fall and the rise of MODE0, the shorter, and the hold
* farther from VSS at the end of the first pulse
let reset_pulse_us = 0
let reset_hold_mv = 1e9
let half = mean(v(vdd))/2
let tfr = 0
let tff = 0
let trr = 0
let trf = 0
meas tran tfr when v(xedb.rst)=half rise=1 from=154m to=160m
meas tran tff when v(xedb.rst)=half fall=1 from=154m to=160m
meas tran trr when v(xedb.rst)=half rise=1 from=164m to=170m
meas tran trf when v(xedb.rst)=half fall=1 from=164m to=170m
if tff > tfr
  if trf > trr
    let reset_pulse_us = 1e6*min(tff - tfr, trf - trr)
  end
  meas tran hpend find v(xedb.hp) at=tff
  meas tran hnend find v(xedb.hn) at=tff
  let reset_hold_mv = 1000*max(abs(hpend), abs(hnend))
end
echo "reset_pulse_us = $&reset_pulse_us"
echo "reset_hold_mv = $&reset_hold_mv"

* wake-up of instance B with 331 mVpk present, PD falling at 140 ms, to within
* 2 dB of its level before PD
let ed_wake_ms = 1e9
let wthr = ib331*0.7943
let twake = 0
meas tran twake when i(vsb)=wthr rise=1 from=140m to=155m
if twake > 140m
  let ed_wake_ms = (twake - 140m)*1000
end
echo "ed_wake_ms = $&ed_wake_ms"
* ------------------------------------------------------------------------------
* Coupling corner
* ------------------------------------------------------------------------------
* The -3 dB point of AP - AN against its passband, which the attenuator sets
* near 1 kHz.
ac dec 40 0.5 100k
let coupling = abs(v(xeda.ap) - v(xeda.an))
let passband = vecmax(coupling)
let edge = passband/sqrt(2)
let ed_coupling_corner_hz = 1e9
let ed_coupling_100hz_db = -1e9
meas ac corner when coupling=edge rise=1
meas ac at100 find coupling at=100
meas ac at1k find coupling at=1000
if corner > 0
  let ed_coupling_corner_hz = corner
end
if at1k > 0
  let ed_coupling_100hz_db = 20*log10(at100/at1k)
end
echo "ed_coupling_corner_hz = $&ed_coupling_corner_hz"
echo "ed_coupling_100hz_db = $&ed_coupling_100hz_db"
.endc
.end
