# SAIRO

SAIRO is an eight-phase ring-DCO bang-bang digital PLL on ASAP7 FinFETs at 0.7 V. It multiplies a 250 MHz reference by an integer N from 12 to 16 to give 3.0 to 4.0 GHz, and its eight phases clock the samplers of four receiver lanes. The loop gains are calibrated in the background by P/I-path gain co-optimization (PICO): one sign-sign LMS accumulator moves the proportional gain until the detector's output has zero autocorrelation at a lag of one reference period, and a second, 64 times slower, moves the integral gain until the autocorrelation at two periods is zero.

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
| `sairo_top` | `ip/sairo_top.sp` | The analog blocks wired together; the logic joins in the loop deck |
| logic | `rtl/` | Loop filter with the acquisition gear, PICO, MASH 1-1, start-up sequencer with band and integral search, lock and loss-of-lock detection, missing-reference detector, register block, co-simulation wrapper |

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads, no layout), from one whole `signoff run signoff/sairo.toml` on this machine on 2026-12-20, at the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, -40 °C).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | at most 3.0 | 2.288 | 2.230 | 2.279 | dco |
| Highest band frequency (GHz) | at least 4.0 | 5.706 | 4.968 | 6.023 | dco |
| Least band overlap (% of a step) | at least 25 | 122.4 | 116.6 | 124.0 | dco |
| Band step near 4 GHz (MHz) | | 55.7 | 40.2 | 62.0 | dco |
| Integral LSB and range near 4 GHz (MHz) | | 0.49, 124 | 0.34, 87 | 0.55, 140 | dco |
| P unit (ppm), static | | 15.6 | 13.6 | 17.7 | dco |
| Mean shift over kpen codes (ppm) | | 7.0 | 6.2 | 13.2 | dco |
| Ring starts from the latched state and from cold | all | yes | yes | yes | dco |
| `vr` and DCO current at 4 GHz | | 0.433 V, 6.1 mA | 0.455 V, 5.8 mA | 0.422 V, 7.1 mA | dco |
| Divider miscounts, N = 12 to 16 at 4.4 and 3.0 GHz | 0 | 0 | 0 | 0 | div |
| Lock error over the last 20 cycles, less the BBPD offset (ps) | at most 10 | 6.38 | 6.61 | no figure | loop |
| Start error of the loop run (ps) | at least 30 | 36.0 | 36.0 | no figure | loop |
| Reference spur at 4.0 GHz (dBc) | at most -35 | -66.3 | -70.0 | no figure | loop |
| BBPD offset, from its own runs (ps) | | 14.8 | 18.1 | no figure | loop |
| Reference edge to `bbq` (ps) | | 57.9 | 77.7 | no figure | loop |
| `kp` and `ki` at the end of the loop run | | 64, 64 | 64, 64 | no figure | loop |
| CPU of the 40-cycle transistor run (min) | | 18.2 | 17.8 | no figure | loop |

The whole transistor loop locks at tt and ss from a 36 ps start error. It takes about ten cycles in the acquisition gear, then holds a bang-bang limit cycle whose mean sits about 4 ps ahead of the BBPD offset measured on its own. In the loop the detector's inputs come from the counter rather than from bench sources, which is the likely cause, not yet measured. `kp` starts at its ceiling of 64 and stays there, and `ki` does not move in 40 cycles. At ff the loop run stopped at 34 ns with a time step too small, so that corner has no loop figure yet.

![Lock transient](doc/plots/lock_transient.png)

![Tuning curves](doc/plots/tuning_curves.png)

The open items, with their reasons, are in `signoff/pending`, which `make test` prints.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below on its path:

```
make        # builds the logic library and runs the whole transistor loop at typical
make test   # builds everything, runs the unit tests and the whole sign-off run
```

`make beh` runs the behavioural loop (Verilog-A oscillator, XSPICE divider and detector, the real logic), and `make plots` redraws the PNGs in `doc/plots/` from the last runs.

The project needs ngspice 45 with XSPICE and `d_cosim`, Verilator, OpenVAF, Tcl with tcllib, Python 3 with matplotlib for the plots, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification's limits in `signoff/sairo.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The logic's registers are described in `doc/notes/rtl-logic.md` and its sequencer in `doc/notes/rtl-seq.md`. The logic library is built with `ngspice vlnggen` and a corrected copy of ngspice's Verilator shim, because the installed one loses port bits above 31 (see `doc/notes/rtl-shim.md`).
