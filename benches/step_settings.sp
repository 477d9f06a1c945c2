* step_settings: attack and release after 20 dB steps, shortened for the settings rows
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

* 10 mVpk after a geometric ramp, then 20 dB up at 30 ms and down at 55 ms,
* 1 us edges at zero crossings (agcmeas.schedules). The last hold runs 200 ms,
* past the slowest release of the settings rows, 3:1 at slow_cold.
Vamp  amp  0  PWL(0m 1m  1.66667m 1.4678m  3.33333m 2.15443m  5m 3.16228m  6.66667m 4.64159m  8.33333m 6.81292m  10m 10m  30m 10m  30.001m 100m  55m 100m  55.001m 10m  255m 10m)
Bsig  sig  0  V = v(amp)*sin(2*pi*1k*time)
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
save v(outp) v(outn) i(viref)
tran 10u 255m 0 10u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
