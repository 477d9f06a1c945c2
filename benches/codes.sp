* codes: maximum gain at each GAIN code, 4:1 and fixed gain, and fixed-gain THD
.include benches/channel.sp

* ------------------------------------------------------------------------------
* Supplies, settings and stimulus
* ------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vmid   vmid  0  {vdd/2}
Vpd    pd    0  0

* GAIN 00, 01, 10 and 11 at 4:1, 12 ms each from 12 ms, then MODE 00 (fixed
* gain) at 60 ms with the codes in the reverse order, then THD at 00 with each
* code's stated maximum input from 108 ms
Vmode  mode  0  PWL(0 {vdd}  60m {vdd}  60.01m 0  156m 0)
Vmode0 mode0 0  PWL(0 {vdd}  60m {vdd}  60.01m 0  156m 0)
Vgain1 gain1 0  PWL(0 0  36m 0  36.01m {vdd}  84m {vdd}  84.01m 0  132m 0  132.01m {vdd}  156m {vdd})
Vgain0 gain0 0  PWL(0 0  24m 0  24.01m {vdd}  36m {vdd}  36.01m 0  48m 0  48.01m {vdd}  72m {vdd}  72.01m 0  84m 0  84.01m {vdd}  96m {vdd}  96.01m 0  120m 0  120.01m {vdd}  132m {vdd}  132.01m 0  144m 0  144.01m {vdd}  156m {vdd})

* 0.3 mVpk after a geometric ramp, well below the knee at every code, then 40,
* 40, 35 and 25 mVpk, 1 us edges at zero crossings (agcmeas.schedules)
Vamp   amp   0  PWL(0m 0.1m  1.66667m 0.120094m  3.33333m 0.144225m  5m 0.173205m  6.66667m 0.208008m  8.33333m 0.249805m  10m 0.3m  108m 0.3m  108.001m 40m  132m 40m  132.001m 35m  144m 35m  144.001m 25m  156m 25m)
Bsig   sig   0  V = v(amp)*sin(2*pi*1k*time)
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
tran 10u 156m 0 10u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata out.dat vout
.endc
.end
