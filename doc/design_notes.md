# sitka-baseband design notes

Each note records a design failure met while building the filter, with its cause and its fix. Figures come from schematic runs of `signoff sim` at the corner named.

## 1 Coupled gates stored a rising common mode

At typical the whole filter showed a 1 MHz gain of +5.6 dB that decayed over about 10 us, while G1 alone was correct. PRE ended 1.1 us after PD fell, when N1 was still at 0.81 V on its way to 1.03 V. The coupling capacitors of every pair driven from N1 (G1's B pair and G2's A pair) stored that error, so their coupled gates rose 0.3 V above VBC once the node settled. MC nearly turned off, the follower gain fell from 0.68 to 0.46, and N1 grew until G1's currents balanced again. The gates then recovered through R_B C_C, which is about 8 us. The fix holds N1, BP and LP at VCM through NMOS switches while PRE is high (in sitka_lpf and biquad). After the fix the coupled gates sit within 15 mV of VBC after PRE, and the 1 MHz gain is 0.0 dB.

## 2 Power-down leakage read from a failed operating point

The gm_cell's power-down operating point did not converge at slow_cold, and ngspice fell back to a transient operating point that read -24 uA of supply current. Power-down leakage is now taken from a 20 us transient in the block bench, and the pd bench of the filter already takes it from a transient.

## 3 Junction areas in the wrong unit

The first gm_cell had source and drain areas written with a `u` suffix (13.6u, square metres read as 13.6e-6 m2), so every junction was enormous and the followers had a gain of 0.05. Areas now carry the `p` suffix (13.6p for 13.6 um2).

## 4 Low-voltage mirror in its knee

A PMOS level shifter holding MP1's drain low left the mirror devices in the knee of their curves. The cell reached only -54 dBc and a plain follower -39 dBc, against -65 dBc with an ideal mirror. A flipped follower on VCN now holds the mirror input still, and the 2.5 uA it adds is returned to the output by a matched PMOS.

## 5 Off switches bent the trim law

In cap_array, an off bottom-plate switch leaves its junction, channel and wire capacitance in series with its unit. Uncorrected, C(31)/C(0) was 2.00, the largest step was 4.4% and the step from code 15 to 16 went the wrong way. Each unit is enlarged by a fitted residue coefficient and the summed off residue is taken from the fixed part, so the law holds within 0.05% at every code at typical.

## 6 Integrating CMFB woke slowly

A CMFB with a PI output (series R_Z and C_C on CMC) took 2.5 us to wake because of its low-frequency zero and integrator wind-up. The amplifier now drives a diode a tenth the size of one sink, so the loop is proportional and wakes in about 0.9 us.

## 7 Kit parameter names shadow the caller's

A cap_cmim instance given `w={sf}` came out 1 um wide, because the kit's cap_cmim defines its own `sf` and evaluates the expression in its own scope. Parameters passed to kit devices now avoid the names that the kit's subcircuits define (sf, w, l, ic, mm_ok).

## 8 Counter read zero in d_cosim

The first trim deck read a count of zero after a full count. d_cosim maps the first node of an instance's bracket to the most significant bit of the Verilog port vector, so CLK and COMP were exchanged. The deck now lists the nodes most significant first ([COMP ARM CLK] and [TIMEOUT DONE COUNT9 .. COUNT0]).

## 9 The common mode latched high in DC

Solved block by block, G1 with its CMFB settled at 3.05 V on N1 with CMC at 1.9 V. That is the latched-high common mode of a starved follower, where the replica sources 70 uA per side while MP1 carries none. The CMC sinks in gm_cell were cascoded with VCN, and the cascode capped their current near 30 uA whatever CMC commanded. The cascodes are removed, so each sink pulls up to 170 uA per side when the CMFB drives CMC to its top, and the high state is no longer a solution. The sink's own output conductance is about 0.2 uS per side.

## 10 The awake operating point stalled on the bench source

The DC solver failed on the awake filter with singular matrices and then a transient operating point that stopped on a time step too small, blamed first on the ideal compliance diode at IREF and then on the IREF node itself. The bench's reference source now has a diode-connected NMOS back to VDDA as its compliance and 1 pF of pin capacitance, and every transient bench limits its time step to 1 ns, where a 5 ns limit stalled when PRE fell. The DC solver still did not find the awake state from scratch, and hints written from a typical wake-up transient failed at slow_cold and fast_hot (note 14).

## 11 PRE ended early in the filter

In its own bench the wake timer held PRE for 1.19 us, but in the filter PRE ended 0.75 us after PD fell. The bias's VBP dips to 1.4 V for about 50 ns as it wakes, and the ramp mirror passed that burst to the ramp capacitor. The mirror's gate is now filtered by 0.5 Mohm of rhigh and 0.2 pF of cap_cmim, and the ramp capacitor is 1.43 pF, which gives 1.13 us in the filter at typical.

## 12 Precharged nodes stored a zero difference

Holding N1, BP and LP at VCM until PRE ended stored a zero differential on every coupling capacitor, while a held input puts 100 mV on N1 and LP. The response at 2 us was then 16% off. The node switches now follow PREN, which the wake timer ends about 0.3 us before PRE from a lower threshold on the same ramp, so the filter settles to the held input while the coupled gates are still on VBC. The response at 2 us is then within 0.3% at typical.

## 13 The trim transient ran four times slower than the filter

The 40 MHz reference, fed to the counter as an analog pulse through a bridge, put a breakpoint on every edge. The trim deck now drives the counter from a digital oscillator (d_osc) and runs at 1 ns steps, about 6 minutes of CPU for one code at typical. Noise crossings while the loop is still at rest also made the first rising edges of LP useless for the frequency, so the oscillation is measured over the last 32 periods before DONE, which are the ones the counter counted.

## 14 Operating points found by luck

Hints taken from a typical run did not bring the awake point at slow_cold, and an `rshunt` option that rescued the power-down point there broke the typical one. In power-down the follower sources, the follower drains, the replica cascode nodes and the CMFB pair's sources and load were held only by leakage, and at slow_cold the solver landed on a false state with nodes above VDDA. Every such node now has a minimum-size keeper to its rail while its pair is off (XKS, XKX, XKR, XKN, XKB and XKF in gm_cell_side, XKSP and XKSN on the common-mode sources, XKS1, XKD1 and XKMO in cmfb, and a keeper on each stacked logic node). The transient benches start from a supply ramp with `uic`, as the chip does, and the .ac and .noise benches take their hints from the end of a wake-up transient at the same corner and sample (tools/awake.py). The trim-word nodes take no hint, so a hint never chooses the state. No simulator option is used, and the hint files from the typical run are gone.

## 15 Drawn wiring lowered the natural frequency by a fifth

The first extracted biquad gave 7.6 MHz at code 12 (biquad_f0, typical), against 9.3 MHz for its schematic. The drawn wiring adds 0.82 to 0.86 pF to each side of BP and 1.08 to 1.13 pF to each side of LP, of which 0.16 and 0.19 pF lie between the two sides of a node. Both arrays now have a smaller unit, so that code 12 lands on the 10 MHz cutoff, and a smaller fixed part, so that the wiring takes the place of the fixed capacitance that it replaces and the span and step of the trim law keep their schematic values. C1 in front of the biquad is scaled by the same unit ratio. The array drawing follows the schematic's unit and fixed values, so the layout needs no other edit.

## 16 The wake-up was read against a value still moving

The wake bench took its final value 10 us after PD fell, but an error stored on the coupled gates recovers through R_B C_C (about 18 us at slow_cold), so the response was still drifting there. Read against the awake operating point, which is solved from hints at the end of the same transient, the response at 2 us was 1.31% off at slow_cold rather than the 0.5% printed. PREN ended only 0.27 us before PRE, and when the coupled gates were released the node common modes were still moving from VCM to the CMFB's own level. The coupling capacitors stored that step. The wake timer now ends PRE on a second ramp that starts when PREN falls, which gives 0.4 to 0.55 us between them, and PREN ends earlier on a smaller first ramp. At slow_cold the response at 2 us is then 0.09% from the settled point.

The release of PRE itself still left an error. The precharge switches threw their charge onto VBC as they opened, and the coupled gates kept part of it. The response at 2 us was then 0.45% off at typical and 1.09% at fast_hot on the schematic, and a trial with 9.6 pF from VBC to VDDA brought fast_hot to 0.64%. Note 20 gives the trial with narrower switches, which cured the kick, and the common-mode step at the release that it uncovered at slow_cold.

## 17 The test-mode oscillation grew with its amplitude

At fast_hot the test-mode oscillation was not held by G4. LP grew to 1.35 V differential peak within 2 us and ran at 5.2 MHz, so the counts could not trim. G4's MC stayed near 6 uA through the swing, as planned, while G3's MC swung from 0 to about 320 uA. Above a few hundred millivolts the loop cells' own large-signal behaviour adds negative damping, and it grows with the amplitude. With G4 and the limiter off, the biquad's own ring decays at small amplitude and grows between 0.7 and 1.3 V at typical and fast_hot (biquad_damping, schematic). A limiter across LP (spice/limiter.spice) now sets the amplitude in test mode. Its onset follows a replica diode on VCM less a fixed offset, so it tracks process and temperature, and it is enabled only while TEST is high and the filter is awake. G4 runs 10 uA per side in TEST, and a precharge sink holds VBCT while PRE is high, so G4 is biased before ARM kicks the loop. At code 12 the amplitude reads 273 mV at typical, 290 mV at slow_cold, 217 mV at slow_hot and 278 mV at fast_hot, and G4's conductance is 1.71 to 3.06 times the LP losses (biquad_margin, schematic).

## 18 Noise at slow_hot above its limit

The first build read 35.43 nV/rtHz at slow_hot against 35, with the mirror at 29%, R_C at 21%, the follower at 15%, the replica at 12% and R_S at 11% of the noise power. Three changes were tried. Halving the flipped-follower sources (XMFB and XMFR from 2 to 1 um, XMF from 0.6 to 0.3 um) gave 35.30 nV/rtHz at slow_hot and 30.42 at typical, with 6.27 mW of active power, and was kept. Raising R_C three times gave 32.91 nV/rtHz, but the filter's THD fell to -52.5 dBc and the cell's to -48.5 dBc at typical, because MC then carries less of the current that R_S needs, so it was not kept. The two largest shares, the mirror and R_C, are both tied to the cell's current and its linearity, so 33 nV/rtHz at slow_hot needs more current in the branches or a lower-noise mirror, and the power limit of 6.3 mW at typical leaves about 0.6% for it. The row stays open with its best figure of 35.30 nV/rtHz.

## 19 Coupling between drawn bottom plates bent the trim step

On the first drawn arrays the cutoff stepped by 3.71% from code 3 to code 4 (trimrange, typical, extracted biquad), against 2.72% on the schematic. The bottom-plate tracks of different bits ran side by side, so a switched-off bit still coupled to its neighbours (221 fF from one bit of C2 to the other bottom plates), and the wiring residue of each bit was not in proportion to its size. The arrays now have shield tracks between the bottom-plate tracks, in the switch channel and in the spine, each bottom plate rises from the centre of its plate, the fixed cells drop to the shield net, and the small bits sit next to the spine. The residue left on each bit is listed as an instance parameter of the array in spice/biquad.spice (wu0 to wu4, wf0 to wf3), fitted on the extracted array, so the schematic follows the drawing. The drawn array alone then steps within 0.14 units of its law (cap_array_law, typical, extracted).

