# SAIRO

SAIRO is an eight-phase ring-DCO bang-bang digital PLL on ASAP7 FinFETs at 0.7 V. It multiplies a 250 MHz reference by an integer N from 12 to 16 to give 3.0 to 4.0 GHz, and its eight phases clock the samplers of four receiver lanes. The loop gains are calibrated in the background by P/I-path gain co-optimization (PICO): one sign-sign LMS accumulator moves the proportional gain until the detector's output has a small positive autocorrelation (4/64) at a lag of one reference period, which holds the loop gain a little under the jitter optimum, and a second, 64 times slower, moves the integral gain until the autocorrelation at two periods is zero.

It is a pre-layout design on predictive models. The analog blocks are hand-written SPICE subcircuits, the logic is synthesisable SystemVerilog, and ngspice runs the two together through `d_cosim` and Verilator.

```
 ref --+--> BBPD (sense amp, SR latch) --bbq--------------------------+
       |        |  --bb (retimed)--> logic at 250 MHz                   |
       |        |                    loop filter, PICO, MASH 1-1        |
       |        |                      |band  |integral  |kpen  |M sw   v
       |        ^                      v      v          v      v    ring with P bank
       |     div/divb            [ current DAC ]--vr--> four pseudo-differential stages
       |        |                                        |ph0..ph7 (swing 0 to vr)
       |        +-- counter M <-- prescaler /2 or /3 <-- [level-restoring buffer] <-- ph0, ph4
       |                                                 [level-restoring buffer] x8 --> lane samplers
       +--> logic clock
```

## Blocks

