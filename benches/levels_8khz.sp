* levels_8khz: settled output at 3, 10, 30 and 100 mVpk at 8 kHz, 4:1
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

* 3, 10, 30 and 100 mVpk, each after a 10 ms ramp from below; 3 mVpk is held
* 20 ms, the others 12 ms
* (agcmeas.schedules)
* Each ramp is geometric (equal dB per step), so the level approaches from below
* at a bounded rate in dB, and the detector approaches its final hold from below.
Vamp  amp  0  PWL(0m 0.3m  1.66667m 0.44034m  3.33333m 0.64633m  5m 0.948683m  6.66667m 1.39248m  8.33333m 2.04388m  10m 3m  30m 3m  31.6667m 3.66664m  33.3333m 4.4814m  35m 5.47723m  36.6667m 6.69433m  38.3333m 8.18189m  40m 10m  52m 10m  53.6667m 12.0094m  55.3333m 14.4225m  57m 17.3205m  58.6667m 20.8008m  60.3333m 24.9805m  62m 30m  74m 30m  75.6667m 36.6664m  77.3333m 44.814m  79m 54.7723m  80.6667m 66.9433m  82.3333m 81.8189m  84m 100m  96m 100m)
Bsig  sig  0  V = v(amp)*sin(2*pi*8k*time)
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

* 2.5 us gives 50 points per period. Resampling them linearly loses 0.01 dB of
* the fundamental, alike at every level, so the span does not move. A run at
* 1.25 us (tt, vga_core extracted) moved the span by 0.002 dB.
.control
set num_threads=1
save v(outp) v(outn) i(viref)
tran 2.5u 96m 0 2.5u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
