# AGC channel design notes

Each entry is a design failure met while the channel was built, with its cause
and its fix. Figures are from the schematic, in block benches run with ngspice at
the corner named, unless an entry says that the VGA core was extracted.

## 1. Variable-gain amplifier and bias

| failure | cause | fix |
|---|---|---|
| Bias outputs IBED and IBGC came out 1.74:1 instead of 2:1 | Scaling PMOS widths moved the devices into other width bins of the models | Every output is a whole number of W=2 L=8 unit devices, multiplied with m |
| No headroom for degenerated PMOS mirrors at 1.62 V | pfet_01v8 needs about 1.1 V of VSG at 0.45 uA | pfet_01v8_lvt, each in its own n-well tied to its source |
| VGA input offset sigma 0.77 mV (tt, 20 seeds) | Mismatch of the small lvt PMOS mirrors (W=16 L=8) dominated | Mirrors grown to W=24 L=12, giving 0.54 mV at maximum gain |
| Start-up bench showed 119 us instead of 25 us | Trapezoidal ringing of about 4 % in the sensed branch currents | The start-up deck integrates with Gear |
| THD bench ran at gain 2.77 instead of 2.5 | Gain is not exactly proportional to the tail current | The block bench trims its control current once from an AC run |

## 2. Envelope detector

| failure | cause | fix |
|---|---|---|
| Transconductor tail at 23 mV VDS at slow_cold | Input stack too tall for VMID = 0.81 V | Input pair and degeneration widened to W/L = 10 |
| Rectifier gate at the rail, NMOS side starved at slow_cold | Regular-Vt rectifier devices and PMOS diode | lvt rectifier devices, level shift and diodes |
| About 0.8 nA of systematic current into the rectifier node, worth several mV of offset | Mirror drains of the transconductor at different voltages | Servo reference moved from VMID to the mirror diode voltage |
| iED grows as V^0.94 instead of V | Hold lag and follower offset, both growing with level | Partly fixed; L = 8 comparators made it worse and were reverted. Still open, and the 4:1 ratio stays within its limit |
| Compression of iED at 331 mVpk | A 1/3.5 attenuator leaves the pair at 0.5 to 0.65 of its linear range, where tanh loses 8 to 12 % | Attenuator of about 1/12 with a larger transconductor tail |
| Ripple of iED rose to 1.13 % once the attack filter capacitor was removed | Between crests the comparator output collapsed, and its 0.4 V swing coupled about 1.7 mV onto each hold through gate capacitance | An lvt follower clamps the comparator output to the hold voltage |
| In every mismatch sample (tt, 8 seeds) the channel never settled: in silence one hold sat at 0.74 V and the other at 0.12 V, the knee moved from 1.8 to about 3 mVpk, and the gain stayed near maximum through a 3 to 10 mVpk ramp | Behind a 1/12 attenuator the knee signal at the transconductor was about 3 mVpk, as large as its own input offset. The offset put a DC current into the rectifier, and the average of the two hold voltages (a geometric mean of the peaks) stayed near zero until the signal exceeded the offset | Each hold drives its own copy of the log stage and the two currents add, so an offset c cancels exactly while it is below the signal. Attenuator of about 1/4.6, pair and degeneration grown to 48/4 (offset sigma about 1.2 mV over 8 seeds), tail cut to 80 nA to keep iED per volt |
| Pair at the edge of triode at tt after the attenuator change | A regular-Vt PMOS mirror needs about 1.06 V of source-gate voltage at L = 40 | lvt PMOS mirror, four L = 20 devices in series per side |
| Servo amplifier at the rail at fast_hot with a two-device mirror stack | X sat at 1.55 V | Four-device stack, which puts X at 0.80 to 1.40 V across corners |
| Servo phase margin 41.6 deg at 0.5 nA on the PMOS side (stability bench, tt) | The longer mirror stack added capacitance at X, and its pole moved toward the 100 kHz crossover | Servo compensation raised from 0.2 to 0.5 pF, giving 63.8 deg worst |
| Release time constant 120 ms at tt | Release current 11 pA instead of 6.4 pA | Series stack of the divider lengthened from 5 to 8 units |
| iED collapsed above 100 mVpk at slow_cold | Follower pair, comparator output and rectifier PMOS gate ran out of headroom | lvt follower pair, W/L = 8 log and readout stages, PMOS rectifier bodies tied to source |

## 3. Gain computer and maximum gain

| failure | cause | fix |
|---|---|---|
| Wilson loop of max_gain oscillated at 45 nA | No dominant pole at the high-impedance sense node | 0.51 pF MIM on that node and smaller gate area on the diode node |
| n = 1 exponent 1.08 and iGain at iREF 30 % high | Devices in moderate inversion, and DIBL on unequal drain voltages in each pair | W/L of 20 to 40 (under about 2 nA per square) and cascoded pairs |
| Translinear cells collapsed above about 50 nA of iED | Body effect of the cascodes took the input devices out of saturation | Cascode bodies tied to source, regular-Vt follower for more level shift |
| Floor loop and cell loops oscillated | Several pF of gate capacitance on the iED node and on the cell source nodes | Floor compares at 1/10 current with 0.29 pF, 1.46 pF on each cell loop node |
| iGain clipped at about 57 nA at 2:1, slow_cold | The mode switch lacked drive with 1 V across it | Switches widened to W = 20 um |
| 2.5 nA iGain floor at fast_hot | An lvt output switch held off leaked | Regular-Vt switches |
| 12 uA of supply current | NMOS pass devices with bodies on a switch node forward-biased that junction when max_gain clipped | Those devices were removed |
| max_gain passed 1.057 of iGain at fast_hot | DIBL in the iMAX sink mirror | Cascoded iMAX mirror |
| False ringing in a block bench's current | Trapezoidal integration | The block bench integrates with Gear |
| Cell 3 tail loop at 30.5 to 38.9 deg in silence at 4:1, cell 1 at 37 to 46 deg at 2:1 (stability bench) | Where max_gain clips a cell's output, the output branch acts as a current source, the whole tail change goes to the input device, and the crossover doubles toward the follower and common-source poles | Followers at 20 nA instead of 5 nA, a series resistor of 330 kohm with the cell 1 and cell 3 compensation capacitors, and a 280 kohm tail degeneration in cell 3. Worst gain-computer margin now 64.9 deg |
| Enlarging the cell 3 compensation capacitor instead pushed settling to 57 us | Cell 3's slow low-current states set the settling | Series zero at the original capacitor |