| Block | File | What it is |
|---|---|---|
| `sairo_sa` | `ip/sairo_sa.sp` | StrongARM latch, the BBPD front end and the lane sampler input |
| `sairo_bbpd` | `ip/sairo_bbpd.sp` | Sense amplifier clocked by the reference, NAND SR latch (`bbq`), retiming flop on the falling edge (`bb`) |
| `sairo_ring` | `ip/sairo_ring.sp` | Four pseudo-differential stages with cross-coupled latches and the bipolar P bank of 127 units |
| `sairo_idac` | `ip/sairo_idac.sp` | PMOS current DAC into `vr`: base, 6 band bits, 8 integral bits |
| `sairo_dco` | `ip/sairo_dco.sp` | Ring, DAC and the 20 pF `vr` capacitor |
| `sairo_phbuf` | `ip/sairo_phbuf.sp` | Level-restoring buffer comparing ph_k with ph_k+4, nine placed |
| `sairo_prescaler` | `ip/sairo_prescaler.sp` | TSPC divide by two, by three for one cycle on `mc`, with a reset whose release is retimed by the input |
| `sairo_counter` | `ip/sairo_counter.sp` | Programmable counter, M = 6 to 8, `mc` gated by `sw`, retimed output, reset together with the prescaler |
| `sairo_fcount` | `ip/sairo_fcount.sp` | Ten-bit ripple counter for band search |
| `sairo_div` | `ip/sairo_div.sp` | Divider buffer, prescaler, counter and ripple counter, N = 2M + sw |
| `sairo_drv` | `ip/sairo_drv.sp` | Two-inverter driver that stands for a logic output or input cell between the logic and the analog pins |
| `sairo_bias` | `ip/sairo_bias.sp` | Replica-biased current reference with start-up |
| `sairo_top` | `ip/sairo_top.sp` | The analog blocks wired together, with the divider clock `divclk` driven out for the logic; the logic joins in the loop deck |
| logic | `rtl/` | Loop filter with the acquisition gear, PICO, MASH 1-1, start-up sequencer with band and integral search, lock and loss-of-lock detection, missing-reference detector, register block, co-simulation wrapper |

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads, no layout) or, for the flow rows and the logic's power, from the routed logic, at the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, -40 °C). The DCO changed in the margins work (supply pushing), so the table mixes three sources, each named here. The `model`, `div` and `phases` figures come from one whole `signoff run signoff/sairo.toml` by `.ci/run` in a fresh clone of main at 4b84348 with an empty HOME on this machine on 2026-12-22. That run was not green: its `dco` bench ran out of its 20-minute time-out at every corner, the `power` bench out of its 30 minutes while its flow ran, and the `phases` bench at ff judged every latched start as not oscillating, because the run ended before the new bias servo had settled (`doc/notes/phases-bias-settle.md`). With the latched runs at 5 ns in place of 2.5 ns, `signoff sim signoff/sairo.toml phases --corner ff` met the row on the same design (marked †). The rows marked * come from `signoff sim signoff/sairo.toml dco --corner <corner>` on the same ring, DAC and bias netlists (branch of the supply fix, schematic), and the power row from `signoff sim signoff/sairo.toml power --corner tt` on the merged branches. The `loop` rows come from the same whole run at 4b84348, where every loop row was met at every corner, but the 48-cycle lock run took 38.7 to 42.2 CPU minutes a corner, over the 30 minutes aimed at (20.0 to 20.8 before the supply fix). Figures of the `model` bench come from the Python loop model with that corner's own block and noise measurements, and the jitter is an estimate from simulated impulse sensitivity and device noise, with the reference floor assumed at -150 dBc/Hz.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | at most 3.0 | 2.570 | 2.498 | 2.766 | dco * |
| Highest band frequency (GHz) | at least 4.0 | 6.103 | 5.071 | 6.946 | dco * |
| Least band overlap (% of a step) | at least 25 | 119.0 | 123.2 | 119.0 | dco * |
| Band step near 4 GHz (MHz) |  | 73.1 | 42.0 | 102.7 | dco * |
| Integral LSB near 4 GHz (MHz) |  | 0.64 | 0.37 | 0.90 | dco * |
| Integral range near 4 GHz (MHz) |  | 164 | 95 | 229 | dco * |
| P unit (ppm), static |  | 21.9 | 16.7 | 28.8 | dco * |
| Mean shift over kpen codes (ppm) |  | 27.8 | 15.0 | 37.3 | dco * |
| Ring fails to start, latched or cold |  | 0 | 0 | 0 | dco * |
| `vr` at 4 GHz (V) |  | 0.370 | 0.407 | 0.350 | dco * |
| DCO and bias current at 4 GHz (mA) |  | 10.7 | 9.9 | 12.0 | dco * |
| Worst adjacent phase-spacing error, ten mismatch seeds (ps) | at most 3 | 1.79 | 1.48 | 1.99 † | phases |
| Worst duty-cycle error of a lane clock (%) |  | 1.07 | 1.07 | 1.20 † | phases |
| Ring fails to start over the seeds, latched or cold |  | 0 | 0 | 0 † | phases |
| Power at 4.0 GHz, analog blocks and routed logic (mW) | at most 30 (tt) | 8.33 |  |  | power * |
| of it: DCO, bias, lane buffers, divider, logic (mW) |  | 2.55, 4.93, 0.28, 0.05, 0.50 |  |  | power, flow |
| Divider miscounts, N = 12 to 16 at 4.4 GHz | 0 | 0 | 0 | 0 | div |
| Ring's high level at 4.4 GHz, the divider's input swing (V) |  | 0.396 | 0.450 | 0.369 | div |
| Divider delay at N = 16 (ps) |  | 54.8 | 67.1 | 46.4 | div |
| P unit with `vr` free (fs a reference cycle) |  | 41.2 | 30.4 | 54.6 | model |
| df/dT at the 4 GHz codes (MHz/K) |  | -2.89 | -2.85 | -2.16 | model |
| df/dvdd at the 4 GHz codes (MHz/V) |  | -63 | +48 | -48 | model |
| DCO phase noise at 1 MHz, free running (dBc/Hz) |  | -88.8 | -88.4 | -89.4 | model |
| DCO flicker corner (kHz) |  | 35 | 45 | 27 | model |
| BBPD noise width (ps rms) |  | 0.19 | 0.27 | 0.15 | model |
| Random jitter, 10 kHz to 100 MHz, PICO's gains (ps rms) | at most 5 (ss) | 0.82 | 0.84 | 0.83 | model |
| PICO's converged `kp`, `ki` |  | 12, 69 | 17, 107 | 8, 41 | model |
| Jitter above the grid's least at PICO's gains (%) | at most 10 | 4.6 | 4.8 | 5.5 | model |
| PICO above the grid at the 20 MHz flicker corner (%) |  | 32.2 | 125 | 17.0 | model |
| Kp-only, 20 MHz flicker corner, above the grid (%) | at least 10 | 55.5 | 169 | 22.5 | model |
| Kp-only, 1 kHz flicker corner, above the grid (%) | at most 10 | 4.0 | 4.0 | 6.4 | model |
| Closed-loop bandwidth (MHz) | at most 25 | 22.7 | 23.1 | 19.1 | model |
| Closed-loop peaking (dB) | at most 3 | 0.38 | 0.32 | 0.40 | model |
| Lock from reset, worst over N and start phase (µs) | at most 3 (ss) | 2.16 | 2.20 | 1.96 | model |
| Losses of lock in the temperature ramps, and band searches | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model |
| Losses of lock after a 5 % supply step either way | 0 | 0 | 0 | 0 | model |
| Largest edge error in lock during the drift runs (ps) |  | 146 | 91 | 21 | model |
| Lock error over the last 20 cycles, less the BBPD offset (ps) | at most 10 | 2.91 | 2.33 | 3.81 | loop |
| Raw edge difference over the same cycles (ps) |  | 4.37 | 4.03 | 4.58 | loop |
| Least-squares slope over the same cycles (ps a cycle) |  | 0.036 | 0.019 | 0.003 | loop |
| Start error of the loop run (ps) | at least 30 | 35.4 | 34.5 | 36.4 | loop |
| Move of the first cycle (ps) |  | 2.08 | 2.11 | 2.70 | loop |
| Reference spur at 4.0 GHz, over the judged cycles (dBc) | at most -35 | -66.3 | -68.0 | -63.7 | loop |
| BBPD offset with the counter driving it (ps) |  | 1.46 | 1.70 | 1.31 | loop |
| Reference edge to `bbq` (ps) |  | 56.5 | 76.5 | 43.3 | loop |
| Integral word at the first edge, and the trimmed code | | 111, 105 | 151, 145 | 117, 111 | loop |
| Integral word at the last edge |  | 104 | 141 | 111 | loop |
| Cycle where the gear ended, of 48 |  | 18 | 17 | 17 | loop |
| `kp` (from `kpen`) and `ki` at the end | | 63, 64 | 64, 64 | 63, 64 | loop |
| Behavioural loop against the transistors' first slew (% of the start error) | at most 20 | 8.4 | 6.8 | 9.7 | loop |
| Loop model against the transistors' first slew (% of the start error) | at most 20 | 10.5 | 8.9 | 11.3 | loop |
| Cycles compared, and the integral word at the last one (transistors, behavioural, model) |  | 9; 102, 102, 102 | 10; 141, 141, 141 | 8; 109, 109, 109 | loop |
| Devices in the loop deck |  | 855 | 855 | 855 | loop |
| CPU of the 48-cycle lock run (min) |  | 40.6 | 38.7 | 42.2 | loop |

