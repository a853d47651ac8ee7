# Start-up sequencer

`sairo_seq` (`rtl/sairo_seq.sv`) takes the DCO from reset to lock. It runs on the buffered reference with the synchronous active-low reset of the rest of the logic, except for the missing-reference detector, which runs on the divider output `divclk`. Its ports are those of the logic interface, and `sairo_core` instantiates it.

With skip clear, the sequencer lets the bias settle, finds the band and the top four integral bits by counting the prescaler, resets the divider on a reference edge and hands over to the loop filter's acquisition gear. It then judges lock from the run lengths of `bb` and from a frequency check on the same ripple count. With skip set, it starts in acquisition at reset release from the preset codes. `bias_en` is 1 at all times, so the bias runs through reset.

## Sequence

Every analog control (`band`, `m`, `sw`, `fc_en`, `fc_clr`, `div_rst`) and `force_word`, `force_int` and `acquire` come straight from flops. `m` is `n[4:1]`, registered with `sw`, so a new N reaches the divider at the edge that clears lock.

| step | cycles | `force_word` | `sw` | what happens |
|---|---|---|---|---|
| bias settle | 32 | 1 | `n[0]` | `band` from the preset, `force_int` = 0x80 |
| band search | 6 x 21 | 1 | 0 | SAR over the band bits, MSB first, `force_int` = 0x80 |
| nearest band | 21 | 1 | 0 | one more count, the nearer of two bands is kept |
| integral search | 4 x 37 | 1 | 0 | SAR over `force_int[7:4]` from 0x80 |
| divider reset | 2 | 1 | `n[0]` | `div_rst` = 1, released with the `acquire` pulse |
| acquisition | gear | 0 | `n[0]` | wait for the loop filter's gear to end |
| lock detection | `lock_window` | 0 | `n[0]` | no run of equal `bb` longer than `lol_run`, a frequency check passed |

The prescaler divides by two throughout both searches because `sw` is 0, so the count is right for odd N as well.

### Count trials

Each trial sets its codes at its first edge and runs on a tick counter:

| tick | `fc_clr` | `fc_en` |
|---|---|---|
| 0 to 2 | 1 | 0 |
| 3 | 0 | 0 |
| 4 to 3 + W | 0 | 1 |
| 4 + W | 0 | 0 |

W is 16 in the band search and 32 in the integral search. The codes are steady for four cycles before the window opens, and `fc_clr` falls one cycle before `fc_en` rises, so the two never switch at the same edge into the counter's clock gate. The count is read at the edge that ends tick 4 + W, 4 ns after `fc_en` falls, which is well inside the 300 ns that the ripple counter holds its count at ss and 125 C. The same edge starts the next trial. A trial therefore takes W + 5 cycles.

At the target the 16-cycle count of DCO/2 is 8N and the 32-cycle count is 16N. One count is 31.25 MHz of DCO frequency in a 16-cycle window and 15.6 MHz in a 32-cycle window. Both compares are in ten bits, so a 32-cycle count of 256 or more at 4.0 GHz does not wrap.

### Band search and nearest band

The SAR starts at band 0b100000. At each trial a band bit is cleared when the count is above 8N, because a higher band code gives a higher frequency. The SAR result B is thus the highest band whose count was not above 8N, and it can lie a whole band step below the target when the counts of B + 1 read high.

The nearest-band trial counts the band on the other side of the last compare, with the integral word still at mid-scale. If bit 0 was kept, it counts B + 1 (B again when B is 63); if bit 0 was cleared, it counts B, and the count of B + 1 is the one already taken. Of the two bands, the one whose count is closer to 8N is kept, and a tie goes to B. In the usual case (count of B at most 8N, count of B + 1 above it), this is the rule that B + 1 wins when the two counts add up to less than 16N.

### Integral search

The word is forced to `{force_int, 0x800}`, so the modulator dithers between `force_int` and `force_int + 1`. The SAR tests bits 7 to 4 of `force_int`, starting from 0x80, and clears a bit when the 32-cycle count is above 16N. One count of this window is 32 LSB, and with the window's phase random the compare reads fast half the time at 16N + 0.5, which is 16 LSB above the target. The SAR result V therefore lies 0 to 16 LSB above the target, and the search hands over V - 8 (`{bits 7..4 - 1, 0x8}`, or 0 when the bits are 0). `force_int` holds it until the next search.

### Divider reset and hand-over

`div_rst` is set at the edge of the last integral read and stays high for two cycles. The edge that releases it also sets `acquire` for one cycle and clears `force_word`, so the divider starts counting at a reference edge, its first edge lands N DCO cycles plus its own delay later near the next reference edge, and the loop filter starts the gear from `{force_int, 0x800}`. The sequencer looks at `gear` from the third edge after the pulse on, because the loop filter raises it one cycle after the pulse.

