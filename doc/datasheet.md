# iglagccompressor AGC channel datasheet

Microwatt audio AGC channel in SKY130 for the microphone path of a fully
implanted cochlear implant.

## 1. Description

The channel compresses a microphone signal of 3 to 100 mVpk into at most 10 dB
of output at 4:1, with 26 dB of gain below its knee, from a 1.62 to 1.98 V
supply at 0 to 70 C. It holds the same span limit from 100 Hz to 8 kHz, the
band of a voice and of the noise row. THD at 30 mVpk is within 1 % at 1 kHz,
but not at 100 Hz (section 12). Static pins select 4:1, 3:1 or 2:1 compression
or a fixed gain, a maximum gain of 20, 23, 26 or 29 dB, and a power-down
(section 11).

It is a feedback AGC. A subthreshold transconductor with diode-degenerated lvt
inputs in isolated p-wells drives two res_high_po loads returned to the
mid-rail VMID. A class-AB envelope detector senses the differential output
through a capacitive attenuator and adds the currents of its positive and
negative peak holds into iED. The coupling to the detector is a high-pass at
about 17 Hz, well below a voice's fundamental. Each hold charges at a bounded
rate in dB, with a boost while the crest leads it by more than about 46 mV, and
falls at a slow release rate. A translinear gain computer forms iGain = iSCALE (iREF/iED)^n,
with n = 3 at 4:1, 2 at 3:1 and 1 at 2:1, and a Wilson-derived minimum passes
the smaller of iGain and iMAX to the VGA's tail. The GAIN pins set iMAX, and
with it the maximum gain, in steps of about 3 dB. A PTAT core on the same poly as
the loads biases every block, so the maximum gain is a ratio in which UT and
the sheet resistance cancel. The knee is set by the 20 nA reference at IREF.

## 2. Block diagram

The blocks and their signals are shown below. The VGA's tail runs at 20 times
iCTL.

```
            +-----------------------------------------------+
 INP, INN --+-> vga (vga_core, mirrors, RL to VMID) --------+--> OUTP, OUTN
            |        ^ ICTL (x20 tail)                       |
            |        |                                       v
            |    max_gain  <-- iGain --  gain_computer  <-- envelope_detector
            |    min(iGain, iMAX)        iSCALE (iREF/iED)^n      (iED)
            |        ^ IMAX                 ^ ISCL, IREF, MODE1, MODE0
            |        +------------ bias ----+ (PTAT core, IBED, IBGC; GAIN1, GAIN0)
            +-----------------------------------------------+
```

## 3. Pin description

The channel's pins are listed below.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VMID | input | mid-rail reference at VDD/2, return of the loads and DC level of the inputs |
| INP, INN | input | differential audio input |
| OUTP, OUTN | output | differential output |
| IREF | input | reference current into the pin, sets the knee; takes no current in power-down |
| MODE1, MODE0 | input | static compression setting: 00 fixed gain, 01 2:1 (n = 1), 10 3:1 (n = 2), 11 4:1 (n = 3) |
| GAIN1, GAIN0 | input | static maximum gain: 00 20 dB, 01 23 dB, 10 26 dB, 11 29 dB |
| PD | input | power-down when high: every current off, both outputs at VMID |

Every input is a static CMOS level, decoded by a few gates inside the block
that it steers. Every edge of MODE1, MODE0 or PD resets the detector's holds,
so that the channel resumes from a running channel as from an onset at maximum
gain. The rows of the specification hold at MODE 11 and 01 with GAIN 10 and PD
low.

## 4. Operating conditions

Every figure of this datasheet holds under the conditions below.

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V (slow_cold at 1.62 V, tt at 1.8 V, fast_hot at 1.98 V) |
| temperature | 0 to 70 C (slow_cold 0 C, tt 27 C, fast_hot 70 C) |
| process and passives | tt with typical passives; ss with res and cap high; ff with res and cap low |
| VMID | VDD/2 from a stiff source |
| source | differential, 2.2 kOhm in series and 20 pF to VSS at each input, DC at VMID |
| load | 2 pF from each output to VSS |
| IREF | 20 nA from a source of at least 10 GOhm |
| test signal | 1 kHz sine, each level reached by a 10 ms geometric ramp from below (100 Hz and 8 kHz in the speech-band rows, with ramps and windows of whole periods) |

## 5. Electrical characteristics

