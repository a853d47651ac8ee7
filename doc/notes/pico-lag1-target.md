# PICO bounds the loop gain by a lag-1 target

PICO's `kp` now settles where the lag-1 product of `bb` is 4/64 rather than zero (2/64 in the first version, section "Target after the supply fix"). A rise of `kp` is 1/16 of a step shorter than a fall (`kp_rise` and `kp_fall` in `sairo_pico`), so the sign-sign update balances when equal neighbours outnumber unequal ones by 4/64 of the updates. The target is the parameter `KP_TARGET` of `sairo_pico` in 64ths. The accumulator of `kp` carries 13 fraction bits (7 before), so the bias is a whole number of LSB at every `kp_rate`. The `kp` ceiling stays, with its rule of bounding rises only, as a backstop at 20, and the `ki` limit is now 8 `kp` (note "PICO's lag-2 rule has no zero for ki to settle at").

The target is a parameter and not a register field because the STEP and LOCKCFG registers have no spare bits.

## Cause

The ceiling of 13 bounded a code, and the loop gain that a code gives differs by corner. The P unit at ss is 14 % smaller than at tt and the detector gain lower, so the code that held tt under 23 MHz left ss at 16.5 MHz, 9.4 % above the least jitter of the gain grid against the row's 10 %.

The lag-1 product measures the loop gain directly. Track runs of the loop model's kernel at `ki` 16 (`python3 model/pico_study.py kp BLOCKS NOISE --kp ... --ki 16`, block and noise files of the model bench on main at 2f3947c, schematic block measurements) show that a product of 2/64 lies at 19 to 21 MHz at every corner:

| corner | `kp` | lag-1 | `bw_mhz` | jitter (ps) |
|---|---|---|---|---|
| tt | 12 | 0.045 | 19.24 | 0.6306 |
| tt | 13 | 0.010 | 21.54 | 0.6235 |
| tt | 14 | -0.017 | 24.04 | 0.6178 |
| ss | 15 | 0.055 | 19.33 | 0.6583 |
| ss | 16 | 0.024 | 21.28 | 0.6472 |
| ss | 17 | -0.001 | 23.20 | 0.6493 |
| ss | 18 | -0.030 | 25.38 | 0.6416 |
| ff | 10 | 0.022 | 19.32 | 0.5919 |
| ff | 11 | -0.017 | 22.02 | 0.5877 |
| ff | 12 | -0.053 | 24.97 | 0.5834 |

The product falls by 0.03 to 0.04 a code, and the bandwidth rises by 2 to 3 MHz. A larger `ki` raises the product a little, so PICO's own `kp` lies a code above these at 16 `kp`.

## Attempts

All with the same block and noise files, one seed, `python3 model/pico_study.py pico BLOCKS NOISE --target T --ratio R --ceiling C`.

| attempt | tt `kp`, `ki`, MHz, jitter | ss `kp`, `ki`, MHz, jitter | ff `kp`, `ki`, MHz, jitter | kept |
|---|---|---|---|---|
| ceiling 13, zero target, 16 `kp` (main) | 13, 161, 22.1, 0.641 | 13, 181, 16.5, 0.703 | 11, 117, 22.7, 0.600 | no, ss 9.4 % over the grid |
| target 2/64, 16 `kp`, ceiling 24 | 13, 148, 22.3, 0.6357 | 17, 192, 23.7, 0.6622 | not run | no, ss at 23.7 MHz and 3 % over the grid on one seed |
| target 2/64, 8 `kp`, ceiling 24 (tt, ss) or 20 (ff) | 13, 74, 21.8, 0.6298 | 16, 100, 21.5, 0.6576 | 10, 53, 19.6, 0.5981 | yes |
| target 2/64, 4 `kp`, ceiling 24 | 13, 37, 21.6, 0.6255 | not run | not run | no, slew (note "PICO's lag-2 rule has no zero for ki to settle at") |

The ceiling of 20 lies three codes above PICO's `kp` at ss and does not bind at any corner. Under it, the Kp-only case with a 20 MHz flicker corner, whose own lag-1 point lies far higher, ends at the ceiling.

## Results

