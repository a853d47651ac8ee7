# Loop model

The loop model in `model/loop.py` steps the whole PLL once a reference cycle. It carries the divider-to-reference edge difference in seconds, the DAC code and P mask from the logic, and the noise of the ring, the reference and the detector. `model/run.py` turns it into the model rows of the sign-off (jitter, PICO, Kp-only, lock time, bandwidth and peaking) and the drift case, and gives the phase-step sequence for the agreement rows.

## Equations

Cycle k runs from reference edge k to edge k+1. The detector decides at edge k, the P bank follows that decision within the same cycle, and the logic takes the decision at edge k+1 (through the retiming flop), so the integral path acts one cycle later.

| Quantity | Equation |
|---|---|
| Edge difference | e(k+1) = e(k) + N / f̄(k) - T + s(k) kpen(k) p + w(k) |
| Decision | bbq(k) = 1 when u(k) < 0, with u(k) = e(k) - r(k) + d(k) - offset wrapped into ±T/2 |
| P sign | s(k) = +1 when bbq(k) = 1 (the ring slows), else -1; parked units add nothing |
| DCO | f(b, c) = f0(b) + (f255(b) - f0(b)) c / 255, from the measured row of band b |
| DAC lag | f̄(k) = f + (v - f) α, v ← f + (v - f) β, with β = exp(-T/τ), α = (τ/T)(1 - β) |
| Divider release | e at the first edge = div_delay + (φ + N) / f - T, φ the wait for the first DCO edge in DCO cycles |

Here T is the reference period, p is `p_unit_s`, τ is `vr_tau_s` (no lag when it is 0), and e is also the output phase in time, because the reference's own jitter r enters only at the detector. The band step of the logic therefore lands with its real error, since every band has its own measured row. A wrapped u lets the detector slip cycles when the divider runs far off during the searches.

The ripple counter counts prescaler edges (M a divider period) while `fc_en` is high and clears while `fc_clr` is high; its count is given to the logic at the next edge. The P path is left out of the count, since it is parked during the searches.

## Noise

| Source | Model | Size |
|---|---|---|
| Ring white FM | timing increment w(k) a cycle | variance `ring_white_s2_per_s` / fref |
| Ring flicker FM | the same sequence shaped by √(1 + fc/f) in one FFT | corner `ring_flicker_corner_hz`; 20 MHz and 1 kHz for the Kp-only cases |
| Reference | white r(k) at the detector | -150 dBc/Hz at 250 MHz out to 125 MHz, 0.318 ps an edge (assumed) |
| Detector | white d(k) | `bbpd_noise_s` |
| DSM | from the logic's own MASH codes | none added |

Every stream comes from NumPy's `default_rng` with a named seed (jitter 1001, PICO 1002 plus a step for each million-cycle piece, lock 1003, drift 1004), so every run repeats exactly. Flicker below fref over the record length is absent, which the integral path removes anyway.

## Logic

Lock from reset, the drift runs and the band step use the logic port (`model/logic.py`, `Logic`) as it is. The long noise runs use `kernel` in `model/loop.py`, a generator that holds the track and calibrate modes of `sairo_dlf`, `sairo_pico` and `sairo_dsm` with the reset values of `sairo_regs`: the integral word with its clamps, the gear and its closure rule, both LMS accumulators with their limits, the ki ceiling, the rail tally and reload, and the MASH 1-1. It leaves out the sequencer. The tests drive the kernel and `Logic` (skip set) with the same `bb` bits and compare code, mask, word, kp, ki and gear at every edge, in track and calibrate mode, with correlated bits, with kp driven into its floor until calibration fails, with other STEP fields and at both word clamps.

The kernel is pure Python because NumPy over an ensemble cost more per cycle than it saved; one loop runs at about 4.5 µs a cycle on one core.

## Figures