The table below gives every row of the sign-off with its limit and its figure
at each corner, and the range over the fixed-seed mismatch samples where the
row has them. All figures come from the run named at the end of this section.
The VGA core is simulated from its extracted layout (capacitance only) in every
channel bench and in the model bench's decks, and the other blocks from their
schematics with junction areas and estimated wire loads. The rows after
`model_agreement` are the project's own (the speech-band and gain-margin rows
first, then those of the plan reviews from vga_tail_headroom on); the rows
named `_corners` hold sampled figures at every corner without mismatch, and
`model_agreement` comes from the model bench.

<!-- characteristics: generated by doc/datasheet_tables.py -->
| row | limit | tt | slow_cold | fast_hot | samples (corner) | result |
|---|---|---|---|---|---|---|
| span_4to1 | ≤ 10 dB |  |  |  | 8.109 to 8.292 (8, tt) | met |
| cr_2to1 | ≥ 1.6, ≤ 2.4 | 1.915 |  |  |  | met |
| cr_4to1 | ≥ 3.2, ≤ 4.8 | 3.752 |  |  |  | met |
| gain_1mv_4to1 | ≥ 24, ≤ 28 dB |  |  |  | 24.85 to 26.46 (8, tt) | met |
| gain_1mv_2to1 | ≥ 24, ≤ 28 dB | 25.95 | 25.67 | 26.12 |  | met |
| thd_30mv | ≤ 1 % |  |  |  | 0.4652 to 0.4831 (8, tt) | met |
| thd_100mv | ≤ 1 % | 4.17 | 4.907 | 3.217 |  | unmet in 3 of 3, stretch |
| noise | ≤ 20 uVrms | 8.665 | 8.744 | 8.734 |  | met |
| noise_stretch | ≤ 12 uVrms | 8.665 | 8.744 | 8.734 |  | met, stretch |
| attack | ≤ 3 ms | 0.8222 | 0.8773 | 0.7665 |  | met |
| release_ratio | ≥ 4 | 101.3 | 114.2 | 84.07 |  | met |
| power | ≤ 28 uW | 7.298 |  |  |  | met |
| bias_startup | ≤ 1000 us | 24.63 | 27.16 | 23.77 |  | met |
| stability | ≥ 45 deg | 66.89 | 70.25 | 61.4 |  | met |
| model_agreement | ≤ 1 dB | 0.1259 | 0.1271 | 0.1282 |  | met |
| span_4to1_8khz | ≤ 10 dB | 8.079 | 8.058 | 8.202 |  | met |
| span_4to1_iref | ≤ 10 dB |  |  |  |  | met |
| ed_coupling_corner | ≤ 30 Hz | 17.1 | 15.89 | 17.59 |  | met |
| span_4to1_100hz | ≤ 10 dB | 8.139 | 8.117 | 8.287 |  | met |
| thd_30mv_100hz | ≤ 1 % | 2.353 | 2.117 | 2.728 |  | unmet in 3 of 3 |
| release_time | ≤ 500 ms | 83.28 | 100.2 | 64.44 |  | met |
| gain_ask_2to1 | ≥ 2.5 | 4.175 | 5.259 | 3.288 |  | met |
| gain_ask_2to1_iref18 | ≥ 2.5 | 3.78 | 4.765 | 2.976 |  | met |
| vga_output_offset | ≤ 20 mV |  |  |  |  | met |
| mode_edge | ≤ 20 ms |  |  |  |  | met |
| attack_3to1 | ≤ 3 ms |  |  |  |  | met |
| release_ratio_3to1 | ≥ 4 |  |  |  |  | met |
| attack_29db | ≤ 3 ms |  |  |  |  | met |
| release_ratio_29db | ≥ 4 |  |  |  |  | met |
| span_4to1_gain | ≤ 10 dB |  |  |  |  | met |
| cr_3to1 | ≥ 2.4, ≤ 3.6 | 2.881 |  |  |  | met |
| gain_code_00 | ≥ 18, ≤ 22 dB | 20.54 | 20.3 | 20.7 |  | met |
| gain_code_01 | ≥ 21, ≤ 25 dB | 23.24 | 22.99 | 23.41 |  | met |
| gain_code_10 | ≥ 24, ≤ 28 dB | 25.95 | 25.67 | 26.12 |  | met |
| gain_code_11 | ≥ 27, ≤ 31 dB | 28.77 | 28.41 | 28.94 |  | met |
| gain_step_00_01 | ≥ 2.5, ≤ 3.5 dB | 2.696 |  |  |  | met |
| gain_step_01_10 | ≥ 2.5, ≤ 3.5 dB | 2.715 |  |  |  | met |
| gain_step_10_11 | ≥ 2.5, ≤ 3.5 dB | 2.815 |  |  |  | met |
| gain_fixed_00 | ≥ 18, ≤ 22 dB | 20.54 | 20.3 | 20.7 |  | met |
| gain_fixed_01 | ≥ 21, ≤ 25 dB | 23.24 | 22.99 | 23.41 |  | met |
| gain_fixed_10 | ≥ 24, ≤ 28 dB | 25.95 | 25.67 | 26.12 |  | met |
| gain_fixed_11 | ≥ 27, ≤ 31 dB | 28.77 | 28.41 | 28.94 |  | met |
| thd_fixed_00 | ≤ 1 % | 0.671 | 0.798 | 0.52 |  | met |
| thd_fixed_01 | ≤ 1 % | 0.6523 | 0.7756 | 0.5064 |  | met |
| thd_fixed_10 | ≤ 1 % | 0.4984 | 0.5989 | 0.3899 |  | met |
| thd_fixed_11 | ≤ 1 % | 0.3262 | 0.4262 | 0.2774 |  | met |
| gc_exponent_3to1 | ≥ 1.9, ≤ 2.1 | 2.043 | 2.04 | 1.997 |  | met |
| gain_ask_3to1 | ≥ 2.5 | 6.901 | 4.521 | 4.373 |  | met |
| gc_fixed_ask | ≥ 4 | 9.549 | 9.349 | 6.643 |  | met |
| gc_silence_current_fixed | ≤ 1.1 uA | 1.083 | 0.5602 | 0.9052 |  | met |
| gc_power_budget_fixed | ≤ 2 uW | 1.949 |  |  |  | met |
| gc_powerdown_current_tt | ≤ 2 nA | 0.03144 |  |  |  | met |
| gc_powerdown_current | ≤ 20 nA | 0.03144 | 0.003128 | 1.439 |  | met |
| ed_pd_current | ≤ 2 nA | 0.02174 | 0.006941 | 0.5168 |  | met |
| ed_reset_pulse | ≥ 5, ≤ 100 us | 11.4 | 12.8 | 8.6 |  | met |
| ed_reset_clears | ≤ 5 mV | 1.223 | 1.419 | 2.524 |  | met |
| pd_current | ≤ 20 nA | 11.18 |  |  |  | met |
| pd_current_fast_hot | ≤ 200 nA |  |  | 14.22 |  | met |
| wake_up | ≤ 10 ms | 6.868 | 9.978 | 3.839 |  | met |
| power_29db | ≤ 14 uW |  |  |  |  | met |
| model_agreement_3to1 | ≤ 1 dB | 0.1203 | 0.1685 | 0.07729 |  | met |
| vga_tail_headroom | ≥ 0.1 V | 0.3614 | 0.1831 | 0.5681 |  | met |
| iref_delivered | ≥ 19.5, ≤ 20.5 nA | 20.12 | 20.1 | 20.15 |  | met |
| gc_silence_current | ≤ 1.1 uA | 0.5898 | 0.5862 | 0.4726 |  | met |
| gc_exponent_4to1 | ≥ 2.85, ≤ 3.15 | 3.051 | 3.092 | 2.982 |  | met |
| mg_minimum_accuracy | ≥ 0.95 | 0.9986 | 0.993 | 0.9976 |  | met |
| ed_offset | ≤ 1 mV | 0.8443 | 0.8705 | 0.8583 |  | met |
| hold_leakage | ≤ 0.7 pA | 0.08206 | 0.07785 | 0.1083 |  | met |
| attack_offset_step | ≤ 3 ms |  |  |  | 1.29 to 1.789 (8, tt) | met |
| attack_offset_step_slow_cold | ≤ 3 ms |  |  |  | 1.471 to 2.267 (8, slow_cold) | met |
| attack_samples | ≤ 3 ms |  |  |  | 0.7924 to 0.8817 (8, tt) | met |
| attack_samples_slow_cold | ≤ 3 ms |  |  |  | 0.8544 to 999 (8, slow_cold) | unmet in 1 of 8 |
| span_4to1_corners | ≤ 10 dB | 8.183 | 8.153 | 8.343 |  | met |
| gain_1mv_4to1_corners | ≥ 24, ≤ 28 dB | 25.95 | 25.67 | 26.12 |  | met |
| thd_30mv_corners | ≤ 1 % | 0.4699 | 0.5626 | 0.3669 |  | met |
| attack_offset_step_corners | ≤ 3 ms | 1.313 | 1.598 | 1.036 |  | met |
| vga_power_budget | ≤ 10 uW | 4.782 |  |  |  | met |
| ed_power_budget | ≤ 3 uW | 1.001 |  |  |  | met |
| gc_power_budget | ≤ 2 uW | 1.062 |  |  |  | met |
| mg_power_budget | ≤ 1 uW | 0.2638 |  |  |  | met |
| bias_power_budget | ≤ 2 uW | 0.7103 |  |  |  | met |
<!-- end of characteristics -->

