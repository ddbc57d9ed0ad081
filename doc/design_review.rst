=============================
sitka-baseband design review
=============================

1 Scope
=======

The plan of the filter was reviewed before design, by hand calculation and
against the PDK's corner files, and again by a second reading of the plan
and the specification. Each finding below has a failing case, a severity,
the fix carried in the design, and the bench or printed figure that shows
it. Rows marked *open* are listed in ``signoff/pending`` until the figure
that covers them is met at every corner.

2 Findings
==========

The table lists the findings in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The power budget left out the output branches (a replica of MC and
       a mirror of MP1 in every pair). With them, 55 uA per branch either
       costs 9.4 mW or starves G3 at the 226 mV BP peak at fast_hot.
     - serious
     - 70 uA in each of the four branches of a pair, 20 uA per CMFB,
       40 uA of bias.
     - power bench (``power.active_mw``, with the analog and logic supply
       currents printed apart)
   * - R2
     - Noise of the replica, MC, MP1 mirror and R_B adds about 3.3 times
       the noise of R_S in each pair, which gives 37 nV/rtHz at slow_hot.
     - serious
     - Device-by-device budget at k near 0.9, R_S near 4.5 kohm, C_C of
       3 pF or more and a low-voltage MP1 mirror.
     - noise bench at typical and slow_hot (``noise.vn_1mhz_nv``, device
       table written beside the run)
   * - R3
     - G4 at a tenth of its bias does not limit near 200 mV, so the test
       oscillation grows to the loop cells' full scale and runs 2.5 to 4%
       low. Its MC bias also drifts through R_B C_C during the count.
     - serious
     - PRE4 holds G4's coupled gates at VBCT in test mode, so G4 is a
       plain follower pair at a few uA that clips, and PRE4 stays high for
       1 us after TEST falls.
     - trim bench (``trim.osc_err_pct``, ``trim.osc_amplitude_mv``)
   * - R4
     - PRE ending before the bias and the CMFB loops settle stores their
       later movement on C_C, and the held-input response is 3.5 to 18%
       off at 2 us. Floating nodes in power-down can wake with the
       followers cut off.
     - serious
     - PRE ends 1.3 to 1.7 us after PD falls (fast_hot to slow_cold),
       timed by a mirror current into cap_cmim. N1, BP and LP are clamped
       to VSS in power-down. The case held in simulation too (N1 still at
       0.8 V when PRE ended, +5.6 dB that decayed over 10 us), so N1, BP and
       LP are also held at VCM until PREN ends, 0.70 to 0.75 us before PRE
       (design note 30).
     - wake bench (``wake.cm_err_mv``, ``wake.settle_err_pct``)
   * - R5
     - A replica that sinks 10 uA takes 1.7 us to pull twelve coupled gates
       down from VDDA, so the cells are unbiased at 2 us.
     - serious
     - VBC buffer that sinks 150 uA, enabled only while PRE is high.
     - wake bench; bias block bench ``bias_wake``
   * - R6
     - Shunting IREF to VSS in power-down keeps 10 uA flowing from the
       analog rail.
     - serious
     - A series switch opens the IREF path in power-down. The pd bench
       draws IREF from a source on VDDA whose clamp is its compliance.
     - pd bench (``pd.iq_ua`` at fast_hot)
   * - R7
     - A noiseless simulator leaves the biquad at rest in test mode, and the
       counter is reset only by TEST.
     - serious
     - G2's A pair is unbiased in test mode, a 20 fF cap_cmim on BP+ alone
       is stepped when the filter is armed, the counter skips 16 periods
       and raises TIMEOUT after 2 us without an edge.
     - trim bench, started with no kick from the bench
   * - R8
     - A linear 5-bit law cannot meet both the span and the step limits
       once the load capacitance, which does not scale with cap_cmim, is
       counted.
     - serious
     - Two-segment law: bit 4 adds 16.3 units and puts 0.456 units beside
       each unit of bits 0 to 3.
     - trimrange bench (``trimrange.span_down_pct``, ``span_up_pct``,
       ``step_max_pct``)
   * - R9
     - The test-mode budget left out that GL is fixed while Gm follows
       rppd, and that the load does not follow cap_cmim.
     - serious
     - 1.7% for Q and load, BP losses under 0.5% of Gm, limiting 0.5%.
     - trim bench (``trim.osc_err_pct``) at every corner
   * - R10
     - A linear code search needs up to 12 whole-filter transients.
     - minor
     - A count at code 12, scaled to every code by the trim law, then the
       counts of the predicted code and its neighbour, three transients in
       all (B5 below).
     - trim bench (``trim.transients``)
   * - R11
     - VCM = IREF x rppd spans 0.91 to 1.11 V over corners.
     - minor
     - The output common mode is stated as 1.0 +/- 0.12 V.
     - func bench (``func.out_cm_v``)
   * - R12
     - N1 floating to VDDA in power-down cuts off G1's B pair while its
       replica sources current.
     - minor
     - The power-down clamps of R4.
     - wake bench at fast_hot
   * - S1
     - Holding G4's coupled gates at VBCT in test mode puts the whole C_C on
       LP, which adds about 1.3 pF to C3 and runs the oscillator about 14%
       low. Design values cannot centre it, because C3 is also the
       normal-mode capacitor.
     - serious
     - In test mode the coupling plates of G4's B pair (ports CCBP and
       CCBN of gm_cell) are switched from LP to VCM. The small load that
       G4's coupling path puts on LP in normal mode has no dummy, and is
       left to the osc_tracking figure (1.3% at typical).
     - trim bench (``trim.osc_err_pct``)
   * - S2
     - With VDDA ramping and PD low, a starved MP1 lets the replica push
       N1, BP and LP towards VDDA, where every follower they drive stays
       off unless CMC can sink the full replica current.
     - serious
     - The case was seen in DC: G1 with its CMFB settled at 3.05 V on N1,
       because a VCN cascode capped each CMC sink near 30 uA. The sinks are
       now plain NMOS devices that pull up to 170 uA per side when the CMFB
       drives CMC to its top, and the CMFB's start-up device hands it the
       whole tail once the node rises.
     - cmfb block bench ``cmfb_startup``; the startup bench, a supply ramp
       of the whole filter at slow_cold and fast_hot (``startup_cm``,
       ``startup_settle``)
   * - S3
     - Waking straight into test mode fires the kick while BP is clamped
       and releases the counter while the comparator is off, so TIMEOUT
       rises before the filter is awake.
     - serious
     - One signal (ARM) is high only when TEST is high, PD is low and PRE
       has ended. It steps the kick capacitor, enables the comparator and,
       through a VDDD inverter pair, releases the counter.
     - mode_logic block bench ``mode_logic_truth``; the retrim bench, which
       wakes the whole filter straight into test mode (``wake_test_count``)
   * - S4
     - The plan did not say how a new count starts after the trim word
       changes. A tester that keeps TEST high reads the first count again
       for every code.
     - serious
     - Each rise of TEST gives exactly one count, and the counter holds
       COUNT and DONE until TEST falls. The tester lowers TEST, writes TRIM
       and raises TEST for every code, as the trim bench does.
     - trim bench (one transient per code); the retrim bench
       (``retrim_count``); two successive codes in the counter's
       self-checking bench are open with that bench

