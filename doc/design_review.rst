..
   ==============================================================================
   design_review.rst    findings of the plan reviews and their coverage
   ==============================================================================

==============================
AGC channel plan review record
==============================

1. Scope
========

The channel plan was read against the requirements by reviewers who had no part
in it. Each finding below was shown with a failing case worked by hand from the
SKY130 model cards. Nothing was simulated at review time. The plan was then fixed,
and each row names the bench or run that now covers it and what that run gave.
Each result is from the schematic, in the `signoff run` that made the README's
results table, and names its corner or samples.

2. First review
===============

The first review produced nine findings, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - coverage and result now
   * - DR-1
     - slow_cold, VMID 0.81 V: with bodies at VSS the VGA stack needs 0.91 V, the tail leaves saturation and the maximum gain drops about 2.2 dB
     - high
     - Input pair and degeneration in isolated p-wells with each body tied to its own source, W/L of 100 per half
     - blk_vga prints the tail VDS, own row vga_tail_headroom (at least 0.1 V): 0.18 V at slow_cold. Gain rows at slow_cold: 25.76 dB (4:1) and 25.75 dB (2:1)
   * - DR-2
     - With bodies at VSS the degenerated pair has 0.82 of the planned Gm, so the gain lands near 24.3 dB and goes as kappa^1.6
     - high
     - Source-tied wells as in DR-1, and the loads and the bias resistor sized from the simulated Gm
     - gain rows without mismatch: 25.75 to 26.15 dB over the corners, and 25.18 to 26.80 dB over 8 samples at tt. Noise row 8.62 to 8.71 uVrms
   * - DR-3
     - Silence at 4:1: the inner translinear cells try to draw 56 uA and 1.9 mA
     - high
     - A floor of iREF/2 on the gain computer's input, built as a feedback maximum rather than a Wilson-derived one, bounds the inner currents. The power bench adds 0.5 s of silence
     - own row gc_silence_current (at most 1.1 uA): 0.47 to 0.59 uA. Power row at tt (worst of silence, 1 and 100 mVpk): 7.20 uW
   * - DR-4
     - A 100 Mohm shunt on the IREF source diverts 2 to 15 nA of the reference and moves the knee by 3 to 8 dB
     - high
     - Bench source of 10 Gohm, IREF of 20 nA, and every channel deck prints the delivered current
     - own row iref_delivered (19.5 to 20.5 nA): 20.10 to 20.15 nA
   * - DR-5
     - 2:1 at 1 mVpk with iSCALE = iMAX asks for only 1.84 iMAX, and a soft minimum loses 1.1 to 4 dB
     - medium
     - iSCALE = 1.5 iMAX at 2:1, and a Wilson minimum with at least 0.95 of the smaller input at a 1.5 times difference
     - own row mg_minimum_accuracy (at least 0.95): 0.989 worst at slow_cold. gain_1mv_2to1 at every corner: 25.75 to 26.15 dB
   * - DR-6
     - Mismatch at 4:1: a peak detector holds A + abs(c), so an ED offset of 4.7 mV sigma widens the span to 9 to 10.8 dB. A VGA offset stepping into a coupling of seconds holds the output 2.7 dB low
     - medium
     - The detector adds the currents of its positive and negative peak holds, so an offset cancels while it stays below the signal. Attenuator of about 1/4.6, so the knee signal at the detector's pair is about 8 mVpk against an offset sigma of about 1.2 mV (8 seeds). VGA offset sigma 0.54 mV at maximum gain (20 seeds, tt). Coupling corner about 20 Hz from a replica-biased element
     - own row ed_offset (at most 1 mV): 0.78 to 0.91 mV. span_4to1 with 8 samples at tt: 8.20 to 8.35 dB
   * - DR-7
     - 30 mVpk at 4:1: VGA third harmonic about 0.5 % plus release ripple about 0.46 % reach 0.7 to 1 %
     - medium
     - No ripple pole, because a pole delays iControl during attack and makes the loop overshoot (second review, case 2). The release time constant of about 185 ms keeps the ripple small and the thd bench prints the control-node ripple
     - thd_30mv without mismatch: 0.49 to 0.58 % over the three corners. With 8 samples at tt: 0.51 to 0.56 %. Control-node ripple printed by the thd bench: about 0.36 mV
   * - DR-8
     - fast_hot: leakage of several pA per square and ngspice's default gmin are as large as a 7 pA release current
     - medium
     - Hold nodes read through degenerated log stages (about 90 mV per e-fold), release from a series-parallel divider, off devices at VGS of about -0.5 V or L of 32 um, and gmin and abstol of 1e-15 in every simulation
     - own row hold_leakage (at most 0.7 pA): 0.16 pA at fast_hot. release_ratio: 56 to 68 over the corners
   * - DR-9
     - 4:1 at 100 mVpk: the pair's third harmonic is 2.6 to 3.8 % against the 1 % stretch row
     - low
     - None. A wider linear range costs noise and current
     - thd_100mv (stretch, printed): 3.37 to 4.98 %, unmet and listed in signoff/pending


