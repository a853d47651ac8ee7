# Packaged model

The packaged model is SAIRO for a chip-level simulation. Its top, `sairo_pll`, has the IP's pins and instantiates the loop logic `sairo_core` from `rtl/` unchanged, closed around four real-number blocks: the ring DCO with its current DAC and P bank, the divider, the ripple counter for the band search and the bang-bang detector. The blocks follow the equations of the loop model (`model/loop.py`) with the numbers that the model bench measures at each corner, so the register behaviour, the start-up sequence and the loop dynamics are those of the loop model. It is noiseless and starts the same way every run.

## Files

| File | Contents |
|---|---|
| `model/sv/sairo_pll.sv` | top with the IP's pins |
| `model/sv/sairo_model_dco.sv` | DCO: band, DAC code with the `vr` lag, P bank, `ph[7:0]` |
| `model/sv/sairo_model_div.sv` | prescaler by 2 or 3 and counter by M, N = 2M + sw, held by `div_rst` |
| `model/sv/sairo_model_fcount.sv` | ten-bit ripple counter of the prescaler, `fc_en` and `fc_clr` |
| `model/sv/sairo_model_bbpd.sv` | detector: `bbq` at the reference edge with the corner's offset, `bb` retimed on the falling edge |
| `model/sv/sairo_model_corner.sv` | package `sairo_model_corner`, which includes one corner header |
| `model/sv/sairo_corner_tt.svh`, `_ss.svh`, `_ff.svh` | corner numbers, generated |
| `model/sv/tb_sairo_pll.sv` | example testbench |
| `model/sv_params.py` | generator of the corner headers |
| `model/sv/compare.py` | comparison with the loop model, used by the test |

The logic comes from `rtl/sairo_core.sv`, `sairo_regs.sv`, `sairo_seq.sv`, `sairo_dlf.sv`, `sairo_pico.sv` and `sairo_dsm.sv`.

## Use

The model is written for Icarus Verilog 13 (`iverilog -g2012`). The corner is chosen with a define, `SAIRO_CORNER_SS` or `SAIRO_CORNER_FF`, and tt is taken when neither is given. The package file must come before the blocks, and the include path must hold `model/sv`:

```
iverilog -g2012 -DSAIRO_CORNER_SS -I model/sv -s tb_sairo_pll -o tb_sairo_pll.vvp \
  model/sv/sairo_model_corner.sv model/sv/sairo_model_dco.sv model/sv/sairo_model_div.sv \
  model/sv/sairo_model_fcount.sv model/sv/sairo_model_bbpd.sv model/sv/sairo_pll.sv \
  rtl/sairo_core.sv rtl/sairo_regs.sv rtl/sairo_seq.sv rtl/sairo_dlf.sv rtl/sairo_pico.sv \
  rtl/sairo_dsm.sv model/sv/tb_sairo_pll.sv
vvp -n tb_sairo_pll.vvp
```

Every model file carries `timescale 1ns/1fs`. The DCO keeps its phase in real seconds and only rounds each event to the femtosecond, so the rounding never accumulates. The example resets the PLL, waits for lock at N = 16, measures the output frequency over 64 reference cycles and the spacing of the eight phases, reads STATUS, writes N = 15 to CTRL and waits for the relock. At ss it locks after 520 reference cycles (2.08 µs) and again after 505, at 3.99999 and 3.74999 GHz, in about 0.8 s of CPU.

A header is made from a corner's `blocks.json` with

```
python3 model/sv_params.py BLOCKS CORNER model/sv/sairo_corner_CORNER.svh --source "RUN"
```

where RUN names the run that measured the blocks. The committed headers come from the model bench of the whole CI run at 79009ef (schematic). The generator fills the bands without a measured row as the loop model does, extrapolated along the nearest measured bands, and marks them in the header.

## Pins

| Pin | Direction | Width | Description |
|---|---|---|---|
| `ref_clk` | in | 1 | 250 MHz reference (`ref` is a keyword of SystemVerilog) |
| `rst_n` | in | 1 | synchronous reset of the logic, active low, two reference edges or more |
| `strap_band`, `strap_integ` | in | 6, 8 | reset values of the band and integral presets |
| `strap_kp`, `strap_ki` | in | 7, 10 | reset values of the PICO gains |
| `strap_mode`, `strap_n`, `strap_skip` | in | 2, 5, 1 | reset mode, N and start without band search |
| `reg_we`, `reg_addr`, `reg_wdata` | in | 1, 3, 16 | register write port, taken at the rising reference edge |
| `reg_rdata` | out | 16 | register read data, one cycle after the address |
| `ph` | out | 8 | the eight phases, `ph[k]` k/8 of a period after `ph[0]` |
| `lock`, `lol`, `ref_missing` | out | 1, 1, 1 | lock, loss of lock, reference stopped |
| `cal_done`, `cal_failed`, `kp_at_ceiling` | out | 1, 1, 1 | PICO's state |

The register map is that of `sairo_regs`. For observation, `u_dco.freq_hz` holds the DCO frequency over the current reference cycle, `u_dco.cycles()` its cycles since the start, and the logic's internal outputs (`state`, `code`, `word`, `kp`, `ki`, `gear`) are nets of `sairo_pll`.

## What is modelled