| Logic through the OpenROAD flow | Limit | Figure |
|---|---|---|
| Setup slack at the slow Liberty corner, 5 % derate (ps) | at least 0 | 121.1 |
| Hold slack at the slow corner (ps) | at least 0 | 82.3 |
| Setup slack at the fast corner (ps) | at least 0 | 1013.3 |
| Hold slack at the fast corner (ps) | at least 0 | 37.1 |
| Detailed-route violations | 0 | 0 |
| Derate carried by the timing (%) | at least 5 | 5.0 |
| Cells without fill and tap, and their area |  | 4131, 525 µm² |
| Power at the typical Liberty corner (mW) |  | 0.50 |

The whole transistor loop locks at every corner in one run a corner. The run starts with the divider 36 ps early and the DCO 6 LSB fast of the trimmed code, so the divider slews back over about ten cycles with the gear's whole P bank and its one-LSB integral steps both acting. The gear ends after 17 or 18 cycles and hands over to `kp` = 64, after which the edge difference stays within 4.6 ps of the reference edge with no measurable slope over the last 20 cycles. The ff run, which used to stop with a time step too small, runs through since flat vertices on the reference hold the step at the detector's clock edge and the sampling edges are kept off the solver's step lattice (`doc/notes/loop-ff-timestep.md`). Every lane buffer drives a lane sampler's clock: lane 0, where the spur is measured, a whole `sairo_sa`, and lanes 1 to 7 the sampler's clock-input devices (`tb/lane_clock.sp`). The deck is the plain ngspice file `tb/loop.sp` (`doc/notes/loop-deck.md`). In one ff run with the earlier 2-fin phase buffers `bb` fell into a 1, 1, 0, 0 limit cycle that the gear's closing rule did not catch, so the gear now also closes on a steady period-4 cycle (`doc/notes/gear-period-four.md`).