| Figure | Method |
|---|---|
| `jitter_ps` | PICO's converged codes held in track mode, 2^13 cycles to settle and 2^17 recorded; Welch PSD of e(k) in 2^16-cycle Hann segments with half overlap, integrated from 10 kHz to 100 MHz |
| `pico_excess_pct` | that jitter against the least of the gain grid, same seed and length |
| `kponly_fc20m_excess_pct`, `kponly_fc1k_excess_pct` | kp calibrated to convergence (the PICO rule of convergence) with ki held at its reset value 64, then held in track mode, against the grid at that corner |
| grid | kp 2 to 127 and ki 1 to 1023 by factors of 2 and 4, only codes the logic can hold in track mode (any kp from its preset, which the ceiling does not clamp, and ki at most kp · 2^(ratio+2)), then two rings of finer codes around the least jitter |
| PICO convergence | million-cycle pieces from kp = ki = 64; converged when the median codes of the last four pieces span at most 2 kp and 6 ki codes, at least 4 and at most 24 million cycles; a run that does not converge makes the command fail |
| `bw_mhz`, `peaking_db` | H(z) = K G / (z - 1 + K G), G = kp p + gi D(z) / (z - 1), with gi = ki / 4096 · LSB / f0 · T, D(z) the DAC lag, and K = mean(abs(u)) / mean(u²) measured in the same jitter run |
| `lock_time_us` | lock from reset through the logic, N = 12 to 16 and eight start phases φ; the first cycle from which lock stays flagged and e stays within 10 ps of its mean over the last 200 cycles for 200 cycles; the worst run, a run not locked in 1500 cycles counting as 1500 |
| drift | lock from reset, then a ramp over the whole temperature range in 200,000 cycles each way, and a ±5 % supply step; lock losses, band searches and band steps after the first lock, and the worst edge difference less the offset while locked |

Per-cycle sampling sees the output phase up to 125 MHz, so the 100 MHz limit is inside it. Ring noise above 125 MHz folds into the record, which overstates the jitter slightly.

The `step` command runs the model noiseless from a transistor run's state at its cycle 0 (edge difference less the BBPD offset, frequency error, word, code, gains, gear), with the measured offset, in track mode, the word's fraction centred as a strap load leaves it. The DCO is `freq_error_hz` off N fref with the DAC at the word plus one half, as the trim holds it, and the reference edge moves `step_s` later in every cycle after `step_after`. It prints one `cycle error_ps bb word kp` line a cycle, the edge difference measured to the moved reference edge and less the offset, as the loop bench records it.

## Parameters

`blocks.json` and `noise.json` come from the `model` bench at each corner. Until those land, the tests and the runs below use stub files in `tests/cases/` named `model_stub_*`, typed from the README's dco, div and loop results and the architecture's figures:

| Corner | Band step | Integral LSB | P unit | BBPD offset | Divider delay |
|---|---|---|---|---|---|
| tt | 55.6 MHz | 0.49 MHz | 0.032 ps | 1.65 ps | 56.4 ps |
| ss | 40.2 MHz | 0.34 MHz | 0.028 ps | 1.49 ps | 69.9 ps |
| ff | 62.0 MHz | 0.55 MHz | 0.036 ps | 1.6 ps | 47.5 ps |

The P unit is the architecture's 0.032 ps a cycle (vr free), scaled by the static P unit of each corner. The bands are evenly spaced around band 32 at code 128 for 4.0 GHz, so the band step is 113 to 118 LSB as measured. Ring white FM is 0.31 ps a cycle, the flicker corner 1 MHz (a guess), the detector noise 0.1 ps, the DAC lag 0, df/dT -0.2 MHz/K (a guess) and df/dvdd 1.57 GHz/V (11 MHz per 1 % of supply, from the review of the first loop).

## What was run

Every figure below is from the loop model, with the logic port of the RTL that steps the band in lock (band step 115 LSB), one run each. The stub columns used `tests/cases/model_stub_blocks_<corner>.json` and `model_stub_noise.json`. The measured columns used the first `blocks.json` of the block measurement bench at tt and at ss and the first `noise.json` of the noise budget at tt (development runs, schematic); no ss noise existed, so the ss column has the tt noise.

