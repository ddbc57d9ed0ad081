# sitka-baseband at the crossings of the ranges

The four sign-off corners pair slow devices with a hot die and fast devices with a high supply. The crossings below pair the ends of the ranges that those corners leave apart. Every block bench in benches/blocks/ and the whole-filter wake bench were run once at each crossing with `make crossings` (tools/crossings.py, schematic netlists, two runs at a time), which writes build/crossings/results.md. The whole filter's wake bench was also run on the extracted biquad (`make -k -j2 crossings-filter`), and XC2's drawn array alone on its extracted netlist (`make crossings-array`). All three ran at commit 290eb60, which holds the power-on hold of the wake timer and the trim arrays' fixed part before it was made 5 units smaller. These runs are outside CI.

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

The block benches ran on the schematics of commit 290eb60. The table gives the figures that bear on the rows and on the 2 us budget.

| Crossing | PRE width (us) | PREN lead (us) | Level shifter fall (ns) | Comparator delay (ns) | CMFB phase margin N1 / LP (deg) | gm_cell Gm (uS) | gm_cell noise (nV/rtHz) | VBC settled (us) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.39 | 0.51 | 4.23 | 5.82 | 77.5 / 106 | 206 | 13.8 | 0.60 |
| fast_hot_low_supply | 0.93 | 0.41 | 3.63 | 5.80 | 65.0 / 72.1 | 219 | 16.3 | 0.44 |
| fast_mos_slow_passives_cold | 1.42 | 0.54 | 2.58 | 4.96 | 77.6 / 107 | 211 | 13.6 | 0.54 |
| fast_mos_slow_passives_hot | 1.29 | 0.55 | 3.24 | 5.76 | 73.9 / 93.7 | 194 | 17.3 | 0.57 |
| slow_mos_fast_passives_cold | 1.06 | 0.43 | 3.49 | 5.60 | 70.1 / 84.7 | 235 | 12.8 | 0.47 |
| slow_mos_fast_passives_hot | 1.01 | 0.45 | 4.20 | 6.45 | 65.3 / 72.9 | 215 | 16.7 | 0.48 |

The level shifter switched at every crossing and fell within 4.23 ns, so the B9 case of a level shifter at 3.0 V and 1.08 V is met in its own bench. The mode logic gave no truth-table failure. The wake timer's PRE spans 0.93 to 1.42 us with the power-on hold in place, and its PREN lead 0.41 to 0.55 us, which leaves at least 0.58 us of the 2 us budget after PRE ends.

The biquad's test-mode margin bench (biquad_margin, schematic biquad) gave the following. The limited amplitude and G4's start margin are the rows test_amplitude (150 to 300 mV) and g4_start_margin (at least 1.5) at the sign-off corners.

| Crossing | G4 start margin | Limited amplitude at LP (mV) |
|---|---|---|
| slow_cold | 1.12 | 137 |
| fast_hot_low_supply | 1.84 | 239 |
| fast_mos_slow_passives_cold | 1.11 | 128 |
| fast_mos_slow_passives_hot | 0.96 | 1.2 |
| slow_mos_fast_passives_cold | 1.60 | 230 |
| slow_mos_fast_passives_hot | 1.94 | 253 |

At fast_mos_slow_passives_hot the test-mode loop does not start (1.2 mV at LP at the end of the bench), so the count would time out there, and at the two cold crossings the amplitude is below 150 mV and the start margin below 1.5. The misses sit at the crossings with slow passives or a cold die, as g4_start_margin misses at slow_cold and slow_hot; their cause was not separated by a run. These cases are listed in signoff/pending and were not mended.

After G4's test-mode current was raised to 15 uA and the limiter resized (design note 28), biquad_margin was run again at the five crossings on the extracted biquad, with the bias and the limiter from their schematics (`signoff sim signoff/full/sitka_crossings.toml biquad_margin` at commit 60d343b).

| Crossing | G4 start margin | Limited amplitude at LP (mV) | Ring (MHz) |
|---|---|---|---|
| fast_hot_low_supply | 3.29 | 311 | 10.19 |
| fast_mos_slow_passives_cold | 1.64 | 278 | 9.37 |
| fast_mos_slow_passives_hot | 1.43 | 194 | 8.46 |
| slow_mos_fast_passives_cold | 2.89 | 352 | 11.12 |
| slow_mos_fast_passives_hot | 3.66 | 311 | 9.93 |

The loop now starts at every crossing, but the amplitude passes 300 mV at three of them and the start margin is 1.43 at fast_mos_slow_passives_hot. The amplitude is highest where the passives are fast, because R_OFF sets the limiter's onset while G4's drive follows the transistors, and the limiter's onset follows VCM rather than LP's common mode (design note 28.3). A limiter referenced to LP's own common mode is the cure, and it is not built. These cases are listed in signoff/pending.

## 3 Drawn trim array

XC2's array, drawn alone and extracted, kept its law at every crossing and at slow_cold: the largest error of one code step against the law was 0.097 to 0.124 units (at most 0.15 at the sign-off corners), the largest at slow_cold. Run on its schematic, with the wiring residues that are fitted to the drawn array and no wiring, the same bench gives 0.73 to 0.91 units, which is why the array is judged extracted.

## 4 Whole filter

The plain operating-point bench filter_op_awake did not run at any crossing in `make crossings`, because its deck lacked the fixture's `ramp` parameter; the parameter has since been added. The transient benches find the awake point from a wake-up and do not need it.

The wake bench read the following 2 us after PD falls. The first two columns come from the schematic biquad in `make crossings` (tools/settled.py, against the value 10 us after PD falls), the last two from the extracted biquad in `make crossings-filter` (signoff sim, against the settled operating point, as the wake rows are judged).

| Crossing | Common-mode error, schematic (mV) | Response error, schematic (%) | Common-mode error, extracted (mV) | Response error, extracted (%) |
|---|---|---|---|---|
| slow_cold | 0.14 | 0.06 | 2.71 | 0.43 |
| fast_hot_low_supply | 0.32 | 0.59 | 1.85 | 1.99 |
| fast_mos_slow_passives_cold | 0.22 | 0.23 | 2.06 | 0.43 |
| fast_mos_slow_passives_hot | 0.41 | 0.44 | 2.71 | 0.75 |
| slow_mos_fast_passives_cold | 0.58 | 0.22 | 0.06 | 1.45 |
| slow_mos_fast_passives_hot | 0.20 | 0.48 | 0.09 | 2.36 |

The common mode is within 10 mV everywhere. The extracted biquad misses the 1% of wake_settle at fast_hot_low_supply, slow_mos_fast_passives_cold and slow_mos_fast_passives_hot, as it does at typical and fast_hot: the release of PRE kicks VBC and the coupled gates store the error (design note 20). The row is listed in signoff/pending.

The test-mode trim search was not run at the crossings.
