* noise: input-referred noise at maximum gain
.include benches/channel.sp

* ------------------------------------------------------------------------------
* Supplies and source
* ------------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Vmid  vmid 0  {vdd/2}
Vmode  mode  0  {vdd*floor(mcode/2)}
Vmode0 mode0 0  {vdd*(mcode - 2*floor(mcode/2))}
Vgain1 gain1 0  {vdd*floor(gcode/2)}
Vgain0 gain0 0  {vdd*(gcode - 2*floor(gcode/2))}
Vpd    pd    0  0

* In silence the gain computer's floor holds iGain at 8 iSCALE, far above
* iMAX, so the minimum pins iControl at iMAX and the loop is open for small
* signals. The deck prints that control voltage and the gain it gives.
Vsig  sig  0  DC 0 AC 1
Xmic  sig vmid inp inn 0 mic_source
Xref  vdd irefs iref_source
Viref irefs iref DC 0

* ------------------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------------------
Xdut  vdd 0 vmid inp inn outp outn iref mode mode0 gain1 gain0 pd   agc_channel
Clp   outp 0  2p
Cln   outn 0  2p

.control
set num_threads=1
op
let vctl = v(xdut.ictl)
echo "noise_vctl_v = $&vctl"
let iref_na = 1e9*i(viref)
echo "iref_na = $&iref_na"

ac lin 1 1k 1k
let noise_gain_db = vdb(outp, outn)
echo "noise_gain_db = $&noise_gain_db"

noise v(outp, outn) vsig dec 40 50 10k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