## 4. Closed channel

| failure | cause | fix |
|---|---|---|
| After a 1 to 10 mVpk step the output fell to 4 mVpk against a final 56 mVpk and crept back by release (step bench, tt). THD at 30 mVpk at slow_cold never settled after its ramp | Each peak hold captured the first crest after the step at once, while the gain was still the old one. The cube law turns an iED excess of x dB into an output deficit of 3x dB, and only the release can undo it | The hold charges from a 1.6 nA source, so it rises at about 110 mV/ms and only while a crest is above it. The gain falls as the hold rises, so the crests meet the hold and charging stops there. Attack is now 1.2 ms at every corner with a dip under 0.7 dB |
| A faster attack (2.2 nA per hold) left a 1.3 dB dip | Each crest adds a step of about 36 mV, and only one hold moves at a time while the gain follows their average | 1.6 nA per hold |
| A slower attack (0.8 nA per hold) took 4 ms after 1 to 10 mVpk at slow_cold | The hold must climb through the knee before the gain moves | 1.6 nA per hold |
| THD at 30 mVpk not settled in 4 of 8 mismatch samples, and one level of the sweep not settled | A linear ramp from silence rises by 150 %/ms at its start, so the output overshot to about 207 mVpk and the holds charged past their final values, which only the release brings back | Every channel bench ramps geometrically (equal dB per step) from a level below the knee, so the input rises at a bounded rate in dB. All 8 samples then settle, with THD of 0.51 to 0.55 % and spans of 8.20 to 8.37 dB |
| Attack after a 1 to 10 mVpk step read 6.3 to 13.3 ms in one of 8 mismatch samples (1.7 to 2.3 ms in the others) | A measurement fault. The envelope was the largest magnitude in each half period, so the channel's own output offset (about 8 mV at 55 mVpk in that sample) made alternate half periods read 2.2 dB low against a final level taken from the fundamental | The envelope is half the peak-to-peak value over each one-period window, stamped midway between its extremes. A test tone with a 30 % DC offset now reads its true amplitude. All 8 samples give 1.96 to 2.47 ms at tt |
| A faster attack (four attack stacks, about 2.1 nA per hold) cut the slow_cold attack after 1 to 10 mVpk from 2.99 to 2.47 ms | The dip after 10 to 100 mVpk grew to 1.5 dB at tt and the attack at fast_hot read 3.5 ms | Kept three stacks (1.6 nA). The slow_cold case keeps little margin (2.99 ms nominal, and up to 3.48 ms in mismatch samples at slow_cold, which the sign-off does not run) |
| Attack after a 1 to 10 mVpk step of 2.99 ms at slow_cold and at ss, 1.62 V, 70 C with res and cap high (up to 3.48 ms in mismatch samples at slow_cold), while the attack after 10 to 100 mVpk read 2.51 ms at ss, 1.62 V, 0 C with res and cap low (step bench, schematic) | The attack source is a PTAT current over a poly resistor and charges a MIM hold, so the hold's step per crest goes as 1/(RC) and spans 34 mV (slow_cold) to 54 mV (res and cap low). Small steps need six half periods to climb the 90 mV from below the knee. With large steps the first hold to charge reaches its crest while the other still lags, and both end 5 to 7 mV above their final levels, a dip of 2.19 dB that only the release removes | The attack source is cut to a third (about 0.5 nA) for the final approach. A boost comparator on each hold trips while its crest leads the hold by more than nUT ln 3 (about 40 mV), and both holds then charge from their attack and boost sources together, so they rise as one and stop short of the crest. Step bench at tt, slow_cold and fast_hot: attack 0.98 to 0.99 ms, attack_1to10 0.96 to 1.46 ms, release ratio 66 to 102. At the seven crossed corners (ss, 1.62 V, 70 C, res and cap high; ss, 1.62 V, 0 C, low; ff, 1.62 V, 70 C, low; ff, 1.98 V, 0 C, low; fs, 1.98 V, 70 C; sf, 1.62 V, 0 C; ff, 1.98 V, 70 C, high): attack 0.97 to 1.00 ms, attack_1to10 0.95 to 1.50 ms, with no dip below 1.2 dB. Over 8 mismatch samples at slow_cold: attack_1to10 1.45 to 2.50 ms |
| A boost source on each hold alone (attack source at 2/3, boost of 1.6 nA above about 40 mV) made the 1 to 10 mVpk attack 1.98 ms at slow_cold, but the 10 to 100 mVpk attack read 8.5 ms at ss, 1.62 V, 0 C with res and cap low | The faster first crest took HP 13 mV past its final level while HN still lagged, a dip of 3.28 dB | Both holds charge while either boost comparator trips |
| The same with the attack source at 1/3 and the threshold at nUT ln 4 gave 2.50 ms at slow_cold and 2.98 to 3.00 ms in mismatch samples there. With both sources at 2/3, the dip at res and cap low was 2.16 dB again | The last 20 mV of the approach runs on the attack source alone, which still scales as 1/(RC) | Both holds charge together in the boost |
| With both holds charged while either boost comparator tripped, six of eight mismatch samples at slow_cold never settled after the 1 to 10 mVpk step (step bench, level still moving 0.3 dB per 5 ms at the end of each hold), although ten corners without mismatch gave 0.95 to 2.0 ms | With the VGA's output offset at maximum gain, HP sat 210 mV above HN at 1 mVpk. After the step the lower hold's boost pushed the higher hold past its own crest | Two order comparators let a boost comparator force only the hold that is lower than its own |
| On the extracted core, mismatch sample 6 at tt read 5.82 ms after the 1 to 10 mVpk step and 5.72 ms after 10 to 100 mVpk, with a dip of 2.66 dB (full sign-off run); slow_cold sample 3 gave a span of 9.69 dB against 8.06 to 8.17 dB in the others | In one crest the boost raised HN by 22 mV while its crest led it by 56 mV. The gain follows the hold with some lag and the crest falls three times as fast as the hold rises, so the next crest landed below HN, which sat about 20 mV above its final level until the release removed it | The boost comparators trip at nUT ln 5 (about 58 mV, 1:5 pair) instead of nUT ln 3. Sample 6 at tt then reads 1.19 and 0.90 ms with a dip of 0.73 dB (its own deck rerun). Cutting the boost to two units instead gave 0.89 and 0.88 ms with a dip of 0.84 dB; the threshold was kept because it leaves more margin against the overshoot at the same speed at slow_cold (1.92 against 1.89 ms without mismatch) |
| With the threshold at nUT ln 5, `make attack-seeds` (30 samples at slow_cold, extracted core) gave 0.94 to 2.65 ms after the 1 to 10 mVpk step, and 1.92 ms without mismatch plus three sigma (0.38 ms) was 3.07 ms against the plan review's 3 ms target | After the boost the hold closes the last nUT ln 5 (about 58 mV) on the 0.5 nA attack source, a fixed step per crest, so a sample ends one crest earlier or later and the figures gather near 1.3 to 1.6 and 2.0 to 2.6 ms. The boost comparators' 2/2 devices let offset move the threshold itself. Three tries, each the step bench at slow_cold with 8 samples, extracted core: nUT ln 4 alone gave 1.26 to 2.08 ms (1.61 ms without mismatch), but sample 6 read 4.06 ms after 10 to 100 mVpk, a hold left above its crest; a two-unit boost at nUT ln 3 gave 1.43 to 2.49 ms, with 6.43 and 7.09 ms after 10 to 100 mVpk in samples 6 and 8; a two-unit boost at nUT ln 4 gave 2.00 ms without mismatch. Pairs and loads at 4/4 with nUT ln 5 kept the overshoot away but gave 1.32 to 2.19 ms (1.77 ms without mismatch) | Boost comparators' pairs and loads grown from 2/2 to 4/4, which halves the offset that moves the threshold, and the threshold lowered to nUT ln 4 (1:4 pair, about 46 mV). Step bench with 8 samples: 1.23 to 2.09 ms after 1 to 10 mVpk and 0.76 to 0.92 ms after 10 to 100 mVpk at slow_cold, 0.81 to 1.60 and 0.77 to 0.92 ms at tt, sample 6 included. `make attack-seeds`: 0.90 to 2.21 ms, 1.70 ms without mismatch plus three sigma (0.30 ms) is 2.59 ms. The same run's attack after 10 to 100 mVpk is 0.76 to 1.01 ms in 29 samples and 2.64 ms in sample 27, within the 3 ms limit but the one sample near it. Two own rows (attack_samples, attack_samples_slow_cold) judge the attack after 10 to 100 mVpk in the step bench's 8 samples at tt and at slow_cold |