| Block | Model |
|---|---|
| DCO | f = f0(band) + (f255(band) - f0(band)) code / 255, with code = 16 units of `ith` + `ibin`, from the corner's tuning rows |
| DAC lag | the mean of the `vr` low-pass over each reference cycle, f + (v - f) α, with v ← f + (v - f) β, β = exp(-T/τ), α = (τ/T)(1 - β) |
| P bank | the period stretched by `kpen` p fref, longer when `bbq` is set, so the divider edge moves by `kpen` p in a reference cycle |
| phases | `ph[k]` rises at k/8 of the DCO phase, `ph[k+4]` is its complement |
| divider | counts `ph[0]`, rises every N cycles and falls N/2 cycles later, both `div_delay_s` late; after `div_rst` it loads on the first rising `ph[0]` and first rises N cycles later |
| counter | counts M prescaler edges a divider period while `fc_en` is high, cleared while `fc_clr` is high |
| detector | `bbq` is the divider's level at the reference edge plus `bbpd_offset_s`, `bb` takes it at the falling edge |

The DAC code is read one femtosecond after the reference edge, once the logic's flops have taken it. The DCO starts at phase zero at the first reset edge that gives it known codes, because `bias_en` is tied high in the logic.

Left out:

- noise of every kind (ring, detector, reference, modulator beyond its own codes);
- supply and temperature, so the frequency drifts of the drift rows are absent and a corner is fixed at compile time;
- the phase buffers, their delay and duty cycle, and the spacing mismatch of the ring;
- the detector's clock-to-output (`ref_to_bbq_s`), since the loop model has none;
- the bias start-up, current and power.

## Comparison with the loop model

`make packaged-test` (the fragment `tests/packaged/packaged.mk`) runs `tests/packaged/tb_compare.sv` at ss, which resets the model with the ss presets, N = 16 and the loop model's reset gains (kp = ki = 64), runs 1700 reference cycles with a 10 ps reference phase step after edge 1600, and writes every reference edge and divider edge to a trace. `model/sv/compare.py` then runs the loop model on the same inputs, `tests/cases/packaged/blocks_ss.json` and `noise_ss.json`, copies of the ss model bench outputs of the whole CI run at 79009ef, with every noise source set to zero:

- Lock from reset. The loop model runs `loop.Acquisition` around the logic port from reset with the bench's DCO phase at the divider release and the bench's prescaler phase at the last reset edge, so the band and integral searches read the same counts. Both lock times are judged by `run.lock_time` over 1500 cycles, from the edge differences and the lock flag. They must agree within 20 cycles, and the band and integral word at edge 1500 within 4 LSB.
- Phase step. The logic port is replayed through edge 1600 on the bench's own `bb`, counts and divider falls, and must equal the bench's logic at every edge. The loop model then continues from the bench's edge difference and DAC lag state with the moved reference. The edge differences of both are compared from the step until the loop model's decision first changes, as the loop bench's agreement rows judge them, and the largest difference must stay within 5 % of the step.

The tolerances rest on the one systematic difference between the two. The packaged DCO takes a new code at the reference edge and runs its P bank in the first cycle after the divider release, where the loop model moves the code at the divider edge and leaves that P step out. Through the pull-in, with the edge 100 ps or more from the reference, this adds up to 0.5 to 1.3 ps. Near the end of the gear one decision can then differ, which moves the end of the gear by a few cycles. The step response starts from the same state in both, so it differs only by the switching time of the code within the cycle.

Figures of the test at ss (packaged model, Icarus, and loop model, with the ss blocks of the whole CI run at 79009ef, schematic):

| Figure | Packaged model | Loop model | Limit |
|---|---|---|---|
| start phase at the divider release | 0.866 | 0.866 (taken from the bench) | |
| lock from reset, cycles | 515 (2.06 µs) | 515 | within 20 |
| band, integral word at edge 1500 | 32, 172.375 | 32, 172.374 | band equal, word within 4 LSB |
| counts read in the searches that differ | 0 | | |
| phase step, largest difference | 0.19 % of 10 ps over 26 cycles | | 5 % |

The whole target takes about 6 s of CPU on one core, with the unit tests of the measurement code and the generator.

The test applies two planted bugs (`tests/cases/packaged/bug_*.patch`) to a copy of `model/sv` and expects a failure from each:

| Bug | Lock, cycles (packaged, loop) | Band, word at edge 1500 | Phase step | Result |
|---|---|---|---|---|
| DCO tuning gain doubled | 496, 481 (within 20) | 31, 142.98 against 32, 172.38 | 19840 % | fails on the word and the step |
| detector sign reversed | 1160, 562 | 33, 57.25 against 32, 172.36 | the slew never ends | fails on all three |

The doubled gain alone moves the lock time by only 15 cycles, since the searches find other codes for the same frequency and the gear's P bank does most of the pull-in. The word and the step catch it.

By hand, the same comparison was run at tt, ss and ff with the CI run's blocks and with kp and ki presets from 16 to 127 and 16 to 200 (45 runs). The step stayed within 0.82 % in every run. The lock times agreed within 3 cycles in 44 runs. At tt with kp = ki = 16, one decision at the end of the gear left the loop model's word one LSB higher than the packaged model's. With that little gain the loop model's edge then drifted by 10 ps and it lost lock in the lock window and reacquired, so it locked 76 cycles later (573 against 497). A correct model can therefore differ by a whole reacquisition at low preset gains, and the test uses the reset gains, where no run differed by more than 3 cycles.
