# Loop logic

The logic runs on the buffered reference at 250 MHz with a synchronous active-low reset. It holds the loop filter, the MASH modulator, PICO, the start-up sequencer and the register block. The sequencer has a note of its own (Start-up sequencer); this note covers the rest and how the parts are tied together in `sairo_core`.

| module | file | contents |
|---|---|---|
| `sairo_core` | `rtl/sairo_core.sv` | mode decode, DAC code registers, wiring |
| `sairo_regs` | `rtl/sairo_regs.sv` | register port, presets from the straps, fields |
| `sairo_seq` | `rtl/sairo_seq.sv` | bias settle, searches, divider reset, lock |
| `sairo_dlf` | `rtl/sairo_dlf.sv` | integral word with its clamp, acquisition gear, `kpen` |
| `sairo_dsm` | `rtl/sairo_dsm.sv` | MASH 1-1 on the 12 fraction bits |
| `sairo_pico` | `rtl/sairo_pico.sv` | sign-sign LMS on `kp` and `ki`, calibration failure and done |
| `sairo_cosim` | `rtl/sairo_cosim.v` | `d_cosim` wrapper, `din[52:0]` and `dout[60:0]` |

## Timing

`bb` is sampled on the rising edge. The integral word moves at that edge, and the modulator works on the new word in the same cycle, so the DAC code follows `bb` with one cycle of latency. The DAC code is registered as `ith` (thermometer of `code[7:4]`) and `ibin` (`code[3:0]`), and `kpen` is registered too, so every analog control switches at the clock edge. `kpen` follows a change of `kp` one cycle later.

## Integral path

The word has 8 integer and 12 fraction bits. After the gear it moves by `ki` per cycle, up when `bb` = 0. The MASH output spans the word's integer part -1 to +2, so the word is clamped to 1.0 at the bottom and 253 + 4095/4096 at the top, which keeps the code inside 0 to 255. Every value loaded into the word is `{code, 0x800}` clamped the same way, so codes of 0, 254 and 255 load a rail.

The word is loaded from INTEG at reset and at a start with skip set. While the sequencer asserts `force_word` it is held at `{force_int, 0x800}`. At a band step in lock it moves by the band step (BAND bits 15:8, in whole LSB) against the band, clamped as usual, and this move wins over hold. Hold freezes the word while the modulator keeps running on it.

## Band step in lock

While locked and not in hold, a word at 230 or above steps the band up and one at 24 or below steps it down, with the word moved the other way by the band step and the gear started at the same edge. Lock stays set. A band step of 0 turns this off. The note "Band step in lock" gives the rule and its reasons.

## Acquisition gear

The gear runs from reset and starts again at the edge that samples an `acquire` pulse, so it is on from the cycle after the pulse. In the gear `kpen` is 0x7f and the word moves by `gear_step` whole LSB a cycle (0 to 3) in place of `ki`.

The gear keeps the `bb` samples taken since it started. The first gear edge only primes this history, so a restart never counts a change against a sample from before it. The gear ends at the first edge that meets one of three rules, counting the release or restart edge as the first:

- its sample brings the changes among the last 8 samples (7 adjacent pairs) to `gear_changes`
- 8 samples have been taken and each of the last 8 differs from the one two before it, which is a 1, 1, 0, 0 limit cycle in any rotation
- it is the `gear_limit`-th edge

A `gear_changes` of 0 ends the gear at its first edge. The second rule has no field. A 1, 1, 0, 0 cycle gives 3 or 4 changes among 8 samples, so at the reset value of 6 it would hold the gear until the limit (note "Gear closure on a period-4 limit cycle"), while 1, 1, 1, 0, 0, 0 and the period-4 patterns with one or three ones a period never meet it.

After a band step in lock the gear is kept on for 32 cycles whatever its closure rule says (`shifting` from the sequencer). `force_word` clears the gear, and `acquire` wins over it. `kpen` is 0 whenever hold or `force_word` is set, gear or not, which parks the bipolar bank at its centre. The gear still runs in hold. Outside the gear `kpen` is also 0x7f while the sequencer's `long_run` is set, on a long run of equal `bb` in lock.

| mode (CTRL) | behaviour |
|---|---|
| 0 | calibrate, PICO acts after the gear |
| 1 | track, gains frozen |
| 2 | hold, word frozen, `kpen` = 0, gains frozen; leaving hold reacquires |
| 3 | treated as track |

