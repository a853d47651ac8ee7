# PICO's kp ceiling bounds rises only

PICO's `kp` ceiling in STEP now limits only the steps that raise `kp`. The `kp` preset (strap or KP) is clamped to its floor of 1 alone, PICO's downward steps are free, and an upward step never takes `kp` above the larger of the ceiling and its present code. A preset above the ceiling therefore holds through the gear and the pull-in, and PICO then walks `kp` down to the ceiling, after which it stays at or under it. The `ki` limit still follows the `kp` code as before.

## Cause

With the reset values of the first loop (`kp_rate` 6, ceiling 64, `gear_changes` 4, loss-of-lock run 31) the loop model, run with the first measured blocks and noise, gave a sampled-loop bandwidth of 36 to 37 MHz at tt and ss against the 25 MHz row, and PICO had not converged after 24 million cycles. The ring's white FM (about 1.3 ps a cycle) rules the detector, so PICO's lag-1 zero lies near a loop gain of 0.58, and only the ceiling can hold the row.

A ceiling low enough for the row also clamped the preset, because `sairo_pico` clamped its preset into the limits. The pull-in after the gear then ran with a small `kp`, and lock from reset at ss took 2.98 µs with a ceiling of 28, against 2.44 µs with 64. The note "The bandwidth row needs a kp ceiling, and the ceiling clamps the pull-in's kp" has those runs.

## Fix

The rule above, in `sairo_pico`, the logic port (`model/logic.py`) and the loop model's kernel (`model/loop.py`), and new reset values in `sairo_regs`:

| field | was | now | reason |
|---|---|---|---|
| `kp_rate` | 6 | 4 | `ki` converges in 6 to 12 million cycles and still moves 64 times slower than `kp` |
| `kp_ceiling` | 64 | 29 | bandwidth at most 23 MHz at ff (below) |
| `gear_changes` | 4 | 6 | no loss of lock in the temperature ramps with the tt blocks and stub noise, four before (note "Loop model") |
| loss-of-lock run | 31 | 63 | no false loss of lock at `kp` near the ceiling (note "Loss of lock from noise alone at a lower kp") |

`kp_at_ceiling` is still set only while `kp` equals the ceiling, so it reads 0 while a preset holds `kp` above it.

## Ceiling code

We took the largest code that keeps `bw_mhz` at or under 23 MHz at ff, which leaves 2 MHz of margin to the row. The runs used the ff block measurement of the block bench (`blocks.json` at ff, 0.735 V, -40 °C) and the ff noise budget (`noise.json` at ff), both from schematic runs, with PICO run to convergence from `kp` = `ki` = 64 under the new rule and the other reset values above (loop model, one seed each):

| ceiling | 26 | 27 | 28 | 29 | 30 | 31 | 32 | 33 |
|---|---|---|---|---|---|---|---|---|
| PICO's `kp` | 26 | 27 | 28 | 29 | 30 | 31 | 32 | 33 |
| `bw_mhz` | 18.25 | 19.42 | 20.75 | 21.98 | 23.24 | 24.66 | 26.07 | 27.38 |
| `jitter_ps` | 1.954 | 1.929 | 1.885 | 1.860 | 1.833 | 1.810 | 1.785 | 1.774 |

PICO ended at the ceiling in every run, so its own zero lies above 33 at ff. A ceiling of 29 gives 21.98 MHz, and 30 already passes 23 MHz.

## Model figures with the new reset values

`python3 model/run.py figures BLOCKS NOISE`, with no `--step` fields. The tt column used the `blocks.json` and `noise.json` of the `model` bench at tt, the ss column the ss block measurement with the tt noise budget (no ss noise budget existed), and the ff column the two ff files above. All come from schematic runs.

| figure | limit | tt | ss blocks, tt noise | ff |
|---|---|---|---|---|
| `jitter_ps` | 5 (ss) | 2.025 | 2.192 | 1.86 |
| `pico_excess_pct` | 10 | 0.61 | -0.93 | 1.99 |
| `kponly_fc20m_excess_pct` | at least 10 | 68.6 | -6.1 | 94.1 |
| `kponly_fc1k_excess_pct` | 10 | -2.6 | -3.2 | -1.9 |
| `lock_time_us` | 3 (ss) | 2.15 | 2.44 | 2.02 |
| `bw_mhz` | 25 | 17.0 | 12.9 | 22.0 |
| `peaking_db` | 3 | 1.25 | 1.27 | 1.05 |
| PICO's `kp`, `ki` | | 29, 449 | 29, 452 | 29, 449 |
| PICO converged after | | 6 M | 6 M | 8 M |
| `kp_bw_limit` (25 MHz) | | 42 | 54 | 34 |
| drift: lock lost, searches, band steps | | 3, 1, 15 | 5, 0, 18 | 2, 2, 10 |
| CPU of the run (s, one core) | 300 | 86 | 85 | 101 |

The drift counts cover both temperature ramps and both supply steps together, and were not split by run here. With each corner's own noise, `kp` came down from 64 to the ceiling within the first 200,000 cycles of calibration (separate kernel runs at ss and ff, sampled every 1000 cycles).

The Kp-only case with a 20 MHz flicker corner behaves differently. Its lag-1 zero lies far above the ceiling, so in its 400,000 cycles `kp` fell from 64 only to 40 (tt), 48 (ss) and 36 (ff), and stayed above the ceiling. The gain grid of the model holds only codes at or under the ceiling, so at ss that Kp-only run ended 6.1 % below the grid's least jitter, and the `kp_only_flicker` row (at least 10 %) fails there. Either the grid must also hold the codes that a preset above the ceiling can leave, or the row must be judged with the Kp-only run started at the ceiling. The model's grid and the Kp-only run were not changed here.

## Checks

The core self-check has a case for the rule at the reset STEP: a preset of 64 is kept through the gear and held by equal samples, noisy samples walk it down to 29 with no rise above the ceiling, and a preset of 10 rises to 29 and no further. The record of the logic port test holds a KP write of 64 and a start in calibrate mode, after which `kp` fell to 19 in 4000 cycles, and the kernel test walks a preset of 64 down to the ceiling and then pushes it against it.
