# Phase-step agreement

The rows `loop.beh_step_err_pct` and `loop.model_step_err_pct` compare the transistor loop's response to a 10 ps reference phase step with the behavioural loop's and the Python model's from the same start. The loop bench makes all three runs at its corner.

## Transistor step run

The step run is a second run of the corner's whole loop deck, beside the 40-cycle lock run. Each is one ngspice process with one thread, started and waited for by `spice::run_all`, which fails when either run fails. The step run has its own pre-run at the trimmed integral code (see the note on the step run's start).

| setting | value |
|---|---|
| straps | band from the DCO bench, integral at the trimmed code, kp 64, ki 64, mode 0, N 16 |
| start | divider edge at the BBPD offset in cycle 0 |
| cycles | 16 after the strap-loading edge |
| step | reference 10 ps later from cycle 9 on (`step_after` = 8) |

The gear starts at reset release, as in every run, and ends within the first cycles since the start error is near zero. The trace `step/steps.txt` has one line a cycle:

| column | meaning |
|---|---|
| `cycle` | reference edge after the strap-loading one, from 0 |
| `error_ps` | divider edge less reference edge at the BBPD pins, less the BBPD offset |
| `bb` | decision of the edge, after its retiming |
| `word` | integral word, integer part (dout word[19:12]), 0.5 ns after the edge |
| `code` | DAC code at the pins, 16 times the ones of `ith` plus `ibin` |
| `kpen`, `ki`, `gear` | P-bank mask, ki and gear after the edge |
| `bb_in` | decision that the logic takes at the edge, which is `bb` of the cycle before, and for cycle 0 the decision of the strap-loading edge |
| `falls` | falling divider edges since the edge before, and for cycle 0 since the reset release 1 ns after the strap-loading edge |

A trace without the last two columns (as written before they were added) still reads, but gives no start for the model.

## Start state and comparison

The start is the state at cycle 8, the last before the step, read back from the trace (`loop::start_state`). The compared sequences run from cycle 8 to cycle 15. The figure is the largest difference between the transistor's edge differences and the other loop's over those cycles, as a share of the start error, and the start error is the transistor's edge difference at cycle 9, the first after the step (`loop::step_share`).

The model is called as `python3 model/run.py step blocks.json start.json`. Its cycle 0 is cycle 8 of the run, and `step_after` is 0. It starts from the logic's exact state, described in the next section.

## Model start from the replayed logic

The step run loads its straps at the first reference edge, with reset held, and releases reset 1 ns later. Its logic then sees no edge until cycle 0, except the divider's falling edges (four in the runs below), and at cycle 0 it takes the decision of the strap-loading edge, which the retiming flop caught on that edge's falling half. From there every edge takes the decision of the edge before.

The model replays this in the logic port (`model/logic.py`). `start.json` holds the run's straps (`strap_band` to `strap_skip`) and one row a cycle from 0 to 8 (`replay`: `bb_in`, `falls`, `word`, `code`, `kpen`, `ki`, `gear`). The port starts from reset with those straps, takes each row's decision and falling edges, and must put out the row's word, code, mask, ki and gear after every edge, so it reaches cycle 8 with the run's integral word and fraction, modulator accumulators, gear history, kp and ki. A row that differs stops the comparison with the cycle and both sets of values. The trace holds no ripple count, so the model runs twice, with counts 0 and 1023, and fails when the two runs differ in any flop.

From cycle 8 the port takes the model's own decisions, and the physics is the model's noiseless loop with the DAC lag carried through the replayed codes. Nothing is taken from the run after cycle 8. The DCO's frequency at a code comes from the two trim runs of the whole loop:

- The trims hold the DAC at the strap code itself, since their logic takes no edge after the reset. `freq_error_hz` is therefore the frequency less 4.0 GHz at the code equal to the start word, and the model follows the band's tuning slope from there.
- The ring is still settling when a trim reads it (14 to 18 ns after the start). `loop::settled_frequency` reads the trim's lane 0 over its last three divider periods (16 ring periods each, so the divider's load ripple drops out), takes the steps between them as geometric and extrapolates. A ratio of one half or more fails. At ss the steps were 19.2 and 2.3 MHz (ratio 0.12), which moves both trims up by 0.32 MHz; at tt they were settled within 0.1 MHz.
- The word's frequency lies on the secant of the two settled trims (`loop::code_frequency`).

