# Lowest band above 3.0 GHz at slow, cold and passives low

The bias sets the DAC current as the gate-source voltage of `Nref` over `Rref`. Slow devices and -40 °C raise that voltage, and resistors 15 % low raise the current again, so every DAC cell carries more than at any locked corner. The base cell, sized for the locked corners, then ran band 0 at integral zero above 3.0 GHz. The ss corner pairs slow devices with passives 15 % high, and the crossing runs paired passives 15 % low with slow devices only at 125 °C, so neither showed it.

## Fault

We added the crossing `ss_cold_passives_low` (ss, 0.665 V, -40 °C, `rscale` = `cscale` = 0.85) to `tb/crossings.toml` and ran the dco bench there on the circuit as it was (`make build/crossings/dco-ss_cold_passives_low.rc`, schematic):

- `f_low_ghz` 3.0515 against at most 3.0, with `f_high_ghz` 6.479 and `overlap_pct` 115.5;
- the latched start failed, because the bias had not started within the 4 ns run (below), so the bench exited with an error and no row of it was judged.

## Range over every crossing

The DC tables of the dco bench (the bare ring with `vr` from a source, and the DAC against `vr`) give band 0 at integral zero and band 63 at integral 255 where the DAC current meets the ring's. We ran them at every combination of ss, tt and ff, 0.665 and 0.735 V, -40, 25 and 125 °C, and passives 15 % low and high (36 crossings, a scratch bench outside the project), with the base current scaled. The bare ring runs about 1 % above the loaded one.

| Base | Worst band 0 | at | Worst band 63 | at |
|---|---|---|---|---|
| 3600 fins | 3.067 GHz | ss, 0.665 V, -40 °C, passives low | 5.089 GHz | ss, 0.665 V, 125 °C, passives high |
| 3000 fins | 2.762 GHz | the same | 5.058 GHz | the same |

Every scale of the base moved band 0 by about 90 MHz for each 5 %, and band 63 by about 6 MHz. With 3000 fins the lowest `vr` at band 0 is 0.22 V (ff, 0.735 V, 125 °C, passives high), where the ring still runs at 2.38 GHz.

## Fix

- `Nbase` went from 3600 to 3000 fins, which keeps band 0 at integral zero under 2.8 GHz at every crossing. The 4 GHz codes move up by about two bands, and the top of the range keeps about 1 GHz.
- The same crossing showed two faults of the bias, which followed from the slower servo of the supply work. Both are mended in `sairo_bias`:
  - Start-up. The start-up pulled `vbp` down only to about 0.49 V, and the copy then charged `Cfollow` from that small current, so `vbp` settled 6.1 ns after the enable at this crossing and 8.0 ns at `ss_cold` (bias bench, schematic, with the base already cut). `Nlift` and `Nlift_en` now lift `follow` towards a threshold under `vdd` while the start-up inverter is high, and the bias settles within 0.75 to 1.31 ns at tt, ss, ff and the five crossings.
  - Disable. With the enable low the DAC kept 5.3 mA at this crossing, with `vbp` at 0.42 V, because the 16-fin `Nnoff` could not outpull the copy. At 64 fins the DAC leaks 0.6 to 0.7 µA at -40 °C and up to 460 µA at 125 °C (the DAC cells' leakage with `vbp` a few mV under `vdd`).
- The dco bench's runs from the operating point failed to find it for a few codes at slow and cold ("Transient op failed", trouble on `band5`), for example band 9 at integral 0 at `ss_cold`. Every normal run now starts its operating-point search at the bias point of the DAC table (`.nodeset`), and a run whose operating point still fails is run again without it, from that bias point with `vr` and the ring preset.

- With the start-up lift, the operating point of `sairo_bias` alone failed at ff and that of a block run at the far temperature (-40 °C) at ss, in the whole run at 2945fdd. The loop and power benches now take `vbp` from the bias point of the DAC table, whose DC sweep found it at every corner and crossing, and the block runs use that point as `.nodeset`.
- In the next whole run the loop model lost lock once in the temperature ramp at ff, a fault of the model's divider phase that the moved 4 GHz codes brought out (note "Divider phase in the loop model").

## Bias attempts

| Attempt | Change | Result (bias bench at tt, ss, ff and the five crossings) |
|---|---|---|
| 1 | `Nlift` 4 and 16 fins (a copy of the bias deck at `ss_cold` and this crossing) | settled about 5 and 3 ns after the enable at `ss_cold` |
| 2 | `Nlift` 64 fins, `Nnoff` 64, input buffer 8 fins, true-enable inverter 4 fins | stopped at ff with "Timestep too small" on `en` at the enable edge |
| 3 | input buffer back at 4 fins | stopped the same way at tt and at this crossing |
| 4 | true-enable inverter back at 1 fin | ran at all eight corners, kept |

The `en` stops match the one of the note "Bias stayed on after the enable fell", which appeared when `Npoff` grew. The bench drives `en` through 200 ohm, and we did not trace the cause further.

## Runs after the fix

Schematic, `signoff sim tb/crossings.toml dco --corner ss_cold_passives_low,ss_cold`:

| Crossing | `f_low_ghz` | `f_high_ghz` | `overlap_pct` | Start failures |
|---|---|---|---|---|
| `ss_cold_passives_low` | 2.7479 | 6.4629 | 115.5 | 0 |
| `ss_cold` | 2.2084 | 6.0790 | 118.2 | 0 |

The crossing runs of every block at all five crossings are in the note "Crossing runs".
