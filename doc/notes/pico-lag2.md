# PICO's lag-2 rule has no zero for ki to settle at

PICO raises `ki` on equal decisions two cycles apart and lowers it on unequal ones, so `ki` should settle where the lag-2 product of `bb` is zero. In every converged run `ki` instead ended at 0.66 to 0.9 of its limit relative to `kp` and followed that limit, while at a fixed `kp` the jitter rises with `ki`. The limit, not the rule, set `ki`.

## Cause

The lag-2 product is set by `kp`, not by `ki`. The P path moves the edge by `kp` P units within the cycle of the decision, while one decision moves the integral word by `ki`/4096 of an LSB, about 20 times less edge time a cycle at `ki` 256. The decisions' correlation at every short lag is therefore the P loop's own response to the ring's white FM. Below the `kp` at which the lag-1 product is zero the lag-2 product is positive at every `ki`, and above it negative at low `ki`. At ss it falls by about 0.03 a `kp` code and moves by less than 0.01 over the whole `ki` range.

Where `ki` does move it, it moves it the wrong way. The integral word reaches the DAC one reference cycle after the P path acts (the decision is retimed into the logic, and the word and the modulator are registered), and with that latency a larger `ki` raises the lag-2 product. The sign-sign update then has no stable point. Where a zero exists (ss, `kp` 18, `ki` under 64) it repels `ki`, so `ki` runs to its limit, and the limit's own swing with `kp` holds it at 0.66 to 0.9 of the limit.

Below, the lag-2 product and the jitter come from track runs of the loop model's kernel at fixed gains on the jitter seed. The ki limit was set to 16 `kp` so that the sweep reaches it. The old `kp` is PICO's under the code ceiling of 13, and the new `kp` is PICO's under the lag-1 target of 2/64 (note "PICO bounds the loop gain by a lag-1 target").

| corner | `kp` | | `ki` 4 | 16 | 64 | 128 | 16 `kp` |
|---|---|---|---|---|---|---|---|
| tt | 13 (old and new) | lag-2 | 0.023 | 0.026 | 0.030 | 0.028 | 0.035 |
| | | jitter (ps) | 0.6205 | 0.6235 | 0.6268 | 0.6373 | 0.6510 |
| tt | 14 (own lag-1 zero) | lag-2 | 0.006 | 0.001 | 0.008 | 0.011 | 0.010 |
| | | jitter (ps) | 0.6167 | 0.6178 | 0.6239 | 0.6332 | 0.6423 |
| ss | 13 (old) | lag-2 | 0.085 | 0.088 | 0.087 | 0.092 | 0.099 |
| | | jitter (ps) | 0.6823 | 0.6838 | 0.6864 | 0.6967 | 0.7101 |
| ss | 16 (new) | lag-2 | 0.030 | 0.027 | 0.024 | 0.028 | 0.035 |
| | | jitter (ps) | 0.6539 | 0.6472 | 0.6554 | 0.6637 | 0.6768 |
| ss | 18 (own lag-1 zero) | lag-2 | -0.005 | -0.002 | -0.001 | -0.002 | 0.004 |
| | | jitter (ps) | 0.6450 | 0.6416 | 0.6491 | 0.6519 | 0.6668 |
| ff | 11 (old) | lag-2 | 0.010 | 0.012 | 0.015 | 0.019 | 0.025 |
| | | jitter (ps) | 0.5849 | 0.5877 | 0.5944 | 0.6041 | 0.6096 |
| ff | 10 (new) | lag-2 | 0.038 | 0.036 | 0.036 | 0.044 | 0.043 |
| | | jitter (ps) | 0.5929 | 0.5919 | 0.6020 | 0.6138 | 0.6164 |

One seed's lag-2 product scatters by about 0.005 from one `ki` to the next, which is as large as the whole effect of `ki`.

To find the part of the design in this, we ran a loop with the kernel's paths and a chosen integral latency (`variant_point` in the study script) at ss, `kp` 16, on the same seed. Neither the modulator nor the DAC lag matters. Only the latency changes the sign of the slope, and even without it the lever of `ki` is far too small to reach zero below 16 `kp`:

