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

## 9 The awake operating point does not converge

A DC operating point of the whole filter with PD low fails: gmin and source stepping reach singular matrices at the CMFB sense resistors, and the transient operating point stops on a time step too small. Solved block by block, G1 with its CMFB settles at 3.05 V on N1 with CMC at 1.9 V, which is the latched-high common mode of a starved follower (the replica sources 70 uA per side while MP1 carries none). The CMC sinks in gm_cell are cascoded with VCN, and the cascode limits the pull-down that the CMFB can command. The transient benches are unaffected, because they wake from power-down with the nodes clamped, but the .ac and .noise benches need an awake operating point. This is open (see section 5 of the datasheet).
