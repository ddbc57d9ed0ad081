# sitka-baseband datasheet

## 1 Description

sitka-baseband is a fully differential third-order Gm-C Butterworth low-pass filter with a 10 MHz cutoff for the receive channel of a burst-mode radio on IHP SG13G2. The analog supply is 3.0 to 3.6 V on sg13_hv devices and the logic supply 1.08 to 1.32 V, over -40 to 85 C. A real pole (G1 with C1) is followed by a two-integrator biquad (G2, G3 and the damping cell G4 with C2 and C3), and the biquad's LP node is the output.

Each of the four cells is a pair of linearized source-follower transconductors after "A 3rd-order Low-Pass Filter with High Linearity and Tunable In-band Attenuation for WiMAX/LTE Receiver" (Section 2). A PMOS follower drives the Gm-setting resistor R_S. A degenerated PMOS (MC) above each follower is driven from the opposite input through a 3.1 pF cap_cmim and biased from VBC through 2.4 Mohm of rhigh, so it supplies most of the current that R_S needs and the follower's current holds. The output current is a 1:1 replica of MC less a low-voltage mirror of the follower, which is the current in R_S. The cell's THD at 200 mV peak and 797 kHz is about 20 dB lower than that of a plain follower pair at the same current.

The design values (differential) are listed below.

| Quantity | Value |
|---|---|
| Gm of one cell at typical | 216 uS |
| R_S, R_C, C_C, R_B | 3.2 kohm, 1.33 kohm, 3.1 pF, 2.4 Mohm |
| Branch current I0 | 70 uA |
| C1, C2, C3 unit u1, u2, u3 (differential) | 69.67 fF, 56.49 fF, 72.68 fF |
| C1, C2, C3 fixed part f1, f2, f3 | 33.33, 24.45, 17.48 units |
| Load on LP that does not follow TRIM, C_L (differential) | 0.55 pF |
| Output common mode | 1.0 V +/- 0.12 V (IREF x rppd) |

## 2 Pins

The pins of sitka_lpf are listed below. The counter (osc_counter) is the logic part of the IP and runs on VDDD.

| Pin | Domain | Function |
|---|---|---|
| VDDA, VDDD, VSS | supplies | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |
| INP, INN | analog | input, 0.6 V common mode, from a 1 kohm differential source |
| OUTP, OUTN | analog | output, 1.0 V common mode, into 1 pF and 20 kohm per side |
| IREF | analog | 10 uA sourced into the pin, open in power-down |
| PD, TEST, TRIM[4:0] | 1.2 V logic | power-down, test mode, capacitor trim (code 12 is nominal) |
| COMP, ARMD | 1.2 V logic | squared oscillation and counter release, to osc_counter |
| CLK (osc_counter) | 1.2 V logic | 40 MHz reference clock, running only while TEST is high |
| COUNT[9:0], DONE, TIMEOUT (osc_counter) | 1.2 V logic | reference cycles over 32 oscillation periods, count valid, no oscillation |

## 3 Modes

PD must be high while VDDA rises. The wake timer measures its pulses with the bias currents, and during a supply ramp it ends PRE before VDDA has settled, so the coupled gates would keep a voltage that no longer matches VBC (design note 25). The wake-up described below then brings the filter to its normal state.

In power-down the IREF path is open, every bias output sits at its off rail, N1, BP and LP are clamped to VSS and every coupled gate is held at VDDA. When PD falls the bias starts and PRE shorts every coupled gate to VBC. PREN holds N1, BP and LP at VCM until 0.70 to 0.75 us before PRE ends, so the filter has settled to its input, common mode included, when the coupling capacitors are released. PRE ends 1.31 us after PD falls at fast_hot and 1.70 us at slow_cold.

In test mode G2's A pair is unbiased, G4's inputs are swapped, G4's coupling plates are parked on VCM and PRE4 holds G4's coupled gates at VBCT, so G4 is a plain reversed follower pair at 15 uA per side. A sink holds VBCT while PRE is high, so G4 is biased before the loop starts. The biquad then oscillates at its natural frequency. A limiter across LP, enabled only while TEST is high and the filter is awake, holds the amplitude between 150 and 300 mV at LP, below the loop cells' large-signal region. ARM rises when TEST is high, PD is low and PRE has ended. It steps a 20 fF cap_cmim on BP+ to start the loop, enables the comparator and releases the counter. The counter skips 16 periods and counts 40 MHz cycles over the next 32 (128 at 10 MHz), then holds COUNT and DONE until TEST falls. TIMEOUT rises if no edge arrives for 2 us. While TEST is low the counter is held in reset, but its 30 flops would still draw about 27 uW from a running CLK (0.022 to 0.023 pJ a clock each in the kit's typical Liberty view), more than the margin left below the 6.5 mW limit at typical, so CLK must be stopped then. When TEST falls, PRE4 keeps G4 and G2's A pair precharged for 1 us and the VBC buffer stays on while PRE or PRE4 is high.

## 4 Trim procedure

Each rise of TEST gives exactly one count. For every count the tester lowers TEST, writes TRIM, raises TEST and reads COUNT once DONE is high. The search takes three counts.

1. Count at code 12.
2. Scale that count to every code with the trim law, and take the code whose predicted count is nearest 128 and its neighbour across 128. The count follows the period, which follows the square root of C2 C3. A code with bits b0 to b4 switches n = m (1 + 0.456 b4) + 16.3 b4 units into each array, where m = b0 + 2 b1 + 4 b2 + 8 b3, so bit 4 adds a 16.3-unit segment and 0.456 units beside each unit of bits 0 to 3. Then C2 = u2 (f2 + n) and C3 = u3 (f3 + n) + C_L, with the values of section 1. A count of 100 at code 12 predicts code 20 (neighbour 21), and a count of 160 predicts code 5 (neighbour 4).
3. Count those two codes and keep, of the three counted codes, the one whose count is nearest 128.