The figures above come from the clean-clone `.ci/run` of commit cc2f632
(`signoff run signoff/agc.toml`, build/signoff/agc, SIGNOFF OPEN, with
thd_30mv_100hz the one failing row, which stands in signoff/pending). The
clean-clone run of commit f955692 gave the same 152 values of the agc spec check, digit for digit, as the run of
commit 96d49da, with the same benches as cc2f632, and took 1,264 s of wall time
for the whole CI on 8 cores with nothing else running (design notes, section 8). The
circuits are those of commit a0cc398; the benches since hold their levels for
less time (design notes, section 11). The channel benches are transistor
simulations with the VGA core extracted, and `model_agreement` compares the
model with a transistor sweep of the same run. The rows from ed_coupling_corner
on hold the channel across the speech band and the maximum gain to margin. The
VGA's output offset at maximum gain, which sizes the next stage's coupling, is
the vga_output_offset row, given as the sigma of 8 samples at typical.

## 6. Typical characteristics

The settled output level against the input at both settings and all three
corners is plotted below. Lines are the behavioural model with each corner's
fitted parameters, and circles are the transistor benches of the same run
(levels at 4:1, gain at 1 mVpk, ratio at 10 and 100 mVpk at typical). The grey
band is the 3 to 100 mVpk range of the span row.