### Attempts

Computed outside the bench on the traces, trim tables and block measurements of the whole sign-off run (schematic), with the bench's own procs and its model section (the step run's `loop.dat` read again by `loop::trace`). Each row adds one change to the row above it.

| start of the model | tt, % | ss, % |
|---|---|---|
| before: fraction centred, modulator from zero, trim taken at word + 1/2 | 25.21 | 54.25 |
| logic replayed from reset, trim still at word + 1/2 | 26.50 | 54.25 |
| trim at the strap code | 3.85 | 42.45 |
| trims extrapolated to where the ring settles | 4.44 | 5.06 |

The replay alone changed little, because at cycle 8 the gear had just ended with whole-LSB steps, so the fraction was one half in fact, and the modulator's state moves the code by one LSB in single cycles only. The largest cause at tt was the trim's code. Taken at word + 1/2, the model's DCO sat half an LSB slow (0.26 ps a cycle at 0.51 MHz an LSB), which made its up moves too large and its down moves too small, so it came back ahead of the transistors and dithered out of phase with them. At ss, where the gear ran through all 16 cycles, the run's moves in cycles 0 to 7, before the start, lay 0.2 to 0.8 ps a cycle below what the model's DCO and P unit give for the same codes and decisions, with either decision, which pointed at the frequency rather than the P unit. The trims' own tables showed the ring still rising when they were read.

With both changes the sequences over cycles 8 to 15 were:

| corner | run | sequence (ps) |
|---|---|---|
| tt | transistors | 2.521 -8.809 -6.784 -4.557 -2.051 0.582 -0.861 1.544 |
| tt | loop model | 2.521 -8.771 -6.661 -4.607 -2.127 0.410 -1.252 1.228 |
| ss | transistors | -1.398 -8.282 -4.964 -1.331 2.902 0.960 -1.837 1.675 |
| ss | loop model | -1.398 -8.123 -4.906 -1.408 2.713 0.849 -1.522 2.094 |

The largest differences (0.39 ps at tt, 0.42 ps at ss) lie in the dither after the return, now in phase at both corners.

The loop bench with these changes (`signoff sim signoff/sairo.toml loop --corner tt`, and the same at ss side by side, schematic, 67 minutes of wall time each) gave `model_step_err_pct` = 4.44 at tt and 5.06 at ss, the same as outside it. Its step runs repeated the whole sign-off run's sequences to the last digit, since the deck is unchanged, and the new trace columns gave a decision of 1 at the strap-loading edge and four divider falls before cycle 0 at both corners. `beh_step_err_pct` stayed at 53.08 and 77.82.

The behavioural loop still takes the trim's frequency as at word + 1/2 and unsettled (`loop_frequency` in the bench), so its start carries the same half LSB and, at ss, the same 0.3 MHz. `loop::trim` itself reads the ss ring before it has settled, which leaves the trimmed strap about one LSB high there.

The logic in `d_cosim` cannot be loaded with its gear ended, so the behavioural loop starts from reset with the run's straps and is brought to the run's state at cycle 8 (`beh::follow`, 0.25 ps largest step, 17 cycles a run):

- Up to cycle 7 its bbq is not its detector's but the run's own decision of each cycle, replayed from the trace, so the logic goes through the run's words, gear history and P-bank mask. The decision at the strap-loading edge is not in the trace, and it is read from the word at cycle 0, which the gear moves one LSB down for a leading divider. From cycle 8 on the detector decides.
- With the decisions given, the edge difference moves by the P steps and the DCO's offset alone. The reference edges after the strap-loading one are moved until the first edge difference is within 0.3 ps of the run's cycle 0, and the DCO's frequency until the edge difference moves from cycle 0 to cycle 8 as the run's did, within 0.1 ps. The trim's frequency at the run's word is the first guess.
- The reference edges from cycle 8 on are moved by what is left of the edge difference there.

The follow fails when the word at cycle 8 differs from the run's, or when the P-bank mask after cycle 8 does. The bench prints the frequency found, less the trim's, as `beh_f_shift_mhz`. Nothing after cycle 8 of the run is read.

## Behavioural loop fit

`beh::fit` takes the block measurements of the corner, under the keys of blocks.json:

