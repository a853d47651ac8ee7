# Logic bench and reset test

The logic bench closes the loops of `sairo_core` around a behavioural model of the analog in Verilator, and the reset test checks every output of the core in Icarus after reset. Both are command benches of `signoff/sairo.toml` with no corners (`logic` and `reset`), and their figures are judged at tt.

## Behavioural analog

`tests/logic/logic_analog.sv` is stepped once a reference cycle. Each pass starts where the codes switch after a reference edge and runs to the same point after the next edge, so the band, the DAC code (from `ith` and `ibin`, the modulator's output), the P bank and `fc_en`/`fc_clr` read at its start hold over the whole pass. The numbers are in the package `logic_model`:

| Quantity | Value | Source |
|---|---|---|
| Band 0, integral DAC at zero | 2.29 GHz | dco bench at tt, `f_low_ghz` 2.288 |
| Band step | 55.7 MHz | dco bench at tt, near 4 GHz |
| Integral LSB | 0.49 MHz | dco bench at tt |
| P unit in the loop | ±3.9 ppm about the centre | half of the static 15.6 ppm, with `vr` free, split either side; the full bank moves the loop about ±2 MHz |
| Ring white FM | 0.31 ps a reference cycle | sign-only check in the architecture's PICO section |
| Reference and detector noise | 0.05 ps | the same check |
| Reference edge to switched codes and P bank | 60 ps | `bbq` at 58 ps in the loop bench at tt |
| Logic clock-to-output | 30 ps | the `d_cosim` delay of the loop bench |
| `div_rst` release to the counter's first cycle | 40 ps plus up to one DCO cycle | assumed |

The frequency is linear in band and code, with enabled P units following that cycle's BBPD decision and disabled units parked at the centre. The BBPD samples the divider's phase, so its decision is the divider level at the reference edge (1 when the divider edge leads) with fixed-seed Gaussian noise added, and a large frequency error slips cycles as the real detector would. The divider divides by N = 2M + sw from the core's `m` and `sw`, and `divclk` toggles at its real edge times within the cycle. The ripple count counts prescaler cycles (M per N DCO cycles) while `fc_en` is set, clears on `fc_clr`, and is read by the logic at the coming edge. While `div_rst` is set the prescaler, counter and ripple count are held. The reference can be stopped, and the DCO and divider run on.

RTL simulation gives the logic no clock-to-output delay, so the model delivers the logic's clock 30 ps after the BBPD samples, which keeps the divider edge ahead of every logic output by a flop's clock-to-output, as on silicon. With the first missing-reference detector, which sampled on the rising edge of `divclk`, a zero delay gave a false missing reference after about 260 locked cycles.

## Cases

`tests/logic/tb_logic.sv` runs the cases below in order, each from reset with its own straps, and counts its checks. Rules that hold at every edge are counted throughout and judged at the end.

| Case | What is checked |
|---|---|
| Band search, N = 12 to 16 | lock within 750 cycles (3 µs), band within one count (31.25 MHz) of the nearest with the integral at mid-range, divider at N, lock held 300 cycles within 30 ps, DCO within 3 MHz of N × 250 MHz, BAND reads the band |
| Skip | lock from the strap codes, band kept, `div_rst` never set |
| Frequency jumps at N = 16 | +12 and -12 MHz, then -40 and -80 MHz each from a fresh lock: loss of lock flagged, lock cleared, lock regained and held, band kept, or after the larger jumps the nearest band for the moved DCO |
| Long run | in track at `kp` = 20 and `ki` = 64, a 0.8 MHz step holds lock with the whole P bank on a long run, no run reaching 64 and the edge within 30 ps, and 3 MHz more, beyond the whole bank, sets loss of lock |
| Hold | word frozen, modulator still running, P bank parked, bb constant past the loss-of-lock run, loss of lock flagged, no reacquisition, leaving hold reacquires |
| Track | `kp` and `ki` frozen over 20,000 cycles, then `kp` moves once calibrate is set |
| PICO | from `kp` = 1 and `kp` = 64 with the ceiling lifted to 127, since this analog's lag-1 zero lies above the reset ceiling: `kp` settles within 8 to 40, lag-1 autocorrelation of bb within ±0.1 over 8192 cycles, lock held, no failure |
| Ceiling | ceiling written to 10 from a start at 4: `kp` stops there, flagged, not failed |
| No noise | calibration fails (`kp` pushed into its floor), strap gains restored, STATUS shows it, lock held |
| Wrong P sign | calibration fails or lock is withheld |
| Registers | reset values from two strap sets, LOCKCFG and STEP in two patterns, KP, KI, BAND and INTEG written and read, CTRL fields, STATUS read-only and following the flags |
| N out of range | 11, 17, 0 and 31 refused and flagged with lock kept, a legal write clears the flag, N from 14 to 13 relocks at the right band |
| Reference stop | missing reference and lock cleared 100 cycles after the stop, lock regained and the flag cleared when it returns |
| Every edge | `sw` low while a search counts and the divider at N while the lock check counts, `kpen` at 0, 0x7f in the gear or after 32 equal decisions in lock, or `kp` never raised past the ceiling except by a preset load (reset, start, KP write or failed calibration), bias on, divider at N in lock, thermometer well formed |

## Bench script

`tclsh tb/logic.tcl` builds into `$SIGNOFF_DIR/logic` (or `build/logic`) and runs three testbenches: the closed loop above, the core's self-check `tests/rtl/tb_sairo_core.sv` through its rule in `rtl/rtl.mk`, and the sequencer's `tests/rtl/tb_sairo_seq.sv` through `tests/rtl/seq.mk` when that file exists. Each must end its log with exactly one line `P passed, F failed`. A build or run that fails, a missing, repeated or garbled count line, a count of no checks, or a non-zero exit with no failure reported stops the bench with an error and no figures. Otherwise it prints each part's `*_checks` and `*_failures`, then `checks` and `failures` summed over the parts, which signoff reads as `logic.checks` and `logic.failures`. All three builds are at `-O0`, since compiling takes nearly all of the CPU, and the whole bench takes about 95 s of CPU. `tests/logic.test` covers the parsing.

## Reset test

`tclsh tb/reset.tcl` compiles `tests/logic/tb_reset.sv` and `rtl/*.sv` with `iverilog -g2012` and runs `vvp`. Five cores with different strap sets (every mode, skip on and off, N = 12, 13, 15, 16 and an illegal 31, straps at both rails) start from power-up with both clocks running and the divider drifting against the reference. Every output of each core is sampled for an x or z bit on the last edge in reset and at 1, 2, 3, 4, 8, 32, 128 and 600 cycles after release, which is 1035 samples. The script fails when an output port of `sairo_core` is missing from the test, when the check does not see its own x and z probe, or when Icarus cannot compile the RTL. Icarus reads the RTL directly. It prints "sorry: constant selects in always_* processes are not fully supported" for eight constant selects in `always_comb` blocks, which only widens their sensitivity, so no Yosys conversion is used. We checked once by hand that a copy of `sairo_dsm` without the reset of `acc1` gives 120 unknown outputs.

## Planted fault

`tests/faults/pico_lag_inverted.patch` inverts PICO's lag-1 product, so `kp` rises on unequal samples. Applied by hand to a copy of the tree, it took `logic.failures` from 1 (the bench's one miss at that time) to 37. The five `tests/faults/rtl_*.patch` faults of the logic's own notes, applied the same way, gave 77 (`rtl_integral_sign`), 65 (`rtl_gear_one_change`), 6 (`rtl_dsm_latency`), 5 (`rtl_top_clamp`) and 3 (`rtl_pico_in_gear`). Each is a `[[fault]]` on this bench.