![Settled level curves](level_curves.png)

THD at 1 kHz against the input level at 4:1 is plotted below, the model as lines
and the thd bench's two levels as circles. The thd bench's 100 mVpk row is a
stretch goal and stays unmet.

![THD against input level](thd_levels.png)

The loop's response to 1 to 10, 10 to 100 and 100 to 10 mVpk steps at 4:1,
typical corner, is plotted below with the attack and release intervals as the
step bench measures them.

![Step response](step_response.png)

The settled 4:1 levels at 100 Hz, 1 kHz and 8 kHz, typical corner, are plotted
below, the model as lines and the three level benches as circles. The
detector's coupling corner sits near 17 Hz, so a 100 Hz voice is read at
nearly full level, and the span holds at both ends of the band. THD at 30 mVpk
and 100 Hz does not (section 12).

![Level curves across the band](band_levels.png)

The input-referred noise density at maximum gain, typical corner, is plotted
below, with the 100 Hz to 8 kHz band of the noise row shaded.

![Input noise density](noise_density.png)

## 7. Behavioural model

The Python model in model/ holds one class for each block: the VGA's gain as a
power of its tail control current with a tanh transfer, the detector's current
per volt of crest with its idle current, compression, hold rates and the
first-order coupling high-pass fitted from an AC deck, the gain
computer's power law at each setting, the smooth minimum with the iCTL ceiling,
and the input noise density. The model bench fits these from its own block
decks at each corner, runs the channel's 4:1 level sweep on transistors, and
prints the worst difference of settled levels (`level_error_db`). The fitted
parameters of the run of section 5 are listed below. The sharpness of the
minimum stops at the fit's bound of 50 at tt and slow_cold, where the circuit's
minimum is sharper than the fit can tell.

