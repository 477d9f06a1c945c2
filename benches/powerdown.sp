* powerdown: supply current with PD high and the wake-up after PD falls
.include benches/channel.sp

* ------------------------------------------------------------------------------
* Supplies, settings and stimulus
* ------------------------------------------------------------------------------
* The channel's pins each take their own sense source, so that the currents
* of the microphone model and of the reference source stay out of the figure.
Vdd    vdd   0     {vdd}
Vmid   vmid  0     {vdd/2}
Vsdd   vdd   vddc  0
Vsmid  vmid  vmidc 0
Vgain1 gain1 0     {vdd}
Vgain0 gain0 0     0
Vmode0 mode0 0     {vdd}

* PD high from 30, 61 and 77 ms, for 6 ms each. MODE1 rises from 2:1 to 4:1
* inside the first power-down.
Vpd    pd    0     PWL(0 0  30m 0  30.01m {vdd}  36m {vdd}  36.01m 0  61m 0  61.01m {vdd}  67m {vdd}  67.01m 0  77m 0  77.01m {vdd}  83m {vdd}  83.01m 0  108m 0)
Vmode  mode  0     PWL(0 0  31m 0  31.01m {vdd}  108m {vdd})

* 100 mVpk at 2:1 after a geometric ramp, 30 mVpk from inside the first
* power-down, silence from inside the second and 30 mVpk again before the
* third ends, 1 us edges at zero crossings (agcmeas.schedules)
Vamp   amp   0     PWL(0m 10m  1.66667m 14.678m  3.33333m 21.5443m  5m 31.6228m  6.66667m 46.4159m  8.33333m 68.1292m  10m 100m  31m 100m  31.001m 30m  62m 30m  62.001m 0m  80m 0m  80.001m 30m  108m 30m)
Bsig   sig   0     V = v(amp)*sin(2*pi*1k*time)
Xmic   sig vmid inp inn 0 mic_source
Xref   vdd irefs iref_source
Viref  irefs iref DC 0

* ------------------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------------------
Xdut   vddc 0 vmidc inp inn outp outn iref mode mode0 gain1 gain0 pd agc_channel
Clp    outp 0  2p
Cln    outn 0  2p

.options klu

.control
set num_threads=1
save v(outp) v(outn) i(viref) i(vsdd) i(vsmid)
tran 10u 108m 0 10u

* Each power-down's last 2 ms, from 100 mVpk at 2:1, 30 mVpk at 4:1 and silence
let supply = abs(i(vsdd)) + abs(i(vsmid)) + abs(i(viref))
meas tran pd_from_100mv avg supply from=34m to=36m
meas tran pd_from_30mv avg supply from=65m to=67m
meas tran pd_from_silence avg supply from=81m to=83m
let pd_from_100mv_2to1_na = 1e9*pd_from_100mv
let pd_from_30mv_4to1_na = 1e9*pd_from_30mv
let pd_from_silence_na = 1e9*pd_from_silence
echo "pd_from_100mv_2to1_na = $&pd_from_100mv_2to1_na"
echo "pd_from_30mv_4to1_na = $&pd_from_30mv_4to1_na"
echo "pd_from_silence_na = $&pd_from_silence_na"
let pd_current_na = pd_from_100mv_2to1_na
if pd_from_30mv_4to1_na > pd_current_na
  let pd_current_na = pd_from_30mv_4to1_na
end
if pd_from_silence_na > pd_current_na
  let pd_current_na = pd_from_silence_na
end
echo "pd_current_na = $&pd_current_na"

let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
