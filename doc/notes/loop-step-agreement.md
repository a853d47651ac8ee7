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

## Start state and comparison

The start is the state at cycle 8, the last before the step, read back from the trace (`loop::start_state`). The compared sequences run from cycle 8 to cycle 15. The figure is the largest difference between the transistor's edge differences and the other loop's over those cycles, as a share of the start error, and the start error is the transistor's edge difference at cycle 9, the first after the step (`loop::step_share`).

The model is called as `python3 model/run.py step blocks.json start.json`. Its cycle 0 is cycle 8 of the run, and `step_after` is 0. The frequency error at the start word is taken from the last trim run of the whole loop, which holds the word's fraction at one half, and the trim's LSB.

The logic in `d_cosim` cannot be loaded with its gear ended, so the behavioural loop starts from reset with the run's straps and is brought to the run's state at cycle 8 in three stages (`beh::follow`, 0.25 ps largest step, 17 cycles a run):

- The reference edges after the strap-loading one are moved until the first edge difference after reset is within 0.3 ps of the run's cycle 0, so that the gear sees what the run's gear saw.
- The DCO is moved so that its frequency at its own integral word at cycle 8 equals the run's frequency at the run's word. The gear leaves the word where the spiral closes, so each move is followed by a run that must leave the word where it was.
- The reference edges from cycle 8 on are moved by what is left of the edge difference there. The decisions before cycle 8 do not change, so the word and the gear stay as they were.

The integral words at cycle 8 can differ by a few LSB, since the gear ends at a different cycle in each loop. The bench prints the behavioural loop's word as `beh_start_word` beside the run's `step_word`.

## Behavioural loop fit

`beh::fit` takes the block measurements of the corner, under the keys of blocks.json:

| parameter of the deck | from |
|---|---|
| `fband`, `flsb` | `band_step_hz`, `integ_lsb_hz` |
| `f0` | 4.0 GHz at the codes `band` and `integ`, or the trim's frequency at the straps when it follows a run |
| `punit` (ppm from one bbq level to the other) | 2 `p_unit_s` · `fref_hz` |
| detector offset | `bbpd_offset_s`, as a delay of the reference (or of the divider, when negative) into the bbq flop |
| bbq delay | `ref_to_bbq_s`, as the bbq flop's delay |

The divider path into the bbq flop has 1.5 ps more delay than the reference's, which is the reference bridge's 1 ps and half the probe bridge's ramp, so the decision lies at the offset in the probed edge difference. The fitted loop's settling run (`beh_lock_err_ps`) is judged against that offset, not its own mean.

Until `blocks::measure` is in the loop bench, the bench builds the dictionary from its own runs: the codes from `dco::codes_for`, the band step from the DCO tables, the integral LSB from the trim runs in the whole loop, the offset and bbq delay from the BBPD runs, and the P unit with `vr` free as half the static `dco::kp_unit_ppm` figure. It writes it as `blocks.json` in the bench's folder.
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
