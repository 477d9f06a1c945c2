* ratio: compression ratio between 10 and 100 mVpk, both settings
.include benches/fixture.sp
.include circuits/vga_core.sp
.include circuits/vga.sp
.include circuits/envelope_detector.sp
.include circuits/gain_computer.sp
.include circuits/max_gain.sp
.include circuits/bias.sp
.include circuits/agc_channel.sp

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Vmid  vmid 0  {vdd/2}
Vmode mode 0  {vdd}

* 10 then 100 mVpk, each a 10 ms ramp from below (agcmeas.post.SCHEDULES)
Vamp  amp  0  PWL(0 0  10m 10m  35m 10m  45m 100m  70m 100m)
Bsig  sig  0  V = v(amp)*sin(2*pi*1k*time)
Xmic  sig vmid inp inn 0 mic_source
Xref  vdd irefs iref_source
Viref irefs iref DC 0

* ------------------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------------------
Xdut  vdd 0 vmid inp inn outp outn iref mode agc_channel
Clp   outp 0  2p
Cln   outn 0  2p

.control
save v(outp) v(outn) i(viref)
set wr_singlescale
set wr_vecnames

* 4:1
tran 10u 70m 0 10u
let iref_na = 1e9*mean(i(viref))
echo "iref_na = $&iref_na"
let vout = v(outp) - v(outn)
wrdata out_4to1.dat vout

* 2:1
alter vmode dc = 0
tran 10u 70m 0 10u
let vout = v(outp) - v(outn)
wrdata out_2to1.dat vout
.endc
.end