| Figure | Limit | stub tt | stub ss | stub ff | tt | ss blocks, tt noise |
|---|---|---|---|---|---|---|
| `jitter_ps` | 5 (ss) | 0.544 | 0.516 | 0.556 | 1.675 | 1.663 |
| `pico_excess_pct` | 10 | 2.6 | 1.9 | 2.2 | 2.2 | 2.2 |
| `kponly_fc20m_excess_pct` | at least 10 | 13.8 | 21.0 | 12.6 | 276 | 479 |
| `kponly_fc1k_excess_pct` | 10 | 2.5 | 1.4 | 2.6 | 2.0 | 2.0 |
| `lock_time_us` | 3 (ss) | 2.10 | 2.31 | 2.05 | 2.20 | 2.40 |
| `bw_mhz` | 25 | 21.3 | 23.7 | 21.0 | 36.2 | 36.9 |
| `peaking_db` | 3 | 0.85 | 0.65 | 0.82 | 0.22 | 0.16 |
| PICO's kp, ki | | 10, 130 | 12, 161 | 9, 113 | 44, 181 | 52, 183 |
| PICO converged after | | 11 M | 20 M | 8 M | not in 24 M | not in 24 M |
| `kp_bw_limit` | | 11 | 12 | 10 | 35 | 40 |
| drift: lock lost, searches, band steps | | 2, 2, 0 | 2, 2, 1 | 2, 2, 0 | 2, 0, 15 | 3, 0, 18 |
| CPU of the run (s, one core) | 300 | 133 | 160 | 109 | 227 | 165 |

With the measured noise the ring's white FM (1.3 ps a cycle) rules the detector, PICO's lag-1 zero sits at a loop gain near 0.58, and the bandwidth row fails. PICO had not converged after 24 million cycles, so both measured runs exited non-zero. The ss and tt block measurements disagree in the sign of df/dvdd (+0.23 and -0.52 GHz/V).

The same measured files with kp_rate 4, a kp ceiling of 34, `lol_run` 63 and `gear_changes` 6 (`--step kp_rate=4 --step kp_ceiling=34 --step lol_run=63 --step gear_changes=6`) gave:

| Figure | tt | ss blocks, tt noise |
|---|---|---|
| `jitter_ps` | 1.88 | 2.01 |
| `pico_excess_pct` | 2.7 | 1.2 |
| `kponly_fc20m_excess_pct`, `kponly_fc1k_excess_pct` | 376, -2.0 | 525, -2.4 |
| `lock_time_us` | 2.17 | 2.94 |
| `bw_mhz`, `peaking_db` | 22.3, 1.05 | 16.9, 1.05 |
| PICO's kp, ki, and cycles | 34, 529, 9 M | 34, 529, 7 M |
| drift: lock lost, searches, band steps | 2, 1, 15 | 3, 0, 18 |
| CPU (s) | 134 | 112 |

The ceiling also clamps the preset kp used for the pull-in. With the ceiling at 64 during lock from reset and the other three fields as above, the worst start took 2.15 µs at tt and 2.44 µs at ss; with it at 28, 2.98 µs at ss.

At ff only the noise was measured. The ff noise with the stub ff blocks (a P unit of 0.036 ps, typed, not measured) and the same four fields gave 32.6 MHz at the ceiling of 34, with `kp_bw_limit` 29, so the ceiling code for the quietest corner lies near 28 until the ff blocks are measured.

Other studies, stub files unless named:

| Change | Result |
|---|---|
| kp_rate 4 (stub ss) | PICO converged in 6 M cycles, 1.6 % above the grid, 23.5 MHz |
| kp guard 1/8 with kp_rate 4 | stub: gain 0.31 (ss) and 0.24 (ff), PICO 7.3 % and 11.7 % above the grid; budget white FM at tt: 25.5 MHz, 10.6 % |
| kp ceiling 10 with kp_rate 4 (stub ss) | PICO 0.9 % above the grid, 18.4 MHz; lock from reset up to 6.0 µs, 5 of 40 starts not locked |
| preset kp 12, 24 (stub ss) | lock from reset 4.56 µs, 2.48 µs |
| gear step 2 LSB (stub ss, tt) | lock from reset 2.24 µs, 2.15 µs |
| gear closure 6 of 8 (tt blocks, stub noise; stub ss) | no loss of lock in the ramps (four before); lock from reset 2.19 µs; 2.34 µs |
| `lol_run` 63 at kp 34 (tt blocks, budget white FM, no drift) | no loss of lock in 100,000 cycles (six at 31) |
| P unit negated (stub ss, as the planted P fault) | jitter 24 ns, lock never flagged; the command ends normally |

The lock-time worst case was N = 12, 13 or 15 with a late divider start in every run; the median start locked in 1.8 to 2.0 µs.

`python3 model/run.py plots BLOCKS NOISE PNG` draws the slowest start at N = 16 from reset (frequency error and edge difference, with the sequencer's states shaded). No plot from these development files is kept.