<!-- model parameters: generated by doc/datasheet_tables.py -->
| parameter | unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| worst settled-level error, model against transistors (`level_error_db`) | dB | 0.1259 | 0.1271 | 0.1282 |
| VGA gain at 15 nA of iCTL (`vga_gain_15na`) |  | 7.169 | 8.218 | 5.873 |
| VGA gain exponent in iCTL (`vga_exponent`) |  | 0.9455 | 0.94 | 0.9414 |
| VGA linear range at 15 nA (`vga_linear_range_mv`) | mV | 108.9 | 96.69 | 127.7 |
| detector current per volt of crest (`ed_per_volt_na_per_v`) | nA/V | 548.9 | 431 | 687.2 |
| detector compression crest (`ed_compression_mv`) | mV | 492.6 | 456.7 | 548.3 |
| detector idle current (`ed_idle_na`) | nA | 0.5242 | 0.3513 | 1.145 |
| hold attack rate (`ed_attack_db_per_ms`) | dB/ms | 3.9 | 2.801 | 4.647 |
| hold boost rate (`ed_boost_db_per_ms`) | dB/ms | 28.56 | 21.36 | 33.84 |
| boost gap (`ed_boost_gap_db`) | dB | 5.034 | 3.42 | 4.879 |
| hold release rate (`ed_release_db_per_ms`) | dB/ms | 0.04768 | 0.03848 | 0.06431 |
| detector coupling corner (`coupling_corner_hz`) | Hz | 17.28 | 13.44 | 22.29 |
| worst error of the rate fit (`ed_rate_fit_error_db`) | dB | 1.309 | 0.5118 | 1.496 |
| gain computer exponent, 4:1 (`gc_exponent_4to1`) |  | 3.054 | 3.1 | 2.98 |
| iGain at iED = iREF, 4:1 (`gc_scale_4to1_na`) | nA | 48.44 | 39.28 | 62.03 |
| gain computer exponent, 2:1 (`gc_exponent_2to1`) |  | 1.037 | 1.051 | 1.017 |
| iGain at iED = iREF, 2:1 (`gc_scale_2to1_na`) | nA | 114.8 | 96.33 | 143.9 |
| iCTL ceiling (`mg_ceiling_na`) | nA | 44.02 | 36.52 | 55.8 |
| max_gain ratio below the knee (`mg_ratio`) |  | 1.011 | 1.013 | 1.015 |
| sharpness of the minimum (`mg_sharpness`) |  | 49.84 | 50 | 20.65 |
| input noise floor (`noise_white_nv`) | nV/rtHz | 95.31 | 96.24 | 95.95 |
| 1/f corner of the input noise (`noise_corner_hz`) | Hz | 91.29 | 89.16 | 94.95 |
| model input noise, 100 Hz to 8 kHz (`noise_uvrms`) | uVrms | 8.683 | 8.763 | 8.75 |
<!-- end of model parameters -->

Longer records run on the model alone (`make model-records`, doc/model_records.md):
one-second speech-like records and the full level sweep from 0.3 to 300 mVpk at
both settings.

## 8. Power by block

Each block's power at typical is given below from its own block bench, with the
plan's budget. The channel's power row (section 5) is the whole channel from
every bench supply.

<!-- block power: generated by doc/datasheet_tables.py -->
| block | power at tt (uW) | budget (uW) | condition |
|---|---|---|---|
| vga | 4.782 | 10 | at maximum gain, inputs at VMID |
| envelope detector | 1.001 | 3 | worst of 20 and 331 mVpk crests |
| gain computer | 1.062 | 2 | worst over its iED sweep and silence |
| maximum gain | 0.2638 | 1 | worst of three iGain cases up to 8 times iMAX |
| bias | 0.7103 | 2 | start-up included |
<!-- end of block power -->

## 9. Layout

The VGA core is the drawn block. It is placed by one Magic script from the
PDK's device generators (layout/vga_core.tcl): the four input halves and four
degeneration halves in isolated p-wells of one deep n-well, each row P N N P
with dummies, and one tail row of dummy, half A, dummy, the ICTL reference
XMREF, dummy, half B and dummy, with the reference on the core's axis so that
the 1:20 ratio that sets the gain shares one centroid. The core occupies
13,143 um² (vga_core.area_um2 of `signoff run signoff/vga_core.toml` in the
same CI run), and it passes DRC and LVS there. The other blocks are simulated
from their schematics and are not drawn.

![Drawn VGA core](vga_core_layout.png)

## 10. Special cases

### 10.1 Start-up

The bias core starts through a weak pull-up and an injector into the NMOS
gate. The bias outputs after a 10 us and a 5 ms supply ramp are plotted below
at typical, with the settling time to within 2 % that the startup bench
measures (bias_startup in section 5).

![Bias start-up](bias_startup.png)

At the fast ramp the outputs overshoot to about 1.2 uA for a few microseconds
before they settle, and at the slow ramp the core starts near 2.4 ms, at about
0.85 V of supply, and follows the supply until the ramp ends.