## 5. Detector at crossed corners

| failure | cause | fix |
|---|---|---|
| 4:1 span of 9.73 dB at fs, 1.98 V, 70 C (levels bench, crossing sweep), the output rising from 33.5 to 102.7 mVpk | In the kit's fs corner the lvt PMOS threshold shifts by +0.155 V (ff by +0.09 V), to a magnitude of about 0.19 V at 70 C, so fs is that device's leakiest corner. The rectifier's PMOS at L = 1 then leaked about 1 nA with X across it, the W/L = 1 lvt mirror diodes dropped only 22 mV and their copies doubled that idle current, and the detector idled at 10.4 nA against 1.45 nA at tt. The fixed current added to each peak moved the knee and flattened the compression | Every rectifier device in its own well with the body tied to its source, the pair at W/L = 2/4 and the lvt PMOS mirrors at W/L = 1/8. Idle current at fs falls to 2.9 nA, and the span at every crossing is 8.09 to 8.86 dB (`make crossings`, extracted core) |
| With that repair and the earlier single-hold attack, two of 8 mismatch samples at tt never settled at 3 mVpk (level still rising 0.06 to 0.12 dB over the last 5 ms), and the same happened in one sample on the extracted core without the repair | At the end of the ramp one hold charged past its final value while the other lagged (output 54 mVpk), and only the release brought it back | The attack boost charges both holds together and never pushes the higher one (section 4). With both changes all 8 samples settle at tt on the extracted core, with spans of 8.04 to 8.20 dB |

## 6. Drawn VGA core

| failure | cause | fix |
|---|---|---|
| LVS found TAILGATE shorted to VSS and the extraction made no sense | Each generator cell was placed with `box X Y 0 0`, which spans to the origin, so the devices overlapped | The placement box has equal corners |
| 6 KLayout and 38 Magic errors of wide-metal spacing | Each dummy was shorted by one metal-1 plate 3.66 um wide, 0.3 um from a guard ring, against 0.28 um for wide metal | Each dummy is shorted by two bars across its ends |
| 10 KLayout and 40 Magic errors of metal-2 enclosure of via 1 | The metal-2 landings at the gate vias started at the via centre | Each landing extends 0.4 um past its via |
| The same rule at the row-end dummy vias (4 and 16 errors) | The row tracks ended short of the dummies' outer vias | The tracks extend 0.3 um past the row edge |
| DRC errors of metal-2 enclosure (KLayout m2.5, Magic met2.5 and met2.4) at the two stripe vias of the tail reference XMREF, once it was drawn between the tail halves | Its metal-2 drops ended at the via centre, so half of each via lay outside metal 2 | The drops run 0.4 um past the via centre |

## 7. Mismatch at the extreme corners