3. Second review
================

A second reading of the plan raised two cases about the step response. They are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - coverage and result now
   * - R2-1
     - A VGA input offset of 2 mV at 4:1 and a 1 to 10 mVpk step: the output offset falls from about 40 to 7 mV, the coupling passes the step to the detector, which holds A + abs(c), and the release needs about 10 ms to recover, against 3 ms. The step bench ran only 10 to 100 mVpk without mismatch
     - medium
     - The detector adds the currents of its two peak holds. The step bench adds a 1 to 10 mVpk step, and an own row holds its attack with 8 mismatch samples
     - own row attack_offset_step (at most 3 ms, 8 samples at tt): 1.46 to 2.47 ms. Without mismatch 1.48 to 2.99 ms over the corners, the slow_cold case with little margin
   * - R2-2
     - A 300 Hz pole on iControl delays the gain fall during attack, so the detector overshoots by about 1.35 times and the cube law leaves the output 8 dB low for over 20 ms
     - medium
     - No ripple pole. The detector's hold charges at a bounded rate (1.6 nA on 14.8 pF), so it rises only while a crest is above it and stops where the falling gain meets it
     - attack row: 0.99 to 1.49 ms over the corners. release_ratio 56 to 68



4. Review of the first cut and of the drawn core
================================================

The landed first cut was run at crossed corners, and the plan of the drawn core
was read, by a reviewer who had no part in either. The cases are listed in the
following table. Results on the extracted core come from runs in which the VGA
core is simulated from its extracted layout and the other blocks from their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - coverage and result now
   * - T2-1
     - Attack after a 1 to 10 mVpk step of 2.99 ms at slow_cold and at ss, 1.62 V, 70 C with resistors and MIM high, and 3.48 ms in a mismatch sample at slow_cold. Attack after 10 to 100 mVpk of 2.51 ms at ss, 1.62 V, 0 C with resistors and MIM low
     - high
     - The hold's step per crest went as 1/(RC), too small at slow corners and, at fast ones, large enough for the first hold to overshoot while the other lagged. The attack source is cut to about 0.5 nA for the final approach, and a boost of 1.6 nA charges both holds together while a crest leads its hold by nUT ln 4 (about 46 mV), never pushing the higher hold. The boost comparators are drawn at 4/4, so offset moves their threshold half as much as at 2/2
     - attack and attack_offset_step at every lock corner and crossing (clean-clone CI run of commit 2376cf4, extracted core: attack 0.87 to 0.89 ms and attack after 1 to 10 mVpk 0.84 to 1.70 ms at the lock corners; attack_offset_step 0.81 to 1.60 ms over 8 samples at tt and 1.23 to 2.09 ms over 8 samples at slow_cold), and at the nine crossings attack 0.76 to 0.97 ms and attack after 1 to 10 mVpk 0.79 to 2.02 ms (doc/crossings.md, `make crossings` on the final design). `make attack-seeds` (30 samples at slow_cold, extracted core, commit 5be62f8; doc/attack_seeds.md): 0.90 to 2.21 ms, and 1.70 ms without mismatch plus three sigma (0.30 ms) is 2.59 ms, under the 3 ms target. Own rows attack_samples and attack_samples_slow_cold judge the attack after 10 to 100 mVpk over the step bench's 8 samples at tt and at slow_cold, where a threshold moved by offset once left a hold above its crest
   * - T2-2
     - 4:1 span of 9.73 dB at fs, 1.98 V, 70 C without mismatch
     - medium
     - The cause is the detector's rectifier. At fs the lvt PMOS leaks about 1 nA at L = 1 and its W/L = 1 mirrors double that idle current, which adds to each peak. The rectifier devices now sit in source-tied wells at L = 4, with the mirrors at W/L = 1/8
     - `make crossings` on the final design (doc/crossings.md, extracted core): span 8.09 to 8.86 dB at every crossing. signoff/crossings.toml holds the span at fs, 1.98 V, 70 C to 9.5 dB in CI: 8.86 dB in the same CI run
   * - T2-3
     - Attack and release read on envelope stamps half a period apart, so 2.99 and 3.48 ms are neighbouring grid points
     - low
     - The 2 dB crossing is interpolated linearly in dB between the last stamp outside the band and the first inside, on the side where the envelope last was
     - measurement tests with a known crossing between stamps from above and from below, through an overshoot, and with the edge swapped, which must fail. The known envelope's attack and release now read within 0.1 ms
   * - T2-4
     - The isolated p-wells need a deep n-well and a bias, and vga_core had no supply pin
     - plan
     - vga_core gains VDD in the schematic and the layout, where it reaches only the deep n-well's ring
     - LVS of vga_core in `signoff run signoff/vga_core.toml`: match
   * - L-1
     - Every extracted finger draws its own mismatch, so samples on the schematic say nothing of the extracted runs
     - high
     - Every sampled row now runs on the extracted core in the sign-off, and the targets are set by the value without mismatch plus three sigma
     - `make attack-seeds` on the extracted core (above). `make mismatch-extremes` (doc/mismatch_extremes.md, commit 5be62f8, extracted core, 8 samples at slow_cold and fast_hot): every row met; span 8.06 to 9.70 dB, gain at 1 mVpk 24.11 to 27.13 dB, THD at 30 mVpk 0.49 to 0.64 %, attack after 1 to 10 mVpk 0.82 to 2.09 ms and after 10 to 100 mVpk 0.76 to 0.92 ms. Slow_cold sample 3 keeps little margin in gain (24.11 dB) and span (9.70 dB); its causes and a reverted fix are in the design notes, section 7, and the case stands in signoff/pending
   * - L-2
     - CI time could pass 30 minutes with narrow fingers, and the model bins change at W = 7 um
     - medium
     - Input and degeneration halves are 8 fingers of 25 um, tail halves 4 fingers of 20 um, 78 extracted transistors. Crossings and long sweeps run from make targets outside signoff/
     - one extracted step run at slow_cold took 157 s against 86 s on the schematic. CI wall time in the design notes: 1,150 s for the whole clean-clone `.ci/run` on 8 cores
   * - L-3
     - benches/blk_vga.sp read the tail current by device name, which extraction renames
     - medium
     - The bench reads the tail current as a third of the VGA's own supply current, which feeds three equal PMOS branches per side. No bench probes a core device by name
     - vga_tail_headroom on the extracted core: 0.18 V (slow_cold) to 0.57 V (fast_hot) in the same CI run
   * - L-4
     - vga_core.sp held three ideal wire-load capacitors, which LVS refuses in a drawn cell
     - low
     - Removed in the same change that added VDD
     - LVS of vga_core: match