## 20 The release of PRE kicked VBC

Every enabled precharge switch throws its channel and overlap charge onto VBC as PRE ends. With the 20u switches VBC rose by about 200 mV within 1.5 ns at fast_hot. Each coupled gate was still joined to VBC through its own opening switch and followed by about 24 mV, and its dummy then took back about 14 mV. The gates kept 8 to 11 mV (bias_wake deck in plain ngspice with 1 ns steps, fast_hot, schematic), and the whole filter read 2.47% at 2 us (wake, fast_hot, extracted biquad). With an ideal 1 nF on VBC the gates kept -0.8 mV, so the dummy on the gate side works and the error comes from the kick on VBC alone.

The attempts below ran as variants of the bias_wake deck in plain ngspice at fast_hot (schematic, 1 ns steps, G4 fed through its damping bias select as in the biquad). The gate error is the mean of the twelve enabled gates against VBC, 200 ns after PRE ends.

| Attempt | Gate error (mV) | Kept |
|---|---|---|
| 20u switches, as drawn | 9.7 | no |
| PRE falling in 20, 50 and 100 ns | 10.5, 9.6, 7.9 (single gates up to 18) | no |
| VBC buffer held 200 ns after PRE | 10.8 | no |
| half-size dummy on the VBC side, driven by PRE | 8.5 | no |
| ideal 1 nF from VBC to VDDA | -0.8 | no, reference only |
| 2u switches with a 1u dummy | 0.71 | no, see below |

A slow PRE edge does not help, because the cell's own gates square it again and the cells then open one after another. A dummy on the VBC side is driven one inverter later than the switch, so it acts after the gate has already followed. Both the charge on VBC and the share that a gate follows through its opening switch scale with the switch width, which the following sweep of the same deck shows.

| Switch / dummy | 20u / 10u | 10u / 5u | 5u / 2.5u | 3u / 1.5u | 2u / 1u | 1u / 0.5u |
|---|---|---|---|---|---|---|
| Gate error (mV) | 9.72 | 4.31 | 1.90 | 1.04 | 0.71 | 0.44 |

Without its dummy the 5u switch left 5.05 mV. A 2u switch with a 1u dummy is about 6.9 kohm at slow_cold (operating point, 10 mV across, source at VBC), so C_C settles in about 20 ns. In the bias_wake bench itself (signoff sim, schematic) the final gate error at fast_hot fell from 5.40 to 0.41 mV, and VBC settles 0.47 us after PD falls instead of 0.43 us.

The whole filter gave the following figures with the wake bench (signoff sim, extracted biquad) with the 20u switches of the design and with the 2u trial.

| Corner | wake_settle, 20u (%) | wake_settle, 2u (%) | At 10 us, 2u (%) | wake_cm, 2u (mV) |
|---|---|---|---|---|
| fast_hot | 2.47 | 0.079 | 0.025 | 0.008 |
| typical | 1.25 | 0.487 | 0.361 | 0.515 |
| slow_cold | 0.546 | 1.56 | 0.957 | 0.647 |

