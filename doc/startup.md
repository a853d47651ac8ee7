# Start-up sequence

SAIRO goes from reset to lock on its own. The sequencer `sairo_seq` lets the bias settle, finds the band and the top bits of the integral word by counting the DCO against the reference, releases the divider on a reference edge and hands the DCO to the loop filter's acquisition gear. Lock is flagged after a lock window with no long run of equal `bb` samples and a passing frequency check. Every step runs on the buffered 250 MHz reference, so one cycle is 4 ns. The sequencer's own note ("Start-up sequencer") gives the counting rules and the state codes in full.

The lengths below hold at the reset values of STEP and LOCKCFG with `skip` clear. Edges are numbered from reset release, edge 1 being the first rising reference edge with `rst_n` high, and a step's length is the number of edges it lasts.

## Steps

### Bias settle

`state` is 0. `bias_en` is 1 at all times, so the bias starts in reset, and this step only gives it time before the first count. The DCO runs at the strap band (`band` from BAND) with the word forced to mid-scale (`force_word` = 1, `force_int` = 0x80) and the P bank parked (`kpen` = 0). The counter is held clear (`fc_clr` = 1). The step ends at edge 32.

### Band search and nearest band

`state` is 1, then 2. The band search is a SAR over the six `band` bits, MSB first from 0b100000. Every trial sets the band, clears the ripple counter for three cycles, counts the prescaler (`sw` = 0, so DCO/2) over a 16-cycle window (`fc_en` = 1) and reads `cnt` one cycle after the window. A count above 8N clears the bit on trial. Each trial takes 21 cycles, and the six trials take 126. One more trial counts the neighbouring band (`state` 2), and the nearer of the two bands to 8N is kept. The word stays forced to 0x80 throughout.

### Integral search

`state` is 3. The band is fixed and a SAR over `force_int[7:4]` runs from 0x80 on 32-cycle windows, a bit being cleared when the count is above 16N. The four trials take 37 cycles each, 148 in all. The search hands over half a step below its result (`{bits 7..4 - 1, 0x8}`), because a compare reads fast for half of the window phases at the target.

### Divider release

`state` is 4. `div_rst` is set at the edge of the last integral read and holds the prescaler and counter for two cycles. The edge that releases it also pulses `acquire` and clears `force_word`, so the divider starts counting on a reference edge and its first edge lands near the next one, N DCO cycles plus its own delay later. The P bank is still parked here.

### Pull-in

`state` is 5 and `gear` is 1. The loop filter raises `gear` one cycle after the `acquire` pulse and starts from the handed-over word. In the gear the whole P bank is on (`kpen` = 0x7f) and the integral word moves by `gear_step` (1 LSB at reset) every cycle against `bb`. The gear ends at `gear_changes` (6) changes among the last eight samples, at a pattern that repeats every four samples, or after `gear_limit` (1023) cycles. The sequencer also runs frequency checks here: two failing checks in a row that read off the same way send it back to band search. This step is counted from the edge that releases the divider to the edge that ends the gear, so it holds the one cycle before `gear` rises. It is the only step whose length depends on N and on the start phase.

### Gear shift

`state` is still 5 and `gear` is 0. The loop filter now uses `kpen` = `kp` and steps the word by `ki`, and PICO starts to adapt both in calibrate mode. The sequencer sees the end of the gear at the next edge and enters the lock window, so the step takes one cycle.

### Lock window and lock flag

`state` is 6. The sequencer counts `lock_window` (64) edges, watching for a run of equal `bb` samples longer than `lol_run` (63) and running 32-cycle frequency checks, of which the first reads at the 37th edge. When the window ends with no such run and a passing check, `state` goes to 7 and `lock` rises at that edge. A long run sends the sequencer back to pull-in with the band kept (or to band search when the word is within 8 LSB of a rail), and a failing check sends it to band search.

## Lengths at ss

We ran the loop model (`python3 model/run.py startup`) with the ss blocks and noise of the whole CI run at 79009ef. The starts are those of the lock_time row: N = 12 to 16, each at eight divider start phases, 40 starts in all, every one from reset with the straps at the ss band and integral presets. Step lengths are read from the state, gear and lock flag of each start's trace. The slowest start is the one with the longest lock_time.