5. Review of the signed-off channel and of the speech-band plan
===============================================================

The signed-off channel was read netlist by netlist and run at 100 Hz and at the
detector's coupling node by a reviewer who had no part in it, and the plan of
the speech band, the maximum-gain margin and the modes was read by a second.
The cases of the channel as built are listed in the following table. Unless a
row says otherwise, each result comes from the clean-clone CI run of commit
cc2f632 (`signoff run signoff/agc.toml`; the circuits of commit a0cc398, the
channel benches with the shorter holds of design notes section 11), with the
VGA core extracted and the other blocks from their schematics. M-1 to M-5 concern the modes, and
section 6 gives them with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - coverage and result now
   * - R3-1
     - The detector's coupling bias devices (W = 0.7) sat in another model bin than their replica (W = 5), so the coupling corner was near 150 to 345 Hz instead of 20 Hz, the detector read a 100 Hz voice 5 to 10 dB low, and the 4:1 span at 100 Hz reached 11.1 dB at fast_hot
     - high
     - Bias element and replica are one W = 2, L = 10 unit, clear of the bins' edges, at 1:12. The model has the coupling high-pass, fitted from an AC deck in the model bench
     - own row ed_coupling_corner (at most 30 Hz): 15.9 (slow_cold) to 17.5 Hz (fast_hot). Own rows span_4to1_100hz and span_4to1_8khz (at most 10 dB): 8.12 to 8.29 dB and 8.06 to 8.20 dB. The model bench's fitted corner: 13.4 to 22.3 Hz. At the nine crossings (`make crossings` on commit 164a9dd, doc/crossings.md): ed_coupling_corner 13.45 to 21.1 Hz, span_4to1_100hz 8.04 to 8.41 dB, span_4to1 8.11 to 8.45 dB
   * - R3-2
     - At 100 Hz each hold droops for a whole period between crests and n = 3 triples it on iCTL, so THD at 30 mVpk reaches about 1.1 % at fast_hot (more once R3-1 is repaired and the detector sees the full signal)
     - high
     - Not repaired. A release five or ten times slower takes the release past 500 ms, and two forms of release hang met the THD row but broke other rows (design notes, section 10). The row stands unmet in signoff/pending
     - own row thd_30mv_100hz (at most 1 %): 2.12 (slow_cold) to 2.73 % (fast_hot), unmet, and 1.89 to 3.05 % at the nine crossings. Own row release_time (at most 500 ms): 64 to 100 ms, and 58.9 to 106.2 ms at the crossings
   * - R3-3
     - Maximum gain sigma of about 0.75 to 0.9 dB from max_gain's small iMAX mirrors; one slow_cold sample read 24.11 dB at 1 mVpk and a 9.70 dB span, which IREF 10 % high would take past 10 dB
     - high
     - iSCALE at 2:1 raised to 2.5 times iMAX through an lvt NMOS output switch, then max_gain's iMAX mirrors grown to 16 times their area (NMOS as sixteen 2/8 units, lvt PMOS at 8/16). IREF's tolerance of 10 % is held by its own row
     - own rows gain_ask_2to1 and gain_ask_2to1_iref18 (at least 2.5): 3.28 to 5.23 at 20 nA and 2.97 to 4.74 at 18 nA (at 8 corners during design: 2.98 to 5.22), and 3.46 to 4.75 and 3.14 to 4.31 at the nine crossings. Own row span_4to1_iref at 18 and 22 nA: 8.14 to 8.36 dB. Stability with the larger mirrors: 61.7 to 70.3 deg, the Wilson loop at 63.6 deg at fast_hot, and 63.2 to 69.4 deg at the crossings, where the gain at 1 mVpk reads 25.50 to 26.24 dB at both settings. `make gain-seeds` (doc/gain_seeds.md): gain at 1 mVpk 25.69 (slow_cold) and 26.14 dB (fast_hot) without mismatch, sigma 0.36 and 0.29 dB, so plus and minus three sigma lie within 24.60 to 27.03 dB; span plus three sigma 8.31 and 8.56 dB. Every target is met, and no sample fails
   * - R3-4
     - MODE 2:1 to 4:1 under 30 mVpk: the holds must release 7.6 dB, so the output takes about 144 ms to come within 2 dB
     - medium
     - Holds reset to VSS on every edge of MODE1, MODE0 or PD by one edge detector (section 6, M-4)
     - own row mode_edge, which takes 01 to 11 and every other ordered pair of settings (section 6, M-4)
   * - R3-5
     - The 1:20 tail reference sat in vga.sp, outside the drawn core
     - low
     - XMREF moved into vga_core and drawn on the core's axis between the tail halves, with dummies on both sides
     - LVS of vga_core in `signoff run signoff/vga_core.toml`: match, SIGNOFF PASS. Core area 13,143 um². Gain rows: gain_1mv_4to1 25.47 to 26.57 dB over 8 samples at tt, 25.69 to 26.14 dB at the corners
   * - R3-6
     - The VGA's input offset becomes about 11 mV sigma of output DC at maximum gain, which moves with gain, and no row gave it
     - low
     - blk_vga_offset prints the output DC at maximum gain, and an own row holds its sigma over 8 samples to 20 mV, the plan's 1 mV input budget times the gain
     - own row vga_output_offset: sigma 7.1 mV over 8 samples at tt (limit 20 mV)