## PICO

Each accumulator carries fraction bits below its gain, and a gain loaded from a preset starts half a code above it. `kp` moves one code per 2^`kp_rate` net updates and `ki` one code per 2^(`kp_rate` + 6 + `ki_rate`), so the `ki` step is at least 64 times smaller than the `kp` step for every value the STEP register can hold. Equal `bb` samples one cycle apart raise `kp`, and equal samples two cycles apart raise `ki`. PICO updates only in calibrate mode with the gear off and no forced word.

`ki` stays between 1 and the smaller of 1023 and `kp` x 2^(`ki_ratio` + 2), taken from the `kp` code that holds after the edge. The `ki` limits apply in every mode, so a lowered ratio pulls `ki` down at the next edge, and the `ki` preset is clamped into them when loaded.

The `kp` ceiling (a ceiling of 0 is read as 1) bounds PICO's rises only:

- The `kp` preset (strap or KP) is clamped to its floor of 1 alone, so a preset above the ceiling is loaded as it is and holds through the gear and the pull-in after it.
- PICO's downward steps are free down to the floor.
- An upward step never takes `kp` above the larger of the ceiling and its present code. A `kp` above the ceiling can therefore only fall, and once at or under the ceiling it stays there.
- A ceiling written below the present `kp` stops its rises at once but does not pull it down. In track and hold `kp` stays where it is.

A strap `kp` of 64 gives a fast pull-in after the gear, and PICO then walks `kp` down to the ceiling, which the loop model sets at the quietest corner to hold the bandwidth row. The note "PICO's kp ceiling bounds rises only" gives the reasons and the model runs.

### Calibration failure

While `kp` is at 1, or `ki` at 1 or 1023, PICO tallies that gain's updates, plus one toward the rail and minus one away from it. A tally runs over a window of 4096 updates that starts when the code reaches the rail and is dropped when the code leaves it. A window that ends above zero fails calibration: the preset gains (straps or KP and KI as written) are loaded, `cal_failed` is set and PICO stops until a start or reset. A noisy push into the rail with probability 0.8 ends a window near +2458 and fails, and a gain at its rail that drifts away at 0.2 an update ends near -819 and does not. `kp` at its ceiling is converged, not failed, and `kp_at_ceiling` reports it. The flag is set only while `kp` equals the ceiling, so it reads 0 while a preset holds `kp` above it. The ki limit relative to `kp` is not a failure rail either.

### Calibration done

`cal_done` is set when PICO has made 65536 updates since the last start or reset without failing. PICO keeps running after that. A start clears both flags and loads the presets.

## Registers

The register map is in the document "SAIRO registers", which `rtl/regmap.tcl` generates from the end-of-line comments, localparams and decodes of `sairo_regs` (`make registers`). It gives every field's bits, reset, access and read latency. The STATUS bits `lock` and `ref_missing` are read through two flops on `clk`, two edges behind the pins. This section keeps what the map does not say.

- A restart (a start, or an accepted write of a new N) starts band search, or with skip set loads BAND into the band and INTEG into the word and runs the gear. It also loads the KP and KI presets into PICO and clears `cal_failed` and `cal_done`.
- A KP or KI write loads the gain at the next edge in every mode, and the written value is also the gain kept on a failure. A KP write of 0 reads back as 1, and a KI write outside its limits reads back clamped. A KP write above the ceiling is kept.
- The `kp_rate` of 4, the loss-of-lock run of 63 and the gear closure on 6 changes come from the loop model with the first measured blocks and noise, and the ceiling of 20, a backstop behind PICO's lag-1 target of 4/64, and the ki ratio of 8 from the loop model (notes "PICO bounds the loop gain by a lag-1 target" and "PICO's lag-2 rule has no zero for ki to settle at"). The lock window is provisional until the model sets it from the lock rows.
- Track freezes `kp` and `ki`. Hold freezes the word and parks `kpen` at 0, and the sequencer reacquires when hold ends.

`make registers-test` holds the RTL to the map. It generates the field table as an include, and an Icarus testbench (`tests/rtl/tb_sairo_regs.sv`) drives `sairo_regs` through its port with two strap sets. It checks every field's value while reset is held and after it, the read latency of the address and of every read-only field, the CTRL refusal and the restart pulse, and walking ones, walking zeros and a legal CTRL word with one bit flipped at every address, with all eight registers read back after each write.