The behavioural loop and the model are judged on the same lock run, from its first cycle to the cycle before its first change of `bb` (cycles 0 to 8 at tt, 0 to 9 at ss and 0 to 7 at ff in the run at 4b84348). Both take their start frequency from the two trims by one estimate, start from the run's straps and its measured first edge difference, and read nothing else of the run. The largest difference in the edge error stays within 6.8 to 11.3 % of the start error, and both loops end the window on the transistors' integral word. In the tests, the model with its integral sign reversed, or with the gear's integral step doubled, misses the 20 % limit on the recorded lock traces (`doc/notes/loop-step-agreement.md`). Past the first change of `bb` the decisions sit within 2 ps of the detector's threshold, where two noiseless loops need not decide alike, so those cycles are not compared.

In the model, PICO's `kp` settles where the lag-1 product of `bb` is 4/64, which bounds the loop gain rather than a code: `kp` 12, 17 and 8 at tt, ss and ff for a bandwidth of 22.7, 23.1 and 19.1 MHz (`doc/notes/pico-lag1-target.md`). The PICO rows are judged on the worst of five named seed pairs, and PICO's jitter sits 4.6, 4.8 and 5.5 % above the least of the gain grid, so ff is over the 5 % aimed at but inside the specification's 10 %. The lag-2 product is set by `kp` and has no zero below 16 `kp` with this noise, and the integral path's cycle of latency turns its slope the wrong way, so the `ki` limit went from 16 to 8 `kp` (`doc/notes/pico-lag2.md`). Lock from reset, through bias start, band and integral search, divider release and pull-in, takes at most 2.20 µs.

The bandwidth and peaking figures hold for a reference with a white phase-noise floor of -150 dBc/Hz, the floor that the jitter estimate assumes. PICO sets `kp` from the autocorrelation of `bb`, to which the reference's noise contributes a large part, so with a cleaner reference PICO settles at a wider loop and the bandwidth can exceed the specification's 25 MHz.

The DCO's supply pushing came down from -490, +232 and -789 MHz/V to -63, +48 and -48 MHz/V at tt, ss and ff, under the 70, 60 and 80 MHz/V that the logic holds through a 5 % step, and `drift_supply` is met at every corner. The ring's node loads are MOS capacitors from the phase node to `vss`, and the bias sets the DAC current in a replica of the DAC cells whose drain sits near the 4 GHz `vr`, with the cells at a third of their old current density (four recorded attempts, `doc/notes/dco-supply-pushing.md`). It cost bias power (4.9 mW of the 8.3 mW total at tt) and noise: the jitter at ss went from 0.70 to 0.84 ps, still far inside 5 ps. tt keeps the least margin (2.2 MHz for the 5 % step against about 2.5 MHz held), and a regulated ring supply, a block of its own, would remove the balance that the replica's resistor strikes between tt and ss.

The temperature ramps run on block measurements at both ends of the range: the model bench measures the DCO at the far temperature (125 °C for tt and ff, -40 °C for ss) beside the corner's own runs, and the ramps interpolate the tuning, the P unit and the band steps between the two ends (`doc/notes/model-drift-temperature.md`). The band steps at the major carries are measured over the ten mismatch seeds with one DC run of the DAC a seed, and the ramps carry the worst seed's errors (`doc/notes/model-band-step-mismatch.md`):

| Carry | tt: mean, rms, worst (LSB) | ss | ff |
|---|---|---|---|
| 15 to 16 | -1.1, 12.2, -24.2 (-15.1 MHz) | -0.9, 9.2, -18.0 (-8.4 MHz) | -1.4, 15.3, -29.9 (-26.9 MHz) |
| 31 to 32 | -4.4, 15.3, -22.7 (-14.6 MHz) | -4.9, 11.7, -18.1 (-6.6 MHz) | -5.5, 19.0, -28.4 (-25.5 MHz) |
| 47 to 48 | -1.3, 12.4, -24.3 (-15.7 MHz) | -0.9, 9.3, -18.2 (-6.7 MHz) | -1.7, 15.4, -30.2 (-27.2 MHz) |