| parameter of the deck | from |
|---|---|
| `fband`, `flsb` | `band_step_hz`, `integ_lsb_hz` |
| `f0` | 4.0 GHz at the codes `band` and `integ`, or, when it follows a run, the frequency that moves the edge as the run did over cycles 0 to 8 |
| `punit` (ppm from one bbq level to the other) | 2 `p_unit_s` · `fref_hz` |
| detector offset | `bbpd_offset_s`, as a delay of the reference (or of the divider, when negative) into the bbq flop |
| bbq delay | `ref_to_bbq_s`, as the bbq flop's delay |

The divider path into the bbq flop has 1.5 ps more delay than the reference's, which is the reference bridge's 1 ps and half the probe bridge's ramp, so the decision lies at the offset in the edge difference. The fitted loop's settling run (`beh_lock_err_ps`) is judged against that offset, not its own mean.

The clock bridge acts at the first time point past a ph0 crossing, so the probed divider edges lie on the time step's grid (0.125 ps steps were seen at a 0.25 ps largest step). `beh::analyse` therefore takes each divider edge as the interpolated ph0 crossing that clocked it plus the chain's 3.5 ps (bridge 1 ps, flop 2 ps, half the probe's ramp), and fails when a probed edge lies further than one time step from that.

## Results at tt

From `signoff sim signoff/sairo.toml loop --corner tt` (schematic), which ran 53 minutes of wall time with the lock run and the step run side by side. The lock run's figures are those of the earlier whole sign-off run, to the last digit.

| figure | value |
|---|---|
| `cpu_minutes` (lock run, 40 cycles) | 31.51 |
| `step_cpu_minutes` (step run, 16 cycles) | 15.70 |
| `lock_err_ps`, `start_err_ps`, `spur_dbc` | 2.963, 36.018, -72.17 |
| `step_first_err_ps` (cycle 0) | -0.098 |
| `step_gear_cycles` | 6 |
| `step_before_err_ps` (cycle 8), `step_start_err_ps` (cycle 9) | -0.975, -8.443 |
| `step_word`, `step_kp` at cycle 8 | 164, 64 |

The run's edge differences over cycles 8 to 15 were -0.975, -8.443, -6.299, -4.203, -1.670, 1.070, -0.410 and 1.578 ps. The edge came back at 2.1 to 2.7 ps a cycle, of which about 0.66 ps a cycle is the drift of word 164, so the P path gave about 1.7 ps a cycle, or 0.027 ps a unit at kp 64. The stand-in P unit, half the static figure, is 0.031 ps.

The bench's own `beh_step_err_pct` was 52.95, from the first way of starting the behavioural loop (see the note on the behavioural loop started at cycle 0). With the behavioural loop brought to the run's state at cycle 8, the same trace gave 33.71, run outside the bench with the procs of the bench and that run's block measurements. The behavioural loop came back one cycle sooner (cycle 12 against 13), and the largest difference (2.85 ps) lies in the limit cycle after the return, where the two loops dither out of phase by about one P step. Both figures are over the 20 % row.

The P unit sets most of it. With `p_unit_s` at 0.0269 ps, the value the step run's own slew gives, and nothing else changed, the same outside run gave 4.69 (the behavioural loop at -1.026, -8.276, -6.276, -4.026, -1.526, 1.224, -0.026 and 1.974 ps). That value comes from the run being judged, so it only shows where the difference lies. The row needs the P unit with `vr` free from `blocks::measure`, measured apart from the loop.

`model_step_err_pct` was not measured, since `model/run.py` does not exist yet. The bench then exits with an error, and signoff counts none of its rows, the lock rows included.

## Results at ss

From `signoff sim signoff/sairo.toml loop --corner ss` (schematic) with the bench before its last repair, so the behavioural comparison stopped on a missing start key. The behavioural settling run and both transistor runs went through.

| figure | value |
|---|---|
| `cpu_minutes` (lock run), `step_cpu_minutes` (step run) | 37.31, 17.44 |
| `lock_err_ps`, `start_err_ps`, `spur_dbc` | 2.662, 36.039, -57.97 |
| `step_first_err_ps`, `step_gear_cycles` | -0.026, 7 |
| `step_before_err_ps`, `step_start_err_ps` | 0.279, -11.210 |
| `step_word`, `step_kp` | 161, 64 |
| `beh_lock_err_ps` against the 1.485 ps offset, `beh_lock_bb_both` | 3.235, 1 |

The run's edge differences over cycles 8 to 15 were 0.279, -11.210, -9.730, -8.074, -6.234, -4.270, -2.571 and -0.920 ps, so at ss the edge had not come back by the end of the run.

With the repaired bench code from the block measurements on, run outside the bench on that trace and those measurements, the ss comparison gave `beh_step_err_pct` = 37.57, again over the row, with the P unit at half the static 13.72 ppm.

## Whole sign-off run

In the whole sign-off run (schematic, the loop bench with the block measurements of `tb/lib/blocks.tcl`, P unit with `vr` free 29.5 fs at tt and 25.1 fs at ss) the step runs and the two comparisons gave the sequences below over cycles 8 to 15, in ps less the offset.

| corner | run | sequence | largest difference, % of the start error |
|---|---|---|---|
| tt | transistors | 2.521 -8.809 -6.784 -4.557 -2.051 0.582 -0.861 1.544 | |
| tt | loop model | 2.521 -8.464 -5.676 -3.316 -1.011 1.720 0.735 -0.677 | 25.2 |
| tt | behavioural loop | 2.625 -10.125 -6.625 -2.375 2.625 0.875 -1.875 2.125 | 53.1 |
| ss | transistors | -1.398 -8.282 -4.964 -1.331 2.902 0.960 -1.837 1.675 | |
| ss | loop model | -1.398 -7.661 -3.643 0.434 -1.591 2.827 1.142 -1.049 | 54.3 |
| ss | behavioural loop | -1.543 -9.543 -7.543 -5.543 -3.543 -1.793 0.707 -1.043 | 77.8 |

The model follows the return within about 1.2 ps a cycle, and its largest differences come once the edge is back, where each loop dithers by a P step either way and a one-cycle shift of the dither gives twice the step. The behavioural loop returns too fast at tt and too slowly at ss, so its P path is not yet fitted to the transistors. With a start error of about 9 ps, 20 % is under 2 ps, about one P step at `kp` = 64, so the row also asks that the dither after the return lines up cycle by cycle.

The behavioural loop met the step in the wrong gear state in both runs (see the note on the behavioural loop's gear at the step). With the run's decisions replayed up to cycle 8, the frequency fitted over cycles 0 to 8 and the divider edges from the ph0 crossings, the same two traces and block measurements gave the sequences below, run outside the bench with its procs (`tclsh tb/loop_beh.tcl follow FOLDER INTEG` on the whole run's loop folders, INTEG 165 at tt and 163 at ss). The loop bench itself has not been run with this code.

| corner | behavioural loop | `beh_f_shift_mhz` | largest difference, % of the start error |
|---|---|---|---|
| tt | 2.521 -8.612 -6.588 -4.502 -1.936 0.634 -0.988 1.516 | 0.218 | 2.24 |
| ss | -1.398 -8.428 -5.325 -1.885 2.233 0.438 -2.157 1.153 | 0.636 | 8.08 |

## Whole sign-off run with the lower-noise bias

The next whole sign-off run (schematic, fresh clone, with the lower-noise bias, the replayed starts of both loops and the settled trims) gave the sequences below over cycles 8 to 15, in ps less the offset.

| corner | run | sequence | largest difference, % of the start error |
|---|---|---|---|
| tt | transistors | 0.650 -10.438 -8.748 -6.813 -4.412 -2.012 0.125 2.588 | |
| tt | behavioural loop | 0.650 -10.722 -8.931 -7.075 -4.741 -2.401 -0.540 1.795 | 7.60 |
| tt | loop model | 0.650 -10.769 -8.760 -6.814 -4.449 -2.020 -0.010 2.354 | 3.17 |
| ss | transistors | 0.575 -10.547 -9.006 -7.242 -5.224 -3.157 -1.347 0.616 | |
| ss | behavioural loop | 0.575 -10.623 -9.074 -7.452 -5.494 -3.532 -1.908 0.051 | 5.36 |
| ss | loop model | no figure (start stopped) | |

At ss the model's start stopped with "the ring has not settled: frequency steps of 71484 and 157900 Hz". The last two steps between the trim run's frequency windows grew instead of shrinking, so `loop::settled_frequency` refused to extrapolate, and the bench left the figure out. Both steps are under half an integral LSB (0.34 MHz at ss), and the earlier bias settled in the same windows, so the trim run of the new bias has a slower mode or more noise in its windows that we have not traced. At ff both transistor runs stopped as before.
