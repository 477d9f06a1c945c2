* levels: settled output at 3, 10, 30 and 100 mVpk, 4:1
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
* 25 ms, the others 15 ms, each at least 5 ms past the slowest settling of the
* mismatch samples (design notes, section 11)
* (agcmeas.schedules)
* Each ramp is geometric (equal dB per step), so the level approaches from below
* at a bounded rate in dB, and the detector approaches its final hold from below.
Vamp  amp  0  PWL(0m 0.3m  1.66667m 0.44034m  3.33333m 0.64633m  5m 0.948683m  6.66667m 1.39248m  8.33333m 2.04388m  10m 3m  35m 3m  36.6667m 3.66664m  38.3333m 4.4814m  40m 5.47723m  41.6667m 6.69433m  43.3333m 8.18189m  45m 10m  60m 10m  61.6667m 12.0094m  63.3333m 14.4225m  65m 17.3205m  66.6667m 20.8008m  68.3333m 24.9805m  70m 30m  85m 30m  86.6667m 36.6664m  88.3333m 44.814m  90m 54.7723m  91.6667m 66.9433m  93.3333m 81.8189m  95m 100m  110m 100m)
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
tran 10u 110m 0 10u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