## Observation outputs

Besides the ones in `dout`, `sairo_core` has `kp`, `code[7:0]`, the whole `word[19:0]`, `kp_at_ceiling`, `cal_failed`, `cal_done`, `lol`, `ref_missing` and `state[3:0]`. Outside the wrapper `kp` can be read from KP. In calibrate and track mode after the gear `kpen` equals `kp`, except on a long run in lock, where it is 0x7f.

## Checks

| check | command | result |
|---|---|---|
| lint, both tops | `make rtl-lint` (Verilator `--lint-only -Wall`) | clean |
| self-check | `make rtl-test` | 204 passed, 0 failed |
| sequencer self-check | `make seq-test` | 145 passed, 0 failed (Verilator and Icarus) |
| synthesis | `make rtl-synth` (Yosys `read_slang`, `synth -top sairo_core`, `check -assert`) | 4085 generic cells, no latch |
| logic model against the RTL | `make -f tests/model/model.mk model-test` | every field equal at all 101436 recorded edges, three gear closures on 1, 1, 0, 0 among them |
| loop model kernel against the logic model | `make -f tests/model_loop/model_loop.mk model-loop-test` | 76 tests pass |
| co-simulation | `make cosim-smoke` | `cosim_smoke_failures = 0`, clock to `gear` 46 ps |
| register map against the RTL | `make registers-test` (Icarus, field table generated from the RTL) | 10089 passed, 0 failed |

`make test` runs the self-checks, the synthesis check and the co-simulation through its `unit` target, and the two model tests are run on their own. With the present reset values and the period-4 closure, `signoff sim signoff/sairo.toml logic` gave 484 checks with 0 failures (loop 135, core 204, sequencer 145), and `signoff sim signoff/sairo.toml reset` gave no unknown output in 1035 samples. The lint waivers are two, each with its reason in the wrapper: the word's fraction bits, which leave no port there, and the wrapper's unconnected observation outputs.

The testbench `tests/rtl/tb_sairo_core.sv` runs the core with the sequencer in skip mode unless a case says otherwise. A reference model of the word and the modulator, written from the interface rules, is compared at every edge, and so are the wrapper's `dout` fields with the core until the first register write after a reset. `kp` and `ki` are checked against their limits at every edge, where `kp` may pass the ceiling upward only at a preset load. The direction, rate and ceiling cases were counted for a `kp_rate` of 6 and a ceiling of 64, so they write those into STEP during the gear. The cases cover:

- reset values from two strap sets, strap clamps (a `kp` strap of 100 kept above the ceiling), N out of range, and a reset of one edge after STEP was written
- gear closure on six changes at the reset value, no closure with changes three samples apart (1, 1, 1, 0, 0, 0), closure at the eighth sample on 1, 1, 0, 0 at the reset value in two rotations, no closure on a 1, 1, 0, 0 cycle broken at its eighth sample or on 1, 0, 0, 0 and 1, 1, 1, 0, closure on four changes among eight samples under four with a pattern that is no 1, 1, 0, 0 cycle, the timeout at 1023 edges and at 127, `gear_changes` of 2
- the gear step at 1, 3 and 0, its sign, the rail during the gear, and `ki` after the gear
- `kp` and `ki` untouched over 1001 gear edges of constant `bb`, which would raise `kp` by 15 codes if PICO ran
- `force_word`, `force_int` at 0 and 255, `acquire` from a forced word and during a gear, `load` and hold, on a loop filter of its own driven by the testbench
- the one-cycle latency, both rails without wrap, the DSM mean over 4096 cycles at seven words
- hold from reset and by CTRL, leaving hold, track from reset and by CTRL
- PICO's directions, its rates from STEP, the kp ceiling (4700 updates at it without failure, leaving it, a lowered ceiling that stops rises and leaves the walk down to PICO, a ceiling of 0), the ki limit relative to `kp`, and in track a ceiling of 5 leaving `kp` at 20
- the ceiling rule at the reset STEP: a preset of 64 kept through the gear, held at 64 by 200 equal samples, walked down to 13 by noisy samples that change 60 % of the time with no rise above the ceiling, then held at 13 by runs of equal samples, and a preset of 10 rising to 13 and no further
- calibration failure at the kp floor, the window dropped off the floor (3000 updates, 100 equal samples, 3000 more), noisy pushes into the kp floor, the ki floor and the ki top rail that must fail, `kp` and `ki` at their floors moving away that must not (`ki` at 1 with lag-2 correlation +0.6, and +0.2 over two windows), register gains kept on failure, a start after failure
- `cal_done` at exactly 65536 updates and its clearing by a start
- every register read after reset, written and read back, STATUS ignoring writes, N of 11 and 17 refused and flagged, a new N restarting once and the same N not at all, mode 3
- a band step in lock from word 231 (band, word less 0x73000 and gear at one edge, gear and lock kept for 32 cycles, gear closing after) and none after a BAND write with a step of 0 (the two rail cases write a step of 0 first, since a locked word at a rail now steps the band)
- with the sequencer: lock after the window, loss on a long run and the gear restarting, a start loading BAND and INTEG, a start without skip holding the word and gains through the searches, a new N starting band search, no `fc_en`, `div_rst` or forced word up to the first lock of a skip start and lock kept with the lock check counting after it, and `m`, `sw` and lock changing at one edge after a write of N