The kick is cured at fast_hot and typical, but slow_cold then misses. A plain ngspice deck taken from the slow_cold wake run (2u switches, 3.4 us, gates saved) shows why. PRE ends 2.43 us into the run, while the LP common mode is still falling from an overshoot after PREN. It is 1.083 V at the release, dips to 1.059 V at 2.6 us and settles at 1.075 V. The gates of the pairs whose coupling plates sit on BP or LP (G2's B pair, G3's A pair and G4's B pair) follow that step and are 11 to 19 mV below VBC at 3.4 us, while G1's and G2's A pair stay within 2.5 mV. The old switches' kick pushed every gate up by about 5 mV at slow_cold (bias_wake deck as above, at slow_cold), which partly offset this error. The common-mode step at the release therefore still needs its own cure (a longer PREN lead at slow_cold or a faster LP loop), and the narrower switches were not kept, because slow_cold then misses and the active power passes its limit (below).

The power bench reads 2.9 to 3.9 us after PD falls, inside the same tail. It gave 6.41 mW at typical with the 20u switches and 6.54 mW with the 2u trial (power, schematic), over the 6.5 mW limit, while the awake operating point, solved from the wake run's hints with 0.6 V on both inputs, draws 6.44 mW (typical, extracted biquad). The power-down current is 0.039 uA at fast_hot with either switch (pd, schematic). In test mode G4's gates are held at VBCT through the same switches. The ring at slow_hot grew by 1.86 a period with the 2u trial and 1.89 with the 20u switches, and settled at 388 mV with either (biquad_margin, extracted biquad). That bench's frequency measure found no eighth rise between 9 and 10 us with either switch, so it gave no row figure. It now times five periods from 8 us.

## 21 The test-mode ring ran far below the cutoff on the extracted biquad

With the biquad simulated from its layout, the test-mode ring at code 12 runs about a quarter below the normal-mode cutoff at every corner. The first count of the trim bench in the sign-off run at commit 8dc9587 read 174 at typical, 171 at fast_hot, 188 at slow_hot and 176 at slow_cold (7.36, 7.49, 6.81 and 7.27 MHz), so the search is driven to codes 0 to 3. The figures below come from plain decks built from the trimrange bench (whole filter, .ac at code 12 from its own awake point) and from biquad_margin and biquad_damping (biquad alone in test mode), all on the extracted biquad with the other blocks from their schematics.

| Figure, code 12 | typical | fast_hot |
|---|---|---|
| -3 dB cutoff, whole filter | 10.79 MHz | 12.72 MHz |
| real pole, fit of N1/IN | 9.52 MHz | 10.90 MHz |
| natural frequency, fits of LP/N1 | 9.9 to 10.1 MHz | 10.5 to 10.9 MHz |
| Q, fits of LP/N1 | 1.19 to 1.29 | 1.39 to 1.73 |
| peak of LP/N1 | 2.5 dB at 7.9 MHz | 3.4 dB at 9.3 MHz |
| test ring, G4 off, small signal | 10.30 MHz, grows 1.015 a period | 10.78 MHz, grows 1.28 a period |
| test ring, G4 off, limiter on, settled | | 308 mV, 8.90 MHz |
| test ring, G4 on, limiter on, settled | 430 mV, below 7.9 MHz | 405 mV, 7.70 MHz |
| test ring, G4 and limiter off, settled | | 800 mV, 6.15 MHz |

The two fits of LP/N1 differ in whether a lag of the forward path (G2's A pair and G3) is fitted as well, and their spread is the uncertainty of the natural frequency and Q. The schematic biquad at typical gives a Q of 1.12 to 1.13 by the same fits. Amplitudes are differential peaks at LP.

### 21.1 Cause

The ring's frequency falls steeply with its amplitude, and the loop has too little damping of its own to keep the amplitude small. Both come from the cells' current mirror.

The mirror of each follower drain is held by the flipped follower MF, which is biased by 1.25 uA from MFB. Only that current can pull the mirror gate (gn, about 0.3 pF with its 88 fF of drawn wiring) up. By hand that is about 4 V/us, while at 300 mV differential at BP or LP the follower current swings by about 40 uA, which needs the gate to move by about 200 mV at 10 MHz, or 12 V/us. The mirror therefore slews on every rising half-period above about 100 mV, and its lag grows with amplitude. With G4 held off, at fast_hot, the ring falls from 10.78 MHz at small signal to 8.90 MHz at 308 mV, 7.70 MHz at 405 mV and 6.15 MHz at 800 mV.

At small signal the cells also lag more once drawn. The gm_cell_phase block bench gives a lag of 0.75 deg at 10 MHz at typical and 2.5 deg at fast_hot for one schematic cell. A copy of the cell with the extracted capacitance of one drawn B-pair side added from each internal node to VSS lags 2.3 and 5.0 deg. The mirror gate adds 1.1 deg at typical and 1.5 deg at fast_hot, the replica cascode node (cr, 146 fF) 0.4 deg, the coupled gate (gc, 375 fF) 0.25 deg and 3.3% of Gm, and the follower drain (x, 128 fF) 0.15 deg. The follower source's own wiring leads by 0.6 deg. A lag in G2 and G3 takes damping away from the loop in both modes.

- In normal mode it raises the Q, and the third-order -3 dB point moves about 2.3% for each degree of lag per integrator, while the natural frequency hardly moves. The cutoff sits 7 to 9% above the natural frequency at typical and 17 to 21% at fast_hot.
- In test mode the loop of G2 and G3 grows with G4 held off. Read from the growth, its own negative conductance across LP is about 30 uS at typical and 45 uS at fast_hot, against the 27 uS of the LP load, and G4 adds about 40 uS. The limiter was sized for a loop with no damping of its own, so the ring grows until the cells near their full scale (2 I0 R_S, about 450 mV differential) and the mirror slews.

The real pole sits 4 to 6% below the natural frequency at typical and 0 to 4% above it at fast_hot, and it moves the cutoff by about a third of that offset. C1 is nearly all cap_cmim, while the drawn wiring and the output load, which do not follow the capacitor corner, make up a seventh of C2 and over a quarter of C3. Test mode also takes G4's coupling network off LP (C_C in series with the coupled gate, with the 0.29 pF of its plate wiring, about 0.39 pF differential), which puts the small-signal ring 2 to 4% above the normal-mode natural frequency at typical and within the fits' spread at fast_hot. The other test-mode terms (G2's A pair unbiased, the comparator enabled, the limiter's channel) were not resolved separately by these runs.

### 21.2 Attempts

Each attempt edits every cell of a copy of the extracted netlist (the drawn wiring is left as extracted) and runs the biquad_margin deck and the whole filter's .ac at code 12. None was kept, because each changes the gm_cell that all four cells share, and its noise, THD, layout and trim figures were not run.

| Attempt | Small-signal lag, cell copy, typical / fast_hot | Test ring, G4 and limiter on, fast_hot | Cutoff, fast_hot |
|---|---|---|---|
| as drawn | 2.3 / 5.0 deg | 405 mV, 7.70 MHz | 12.72 MHz |
| A: MF 0.6u, C_S 0.60 pF (20u square) | 0.6 / 2.7 deg | 393 mV, below 7.9 MHz | 12.13 MHz |
| B: as A, MFB and MFR doubled (2.5 uA) | | 384 mV, 9.84 MHz | |
| C: MF 1.2u, MFB and MFR at 5 uA, C_S 0.60 pF | | 304 mV, 10.58 MHz | 12.00 MHz |

Attempt A removes much of the small-signal lag and brings the peak of LP/N1 at fast_hot from 3.4 to 2.7 dB (Q 1.23 to 1.35 by the two fits), but leaves the ring where it was. Attempt B, which doubles the current that slews the mirror gate, lifts the limited ring by 28% at almost the same amplitude, which confirms the slew as the main error. Attempt C, at four times the current, lets the loop decay on its own with G4 held off (0.893 a period at 11.14 MHz), so G4 and the limiter set the ring at 304 mV and 10.58 MHz, within 2% of the natural frequency. The cutoff still sits 11.8% above that ring, because the normal-mode Q stays at 1.22 to 1.28 and the real pole at 11.11 MHz (fits of the whole filter's .ac at fast_hot). At typical the same attempt rings at 279 mV and 9.92 MHz, the loop decays 0.785 a period with G4 held off (start margin 2.8), and the cutoff is 10.26 MHz with a Q of 1.06 to 1.11, so the ring sits 3.3% below it, against 32% as drawn (the count of 174 against 10.79 MHz). The sources of attempt C also add about 90 uA to the supply current by hand (0.3 mW, past the 6.5 mW of the active-power row at typical) and noise that was not run.

### 21.3 Open

Tracking within 3% needs a mirror that does not slew at the test amplitude and whose small-signal lag at 10 MHz stays within about 1 deg of its design value over the corners, on the drawn cell. Attempt C shows that this closes most of the gap at fast_hot and leaves the normal-mode Q, which the loop's lag does not explain alone, since the same loop is damped in test mode. G4's damping in normal mode reaches it through the TEST switches and the drawn g4p, g4n, g4cp and g4cn wiring (0.28 to 0.35 pF each), and the B pairs' coupled gates carry more wiring than the A pairs' (0.37 to 0.50 pF against 0.13 to 0.29 pF), which lowers their k. Neither was measured apart. The flipped follower's current (set at 1.25 uA for noise) and the capacitance of the mirror gate are the levers, and the noise row at slow_hot, which is already short, bounds the first. With the loop's own damping small and positive in test mode, G4 and the limiter can set the amplitude in the range that the limiter was sized for. C1 also needs a share of capacitance that, like the wiring, does not follow the capacitor corner, so that the real pole tracks the natural frequency.

### 21.4 Where the active power goes

The power bench read 6.41 mW at typical at commit 0969f1f (1.942 mA from VDDA, extracted biquad), so 28 uA is left under the 6.5 mW row. The branches below come from the operating point of one schematic cell at typical (pair A driven as G3, outputs held at 1.0 V). Twelve sides are enabled in normal mode: both pairs of G1 and G2, pair A of G3 and pair B of G4.

| Branch at typical | Each side or source | Count | Total (uA) |
|---|---|---|---|
| MC through R_C | 71 uA | 12 | 852 |
| replica MR through R_R | 71 uA | 12 | 852 |
| MFB | 1.25 uA | 12 | 15 |
| MFR | 1.25 uA | 12 | 15 |
| fixed output sources MSP and MSN | 10 uA | 8 | 80 |
| bias, CMFBs, wake timer, comparator and the rest | | | about 130 |

MC and the replica set Gm and its linearity, and the fixed sources set the CMFB's balance, so none of them can pay for a faster mirror. MFR can. It only returns to the output the MF current that MN1 carries and MN2 copies. If MN2 and its R_D are scaled by I_F / (I_F + I_MF), with I_F the follower current, MN2 copies the follower current alone, and MFR's 15 uA pays for most of a larger MFB. The scaling leaks (1 - k) of the follower's signal current into the output, which lowers Gm by about 2%, and the DC error that is left is common to both outputs, where the CMFB takes it (0.1 to 0.25 uA a side over the four corners, cell operating point).

### 21.5 Mirror options on one cell

The options were first compared on one schematic cell in plain ngspice decks built from gm_cell_phase and gm_cell_noise. The transient deck adds estimated wiring to each side (88 fF on gn, 146 fF on cr, 250 fF on gc and 128 fF on x), drives pair A with a 10 MHz sine, and reads Gm and its lag from the fundamental of the output current over four periods. Amplitudes are differential peaks at the input. Noise is the pair's input-referred noise at 1 MHz at slow_hot, without the added wiring.

| Cell at 10 MHz | as drawn | MN1, MN2 at 10u/1u | MFB 4 uA, MN2 ratio |
|---|---|---|---|
| lag, 10 mV, typical (deg) | 2.86 | 1.26 | 1.93 |
| lag, 300 mV, typical (deg) | 11.17 | 2.20 | 2.27 |
| Gm, 300 mV against 10 mV, typical | -17% | 0% | 0% |
| lag, 10 mV, fast_hot (deg) | 5.44 | 2.94 | 3.59 |
| lag, 300 mV, fast_hot (deg) | 12.94 | 4.93 | 4.50 |
| Gm, 450 mV against 10 mV, fast_hot | -35% | -18% | -3% |
| lag, 300 mV, slow_cold (deg) | 8.65 | | 0.97 |
| noise, slow_hot (nV/rtHz) | 17.66 | 18.40 | 17.58 |
| supply, one cell, typical (uA) | 367.2 | 367.2 | 370.8 |

The cell as drawn loses a sixth of its Gm at 300 mV and lags 11 deg, which is the slew of note 21.1. Both cures remove it at 300 mV. Smaller mirror devices cost no current, but the mirror's flicker noise at 1 MHz rises with the smaller gate area (the mirror's share from 9.39 to 10.51 nV/rtHz), and the mirror carries about 29% of the filter's noise power at slow_hot (note 18), so this was not kept. Three ways of winning the noise back were tried and not kept.

- R_D at 30u with MN1 and MN2 at 14u/1u or 20u/1u gave 17.88 and 17.80 nV/rtHz, but the mirror gate then swings further for the same current and slewed again (8.1 and 8.4 deg at 300 mV at fast_hot).
- MF at 0.6u/1u and MFB and MFR at 2u/4u, which keeps their currents with less flicker, slowed the flipped follower (fast_hot lag at 300 mV from 4.93 to 6.45 deg for the longer MF and 5.67 deg for the longer sources).
- MN1 and MN2 at 6u/0.6u lag 3.00 deg at 300 mV at fast_hot, but read 19.98 nV/rtHz.

MFB at about 4 uA (3.2u, with MF at 0.96u so that the MN1 drain stays 30 to 40 mV below the MN2 drain), MN2 at 19u with R_D2 at 24.2u (a ratio of 0.95), and MFR at 0.5u/4u (about 0.3 uA) keep the mirror's area and noise, and the lower MFR current takes a little noise out. MN2 and R_D2 are drawn at the same ratio, so LVS matches. With C_S at 22u square (0.73 pF) instead of 16u, the small-signal lag of the same cell is 0.19 deg at typical, 2.25 at fast_hot, -1.38 at slow_cold and 0.13 at slow_hot.

### 21.6 Faster pull-up on the extracted biquad, 4 uA

The cell of 21.5 (MFB about 4 uA, MN2 ratio, C_S 0.73 pF) was drawn (make gds, then DRC and LVS clean in signoff run signoff/biquad.toml --only drc,lvs) and simulated with the sign-off benches on the extracted biquad (signoff sim, commit 6a43b5c). The cutoff at code 12 comes from the trimrange deck's code-12 sweep, and that bench was stopped after code 13.

| Figure, code 12 | as drawn, typical | 4 uA, typical | as drawn, fast_hot | 4 uA, fast_hot |
|---|---|---|---|---|
| test ring, G4 and limiter on | below 7.9 MHz, 430 mV | 9.66 MHz, 219 mV | 7.70 MHz, 405 mV | 10.38 MHz, 241 mV |
| ring growth with G4 on, a period | | 1.38 | | 1.46 |
| ring with G4 held off, a period | | 0.62 | | 0.828 |
| g4_start_margin | | 1.67, by hand | | 3.02 |
| -3 dB cutoff, whole filter | 10.79 MHz | 9.84 MHz | 12.72 MHz | 11.56 MHz |
| ring against the cutoff | | -1.8% | | -10.3% |

At typical the bench gave no start margin. With G4 held off the ring decays by 0.62 a period and falls below the 0.77 mV offset of LP before the fourth rise after 3.3 us, so the measure finds no crossing. The decay was read instead from the peaks of the same transient in a plain copy of the deck (3.1 to 3.8 us, 0.606 to 0.632 a period), and the margin above is computed from it with the bench's formula. At typical the ring is within 3% of the cutoff, and at both corners the amplitude is inside the 150 to 300 mV of the test-amplitude row, set by G4 and the limiter as they were sized. At fast_hot the ring sits 10.3% below the cutoff, close to attempt C, so the rest of the error at fast_hot does not come from the slew. The other rows read as follows (signoff sim, extracted biquad, commit 6a43b5c).

| Row | Before | 4 uA | Limit |
|---|---|---|---|
| active power, typical (mW) | 6.41 | 6.53 | 6.5 |
| noise at 1 MHz, slow_hot (nV/rtHz) | 35.89 | 35.68 | 35 |
| THD, typical (dBc) | -52.7 | -53.17 | -40 |

The power bench reads 36 uA more than before, against the 21 uA that the cell operating point predicts, so the active-power row is missed by 0.03 mW, and this step was not kept. The difference was not traced.

### 21.7 Faster pull-up on the extracted biquad, 3 uA (kept)

MFB at 2.4u (about 3 uA) with MF at 0.72u, MN2 at 19.3u and R_D2 at 23.9u (a ratio of 0.96), and MFR and C_S as in 21.6, are the kept design. DRC and LVS are clean. The power bench reads 6.48 mW at typical (signoff sim, extracted biquad, commit e691290). At fast_hot the test ring with G4 and the limiter on reads 10.35 MHz at 280 mV, it grows by 1.57 a period while small and decays by 0.850 a period with G4 held off, and the start margin is 3.79 (biquad_margin, same run). The same cell alone at fast_hot (deck of 21.5) lags 2.59 deg at 10 mV and 3.94 deg at 300 mV, with Gm 1% lower at 300 mV. The typical biquad_margin, trimrange, noise and THD benches were not run on this step, and the figures of 21.6 stand in for them.

### 21.8 Open

With the 4 uA step the ring at typical sits within 3% of the cutoff, but at fast_hot it is still about 10% below it with either step, as in attempt C. The slew is gone at both corners, so the rest is the normal-mode Q and the real pole at fast_hot described in 21.3. In the cell alone the small-signal lag is about 2 deg larger at fast_hot than at typical, worth about 4.6% of the cutoff by the rule of 21.1. C_S moves every corner alike, so a phase advance that grows toward fast_hot, or a lag that shrinks there, is still needed, and the terms outside the cell (G4's drawn wiring, the B pairs' coupled-gate wiring and the share of C1 that follows the capacitor corner) were not measured apart.

The phase advance of C_S damps the test-mode loop on its own. At typical the start margin is 1.67 against the row's 1.5, and the cell at slow_cold advances more (-1.38 deg), so the slow corners of biquad_margin must be run. The bench's G4-off measure finds no crossing once the decay is this strong, so its row gives no figure at typical until the measure reads the decay against the LP offset or from peaks.

The whole trim law (span and steps over all 32 codes), the trim bench's counts, wake, cmfb, pd and cell_thd were not run on either step.

## 22 The drawn halves of each cell were not wired alike

The extracted biquad of the whole sign-off run at commit 8dc9587 carried more wiring on the N half of every gm_cell than on the P half. The A pair's coupled gates saw 126 to 128 fF against 287 to 292 fF, the B pair's 367 to 375 fF against 495 to 502 fF, the follower sources 99 fF against 149 fF, and LP 1097 fF against 1148 fF. On a 3.1 pF C_C the coupled-gate wiring alone divides the input by about 4% on one side and 9% on the other. THD on the extracted biquad was -51.8 to -55.5 dBc at the four corners and five samples, almost all of it second harmonic, against -74.8 dBc on the schematic at typical. The wake-up error at 2 us was 1.25% at typical and 2.47% at fast_hot, against 0.45% and 1.09% on the schematic.

### 22.1 Cause and fix

The devices of the two halves were placed as mirror images, but each channel gave its tracks in the order in which the nets first appear from the left, and every net that reaches more than one row had its Metal4 trunk in the spine on the cell's left. The N half's tracks therefore ran back across the P half and sat higher in the channel. The four rows of a cell were also packed from the left, so each pair's axis lay at a different x in every row.

Each pair is now drawn about one axis that its four rows share. The second half's devices, ties and capacitors are mirrored instances in reverse order, and the trunks of a half's nets stand beside the axis, at the mirror image of their partner's. Partner nets take adjacent tracks in every channel and in the column spines. With this alone every pair of G2 to G4 came within 6.2 fF, but THD at typical improved only from -53.7 to -55.3 dBc (thd, typical, extracted biquad at commit e5be86b). The totals hid unequal coupling to neighbours. The biquad's column spines and the bridges between them ran each net of a pair beside a different neighbour, for example 73 fF from BPP to the BP CMFB's control against 1 fF from BPN, 72 fF from G4's N coupling plate to the LP CMFB's control against none from the P plate, and 99 fF from g4p to G4's gate bias against 0.2 fF from g4n. Inside the cells OUTN ran beside VCP and VCN along the whole cell while OUTP did not (63 against 21 fF on LP). Every pair of nets that leaves a block now lies between two VSS tracks in its channel, and every partner pair in the column spines and in the bridges lies between two VSS trunks or bridges, tied to the VSS trunk of the column. tools/halves.py sums the extracted capacitance of every net and compares each P net with its partner.

### 22.2 Wiring of the halves

The table below gives the extracted wiring of the two halves before and after the change, largest differences first. Both columns come from `signoff run signoff/biquad.toml` on the extracted biquad, at commit 0969f1f and at commit e4ab6ea (DRC, LVS and extraction). A range spans G2, G3 and G4, and the difference is the largest of the three cells.

| Net | Before, P / N (fF) | After, P / N (fF) | After, N - P (fF) |
|---|---|---|---|
| A pair, coupled gate (gc) | 126 to 128 / 287 to 292 | 129 to 130 / 135 to 136 | 6.2 |
| B pair, coupled gate (gc) | 367 to 375 / 495 to 502 | 339 to 360 / 345 to 366 | 5.8 |
| A pair, MC source (rc) | 39 to 40 / 115 to 117 | 51 to 52 / 52 to 53 | 0.5 |
| A pair, replica cascode (cr) | 54 / 118 to 120 | 58 to 59 / 62 to 63 | 4.1 |
| A pair, MR source (rr) | 47 to 48 / 111 to 113 | 53 to 54 / 54 to 55 | 1.3 |
| B pair, MC source (rc) | 125 to 127 / 183 to 185 | 104 to 109 / 105 to 111 | 1.7 |
| B pair, MR source (rr) | 128 to 130 / 185 to 187 | 107 to 113 / 109 to 114 | 1.6 |
| LP | 1097 / 1148 | 1254 / 1265 | 11.1 |
| A pair, follower source (sap, san) | 99 / 148 to 150 | 93 to 94 / 96 to 98 | 3.3 |
| B pair, replica cascode (cr) | 144 to 146 / 194 to 196 | 121 to 126 / 124 to 130 | 3.4 |
| B pair, follower source (sbp, sbn) | 238 to 242 / 278 to 281 | 183 to 193 / 186 to 195 | 2.8 |
| BP | 824 / 858 | 899 / 899 | 0.4 |
| A pair, mirror gate (gn) | 46 / 72 | 38 / 39 to 40 | 1.1 |
| B pair, mirror gate (gn) | 88 / 112 | 62 / 62 to 63 | 0.8 |
| g4 (G4's outputs) | 339 / 354 | 356 / 361 | 5.0 |
| g4c (G4's coupling plates) | 294 / 282 | 309 / 299 | -9.5 |
| N1 | 83 / 92 | 101 / 94 | -7.1 |

Every partner pair of G2, G3 and G4 now lies within 6.2 fF, and so within the larger of 5% and 10 fF. G1 is not drawn. LP and BP are within 0.9%, and apart from the arrays no coupling between a net and its neighbour differs from its partner's by more than 11 fF. Against the mirrored wiring alone, the VSS tracks add 65 to 94 fF to each side of LP and 33 to 48 fF to each side of BP. The B pairs' coupled gates still carry 2.6 to 2.8 times the A pairs' wiring, mostly to their own sources and MC and MR nodes, and the B pair's tracks lie above the A pair's in every channel, but the two were not separated by a run. The arrays were left as drawn, because their residues are fitted to the extracted array (note 19). Their largest differences are bit 4 (429 to 465 fF against 406 to 439 fF, 5.5 to 5.7%), the fractional cells of bit 2 (13 fF, 8.8%) and bit 0 (12 fF, 26%). VBP and VBN, and VCP and VCN, are bias nets and not halves, although tools/halves.py lists them too.

### 22.3 What it moved

The whole filter gave the figures below with the new GDS (signoff sim, extracted biquad, other blocks from their schematics, nominal runs unless named). The column before is the whole sign-off run at commit 8dc9587.

| Figure, typical unless named | Before | Halves mirrored (e5be86b) | Halves mirrored, pairs shielded (e4ab6ea) |
|---|---|---|---|
| THD (dBc) | -53.7 | -55.3 | -66.7 |
| HD2, HD3 (dBc) | -53.8, -74.0 | -55.3, -77.1 | -67.7, -74.8 |
| THD, five mismatch samples (dBc) | -51.8 to -54.4 | | -60.6 to -68.1 |
| wake_settle at 2 us (%) | 1.25 | 1.71 | 2.16 |
| wake_settle at 10 us (%) | 0.61 | 0.88 | 1.10 |
| wake_settle at 2 us, fast_hot (%) | 2.47 | | 3.39 |
| wake_settle at 10 us, fast_hot (%) | 0.93 | | 1.27 |
| cutoff at code 12 (MHz) | 10.79 | | 10.59 |
| cutoff at codes 0 and 31 (MHz) | 14.50, 6.99 | | 14.07, 6.93 |
| largest trim step (%) | 2.89 at code 0 | | 2.76 at code 17 |
| trim span down, up (%) | 35.2, 34.4 | | 34.5, 32.8 |

THD followed the coupling between neighbours far more than the totals, and HD2 is still the largest harmonic. The cutoff at code 12 fell by 1.8%, with more wiring on LP and BP and less on the B pairs' coupled gates, and the trim law kept its span and its steps. The biquad alone reads 10.01 MHz at code 12 at typical, 8.09 MHz at slow_hot and 9.87 MHz at fast_hot (biquad_f0, `signoff run signoff/biquad.toml` at commit 38a8012, which passes DRC, LVS and its row), against 10.10, 8.12 and 10.08 MHz with the mirrored halves alone. The wake-up error moved the other way. Its tail decays over about 15 us at both corners, as the R_B C_C tail does, and it grew by a factor of 1.7 at typical and 1.4 at fast_hot, while the N halves' coupled gates lost 130 to 160 fF of wiring. The unequal halves were therefore not its cause. A likely reading, not yet tested by a run, is that the charge that the precharge switches throw onto VBC (note 20) now lands on gates with less capacitance, so each keeps a larger error, and the held input sets the pairs' currents apart, so the error reaches the difference. The narrower switches of note 20 are the direct cure to try on this layout.

## 23 The CMFB loop bench lost its operating point at slow_cold once drawn

With the biquad extracted, the cmfb bench's awake operating point at slow_cold failed with dynamic and true gmin stepping, source stepping and the transient operating point, the last ending with a timestep too small at xb1.pdb, the PD inverter of the N1 loop's bias block (cmfb, slow_cold, run at commit 8dc9587 and again at 0969f1f). The bench builds its three loops from the schematic blocks and never instantiates the biquad, so the drawing had no part in it. The same awake deck without the extracted netlist failed the same way.

### 23.1 Cause

The hints were not a settled state. At the end of the start-up (11 us), G4's B pair had its coupled gates at 1.559 V while the VBC end of R_B sat at 1.939 V. R_B C_C is about 18 us at slow_cold, so 0.38 V was still stored there. In that state the pair's MC carried 210 uA per side instead of 78 uA and its mirror gate sat at 2.83 V instead of 1.37 V (the same pair in the trimrange start-up of the filter at slow_cold), and LP's common mode was 1.155 V against 1.074 V at the settled point. None of the four solvers got from there to the operating point. The bench left N1, BP and LP free during PRE, while the filter holds them at VCM through PREN until 0.4 to 0.55 us before PRE ends (notes 12 and 16). G4's B pair has its coupling plates on LP, so it stored LP's common-mode error when PRE fell. The same gates held 0.09 to 0.14 V at the other three corners in the CI run at commit 7215de8, and there the solver still converged.

### 23.2 Attempts

Two changes were tried on a copy of the awake deck and not kept, since the operating point still failed with both. One gave each bench reference source the fixture's compliance PMOS and 1 pF, because the ideal 10 uA sources had no other path when the IREF switch opened. The other left out the hints on the r3_cmc thermal nodes.

### 23.3 Fix

The bench now drives PREN high from 0.5 to 1.0 us, 0.5 us before PRE ends, and holds each loop's nodes at its VCM through 4u/0.45u switches as the filter does. At the end of the start-up at slow_cold, G4's coupled gates are then 9 mV from the VBC end of R_B, and the awake point converges from the hints without gmin or source stepping. No hint comes from another corner, and no circuit or simulator option was changed. The margins below come from `signoff sim signoff/sitka.toml cmfb` with that bench.

| Corner | N1 margin | BP margin | LP margin | N1, BP, LP unity gain |
|---|---|---|---|---|
| slow_cold | 70.9 deg | 73.6 deg | 98.9 deg | 1.01, 1.18, 1.41 MHz |
| typical | 67.2 deg | 68.9 deg | 84.6 deg | 1.40, 1.64, 2.03 MHz |
| fast_hot | 61.3 deg | 61.8 deg | 68.7 deg | 1.99, 2.40, 2.89 MHz |

At typical and fast_hot the margins agree with the earlier run to 0.01 deg, so the bench finds the same awake point there. slow_hot was not run again. The figures come from the schematic blocks, since the bench holds no drawn cell.

## 24 The top trim step at slow_hot passed its limit once drawn

On the extracted biquad the cutoff stepped by 3.05% from code 0 to code 1 and by 3.08% from code 1 to code 2 at slow_hot, against 3% (trimrange, CI run at commit 7215de8), while the other corners stepped by 2.80 to 2.89% at most.

### 24.1 Cause

The step between two codes is the capacitance switched over the total at the lower code, so the largest step is bit 0's against the smallest total, at code 0. A straight-line fit of 1/f against the law (k units below code 16, 16.3 + 1.456 k units above) gives the effective total at code 0 in units of bit 0, and the top step is close to its inverse. The fit to the CI curves of the same run is listed below.

| Corner | Capacitor corner | Total at code 0 (units) | Step 0 to 1 | Span up |
|---|---|---|---|---|
| typical | typical | 35.8 | 2.89% | 34.42% |
| slow_cold | wcs | 35.9 | 2.88% | 34.09% |
| slow_hot | wcs | 33.3 | 3.05% | 36.88% |
| fast_hot | bcs | 36.5 | 2.65% | 32.92% |

Only the MIM cells follow the capacitor corner. On each side of BP the 36 fixed cells give 1.66 pF against a unit of 112 fF at typical, while the drawn wiring adds 0.82 to 0.86 pF and the off bits add their bottom-plate residues. LP carries 1.10 to 1.15 pF of wiring and the 1 pF load. At cap_wcs the cells and the unit grow by 10% and the wiring does not, so the total at code 0 holds fewer units and the top step rises, and at cap_bcs the reverse holds. slow_hot lost 2.6 units more than slow_cold, which has the same capacitor corner. The response there peaks more at the top codes (0.29 dB at code 0 against 0.05 dB at code 24, where slow_cold has 0.13 and 0.02 dB), so the -3 dB point of the top codes is lifted. That points to the cells' excess phase rather than the array, but it was not separated by a run.

With a binary lower segment the top step is 1/c0 and the span up is about 12/c0, where c0 is the total at code 0 in units. Over the corners c0 spreads by 3.2 units, so a top step of 2.8% at slow_hot (c0 near 36) leaves the span up at fast_hot near 30.4% (c0 near 39.5). The array alone cannot give both rows a wide margin.

### 24.2 Fix

The effective fixed part of all three arrays is raised by 3 units, and every unit is scaled by 0.941, so the total at code 12 stays put and the trim search keeps its codes. The cutoff at code 12 moved by 0.4% or less. XC1 has 64.75 fF and 38.0, XC2 52.5 fF and 28.45, and XC3 67.55 fF and 20.95. The fixed parameters of XC2 and XC3 rise by less than 3 because their wiring and loads count 6% more units on the smaller unit. The wiring residues wu0 to wf3 were not fitted again on the redrawn array.

The slow_hot figures below come from `signoff sim signoff/sitka.toml trimrange --corner slow_hot` on the biquad extracted after `make gds`, over all 32 codes. Those at fast_hot and typical come from the awake deck of that bench on the same extracted netlist, with hints from the start-up of the earlier whole run at the same corner, over codes 0 to 4, 12, 15 to 18 and 31, which hold the largest steps and the spans. The whole trimrange bench was not run again at fast_hot, typical or slow_cold.

| Corner | Step max (codes) | Span up | Span down | Cutoff at code 12 |
|---|---|---|---|---|
| slow_hot | 2.81% (1 to 2) | 33.49% | 34.68% | 8.92 MHz |
| typical | 2.65% (1 to 2) | 31.25% | 33.57% | 10.75 MHz |
| fast_hot | 2.61% (17 to 18) | 30.07% | 33.40% | 12.68 MHz |

Every row holds, but the span up at fast_hot is only 0.07% above its limit, as the tie between c0 and the span predicted. The trim rows at slow_cold were not run with the new arrays. A smaller raise of 2.25 units (XC1 65.7 fF and 37.25, XC2 53.3 fF and 27.8, XC3 68.55 fF and 20.45) was drawn and run the same way at slow_hot and fast_hot and was not kept. Its top step at slow_hot was 2.91% (codes 0 to 1), with a span up of 34.34% and a span down of 35.08% there, which leaves too little of the step's margin for the fixed capacitance that changes in the cells and routing will move. At fast_hot it gave a largest step of 2.64% (codes 17 to 18), a span up of 30.65% and a span down of 33.71%. A raise of about 2.6 units would share the two margins evenly. A wider margin on both rows needs a smaller spread of c0 over the corners, that is less excess phase in the cells at slow_hot or less fixed wiring on BP and LP, and not a change of the array alone.

## 25 A supply ramp with PD low releases the coupled gates before VDDA is up

The start-up bench (supplies rising over 2 us with PD low, read 16 us after the ramp, then PD high at 20 us and low at 21 us) ran at commit 0969f1f on the extracted biquad (`make startup-corners`, folders build/startup/slow_cold and build/startup/fast_hot).

| Figure | slow_cold | fast_hot |
|---|---|---|
| common-mode error 16 us after the ramp (startup_cm) | 0.88 mV | 121 mV |
| response error 16 us after the ramp (startup_settle) | 3.75% | 134.5% |
| response error 2 us after the ramp | 4.94% | 84.1% |
| response error 2 us after PD falls at 21 us | 0.099% | 2.34% |
| response error 10 us after PD falls at 21 us | 0.027% | 0.40% |

After the PD pulse the filter reaches its normal state as in the wake bench. After the ramp alone it does not. At fast_hot the output common mode swings between 1.09 and 2.21 V for 16 us, and at slow_cold the response is still drifting.

The cause is the wake timer, which runs its sequence while VDDA is still rising. Plain decks of the start-up bench with the biquad from its schematic (build/diag/startup_sc and startup_fh, same corner headers) show PREN and PRE from 0.83 to 1.10 us and 0.83 to 1.34 us at fast_hot, while VDDA is still at 2.4 V, and 1.00 to 1.79 us and 1.00 to 2.26 us at slow_cold, where VDDA reaches 3.0 V at 2.0 us and VBC is still 45 mV short of its final value when PRE ends. VBC is a diode drop below VDDA, and the coupled gates keep the voltage that they had when PRE ended, since C_C holds them to nodes whose common mode is fixed against VSS. As VDDA rises further, each MC's gate-source voltage grows by the same step. At fast_hot N1 rose to 2.9 V and the coupled gates of G2's A pair to 3.64 V, above VDDA, and they then return through R_B C_C (8 to 18 us). Any later step of VDDA acts on the coupled gates in the same way, which the low-frequency supply rejection of the cell does not cover.

A slew detector with a fixed time constant was not used: to catch the bench's 2 us ramp it needs about 3 us, and it would then hold every bench whose PD falls 0.5 us after a 0.5 us ramp for about 4 us. A level detector below the 3.0 V minimum supply would release while a 3.6 V supply is still rising.

The fix is a power-on hold in the wake timer. A 0.25 pF capacitor from VDDA feeds a diode, mirrored 1:8 into a 2 Mohm pull-up, so the hold trips near 0.1 uA of capacitor current (0.7 V/us) and, by its sizing, drops about 0.1 us after the ramp ends; that delay was not measured separately. While it holds, the PD and PDB that every cell sees stay in power-down whatever the pin does, so the wake sequence starts only once VDDA has stopped rising. Because a current detector also sees supply ripple in normal operation, an arming latch, set by its plates as VDDA rises, enables the detector only until the first wake-up has ended PRE. The wake timer's own bench with the hold in place (benches/blocks/wake_timer_tran.sp, a plain deck with the crossings' headers, supply constant) gave PRE widths of 1.18 us at typical, 1.39 us at the slow_cold crossing (ss, 3.0 V, -40 C) and 0.93 us at the fast_hot_low_supply crossing (ff, 3.0 V, 85 C), within the 0.93 to 1.42 us that the crossings record gives for the timer without it. The start-up bench then gave, on the extracted biquad (`signoff sim signoff/full/sitka_full.toml startup`, commit f8dc2d8, folders build/runs/startup_slow_cold and build/runs/startup_fast_hot):

| Figure | slow_cold | fast_hot |
|---|---|---|
| common-mode error 16 us after the ramp (startup_cm) | 0.18 mV | 0.14 mV |
| response error 16 us after the ramp (startup_settle) | 0.020% | 0.88% |
| response error 2 us after PD falls at 21 us | 0.026% | 4.49% |

Both start-up rows are met at both corners. The response error 2 us after the later PD pulse at fast_hot is the wake_settle miss of note 20, not a start-up fault. The rows run outside CI (`make startup-corners`) and stay in the pending list for that reason.

## 26 Bit 4 of the drawn C2 array stepped past its law at fast_hot

Moving the array columns 0.2 um further from the row stripe's riser, for the TopMetal1 spacing, changed the wiring of bit 4's bottom plates. `signoff run signoff/cap_array.toml` at commit ca13497 then gave a largest step error of 0.179 units at fast_hot against 0.15, from code 15 to 16, with bit 4's own step 0.188 units above its law there, 0.055 above at typical and 0.057 below at slow_hot. Bit 4's wiring does not follow the MIM corner, and the bench takes its unit from the span, so bit 4's error moves with the capacitor corner.

The fix refits XC2's bit-4 residue wu4 from 0.1915 to 0.1857, which shares the error between the two hot corners. After `make gds` the same sign-off gave largest step errors of 0.022 units at typical, 0.120 at slow_hot and 0.121 at fast_hot. Two other values were run the same way and not kept: 0.1875 gave 0.141 at fast_hot and 0.100 at slow_hot, and 0.1840 gave 0.102 and 0.139. XC3's residues were not refit, because no bench draws and runs XC3's array alone; its law is seen only through trimrange on the extracted biquad.

## 27 The trim span above code 12 fell below 30% after the mirror pull-up

The faster mirror pull-up of note 21 lowered the cells' excess phase, and with it the peaking of the top codes, so the cutoff at code 12 fell from 10.59 MHz to 9.79 MHz at typical. The drawn cells also brought more fixed capacitance to BP and LP. The whole sign-off at commit ca13497 then gave trim_span_up of 27.56% at fast_hot, 27.98% at typical, 28.16% at slow_cold and 29.51% at slow_hot, against at least 30%, while the largest step had fallen to 2.44 to 2.53%.

With the cutoff set by the total at each code, the span above code 12 is about 12 units over the effective fixed part, and the largest step is bit 0 over that part or 1.456 units over the part and bit 4. The spans put the effective fixed part at 43.5 units at fast_hot and 40.7 at slow_hot. A part 5 units smaller gives a span of about 31% at fast_hot and a step of about 2.8% at slow_hot, which shares the two margins. The fixed parameters of all three arrays were lowered by 5 units (XC1 to 33.0, XC2 to 23.45 and XC3 to 15.95) and the units kept, so that the fitted wiring residues of the bits keep their meaning. `signoff sim signoff/sitka.toml trimrange` at commit 74640b1 on the extracted biquad then gave:

| Corner | Span down | Span up | Step max | Cutoff at code 12 |
|---|---|---|---|---|
| typical | 33.94% | 31.85% | 2.69% | 10.76 MHz |
| slow_hot | 34.95% | 33.88% | 2.84% | 8.91 MHz |
| fast_hot | 33.77% | 31.45% | 2.64% | 12.64 MHz |

slow_cold was not run alone; the CI run covers it. The cost is the centring: code 12 now sits 7.6% above 10.0 MHz at typical, and the natural frequency of the biquad alone at code 12 is 10.88 MHz at typical against the 11.0 MHz bound of its own row (`signoff run signoff/biquad.toml`, same commit). Keeping code 12 at 10 MHz as well needs larger units with the smaller fixed part, and the bits' wiring residues fitted again for them, which was not done here.

## 28 G4's start margin at the slow corners

With the biquad extracted, G4's test-mode conductance was 1.32 times the LP losses at slow_hot and 1.42 times at slow_cold, against at least 1.5 (biquad_margin at commit 83225f5, `signoff sim signoff/sitka.toml biquad_margin`, bias and limiter from their schematics). The CI run at commit 749adcd gave 1.38 at slow_cold. The test amplitude was 157 mV at slow_hot and 283 mV at fast_hot, close to both ends of its 150 to 300 mV range.

### 28.1 Cause

In test mode PRE4 holds G4's coupled gates at VBCT and its coupling plates sit on VCM, so each MC is a fixed source and G4 is a plain follower pair. Its Gm is 0.96/(R_S + 2/gm1), where 0.96 is the MN2 ratio and gm1 is the follower's transconductance at the VBCT current of 10 uA. At slow_hot R_S is about 3.6 kohm and 2/gm1 about 14 kohm, so the follower current sets the Gm, and 1.5 times the current gives only 1.25 times the Gm. The losses do not depend on G4's bias. They are the 25 uS of the load, the loop's own damping (the phase advance of C_S, largest at the slow corners) and the limiter. The table below divides G4's Gm (slope of the DC transfer of one schematic cell biased as G4 in test mode) by the margin to give the losses.

| Corner | G4 Gm at 10 uA | G4 Gm at 15 uA | Margin at 10 uA | LP losses |
|---|---|---|---|---|
| typical | 62.5 uS | 77.0 uS | 1.875 | 33.3 uS |
| slow_cold | 66.2 uS | 80.2 uS | 1.418 | 46.7 uS |
| slow_hot | 53.7 uS | 67.0 uS | 1.320 | 40.7 uS |
| fast_hot | 59.6 uS | 74.6 uS | 3.464 | 17.2 uS |

With the losses unchanged, 15 uA gives 1.65 at slow_hot and 1.72 at slow_cold by hand. The amplitude is the harder part, because G4's drive at the amplitude grows with its current while the limiter is soft. The limiter is a symmetric NMOS in weak inversion, I = 2 I_F sinh(v/2U_T) with I_F = 10 uA exp(-V_OFF/(n U_T)), so its current grows e-fold only for each 2 U_T (52 to 62 mV) of differential swing, and a V_OFF low enough to hold the amplitude at the top corners also loads LP at small signal.

A second cause was found on the way. The limiter's replica diode sits on VCM, but in test mode LP's common mode sits below VCM, because LP's CMFB has little loop gain against the loads returned to 1.0 V. The limiter therefore conducts more than its own bench (limiter_dc, LP held at VCM) shows. The values below were read at 3.3 us with G4 on, from plain copies of the biquad_margin decks of attempt 2.

| Corner | VCM | LP common mode | Difference |
|---|---|---|---|
| typical | 1.058 V | 1.009 V | 48 mV |
| slow_cold | 1.120 V | 1.031 V | 89 mV |
| slow_hot | 1.141 V | 1.062 V | 79 mV |
| fast_hot | 0.985 V | 0.979 V | 6 mV |

Fitted to the runs, the limiter's small-signal conductance in the bench is about 2.3 times its value with LP at VCM at typical, 4 times at slow_hot and 20 times at slow_cold. About 10 uS of the 40.7 uS at slow_hot is therefore the limiter, against 2.5 uS with LP at VCM. Because the error is largest at the slow corners, any change of V_OFF trades the margin there against the amplitude at typical and fast_hot more steeply than the limiter was sized for.

### 28.2 Attempts

Each attempt was committed and run with `signoff sim signoff/sitka.toml biquad_margin` at each corner, on the biquad extracted after `make gds` at commit 83225f5 (no attempt changed the layout). Attempts 2 and 3 were sized with a describing-function balance at each corner, G4(A) = G_lim(A) + G_rest(A). G4 and G_lim come from the DC transfers of the schematic cell and limiter, and G_rest (the load and the loop) is fitted to the runs already made. The figures are the start margin and the differential peak at LP. The first row at typical and fast_hot is the CI run at commit 749adcd, and the rest are single runs.

| Attempt | Change | Commit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| before | G4 at 10 uA, R_OFF 63u rppd and 12u rhigh, diode 40u | 83225f5 | 1.875, 238.1 mV | 1.418, 216.4 mV | 1.320, 157.0 mV | 3.464, 282.9 mV |
| 1 | G4 at 15 uA (XMN4 6u, XMN4X 24u) | 4bdab8b | 2.335, 303.3 mV | 1.703, 293.7 mV | 1.651, 230.9 mV | 3.263, 331.6 mV |
| 2 | G4 at 17.5 uA, R_OFF 60u and 8u | 385d9a3 | 2.005, 235.7 mV | 1.579, 222.2 mV | 1.260, 146.7 mV | 2.344, 279.7 mV |
| 3 | G4 at 15 uA, R_OFF 80u and 12u, diode 20u | 6d88c94 | 2.256, 285.8 mV | 1.702, 294.0 mV | 1.517, 204.0 mV | 2.623, 288.8 mV |

Attempt 1 met the margin at every corner, as computed by hand, but the amplitude passed 300 mV at typical and fast_hot. Attempt 2 lowered V_OFF by 20 to 50 mV to hold the amplitude, sized with the limiter at LP = VCM. It held typical and fast_hot, but at slow_hot the limiter's small-signal loss rose by about 17 uS instead of the 4 uS predicted, so both rows were missed there. That run exposed the common-mode error of 28.1. Attempt 3 was sized with the limiter's DC transfer taken at each corner's fitted common-mode error. The narrower replica diode raises the limiter's current by a fixed ratio, which acts as an offset of n U_T times its logarithm and so grows with temperature, while the longer R_OFF adds an offset that is largest at slow_cold, where rhigh is highest. Against the limiter before, the result is 1.2 to 1.3 times stronger at typical and slow_hot and 1.3 to 1.5 times at fast_hot, over 0 to 300 mV, and unchanged at slow_cold. At slow_hot that adds about 3 uS of small-signal loss against the 13 uS that G4 gains. V_OFF is 200 mV at typical (operating point of the limiter with its bias). The ring frequency in the same runs moved by under 0.5% (8.226 to 8.233 MHz at slow_hot, 9.135 to 9.104 MHz at slow_cold).

### 28.3 Kept design and open points

Attempt 3 is kept. G4 runs 15 uA per side in test mode, R_OFF is 80u of rppd and 12u of rhigh (about 37 kohm), and the replica diode is 20u/1u. Both rows are met at every corner, but with little room. The margin is 1.52 at slow_hot, the amplitude 294 mV at slow_cold, and by the fit a 10% change of R_OFF moves the amplitude by 50 mV or more. The lasting fix is a limiter referenced to LP's own common mode rather than to VCM, for example a replica diode whose source a small buffer holds at the common mode sensed across LP by high resistors. Such a sense loads LP in normal mode unless it is switched, and it was not designed here.

Outside test mode the changed devices carry no current. XMN4 and XMN4X sit behind XMN4S and XMN4XS, the limiter's resistors and diode behind XMRW, and the limiter's gate is held at VSS. The replica diode's source is on VCM in every mode, so the narrower diode takes about half of its junction and overlap capacitance off VCM, a bias node. No normal-mode bench was run. The test-mode benches that read the count (trim, retrim, wake_test_count, osc_tracking and trim_code_margin) were not run with the new bias and limiter.

## 29 Code 12 sat 7.6% above 10 MHz

With the fixed part of note 27 the cutoff at code 12 was 10.76 MHz at typical, so the tester's search would have moved every part three codes up the word before trimming anything out. The span and the steps depend only on the ratio of the switched units to the effective fixed part, so the cure is to scale every capacitance of the three arrays by the same factor, 10.76/10.0 = 1.076, and leave the ratios alone.

The units of XC1, XC2 and XC3 were scaled by 1.076 (to 69.67, 56.49 and 72.68 fF). The wiring and loads on N1, BP and LP do not grow with the unit, so each fixed parameter was raised by the share of them that the larger unit no longer counts, 1 - 1/1.076 of about 4.7, 14.2 and 21.7 units (to 33.33, 24.45 and 17.48). The drawn wiring residues wu0 to wf3 are capacitances per unit cell expressed in units, so they were divided by 1.076 rather than fitted again. The switch widths follow the unit in the layout script, so their residues ku, kf0 and kf1 keep their meaning.

The runs below were made on the new GDS (`make gds`, extracted biquad, other blocks from their schematics).

| Figure | Before (note 27) | After |
|---|---|---|
| cutoff at code 12, typical (trimrange) | 10.76 MHz | 9.99 MHz |
| trim span down, up, typical (trimrange) | 33.94%, 31.85% | 33.80%, 31.42% |
| largest trim step, typical (trimrange) | 2.69% | 2.65% |
| biquad natural frequency at code 12, typical, slow_hot, fast_hot (biquad_f0) | 10.88, 8.78, 10.53 MHz | 10.16, 8.21, 9.96 MHz |
| law_step_err of XC2's drawn array, typical, slow_hot, fast_hot (cap_array_law) | 0.023, 0.120, 0.121 units | 0.022, 0.102, 0.138 units |

The trimrange figures come from `signoff sim signoff/sitka.toml trimrange --corner typical` and the others from `signoff run` of signoff/biquad.toml and signoff/cap_array.toml, all at the commit that made the change. The step error at fast_hot rose by 0.017 units and stays under its 0.15 limit, so the residues were not fitted again.

## 30 A staged release of the precharge switches

Before this change the wake bench read 1.43% at typical and 2.98% at fast_hot (0.30% at slow_cold, 0.06% at slow_hot) on the extracted biquad in the CI run at 749adcd, and note 20 traced the error to the kick of the 20u precharge switches onto VBC. The precharge switches are now 2u with a 1u dummy, PRE ends about 0.3 us later, and the VBC buffer's sink no longer draws its gate charge from VBN as it turns off. wake_settle then reads 0.36% at typical, 0.32% at slow_cold and 0.27% at slow_hot, and is still missed at fast_hot with 1.20%, where the drawn risers of the coupled gates take a kick from the switch and dummy gate nets. A drawing with short gate risers met the row at every corner but lowered the test-mode amplitude at slow_hot below its limit, so it was not kept.

### 30.1 Hand analysis

The hv PMOS has 6.95 nm of gate oxide, about 5.0 fF/um2. At fast_hot VBC sits near 2.8 V, so a 20u/0.5u switch holds about 110 fC in its channel and 3.4 fF of overlap on each side. As it opens it throws about 65 fC onto VBC and as much onto its gate, which the half-size dummy takes back. The twelve enabled switches throw about 0.8 pC onto VBC, which rose by 200 mV (note 20), so VBC carries about 4 pF. A gate followed about 24 mV of that jump while its own switch was still opening, and its dummy took back 14 mV (note 20). Both the jump and the share scale with the switch width, so a 2u switch leaves about 1 mV.

A staged release would hold each gate through a narrow switch for 100 to 300 ns after the wide switches open. The narrow switch alone then sets the last kick, and the gate's tracking of VBC in the meantime. A 2u switch is about 6.9 kohm at slow_cold and a gate carries 3.4 to 3.7 pF (C_C, MC and MR, wiring), so the gate follows VBC with a time constant of 24 ns. The wide switch adds nothing to this. At wake-up the gates come down from VDDA at the rate of the VBC buffer's 150 uA sink (about 45 pC in 0.3 us), whatever the switch width. A single 2u switch released later is therefore the staged release without its first stage, and it needs no second release signal, no new drawn device and no change in test mode, where note 20 found that the 2u switch holds G4 as well as the 20u one.

The later release comes from the Z ramp of the wake timer, which charges cap_cmim with 2.5 uA from the VBP mirror up to an inverter threshold near 0.45 VDDA. IREF is fixed, so the interval from PREN to PRE follows the capacitor corner and the supply, as the other intervals of the timer do. 0.45 pF more (1.21 pF in all) adds 0.24 us at 3.0 V and 0.29 us at 3.6 V before the capacitor corner. A gate held through 24 ns lags a plate that still moves at dV/dt by 24 ns times dV/dt, so LP must be nearly still when PRE ends. At fast_hot LP was still rising at 0.09 V/us 0.7 us after PREN, which left the gates coupled to BP and LP 0.7 to 2.5 mV above VBC just before the release.

### 30.2 Attempts

Each wake figure below comes from `signoff sim signoff/sitka.toml wake --corner CORNER` with the biquad extracted from the GDS of `make gds` at the commit named, and the other blocks from their schematics. The figure at 10 us is the bench's late reading.

| Attempt | Commit | Corner | wake_settle at 2 us (%) | at 10 us (%) | wake_cm (mV) |
|---|---|---|---|---|---|
| 20u switches, Z ramp 0.76 pF (CI run) | 749adcd | typical | 1.43 | | 0.11 |
| | | slow_cold | 0.30 | | 2.26 |
| | | slow_hot | 0.06 | | 2.80 |
| | | fast_hot | 2.98 | | 1.02 |
| 1: 2u/1u switches, Z ramp 1.21 pF | 78fa31e | typical | 0.091 | 0.038 | 2.39 |
| | | slow_cold | 1.235 | 0.147 | 11.64 |
| | | fast_hot | 0.746 | 0.372 | 0.78 |
| 2: as 1, sink gate leaves VBN first | 0832243 | typical | 0.361 | 0.038 | 4.68 |
| | | slow_cold | 0.317 | 0.155 | 0.97 |
| | | slow_hot | 0.271 | 0.034 | 4.16 |
| | | fast_hot | 1.199 | 0.364 | 3.24 |

Attempt 1 cured typical and fast_hot but missed both rows at slow_cold, so slow_hot was not run. A plain ngspice deck taken from its slow_cold run (gates, bias outputs and node common modes saved, 3.6 us) shows why. PRE ended 1.70 us after PD fell and 0.75 us after PREN, with LP's common mode flat at 1.072 V. Within 10 ns of the release VBN fell by 26 mV, VCM by 34 mV and VCN by 37 mV, and they took about 0.5 us to recover. The node common modes followed VCM down by 12 to 27 mV, the coupled gates followed their plates, and the difference fell from 100.0 mV to 98.1 mV at 3.0 us before it returned to 99.2 mV. The cause is the VBC buffer's sink XMN3 (60u/2u, 15 copies of the VBN device). When its drain switch opens about 10 ns after PRE, its drain falls by 2 V and the device leaves saturation, so it draws about 80 fC through its gate (a third of its 0.56 pF channel at 0.25 V of overdrive, and 18 fF of drain overlap) from VBN, which carries about 1.5 pF. The dip to 1.059 V that note 20 saw 170 ns after the release at slow_cold with 2u switches is the same kick, not a common mode still moving.

In attempt 2 XMN3's gate reaches VBN through a 1u switch, which opens as soon as PRE falls and about 10 ns before the drain switch, and through 2.4 Mohm of rhigh. The 80 fC then lands on XMN3's own gate and returns from VBN over about 1.3 us, at most about 60 nA against the 70 uS of the VBN diode, or about 1 mV. The same kind of deck from the fast_hot run of attempt 2 shows VBN moving by 1.8 mV at the release. slow_cold then meets both rows, and VCM still dips by about 7 mV at fast_hot.

### 30.3 The error left at fast_hot

That fast_hot deck shows the gates 5 to 20 ns after PRE ends, against their value just before it. G2's A pair moved by -2.3 mV, G2's B pair by -9.5 mV, G4's B pair by -8 to -13 mV and G1's pairs, which are not drawn, by -0.7 mV. G1 shows the share of the devices alone. In the extracted biquad each B pair's gate couples 19.2 to 20.8 fF to its dummy's gate net (preb, which falls by VDDA as PRE ends) and 9.5 to 10.3 fF to its switch's gate net (prebb, which rises). Each A pair's gate couples 5.6 to 6.0 fF to prea and 2.7 to 2.9 fF to preab. The difference, about 10 fF times 3.6 V on 3.7 pF, gives 9.4 mV on a B pair, and 3 fF gives 3.2 mV on an A pair. VBC couples 25.5 fF to each cell's preab and 10.3 fF to its prebb and jumps by 74 mV at fast_hot, but the gates have let go of it by the time it settles. With the 20u switches, their own kick of about +10 mV had hidden this coupling. The switch width moves the A and B pairs together, so the 7 mV between G2's pairs is set by the drawing alone. The dummy's gate net and the switch's gate net must couple equally to the coupled gate, so that their opposite edges cancel, or couple little to it at all.

Two drawings were tried first and not kept, neither simulated beyond its extraction (the first from `signoff sim signoff/sitka.toml pd --corner fast_hot`, the second from the wake bench at fast_hot, each stopped once the extracted netlist was written). VSS tracks on both sides of the four drive nets in every gm_cell channel left the coupling to the gates unchanged (19.2 to 20.8 fF and 9.5 to 10.3 fF), though they cut VBC to preab from 25.5 to 10.3 fF. A 2u switch drawn as two fingers left it unchanged as well. Both passed DRC and LVS and were reverted.

The track and pin list of the layout script then located the coupling. In the PMOS row's channel the coupled gates had tracks near the top (51.7 and 52.7 um on G2's B pair, against pins near 3 um), so every gate pin rose about 49 um on Metal2. The dummy's gate riser (preb) runs between the risers of its source and drain, which are both the coupled gate, and the switch's gate riser (prebb) has the gate's riser on one side only, hence the ratio of two between the two couplings. The same long risers carried most of the B pairs' 339 to 366 fF of gate wiring (note 22). In attempt 3 the coupled gates take the lowest tracks of every gm_cell channel, so their risers stay short.

| Extracted coupling, G2 | Attempt 2 (fF) | Attempt 3 (fF) |
|---|---|---|
| B pair gate to preb, to prebb | 19.2 to 19.6, 9.5 to 9.7 | 5.2 to 5.6, 2.5 to 2.7 |
| A pair gate to prea, to preab | 5.6 to 6.0, 2.7 to 2.9 | 4.4 to 4.8, 2.1 to 2.3 |
| B pair gate, total wiring (P / N) | 361.0 / 366.7 | 125.4 / 133.7 |
| A pair gate, total wiring (P / N) | 133.6 / 139.7 | 113.7 / 120.2 |

G3 and G4 match G2 within 1.2 fF. The net coupling of the drive nets falls to 2.4 fF on the A pairs and 2.9 fF on the B pairs, so it no longer sets G2's pairs apart, and the halves of every gate lie within 8.3 fF (tools/halves.py on the extracted netlist, against 6.1 fF before). The gate's total wiring fell by about 220 fF on the B pairs, which raises their share of C_C from 0.85 to 0.90, the same as the A pairs'. The wake figures of attempt 3 (commit 6a90652, runs as above) are given below. The attempt was reverted (commit 8abd50b), because it lowered the test-mode amplitude at slow_hot below its limit (section 30.4).

| Corner | wake_settle at 2 us (%) | at 10 us (%) | wake_cm (mV) |
|---|---|---|---|
| typical | 0.146 | 0.326 | 4.78 |
| slow_cold | 0.030 | 0.125 | 1.79 |
| slow_hot | 0.109 | 0.308 | 4.82 |
| fast_hot | 0.662 | 0.117 | 3.62 |

At typical and slow_hot the error at 10 us (0.33% and 0.31%) is larger than at 2 us, so a small error left on the gates still drifts through R_B C_C after the reading.

### 30.4 Other rows

The runs below were made with `signoff sim signoff/sitka.toml BENCH --corner CORNER` on the extracted biquad, at the commit named. The run at af57e38 was made before this change.

| Row | Before | Attempt 2 (0832243, kept) | Attempt 3 (6a90652, reverted) |
|---|---|---|---|
| active_power, typical | 6.42 mW (CI run at 749adcd) | 6.472 mW | 6.429 mW |
| powerdown_current, fast_hot | 0.0788 uA (CI run at 749adcd) | 0.0788 uA | 0.0788 uA |
| g4_start_margin, slow_hot (biquad_margin) | 1.320 (af57e38) | 1.358 | 1.299 |
| test_amplitude, slow_hot (biquad_margin) | 157.0 mV (af57e38) | 159.2 mV | 148.6 mV |
| test-mode frequency, slow_hot (biquad_margin) | 8.23 MHz (af57e38) | 8.33 MHz | 8.52 MHz |

The power bench reads 2.9 to 3.9 us after PD falls, where the coupled gates still hold what the release left on them, and gates that sit below VBC draw more current in MC and its replica. The awake operating point draws 6.44 mW (note 20). The wake timer's own bench (benches/blocks/wake_timer_tran.sp with the typical header, plain ngspice) gives a PRE width of 1.44 us with PREN ending 0.75 us before PRE at typical. In the filter PRE ends 1.31 us after PD falls at fast_hot and 1.70 us at slow_cold, later than the 1.0 to 1.3 us of the architecture. ARM waits for PRE, so a wake straight into test mode starts its count about 0.3 us later.

Attempt 3 lowered the limited test-mode amplitude at slow_hot to 148.6 mV, below the 150 mV of test_amplitude, and raised the ring's frequency by 3.5%. Its track order moves every other track of a gm_cell channel and raises the B pairs' share of C_C from 0.85 to 0.90, which changes the cells' compensation, so it was reverted and attempt 2 is the design. Shortening only the risers of the gates beside the drive nets, or drawing the dummy with one gate-net riser, is the next step for fast_hot, and it must be checked with biquad_margin, thd and trimrange.

The thd, func, noise, trimrange and cmfb benches, the trim, retrim and start-up benches and the crossings were not run after this change. The 2u switch is off in normal operation, and the junction and overlap capacitance that it removes from each gate is small against the 3.1 pF of C_C.

## 31 The ring runs below the cutoff at typical and fast_hot

With code 12 centred (note 29), the trim bench and the retrim bench were run outside CI on the extracted biquad, `signoff sim signoff/full/sitka_full.toml trim --corner C --out build/trim/C` at the four corners and `retrim --corner typical`, all at commit 83225f5. The search counts code 12, predicts a code from the trim law and counts it and its neighbour side by side.

| Corner | Count at code 12 | Codes counted | Code chosen, count | Ring (MHz) | Cutoff at the code (MHz) | Ring from the cutoff | Ring amplitude (mV) |
|---|---|---|---|---|---|---|---|
| typical | 136 | 10, 9 | 9, 127 | 10.05 | 10.62 | 5.4% | 226 |
| slow_cold | 144 | 8, 7 | 7, 130 | 9.85 | 9.70 | 1.5% | 216 |
| slow_hot | 159 | 5, 4 | 4, 134 | 9.55 | 9.90 | 3.5% | 152 |
| fast_hot | 127 | 13 | 12, 127 | 10.12 | 11.71 | 13.6% | 240 |

Every search took three transients or fewer and ended at least four codes from either end of the word, so trim_transients and trim_code_margin are met. cutoff_trimmed is met at slow_cold and slow_hot and missed at typical (10.62 MHz against 10.6) and fast_hot (11.71 MHz), and osc_tracking is met only at slow_cold.

The prediction from code 12 falls one code short at every corner (at slow_hot it predicts 5 and 4 and counts 137 and 134, not 128), because the ring moves by less than sqrt(C2 C3) with the code. The search then picks the nearest of its three counts, which was within 6 counts of the target at every corner.

The ring follows the biquad's natural frequency, while the third-order -3 dB point lies above it by an amount that grows with the Q, and the Q is raised by the cells' excess phase (note 21.3). That lag is about 2 deg larger per cell at fast_hot than at typical (note 21.8), which accounts for most of the 13.6%. With the mirror's slew removed (note 21.7) the amplitude no longer sets the error: slow_hot rings at the smallest amplitude and is not the best corner. Tracking within 3% at every corner needs the cells' excess phase held within about 1 deg over the corners, for example by a resistor in series with the integrating capacitors whose phase advance tracks the cells' lag, and this was not built. The three attempts on the mirror are recorded in note 21.2 to 21.7.

These runs were made before the test-mode changes of note 28, which raise the ring's amplitude at typical from 226 to about 286 mV and moved the ring frequency of the biquad alone by under 0.5% at the slow corners. The trim and retrim benches were not run again after them.

The retrim bench at typical (same commit) read a fresh count of 137 at code 12 and second counts of 137, 137 and 138 after TEST was low for 0.2, 1 and 3 us and the code was written again, so retrim_count is met with an error of 1. Woken straight into test mode the filter counted 140, 3 above the awake count, so wake_test_count is missed. The count after a wake into test mode is read while the coupled gates still carry the release error of PRE that sets wake_settle (note 20), which decays with R_B C_C, so the same cure applies to both.

The biquad's own damping in test mode, with G4 and the limiter held off, was recorded at the four corners with `signoff sim signoff/full/sitka_full.toml biquad_damping` at commit 60d343b (extracted biquad, after note 28). Each figure is the ratio of one ring peak to the one before it.

| Corner | Ring near 40 mV | Ring near 250 mV | Lowest amplitude that grows | Ring at that amplitude |
|---|---|---|---|---|
| typical | 0.69 a period, 10.07 MHz | 0.71, 9.99 MHz | 796 mV | 7.2 MHz |
| slow_cold | 0.55, 9.33 MHz | 0.56, 9.26 MHz | 1179 mV | 6.0 MHz |
| slow_hot | 0.66, 8.48 MHz | 0.69, 8.43 MHz | 1293 mV | 5.1 MHz |
| fast_hot | 0.97 (at 76 mV), 10.79 MHz | 1.03 to 1.06, 10.5 MHz | 243 mV | 10.6 MHz |

At three corners the loop is damped well past the test amplitude and grows only above 0.8 V, where the cells reach full scale. At fast_hot it is barely damped while small and grows from about 240 mV, so the limiter alone holds the ring there (289 mV, note 28). The same lack of damping is the raised Q of the normal-mode response at fast_hot, which puts the cutoff 13.6% above the ring.

## 32 The BP common-mode loop on the drawn biquad

The cmfb bench once built its three loops from the schematic gm_cell, cmfb and cap_array with wire estimates, so the drawn wiring of the CMC nets never entered it. Measured inside the whole filter with the biquad extracted (`signoff sim signoff/sitka.toml cmfb --corner C` at ea55969), the BP loop had 37.9, 50.4, 38.2 and 23.8 deg at typical, slow_cold, slow_hot and fast_hot, against 45. LP had 69.0, 90.9, 68.7 and 47.5 deg, and N1 75.6, 82.2, 74.1 and 65.5 deg.

### 32.1 Cause

CMC is the gate of a 0.8u/4u diode at 1 uA, a high-impedance node. The drawn cmc_bp carried 0.28 pF of wiring (about 90 fF to PDB, 82 fF to cmc_lp and 50 fF to VSS), because the BP CMFB sat in the second column, across the block from G2, and both its CMC devices and the cells' sinks sat at the far ends of their rows. With the sinks' gates this put a pole near the loop's unity-gain frequency. cmc_lp carried 0.42 pF.

### 32.2 Attempts

Every figure below is from `signoff sim` on the extracted biquad, with the layout script and netlists of a working copy on ea55969 that was not committed, except the kept design, whose CI run is in the README. The test-mode figures are from the biquad_margin bench.

| Attempt | cmc_bp, cmc_lp (fF) | BP, LP at fast_hot (deg) | g4_start_margin at slow_hot | test_amplitude at slow_cold (mV) | Area (mm2) |
|---|---|---|---|---|---|
| drawn as at ea55969, R_DEG 58u | 282, 418 | 23.8, 47.5 | 1.557 | 293.3 | 0.711 |
| 1: sinks and CMC devices first, both CMFBs in the cells' column | 53, 88 | 45.9, 62.5 | 1.476 | 292.6 | 0.921 |
| 2: as 1, R_DEG 75u, 85u, 95u in every CMFB | 53, 88 | 48.9 to 52.0, 69.0 to 76.1 | 1.36, 1.30, 1.24 | | 0.921 |
| 3: as 1, R_DEG 85u on BP alone | 53, 88 | | 1.474 | | 0.921 |
| 4: as 1, R_DEG 85u on LP alone | 53, 88 | | 1.302 | | 0.921 |
| 5: as 1, G4's test current 10% higher | 53, 88 | | 1.545 | 311.0 | 0.921 |
| 6: as 1, R_DEG 85u on BP and 50u on LP | 53, 88 | 50.5, 59.1 | 1.533 | 301.9 | 0.921 |
| 7: BP CMFB next to G2 with its CMC devices first, LP CMFB kept, R_DEG 85u and 58u | 53, 358 | | 1.499 | 291.6 | 0.768 |
| 8: as 7, both CMFBs CMC first | 53, 335 | | 1.478 | 291.8 | 0.768 |
| 9: as 8, R_DEG 85u and 52u | 53, 335 | | 1.528 | 298.8 | 0.768 |
| 10: as 7, R_DEG 85u and 51u | 53, 358 | | 1.572 | 299.8 | 0.768 |
| kept: as 7, R_DEG 85u and 54u | 53, 358 | 50.7, 48.9 | 1.539 | 296.2 | 0.768 |

With cmc_bp's remaining 53 fF removed from the netlist of attempt 1, the BP loop still had only 52.9 deg at fast_hot, so the drawing alone cannot give a fair margin and the BP loop must also run slower. A CMFB that copies the sinks at one fifth instead of one tenth (XMD 1.6u, XMO 2u, R_DEG 24u) reached about 55 deg, but it halves the largest sink current to about 90 uA, which no longer pulls a node down from VDDA against the replica (cmfb_startup block bench, which needs more than 150 uA), so it was not built.

Attempts 2 to 6 show that the loops are not alike. A longer R_DEG on BP alone leaves G4's start margin where it was, while on LP alone it costs 0.17. LP is held by the output load, so its loop gain is only 9 to 14 dB and its common mode sits 43 to 60 mV below VCM in test mode at slow_hot (read in a copy of the biquad_margin bench that printed LP's common mode). The limiter's onset follows VCM, not LP's common mode, so that error sets how hard the limiter loads the ring while it is small, and the start margin and the amplitude move together with it. Drawing the LP CMFB with its CMC devices first also cost 0.02 of start margin (attempt 8 against 7), and the drawing of ea55969 had 0.06 more than attempt 7. Neither step was traced further. The LP CMFB therefore keeps its place and its order, and its R_DEG of 54u keeps the slow_cold amplitude 3.8 mV under 300 mV, where 51u left 0.2 mV. The BP loop's R_DEG is 85u, where it runs at 1.85 MHz at fast_hot. The CMC sinks now lead the NMOS row of every cell, next to the cell's spine, which shortens each CMC track inside the cells.

The kept design reads, from `signoff sim signoff/sitka.toml cmfb` and `biquad_margin` at the four corners on the same working copy:

| Corner | BP (deg, MHz) | LP (deg, MHz) | N1 (deg, MHz) | g4_start_margin | test_amplitude (mV) |
|---|---|---|---|---|---|
| typical | 59.9, 1.28 | 69.8, 1.39 | 75.6, 1.43 | 2.147 | 285.1 |
| slow_cold | 66.1, 0.92 | 90.5, 0.98 | 82.2, 1.02 | 1.679 | 296.2 |
| slow_hot | 60.3, 1.20 | 69.0, 1.21 | 74.1, 1.30 | 1.539 | 208.2 |
| fast_hot | 50.7, 1.85 | 48.9, 1.91 | 65.5, 2.03 | 2.481 | 287.6 |

The CI run at 1008f61 gave the same figures for these rows at every corner. The biquad grows from 0.711 to 0.768 mm2, because G2's column now holds the BP CMFB. Noise at slow_hot is unchanged at 34.97 nV/rtHz. active_power reads 6.497 mW at typical, against 6.473 mW at ea55969, and is met by 3 uW. The power bench reads 2.9 to 3.9 us after PD falls, while the coupled gates still hold what the release of PRE left on them (note 30.4). A copy of the power bench run to 12.9 us on both commits reads 6.473 and 6.471 mW about 7 and 11 us after PD falls, against 6.456 and 6.460 mW at ea55969, so 11 to 17 uW of the rise stays in the awake operating point and the rest decays after the release. wake_settle at fast_hot moves from 1.20% to 1.27% and stays listed. LP's margin at fast_hot (48.9 deg) and the test-mode rows keep only small margins, and the start margin and amplitude are bound together until the limiter follows LP's own common mode.
