# sitka-baseband

sitka-baseband is the receive channel filter of a burst-mode radio on IHP SG13G2: a fully differential third-order Gm-C Butterworth low-pass with a 10 MHz cutoff. It is built from four identical linearized source-follower transconductors, after "A 3rd-order Low-Pass Filter with High Linearity and Tunable In-band Attenuation for WiMAX/LTE Receiver" (Section 2). In each cell a degenerated PMOS above every follower is driven from the opposite input through a cap_cmim coupling capacitor, so it supplies the current that the degeneration resistor needs and the follower current holds. The filter wakes from power-down in 2 us and has a test mode in which the biquad oscillates at its natural frequency, so that a production tester can trim the cutoff with a 5-bit capacitor word.

## 1 Block diagram

One cell with its own output on its second input forms the real pole at N1. Three cells form the biquad, whose LP node is the output. Each integrator node has its own CMFB amplifier.

```
             G1                  G2                  G3
INP/INN ---->A  OUT-+--N1------->A  OUT-+--BP------->A  OUT-+--LP----> OUTP/OUTN
   (0.6 V)  +B      |     +----->B      |                   |   (1.0 V, 1 pF || 20 kohm per side)
            |       C1    |             C2, kick            C3, G4 (B = LP, reversed in TEST)
            +--N1---+     +------------------------LP-------+
   CMFB on N1, BP and LP          LP ---> comparator ---> osc_counter ---> COUNT
   IREF ---> bias (mirrors, VCM, VBC, PD switches)    PD, TEST, TRIM[4:0] ---> level_shift
```

## 2 Results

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

## 3 Use

Two commands set up a fresh machine and run the main job, the whole filter at the typical corner with its response printed:

```
make setup
make response
```

Two commands set up a fresh machine and pass the tests, which is what CI runs before the sign-off:

```
make setup
make check
```

`make bench BENCH=thd CORNER=slow_hot` runs one bench at one corner, and `make signoff` runs the whole sign-off.

## 4 Sign-off

The project needs the `signoff` command of the chip machine, which judges every bench against the locked limits of the specification at the typical, slow_cold, slow_hot and fast_hot corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

The configurations are listed below.

| Configuration | Judges |
|---|---|
| signoff/sitka.toml | the whole filter, with the biquad simulated from its extracted layout and the other blocks from their schematics |
| signoff/biquad.toml | the drawn biquad with its CMFBs and arrays: DRC, LVS, capacitance extraction, its natural frequency and the planted missing via |
| signoff/cap_array.toml | one drawn trim array alone: DRC, LVS, extraction and its law |

CI (`.ci/run`) installs what the project uses, runs `make check`, builds the GDS with `make gds`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and prints its own run time. Two runs are outside CI because of their length. `make retrim-corners` runs the retrim bench at the three corners other than typical, and `make crossings` runs every block bench at the crossings of the ranges (doc/crossings.md).

## 5 Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits, with the reasons for the sizes beside the devices |
| benches/ | plain ngspice decks, one a bench of the sign-off, and benches/blocks/ with each block's own short benches |
| rtl/ | the test-mode counter in SystemVerilog, with its d_cosim wrapper |
| tools/ | the measurements that the decks' post scripts run, and the tester's trim search |
| tests/ | the tests of those measurements, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the klayout.db script that draws the biquad, and the script of its picture |
| doc/ | the datasheet, the design review, the design notes and the crossings record |