Seed 23 is the worst at every corner. With its errors the ramps keep lock and the band at every corner (11, 19 and 5 band steps in lock), but after a step over a carry the edge moves by up to 146 ps at tt and 91 ps at ss for a few tens of cycles while the lock flag holds. Unary upper band cells would take the carry error down to a few LSB and were not built.

The logic goes through the kit's stock OpenROAD flow for ASAP7 by one script (`flow/run.tcl`), with a 250 MHz clock, `bb` as the half-cycle path that it is from the detector's falling-edge flop, the straps as false paths, the divider clock's crossings cut at their synchronisers and a 5 % derate. The script then times the routed design with its extracted parasitics at the slow and the fast Liberty corner, one at a time, and reads the typical power. The `flow` bench runs it in 6.3 minutes with four threads, and the power bench runs it beside its transistor run for the logic's share (`doc/notes/flow.md`). The flow's `make lvs` fails as installed and is not run. The STATUS copies of `lock` and `ref_missing`, which come from the divider's clock, are read through two-flop synchronisers, while the pins themselves stay asynchronous so that `lock` falls when the reference stops.

The logic's own benches have no corner. The `logic` bench (Verilator, the logic closed around a behavioural analog, plus the core's and the sequencer's self-checks) made 484 checks with 0 failures, and the `reset` bench (Icarus) found 0 unknown outputs, in the same sign-off run. Each of the six planted logic faults, the divider fault (24 miscounts at every corner), the P-gating fault (`bbq` and `bbqb` swapped in the ring, which took the model's jitter at ss to 29.1 ns) and the flow with its derate dropped (0 %) failed its row in the same run (faults 9 of 9). `make test` also replays a recorded Verilator run of the logic, about 101,000 reference edges, into the model's port of the logic and finds every output code equal.

The whole `.ci/run` at 4b84348 was not green (above): 26 of the 31 rows were met and the other five gave no value, its rows took 86.6 minutes and its faults 17.6 (9 of 9 caught), and it ended SIGNOFF FAIL after 107.5 minutes of wall time and 556 minutes of CPU, far over the 60 minutes aimed at. The model bench, with its five seed pairs on three workers and its far-temperature and mismatch runs, took 31 to 32 minutes of wall time a corner in that run against about 9 before, and the three model benches and the others together kept about 20 processes on the 8 cores, so the `dco` bench, started first with them, ran out at 20 minutes and the loop bench started 19 minutes after the run. Every bench's time-out is now at least three times its wall time in that run (`signoff/sairo.toml`). Bringing the whole run back near 40 minutes, with the loop bench started first and the benches' own runs within the 8 cores, is the next item of work (`doc/notes/simulator-cost.md`).

The phase buffers, the lane loads and the mismatch are in the `phases` bench: the ring, the nine buffers and a whole lane sampler clocked by each lane buffer at the 4.0 GHz codes, over ten fixed seeds of threshold mismatch on every device (`delvtrand` with sigma 10 mV over the root of the fin count), each seed with a cold start from `vr` at zero and a start from the latched state. The buffer's comparator devices went from 2 to 8 fins for it: the 2-fin buffer gave 2.44 to 2.67 ps of worst spacing error (`doc/notes/phase-spacing.md`). The `power` bench gives each analog block its own supply branch and adds the routed logic's power from the flow (`doc/notes/power.md`). The decks of the loop, dco, phases, power, divider, detector, bias and block benches are plain ngspice files under `tb/` that take the run's values from an include written into the run folder, while the noise budget's `.noise` decks, the behavioural loop's decks and the bias operating-point deck of the loop bench are still written line by line from Tcl.

Benches with no row, which a whole sign-off run leaves out, were run by `signoff sim` at each corner (schematic). `divrst` released the divider at eight phases over one DCO period at 4.0 GHz: the first divider edge came 4.065 ns (tt), 4.070 ns (ss) and 4.031 ns (ff) after the release at N = 16, spread over 219 ps, and N input cycles after it, within one. `divlow` (`make divlow`) found no miscount at 3.0 GHz for N = 12 to 16 and no ripple-counter error at any corner (`doc/notes/div-low.md`). `bbpd` and `bias` repeat the detector's offset and hysteresis runs and the bias's settling run of the notes.

