# Band steps under mismatch

The band cells of `sairo_idac` are binary weighted, so at a major carry one large cell is swapped for all the smaller ones. At 31 to 32 `band5` (3520 fins) replaces `band0` to `band4` (3410 fins), and at 15 to 16 and 47 to 48 `band4` (1760 fins) replaces `band0` to `band3` (1650 fins). The step is the small difference of two large currents, so the cells' threshold mismatch lands on it in full, while the logic corrects every band step by the one BAND register value. The band search and the in-lock band step of the sequencer both rely on that value.

## Measurement

The model bench measures the step at the three major carries on every mismatch seed of the corner. Each seed is one ngspice run of `tb/blocks_idac.sp`, which holds the DAC and `sairo_bias` at DC with `vr` held by a source. For each carry it solves three operating points: band c-1 and band c at integral code 0, and band c-1 at integral code 255, all at the `vr` where band c-1 at integral 230 settles in the preset tables (the word at which the logic steps the band up). The step in LSB is the current that band c adds over the integral LSB of the same sample, `(I(c, 0) - I(c-1, 0)) / ((I(c-1, 255) - I(c-1, 0)) / 255)`.

Every BSIM-CMG instance of the sample netlist gets `delvtrand` drawn with the specification's sigma of 10 mV for one fin over the root of its fin count, seeded with the corner's fixed seeds (11, 23, 37, 41, 53, 67, 79, 83, 97, 101 for 10 seeds). One more run on the netlist as drawn gives the nominal step, and a seed's error is its step less the nominal one. A current error is turned into frequency with the integral LSB of the band below the carry from the measured tuning table, or with the 4 GHz integral LSB where the table does not reach that band (carry 48 at every corner, and carry 32 at tt and ff).

The seed with the largest error at any carry is the worst seed. Its errors go into `blocks.json` (`band_step_errors`, rows of carry, LSB and Hz, and `mismatch_seed`), and the model's temperature ramps move the band at each carry and every band above it by that error. The bench prints the drawn step, the mean, rms and worst error over the seeds at each carry, and `band_step_err_lsb_max`.

## Results

Schematic, from `signoff sim signoff/sairo.toml model --corner C` on this branch at a7fd79f (runs `/work/runs/drift/model_C`, and the same figures again at ss at 087ebfe), 10 seeds. Worst is the largest error of any seed at that carry, and the worst seed is 23 at every corner.

