* thd: distortion at 30 and 100 mVpk, 4:1, settled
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

* 30 then 100 mVpk, each after a 10 ms ramp from below; 30 mVpk is held 40 ms,
* 100 mVpk 25 ms
* (agcmeas.schedules)
* Each ramp is geometric (equal dB per step), so the level approaches from below
* at a bounded rate in dB, and the detector approaches its final hold from below.
Vamp  amp  0  PWL(0m 0.3m  1.66667m 0.64633m  3.33333m 1.39248m  5m 3m  6.66667m 6.4633m  8.33333m 13.9248m  10m 30m  50m 30m  51.6667m 36.6664m  53.3333m 44.814m  55m 54.7723m  56.6667m 66.9433m  58.3333m 81.8189m  60m 100m  85m 100m)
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
save v(outp) v(outn) v(xdut.ictl) i(viref)
tran 5u 85m 0 5u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
let vctl = v(xdut.ictl)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout vctl
.endc
.end
