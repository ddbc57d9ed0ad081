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

The wake bench took its final value 10 us after PD fell, but an error stored on the coupled gates recovers through R_B C_C (about 18 us at slow_cold), so the response was still drifting there. Read against the awake operating point, which is solved from hints at the end of the same transient, the response at 2 us was 1.31% off at slow_cold rather than the 0.5% printed. PREN ended only 0.27 us before PRE, and when the coupled gates were released the node common modes were still moving from VCM to the CMFB's own level. The coupling capacitors stored that step. The wake timer now ends PRE on a second ramp that starts when PREN falls, which gives a lead of 0.4 to 0.55 us, and PREN ends earlier on a smaller first ramp. At slow_cold the response at 2 us is then 0.09% from the settled point.

The release of PRE itself still leaves an error. The precharge switches throw their charge onto VBC as they open, VBC jumps by about 180 mV within 2 ns at fast_hot, and the coupled gates keep 3 to 10 mV of it. The response at 2 us is then 0.45% off at typical and 1.09% at fast_hot. A trial with 9.6 pF from VBC to VDDA brought fast_hot to 0.64%, so the cure lies in the bias block or the cell's switches, not in the timer.