| corner | carry | drawn step (LSB) | mean error (LSB) | rms error (LSB) | worst error (LSB) | worst error (MHz) | seed 23 (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 15 to 16 | 112.03 | -2.79 | 7.84 | -17.31 | -9.64 | |
| tt | 31 to 32 | 112.28 | +2.29 | 18.70 | +44.71 | +21.41 | +44.71 |
| tt | 47 to 48 | 113.32 | -2.77 | 7.82 | -17.26 | -8.27 | |
| ss | 15 to 16 | 113.44 | -2.10 | 5.97 | -13.11 | -6.02 | -5.84 |
| ss | 31 to 32 | 115.30 | +1.80 | 14.42 | +34.23 | +11.82 | +34.23 |
| ss | 47 to 48 | 118.85 | -2.06 | 6.00 | -13.16 | -4.46 | -5.88 |
| ff | 15 to 16 | 111.42 | -3.50 | 9.69 | -21.32 | -12.80 | |
| ff | 31 to 32 | 111.21 | +2.88 | 23.34 | +55.51 | +30.17 | +55.51 |
| ff | 47 to 48 | 111.58 | -3.52 | 9.75 | -21.58 | -11.73 | |

At 31 to 32 the spread is 14 to 23 LSB rms (4.9 MHz at ss, 9 to 13 MHz at tt and ff), and the worst of ten seeds is 34 to 56 LSB. It grows from ss to tt to ff. The two carries of `band4` swap the same cells, so their errors agree to within a few LSB in each seed.

## Ramps with the worst seed

The ramps (-40 to 125 °C and back, 200,000 cycles each way, see the note on lock lost in the model's temperature ramps) now run on the DCO interpolated between the two ends of the range and carry seed 23's step errors.

| corner | bands visited | major carry crossed | `drift_temp_lock_lost` | `drift_temp_band_searches` | band steps in the two ramps |
|---|---|---|---|---|---|
| tt | 22 to 29 | none | 0 | 0 | 14 |
| ss | 24 to 32 | 31 to 32, both ways | 0 | 0 | 16 |
| ff | 22 to 28 (23 to 28 coming back) | none | 0 | 0 | 11 |

Only the ss ramps cross a major carry, because the 4 GHz band is 32 there and the DCO runs 490 MHz faster at -40 °C. Lock was held at every corner, and no band search followed. The step error still shows in the edge, since the gear removes it at one LSB a cycle and the phase walks by up to 12 ps a cycle meanwhile. We ran the ss ramps again with `drift_run` of this branch on the same `blocks.json` and `noise.json`, outside the bench, with the errors set to zero and with their signs flipped:

| ss ramps | worst edge error in lock, -40 to 125 °C (ps) | the same, 125 to -40 °C (ps) | losses |
|---|---|---|---|
| no step errors | 4.8 | 10.9 | 0 |
| seed 23 (+34.2 LSB at 31 to 32) | 102.2 | 138.3 | 0 |
| seed 23 with the signs flipped | 143.4 | 98.1 | 0 |

The loss-of-lock detector does not fire because its run counter is held for the 32 cycles after a step, and the gear has closed most of the error by then. An edge 140 ps off for a few tens of cycles after a band step is within the lock rules but is a real disturbance of the lanes' sampling clock, and its size goes with the step error.

## Segmenting the upper band bits

The error at 31 to 32 can only be cut in the DAC. Segmenting `band5` and `band4` into three equal cells of 16 band steps (1760 fins each, decoded from the two bits in the logic) would turn the 31 to 32 carry into the 15 to 16 kind, 6 to 8 LSB rms at these corners. Only a fully unary band DAC (63 cells of 110 fins) would bring every step down to one cell's error, about 1 LSB rms. Either is a change to `sairo_idac` and to the band decoding, so it was not tried here.

## After the supply fix

The DAC cells now run at a third of their old current density (note "DCO supply pushing"). The model bench of the whole run at 4b84348 (schematic, ten seeds, one DC run a seed) gave these band-step errors, mean, rms and worst over the seeds in LSB, with the worst in MHz:

| Carry | tt | ss | ff |
|---|---|---|---|
| 15 to 16 | -1.1, 12.2, -24.2 (-15.1 MHz) | -0.9, 9.2, -18.0 (-8.4 MHz) | -1.4, 15.3, -29.9 (-26.9 MHz) |
| 31 to 32 | -4.4, 15.3, -22.7 (-14.6 MHz) | -4.9, 11.7, -18.1 (-6.6 MHz) | -5.5, 19.0, -28.4 (-25.5 MHz) |
| 47 to 48 | -1.3, 12.4, -24.3 (-15.7 MHz) | -0.9, 9.3, -18.2 (-6.7 MHz) | -1.7, 15.4, -30.2 (-27.2 MHz) |

Seed 23 is the worst at every corner. The 4 GHz bands are now 14, 24 and 9, so the tt ramp crosses the carry from 15 to 16 and the ss ramp the same carry on cooling. With seed 23's errors the ramps lost no lock and started no band search at any corner (11, 19 and 5 band steps in lock), and the largest edge error in lock over the drift runs was 146 ps at tt, 91 ps at ss and 21 ps at ff. The lock flag holds because the loss-of-lock count is held for 32 cycles after a band step. Unary cells for the upper band bits would bring the carry error down to a few LSB and were not built.