The shortest TEST low time is not yet established on the extracted biquad. The retrim bench (`make retrim-corners`) lowers TEST for 0.2, 1 and 3 us between two codes and compares the second count with a fresh count at that code.

## 5 Results

The figures below come from the sign-off run of CI at commit 1008f61 (`signoff run signoff/sitka.toml`), with the biquad simulated from its extracted layout and the other blocks from their schematics with junction areas and estimated wire loads. No figure is from the model yet, because it is not built. The active power is drawn from VDDA and VDDD of the filter awake at code 12, with TEST low, CLK stopped and IREF supplied from outside. The trim search, the retrim and the start-up run outside CI, and the trim figures of the last whole run (commit 8dc9587) are given in the README, section 4.

<!-- results: written by tools/results_table.py -->
The figures come from `signoff run signoff/sitka.toml at commit 1008f61`, each the worst over its mismatch samples, on the netlist named in the last column. A blank cell was not measured at that corner (see signoff/pending), and a figure in parentheses is at a corner that the row does not name, so it is shown and not judged.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Status | Netlist |
|---|---|---|---|---|---|---|---|
| cutoff_trimmed | >= 9.4 MHz, <= 10.6 MHz |  |  |  |  | not measured |  |
| cutoff_untrimmed | reported |  |  |  |  | not measured |  |
| osc_tracking | <= 3 % |  |  |  |  | not measured |  |
| trim_span_down | >= 30 % | 34.01 | 34.18 | 34.99 | 33.85 | met | schematic, biquad extracted |
| trim_span_up | >= 30 % | 31.88 | 32.07 | 33.69 | 31.49 | met | schematic, biquad extracted |
| trim_step | <= 3 % | 2.707 | 2.741 | 2.841 | 2.688 | met | schematic, biquad extracted |
| passband_gain | >= -1 dB, <= 1 dB | 0.1148 | 0.07621 | 0.09994 | 0.04743 | met | schematic, biquad extracted |
| stopband | >= 24 dB | 27.03 | (28.91) | (30.33) | (24.99) | met | schematic, biquad extracted |
| thd | <= -40 dBc | -71.42 | -68.82 | -72.33 | -74.62 | met | schematic, biquad extracted |
| thd_mismatch | <= -40 dBc | -58.54 (5 samples) |  |  |  | met where measured | schematic, biquad extracted |
| noise | <= 35 nV/rtHz | 30.16 |  | 34.97 |  | met | schematic, biquad extracted |
| cell_thd | reported | -68.17 |  |  |  | reported | schematic, biquad extracted |
| follower_thd | reported | -46.91 |  |  |  | reported | schematic, biquad extracted |
| active_power | <= 6.5 mW | 6.497 |  |  |  | met | schematic, biquad extracted |
| powerdown_current | <= 2 uA |  |  |  | 0.0788 | met | schematic, biquad extracted |
| wake_cm | <= 10 mV | 4.641 | 1.218 | 2.603 | 3.096 | met | schematic, biquad extracted |
| wake_settle | <= 1 % | 0.2795 | 0.2665 | 0.1259 | 1.275 | missed | schematic, biquad extracted |
| cmfb_n1_margin | >= 45 deg | 75.63 | 82.19 | 74.11 | 65.54 | met | schematic, biquad extracted |
| cmfb_bp_margin | >= 45 deg | 59.92 | 66.11 | 60.27 | 50.68 | met | schematic, biquad extracted |
| cmfb_lp_margin | >= 45 deg | 69.8 | 90.53 | 69.02 | 48.88 | met | schematic, biquad extracted |
| model_cutoff | <= 2 % |  |  |  |  | not measured |  |
| im3 | <= -50 dBc (stretch) |  |  |  |  | not measured |  |
| counter_bench | <= 0 |  |  |  |  | not measured |  |
| counter_checks | >= 4 |  |  |  |  | not measured |  |
| counter_reset | <= 0 |  |  |  |  | not measured |  |
| flow_violations | <= 0 |  |  |  |  | not measured |  |
| flow_setup | >= 0 ns |  |  |  |  | not measured |  |
| flow_hold | >= 0 ns |  |  |  |  | not measured |  |
| startup_cm | <= 10 mV |  |  |  |  | not measured |  |
| startup_settle | <= 1 % |  |  |  |  | not measured |  |
| wake_test_count | <= 1 |  |  |  |  | not measured |  |
| retrim_count | <= 1 |  |  |  |  | not measured |  |
| g4_start_margin | >= 1.5 | 2.147 | 1.679 | 1.539 | 2.481 | met | schematic, biquad extracted |
| test_amplitude | >= 150 mV, <= 300 mV | 285.1 | 296.2 | 208.2 | 287.6 | met | schematic, biquad extracted |
| trim_code_margin | >= 3, <= 28 |  |  |  |  | not measured |  |
| trim_transients | <= 3 |  |  |  |  | not measured |  |
<!-- end of results -->

The response at three trim codes and the cutoff over the trim word come from the trimrange bench of the same run (extracted biquad), drawn by tools/plots.py. Corners whose trimrange run did not finish would be left out of the second figure.

![Response at typical](response.png)

![Cutoff over the trim word](trim_law.png)

## 6 Open items

Everything that is unmet or not yet built is listed in `signoff/pending` with its reason, and CI prints that list.