`make crossings` runs each block's shortest bench once, outside CI, at five crossings of the specification's ranges (`tb/crossings.toml`): slow and cold (ss, 0.665 V, -40 °C), fast and hot at low supply (ff, 0.665 V, 125 °C), passives against transistors (ss devices with passives 15 % low, ff devices with passives 15 % high), and slow and cold with passives 15 % low, which draws the most bias current and sets the bottom of the range. In the runs at 2945fdd (schematic) every row was met at every crossing: the lowest band is 1.976 to 2.748 GHz, the highest 5.414 to 6.463 GHz, the least overlap 115.5 %, the worst phase spacing 2.534 ps (`ff_passives_high`) and the divider made no miscount (`doc/notes/crossings.md`, table in `doc/crossings.csv`). DC tables of the DCO over all 36 combinations of the three process corners, both supply ends, -40, 25 and 125 °C and both passive ends put band 0 at integral zero at most at 2.762 GHz and band 63 at least at 5.058 GHz (`doc/notes/dco-range-low-passives.md`).

`make wire-loads` runs every bench with a row again at tt, ss and ff with the estimated wire load on every local net at its nominal 0.15 fF and doubled, as a stand-in for layout, in one `signoff sim` outside CI (50 minutes on 6 slots). In that sweep (schematic, at e71a4df, before the supply fix and PICO's lag-1 target) every row kept a margin at twice the load except `drift_supply`, which missed at both. The least margin was PICO against the gain grid at ss, 9.40 % at 1x and 9.99 % at 2x against 10 %, and the detector and divider nets move the most (`doc/wire_loads.md`).

![Lock transient](doc/plots/lock_transient.png)

![Tuning curves](doc/plots/tuning_curves.png)

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

![Model lock from reset at ss](doc/plots/model_lock_ss.png)

The last release run, `signoff run signoff/sairo.toml --release` at 2679258 before the margins work, ended SIGNOFF FAIL (exit 1) on `drift_supply`. No release run was made at 4b84348, whose whole run was not green, so SAIRO is not signed off.

The open items, with their reasons, are in `signoff/pending`, which `make test` prints.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below on its path:

```
make        # builds the logic library and runs the whole transistor loop at typical
make test   # builds everything, runs the unit tests and the whole sign-off run
```

`make` runs the `loop` bench at tt through `signoff sim`: the block measurements (up to four ngspice at once), the two integral trims side by side, then the 48-cycle lock run with the behavioural loop started beside it, and last the comparisons with the behavioural loop and the model. It took 29 minutes in the whole sign-off run and 24 minutes alone. `signoff sim` prints its table only when it ends, and while it runs the bench's figures grow in `build/signoff/sairo.sim.loop/spec/loop/tt/command.log`. `make` has not been run again since the margins work, whose lock run takes about 40 CPU minutes a corner, so the time below is the earlier design's. It was run in a fresh clone of main at 570487c with an empty HOME: it printed the loop's figures (schematic, lock error 2.155 ps, spur -61.08 dBc, behavioural agreement 7.36 %, model 8.80 %, the same as the whole run), met every loop row at tt and ended with exit 0 after 24 minutes.

`make beh` runs the behavioural loop (Verilog-A oscillator, XSPICE divider and detector, the real logic), `make divlow` the divider's 3.0 GHz and ripple-counter bench at every corner, `make crossings` the crossing runs, `make wire-loads` the sweep with doubled wire loads, and `make plots` redraws the PNGs in `doc/plots/` from the last runs.

The project needs ngspice 45 with XSPICE and `d_cosim`, Verilator, Icarus Verilog, OpenVAF, Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, Tcl with tcllib, Python 3 with NumPy and matplotlib for the loop model, the noise budget and its plots, GNU time (package `time`) for each ngspice run's CPU, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification's limits in `signoff/sairo.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The register map is generated from the RTL into `doc/registers.md` by `make registers`, the rest of the logic is described in `doc/notes/rtl-logic.md`, and its sequencer in `doc/notes/rtl-seq.md`. The start-up sequence is in `doc/startup.md`, the datasheet in `doc/datasheet.md`, and the packaged model for chip simulation in `model/sv/` (`doc/notes/packaged-model.md`). The logic library is built with `ngspice vlnggen` and a corrected copy of ngspice's Verilator shim, because the installed one loses port bits above 31 (see `doc/notes/rtl-shim.md`).
