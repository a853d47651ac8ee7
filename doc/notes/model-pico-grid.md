# The kp ceiling costs more jitter than the PICO row allows

The first version of the loop model held the gain grid of the PICO row to kp codes at or under the ceiling. The logic can hold any kp from 1 to 127 in track mode, because a preset is no longer clamped by the ceiling, so the grid now spans every kp with ki under its ceiling relative to kp.

With the DCO's white FM from the noise budget (4.5e-16 s^2/s at tt, about 1.3 ps a reference cycle) the least jitter of that grid lies near kp = 54 and ki = 1, at about 35 MHz of bandwidth. PICO stops at the ceiling of 29 that holds the 25 MHz row, and its jitter is 23.3 % (tt), 23.1 % (ss) and 14.8 % (ff) above that least value. Kp-only calibration stops at the same ceiling and is 17.0 % and 17.5 % above it at tt and ss (model bench runs at each corner, schematic block and noise measurements).

Cause: the DAC's bias mirror sets the DCO's white noise (note "DAC bias noise sets the DCO's white noise"), about 40 times the ring's own devices, and so much white FM puts the jitter optimum at a wide bandwidth.

Fix: lower the DAC and bias noise so that the optimum falls under 25 MHz, and set the ceiling again. The bias now has its diode at 2560 fins (mirror ratio near 2 in place of 37, 2.4 mW more at tt) and band gate switches 32 times wider, which cut the white FM to 4.2e-17 s^2/s at tt (0.41 ps a cycle) with every dco row held (note "Lower DAC and bias noise").

## Results with the lower-noise bias

Model bench runs at tt, ss and ff on that bias (`signoff sim signoff/sairo.toml model --corner tt`, and ss and ff with their own `--out`), schematic block and noise measurements, loop model, still with the ceiling of 29:

| figure | tt | ss | ff |
|---|---|---|---|
| `ring_white_s2_per_s` | 4.23e-17 | 4.80e-17 | 3.54e-17 |
| `p_unit_s` (fs) | 29.56 | 25.30 | 33.88 |
| grid least, `kp`, `ki` | 0.6156 ps, 16, 64 | 0.6443 ps, 19, 6 | 0.5859 ps, 11, 3 |
| PICO's `kp`, `ki` | 14, 162 | 18, 212 | 11, 116 |
| `jitter_ps` | 0.6364 | 0.6646 | 0.6021 |
| `pico_excess_pct` (at most 10) | 3.39 | 3.14 | 2.77 |
| `kponly_fc1k_excess_pct` (at most 10) | 1.36 | 1.09 | 1.26 |
| `kponly_fc20m_excess_pct` (at least 10) | 21.9 | 56.3 | 15.8 |
| `bw_mhz` (at most 25) | 24.42 | 25.43 | 22.71 |
| `peaking_db` (at most 3) | 0.74 | 0.61 | 0.70 |
| `lock_time_us` (at most 3 at ss) | 2.43 | 2.36 | 2.05 |

The optimum moved from `kp` 54 to 11 to 19, and PICO found its own zero under the ceiling at every corner, so both jitter rows hold with room. The bandwidth at that zero lies at the row, and ss missed it by 0.43 MHz. The ceiling is now 13, the largest code that keeps every corner under 23 MHz (note "PICO's kp ceiling bounds rises only", which has the runs). With it the model gives 4.70, 9.80 and 2.77 % on the PICO row, 2.17, 6.68 and 1.26 % on the Kp-only thermal row, and 22.07, 16.45 and 22.71 MHz (tt, ss, ff). ss has the least margin on the PICO row, since its optimum lies highest.
