# PICO bounds the loop gain by a lag-1 target

PICO's `kp` now settles where the lag-1 product of `bb` is 2/64 rather than zero. A rise of `kp` is 1/32 of a step shorter than a fall (`kp_rise` and `kp_fall` in `sairo_pico`), so the sign-sign update balances when equal neighbours outnumber unequal ones by 2/64 of the updates. The target is the parameter `KP_TARGET` of `sairo_pico` in 64ths. The accumulator of `kp` carries 13 fraction bits (7 before), so the bias is a whole number of LSB at every `kp_rate`. The `kp` ceiling stays, with its rule of bounding rises only, as a backstop at 20, and the `ki` limit is now 8 `kp` (note "PICO's lag-2 rule has no zero for ki to settle at").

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

MODEL_RESULTS

## Checks

The core self-check has two new cases at `kp_rate` 6. A `bb` pattern of ++-- (lag-1 product zero, under the target) lowers `kp` from 30 to 26 in 8192 updates, and a pattern with 66 equal and 62 unequal neighbours in every 128 (product 2/64) holds `kp` at 30, where no target would give 34 and twice the bias 26. The checks written for the ceiling of 13 and the limit of 16 `kp` use 20 and 8 `kp`. The logic port's replay of the recorded Verilator run (`make model-test`) is exact to the bit, and the kernel tests compare the kernel with the port in calibrate mode.
