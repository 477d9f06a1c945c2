* thd_100hz: distortion at 30 mVpk and 100 Hz, 4:1, settled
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

* 30 mVpk after a 20 ms ramp from below, held 180 ms, with the THD over its last
* ten periods (agcmeas.schedules)
* Each ramp is geometric (equal dB per step), so the level approaches from below
* at a bounded rate in dB, and the detector approaches its final hold from below.
Vamp  amp  0  PWL(0m 0.3m  3.33333m 0.64633m  6.66667m 1.39248m  10m 3m  13.3333m 6.4633m  16.6667m 13.9248m  20m 30m  200m 30m)
Bsig  sig  0  V = v(amp)*sin(2*pi*100*time)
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
save v(outp) v(outn) v(xdut.ictl) i(viref)
tran 50u 200m 0 50u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
let vctl = v(xdut.ictl)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout vctl
.endc
.end
