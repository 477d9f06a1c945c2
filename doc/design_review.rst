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

