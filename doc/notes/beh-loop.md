# Behavioural loop

The behavioural loop closes the real logic library (`build/cosim/sairo_cosim.so`) around a Verilog-A DCO and an XSPICE divider and BBPD. `tb/loop_beh.tcl` writes the deck with the procs in `tb/lib/beh.tcl`, compiles `va/sairo_dco_beh.va` with OpenVAF into `build/va/` when the source is newer, and runs ngspice in `build/beh/` (or `$SIGNOFF_DIR/beh`). Run it by hand from the project root with `tclsh tb/loop_beh.tcl`.

## Deck

| part | instances | notes |
|---|---|---|
| reference | `Vref` PWL, 250 MHz, 20 ps edges, then `Aref` adc_bridge to `clk` | edges are written one by one, so a phase step is a shift of the later ones |
| reset | `Vrst` low over the first reference edge, through the same adc_bridge to `rst_n` | the first edge (10 ps) loads the straps |
| logic | `Alogic` d_cosim, straps from `d_pullup`/`d_pulldown` nodes `one` and `zero` | both vectors MSB first |
| DCO | `Atuning` dac_bridge (10 ps ramps) on band, ith, ibin, kpen and bbq, then `Ndco` | inputs are read linearly between 0 and vdd |
| divider | `Ack` adc_bridge on ph0, `Anext` d_genlut and six d_dff | full-rate counter, N = 2M + sw from the logic's `m` and `sw` |
| BBPD | `Abbq` d_dff on the rising `clk`, `Abb` d_dff on `~clk` | bbq reaches the DCO about 3 ps after the edge |

Every XSPICE delay is 1 ps except the logic's own, which is 30 ps, a kit flop's clock-to-output, as in the transistor loop. A d_dff adds its `clk_delay` and its `rise_delay`, so a flop is 2 ps.

## Logic hook-up

d_cosim hands its first input to the top bit of `din` and drives its first output from the top bit of `dout`, so both port lists are written MSB first. The layout of the two vectors (`din[52:0]`, `dout[60:0]`) is in `doc/notes/rtl-cosim.md`. `kp` is not in `dout`, so the deck reads it from `kpen` after the gear.

Strap bits are the nodes `one` and `zero`, MSB first (N = 16 is `one zero zero zero zero`). With `in_low` equal to `in_high` the adc_bridge never gives an unknown state, which the Verilator shim would drop. At the end of every run `beh::loop` reads N and the band back from dout and fails when they differ from the straps, which catches a library built with the stock shim (see `rtl-shim.md`) or a port list in the wrong order.

The DCO instance:

```
Ndco <a_band5..0> <a_ith14..0> <a_ibin3..0> <a_kpen6..0> a_bbq ph0 ph4 sairo_dco_beh
+ f0=2.2e9 fband=55e6 flsb=0.5e6 punit=13 phase0=-0.209389 vlogic=0.7 swing=0.7
.model sairo_dco_beh sairo_dco_beh
```

The frequency is `(f0 + fband*band + flsb*code) * (1 - 1e-6*punit*kp*(bbq - 0.5))`, with code = 16 times the ith count plus ibin. An enabled P unit slows the ring while bbq is 1, and a disabled unit adds nothing, as if parked half on. The tuning values are instance parameters to be fitted per corner.

## Start

The straps are band 32 and integer code 79, so with the fraction at one half the DCO starts at 3.99975 GHz, 62.5 ppm below 4.0 GHz. The code is rounded down on purpose, so the offset has a known sign. Until the first reference edge loads the straps, dout is zero and the DCO runs at f0 for about 17 ps. The start phase gives that back, and the counter is preset so that it wraps at the DCO's first rising edge.

## Results

The runs below predate the acquisition gear's present rules and were judged against the run's own mean. `make beh` now runs kp 64 and ki 64 and judges its lock figure against the detector offset, for the reason in `beh-loop-gains.md`. Both runs are `tclsh tb/loop_beh.tcl` at N = 16, kp = 16, ki = 4, mode 0, 2 ps maximum step, with the real logic library.

| figure | value | run |
|---|---|---|
| `beh.start_err_ps` | 50.5 ps | lock, 40 cycles |
| `beh.lock_err_ps` (last 20 edges, less their mean of 4.0 ps) | 1.5 ps | lock |
| bb over the last 20 edges | `10001000001001000100`, 5 ones | lock |
| gear | shifts down at edge 19 | lock |
| kp, ki at the end | 16, 4 | lock |
| `beh.step_peak_ps` | -10.1 ps | step, 60 cycles, +10 ps after edge 20 |
| `beh.step_slew_ps` | 0.663 ps a cycle, back in 16 edges | step |
| slew expected from kp = 16 and the 62.5 ppm offset | 0.666 ps a cycle | step |
| CPU (ngspice transient) | 6.1 s for 160 ns, 11.9 s for 240 ns | lock, step |

The whole script takes about 30 s, a third of it reading the wrdata tables. The step run writes `build/beh/step/edges.txt` (cycle, reference edge, edge error, bb, kp).

The slew is the P path alone: kp = 16 units move the edge 0.416 ps a cycle while bbq holds, and the DCO's offset adds 0.25 ps. Rounding the code up instead gives a DCO 62.5 ppm fast, bb mostly 1 in lock and a slew of only 0.17 ps a cycle after the same step. The integral path (ki = 4) moves the frequency by about 0.12 ppm a cycle, so it takes hundreds of cycles to remove either offset.

## Limits

- The adc_bridge acts at the first time point past a crossing. The time points sit on the 2 ps grid of the maximum step, so the divider's edges and the edge errors are quantized to 2 ps, and this sets the limit cycle seen in `lock_err_ps`. With a 0.5 ps step the same step run gave a slew of 0.666 ps a cycle, back in 14 edges, at 36 s of CPU for 240 ns.
- bbq switches the P term about 3 ps after the reference edge, where the transistor BBPD takes about 100 ps.
- The divider is a full-rate counter, not the prescaler and counter.
