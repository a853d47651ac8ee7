# Loop agreement on the lock run

The rows `loop.beh_step_err_pct` and `loop.model_step_err_pct` compare the behavioural loop and the Python loop model with the transistor lock run of the loop bench, over the run's first slew. There is no separate phase-step run any more. The same start makes the gear, the P path and the integral path all act on the judged edges, which a 10 ps step from lock did not. After such a step the P path at `kp` 64 returned 1.89 ps a cycle, and a model with `ki` off by two or with the integral sign reversed passed.

## Judged run and window

The lock run is the one transistor run of the corner (schematic). Its settings:

| setting | value |
|---|---|
| straps | band from the DCO bench, integral at the trimmed code + 6, kp 64, ki 64, mode 0, N 16, strap_skip 1 |
| start | divider 36 ps ahead of the reference at cycle 0, less the BBPD offset (`error_ps` about -36) |
| gear | acquisition from reset release, 1 LSB a cycle |

With the divider leading and the DCO about 6 LSB fast, `bb` holds 1 while the whole P bank and the gear bring the edge back, and the frequency error adds to the lead until the gear has taken it out. The judged window runs from cycle 0 to the cycle before the first change of `bb` in the transistor run (`agree::window`, printed as `agree_cycles`). After that the edge sits within 2 ps of the detector's threshold, where a decision one cycle early or late moves it by two whole-bank P steps, so those cycles are not judged.

Each figure is the largest difference between the run's edge differences (less the BBPD offset) and the other loop's over the window, as a share of the run's cycle 0 error, in percent (`agree::share`, through `loop::step_share`). The bench also prints the integral word at the last judged edge for the transistors, the behavioural loop and the model (`integ_last_judged_tr`, `_beh`, `_model`), the behavioural runs' CPU (`beh_cpu_s`, from GNU time) and their count (`beh_runs`).

## What the two loops take from the run

Neither loop takes a frequency or a phase from the judged cycles. Both start from reset on the run's straps and are given:

- the run's cycle 0 edge difference,
- the decision of the strap-loading edge (`bb_in` of cycle 0), which the detector takes in reset with the divider anywhere, and which sets the gear's first move,
- the DCO frequency at the strap code from `agree::start_frequency`, the one estimate for both loops.

`agree::start_frequency` puts a line through the two trim runs of the bench (the whole loop in hold at two codes, run side by side) and reads it at the code. The trims hold the DAC at their strap code, since their logic takes no edge after the reset. The model follows the band's tuning slope from there, and the behavioural DCO its fitted `flsb`.

## Model

`agree::model_compare` writes the start and calls `python3 model/run.py step blocks.json model_start.json`. The start replays one row, the strap-loading decision and the divider's falls before cycle 0, and holds no recorded state, so nothing is checked against the run. `freq_error_hz` is given at `freq_code`, the strap code. From cycle 0 the logic port takes the model's own decisions, as in every model run, and the run is made with ripple counts 0 and 1023 as before.

## Behavioural loop

`agree::launch` starts the behavioural loop in the background just before the lock run, so it runs beside it. It cannot know the run's strap-loading decision or its measured cycle 0 yet, so it starts from the planned start (`start_err_s`) with a decision of 1 and follows the first 20 cycles. The reference edges after the strap-loading one are moved by a lag that puts the deck's cycle 0 at the start: the deck's first divider edge (50 ps after the reference, plus 3.5 ps of probe chain), one cycle at the strap code, and the whole P bank on the decision.

`agree::finish` waits for that run and keeps it when its decision is the run's, its cycle 0 lies within 0.3 ps of the run's and it covers the window. Otherwise it runs again (at most three more runs, one at a time) with the run's decision, the lag moved by what was missed, and enough cycles. It fails when the behavioural word at cycle 0 is not the run's, since the two gears would then start apart.

The deck (`beh::lock_options`) has the run's straps, the strap-loading decision replayed into bbq through the selector of `beh::write_replay`, the detector deciding from cycle 0 on, and a 0.25 ps largest step. A run of 21 reference edges took 27 to 30 s of CPU.

## Tests of the comparison

`tests/agree.test` runs the model on recorded lock traces three times: as it is, with the integral sign reversed, and with the gear's integral step doubled. The two faults are deliberate test bugs, patches in `tests/cases` that say so in their first lines, applied to a copy of `model/`. Both must exceed 20 % and the unpatched model must stay under it. The traces are the tt and ff lock runs below (`agree_lock_trace_tt.txt`, `agree_lock_trace_ff.txt`) (with each run's block measurements and trims) and one made by the model itself for a 36 ps start.

The made trace (`agree_lock_trace_model.txt`) comes from the tt stub blocks with the P unit 4 % larger and the DCO 0.1 MHz slower, straps 134 against a trimmed 128, over 24 cycles. Its window was cycles 0 to 9:

| loop | figure, % | word at cycle 9 |
|---|---|---|
| model | 6.31 | 124 |
| model, integral sign reversed | 128.62 | 144 |
| model, gear step doubled | 43.41 | 118 |
| behavioural loop, stub blocks, one run | 6.43 | 124 |

## Results at tt

The tt figures are the bench's own (schematic, `signoff sim signoff/sairo.toml loop --corner tt`, 42 cycles, 27.6 CPU minutes for the lock run). The run started 35.9 ps ahead and `bb` first changed at cycle 11, so the window was cycles 0 to 10. The start frequency at the strap code 171 was 4.00261 GHz, from trims at 157 and 163 settled to 3.99602 and 3.99885 GHz. The behavioural run started beside the lock run met the run's cycle 0 within 0.13 ps and was kept (one run, 29 s of CPU). The bugged models were run outside the bench on the same trace and inputs.

