# sitka-baseband at the crossings of the ranges

The four sign-off corners pair slow devices with a hot die and fast devices with a high supply. The crossings below pair the ends of the ranges that those corners leave apart. Every block bench in benches/blocks/ and the whole-filter wake bench were run once at each crossing with `make crossings` (tools/crossings.py, schematic netlists, two runs at a time), which writes build/crossings/results.md. This run is outside CI.

## 1 Crossings

The run covered the following crossings. VDDD is 1.08 V at 3.0 V and 1.2 V at 3.3 V.

| Crossing | MOS | Resistors and capacitors | VDDA | Temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 3.0 V | -40 C |
| fast_hot_low_supply | ff | bcs | 3.0 V | 85 C |
| fast_mos_slow_passives_cold | ff | wcs | 3.3 V | -40 C |
| fast_mos_slow_passives_hot | ff | wcs | 3.3 V | 85 C |
| slow_mos_fast_passives_cold | ss | bcs | 3.3 V | -40 C |
| slow_mos_fast_passives_hot | ss | bcs | 3.3 V | 85 C |

## 2 Block figures

The block benches ran on the schematics of commit a7b0890. The table gives the figures that bear on the rows and on the 2 us budget.

| Crossing | PRE width (us) | PREN lead (us) | Level shifter fall (ns) | Comparator delay (ns) | CMFB phase margin N1 / LP (deg) | gm_cell Gm (uS) | gm_cell noise (nV/rtHz) | Array step max (%) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.55 | 0.27 | 4.23 | 5.82 | 77.5 / 105.6 | 209.2 | 13.97 | 2.86 |
| fast_hot_low_supply | 1.08 | 0.31 | 3.63 | 5.80 | 65.0 / 72.1 | 222.2 | 16.47 | 2.84 |
| fast_mos_slow_passives_cold | 1.59 | 0.35 | 2.58 | 4.96 | 77.6 / 106.6 | 214.4 | 13.79 | 2.87 |
| fast_mos_slow_passives_hot | 1.49 | 0.42 | 3.24 | 5.76 | 73.9 / 93.7 | 197.2 | 17.45 | 2.86 |
| slow_mos_fast_passives_cold | 1.21 | 0.26 | 3.49 | 5.60 | 70.1 / 84.7 | 238.0 | 12.95 | 2.83 |
| slow_mos_fast_passives_hot | 1.18 | 0.33 | 4.20 | 6.45 | 65.3 / 72.9 | 218.3 | 16.83 | 2.83 |

The level shifter switched at every crossing, with full-swing outputs and a static current below 0.27 nA, so the B9 case of a level shifter at 3.0 V and 1.08 V is met in its own bench. The mode logic gave no truth-table failure. The bias settled VBC within 0.60 us of PD falling everywhere. The wake timer's PRE spans 1.08 to 1.59 us, which leaves at least 0.4 us of the 2 us budget after PRE ends.

The PREN lead of 0.26 to 0.42 us is short. At slow_cold the filter is still ringing when PRE releases the coupled gates, and the error that the coupling capacitors store decays with R_B C_C, about 18 us there (design note 16). The PREN lead is therefore not yet judged sufficient, and the case is listed in signoff/pending.

## 3 Whole filter

The plain operating-point bench (filter_op) failed at every crossing. At slow_cold and fast_hot_low_supply the deck lacked the fixture's `ramp` parameter, which has since been added. At the other four the awake operating point from scratch did not converge, as at the sign-off corners, where every bench takes the awake point from a start-up transient instead (design note 14).

The wake bench read the following, against its value 10 us after PD falls. Its last four runs picked up the biquad array units that were lowered during the run, so these figures show that the filter wakes, but they are not sign-off figures. The 10 us reference also hides the slow tail of design note 16.

| Crossing | Common-mode error at 2 us (mV) | Response error at 2 us (%) | Output common mode (V) |
|---|---|---|---|
| slow_cold | 0.40 | 0.33 | 1.076 |
| fast_hot_low_supply | 0.18 | 0.02 | 0.951 |
| fast_mos_slow_passives_cold | 0.20 | 0.11 | 1.096 |
| fast_mos_slow_passives_hot | 0.89 | 0.08 | 1.121 |
| slow_mos_fast_passives_cold | 0.00 | 0.06 | 0.936 |
| slow_mos_fast_passives_hot | 0.27 | 0.03 | 0.949 |

The test-mode trim was not run at the crossings.
