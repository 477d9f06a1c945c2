* levels_codes: settled output at 3 and 100 mVpk, 4:1, for the GAIN codes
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

* 3 mVpk after a 10 ms ramp from below, held 25 ms, then 100 mVpk after a
* 20 ms ramp, held 15 ms (agcmeas.schedules). The span of a compressor that
* rises with its input lies between these two levels.
* Each ramp is geometric (equal dB per step), so the level approaches from below
* at a bounded rate in dB, and the detector approaches its final hold from below.
Vamp  amp  0  PWL(0m 0.3m  1.66667m 0.44034m  3.33333m 0.64633m  5m 0.948683m  6.66667m 1.39248m  8.33333m 2.04388m  10m 3m  35m 3m  36.6667m 4.01817m  38.3333m 5.38188m  40m 7.20843m  41.6667m 9.65489m  43.3333m 12.9317m  45m 17.3205m  46.6667m 23.1989m  48.3333m 31.0723m  50m 41.6179m  51.6667m 55.7426m  53.3333m 74.6609m  55m 100m  70m 100m)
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
tran 10u 70m 0 10u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
