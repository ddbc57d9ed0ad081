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
| C1, C2, C3 unit (trim law) | 72 fF, 64 fF, 80 fF |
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
| CLK (osc_counter) | 1.2 V logic | 40 MHz reference clock |
| COUNT[9:0], DONE, TIMEOUT (osc_counter) | 1.2 V logic | reference cycles over 32 oscillation periods, count valid, no oscillation |

## 3 Modes

In power-down the IREF path is open, every bias output sits at its off rail, N1, BP and LP are clamped to VSS and every coupled gate is held at VDDA. When PD falls the bias starts and PRE shorts every coupled gate to VBC. PREN holds N1, BP and LP at VCM until 0.4 to 0.55 us before PRE ends, so the filter has settled to its input, common mode included, when the coupling capacitors are released. PRE ends 0.9 to 1.45 us after PD falls.

In test mode G2's A pair is unbiased, G4's inputs are swapped, G4's coupling plates are parked on VCM and PRE4 holds G4's coupled gates at VBCT, so G4 is a plain reversed follower pair at about 5 uA per side. The biquad then oscillates at its natural frequency with its amplitude set by G4's clipping. ARM rises when TEST is high, PD is low and PRE has ended. It steps a 20 fF cap_cmim on BP+ to start the loop, enables the comparator and releases the counter. The counter skips 16 periods and counts 40 MHz cycles over the next 32 (128 at 10 MHz), then holds COUNT and DONE until TEST falls. TIMEOUT rises if no edge arrives for 2 us.

## 4 Trim procedure

Each rise of TEST gives exactly one count. The tester searches the code by successive approximation, and for every code it lowers TEST, writes TRIM and raises TEST, then reads COUNT once DONE is high. A bit is kept while the count is 128 or less. After five steps the last code and its upper neighbour are compared and the one whose count is nearer 128 is kept, so the search takes at most six counts.

## 5 Results

The figures below come from the whole sign-off run (`signoff run signoff/sitka.toml`) on schematics with junction areas and estimated wire loads. No figure is from an extracted layout or from the model yet, because neither is built.

<!-- results: written by tools/results_table.py -->
The figures come from `signoff run signoff/sitka.toml at commit 88971a8`, each the worst over its mismatch samples, on the netlist named in the last column. A blank cell was not measured at that corner (see signoff/pending).

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Status | Netlist |
|---|---|---|---|---|---|---|---|
| cutoff_trimmed | >= 9.4 MHz, <= 10.6 MHz | 10.16 |  | 9.943 |  | met where measured | schematic |
| cutoff_untrimmed | reported | 9.554 |  | 7.717 |  | reported | schematic |
| osc_tracking | <= 3 % | 1.368 |  | 0.1309 |  | met where measured | schematic |
| trim_span_down | >= 30 % | 34.41 |  |  |  | met where measured | schematic |
| trim_span_up | >= 30 % | 31.94 |  |  |  | met where measured | schematic |
| trim_step | <= 3 % | 2.723 |  |  |  | met where measured | schematic |
| passband_gain | >= -1 dB, <= 1 dB | -0.07058 |  | -0.09193 | -0.07755 | met where measured | schematic |
| stopband | >= 24 dB | 29.52 |  | 34.4 | 26.6 | met | schematic |
| thd | <= -40 dBc | -73.37 |  | -77.52 | -71.61 | met where measured | schematic |
| thd_mismatch | <= -40 dBc | -59.79 (4 samples) |  |  |  | met where measured | schematic |
| noise | <= 35 nV/rtHz | 30.54 |  | 35.43 |  | missed | schematic |
| cell_thd | reported | -68.19 |  |  |  | reported | schematic |
| follower_thd | reported | -46.7 |  |  |  | reported | schematic |
| active_power | <= 6.5 mW | 6.307 |  |  |  | met | schematic |
| powerdown_current | <= 2 uA |  |  |  | 0.01678 | met | schematic |
| wake_cm | <= 10 mV | 0.1148 |  | 0.4111 | 0.2763 | met where measured | schematic |
| wake_settle | <= 1 % | 0.008923 |  | 0.2475 | 0.5868 | met where measured | schematic |
| cmfb_n1_margin | >= 45 deg | 65.43 | 94.46 | 64.94 | 57.44 | met | schematic |
| cmfb_bp_margin | >= 45 deg | 67.1 | 84.5 | 67.86 | 59.35 | met | schematic |
| cmfb_lp_margin | >= 45 deg | 83.38 | 158.8 | 82.78 | 66.1 | met | schematic |
| model_cutoff | <= 2 % |  |  |  |  | not measured |  |
| im3 | <= -50 dBc (stretch) |  |  |  |  | not measured |  |
| counter_bench | <= 0 |  |  |  |  | not measured |  |
| counter_checks | >= 4 |  |  |  |  | not measured |  |
| counter_reset | <= 0 |  |  |  |  | not measured |  |
| flow_violations | <= 0 |  |  |  |  | not measured |  |
| flow_setup | >= 0 ns |  |  |  |  | not measured |  |
| flow_hold | >= 0 ns |  |  |  |  | not measured |  |
<!-- end of results -->

The response at three trim codes and the cutoff over the trim word come from the trimrange bench of the same run (schematic), drawn by tools/plots.py. Corners whose trimrange run did not converge are left out of the second figure.

![Response at typical](response.png)

![Cutoff over the trim word](trim_law.png)

## 6 Open items

Everything that is unmet or not yet built is listed in `signoff/pending` with its reason, and CI prints that list.