3 Findings on the first build
=============================

A review of the first build raised nine further findings (B1 to B9). The
table gives the fix that the design carries, the bench or row that shows
it, and its state after the CI run at commit 4a7c350 on the extracted
biquad, with the other runs that each row names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Fix carried
     - Shown by
     - State
   * - B1
     - Keepers give every node of a switched-off pair a DC path to its
       rail, the transient benches start from a supply ramp with ``uic``,
       and the .ac and .noise benches take their hints from the end of a
       wake-up transient at the same corner and sample. No simulator
       option is used, and the hint files from the typical run are gone.
       A power-on hold in the wake timer keeps the filter in power-down
       while VDDA rises.
     - every bench at every corner and mismatch sample in ``signoff run``;
       the start-up bench (``startup_cm``, ``startup_settle``) outside CI
     - Fixed. In the CI run at 4a7c350 every bench found its operating
       point at every corner and sample, the cmfb bench at slow_cold too.
       The start-up bench with the power-on hold met both rows at slow_cold
       and fast_hot (commit f8dc2d8, design note 25); it runs outside CI
       and is listed for that reason
   * - B2
     - A limiter across LP, enabled only in test mode, with its onset on a
       replica diode. G4 runs 15 uA per side in test mode. A faster mirror
       pull-up in every cell side removes most of the loop's growth.
     - ``biquad_damping``, ``biquad_margin`` (``g4_start_margin``,
       ``test_amplitude``) and ``limiter_dc``; amplitude and start time
       from the trim bench
     - Met at the four corners, open at the crossings, listed. With G4 at
       15 uA and the limiter resized for LP's common mode, the start margin
       is 1.52 to 2.62 and the amplitude 204 to 294 mV on the extracted
       biquad (biquad_margin at 6d88c94, design note 28), with little room
       at slow_hot and slow_cold. At the crossings the loop starts
       everywhere, but the amplitude reaches 311 to 352 mV at three of them
       and the margin is 1.43 at fast_mos_slow_passives_hot (crossings
       record, section 2), because the limiter's onset follows VCM rather
       than LP's common mode. The damping against amplitude, recorded
       outside CI (design note 31), is 0.55 to 0.71 a period up to 300 mV
       at three corners, but at fast_hot the loop alone grows from about
       240 mV
   * - B3
     - The array units and fixed parts put code 12 near 10 MHz.
     - trimrange (``cutoff_code12_mhz``) and the trim bench (``code``,
       ``trim_code_margin``)
     - Fixed. With the fixed part 5 units smaller for the span (design
       note 27) and every unit 7.6% larger (design note 29), code 12 gives
       9.99 MHz at typical (trimrange at 83225f5), and the search chose
       codes 9, 7, 4 and 12 at the four corners (trim bench at 83225f5,
       outside CI), so trim_code_margin is met
   * - B4
     - Halved flipped-follower sources. Two other changes were tried and
       not kept.
     - noise bench at typical and slow_hot, with the device shares
     - Met without margin, listed for its aim. 34.97 nV/rtHz at slow_hot
       and 30.16 at typical on the extracted biquad (CI at 4a7c350),
       against the 35 of the row and the 33 aimed at; three attempts on the
       cell are recorded (design note 18)
   * - B5
     - The search counts code 12, predicts the code from the trim law and
       counts it and its neighbour side by side, three transients in all.
     - ``trim.transients`` (``trim_transients``); CI prints its run time
     - Fixed. The search took three transients at typical, slow_cold and
       slow_hot and two at fast_hot (trim bench at 83225f5). A transient of
       the extracted filter takes about half an hour, so the search runs
       outside CI (``make trim-corners``) and its rows are listed for that
       reason
   * - B6
     - The VBC buffer is on while PRE or PRE4 is high, and the PRE4 tail
       reaches G2's A pair only.
     - retrim bench (``retrim_count``)
     - Fixed at typical: after 0.2, 1 and 3 us with TEST low the second
       counts were within 1 of a fresh count (retrim bench at 83225f5,
       outside CI). The other corners were not run, listed
   * - B7
     - A sink holds VBCT while PRE is high.
     - retrim bench, woken straight into test mode (``wake_test_count``)
     - Still open, listed. VBCT is held before ARM, and the loop starts
       when woken straight into test mode, but at typical at 83225f5 that
       count read 140 against 137 awake, because the coupled gates still
       carry the release error of PRE (design note 31). The other corners
       were not run
   * - B8
     - One cap_cmim instance per drawn unit cell, with each bit's wiring
       residue fitted on the drawn array.
     - LVS of the biquad; ``cap_array_law`` on the drawn array alone;
       trimrange on the extracted biquad
     - Fixed. The biquad's LVS matches and its DRC is clean (CI at
       749adcd). After the array columns moved, XC2's bit-4 residue was
       fitted again (design note 26), and the drawn array alone then steps
       within 0.12 units of its law at three corners and at every crossing
   * - B9
     - None needed.
     - level_shift block bench at the six crossings (crossings record,
       section 2)
     - Already handled. The level shifter switched at every crossing and
       fell within 4.23 ns, with no change


4 Findings on the drawn biquad
==============================

The cmfb bench, run inside the whole filter with the biquad extracted, found
one further fault. Its state is from the CI run at commit 1008f61.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Fix carried
     - Shown by
     - State
   * - D1
     - The BP CMFB sits next to G2 with short CMC tracks, and R_DEG is 85u
       on BP and 54u on LP (design note 32).
     - cmfb bench (``cmfb_bp_margin``)
     - Fixed. BP now has at least 50.7 deg, against 23.8 on the old
       drawing.