| step | `state` | slowest start | median | least to most |
|---|---|---|---|---|
| bias settle | 0 | 32 | 32 | 32 |
| band search | 1 | 126 | 126 | 126 |
| nearest band | 2 | 21 | 21 | 21 |
| integral search | 3 | 148 | 148 | 148 |
| divider release | 4 | 2 | 2 | 2 |
| pull-in | 5, `gear` = 1 | 203 | 120.5 | 36 to 203 |
| gear shift | 5, `gear` = 0 | 1 | 1 | 1 |
| lock window | 6 | 64 | 64 | 64 |
| edge that sets `lock` | 7 | 597 | 514.5 | 430 to 597 |
| lock_time row, cycles | | 596 | 513.5 | 429 to 596 |
| lock_time row, µs | | 2.38 | 2.05 | 1.72 to 2.38 |

The slowest start is N = 15 at start phase 7/8. Lengths are in reference cycles (loop model, ss, whole CI run at 79009ef). The model bench of the same run printed the same slowest start and the same lock_time_us (2.384) and lock_median_us (2.054).

The lock_time row counts the cycles from edge 1 to the edge that sets `lock`. Where the edge difference has not yet settled there, it counts to the first edge from which the difference stays within 10 ps of its settled mean for 200 cycles. All 40 starts had settled by the time the flag rose, so the row is one cycle less than the edge that sets the flag. The slowest start locks in 2.38 µs against the 3 µs of the specification's lock row (750 cycles), and the median start in 2.05 µs.

In all 40 starts every step but the pull-in had the same length, 394 cycles in all. The pull-in varies with N and start phase from 36 to 203 cycles, and the slowest start leaves 154 cycles (0.62 µs) to the limit.

![Model start-up at ss](plots/startup_ss.png)

The plot shows the slowest start: the band code through the SAR, the integral word forced through its own search and then moved by the gear, the edge difference (divider minus reference) from the divider release on, and `lock`. It is drawn by `python3 model/run.py startup BLOCKS NOISE PNG`, which also prints the table above.

## Other starts

- Restart. A CTRL write with `start` set, or with another N, gives a one-cycle `restart`. It starts band search again from any state, with the divider release and pull-in to follow, so a restart takes the steps above without the bias settle. During the bias settle it waits for the settle to end. PICO starts again from the KP and KI presets, and `lol` is left as it was.
- New N. A write of CTRL with another N restarts as above. `m` and `sw` change at the edge that clears `lock`, so the divider never runs at the new N with the old lock shown. A write with N outside 12 to 16 is refused and sets `n_refused` in STATUS.
- Skip mode. With the `skip` strap set, the sequencer starts in state 5 at reset release with `band` and the word from the BAND and INTEG presets and the gear on. There is no bias settle, no search and no divider reset, so the divider starts from an unknown phase and the bias has only the reset time to settle. Lock then takes the pull-in, gear shift and lock window alone, and no frequency check runs until the first lock. A restart reloads both presets and pulses `acquire` in place of the searches, and a loss that would start a search reloads the band preset alone. A CTRL write with `skip` set and a restart starts the loop this way too.
- Loss of lock. In lock, a run of equal `bb` longer than `lol_run` or a failing frequency check clears `lock` and sets `lol`, which stays set until the next lock or a reset. After a long run the sequencer pulses `acquire` and pulls in again from the present band and word. After a failing check, or with the word within 8 LSB of a rail, it goes back to band search. In hold mode it parks in state 8 and waits for hold to end.
- Stopped reference. The watchdog in the `divclk` domain sets `ref_missing` 10 to 11 divider cycles after the last reference edge (about 40 ns in lock), and `lock` falls at once, without a reference edge. The DCO keeps its last codes meanwhile, because the whole logic runs on the reference. When the reference returns, the sequencer treats the event as a long run after the searches, and as a reason to start band search again during them.

In lock, a word that rises to 230 or falls to 24 steps the band by one, moves the word the other way by the BAND band step and keeps the gear on for 32 cycles. `lock` stays set through the step. A band step of 0 turns this off.
