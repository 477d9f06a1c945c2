* levels_100hz: settled output at 3, 10, 30 and 100 mVpk at 100 Hz, 4:1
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

* 3, 10, 30 and 100 mVpk, each after a 20 ms ramp from below and held 80 ms, so
* that two windows of five periods 10 ms apart fit into each hold
* (agcmeas.schedules)
* Each ramp is geometric (equal dB per step), so the level approaches from below
* at a bounded rate in dB, and the detector approaches its final hold from below.
Vamp  amp  0  PWL(0m 0.3m  3.33333m 0.44034m  6.66667m 0.64633m  10m 0.948683m  13.3333m 1.39248m  16.6667m 2.04388m  20m 3m  100m 3m  103.333m 3.66664m  106.667m 4.4814m  110m 5.47723m  113.333m 6.69433m  116.667m 8.18189m  120m 10m  200m 10m  203.333m 12.0094m  206.667m 14.4225m  210m 17.3205m  213.333m 20.8008m  216.667m 24.9805m  220m 30m  300m 30m  303.333m 36.6664m  306.667m 44.814m  310m 54.7723m  313.333m 66.9433m  316.667m 81.8189m  320m 100m  400m 100m)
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
save v(outp) v(outn) i(viref)
tran 50u 400m 0 50u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
