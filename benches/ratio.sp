* ratio: compression ratio between 10 and 100 mVpk at 4:1, 2:1 and 3:1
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

* 10 then 100 mVpk, each after a 10 ms ramp from below and held 30 ms
* (agcmeas.schedules)
* Each ramp is geometric (equal dB per step), so the level approaches from below
* at a bounded rate in dB, and the detector approaches its final hold from below.
Vamp  amp  0  PWL(0m 0.3m  1.66667m 0.538188m  3.33333m 0.965489m  5m 1.73205m  6.66667m 3.10723m  8.33333m 5.57426m  10m 10m  40m 10m  41.6667m 14.678m  43.3333m 21.5443m  45m 31.6228m  46.6667m 46.4159m  48.3333m 68.1292m  50m 100m  80m 100m)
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
set wr_singlescale
set wr_vecnames

* 4:1
tran 10u 80m 0 10u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
wrdata out_4to1.dat vout

* 2:1
alter vmode dc = 0
tran 10u 80m 0 10u
let vout = v(outp) - v(outn)
wrdata out_2to1.dat vout

* 3:1
let supply = @vdd[dc]
alter vmode dc = $&supply
alter vmode0 dc = 0
tran 10u 80m 0 10u
let vout = v(outp) - v(outn)
wrdata out_3to1.dat vout
.endc
.end