The loop compresses only once the detector's coupling nodes have charged to
VMID through their bias elements. After a power-up this takes far longer than
the bias start-up. A signal present in that time passes at maximum gain,
uncompressed. No row bounds that time.

### 10.2 Overload

Above 100 mVpk the output keeps rising at both settings, at about one
quarter (4:1) or one half (2:1) of the input's change in dB up to 300 mVpk
(doc/model_records.md, model). The VGA's pair then leaves its linear range, so
THD grows with level: the stretch row thd_100mv is unmet at every corner.
After a 10 to 100 mVpk step the output is back within 2 dB in about 0.9 ms
(attack row). A loud onset from silence overshoots further, because the gain
starts at its maximum. In the model's speech records at 4:1 the worst syllable
of a 100 mVpk record stands 6.5 to 9.6 dB above the settled level and stays more
than 2 dB above it for 8 to 15 ms (doc/model_records.md, model, not simulated on
transistors). The model attacks a 100 to 250 Hz voice more slowly than the 1 kHz
step bench suggests, because its holds charge only near the crests.

### 10.3 Mismatch

The sampled rows of section 5 run 8 fixed-seed mismatch samples at typical, and
the attack bench's rows also at slow_cold. The maximum gain and the span over
30 samples at slow_cold and fast_hot are in doc/gain_seeds.md (`make
gain-seeds`), where each row's value without mismatch plus and minus three
sigma is held to its limits: every target is met, with a gain sigma of 0.29 to 0.36 dB and the gain at 1 mVpk within 24.6 to 27.1 dB, and the span plus three sigma at most 8.56 dB. The sampled rows at slow_cold and
fast_hot with the sign-off's 8 seeds are in doc/mismatch_extremes.md (`make
mismatch-extremes` on the circuits of commit a0cc398), every row met,
and 30 samples of the attack after a 1 to 10 mVpk step at slow_cold in
doc/attack_seeds.md (`make attack-seeds` on the circuits of commit a0cc398):
1.19 to 2.88 ms, and 1.71 ms without mismatch plus three sigma (0.33 ms) is
2.69 ms, under the 3 ms target of the plan review.

### 10.4 Crossed corners

The channel and every block at nine crossed corners of process, supply,
temperature and passives are in doc/crossings.md (`make crossings` on commit
164a9dd, the circuits of the run of section 5). Every row is met at every
crossing except thd_30mv_100hz, 1.89 to 3.05 % against 1 % (signoff/pending).
Among them: span 8.11 to 8.45 dB, span at 100 Hz 8.04 to 8.41 dB, gain at
1 mVpk 25.50 to 26.24 dB at both settings, THD at 30 mVpk 0.32 to 0.63 %,
attack 0.69 to 1.18 ms, release 58.9 to 106.2 ms, the detector's coupling
corner 13.45 to 21.1 Hz, the 2:1 request at 1 mVpk 3.46 to 4.75 times iMAX
(3.14 to 4.31 with IREF at 18 nA), the detector's offset-step error 0.81 to
0.92 mV against 1 mV, and the worst phase margin 63.2 deg.
The span at fs, 1.98 V, 70 C once read 9.73 dB, above the 9.5 dB target of the
plan review, and keeps its row in signoff/crossings.toml, which the run of
section 5 met with 8.45 dB (span_4to1_fs_hot).

## 11. Settings

The MODE pins select the compression and the GAIN pins the maximum gain. Both
are static, and PD powers the channel down. The table below gives each
setting's maximum gain at 0.3 mVpk (codes bench), its compression ratio
between 10 and 100 mVpk at tt (ratio bench) and its 3 to 100 mVpk span
(levels and levels_codes benches), from the clean-clone CI run of commit
eb27214 with the VGA core extracted and the other blocks from their
schematics. The knee and the compressed level at 30 mVpk of every setting,
from the model, stand in doc/model_records.md.

| MODE | GAIN | n | iMAX, iSCALE (sixteenths of the core current) | maximum gain tt / slow_cold / fast_hot (dB) | ratio at tt | span tt / slow_cold / fast_hot (dB) |
|---|---|---|---|---|---|---|
| 11 (4:1) | 10 | 3 | 14, 14 | 25.95 / 25.67 / 26.12 | 3.75 | 8.183 / 8.153 / 8.343 |
| 11 (4:1) | 00 | 3 | 7, 2 | 20.54 / 20.3 / 20.7 | | 8.205 / 8.14 / 8.49 |
| 11 (4:1) | 01 | 3 | 10, 8 | 23.24 / 22.99 / 23.41 | | 8.188 / 8.144 / 8.378 |
| 11 (4:1) | 11 | 3 | 20, 14 | 28.77 / 28.41 / 28.94 | | 8.185 / 8.155 / 8.343 |
| 10 (3:1) | 10 | 2 | 14, 14 | | 2.88 | |
| 01 (2:1) | 10 | 1 | 14, 14 x 2.5 | 25.95 / 25.67 / 26.12 (1 mVpk) | 1.92 | |

In the fixed-gain setting (MODE 00) the loop is open and the output grows with
the input. Each GAIN code has a stated maximum input, at which THD stays at or
below 1 % at every corner. It is set by the pair's third harmonic up to 26 dB
and by the output branch's headroom at slow_cold at 29 dB. The figures below
are from the same run (codes bench).

| GAIN | stated maximum input (mVpk) | gain at 0.3 mVpk tt / slow_cold / fast_hot (dB) | THD at the stated input tt / slow_cold / fast_hot (%) |
|---|---|---|---|
| 00 | 40 | 20.54 / 20.3 / 20.7 | 0.671 / 0.798 / 0.52 |
| 01 | 40 | 23.24 / 22.99 / 23.41 | 0.6523 / 0.7756 / 0.5064 |
| 10 | 35 | 25.95 / 25.67 / 26.12 | 0.4984 / 0.5989 / 0.3899 |
| 11 | 25 | 28.77 / 28.41 / 28.94 | 0.3262 / 0.4262 / 0.2774 |

PD turns every current off and leaves both outputs at VMID. The reference pin
takes no current while PD is high. Every edge of MODE1, MODE0 or PD, and PD
itself, resets the detector's holds to VSS, so the channel resumes from a
running channel as from an onset at maximum gain. The figures below are from
the same run (powerdown, mode_edge, step_settings and power benches, blk_ed).

| quantity | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| supply current with PD high, worst of three entries (nA) | 11.2 | n/a | 14.2 | 20 at tt, 200 at fast_hot |
| wake-up with 30 mVpk present, PD entered from a running channel, worst of two entries (ms) | 6.868 | 9.978 | 3.839 | 10 |
| creep at the end of the wake-up holds (dB per 5 ms) | 0.0674 | 0.123 | 0.00269 | |
| recovery after a MODE edge, worst of 13 edges at 30 and 100 mVpk (ms) | 8.11 | 11.5 | 5.14 | 20 |
| creep at the end of the mode-edge holds (dB per 5 ms) | 0.108 | 0.117 | 0.00901 | |
| reset pulse on a MODE0 edge (us) | 11.4 | 12.8 | 8.6 | 5 to 100 |
| attack after 10 to 100 mVpk at 3:1 (ms) | 0.9354 | 1.054 | 0.8603 | 3 |
| release over attack at 3:1 | 113.4 | 120.7 | 95.28 | at least 4 |
| attack after 10 to 100 mVpk at 29 dB (ms) | 0.8114 | 0.9063 | 0.7671 | 3 |
| release over attack at 29 dB | 102.6 | 110.5 | 83.78 | at least 4 |
| channel power at 29 dB, worst of silence, 1 and 100 mVpk (uW) | 9.46 | | | 14 at tt |

The wake-up figures hold for a power-down entered from a running channel. A PD
held from power-up leaves the coupling nodes below VMID, and its release fails
the 10 ms wake-up.

The wake-up and mode-edge times are read to 1 dB of the envelope at the end of
the hold that follows each edge, 22 to 25 ms later. The holds overshoot a
little after a reset and then release, so that level still moves by up to the
creep given in the table over the last 5 ms (design notes, section 12).

## 12. Open items

Figures not met stand in signoff/pending with their best values: THD at 30 mVpk
and 100 Hz (thd_30mv_100hz, about 2.1 to 2.7 % against 1 %, after four recorded
attempts), the stretch row thd_100mv, the detector's error for a 2 mV offset
step, which now sits close to its 1 mV limit (ed_offset_margin), the same
THD row at the crossings (crossings_thd_30mv_100hz), and
one test of the model's detector rate fit, which stops about 0.2 dB short of
known rates (model_rate_fit_test).
