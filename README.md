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

That run ended SIGNOFF FAIL on one item alone: the noise row, met at 34.97 nV/rtHz, was still on the pending list, and it has been taken off.

The start-up rows run outside CI (make startup-corners). Their last run, on the extracted biquad with the power-on hold of the wake timer, was `signoff sim signoff/full/sitka_full.toml startup` at commit 83225f5, before the test-mode changes of design note 28, which carry no current outside test mode:

| Row | Limit | slow_cold | fast_hot | Status |
|---|---|---|---|---|
| startup_cm | <= 10 mV | 0.17 | 0.14 | met |
| startup_settle | <= 1 % | 0.009 | 0.87 | met |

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

`make bench BENCH=thd CORNER=slow_hot` runs one bench at one corner, `make signoff` runs the sign-off that CI runs, and `make signoff-full` adds the benches that do not fit in CI.

## 4 Sign-off

The project needs the `signoff` command of the chip machine, which judges every bench against the locked limits of the specification at the typical, slow_cold, slow_hot and fast_hot corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

The configurations are listed below.

| Configuration | Judges |
|---|---|
| signoff/sitka.toml | the whole filter, with the biquad simulated from its extracted layout and the other blocks from their schematics |
| signoff/biquad.toml | the drawn biquad with its CMFBs and arrays: DRC, LVS, capacitance extraction, its natural frequency and the planted missing via |
| signoff/cap_array.toml | one drawn trim array alone: DRC, LVS, extraction and its law |
| signoff/full/sitka_full.toml | signoff/sitka.toml with the benches that do not fit in CI, outside CI |

CI (`.ci/run`) installs what the project uses, runs `make check`, builds the GDS with `make gds`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and prints its own run time.

With the biquad extracted, a whole-filter test-mode transient takes about half an hour, so the benches built on them run outside CI from signoff/full/sitka_full.toml, one folder a corner. Their rows stay in signoff/sitka.toml and are listed in `signoff/pending` until they run there again. The targets are listed below.

| Target | Runs |
|---|---|
| `make trim-corners` | the tester's trim search (rows cutoff_trimmed, osc_tracking, trim_code_margin, trim_transients) |
| `make retrim-corners` | the retrim bench, woken into test mode and counted again after a code change (wake_test_count, retrim_count) |
| `make startup-corners` | the supply-ramp start-up at slow_cold and fast_hot (startup_cm, startup_settle) |
| `make testmode-corners` | the biquad's damping against amplitude in test mode (reported) |
| `make signoff-full` | the whole sign-off with all of the above |
| `make crossings` | every block bench at the crossings of the ranges (doc/crossings.md) |
| `make -k -j3 crossings-filter` | the whole filter's wake-up at the crossings, biquad extracted (signoff/full/sitka_crossings.toml) |

The trim and retrim benches last ran at commit 83225f5, on the extracted biquad with the other blocks from their schematics (`signoff sim signoff/full/sitka_full.toml trim`, one folder a corner, and `retrim` at typical). Their figures are below, and design note 31 gives the counts behind them. They were made before the test-mode bias and limiter changes of design note 28, and were not run again after them.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| cutoff_trimmed | >= 9.4 MHz, <= 10.6 MHz | 10.62 | 9.70 | 9.90 | 11.71 | missed |
| cutoff_untrimmed (code 12) | reported | 9.99 | 8.73 | 8.26 | 11.71 | reported |
| osc_tracking | <= 3 % | 5.44 | 1.55 | 3.48 | 13.6 | missed |
| trim_code_margin (code chosen) | >= 3, <= 28 | 9 | 7 | 4 | 12 | met |
| trim_transients | <= 3 | 3 | 3 | 3 | 2 | met |
| wake_test_count | <= 1 | 3 | | | | missed |
| retrim_count | <= 1 | 1 | | | | met |

## 5 Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits, with the reasons for the sizes beside the devices |
| benches/ | plain ngspice decks, one a bench of the sign-off, and benches/blocks/ with each block's own short benches |
| rtl/ | the test-mode counter in SystemVerilog, with its d_cosim wrapper |
| tools/ | the measurements that the decks' post scripts run, and the tester's trim search |
| tests/ | the tests of those measurements, with their inputs in tests/cases/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list, with the benches outside CI in signoff/full/ |
| layout/ | the klayout.db script that draws the biquad, and the script of its picture |
| doc/ | the datasheet, the design review, the design notes and the crossings record |
