# Logic in ngspice through d_cosim

The logic reaches ngspice as a shared library that the XSPICE model `d_cosim` loads. `make cosim` builds `build/cosim/sairo_cosim.so` with `ngspice vlnggen` from `rtl/sairo_cosim.v` and the core sources. The wrapper has one input vector `din[52:0]` and one output vector `dout[60:0]`, and ties the core's register port inactive, so the logic runs from its straps. vlnggen names the library after the first `.v` file on its command line, which is why the wrapper is a `.v` file.

A clean build takes about 20 s on one core (Verilator and g++ without `-march`). `make cosim-smoke` runs `tests/rtl/cosim_smoke.sp` against the library.

## Vectors

`din`, LSB first:

| bits | signal |
|---|---|
| 0 | `clk` (buffered reference) |
| 1 | `rst_n` |
| 2 | `bb` |
| 12:3 | `cnt[9:0]` |
| 18:13 | `strap_band[5:0]` |
| 26:19 | `strap_integ[7:0]` |
| 33:27 | `strap_kp[6:0]` |
| 43:34 | `strap_ki[9:0]` |
| 45:44 | `strap_mode[1:0]` |
| 50:46 | `strap_n[4:0]` |
| 51 | `divclk` |
| 52 | `strap_skip` |

`dout`, LSB first:

| bits | signal |
|---|---|
| 6:0 | `kpen[6:0]` |
| 12:7 | `band[5:0]` |
| 27:13 | `ith[14:0]` |
| 31:28 | `ibin[3:0]` |
| 35:32 | `m[3:0]` |
| 36 | `sw` |
| 37 | `fc_en` |
| 38 | `fc_clr` |
| 39 | `bias_en` |
| 49:40 | `ki[9:0]` |
| 50 | `gear` |
| 51 | `div_rst` |
| 52 | `lock` |
| 60:53 | `word[19:12]` |

`kp` is not in `dout`. After the gear, in calibrate or track mode, `kpen` equals `kp`.

## Model lines

These lines are the ones the smoke deck runs. `{vdd}` is the deck's supply parameter, so the thresholds follow the corner.

```
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sairo_logic d_cosim(simulation="/abs/path/build/cosim/sairo_cosim.so" delay=30p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                            t_rise=20p t_fall=20p)
```

The smoke deck runs in `build/cosim` and gives `simulation="./sairo_cosim.so"`. A bench that runs elsewhere must give the absolute path, because `d_cosim` opens a relative path from the working directory.

The instance lists its bits MSB first. `d_cosim` hands its first input to `din[52]` and its first output comes from `dout[60]`:

```
alogic [d52 d51 ... d1 d0] [q60 q59 ... q1 q0] sairo_logic
```

The full instance, with one `adc_bridge` vector per field and one `dac_bridge` vector per output group, is in `tests/rtl/cosim_smoke.sp`. The unused `cnt` and `divclk` bits are bridged from ground there.

## Delays

Every XSPICE delay is set, because the defaults of 1 ns add a quarter of a reference cycle to the loop. The `d_cosim` delay is 30 ps, a kit flop's clock-to-output. It must stay above the largest time step of any bench that loads the library: with 1 ps under a 2.5 ps step, every reference edge gave "XSPICE time is behind vtime" and the ff transistor loop stopped on a time step too small.

The smoke deck measures 46 ps from the clock crossing `vdd`/2 at 29 ns to the `gear` output crossing it (10 ps maximum step). This is 1 ps in the input bridge, 30 ps in `d_cosim`, 10 ps of the 20 ps output ramp, and up to one time step from the input bridge.

A bench whose DCO can reach an edge within 31 ps of the first reference edge must not take the divider's N from `m` and `sw`, which are still 0 then. The behavioural deck takes N from the strap nodes for that reason.

## What the smoke deck checks

Straps: band 0x2a, integ 0x93, kp 21, ki 300, mode 0, N 13, skip set. `bb` alternates every cycle from reset release, so the gear closes at its fourth change.

| quantity | time | expected |
|---|---|---|
| `ibin`, `ith[8]`, `ith[7]` in reset | 10 ns | 3, 1, 1 (code 0x93) |
| word integer part in reset | 10 ns | 147 |
| word after the first gear edge (`bb` = 1) | 15 ns | 146 |
| word after the second (`bb` = 0) | 19 ns | 147 |
| `band`, `m`, `sw` | 27 ns | 42, 6, 1 (N = 13) |
| `bias_en`, `fc_clr`, `fc_en`, `div_rst`, `lock` | 27 ns | 1, 1, 0, 0, 0 |
| `ki` | 27 ns | 300 |
| `gear`, `kpen` in the gear | 27 ns | 1, 127 |
| `gear`, `kpen` after the fourth `bb` change | 31 ns | 0, 21 |
| clock to `gear` output delay | 29 ns edge | 30 to 80 ps |

Every result starts at -1 before its `meas`, so a failed measurement is counted as a failure. The deck ends with `cosim_smoke_failures = N`, and the make target passes only on 0.