| failure | cause | fix |
|---|---|---|
| `make mismatch-extremes` on commit 5be62f8 (8 samples at slow_cold and fast_hot, extracted core; doc/mismatch_extremes.md) met every row, but slow_cold sample 3 read 24.11 dB of gain at 1 mVpk (limit 24 dB) and a span of 9.70 dB (limit 10 dB), against 24.91 to 26.89 dB and 8.06 to 8.17 dB in the other samples there | That sample's gain deck, rerun with series sources: at 1 mVpk iCTL was 30.4 nA against 36.6 nA in sample 4, and the VGA's supply current and output fell in the same ratio, so the maximum gain followed iMAX through max_gain's mirrors (NMOS 2/8 and lvt PMOS 2/4 at about 36 nA, near weak inversion). The same deck at 30 mVpk gave the detector's iED per volt of output 15 % below the run without mismatch in sample 3 and 28 % above in sample 4, and the gain computer 20 % more iCTL at equal iED in sample 3. In compression the output goes as that detector gain to the power -3/4, so the detector's spread sets most of the spread of the compressed level, and the low maximum gain cut the output at 3 mVpk, which widened the span | Tried: max_gain's five mirror devices at four times the area and the same W/L (NMOS 4/16, PMOS 4/8). `make mismatch-extremes` then gave 24.75 to 26.50 dB at slow_cold and 25.42 to 26.83 dB at fast_hot, and spans of 8.03 to 9.08 dB, but `make crossings` gave 24.37 dB in the 2:1 setting at sf, 1.62 V, 0 C (25.41 dB before; the gain deck at that crossing alone, 25.41 against 24.37 dB, confirmed the cause). At 1 mVpk the 2:1 setting asks for only about 1.8 times iMAX, and the larger mirrors left the minimum short of iMAX there; the cause inside the Wilson loop was not found in the time. The change was reverted, so the margin in slow_cold sample 3 stands as measured on commit 5be62f8. The detector's gain spread was not changed; its rectifier mirrors (lvt PMOS at 1/8) and peak-hold comparators are the likely parts, not measured block by block |

## 8. CI run time