The model bench on this branch at each corner (`signoff sim signoff/sairo.toml model --corner tt --out DIR`, and ss and ff), schematic block and noise measurements, loop model. The three jitter rows are now judged on the worst of five named pairs of noise seeds (a to e), and `kp`, `ki`, the bandwidth and the peaking are those of pair a. Main's figures at 2f3947c are in parentheses.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| PICO's `kp`, `ki` | | 13, 73 (13, 161) | 16, 97 (13, 181) | 10, 53 (11, 117) |
| `jitter_ps` | 5 (ss) | 0.6294 (0.641) | 0.6582 (0.703) | 0.5981 (0.600) |
| `bw_mhz` | 25 | 21.82 (22.1) | 21.46 (16.5) | 19.58 (22.7) |
| `peaking_db` | 3 | 0.39 (0.83) | 0.36 (0.95) | 0.40 (0.70) |
| `pico_excess_pct`, worst of five | 10 | 3.00 (4.2, one seed) | 3.10 (9.4) | 3.53 (2.7) |
| each pair a to e | | 2.34, 2.73, 2.74, 2.96, 3.00 | 2.39, 2.48, 2.62, 2.33, 3.10 | 2.38, 3.07, 2.64, 2.25, 3.53 |
| `kponly_fc20m_excess_pct`, least of five | at least 10 | 53.4 (162) | 115.7 (253) | 20.1 (92) |
| `kponly_fc1k_excess_pct`, worst of five | 10 | 2.83 (2.0) | 2.91 (6.9) | 3.26 (2.0) |
| `pico_fc20m_excess_pct`, worst of five, no limit | | 29.5 | 79.5 | 11.3 |
| `lock_time_us` | 3 (ss) | 2.19 | 2.38 | 2.12 |
| temperature ramps, lock lost | 0 | 0 | 0 | 0 |
| supply steps, lock lost | 0 | 2 | 2 | 2 |

Every pair converged with the same `kp` at each corner, and the bandwidth of the five pairs spans 0.2 MHz. ff lies at 19.6 MHz because one code there moves the bandwidth by 2.7 MHz. The Kp-only cases and PICO at the 20 MHz flicker corner stop at the ceiling of 20 (19 at ff), where the grid's least lies near `kp` 38 and `ki` 512. The supply steps lost lock before this change as well.

The five pairs run three at a time in worker processes (`--workers 3`, which the bench passes). The model's CPU time rose from 198, 220 and 224 s to 885, 1066 and 859 s at tt, ss and ff. On two cores shared with the bench's ngspice runs the model took 538, 646 and 504 s of wall time, against 198, 221 and 225 s before (bench wall time less block wall time).

## Checks

The core self-check has two new cases at `kp_rate` 6. A `bb` pattern of ++-- (lag-1 product zero, under the target) lowers `kp` from 30 to 22 in 8192 updates, and a pattern with 68 equal and 60 unequal neighbours in every 128 (product 4/64) holds `kp` at 30, where no target would give 38 and twice the bias 22. The checks written for the ceiling of 13 and the limit of 16 `kp` use 20 and 8 `kp`. The logic port's replay of the recorded Verilator run (`make model-test`) is exact to the bit, and the kernel tests compare the kernel with the port in calibrate mode.

## Target after the supply fix

The DCO of the note "DCO supply pushing" has a larger P unit and more ring noise, and with it the product of 2/64 moved to a higher loop gain. The model bench put the bandwidth at 25.7 MHz at tt (`kp` 13) and 25.25 MHz at ss (`kp` 18), over the specification's 25 MHz (`signoff sim signoff/sairo.toml model --corner tt` and `ss`, integration of the margins branches at ad87ea1, schematic blocks). PICO's runs on those block and noise files (`python3 model/pico_study.py pico BLOCKS NOISE --target T --ratio 1 --ceiling 20`, one seed):

| Target | tt: `kp`, `ki`, bandwidth, jitter | ss | ff |
|---|---|---|---|
| 3/64 | 12, 73, 22.66 MHz, 0.8246 ps | 18, 112, 25.22 MHz, 0.8271 ps | not run |
| 4/64 | 12, 67, 22.65 MHz, 0.8248 ps | 17, 106, 23.01 MHz, 0.8363 ps | 8, 41, 19.09 MHz, 0.8333 ps |

We took 4/64, the least target that holds ss under 25 MHz. One `kp` code moves the bandwidth by about 3 MHz at tt and ff, so tt sits at `kp` 12 under both targets and ff lands low, at 19 MHz. The ff jitter is then about 5.7 % over the grid's least on this seed (0.788 ps at target 2/64 in the same bench), within the specification's 10 % but over the 5 % aimed at. A `kp` bound from the DCO gain that band search measures would serve ff better and was not built. The core self-check follows the new bias.
