# Gear closure on a period-4 limit cycle

The acquisition gear now also ends on a steady 1, 1, 0, 0 limit cycle. Once 8 samples have been taken since the gear started, it ends at the edge where each of the last 8 samples differs from the one two before it. That is the 1, 1, 0, 0 pattern in any rotation and nothing else. The count rule (`changes >= gear_changes`, 6 at reset) and the timeout are unchanged, so an alternating `bb` still ends the gear at its sixth change, and a spiral whose runs are still shrinking (1, 1, 1, 0, 0, 0 and the like) keeps the gear on as before. No register field was added.

## Cause

The ff lock run of the loop bench on the plain deck with lane-sampler loads (`build/signoff/loop-loop-ff`) held the edge within ±5 ps from cycle 10, but from cycle 27 to 39 `bb` repeated 1, 1, 0, 0 with the word between 145 and 147, and the gear stayed on through all 48 cycles (`gear_cycles` 48, `kp_end` 127). The bench failed the corner with "the gear was still on at the last of 48 cycles".

In that run a decision that repeated the one before moved the next edge by 4.6 to 4.7 ps and one that changed it by 3.5 to 3.7 ps, so the whole P bank's effect spilled into the next cycle and a period-4 orbit was stable. A 1, 1, 0, 0 cycle gives 3 or 4 changes among 8 samples (7 adjacent pairs), depending on its rotation, so the reset closure of 6 never met it. A closure of 4 would catch it, but the model's temperature ramps showed that 4 ends the gear on spirals that have not closed after a band step, and lock was then lost (note "Loss of lock after a band step in a temperature ramp").

## Fix

| file | change |
|---|---|
| `rtl/sairo_dlf.sv` | `period_four` from `bb` and the 7-sample history, ending the gear beside `closed` and `timeout` |
| `model/logic.py` | the same rule in `Dlf.clock` |
| `model/loop.py` | the same rule in the kernel's gear closure |

The rule is written beside `closed` rather than inside it, so the planted fault `rtl_gear_one_change` still applies to the unchanged line.

We kept the small rule. Dropping to half the bank at the gear's first change, as a spiral closure usually does, would change the pull-in at every corner and the lock-time figures with it, and it was not tried.

## Runs

The logic's checks:

| check | result |
|---|---|
| `make rtl-test` | 202 passed, 0 failed (1, 1, 0, 0 closes at the eighth sample in two rotations, no closure on 1, 1, 1, 0, 0, 0, on 1, 0, 0, 0, on 1, 1, 1, 0 or on a cycle broken at its eighth sample) |
| `make rtl-test` with the rule removed (copy of the tree) | 2 failed, the two 1, 1, 0, 0 closures |
| `make seq-test`, `make rtl-synth`, `make cosim-smoke` | 145 passed; 4087 generic cells, no latch; `cosim_smoke_failures = 0` |
| `make model-test` | every field equal at 101436 recorded edges, with three gear closures on 1, 1, 0, 0 (one in the first lock from reset, one from a fixed pattern after a start) |
| `make model-loop-test` | 62 tests pass, and 7 or 3 fail with the rule taken out of the kernel or of the logic port |
| `signoff sim signoff/sairo.toml logic`, `reset` | 482 checks, 0 failures; 0 unknown outputs in 1035 samples |

The model bench, `signoff sim signoff/sairo.toml model --corner tt,ss,ff -j 1 --out build/signoff/gear-model` (schematic block and noise measurements, Python loop model with the new kernel and logic port), met every row but the pending `drift_supply`. To separate the rule from changes in the blocks, we ran `model/run.py figures` with the kernel and logic port as they were before the rule on the same `blocks.json` and `noise.json`. Every figure was the same at tt and ss. At ff the worst lock from reset fell from 2.132 to 2.116 µs and nothing else changed.

| figure | tt | ss | ff |
|---|---|---|---|
| random jitter (ps rms) | 0.641 | 0.703 | 0.600 |
| PICO's `kp`, `ki` | 13, 161 | 13, 181 | 11, 117 |
| jitter above the grid's least (%) | 4.2 | 9.4 | 2.7 |
| Kp-only, 20 MHz and 1 kHz flicker corners (%) | 162, 2.0 | 253, 6.9 | 92, 2.0 |
| bandwidth (MHz), peaking (dB) | 22.1, 0.83 | 16.5, 0.95 | 22.7, 0.70 |
| lock from reset, worst (µs) | 2.188 | 2.384 | 2.116 |
| losses of lock and band searches in the temperature ramps | 0, 0 | 0, 0 | 0, 0 |
| losses of lock after the 5 % supply steps | 2 | 2 | 2 |

Replayed through the kernel, the `bb` column of the failing ff trace ends the gear with the sample of cycle 22 (1, 0, 0, 1, 1, 0, 0, 1 over cycles 15 to 22), before the 20 judged cycles that start at cycle 28. With the rule as it was the replay never ends the gear. The run after that cycle would differ, because `kpen` drops to `kp`, so only the loop bench can show the rest.

The loop bench at ff with the new logic library, `signoff sim signoff/sairo.toml loop --corner ff --out build/signoff/gear-loop-ff` (schematic, 854 devices, logic in `d_cosim`), started 35.34 ps early and met every loop row: lock error 2.71 ps, spur -86.3 dBc, and 2.44 % and 3.36 % for the behavioural loop and the model. The gear ended at cycle 20 by the count rule (six changes among the samples of cycles 12 to 19), before the judged cycles, so the new rule did not act in this run. Its trace matches the loop bench's ff run with the logic as it was, made on the same deck in a copy of the tree (`build/signoff/loop-loop-ff2`), within 1 fs. The lock run took 20.9 CPU minutes and the bench 25.5 minutes of wall time. The loop bench at tt was not run.