## Results

From `signoff sim signoff/sairo.toml logic --corner tt` and `... reset --corner tt` with the current logic (model, Verilator and Icarus):

| Figure | Value |
|---|---|
| `logic.checks` | 445 (loop 130, core 185, sequencer 130) |
| `logic.failures` | 0 |
| `reset.unknown_outputs` | 0 of 1035 samples |

| N | Lock from reset (cycles) | Band found | Nearest band |
|---|---|---|---|
| 12 | 694 | 11 | 12 |
| 13 | 658 | 16 | 16 |
| 14 | 684 | 21 | 21 |
| 15 | 513 | 25 | 25 |
| 16 | 503 | 29 | 30 |

Jumps of +12 and -12 MHz at N = 16 relock in 457 and 454 cycles on the same band. Jumps of -40 and -80 MHz relock in 581 and 593 cycles through band search, at band 30 and 31. PICO took `kp` from 1 to 17 and from 64 to 19, with the lag-1 autocorrelation of bb at -0.004 and -0.001 over the next 8192 cycles. With the P path of the wrong sign lock stays clear on all 2000 observed edges.

With the reset ceiling at 13 the same bench first gave `logic.checks` 473 and `logic.failures` 6 (loop 130 and 0, core 198 and 6, sequencer 145 and 0). The six were checks of the core self-check written for the ceiling of 29, which now use 13, and with the long-run case added the bench gave 478 checks and no failure (`signoff sim signoff/sairo.toml logic --corner tt`, and the whole sign-off run). Before the loop testbench lifted the ceiling in its PICO case, PICO stopped at 13 with the lag-1 autocorrelation of bb at 0.17, and the every-edge rule counted the reload of a preset of 24 after a failed calibration and of 20 after a new N as rises past the ceiling. With the ceiling lifted PICO took `kp` from 1 to 17 and from 64 to 18, with the lag-1 autocorrelation at -0.003 and -0.001. With the ceiling rule removed from a copy of `sairo_pico`, the every-edge rule counted 1401 rises and the ceiling case failed.

## Failures found and mended

The first runs of this bench failed 11 checks, each in the sequencer, and the logic was mended (notes `seq-lock-blind.md`, `seq-no-relock.md`, `seq-n-write.md`, `seq-refmissing-race.md`, `seq-integ-bias.md`):

- N = 12 locked in 784 cycles, over 750, because the integral search handed over a result biased 16 LSB high.
- Loss of lock was blind to a frequency error above about 62 MHz at N = 16, and with the P path of the wrong sign lock stayed flagged with the DCO 85 MHz off. The sequencer now checks the ripple count while acquiring and in lock.
- After a -40 MHz jump lock never returned, because the gear retried from the same band. A failed count now sends it to band search.
- On a write of N, `m` changed one cycle before `sw` and lock.
- The missing-reference detector sampled on the rising edge of `divclk`, which in lock lands on the reference edge. It now samples on the falling edge.

Two rules of the bench itself were wrong and were changed. The every-edge rule "`sw` low while the ripple counter counts" holds only during the searches, because the lock check counts with the divider at N. The -40 MHz jump expected the band to move, but band 30 is still the nearest band for the moved DCO, so the case now requires the nearest band for the DCO after the jump.

The 30 ps clock-to-output delay of the model is kept, since it matches silicon, though the falling-edge detector no longer needs it.

The lock time's margin is about 56 cycles at tt in this model. The specification's row is the loop model's at ss, where the gain is lower.
