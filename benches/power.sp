* power: channel power in silence and at 1 and 100 mVpk
.include benches/channel.sp

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Vmid  vmid 0  {vdd/2}
Vmode  mode  0  {vdd*floor(mcode/2)}
Vmode0 mode0 0  {vdd*(mcode - 2*floor(mcode/2))}
Vgain1 gain1 0  {vdd*floor(gcode/2)}
Vgain0 gain0 0  {vdd*(gcode - 2*floor(gcode/2))}
Vpd    pd    0  0

* silence with EN low, then 1 and 100 mVpk, each after a 10 ms ramp from below
* Each ramp is geometric (equal dB per step), so the level approaches from below
* at a bounded rate in dB, and the detector approaches its final hold from below.
Vamp  amp  0  PWL(0m 0.1m  1.66667m 0.14678m  3.33333m 0.215443m  5m 0.316228m  6.66667m 0.464159m  8.33333m 0.681292m  10m 1m  35m 1m  36.6667m 2.15443m  38.3333m 4.64159m  40m 10m  41.6667m 21.5443m  43.3333m 46.4159m  45m 100m  70m 100m)
Ven   en   0  DC 0
Bsig  sig  0  V = v(en)*v(amp)*sin(2*pi*1k*time)
Xmic  sig vmid inp inn 0 mic_source
Xref  vdd irefs iref_source
Viref irefs iref DC 0

* ------------------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------------------
Xdut  vdd 0 vmid inp inn outp outn iref mode mode0 gain1 gain0 pd   agc_channel
Clp   outp 0  2p
Cln   outn 0  2p

* KLU solves the extracted core about a fifth faster than the default solver.
.options klu

.control
set num_threads=1
save v(vdd) v(vmid) i(vdd) i(vmid) i(viref)
* silence, the last 100 ms of 0.5 s
tran 100u 500m 0 100u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let supply = -(v(vdd)*i(vdd) + v(vmid)*i(vmid))
meas tran p_silence avg supply from=400m to=500m
let p_silence_uw = 1e6*p_silence
echo "p_silence_uw = $&p_silence_uw"
set p_silence = $&p_silence_uw

* 1 and 100 mVpk, the last 5 ms of each hold
alter ven dc = 1
tran 10u 70m 0 10u
let supply = -(v(vdd)*i(vdd) + v(vmid)*i(vmid))
meas tran p_1mv avg supply from=30m to=35m
meas tran p_100mv avg supply from=65m to=70m
let p_1mv_uw = 1e6*p_1mv
let p_100mv_uw = 1e6*p_100mv
echo "p_1mv_uw = $&p_1mv_uw"
echo "p_100mv_uw = $&p_100mv_uw"

* worst of the three
let power_uw = $p_silence
if p_1mv_uw > power_uw
  let power_uw = p_1mv_uw
end
if p_100mv_uw > power_uw
  let power_uw = p_100mv_uw
end
echo "power_uw = $&power_uw"
.endc
.end
