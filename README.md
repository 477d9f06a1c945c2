# iglagccompressor

iglagccompressor is a microwatt audio automatic gain control (AGC) channel in
SKY130 for the microphone path of a fully implanted cochlear-implant processor.
It compresses a 1 kHz input of 3 to 100 mVpk into at most 10 dB of output at
4:1, with 26 dB of maximum gain, from a 1.62 to 1.98 V supply at 0 to 70 C, in
7.2 uW at typical (schematic, power bench).

The channel is a feedback AGC after the processor of Sarpeshkar et al. ("An
Analog Bionic Ear Processor with Zero-Crossing Detection", ISSCC, Fig. 4.2.1).
A subthreshold transconductor with diode-degenerated lvt inputs drives two
res_high_po loads returned to the bench mid-rail. A class-AB envelope detector
senses the output and delivers iED. A translinear gain computer forms
iGain = iSCALE (iREF/iED)^n, with n = 3 (4:1) or n = 1 (2:1) chosen by the
static MODE pin, and a Wilson-derived minimum passes the smaller of iGain and
iMAX to the VGA tail. A PTAT core on the same poly as the loads biases every
block, so the maximum gain is a ratio in which UT and the sheet resistance
cancel.

```
            +-----------------------------------------------+
 INP, INN --+-> vga (vga_core, mirrors, RL to VMID) --------+--> OUTP, OUTN
            |        ^ ICTL (x20 tail)                       |
            |        |                                       v
            |    max_gain  <-- iGain --  gain_computer  <-- envelope_detector
            |    min(iGain, iMAX)        iSCALE (iREF/iED)^n      (iED)
            |        ^ IMAX                 ^ ISCL, IREF, MODE
            |        +------------ bias ----+ (PTAT core, IBED, IBGC)
            +-----------------------------------------------+
```

## 1. Pins

The channel pins are listed below.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VMID | input | bench mid-rail (VDD/2), return of the loads and DC level of the inputs |
| INP, INN | input | differential audio input from the microphone |
| OUTP, OUTN | output | differential output, 2 pF load each |
| IREF | input | 20 nA reference current, sets the knee |
| MODE | input | static, VDD selects 4:1, VSS selects 2:1 |

## 2. Results

Every figure in the table below comes from one `signoff run signoff/agc.toml`
on 8 cores (its build/signoff/agc/spec/values.csv) and is from the schematic,
that is transistors with junction areas and estimated wire loads, simulated by
ngspice on the benches in benches/. Nothing is extracted yet, so the THD rows,
which the specification judges with the VGA core extracted, are provisional.
Rows with mismatch samples are judged at typical over 8 fixed-seed samples, and
the rows named `_corners` hold the same figures at every corner without
mismatch. The seven rows from vga_tail_headroom to attack_offset_step are the
project's own, from the plan review.

| row | limit | range (where) | run at | result |
|---|---|---|---|---|
| span_4to1 | ≤ 10 dB | 8.202 (tt sample 8) to 8.353 (tt sample 5) | tt, 8 mismatch samples | met |
| cr_2to1 | ≥ 1.6, ≤ 2.4  | 1.949 (tt) | tt | met |
| cr_4to1 | ≥ 3.2, ≤ 4.8  | 3.73 (tt) | tt | met |
| gain_1mv_4to1 | ≥ 24, ≤ 28 dB | 25.18 (tt sample 3) to 26.8 (tt sample 8) | tt, 8 mismatch samples | met |
| gain_1mv_2to1 | ≥ 24, ≤ 28 dB | 25.75 (slow_cold) to 26.15 (fast_hot) | tt, slow_cold, fast_hot | met |
| thd_30mv | ≤ 1 % | 0.511 (tt sample 2) to 0.5611 (tt sample 8) | tt, 8 mismatch samples | met |
| thd_100mv | ≤ 1 % | 3.37 (fast_hot) to 4.981 (slow_cold) | tt, slow_cold, fast_hot | unmet (stretch) |
| noise | ≤ 20 uVrms | 8.619 (tt) to 8.715 (fast_hot) | tt, slow_cold, fast_hot | met |
| noise_stretch | ≤ 12 uVrms | 8.619 (tt) to 8.715 (fast_hot) | tt, slow_cold, fast_hot | met (stretch) |
| attack | ≤ 3 ms | 0.9852 (fast_hot) to 1.486 (tt) | tt, slow_cold, fast_hot | met |
| release_ratio | ≥ 4  | 56.19 (tt) to 67.91 (slow_cold) | tt, slow_cold, fast_hot | met |
| power | ≤ 28 uW | 7.202 (tt) | tt | met |
| bias_startup | ≤ 1000 us | 24.54 (tt) to 32.2 (slow_cold) | tt, slow_cold, fast_hot | met |
| stability | ≥ 45 deg | 63.84 (tt) to 64.95 (fast_hot) | tt, slow_cold, fast_hot | met |
| vga_tail_headroom | ≥ 0.1 V | 0.1826 (slow_cold) to 0.5677 (fast_hot) | tt, slow_cold, fast_hot | met |
| iref_delivered | ≥ 19.5, ≤ 20.5 nA | 20.1 (slow_cold) to 20.15 (fast_hot) | tt, slow_cold, fast_hot | met |
| gc_silence_current | ≤ 1.1 uA | 0.4717 (fast_hot) to 0.5881 (tt) | tt, slow_cold, fast_hot | met |
| mg_minimum_accuracy | ≥ 0.95  | 0.9894 (slow_cold) to 1 (fast_hot) | tt, slow_cold, fast_hot | met |
| ed_offset | ≤ 1 mV | 0.7753 (fast_hot) to 0.9135 (slow_cold) | tt, slow_cold, fast_hot | met |
| hold_leakage | ≤ 0.7 pA | 0.03846 (slow_cold) to 0.1603 (fast_hot) | tt, slow_cold, fast_hot | met |
| attack_offset_step | ≤ 3 ms | 1.455 (tt sample 8) to 2.471 (tt sample 3) | tt, 8 mismatch samples | met |
| span_4to1_corners | ≤ 10 dB | 8.23 (slow_cold) to 8.7 (fast_hot) | tt, slow_cold, fast_hot | met |
| gain_1mv_4to1_corners | ≥ 24, ≤ 28 dB | 25.76 (slow_cold) to 26.15 (fast_hot) | tt, slow_cold, fast_hot | met |
| thd_30mv_corners | ≤ 1 % | 0.4878 (fast_hot) to 0.5811 (slow_cold) | tt, slow_cold, fast_hot | met |
| attack_offset_step_corners | ≤ 3 ms | 1.478 (fast_hot) to 2.987 (slow_cold) | tt, slow_cold, fast_hot | met |
| model_agreement | ≤ 1 dB | not measured | | pending: the model is not built |

Rows not met yet, with their best figures, stand in signoff/pending, which CI
prints before every run.

## 3. Use

Two commands do all the set-up on a fresh machine of this kind and then the
work. The first runs the main job, the channel's level sweep at typical,
printing each input level's settled output. The second passes the tests and the
sign-off, and is what CI runs.

```
python3 -m pip install -r requirements.txt && make sweep
bash .ci/run
```

`make test` runs the measurement tests alone, and `make signoff` the sign-off
alone. `make layout` draws the VGA core into build/gds/vga_core.gds, which both
sign-off configurations read, and `make plot` redraws the picture of it in doc/.

`make attack-seeds` runs the step bench at slow_cold with 30 fixed-seed
mismatch samples from sweeps/attack_seeds.toml, which lies outside signoff/ so
that CI does not run it. It writes its table to doc/attack_seeds.md.

`make crossings` runs the channel at nine crossed corners of supply,
temperature, process and passives (sweeps/crossings.toml, outside CI, about 15
minutes on 3 cores, `CROSSINGS_JOBS=N` to change) and writes doc/crossings.md,
even when a crossing fails. A crossing that once failed and was repaired keeps
its row in signoff/crossings.toml, which CI runs.

## 4. Required tools

- ngspice 45 and the SKY130 PDK (sky130A under `$PDK_ROOT`).
- Python 3 with numpy and scipy (requirements.txt), and pytest for the tests.
- Magic 8.3 with the PDK's sky130A tech files, for the drawn core, and the
  klayout Python module (`$PYTHON_EXE`) for its picture.
- `signoff`, the project's sign-off command. `signoff run signoff/agc.toml`
  runs every bench at the typical, slow_cold and fast_hot corners with the
  mismatch samples that the limits ask for, and holds each figure to the
  specification's limits in signoff/agc.limits.toml. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  failing item stands in signoff/pending.

The channel has no logic. The check's items for logic (a self-checking bench, a
reset test and a routed flow with timing) do not apply.

## 5. Contents

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, agc_channel.sp at the top |
| layout/ | Magic script that draws vga_core from the PDK's device generators |
| benches/ | ngspice decks, one per bench of signoff/agc.toml |
| agcmeas/ | measurement code (THD, settled level, attack and release, noise) |
| tests/ | tests of the measurement code, test inputs in tests/cases/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | long sweeps outside CI and the scripts that tabulate them |
| doc/ | plan review record, design notes, crossed-corner and seed tables |
