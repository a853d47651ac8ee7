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

RTL simulation gives the logic no clock-to-output delay. In lock the divider edge sits within a picosecond or two of the reference edge, so the missing-reference detector, which samples a reference-domain toggle on the rising edge of `divclk`, raced the toggle and reported a false missing reference after about 260 locked cycles. The model therefore delivers the logic's clock 30 ps after the BBPD samples, which keeps the divider edge ahead of every logic output by a flop's clock-to-output, as on silicon. The margin on silicon is this delay plus the BBPD offset, a few tens of ps.

## Cases

`tests/logic/tb_logic.sv` runs the cases below in order, each from reset with its own straps, and counts its checks. Rules that hold at every edge are counted throughout and judged at the end.

| Case | What is checked |
|---|---|
| Band search, N = 12 to 16 | lock within 750 cycles (3 µs), band within one count (31.25 MHz) of the nearest with the integral at mid-range, divider at N, lock held 300 cycles within 30 ps, DCO within 3 MHz of N × 250 MHz, BAND reads the band |
| Skip | lock from the strap codes, band kept, `div_rst` never set |
| Frequency jumps at N = 16 | +12 and -12 MHz, then -40 and -80 MHz each from a fresh lock: loss of lock flagged, lock cleared, lock regained and held, band kept or moved |
| Hold | word frozen, modulator still running, P bank parked, bb constant past the loss-of-lock run, loss of lock flagged, no reacquisition, leaving hold reacquires |
| Track | `kp` and `ki` frozen over 20,000 cycles, then `kp` moves once calibrate is set |
| PICO | from `kp` = 1 and `kp` = 64: `kp` settles within 8 to 40, lag-1 autocorrelation of bb within ±0.1 over 8192 cycles, lock held, no failure |
| Ceiling | ceiling written to 10 from a start at 4: `kp` stops there, flagged, not failed |
| No noise | calibration fails (`kp` pushed into its floor), strap gains restored, STATUS shows it, lock held |
| Wrong P sign | calibration fails or lock is withheld |
| Registers | reset values from two strap sets, LOCKCFG and STEP in two patterns, KP, KI, BAND and INTEG written and read, CTRL fields, STATUS read-only and following the flags |
| N out of range | 11, 17, 0 and 31 refused and flagged with lock kept, a legal write clears the flag, N from 14 to 13 relocks at the right band |
| Reference stop | missing reference and lock cleared 100 cycles after the stop, lock regained and the flag cleared when it returns |
| Every edge | `sw` low while counting, `kpen` at 0, 0x7f in the gear or `kp` within the ceiling, bias on, divider at N in lock, thermometer well formed |

## Bench script

`tclsh tb/logic.tcl` builds into `$SIGNOFF_DIR/logic` (or `build/logic`) and runs three testbenches: the closed loop above, the core's self-check `tests/rtl/tb_sairo_core.sv` through its rule in `rtl/rtl.mk`, and the sequencer's `tests/rtl/tb_sairo_seq.sv` through `tests/rtl/seq.mk` when that file exists. Each must end its log with exactly one line `P passed, F failed`. A build or run that fails, a missing, repeated or garbled count line, a count of no checks, or a non-zero exit with no failure reported stops the bench with an error and no figures. Otherwise it prints each part's `*_checks` and `*_failures`, then `checks` and `failures` summed over the parts, which signoff reads as `logic.checks` and `logic.failures`. All three builds are at `-O0`, since compiling takes nearly all of the CPU, and the whole bench takes about 95 s of CPU. `tests/logic.test` covers the parsing.

## Reset test

`tclsh tb/reset.tcl` compiles `tests/logic/tb_reset.sv` and `rtl/*.sv` with `iverilog -g2012` and runs `vvp`. Five cores with different strap sets (every mode, skip on and off, N = 12, 13, 15, 16 and an illegal 31, straps at both rails) start from power-up with both clocks running and the divider drifting against the reference. Every output of each core is sampled for an x or z bit on the last edge in reset and at 1, 2, 3, 4, 8, 32, 128 and 600 cycles after release, which is 1035 samples. The script fails when an output port of `sairo_core` is missing from the test, when the check does not see its own x and z probe, or when Icarus cannot compile the RTL. Icarus reads the RTL directly. It prints "sorry: constant selects in always_* processes are not fully supported" for eight constant selects in `always_comb` blocks, which only widens their sensitivity, so no Yosys conversion is used. We checked once by hand that a copy of `sairo_dsm` without the reset of `acc1` gives 120 unknown outputs.

## Planted fault

`tests/faults/pico_lag_inverted.patch` inverts PICO's lag-1 product, so `kp` rises on unequal samples. Applied by hand to a copy of the tree, it took `logic.failures` from 11 to 46 (the PICO, track, ceiling and no-noise cases of the loop bench and 23 checks of the core's self-check).

## Results

From `signoff sim signoff/sairo.toml logic --corner tt` and `... reset --corner tt` with the current logic (model, Verilator and Icarus):

| Figure | Value |
|---|---|
| `logic.checks` | 421 (loop 130, core 181, sequencer 110) |
| `logic.failures` | 11, all in the loop bench |
| `reset.unknown_outputs` | 0 of 1035 samples |

| N | Lock from reset (cycles) | Band found | Nearest band |
|---|---|---|---|
| 12 | 784 | 12 | 12 |
| 13 | 564 | 16 | 16 |
| 14 | 723 | 20 | 21 |
| 15 | 638 | 25 | 25 |
| 16 | 555 | 30 | 30 |

A ±12 MHz jump at N = 16 relocks in 432 and 468 cycles. PICO took `kp` from 1 to 17 and from 64 to 19 in 30,000 cycles, with the lag-1 autocorrelation of bb at -0.005 and 0.000 over the next 8192.

## Failures found

These cases fail and stay in the bench as listed misses.

- N = 12 locks in 784 cycles, over 750. Of these, 392 are the gear's pull-in from the 9.4 MHz that the integral search left (its one count is 15.6 MHz). A gear step of 2 LSB a cycle, or a longer last integral window, would shorten it. The specification's row is the model's at ss, where the gain is lower, so the margin there is less.
- Loss of lock is blind to a frequency error above about 62 MHz at N = 16 (less at lower N). The divider then slips half a period in fewer than the 28 cycles of the loss-of-lock run, so runs of equal bb never reach it, and lock stays flagged with the DCO 80 MHz off. The same happens with the P path of the wrong sign, where the DCO settles 85 MHz off with lock flagged and calibration not failed (`kp` at its ceiling counts as converged). A check of the ripple count against 8N while locked, or a limit on bb changes per window, would catch it.
- After a -40 MHz jump loss of lock is flagged, but lock does not return within 1500 cycles. The word was not near a rail at the loss, so acquisition restarts from the current band, and the gear cannot pull in 40 MHz. It cycles slips, times out and starts again. In separate runs from a fresh lock, jumps of -20 and -25 MHz relocked in 317 and 349 cycles, and ±30 MHz did not relock within 1500. A band search after a gear that times out would end it.
- On a write of N, `m` follows the register at once while `sw` and lock follow one cycle later, so for one cycle lock is set with the divider at 2M. Lock should drop at the edge where N changes.

The missing-reference race described under the model is not counted here, because the model now carries the clock-to-output delay, but its margin on silicon is only that delay plus the BBPD offset. Sampling the toggle on the falling edge of `divclk` would put it half a cycle away.