| loop | edge differences over cycles 0 to 10 (ps) | figure, % | word at cycle 10 |
|---|---|---|---|
| transistors | -35.873 -34.564 -32.835 -31.068 -28.177 -24.855 -21.630 -17.508 -12.677 -7.370 -2.158 | | 160 |
| behavioural loop | -36.007 -34.385 -32.753 -30.646 -27.580 -24.021 -20.454 -16.411 -11.404 -5.906 -0.402 | 4.89 | 160 |
| loop model | -35.873 -34.307 -32.677 -30.628 -27.677 -24.178 -20.615 -16.632 -11.746 -6.312 -0.813 | 3.75 | 160 |
| model, integral sign reversed | -35.873 -35.145 -35.318 -36.037 -36.821 -38.024 -40.127 -42.776 -45.489 -48.620 -52.651 | 140.75 | 182 |
| model, gear step doubled | -35.873 -33.888 -31.356 -27.922 -23.100 -17.246 -10.843 -3.537 5.160 7.370 8.448 | 49.72 | 157 |

Both loops come back about 0.15 ps a cycle faster than the transistors, and the difference grows to 1.76 ps (behavioural) and 1.35 ps (model) at cycle 10. Both deliberate bugs fail the 20 % limit by a wide margin, so the start's frequency error of about 6 LSB is large enough.

An earlier tt run, made before `tb/lib/agree.tcl` existed, started only 20.4 ps ahead. The comparison made on it outside the bench gave 5.16 % (behavioural, two runs since the first aimed at -36 ps) and 3.36 % (model) over cycles 0 to 7, and 124.52 % and 49.45 % for the two bugs.

## Results at ff

The ff lock run (schematic, `signoff sim signoff/sairo.toml loop --corner ff`, 35.5 CPU minutes) ran with `tb/lib/agree.tcl` in place, so these figures are the bench's own. Its run went through all 44 cycles, started 17.9 ps ahead (planned 36 ps), and `bb` first changed at cycle 7. The trims at 141 and 147 had not settled, so their frequencies over the last divider period stood, and the start frequency at 153 was 4.00356 GHz.

| loop | edge differences over cycles 0 to 6 (ps) | figure, % | word at cycle 6 |
|---|---|---|---|
| transistors | -17.918 -16.318 -14.519 -12.452 -9.360 -5.814 -1.959 | | 146 |
| behavioural loop | -17.918 -16.634 -15.341 -13.508 -10.582 -7.100 -3.611 | 9.22 | 146 |
| loop model | -17.918 -16.675 -15.384 -13.593 -10.752 -7.314 -3.829 | 10.44 | 146 |
| model, integral sign reversed | -17.918 -17.676 -18.482 -19.883 -21.332 -23.281 -26.277 | 135.72 | 160 |
| model, gear step doubled | -17.918 -16.174 -13.834 -10.444 -5.455 0.681 -1.190 | 36.25 | 143 |

At ff both loops come back about 0.3 ps a cycle slower than the transistors. The behavioural loop took two runs (56 s of CPU), because this run, made before the start was corrected, began 18 ps short of the planned 36 ps. The doubled gear step clears the limit by 16 points here, against 30 at tt, because the short start leaves only seven cycles for the integral word to move the edge.

## Behavioural loop fit

`beh::fit` takes the block measurements of the corner, under the keys of blocks.json:

| parameter of the deck | from |
|---|---|
| `fband`, `flsb` | `band_step_hz`, `integ_lsb_hz` |
| `f0` | 4.0 GHz at the codes `band` and `integ`, or, when it follows a lock run, the start frequency at the strap code |
| `punit` (ppm from one bbq level to the other) | 2 `p_unit_s` · `fref_hz` |
| detector offset | `bbpd_offset_s`, as a delay of the reference (or of the divider, when negative) into the bbq flop |
| bbq delay | `ref_to_bbq_s`, as the bbq flop's delay |

The divider path into the bbq flop has 1.5 ps more delay than the reference's, which is the reference bridge's 1 ps and half the probe bridge's ramp, so the decision lies at the offset in the edge difference.

The clock bridge acts at the first time point past a ph0 crossing, so the probed divider edges lie on the time step's grid (0.125 ps steps were seen at a 0.25 ps largest step). `beh::analyse` therefore takes each divider edge as the interpolated ph0 crossing that clocked it plus the chain's 3.5 ps (bridge 1 ps, flop 2 ps, half the probe's ramp), and fails when a probed edge lies further than one time step from that.

## Earlier phase-step comparison

Up to the whole sign-off run with the lower-noise bias, the rows came from a second transistor run of 16 cycles, started in lock at the trimmed code, with the reference 10 ps later from cycle 9 on. Both loops were brought to the run's state at cycle 8 and judged over cycles 8 to 15 against the error at cycle 9. The model replayed the logic from reset on the run's decisions up to cycle 8. The behavioural loop replayed the same decisions and took its frequency from the run's own move over cycles 0 to 8, which the review found fitted to the judged run. That run gave the figures below (schematic, whole sign-off run).

| corner | behavioural loop, % | loop model, % |
|---|---|---|
| tt | 7.60 | 3.17 |
| ss | 5.36 | no figure (the trim's settling extrapolation refused a growing step) |

At ff the step run stopped as the lock run did. The step run, its pre-run, `beh::follow` and the behavioural settling run (`beh_lock_err_ps`) were dropped with the move to the lock run. The gear and start-phase findings of that work are in the notes on the behavioural loop's gear at the step and on its start.
