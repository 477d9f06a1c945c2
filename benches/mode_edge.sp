* mode_edge: recovery after each MODE edge, every ordered pair of settings
.include benches/channel.sp

* Input levels scale by edge_scale, so that one deck runs at 30 and 100 mVpk.
.param edge_scale = 1

* ------------------------------------------------------------------------------
* Supplies, settings and stimulus
* ------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vmid   vmid  0  {vdd/2}
Vgain1 gain1 0  {vdd}
Vgain0 gain0 0  0
Vpd    pd    0  0

* 4:1, then 3:1 1 ms into the attack after the 10 to 100 mVpk step at 30 ms,
* then one edge every 22 ms from 55 ms through 01 00 11 01 10 00 01 11 00 10 11
* 10, which takes every ordered pair of the four settings once
* (agcmeas.schedules)
Vmode  mode  0  PWL(0 {vdd}  55m {vdd}  55.01m 0  99m 0  99.01m {vdd}  121m {vdd}  121.01m 0  143m 0  143.01m {vdd}  165m {vdd}  165.01m 0  209m 0  209.01m {vdd}  231m {vdd}  231.01m 0  253m 0  253.01m {vdd}  319m {vdd})
Vmode0 mode0 0  PWL(0 {vdd}  31m {vdd}  31.01m 0  55m 0  55.01m {vdd}  77m {vdd}  77.01m 0  99m 0  99.01m {vdd}  143m {vdd}  143.01m 0  187m 0  187.01m {vdd}  231m {vdd}  231.01m 0  275m 0  275.01m {vdd}  297m {vdd}  297.01m 0  319m 0)

* 10 mVpk after a geometric ramp, then 100 mVpk from 30 ms, 1 us edge at a
* zero crossing
Vamp   amp   0  PWL(0m 1m  1.66667m 1.4678m  3.33333m 2.15443m  5m 3.16228m  6.66667m 4.64159m  8.33333m 6.81292m  10m 10m  30m 10m  30.001m 100m  319m 100m)
Bsig   sig   0  V = v(amp)*{edge_scale}*sin(2*pi*1k*time)
Xmic   sig vmid inp inn 0 mic_source
Xref   vdd irefs iref_source
Viref  irefs iref DC 0

* ------------------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------------------
Xdut   vdd 0 vmid inp inn outp outn iref mode mode0 gain1 gain0 pd agc_channel
Clp    outp 0  2p
Cln    outn 0  2p

.options klu

.control
set num_threads=1
save v(outp) v(outn) i(viref)
tran 10u 319m 0 10u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
