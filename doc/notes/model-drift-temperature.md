# Lock lost in the model's temperature ramps

In the model bench's drift case the loop locks from reset at the corner's temperature and the DCO is then moved by the measured df/dT (about -2.4 MHz/K) over -40 to 125 °C and back, 200,000 cycles each way. The band is stepped by one near a rail of the integral word (15 steps at tt, 18 at ss) and no band search follows. With the block and noise files of the last whole sign-off run, lock was lost once at tt and twice at ss, and never at ff.

## Cause

We reran the ramps with those files and followed the logic edge by edge. Every loss came from the run-length rule, a run of 64 equal decisions against `lol_run` = 63. The frequency check passed around each loss (counts of 256 and 257 against 256), the missing-reference detector stayed clear, and the edge error stayed within 25 ps.

- At tt (125 to -40 °C) the band stepped down at cycle 24,469 and the word moved from 25.0 to 140.0. The gear, held on for 32 cycles, took the word to 132 to 134 within 10 cycles and then dithered by 1 LSB. It ended at cycle 24,501 at the top of its dither, about 1.9 LSB (0.9 MHz) above the word that had held lock before the step. The P path at kp = 32 holds 0.94 MHz, and ki = 67 moves the word by only 7.9 kHz a cycle, so the edge walked from -5 to -24 ps and was back at only -10 ps when the run reached 64 (cycle 24,565). The band step's own error (114.5 LSB measured against 115 stored) had gone within the first 10 cycles of the gear.
- At ss both losses (cycles 148,553 and 94,572) came in plain tracking, with no band step within 3,000 cycles. kp sat at its ceiling of 29, where the P step (0.73 ps) is below the ring's white FM (1.2 ps a cycle), and ki was 84 to 95. The ramp takes a quarter of ki's slew, so runs of 50 to 63 came up several times a ramp, and one went past 63.

ki was still far from PICO's converged 449 because it climbs from its preset of 64 by one code in 1024 updates. The same ramps with ki preset to 449 gave no run of 32 or more, and without the ramp the longest run was 47. The losses therefore need the kp ceiling, an unconverged ki and a ramp about a thousand times faster than a thermal one, all at once.

## Fix

A run in lock that passes half the loss-of-lock length now switches in the whole P bank (`kpen` = 0x7f) until the decision changes. An error that the slow integral path leaves then turns back within the run. A run still passes `lol_run` when the error lies more than about half way from kp's reach to the whole bank's (±3.7 MHz at tt), so a true slip sets loss of lock as before. Nothing changes in hold, out of lock, or with `lol_run` at 255, where the counter stops and the run rule is off.

| file | change |
|---|---|
| `rtl/sairo_seq.sv` | `long_run` out: locked, not in hold, `lol_run` below 255 and the run past `lol_run`/2 (32 at the reset value) |
| `rtl/sairo_dlf.sv` | `long_run` in, `kpen` at 0x7f with it |
| `rtl/sairo_core.sv` | wiring |
| `model/logic.py` | the same rule in `Seq.run_next`, `Seq.long_run` and `Dlf.clock` |

We also tried two other rules in a copy of the logic port. A gear that ends half a step back removed the tt loss but not those at ss, and four times ki on a long run lost lock once more at tt. Holding the run counter longer after a band step, or a longer `lol_run`, would only hide the error, so neither was tried.

## Figures

Drift figures of the loop model from the `blocks.json` and `noise.json` of the sign-off run (schematic block measurements), from `drift_figures` in `model/run.py` run alone, before and after the rule:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `drift_temp_lock_lost` | 1 | 0 | 2 | 0 | 0 | 0 |
| `drift_temp_band_searches` | 0 | 0 | 0 | 0 | 0 | 0 |
| `drift_band_steps` | 15 | 15 | 18 | 18 | 10 | 10 |
| worst edge error in lock, ramps, ps | 25.9 | 16.6 | 15.8 | 17.7 | 15.0 | 14.5 |
| `drift_supply_lock_lost` | 2 | 2 | 2 | 2 | 2 | 2 |
| `drift_edge_err_ps` (supply runs included) | 1007 | 940 | 399 | 341 | 1682 | 1600 |

The before column matches the sign-off run. With three more seed pairs for the ramps the logic as it was lost lock 2 times at tt, 5 at ss and none at ff, and with the rule none. With the sign-off seeds and the kp ceiling at 24 or 34 it lost lock 3 or 1 times at tt and 2 or 0 at ss, and with the rule none. Lock from reset (`lock_time_us` 2.152, 2.404 and 2.024 µs) did not change.

The rule acts only in lock, so the track kernel of `model/loop.py`, which runs the jitter and PICO figures, does not carry it. At the converged gains on the jitter seed the runs reach 32 once in 131,072 cycles at ss and never at tt or ff, so those figures are not moved by it.

## Checks run

- `make rtl-test`, `make seq-test` (Verilator and Icarus), `make rtl-synth` and `make model-loop-test` pass.
- `make model-test` passes on a new record of 97,976 edges, which has 86 edges with the whole bank in lock and a check that it does. The analog's noise seed of the recording bench was changed, because with the new rule the old seed put a divider edge on a reference edge, which the replay cannot place.
- The logic bench (`signoff sim signoff/sairo.toml logic --corner tt`) has a new case: a 0.8 MHz step at kp = 20 and ki = 64 in track mode holds lock with a longest run of 41 and the edge within 14 ps, and 3 MHz more, beyond the whole bank, sets loss of lock. It passes with 478 checks, and with the rule taken out of `sairo_seq` the case fails twice (longest run 71, lock lost).