6. Review of the modes plan
===========================

Section 10 of the architecture (the modes) was read by a reviewer who had no
part in it, with the requirements and the plan only, by hand calculation from
the channel's fitted block figures and the kit's model cards. The cases are
listed in the following table. Each result comes from the clean-clone CI run of
commit eb27214 (`signoff run signoff/agc.toml`), with the VGA core extracted
and the other blocks from their schematics, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - coverage and result now
   * - M-1
     - GAIN = 00 with a fixed iSCALE at 4:1 puts the knee at 4.6 (tt) to 5.9 mVpk (slow_cold), so the 3 to 100 mVpk span reaches 10.6 to 12.2 dB; at 29 dB no single iSCALE gives 2.5 times iMAX at 1 mVpk at every code
     - high
     - iSCALE switched with the GAIN code: 2, 8, 14 and 14 sixteenths of the core current against iMAX of 7, 10, 14 and 20. The 2.5 times rule is kept at GAIN 10 and dropped at 29 dB
     - own row span_4to1_gain (levels_codes, GAIN 00, 01 and 11, every corner, at most 10 dB): 8.14 (slow_cold gcode=0) to 8.49 (fast_hot gcode=0), 9 runs. Own rows gain_code_00 to gain_code_11 (0.3 mVpk, 4:1, nominal plus and minus 2 dB): 00 20.3 (slow_cold) to 20.7 (fast_hot); 01 22.99 (slow_cold) to 23.41 (fast_hot); 10 25.67 (slow_cold) to 26.12 (fast_hot); 11 28.41 (slow_cold) to 28.94 (fast_hot). Steps between codes at tt (3 plus and minus 0.5 dB): 2.7 dB, 2.71 dB, 2.82 dB
   * - M-2
     - PD high at tt leaves the detector's readout, the start-up pull-up and the gain computer's floor branch on: 75 to 410 nA against 20 nA
     - high
     - PD holds the bias core off from both rails, the injector's gate low and its pull-up chain open; the detector's holds are held at VSS, which cuts the readout, and IBED low; the gain computer's IREF pin is opened by a series switch and its floor branch held off. The bench's reference source saturates through a diode at VDD, so IREF's current in PD is counted as delivered
     - own rows pd_current (tt, at most 20 nA) and pd_current_fast_hot (at most 200 nA), worst of PD entered from silence, 30 mVpk at 4:1 and 100 mVpk at 2:1: 11.2 nA at tt, 14.2 nA at fast_hot. Block rows ed_pd_current (at most 2 nA): 0.006941 (slow_cold) to 0.5168 (fast_hot); gc_powerdown_current (at most 20 nA, 2 nA at tt): 0.003128 (slow_cold) to 1.439 (fast_hot)
   * - M-3
     - PD raised under 100 mVpk and lowered under 30 mVpk at 4:1: the held iED is 2.6 dB high, the output wakes 7.4 dB low and recovers by release in 40 to 80 ms; a long PD leaks the holds by the whole 2 dB window
     - high
     - The holds are held at VSS while PD is high and reset by a pulse when it falls, so every wake is an onset from maximum gain
     - own row wake_up (at most 10 ms, every corner), PD entered under 100 mVpk and under silence: 3.839 (fast_hot) to 9.978 (slow_cold). The output stays at maximum gain while the holds climb from VSS, so slow_cold sits near the limit (signoff/pending, wake_up_margin)
   * - M-4
     - MODE 00 to 11 under 30 mVpk with the detector running in 00: iED of 165 to 265 nA against 40 nA, the output 45 dB low and about 300 ms of release; 2:1 to 4:1 at 100 mVpk needs 200 to 250 ms
     - medium
     - One edge detector on MODE1, MODE0 and PD (static gates and starved-inverter delays, no clock) resets both holds through their release stacks on every edge, and holds them at VSS while MODE is 00
     - own row mode_edge (at most 20 ms, every corner, at 30 and 100 mVpk, every ordered pair of the four settings and one edge 1 ms into an attack): 5.001 (fast_hot edge_scale=0.3) to 11.48 (slow_cold edge_scale=1), 6 runs. Block rows ed_reset_pulse (5 to 100 us): 8.6 (fast_hot) to 12.8 (slow_cold); ed_reset_clears (at most 5 mV left on a hold): 1.223 (tt) to 2.524 (fast_hot). R3-4 is covered by the same row
   * - M-5
     - MODE 00, GAIN 11, 30 mVpk, slow_cold: the output clips from about 24 to 28 mVpk of input
     - medium
     - A stated maximum input for each GAIN code in the fixed-gain setting: 40, 40, 35 and 25 mVpk at GAIN 00 to 11, set by the pair's third harmonic and, at 29 dB, by the output branch's headroom
     - own rows thd_fixed_00 to thd_fixed_11 (at most 1 %, every corner, at the stated input): 00 0.52 (fast_hot) to 0.798 (slow_cold); 01 0.5064 (fast_hot) to 0.7756 (slow_cold); 10 0.3899 (fast_hot) to 0.5989 (slow_cold); 11 0.2774 (fast_hot) to 0.4262 (slow_cold). Own rows gain_fixed_00 to gain_fixed_11: 00 20.3 (slow_cold) to 20.7 (fast_hot); 01 22.99 (slow_cold) to 23.41 (fast_hot); 10 25.67 (slow_cold) to 26.12 (fast_hot); 11 28.41 (slow_cold) to 28.94 (fast_hot)
   * - M-6
     - Seen in power-up runs: AP and AN reach VMID slowly, so the loop starts late and a PD held from power-up fails the 10 ms wake-up
     - medium
     - Not repaired, stated in datasheet sections 10.1 and 11
     - no row
