# PICO's kp ceiling bounds rises only

PICO's `kp` ceiling in STEP now limits only the steps that raise `kp`. The `kp` preset (strap or KP) is clamped to its floor of 1 alone, PICO's downward steps are free, and an upward step never takes `kp` above the larger of the ceiling and its present code. A preset above the ceiling therefore holds through the gear and the pull-in, and PICO then walks `kp` down to the ceiling, after which it stays at or under it. The `ki` limit still follows the `kp` code as before.

## Cause

With the reset values of the first loop (`kp_rate` 6, ceiling 64, `gear_changes` 4, loss-of-lock run 31) the loop model, run with the first measured blocks and noise, gave a sampled-loop bandwidth of 36 to 37 MHz at tt and ss against the 25 MHz row, and PICO had not converged after 24 million cycles. The ring's white FM (about 1.3 ps a cycle) rules the detector, so PICO's lag-1 zero lies near a loop gain of 0.58, and only the ceiling can hold the row.

A ceiling low enough for the row also clamped the preset, because `sairo_pico` clamped its preset into the limits. The pull-in after the gear then ran with a small `kp`, and lock from reset at ss took 2.98 µs with a ceiling of 28, against 2.44 µs with 64. The note "The bandwidth row needs a kp ceiling, and the ceiling clamps the pull-in's kp" has those runs.

## Fix

The rule above, in `sairo_pico`, the logic port (`model/logic.py`) and the loop model's kernel (`model/loop.py`), and new reset values in `sairo_regs`:

| field | first loop | now | reason |
|---|---|---|---|
| `kp_rate` | 6 | 4 | `ki` converges in 6 to 12 million cycles and still moves 64 times slower than `kp` |
| `kp_ceiling` | 64 | 13 | bandwidth at most 22.7 MHz at every corner with the lower-noise bias (below) |
| `gear_changes` | 4 | 6 | no loss of lock in the temperature ramps with the tt blocks and stub noise, four before (note "Loop model") |
| loss-of-lock run | 31 | 63 | no false loss of lock at `kp` near the ceiling (note "Loss of lock from noise alone at a lower kp") |

`kp_at_ceiling` is still set only while `kp` equals the ceiling, so it reads 0 while a preset holds `kp` above it.

## Ceiling code

We take the largest code that keeps `bw_mhz` at or under 23 MHz at every corner, which leaves 2 MHz of margin to the row. PICO is run to convergence from `kp` = `ki` = 64 under the rule above and the other reset values, one seed a run.

With the first bias the DCO's white FM was about 1.3 ps a reference cycle, PICO ended at the ceiling at every corner, and ff was the only corner that bound. A ceiling of 29 gave 21.98 MHz there (ff block measurement of the block bench and ff noise budget, schematic, loop model), and 30 passed 23 MHz.

The lower-noise bias (note "Lower DAC and bias noise") cut the white FM to 0.38 to 0.44 ps a cycle. The detector gain rose with it, and PICO's own `kp` fell to 14 at tt, 18 at ss and 11 at ff, under the ceiling of 29. At tt and ss that put the loop at 24.4 and 25.4 MHz, so ss missed the row. The runs below used the `blocks.json` and `noise.json` of the model bench at tt, ss and ff on that bias (schematic) with `python3 model/run.py figures BLOCKS NOISE --step kp_ceiling=N`. A ceiling at or above PICO's own code does not bind, so that column is the model bench's own run with the ceiling of 29.

| corner | ceiling | PICO's `kp`, `ki` | `bw_mhz` | `jitter_ps` | `pico_excess_pct` | `kponly_fc1k_excess_pct` |
|---|---|---|---|---|---|---|
| tt | 12 | 12, 158 | 19.93 | 0.6521 | 5.94 | 3.50 |
| tt | 13 | 13, 162 | 22.07 | 0.6445 | 4.70 | 2.17 |
| tt | 14 or more | 14, 162 | 24.42 | 0.6364 | 3.39 | 1.36 |
| ss | 13 | 13, 183 | 16.45 | 0.7075 | 9.80 | 6.68 |
| ss | 14 | 14, 193 | 18.18 | 0.6908 | 7.22 | 4.29 |
| ss | 16 | 16, 209 | 21.67 | 0.6744 | 4.67 | 1.89 |
| ss | 18 or more | 18, 212 | 25.43 | 0.6646 | 3.14 | 1.09 |
| ff | 11 or more | 11, 116 | 22.71 | 0.6021 | 2.77 | 1.26 |

tt now binds. Its bandwidth rises by about 2.4 MHz a code, so 13 is the largest code under 23 MHz, and 14 leaves 0.6 MHz. At ss the P unit is 14 % smaller than at tt and the white FM 13 % larger, so its optimum lies higher (grid least at `kp` 19), and a ceiling of 13 costs 9.8 % of jitter there, just inside the 10 % row. No single code gives both margins, because the bandwidth at the jitter optimum lies at 24 to 25 MHz at tt and ss.

## The ki limit

The `ki` limit relative to `kp` stays at 16 `kp`. In every run above `ki` ended at 0.66 to 0.9 of that limit, and a lower limit lowered it in proportion (table below), so within these run lengths the limit decides where `ki` ends. We did not trace why. At a fixed `kp` the jitter rises with `ki` (at ss and `kp` 13, 0.6836 ps at `ki` 16 against 0.7075 ps at 183, track runs of the loop model). A lower ratio would therefore buy margin on the PICO row:

| `ki_ratio` (limit) | tt `ki`, excess, peaking | ss `ki`, excess, peaking | ff `ki`, excess, peaking | temperature ramp losses tt, ss, ff |
|---|---|---|---|---|
| 2 (16 `kp`) | 162, 4.70 %, 0.85 dB | 183, 9.80 %, 0.96 dB | 116, 2.77 %, 0.70 dB | 1, 1, 1 |
| 1 (8 `kp`) | 81, 2.28 %, 0.44 dB | 92, 7.96 %, 0.51 dB | 60, 1.86 %, 0.38 dB | 1, 1, 1 |
| 0 (4 `kp`) | 41, 1.29 %, 0.23 dB | 47, 6.94 %, 0.27 dB | not run | 1, 5, not run |

All with the ceiling at 13, same files and command with `--step ki_ratio=N`. We kept the ratio of 2, which meets every model row. A ratio of 1 halves the integral path's slew. Near the ceiling `ki` is then held under about 104, which slews the word about 12 kHz a cycle, under the 20 kHz a cycle drift of the logic port's record (`tests/model`), and that record lost lock in its drift. Twelve more checks of the core self-check, which assume 16 `kp`, also fail with it. It should be decided with the drift cases, which lose lock at every corner for reasons not yet found (notes "Lock lost in the model's temperature ramps" and "Supply step loses lock in the model").

## Model figures with the new reset values

`python3 model/run.py figures BLOCKS NOISE` with no `--step` fields, on the files of the model bench runs at tt, ss and ff with the lower-noise bias (schematic block and noise measurements, loop model). The ss column is the model bench itself rerun at ss with the new reset values (`signoff sim signoff/sairo.toml model --corner ss --out build/signoff_ss`). Its block and noise files came out identical to the earlier ss run's, and its figures equal those of the study run with `--step kp_ceiling=13` to the last digit.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| `jitter_ps` | 5 (ss) | 0.6445 | 0.7075 | 0.6021 |
| `pico_excess_pct` | 10 | 4.70 | 9.80 | 2.77 |
| `kponly_fc20m_excess_pct` | at least 10 | 295.4 | 774.1 | 119.1 |
| `kponly_fc1k_excess_pct` | 10 | 2.17 | 6.68 | 1.26 |
| `lock_time_us` | 3 (ss) | 2.43 | 2.36 | 2.05 |
| `bw_mhz` | 25 | 22.07 | 16.45 | 22.71 |
| `peaking_db` | 3 | 0.85 | 0.96 | 0.70 |
| PICO's `kp`, `ki` | | 13, 162 | 13, 183 | 11, 116 |
| PICO converged after | | 7 M | 10 M | 8 M |
| grid least (`kp`, `ki`) | | 0.6156 ps (16, 64) | 0.6443 ps (19, 6) | 0.5859 ps (11, 3) |
| `kp_bw_limit` (25 MHz) | | 14 | 19 | 12 |
| temperature ramps: lock lost, band searches | | 1, 0 | 1, 0 | 1, 0 |
| supply steps: lock lost | | 2 | 2 | 2 |

The Kp-only case with a 20 MHz flicker corner now walks `kp` down from 64 to the ceiling, since its own zero lies above it, and ends far above the grid's least, as the `kp_only_flicker` row asks. The temperature ramps lost lock once at each corner with the ceiling of 13, against none at tt and ss with 29 (and one at ff). The count moved between 0 and 1 from one ceiling code to the next without a trend (tt 0 at 12, 1 at 13, 0 at 14), and its cause is still open.

These runs came before the logic switched in the whole P bank on a long run in lock (note "Lock lost in the model's temperature ramps"). With that rule in the logic and in the kernel, the same block and noise files and `--step kp_ceiling=13` gave no loss of lock in the temperature ramps at any corner, and moved the other figures a little:

| figure | tt | ss | ff |
|---|---|---|---|
| `jitter_ps` | 0.6445 | 0.7062 | 0.6021 |
| `pico_excess_pct` | 4.70 | 9.60 | 2.60 |
| `kponly_fc20m_excess_pct` | 163.5 | 254.6 | 91.1 |
| `kponly_fc1k_excess_pct` | 2.17 | 6.68 | 1.26 |
| `lock_time_us` | 2.43 | 2.36 | 2.05 |
| `bw_mhz` | 22.07 | 16.47 | 22.71 |
| temperature ramps: lock lost, band searches | 0, 0 | 0, 0 | 0, 0 |
| supply steps: lock lost | 2 | 2 | 2 |

## Checks

The core self-check has a case for the rule at the reset STEP: a preset of 64 is kept through the gear and held by equal samples, noisy samples walk it down to the ceiling with no rise above it, and a preset of 10 rises to the ceiling and no further. Its six checks that were written for the ceiling of 29 (STEP reset value and fields, the two ceiling checks, a reset edge that loads `kp` 40, and track by CTRL, which now starts from a preset of 8 so that `kp` can rise under the ceiling) use 13. The record of the logic port test holds a KP write of 64 and a start in calibrate mode, after which `kp` fell to 15 in 4000 cycles, and the kernel test walks a preset of 64 down to the ceiling and then pushes it against it.

## Later change

The ceiling of 13 left ss at 16.5 MHz and 9.4 % above the grid. `kp` is now bounded by a lag-1 target instead, with the ceiling at 20 as a backstop and the `ki` limit at 8 `kp` (notes "PICO bounds the loop gain by a lag-1 target" and "PICO's lag-2 rule has no zero for ki to settle at").