| failure | cause | fix |
|---|---|---|
| The clean-clone `.ci/run` of commit 55c273f took about 38 minutes on 8 cores (spec check 1,865 s, fault reruns 278 s) against the 25-minute aim; the run of commit a0cc398 took 3,949 s with a seed sweep sharing the machine | The speech-band rows added about 2,600 core-seconds (levels at 8 kHz 1,384, IREF at 18 and 22 nA 960), every channel bench held each level two to three times longer than the channel needs to settle, the README's main job and the tests ran before the sign-off on one core each, and the planted gain-computer fault reran the whole model bench at three corners (278 s at the end of the run) | Holds cut to what the slowest mismatch sample needs (section 11); the main job and the tests run beside the sign-off; the speech-band rows stand first among the project's own rows, because the sign-off starts its runs in the order of the rows; gc_exponent_4to1 reads blk_gc's least-squares fit (the same fit as the model's: 3.051, 3.092 and 2.983 against 3.054, 3.099 and 2.981), so that the fault reruns one block deck. The clean-clone run of commit 2a8e44b (holds cut) took 1,877 s (spec 1,526 s, faults 316 s), that of commit cc2f632 1,619 s (spec 1,532 s, faults 83 s), 27.0 minutes, and that of commit 96d49da, whose benches and configuration are those of cc2f632, 1,659 s (spec 1,609 s, faults 47 s): still over the aim (signoff/pending, ci_wall_time), and two runs of the same work differ by 40 s |
| Levels at 8 kHz with a 5 us step instead of 2.5 us (tt, slow_cold and fast_hot, extracted core, design run) | Twenty points a period let the detector's crests and the output's amplitude drift: the levels fell by about 0.1 dB and the span rose by 0.03 (tt) to 0.05 dB (fast_hot) | Not adopted; the deck keeps 2.5 us |
| The attack bench with the 1 mVpk hold cut from 20 to 10 ms and the 10 mVpk hold from 50 to 45 ms, the 8 kHz level sweep with holds of 15 and 8 ms instead of 20 and 12 ms, and the rows reordered so that the longest runs start first (design runs, the attack's 8 samples at tt, extracted core), to take about another 80 s off the run | The attack is read from the state that the shorter holds leave: the attack after 10 to 100 mVpk in sample 6 rose from 0.78 to 1.04 ms and the attack after 1 to 10 mVpk in the same sample fell from 1.41 to 1.29 ms, so the cut changed what the rows measure, not only how long they take | Not adopted. Without the attack cut the rest would have saved about 20 s of the 120 s still over the aim, and the CI was not rerun for it |
| THD with a 10 us step instead of 5 us (thd deck at tt and in mismatch sample 3, extracted core, design run), which would have halved the bench | With 100 points a period, the linear resampling of the output before the FFT and the integration error come to about 0.05 % of the amplitude, near the figures' own resolution: THD at 30 mVpk read 0.468 against 0.470 % and at 100 mVpk 4.144 against 4.190 % (sample 3) | Not adopted; the deck keeps 5 us |
| The stability bench with a ladder of 20 gmin steps (`.options gminsteps=20`) in place of the dynamic stepping, which had taken about a quarter fewer Newton iterations on one operating point at tt | On the whole deck the ladder failed in all 13 operating points at tt, source stepping then failed in 2 of them, and ngspice fell back to a transient run for the operating point, which is not a DC solution | Not adopted; the dynamic stepping succeeds in all 39 operating points of the CI run. abstol at 1e-13 and 1e-14 instead of 1e-15 gave no fewer iterations on the gain deck, and Gear integration none on blk_ed |
| The clean-clone runs of commits cc2f632 and 96d49da took 1,619 and 1,659 s. Reruns by hand of a run folder's deck (plain `ngspice -b run.sp`, build/me) ran two threads each, and eight of them at once took 284 to 296 s each, against 48 s for one alone and 45 to 54 s each for four at once | ngspice runs its device loads on two OpenMP threads unless `num_threads=1` is set before the first analysis, and 17 of the 22 decks did not set it. That explains the hand reruns only. The sign-off's own runs get `set num_threads=1` from the .spiceinit that it writes, and OMP_NUM_THREADS=1, and a levels run of commit 146872a (decks without the line) under `signoff sim` ran one thread. So threads do not explain the slow CI runs, and the explanation by memory that this section gave before rested on hand reruns too. The first version of this row blamed the threads for the CI's time, which was wrong | Every deck sets `num_threads=1` before its first analysis, so that a rerun by hand (run.log.cmd gives the command) runs as the sign-off's runs do: eight such reruns at once took 53 to 55 s each, and tests/test_decks.py holds every configured deck to it, with a planted deck that sets it after its operating point. The change did nothing to the sign-off's runs. The clean-clone runs of commits f955692 and 55dacfb gave the same values as that of 96d49da (152 of 152 in the agc spec check, 3 of vga_core, 1 of crossings) and took 1,264 and 1,146 s (spec check 1,213 and 1,096 s, faults 49 and 47 s, 9,532 and 8,511 s of processor time); that of commit 63e0bab, which changed only records and the test's reading of the configurations, took 1,408 s (spec check 1,355 s, 10,626 s of processor time) with the same values again. Why the same work took 1,146 to 1,408 s in this session and 1,619 to 1,659 s in the earlier one was not found, and the aim is met without a shown margin (signoff/pending, ci_wall_time_margin). The stability bench, 3 runs, took about the same time in both (1,281 against 1,258 s), while levels, 17 runs, took 2,230 against 1,584 s |

Where the time goes, in the run of commit f955692: user and system processor
time 9,532 s (bash's `times`, printed at the end of the run), and the 102
bench runs of the spec check add to 8,778 s of their own wall time: levels
1,584 (17 runs), stability 1,258 (3, each solving 13 operating points by
dynamic gmin stepping, about 2,800 Newton iterations each, after 58 s of
subcircuit expansion), attack 1,244 (16), thd 1,216 (11), levels at 8 kHz 762
(3), step 646 (3), gain 509 (11) and blk_ed 490 (3). In the run of commit
cc2f632, with the same benches, they added to 11,659 s (levels 2,230, attack
1,734, thd 1,459, stability 1,281 and blk_ed 703).

A channel run still takes longer inside the CI than alone (levels at tt 67 s
against 48 s), with eight runs, the other configurations and the tests sharing
the machine. The paragraph that stood here explained the slow runs by memory,
from hand reruns that ran two threads each (eight copies of the gain deck took
89 to 121 s each against 26 s alone); the table's last row corrects it. The
crossing sweep, the seed sweeps, the mismatch runs at the extreme corners and
the model records stay make targets.

With the settings pins, the clean-clone CI run of commit eb27214 (empty HOME,
../shared beside it, 8 cores) took 5,820 s of wall time and 38,550 s of
processor time, against the 25-minute aim, and exited 1 (one sampled row not
yet in signoff/pending). For about its first 50 minutes it shared the machine
with two other simulation jobs. A levels run at tt took 449 s in it, against 48
to 67 s in earlier sessions, and the run folders' times added to mode_edge
6,637 s (6 runs), stability 4,359 s (3), levels 4,541 s (14), thd 3,556 s (11)
and step_settings 2,353 s (6). The mode-edge, settings step and code span rows
then moved to tt in CI, with their other corners in `make settings-corners`.
The clean-clone CI run of commit e362ae7, the first after that move, took
1,468 s of wall time (spec check 1,386 s) and 11,075 s of processor time, with
no other simulation on the machine. That is within the 25-minute aim by 32 s,
so the item stays in signoff/pending (ci_wall_time) as met without margin.

## 9. Behavioural model

The model (model/) fits each block from its own decks at the corner under
test and closes the loop in Python. Figures below come from `signoff sim
signoff/agc.toml model` at the corner named, with the VGA core extracted in
the transistor level sweep and the block decks.

| failure | cause | fix |
|---|---|---|
| The gain-computer deck took about 2 minutes for one setting, and the second setting ran on past 4 minutes (tt) | Every point of the linear DC sweep of iED from 1 to 400 nA in 1 nA steps needed gmin stepping, at about 0.26 s a point | iED is swept on a log scale by a behavioural source driven from a swept voltage, 60 steps over 2.6 decades, both settings in 42 s |
| The detector deck took 280 s at slow_cold on a loaded machine, as long as the channel's own level sweep | Eleven staircase levels of 12 ms and a step instance that ran to the end of the staircase | Eight levels of 10 ms (the detector settles within 0.2 % in 8 ms after each step) and the step instance's window trimmed to 80 ms; 66 s at tt |
| The detector's rate fit, by gradient, stopped at attack 4.31 dB/ms against a known 4 dB/ms, with a 0.50 dB worst residual on the model's own step (model tests) | A hold switches from attack to boost where its lead crosses the boost gap, so the residual moves in steps and its finite-difference gradient is zero or wrong | A simplex search from three boost gaps, with the model's holds started from power-up as the deck's are. Known rates now come back within 5 %, but the residual stops at about 0.2 dB against under 0.01 dB at the known rates; that test is kept as a listed miss |
| `make model-records` stopped with "no loop solution" at 1.94 mVpk at slow_cold | Far below the knee the smooth minimum equals the iCTL ceiling to rounding, and a check added to settled() took that for a loop with no root | settled() pins iCTL at the ceiling there, as it did before the check; the model tests' knee and pinned-loop cases pass |
| The detector's static fit refused the same data in descending order with a bare ValueError, and a parameter file holding a string raised a bare ValueError (model tests) | The idle current's first guess was taken from the first level, above its own bound in descending data; the loader caught only missing keys and types | The levels are sorted before the fit and the first guess taken from the least level; the loader turns any unreadable value into ModelError |
| The VGA deck printed no noise spectrum | After twelve AC and three DC analyses, `setplot noise1` found no such plot (the name ngspice gave it was not looked into) | The noise analysis runs first in the deck |

In the clean-clone CI run of commit 0ed09ea the model's settled 4:1 levels agree
with the transistor sweep within 0.16 dB at tt and slow_cold and 0.21 dB at
fast_hot (model_agreement, at most 1 dB).
The model's THD at 100 mVpk is about two thirds of the transistor figure
(2.7 against 4.3 % at tt). The likely cause is the VGA's transfer, fitted as one
tanh over plus and minus 0.3 V of DC input, but it was not examined further.
THD is not a row of the model, so this stands as a known limit of the model.

### KLU in the channel benches

The channel's transient benches (levels, ratio, gain, thd, step, power) and the
model's detector and gain-computer decks run with KLU. The channel deck at tt
took 90.5 s with KLU against 110.0 s with the default solver, with the four
settled levels equal to 0.001 mVpk. The step bench at tt moved from 1.089 to
1.156 ms after 1 to 10 mVpk and from 0.877 to 0.908 ms after 10 to 100 mVpk,
and its release from 84.08 to 84.23 ms; the attack is counted in whole crests of
the hold, so a small change in the integration can move it by part of one.
Over the step bench's samples the change is of the same kind. The sign-off of
commit 46633b2 with KLU (the clean run of `signoff run signoff/agc.toml --only
faults`, extracted core) gave 0.82 to 2.02 ms after 1 to 10 mVpk in the tt
samples against 0.81 to 1.60 ms before, 1.22 to 2.02 ms in the slow_cold samples
against 1.23 to 2.09 ms, and 0.84 to 1.55 ms at the corners against 0.84 to
1.70 ms. The step bench's other figures (attack, release ratio and the attack
after 10 to 100 mVpk in the samples) moved by up to 3.5 %, and the rows of the
other benches by less than 0.5 % or not at all. Decks with a noise analysis
keep the default solver.

## 10. Speech band and maximum-gain margin

The entries below were met while the channel was held to its 1 kHz limits from
100 Hz to 8 kHz and its maximum gain was given margin. Runs named with the
lock's three corners used `signoff sim signoff/agc.toml` without mismatch, with
the VGA core extracted. The others ran the same decks on the schematic core.

| failure | cause | fix |
|---|---|---|
| Detector coupling corner at 153 Hz (slow_cold), 218 Hz (tt) and 288 Hz (fast_hot), 125 to 291 Hz at fs, 1.98 V, 70 C and sf, 1.62 V, 0 C (an AC deck from the outputs to AP - AN, schematic). At 100 Hz the detector read 5.2 to 9.5 dB low | The bias elements XMBP and XMBN (W = 0.7) fell in another width bin of the models than their replica XMBR (W = 5), with a threshold about 0.1 V lower, so they conducted ten times their share | Element and replica built from one W = 2, L = 10 unit, clear of the bins' edges, at 1:12. A first try at 1:8 gave 23.4 to 26.3 Hz, too near the 30 Hz target. At 1:12: 15.6 to 17.6 Hz over the same five corners, and blk_ed gives 15.9 to 17.5 Hz at the lock's corners |
| THD at 30 mVpk and 100 Hz of 2.34 % (tt) and 2.67 % (fast_hot) once the corner was repaired (schematic), with 4.2 and 6.5 mV of ripple on each hold | Between crests each hold releases for a whole period, and n = 3 triples that sawtooth on iCTL | Not repaired; thd_30mv_100hz stands in signoff/pending. Four attempts, each recorded here. (1) The release at a fifth of its rate gave 0.94, 0.91 and 1.14 % at tt, slow_cold and fast_hot, and (2) at a tenth 0.72 and 0.85 % at tt and fast_hot (schematic), but either stretches the release after a 20 dB fall five or ten times, past 500 ms. (3) A release hang reset by two comparators whenever a crest came within nUT ln 1.5 of its hold, with the release at a tenth of its rate while the hang ran (from a diode of four series units at 0.8 pA, because one unit at 3.2 pA sat below 4UT at fast_hot and gave twice the rate): THD at 100 Hz 0.74 to 0.80 % at the lock's corners (extracted), release 75 to 120 ms. In the clean-clone CI run of commit 55c273f, mismatch sample 3 at tt never settled at 3 mVpk (still rising 0.064 dB over the last 5 ms), because a hold left a few millivolts above its crest by the attack's small overshoot still saw crests inside that gap and kept the slow rate, taking 75 ms or more to come down; after a 100 to 10 mVpk step the output also crept up its last 1.5 dB over about 200 ms at slow_cold. (4) The hang reset only by each hold's charge event, its comparator output read through two stacked gate drops: THD at 100 Hz 0.71, 0.75 and 0.80 % and all 8 level samples at tt settled, but in the clean-clone CI run of commit a2146fc the stability bench's operating point failed to converge at fast_hot in the two slots that draw an attack current from a hold (ed_servo_p 21.7 deg, two loops unread), and the 100 Hz level sweep at slow_cold never settled at 3 mVpk (still rising 0.081 dB over the last 10 ms). The hang was removed, and the release is as before |
| The detector's error for a 2 mV step at its input rose from 0.63 to 0.70 mV to 0.84 to 0.88 mV (blk_ed, ed_offset, limit 1 mV, clean-clone CI run of commit a0cc398) | A peak-sum detector takes a step c as +c on one hold at once, about c/2 of the sum. The coupling at 225 Hz had differentiated the step away within about 0.7 ms, before the bounded attack could follow it, and the repaired 17 Hz corner lets it stand for about 9 ms | Not fixed. The row is met with little margin, and the case stands in signoff/pending |
| max_gain's mirrors at 16 times their area as sixteen parallel units (m = 16) passed 1.08 times iGain at fast_hot when iGain was the smaller, and 2.4 times at 2 nA (blk_maxgain, schematic) | At sixteen times the W/L the lvt PMOS diode dropped only 18 mV at 2 nA and 70 C, below 4UT, while its copies saturated | The PMOS devices keep their W/L at four times W and L (8/16, 128 um2), the NMOS ones are sixteen 2/8 units. mg_min_ratio 0.993 to 1.000, settling at 2 nA 55 to 62 us |
| With iSCALE raised to 2.5 times at 2:1, iGain at 1 mVpk clipped at 1.47 times iMAX at sf, 1.62 V, 0 C and 3.66 times at slow_cold (blk_gain_ask, schematic) | The output switch from out1 to IGAIN was a regular-Vt PMOS with its source at IGAIN, about 1 V below VDD, so it had only 1 V of gate drive. This had also limited the earlier 1.5 times at 2:1 | Tried: an lvt PMOS switch gave 4.6 at sf, 1.62 V, 0 C, but leaked from out1 at 4:1 and fast_hot, and the fitted 4:1 exponent fell to 2.38 (model bench) and 2.03 (blk_gc). A T of two lvt switches grounded at 4:1 gave 2.03 too, because the leak still left through out1. A regular-Vt switch four times wider clipped at 2.52. Fix: an lvt NMOS switch driven from modeb, whose source sits at out1 a few hundred millivolts above VSS. The 2:1 request is 2.98 to 5.22 times iMAX over eight corners with IREF at 18 and 20 nA, and the 4:1 exponent 2.98 to 3.09 |


## 11. Shorter holds in the channel benches

The channel benches held each level for 25 to 50 ms, far longer than the
channel takes to settle, and the CI run took about 38 minutes (section 8).
`python3 sweeps/settling.py BENCH RUN...` prints, for each hold, how long after
its start (ramp or step included) the fundamental over the bench's window
comes and stays within 0.1, 0.03 and 0.01 dB of its value at the hold's end.
Read on the run folders of the clean-clone CI run of commit a0cc398 (VGA core
extracted), the slowest runs were:

| bench, hold | slowest run | within 0.03 dB | within 0.01 dB | hold before | hold now |
|---|---|---|---|---|---|
| levels, 3 mVpk | tt sample 3 | 29.0 ms | 33.0 ms | 40 ms | 35 ms |
| levels, 10 mVpk | tt sample 3 | 19.3 ms | 23.0 ms | 40 ms | 25 ms |
| levels, 30 and 100 mVpk | tt samples 2, 6 | 15.5 ms | 24.8 ms (100 mVpk, sample 2) | 40 ms | 25 ms |
| levels_8khz, 3 mVpk | slow_cold | 17.6 ms | 18.9 ms | 30 ms | 30 ms |
| levels_8khz, 10 to 100 mVpk | slow_cold | 10.6 ms | 10.9 ms | 30 ms | 22 ms |
| gain, 1 mVpk | every run | once the window clears the ramp (15 ms) | 15 ms | 35 ms | 24 ms |
| thd, 30 mVpk | tt sample 3 | 34.5 ms | 36.5 ms | 50 ms | 50 ms |
| thd, 100 mVpk | tt sample 2 | 14.0 ms | 17.2 ms | 50 ms | 35 ms |
| attack, 10 mVpk | slow_cold sample 3 | 38.5 ms | 40.3 ms | 50 ms | 50 ms |
| attack, 100 mVpk | slow_cold sample 3, tt sample 2 | 15.0 ms (slow_cold sample 3) | 27.8 ms (tt sample 2) | 40 ms | 25 ms |

Each hold now ends at least 5 ms (the settling check's gap) after its slowest
run came within 0.03 dB; the holds at 3 mVpk (1 kHz), 30 mVpk (thd) and
10 mVpk (attack), where a mismatch sample creeps, were kept or cut least. The
step bench is unchanged: its release needs its length. Rerun with the shorter
decks (`signoff sim signoff/agc.toml` at tt with the 8 samples, the attack
samples at slow_cold, and slow_cold and fast_hot without mismatch, design runs
of commit 2a8e44b), the figures moved by little: the span over the 8 samples
by at most 0.004 dB (sample 6, 8.165 against 8.161 dB), the gain and the THD at
30 mVpk not at all, the THD at 100 mVpk by at most 0.0005 %, the attack by at
most 0.0003 ms, and every hold passed the settling check.
The 100 mVpk hold of levels at 0.01 dB took 15.8 ms at most in these runs,
where sample 2 of the CI run took 24.8 ms; the settling check's 0.05 dB over
5 ms is what each run must pass, and every run passed it.

## 12. Settings: compression, maximum gain and power-down

The entries below were met while the channel gained its MODE, GAIN and PD pins.
Runs named with the lock's corners used `signoff sim signoff/agc.toml` without
mismatch, with the VGA core extracted.

| failure | cause | fix |
|---|---|---|
| The bias start-up took 105 us at tt against 24.5 us (startup bench, schematic) with the core's mirror at sixteen units, so that every unit carried a sixteenth of the core current | Twice the gate area on PGATE at half the current per unit. A four times wider injector gave 48 us and a ten times wider one 37 us, but twenty times gave 114 us, so the figure did not follow the injector alone | The core keeps its eight units, and the one odd sixteenth of iMAX (at GAIN 00) is two units in series. Every other code is whole units, so GAIN 10 carries the 7/8 of the core current that it carried before |
| With the power-down pull-downs on NGATE and SENSE at W/L = 1/1 the start-up read 31.7 us at tt (24.5 us before) | The two drains' capacitance on the start-up nodes. Removing either one gave 24.6 to 24.7 us, and XMPUOFF in the pull-up chain made no difference. The 2 % settling time of this bench moves by several microseconds with small changes, because the output approaches its final value slowly after the start-up overshoot | Both pull-downs at minimum size (0.42/0.15): 24.6 us (tt), 27.2 us (slow_cold) and 23.8 us (fast_hot) |
| With PD high the reference pin could not be left without current: the bench's IREF source is an ideal 20 nA with 10 GOhm, so a pin that takes nothing rises without bound | An ideal current source has no compliance, where a real reference's output device leaves saturation near VDD | The bench's reference source saturates through a diode to VDD, which passes 1 pA at the pin's working level |
| At 3:1 a series switch after cell 2's output, into the cell-2-to-3 mirror, passed only about 80 nA at slow_cold (blk_gain_ask, schematic): the 4:1 request at 1 mVpk fell from 8.85 to 4.5 times iMAX and the fixed-gain request at GAIN 11 to 2.79 | A PMOS in the mirror's drain path, with its source near the mirror's gate voltage, had too little gate drive | The mirror is opened at its PMOS sources (XMSEL2D, XMSEL2O), where the switches have full gate drive, which also starves cell 3 at 3:1 (its loop peaks at -35 to -37 dB) |
| XMSEL2B, the 3:1 output switch, moved n_4to1 at fast_hot by 0.003 at W = 20 | Its drain junction leaked 2.7 pA into IGAIN at ff, 70 C | W = 4 |
| Cell 2, clipped by max_gain in silence at 3:1, had 42 deg of margin at tt (stability bench with a 3:1 channel) | The state for which cells 1 and 3 already carry a series zero: the whole tail change reaches the input device | A 330 kOhm res_high_po (XRZ2) in series with cell 2's capacitor: 77.4, 77.8 and 73.1 deg (tt, slow_cold, fast_hot). A degenerated tail as in cell 3 was not needed and slowed settling to 61 us |
| In the fixed-gain setting, n = 3 with iSCALE at 2.5 times gave only 3.36 times iMAX at GAIN 00 at fast_hot, against the 4 times that keeps max_gain on iMAX | The floor sits at 12.2 nA there, not at iREF/2, from width and DIBL effects in the floor's comparison devices | A second cell-3 output unit (XMOUT3B) switched in at 00 only, where max_gain clips cell 3 anyway: 6.64 times at fast_hot. Two simpler ways of switching it cost 15 deg of margin in cell 3's clipped state or 9 us of settling |
| A reset NMOS on each hold node would have doubled the hold leakage (0.41 pA at VGS = 0, ff, 70 C, on W/L = 0.42/8, against 0.108 pA for the whole node) | Subthreshold and junction leakage of one more device on a pA node | No device is added on HP or HN. The reset pulls the release stacks' gate net (RG) to VDD, so both stacks empty the holds |
| Forcing the comparator outputs high and the attack node low cleared a hold in under 1 us, but attack_1to10_ms at tt moved from 1.32 to 1.67 ms (channel attack bench) | 0.3 fF more on OPG slowed the comparator's slew | Reset through the release stacks, with nothing on the comparator outputs: 1.31 ms |
| pfet_01v8 at W/L = 0.42/20 stopped with a fatal model error at ss under plain ngspice | The kit's model card for that size; it runs under the sign-off's .spiceinit (ngbehavior=hsa) | Any hand rerun of a run folder's deck copies the sign-off's .spiceinit (bias.sp XMPU1 to XMPU4 use that size) |
| After a reset with a signal present, no wake-up or mode-edge hold passed the 0.05 dB settling test within 22 to 25 ms (powerdown and mode_edge benches at tt), although the output was within 2 dB after 6 to 8 ms | The holds climb from VSS on the boost source, overshoot their final level by a little and then release slowly, 0.05 to 0.12 dB over the last 5 ms of a hold. At 100 mVpk in the fixed-gain setting the output also clips, so its fundamental lies 2.1 dB above its envelope | Each edge is timed to 1 dB of the envelope's mean at its hold's end, half the rows' 2 dB, and the creep over the last 5 ms is printed beside it (wake_drift_db, mode_edge_drift_db). The mode_edge deck at 30 mVpk and tt, its last hold (11 to 10) run on to 123 ms by hand, settled 25 ms after its edge, 0.06 dB above its level at 22 ms |
| Wake-up after PD with 30 mVpk present read 9.98 ms at slow_cold against 10 ms (powerdown bench), 6.9 ms at tt and 3.8 ms at fast_hot | The output stays at maximum gain for about 8 ms at slow_cold while the holds climb from VSS on the attack and boost sources, about 0.1 V/ms there | Not repaired in this change; the row stands in signoff/pending as met without margin. A reset to a replica of the silence level, from a follower of a few tens of nA, would save about half of the climb |
| The model took Setting(gain=2.0) as GAIN 10 (model tests) | `2.0 in (0, 1, 2, 3)` is true in Python | A GAIN code must be a whole number |
| A bad schedule of settings raised a generic error in place of its own (model tests) | ModelError is a kind of ValueError, and the schedule reader caught ValueError to replace it | The reader passes ModelError on as raised |
| The model bench's 4:1 sweep and its detector deck ran on one worker of its two-worker pool (170 and 249 s under load at tt) | Both level sweeps were queued before the detector | The queue runs the control deck, the 4:1 sweep, the detector deck and the 3:1 sweep in that order |
| The model's fitted 3:1 exponent and its 3:1 level error depended on the top of the fit range, which ran to 8 iREF | Above about 6 iREF the local exponent rises to 2.14, at levels the 3:1 loop never reaches up to 100 mVpk (102 nA at tt, 115 nA at fast_hot) | The fit runs over 1.2 to 6 iREF (24 to 120 nA), as blk_gc's n_3to1 does: 2.03, 2.05 and 1.99 against blk_gc's 2.04, 2.04 and 2.00, level_error_3to1_db 0.08 to 0.13 dB |
| In the clean-clone CI run of commit eb27214, mismatch sample 8 at slow_cold read 999 ms after the 10 to 100 mVpk step (attack bench), where the other seven read 0.85 to 0.93 ms | The settings added devices to every block, so every sample draws other mismatch than before. In this draw a hold ends above its crest after the boost, and its level still rises 0.133 dB over the hold's last 5 ms while the release removes it, the mechanism of section 4 | Not repaired in this change; attack_samples_slow_cold stands in signoff/pending |

## 13. Detector coupling nodes after a power-up

The entry below was met in hand runs of the whole channel, whose decks are not
in the project. The VGA core was extracted and the other blocks taken from their
schematics, with the datasheet's source and loads, IREF at 20 nA, MODE 11 and
GAIN 10, and a 1 kHz tone present from the start. Supply and VMID ramped
together from 0 V in 10 us, with every node starting at 0 V.

| failure | cause | fix |
|---|---|---|
| After a power-up with 10 mVpk present the output first came within 2 dB of its settled level 120.6 ms after the ramp at tt, 217.6 ms at slow_cold and 75.6 ms at ff, 1.98 V, 70 C. With PD high from the ramp and released 50 ms later under 30 mVpk, the output settled 118.6 ms after PD fell at tt, against 6.9 ms in the powerdown bench. In silence AP and AN took 169 to 285 ms to come within 50 mV of their operating point at tt, slow_cold, fast_hot and four crossed corners | The outputs rise from VSS to VMID at power-up, and the 1 pF : 3.1 pF attenuator passes part of that step to AP and AN, which start near 0.2 V. Below VMID the bias elements XMBP and XMBN carry only the few pA that the replica XMBR sets, a slew of 2 to 4 mV/ms on about 4.4 pF, far slower than the 18 Hz corner of the small-signal design. Until AP and AN near VMID the detector's transconductor is cut off, iED stays at its floor and the loop at maximum gain. With PD high the bias elements carry nothing, so the nodes keep their power-up level until PD falls. No bench saw this, because every channel bench starts from the operating point, the powerdown bench enters PD from a running channel and the startup bench reads only the bias outputs | Not repaired. No row of the specification bounds either time, and the wake-up row is the project's own, so the circuit stays as it is. The datasheet (sections 3, 10.1 and 11) and the README state that the wake-up and the resume after an edge hold from a running channel. A precharge of AP and AN to VMID would remove the wait and has not been tried |