### Cycle budget at N = 16

The sequence takes the same number of cycles at every N. Edges are counted from reset release.

| step | cycles | last edge |
|---|---|---|
| bias settle | 32 | 32 |
| band search | 126 | 158 |
| nearest band | 21 | 179 |
| integral search | 148 | 327 |
| divider reset, `acquire` set | 2 | 329 |
| gear of G cycles, started one cycle after `acquire` | 1 + G | 330 + G |
| end of the gear seen | 1 | 331 + G |
| lock window | `lock_window` | 331 + G + `lock_window` |

With the plan's pull-in of 250 to 350 cycles as G and a 64-cycle window, lock comes 645 to 745 cycles after reset release, against the 750-cycle limit. The first frequency check of the window reads at its 37th edge, so it adds nothing while `lock_window` is 37 or more. This is 35 cycles more than the plan's table, because each trial has a read cycle (10), the nearest band takes a trial (21), and the divider reset and the gear hand-over take two cycles each.

## Lock and loss of lock

A run is a sequence of equal `bb` samples. The run counter starts afresh when the gear is seen to end.

### Frequency check

After the hand-over the prescaler divides by three once a division, so it gives exactly M cycles per reference cycle in lock, and a 32-cycle count is 32M give or take one count of window phase. In acquisition, the lock window and lock, the sequencer runs count trials back to back with the tick pattern of the searches (clear over ticks 0 to 2, count over ticks 4 to 35, read at the edge that ends tick 36), with `sw` at `n[0]`. A count more than one away from 32M fails the check. One count is 15.6 MHz at even N and 16.9 MHz at N = 13 and 15, so every error above about 31 MHz fails every check and an error of 16 to 31 MHz fails some. Run lengths catch errors up to about 31 MHz at N = 16 with `lol_run` at its reset value of 63, where the divider starts slipping half a period within the run, so the two checks meet with no overlap.

A check starts afresh at every change of state and at every `acquire` pulse. It does not run in hold, where the counter is kept still as the word is, nor in the searches, nor with skip set from reset or a restart until lock has been set once, so the first acquisition and lock window of a skip start never set `fc_en`.

- In the lock window, lock is set only when a check begun in the window has passed. A window shorter than 37 cycles therefore ends at the first check's read.
- A failing check in the lock window starts band search. In hold it restarts the window instead.
- A failing check while locked clears `lock`, sets `lol` and starts band search (hold: state 8).
- During the gear, two failing checks in a row that read off the same way start band search. One check, or two of opposite sign, does not, because the gear's own swings reach about 15 MHz in its first turn.

The sequencer has no view of the gear's timeout. A gear that ends by timeout more than a count off is caught by the first check of the lock window, and one that ends nearer is left to the run-length rule.

- Lock is set at the `lock_window`-th edge after the edge that sees the gear end, when none of the samples at those edges ends a run longer than `lol_run`. A `lol_run` of 255 never slips, and a `lock_window` of 0 acts as 1.
- A run longer than `lol_run` before lock restarts acquisition by the rules below, without setting `lol`. In hold it restarts the window instead.
- A run longer than `lol_run` while locked clears `lock` and sets `lol`. Outside hold the sequencer then pulses `acquire` and keeps its band. When `word_int` is 9 or less, or 245 or more (within 8 LSB of the rails 1 and 253), it goes back to band search instead, as it does on a failing frequency check.
- In hold a loss sets `lol`, clears `lock` and parks the sequencer in state 8 until hold ends. It never restarts acquisition while hold is set.
- Whenever hold falls after the searches (states 5 to 8), `acquire` is pulsed and the band is kept, whether lock was lost or not.
- `lol` is sticky. It is cleared by the next lock and by reset, and by nothing else (a restart leaves it set).

## Skip mode

With `skip` set at reset, the sequencer is in state 5 from reset release and the loop filter's own gear runs from reset. `band` takes `band_preset` in reset. `div_rst` and `force_word` are never set in this mode, and `fc_en` stays low until the first lock after reset or a restart, after which the frequency check runs as above. Where a search would start (a restart, a loss near a rail or a failing check), the sequencer loads `band_preset` again and pulses `acquire`. A loss keeps the check armed, and a restart disarms it until the next lock.

## Restart

A `restart` pulse starts band search again from any state, except during the bias settle, which runs to its end. With `skip` set it loads `band_preset` and pulses `acquire` instead. `skip` is read at reset and at each of these points, so a change of skip alone does nothing.

## Missing reference