| ss, `kp` 16 | lag-2 at `ki` 4 | 64 | 256 | jitter at `ki` 4, 256 (ps) |
|---|---|---|---|---|
| as the logic (latency 1, MASH, DAC lag) | 0.028 | 0.026 | 0.033 | 0.6509, 0.6773 |
| no DAC lag | 0.030 | 0.030 | 0.033 | 0.6593, 0.6781 |
| no MASH (word applied unquantized) | 0.025 | 0.025 | 0.034 | 0.6378, 0.6663 |
| latency 0 | 0.028 | 0.023 | 0.017 | 0.6493, 0.6719 |

tt (`kp` 13) and ff (`kp` 10) give the same picture: with latency 0 the lag-2 product falls from 0.023 to 0.014 and from 0.032 to 0.027 over the `ki` range, and as the logic it rises from 0.025 to 0.035 and from 0.034 to 0.046.

So the cause is in the technique with this noise. The lag-2 rule assumes an integral path strong enough to shape the decisions two cycles on, but the ring's white FM puts the jitter optimum at a heavily damped loop, where the best `ki` is small (grid least at `ki` 3 to 64) and its effect on the decisions is lost under the P path's. The integral path's one cycle of latency, which turns the slope's sign, is part of the architecture. Acting on the word within the cycle of the decision would need the integral path in the analog, as the P bank is, and would still leave no zero, so we did not change it.

## Fix

We keep the lag-2 rule, which still pulls `ki` down when the loop rings, and let the limit relative to `kp` decide where `ki` ends. The limit drops from 16 `kp` to 8 `kp` (`ki_ratio` 1 at reset in `sairo_regs`), which halves `ki` at every corner. PICO's runs with the lag-1 target of 2/64 and the ceiling of 20 (`python3 model/pico_study.py pico BLOCKS NOISE --target 2 --ratio R --ceiling C`, ceiling 24 at tt and ss):

| corner | `ki_ratio` (limit) | PICO's `kp`, `ki` | jitter (ps) | `bw_mhz` | peaking (dB) |
|---|---|---|---|---|---|
| tt | 2 (16 `kp`) | 13, 148 | 0.6357 | 22.25 | 0.77 |
| tt | 1 (8 `kp`) | 13, 74 | 0.6298 | 21.83 | 0.40 |
| tt | 0 (4 `kp`) | 13, 37 | 0.6255 | 21.63 | 0.21 |
| ss | 2 | 17, 192 | 0.6622 | 23.67 | 0.61 |
| ss | 1 | 16, 100 | 0.6576 | 21.50 | 0.37 |
| ff | 1 | 10, 53 | 0.5981 | 19.58 | 0.40 |

`ki` still ends at 0.66 to 0.78 of its limit. A limit of 4 `kp` would gain another 0.7 % at tt, but it halves the integral path's slew again, and with it the loop lost lock five times in the ss temperature ramps in an earlier run (note "PICO's kp ceiling bounds rises only"), so we stopped at 8 `kp`. At PICO's gains with 8 `kp` the integral path slews 9 to 12 kHz a cycle, against about 2 kHz a cycle in the model's temperature ramps. The logic port's record drifts at 20 kHz a cycle, and with 8 `kp` it ends one of its three drifts out of lock, which its checks allow.

## Runs

The block and noise files are those of the model bench at tt, ss and ff on main at 2f3947c (schematic block measurements, loop model); the bench on this branch measured the same files. The study script `model/pico_study.py` is at this branch:

- `python3 model/pico_study.py ki BLOCKS NOISE --kp K --ki 4 16 64 128 16K --variant kernel --ratio 2` for the first table
- `python3 model/pico_study.py ki BLOCKS NOISE --kp 16 --ki 4 16 32 64 128 192 256 --variant kernel logic "latency 0" "no lag" "no mash"` at ss (ki limit 16 `kp`, on main's reset values) for the second, and `--kp 13` (tt) and `--kp 10` (ff) with `--variant logic "latency 0" --ratio 2`
