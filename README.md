# iglagccompressor

iglagccompressor is a microwatt audio automatic gain control (AGC) channel in
SKY130 for the microphone path of a fully implanted cochlear-implant processor.
It compresses a 1 kHz input of 3 to 100 mVpk into at most 10 dB of output at
4:1, with 26 dB of maximum gain, from a 1.62 to 1.98 V supply at 0 to 70 C, in
about 7.4 uW at typical.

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

The table below holds each figure of the specification with the run that made
it. Every figure is from the schematic (transistor level with estimated wire
loads), simulated with ngspice by `signoff sim` or `signoff run` on the benches
in benches/. Nothing is extracted yet, so the THD rows, which the specification
judges on the extracted VGA core, are provisional.

RESULTS_TABLE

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
alone.

## 4. Required tools

- ngspice 45 and the SKY130 PDK (sky130A under `$PDK_ROOT`).
- Python 3 with numpy and scipy (requirements.txt), and pytest for the tests.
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
| benches/ | ngspice decks, one per bench of signoff/agc.toml |
| agcmeas/ | measurement code (THD, settled level, attack and release, noise) |
| tests/ | tests of the measurement code, test inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | plan review record and design notes |