A flop toggles at every reference edge. In the `divclk` domain, which runs on the falling edge of `divclk`, it passes through two synchronising flops, and `ref_missing` is set when the synchronised value has not changed for 8 `divclk` cycles. In lock the rising edge of `divclk` sits within a few ps of the reference edge, so the falling edge keeps the sample half a reference period from the toggle. It rises 10 to 11 `divclk` cycles after the last reference edge, about 40 ns in lock. The `divclk` domain is reset synchronously from `rst_n` through two flops of its own, so its outputs are known after three `divclk` edges inside reset.

`lock` is the locked flag gated by `ref_missing` and by a second flag `lost`, without any clk edge. `lost` is set with `ref_missing` but cleared only after the clk domain has seen it through its own two-flop synchroniser and returned an acknowledge. With `divclk` above about 375 MHz (a DCO above 4.5 GHz at N = 12, which the band search can reach), `divclk` clears `ref_missing` before the returning reference has run three cycles, which would otherwise let the old lock show for a cycle before the sequencer acts. The acknowledged flag is also the event that the clk domain treats as a loss: after the searches it is handled as a run longer than `lol_run`, and during the searches it starts band search again.

## State codes

| `state` | name | meaning |
|---|---|---|
| 0 | settle | bias settle after reset |
| 1 | band | band search |
| 2 | nearest | nearest-band count |
| 3 | integ | integral search |
| 4 | divrst | divider reset |
| 5 | acquire | gear running |
| 6 | verify | lock window |
| 7 | locked | lock set |
| 8 | held | lock lost in hold, waiting for hold to end |

Codes 9 to 15 are not used.

## Checks

| check | command | result |
|---|---|---|
| lint | `make -f tests/rtl/seq.mk seq-lint` (Verilator `--lint-only -Wall`, `iverilog -g2012`) | clean |
| self-check | `make -f tests/rtl/seq.mk seq-test` | 130 passed, 0 failed in Verilator and in Icarus |
| synthesis | `make -f tests/rtl/seq.mk seq-synth` (Yosys `read_slang`, `synth`, `check -assert`) | 1056 generic cells, 98 flip-flops, no latch |

Verilator accepted a signal used above its declaration, which Icarus and Yosys rejected, so the lint target compiles the source with Icarus too.

The testbench `tests/rtl/tb_sairo_seq.sv` runs the same source in Verilator (two-state) and Icarus (four-state, where an unknown output after reset fails). A behavioural DCO gives the frequency from the band and `force_int + 0.5` (52 MHz a band, 0.5 MHz an LSB) while the word is forced, and after the hand-over it is taken to be in lock at N x 250 MHz plus an offset that cases set. The counter model counts prescaler cycles (M per 2M + `sw` DCO cycles) while `fc_en` is set, starting from a phase drawn at each clear, and garbles a count left standing more than two cycles after its window. The testbench also models the gear, a `divclk` that stops with `div_rst` or that rises 1 ps either side of each reference edge at random, and a reference that can stop. It covers:

- skip start: presets in reset, nothing forced, lock, loss, a rail and a restart without `div_rst`, `force_word` or `fc_en`
- band and integral search at N = 12 to 16 on bands of both parities, band 0 and band 63, with random count phases; the N = 16 case with integral counts of 255 and 257, and its cycle budget (acquire at edge 329, lock at 331 + G + 64)
- a case where the SAR keeps the band below and the nearest-band count must move one band up, for both parities
- the two-cycle `div_rst` released at a reference edge with the `acquire` pulse, `sw` = `n[0]` while it is high
- lock after 64 cycles, and at the first check's read (37 cycles) with a 20-cycle window, runs of exactly `lol_run` and of `lol_run` + 1, a long run before lock, and loss at words 9, 10, 244 and 245
- hold with a loss and without one, and leaving hold
- the reference stopped while locked, during the integral search, and in skip mode with `divclk` at 455 MHz
- restart from lock to a new N and in the middle of a search
- the frequency check: 10 MHz off keeps lock, 40 MHz slow while locked starts band search, in the gear one fast check, fast-pass-fast and fast-slow do nothing while two slow checks start band search, a fast check in the lock window withholds lock, no count in hold
- a new N: `m` and lock change at the same edge
- skip: the first lock without a check, a slow check reloading the band preset, relock
- `divclk` rising 1 ps either side of the reference edge for 3000 cycles without a missing reference (the rising-edge detector failed this at 442 edges)
- monitors at every cycle: no unknown output, window lengths (16 and 32 in the searches, 32 for checks), settle and read timing, `sw` 0 and the word forced in search windows, `sw` and `m` at N and the word free in check windows, `fc_en` in skip mode only after a lock, `acquire` a single cycle, and `lock` never set with `ref_missing`

Not checked here: the sequencer inside `sairo_core` with the real loop filter, and the whole sequence on the transistor loop, which runs in skip mode.