Not run: the whole model bench, and any transistor run with the rule.

## Both ends of the range

The ramps above ran on df/dT from a 20 K secant at the corner's temperature, with the tuning table, LSB and P unit of that temperature too. Over 165 K the ring is not that linear, so the model bench now also measures the DCO at the far end of the range and the ramps interpolate between the two measurements.

### Measurement

The far end is -40 °C at ss (125 °C) and 125 °C at ff (-40 °C). At tt (25 °C) we measure the farther end only, 125 °C, and the ramp to -40 °C extrapolates the line through the two measurements by 65 K. Measuring both ends at tt would add about 230 s of CPU more.

At the far end the bench runs `tb/blocks_dco.sp` with the P bank parked, in the lane `far`:

- the 4 GHz codes first, whose settled `vr` sets the preset of the other runs (at the 4 GHz codes `vr` moves by 20 to 35 mV over the range),
- the five tuning anchors of the corner's own table (the 4 GHz band at integral 0 and 255, the band above at 0, the bottom band at 0 and a middle band at 128), which give the far tuning table, the integral LSB and the band step,
- the 4 GHz codes 20 K inside the range, for df/dT at that end,
- the P step run, for `p_unit_s` and the `vr` time constant.

The far tuning table scales the corner's preset tables by the far anchors, as the own table does. A frequency run's window now holds at least 2.4 predicted periods, since 0.6 ns left a lane of the bottom anchor at -40 °C with one rising edge. The figures go into `blocks.json` as the object `far` and are printed as `far_*` lines.

### Model

In each ramp the temperature sets a weight, 0 at the corner's own temperature and 1 at the far end, and both the DCO table (every band at both integral ends) and the P unit are taken that far along the line between the two measurements. The secant df/dT is no longer used by the ramps. The `vr` time constant stays at the corner's own value. The worst mismatch seed's band step errors are added at their carries in both tables (see the note on band steps under mismatch). `drift_temp_span_mhz` is now the span at the 4 GHz codes from the two tables, and `drift_dfdt_chord_mhz_per_k` the slope of that chord.

### Results

Schematic, from `signoff sim signoff/sairo.toml model --corner C --out /work/runs/drift/model_C` on this branch at a7fd79f (tt, ss) and with the wall lines of 3c72638 (ff). The ss run repeated at 087ebfe (`model_ss_2`) gave the same figures.

| figure | tt, 25 °C | tt, 125 °C | ss, 125 °C | ss, -40 °C | ff, -40 °C | ff, 125 °C |
|---|---|---|---|---|---|---|
| frequency at the 4 GHz codes, parked (GHz) | 3.9971 | 3.7713 | 3.9968 | 4.4888 | 3.9976 | 3.6752 |
| band step (MHz) | 53.86 | 47.27 | 39.43 | 54.15 | 60.83 | 49.53 |
| integral LSB (MHz) | 0.4790 | 0.4180 | 0.3390 | 0.4726 | 0.5435 | 0.4432 |
| band step (LSB) | 112.4 | 113.1 | 116.3 | 114.6 | 111.9 | 111.8 |
| P step a unit (fs) | 29.61 | 28.40 | 25.26 | 26.07 | 33.79 | 32.37 |
| vr time constant (ns) | 0.512 | 0.584 | 0.709 | 0.596 | 0.345 | 0.435 |
| df/dT, 20 K secant at that end (MHz/K) | -2.44 | -1.97 | -2.51 | -3.20 | -2.08 | -1.61 |

| figure | tt | ss | ff |
|---|---|---|---|
| chord between the ends at the 4 GHz codes (MHz/K) | -2.30 | -2.95 | -1.98 |
| span over -40 to 125 °C, chord (MHz) | 380 | 487 | 326 |
| the same from the own secant, as before (MHz) | 403 | 414 | 343 |
| `drift_temp_lock_lost` | 0 | 0 | 0 |
| `drift_temp_band_searches` | 0 | 0 | 0 |
| `drift_band_steps` | 14 | 16 | 11 |
| bands visited in lock in the ramps | 22 to 29 | 24 to 32 | 22 to 28 |
| worst edge error in lock, the two ramps (ps) | 6.0, 6.8 | 102.2, 138.3 | 6.0, 11.9 |
| `drift_supply_lock_lost` | 2 | 2 | 2 |

The far end moves the figures the ramps depend on by far more than the secant implied. At ss the DCO runs 492 MHz faster at -40 °C, 19 % more than the secant's 414 MHz, and its band step and LSB are 37 to 39 % larger there, with df/dT at -3.2 MHz/K. At tt and ff the hot end is slower than the secant predicts. The band step in LSB, which the logic stores as one value, stays within 112 to 116 LSB at both ends of every corner. The chord from the tables agrees with the two parked runs at the 4 GHz codes to within 1 % (tt -2.26, ss -2.98, ff -1.95 MHz/K), the rest being the small difference between the DCO bench's deck, which measured the own anchors, and the blocks deck.

Lock was held in every ramp with no band search. The worst edge errors come from runs of `drift_run` on each corner's `blocks.json` and `noise.json`, outside the bench. The ss figure of over 100 ps is the mismatch error of the 31 to 32 carry, which only the ss ramps cross (4.8 and 10.9 ps with the errors set to zero). The supply step still loses lock twice at every corner, as before this change (see the note on the supply step).