After the hand-over the testbench's ripple counter takes the loop to be in lock at N, counting M a reference cycle while `fc_en` is high, and it reads a fixed 0x2a5 through the searches.

We made copies of `sairo_pico.sv` with each of these faults and ran the self-check on each. Every one failed the cases named:

| fault | failing cases |
|---|---|
| `kp` at its ceiling counted as a failure rail | the 5000-update ceiling case and the three after it |
| `ki` rails dropped from the failure rule | the noisy pushes into the ki floor and the ki top rail |
| `ki` top clamp removed | `ki` at 1023 pushed up (least value 0), the ratio cases, the limit monitor |
| window not dropped off the rail | the 3000/100/3000 case and the kp floor failure count |
| every update at a rail counted toward it | `ki` at 1 rising at 0.2 an update |

### Planted faults

Five faults are kept as patches, each applied with `patch -p1` to a copy of the project, and the self-check failed with each when we ran it so (the lint step skipped, since the faults leave unused signals):

| patch | fault | failed cases when run | `logic.failures` (`tclsh tb/logic.tcl` on the copy, earlier run) |
|---|---|---|---|
| `tests/faults/rtl_integral_sign.patch` | integral path moves the word the wrong way | 20, the gear step cases among them | 77 |
| `tests/faults/rtl_dsm_latency.patch` | one more cycle before the modulator | 2, the latency case and the model | 6 |
| `tests/faults/rtl_top_clamp.patch` | no clamp at the top rail | 4 | 5 |
| `tests/faults/rtl_gear_one_change.patch` | gear ends at the first change | 15 | 65 |
| `tests/faults/rtl_pico_in_gear.patch` | PICO runs in the gear | 2, the 1001-edge gear case and the done count | 3 |

The failed cases were counted again with the present reset values and ceiling rule, after the hunks' context was brought up to date, and once more with the period-4 closure, which took the gear fault from 11 to 15 failed cases and left the others as they were. The `logic.failures` column is from the earlier run, in which the clean tree gave `logic.failures` = 1. `tests/faults/pico_lag_inverted.patch` makes 29 cases of the self-check fail, and `signoff sim signoff/sairo.toml logic --corner tt` on the patched copy gave `failures` = 44 (loop 15, core 29), against 1 on the clean tree, where the loop testbench still expects a STEP reset ceiling of 64.

The first loop's list had 14 faults. These eight of them are no longer claimed, because no file reruns them: the `ki` LMS sign, a first-order modulator, no clamp at the bottom rail, hold not parking `kpen`, `kp` and `ki` swapped in `dout` (`kp` has left `dout`), a ceiling of 65, the PICO limit one code above the ceiling, and a `ki` step half the set size.

## Design failures found on the way

- The ki limit was first computed with a shift of `ki_ratio + 2` in two bits, which wrapped to 0 and held `ki` at `kp`. The sum is now three bits wide.
- A rail tally of 13 bits read +4096 as negative, so a window pushed into the rail on every update never failed. The tally now has one more bit.
- The STEP and LOCKCFG fields came from their registers during reset. The behavioural deck gives a single reset edge, at which STEP was still unknown, so the ceiling read 1 and `kp` started at 1. Every field now shows its reset value while reset is held, and a case with a single reset edge after a STEP write covers it.
