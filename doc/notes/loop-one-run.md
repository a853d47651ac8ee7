# One transistor loop run a corner

The loop bench makes one transistor run of the whole loop at each corner. It measures the blocks, trims the integral strap in two runs side by side, and then runs the loop from a planned start for 48 reference cycles, the last 20 of them judged. The gear must have ended before those 20, and the spur is taken over them. The step run and both pre-runs are gone, and the behavioural loop and the model compare their start of the lock run with the transistor trace (run/trace.txt) instead.

## Trims and strap

The two trims run in hold, one at the DCO bench's 4 GHz code and one 6 LSB above it. Each reads the ring's frequency over the last divider period after the 14 ns settle, and the secant through the pair gives the trimmed code. The lock run starts with the integral strap at the trimmed code plus 6, so the frequency error adds to the divider's lead and the integral path carries much of the slew.

Both trims also pass their frequencies to the agreement, taken where the ring settles to. At ff neither trim passed the settling test (steps of -0.05 and -0.22 MHz between the last windows at the lower code), so the bench keeps the last divider period's frequency for a trim that fails it and says so in the log.

## Start of the lock run

The reference's second edge is placed 36 ps after the first divider edge that ends a whole count after the settle, less the BBPD offset and the reference's lag to the detector. That edge comes from the trim whose code is nearest the lock run's strap, moved by the phase that the other frequency gathers from the preset at time zero.

The ring does not run at the trim's frequency before cycle 0. In hold the logic disables the whole P bank (kpen 0), while in calibrate mode the gear enables all 127 units from the strap-loading edge on, driven by that edge's decision. The decision is 1 at tt and ff, so the bank slows the ring by half its static swing, 127 times the static unit over two (about 1000 ppm at tt and 1130 ppm at ff). Over the 15.6 ns to the count edge that delays the edge by about 15 ps, and the bench now adds it.

| run | predicted move | start error (planned 36 ps) |
|---|---|---|
| tt, without the P bank | -14.6 ps | 20.4 ps |
| ff, without the P bank | -13.1 ps | 17.9 ps |
| tt, with the P bank | +0.9 ps | 35.9 ps |

Both runs without the correction fell short by the bank's delay to within 0.5 ps, and the tt start missed the row's 30 ps. With it the tt start lay 0.1 ps from the plan. The decision of the strap-loading edge is read from the trim's bb, which sees the same detector inputs up to cycle 0.

## Gear at ff

In the whole sign-off run, started 35.5 ps early as planned, the ff gear ended at cycle 22 and every loop row was met at ff. The run below started 18 ps early, before the P bank's delay was added to the start, and shows a hazard that the closing rule leaves open.

At ff the gear stayed on through all 44 cycles (`gear_cycles` 44, `kp_end` 127), so the bench failed the run. From cycle 8 on, bb repeats 1, 1, 0, 0 with the word moving between 145 and 147. That gives at most four changes in the gear's seven-sample history, and the reset configuration closes the gear at six (`gear_changes`), with the timeout at 1023 cycles. At tt bb alternated cycle by cycle and the gear ended at cycle 15 (first run).

The edge difference stayed within 4.8 ps of the offset over the last 20 cycles at ff, so the loop is held by the gear, not by its own lock. The closing rule lives in the logic (sairo_dlf), and a period-4 limit cycle of the whole bank with one-LSB integral steps is not caught by it.

The model, started from the same straps, start error and trims (`python3 model/run.py step` on the run's own `agree/model_start.json`, 44 cycles), alternates from cycle 7 on and closes its gear at cycle 12, so the cycle is the transistors' own. In the run's trace from cycle 10 on, a decision that repeated the one before moved the next edge difference by 4.6 to 4.7 ps, and one that changed it by 3.5 to 3.7 ps. The gear's integral step of one LSB a cycle explains about 0.55 ps of that difference at ff, and the rest is not traced. The orbit visits about -4.7, -1.0, +3.5 and 0.0 ps, and the 0 decisions near zero came at edge differences down to -0.47 ps, so the detector's threshold in the loop sat about half a picosecond below the offset of the static search.

The ff lock run on the plain deck with lane-sampler loads (`tb/loop.sp`, 854 devices, `sairo_phbuf` with its 2-fin mirror, loop bench by `signoff sim`) started 35.05 ps early as planned and fell into the same cycle. From cycle 27 to 39 bb repeats 1, 1, 0, 0 with the word between 145 and 147, and the gear stayed on through all 48 cycles (`kp_end` 127), so the bench failed the corner. Every figure of the run was inside its row all the same: lock error 4.49 ps, start error 35.05 ps, spur -62.08 dBc, and 8.39 % and 9.48 % for the behavioural loop and the model over cycles 0 to 9. The ff corner that passed had started 35.5 ps early with 0.3 fF on the lanes, so which side of the cycle a run lands on is decided by small changes, and ff cannot be relied on until the closing rule catches the cycle. The next ff run, with the 8-fin mirror in `sairo_phbuf` and nothing else changed, started 35.34 ps early, ended its gear at cycle 20 and met every row.

The gear now also closes on a steady 1, 1, 0, 0 cycle (note "Gear closure on a period-4 limit cycle"). Replayed through the model's kernel, this run's decisions end the gear with the sample of cycle 22, before the judged cycles.

## Acquisition at tt

With the full 36 ps start the tt run (42 cycles) crossed the offset at cycle 11 and the gear ended at cycle 24, inside the last 20 cycles, so that run failed its gear check although its judged cycles gave a lock error of 1.93 ps, a spur of -60.6 dBc and bb in both values in each half. The first tt run, which started at 20.4 ps, ended its gear at cycle 15. The bench now runs 48 cycles, 24 of acquisition at tt and four spare, since the gear ran two cycles longer at ss than at tt in the earlier runs from a 3 LSB start.

The agreement on the same run, over cycles 0 to 10 up to the first change of bb, gave 4.89 % for the behavioural loop and 3.75 % for the model.

## Cost

CPU from GNU time of each ngspice run, and the blocks' CPU from the bench process and its children. Both corners ran at once on the shared machine.

| stage | tt (first run) | ff | tt |
|---|---|---|---|
| blocks, CPU and wall (min) | 6.26, 6.29 | 6.20, 6.79 | 7.80, 2.77 |
| trims, CPU and wall (min) | 5.31, 3.22 | 7.06, 3.74 | 6.33, 3.28 |
| lock run, CPU and wall (min) | 33.27, 33.64 (44 cycles) | 35.45, 35.58 (44 cycles) | 27.62, 27.67 (42 cycles) |
| whole bench, wall (min) | 43.52 | 48.00 | 34.47 |

The blocks ran one after another in the first two runs and side by side in the last.

## Runs

All runs are `signoff sim signoff/sairo.toml loop` on the schematic, 2026-12-21: tt with `--out build/signoff/loopw-loop-tt` (44 cycles, without the P-bank term and without the agreement, whose code was not there yet), ff with `--out build/signoff/loopw-loop-ff` (44 cycles, without the P-bank term) and tt with `--out build/signoff/loopw-loop-tt2` (42 cycles, with it). No run was made at ss.
