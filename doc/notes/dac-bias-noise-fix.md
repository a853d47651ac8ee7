# Lower DAC and bias noise

The bias diode is now 20 times larger against the DAC, and the pass devices of the band cells are 32 times larger, so the mirrored noise of the bias and the on-resistance noise of the selected band switches each fall by 12 dB or more, and the DAC's noise on `vr` falls by 11 to 12 dB at tt. The operating point is unchanged: every DAC fin still carries 1.22 uA at the same `vbp`, so the band and integral tuning stay where they were.

## Design

```
   vdd ---+--------------+--------------+
          |              |              |
       Npdiode        Npcopy          Npoff
       2560 fins      512 fins        gate en_t
       gate vbp       gate vbp          |
          |              |              |
   vbp ---+--------------)--------------+
    |     |              |
    |  Nfollow        follow ---- Nnoff to vss, gate en_b, 16 fins
    |  640 fins          |
    |  gate follow     Nref 368 fins
    |     |            gate res
    |    res             |
    |     |             vss
    |   Rref 95 ohm
    |     |
    |    vss
    |
    +--- Nng5..Nng0, gate band bit, 1024..32 fins --- gate5..gate0 --- band cells, 3520..110 fins
    |                           Npg5..Npg0 pull gate5..gate0 to vdd while the bit is low
    |
    +--- base and integral cells, gates on vbp
```

| Device | Before | After | Reason |
|---|---|---|---|
| `Npdiode` | 128 fins | 2560 fins | mirror ratio from about 37 to 1.9 at the tt codes, the noise it sends to `vr` falls with the ratio |
| `Rref` | 1.9 kohm | 95 ohm | the same 0.30 V over it gives the diode's 3.1 mA |
| `Nfollow` | 32 fins | 640 fins | carries the resistor current at the same density |
| `Npcopy`, `Nref` | 128, 92 fins | 512, 368 fins | four times larger, which cuts their share of the noise by 4 for a fifth of the diode's current |
| `Nnoff` | 2 fins | 16 fins | must sink more than the larger copy supplies, or the bias stays on after `en` falls |
| `Npe1`, `Nne1` | 1 fin | 4 fins | drive the larger `Nnoff` |
| `Nng5` .. `Nng0` | 32, 16, 8, 4, 4, 4 fins | 1024, 512, 256, 128, 64, 32 fins | one fin for every 3.4 cell fins, so the on-resistance noise of a selected band switch sits under the bias noise |

The bias draws 3.1 mA in the diode and 0.62 mA in the copy branch, against 0.31 mA before. At tt the bias and DAC draw 9.48 mA instead of 6.10 mA with the DAC into a held `vr` (operating point of `sairo_bias` and `sairo_idac`, band 24, integral 157), so the fix costs 3.38 mA, or 2.4 mW at 0.7 V. The dco bench gives the same rise in the supply current of the DCO with its bias at each corner (below).

A band cell's NMOS pass device is in triode with almost no voltage across it. Its channel noise appears on the cell gate as 4kT times its on-resistance, and the cell turns that into current noise on `vr`. The on-resistance is about 19 kohm a fin at tt and 32 kohm a fin at ss (with the gate at `vdd` and the channel near `vbp`), since the NMOS has only 0.2 to 0.25 V of drive. A slvt PMOS pass device would have half that resistance a fin, but it needs an inverted band bit, so we kept the NMOS and made it larger. The charge that a band cell's gate returns to `vbp` when its bit rises is set by the cell, not by the switch, and the settling runs below show it.

## Why there is no low-pass on vbp

A series resistor into the cell gates with a capacitor to `vdd` would filter the bias noise above its corner only. After `en` rises, `vbp` moves by about 0.2 V and must come within 1 mV within the sequencer's 128 ns, which takes a time constant under about 24 ns (ln 200 time constants), so the corner must lie above about 7 MHz. At 1 MHz such a filter removes nothing, and its resistor, which must be well above the diode's 1/gm of some 10 to 20 ohm (estimated) to act at all, adds 4kTR of gate noise below the corner. Above the corner it would help the jitter, but the noise bench reads the DAC's white density at 100 MHz and applies it at every offset, so a corner between 1 and 100 MHz would show as a gain at 1 MHz that the circuit does not have. We left `Cvbp` at 2 pF to `vss`.

## Noise

A `.noise` run of `sairo_bias` and `sairo_idac` alone (band 24, integral 157, `vr` held at 0.433 V through a 10 mOhm clamp, tt, schematic) gives the current noise into `vr` in A^2/Hz:

| Group | Before, 1 MHz | Before, 100 MHz | After, 1 MHz | After, 100 MHz |
|---|---|---|---|---|
| Bias (`sairo_bias`) | 7.3e-20 | 5.0e-20 | 4.2e-21 | 3.8e-21 |
| Band switches | 4.8e-20 | 4.5e-20 | 1.5e-21 | 1.5e-21 |
| DAC cells | 1.2e-21 | 1.1e-21 | 1.2e-21 | 1.1e-21 |
| Total | 1.22e-19 | 9.5e-20 | 6.9e-21 | 6.4e-21 |

The total falls by 12.5 dB at 1 MHz and 11.7 dB at 100 MHz. The same run at ss and ff (band 24, integral 157, `vr` at 0.455 and 0.423 V) gives 12.3 and 12.6 dB at 1 MHz, and 10.5 and 12.3 dB at 100 MHz. The largest sources left at tt are the diode (2.5e-21 at 100 MHz), `Nng4` (1.0e-21) and `Rref` (0.7e-21), so the bias still gives more than half of what remains. Before the change the bias noise rolled off between 1 and 100 MHz (the diode's 1/gm with the 2 pF and the cell gates), so the bench, which reads the white part at 100 MHz, put the old DAC noise about 1 dB low at tt and 2 dB low at ss. With the larger diode that roll-off lies far above 100 MHz.

The noise bench (`signoff sim signoff/sairo.toml noise --corner tt`, and `ss`, `ff` with `--out build/signoff_ss` and `--out build/signoff_ff`) gives, at 1 MHz from 4.0 GHz:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Band, integral code | 24, 157 | 24, 157 | 32, 149 | 32, 148 | 22, 141 | 22, 141 |
| DAC and bias, thermal (dBc/Hz) | -81.6 | -92.90 | -82.8 | -92.79 | -81.7 | -93.44 |
| DAC and bias, flicker (dBc/Hz) | -93.5 | -104.12 | -93.9 | -104.46 | -94.4 | -105.13 |
| Stage NMOS / PMOS, thermal (dBc/Hz) | -105.0 / -105.7 | -106.31 / -106.00 | -102.9 / -102.7 | -103.72 / -103.34 | -106.7 / -108.4 | -108.21 / -108.27 |
| Latch NMOS / PMOS, thermal (dBc/Hz) | -101.8 / -103.0 | -101.66 / -103.27 | -100.3 / -101.7 | -100.45 / -102.02 | -103.5 / -104.3 | -103.09 / -104.55 |
| Total (`ring_pn_1mhz_dbc`) | -81.2 | -91.33 | -82.2 | -90.78 | -81.4 | -92.14 |
| `ring_white_s2_per_s` | 4.45e-16 | 4.23e-17 | 3.47e-16 | 4.80e-17 | 4.34e-16 | 3.54e-17 |
| rms a reference cycle (ps) | 1.33 | 0.41 | 1.18 | 0.44 | 1.32 | 0.38 |
| 1/f^3 corner, whole DCO (kHz) | 66 | 89 | 80 | 89 | 54 | 79 |

The before columns are the results section of the noise budget note. The DAC and bias thermal term falls by 11.3 dB at tt, 10.0 dB at ss and 11.7 dB at ff, and it still leads the budget, 7.7 to 9.7 dB over the largest ring group. The ring's own terms moved by up to 1.5 dB, which we did not trace. The ring devices' thermal terms add up to -97.9 dBc/Hz at tt, a white-FM coefficient of about 1.0e-17 s^2/s, so the whole DCO now sits about 4 times over the ring alone, against about 40 times before. The loop model with these coefficients puts the jitter optimum under the 25 MHz row (section Loop).

## DCO

Schematic, from the dco bench (`signoff sim signoff/sairo.toml dco --corner tt`, and `ss`, `ff`, each with its own `--out`), against the figures in the DCO design note (section Results) before the change:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_ghz (at most 3.0) | 2.288 | 2.288 | 2.230 | 2.230 | 2.279 | 2.280 |
| f_high_ghz (at least 4.0) | 5.706 | 5.706 | 4.968 | 4.969 | 6.023 | 6.023 |
| overlap_pct (at least 25) | 122.4 | 122.8 | 116.6 | 118.2 | 124.0 | 123.8 |
| band_step_mhz | 55.65 | 55.56 | 40.18 | 39.86 | 62.04 | 61.78 |
| int_lsb_mhz | 0.485 | 0.4854 | 0.341 | 0.3411 | 0.548 | 0.5474 |
| int_range_mhz | 123.8 | 123.78 | 87.0 | 86.98 | 139.8 | 139.58 |
| vr_4ghz_v | 0.433 | 0.4332 | 0.455 | 0.455 | 0.422 | 0.4224 |
| kp_unit_ppm | 15.59 | 15.53 | 13.62 | 13.67 | 17.72 | 18.05 |
| kp_mean_shift_ppm | 7.0 | 14.35 | 6.2 | 8.6 | 13.2 | 25.99 |
| ring_4ghz_ma (DCO and bias) | 6.10 | 9.477 | 5.81 | 8.537 | 7.11 | 11.233 |
| cold_start_fails | 0 | 0 | 0 | 0 | 0 | 0 |

Every row holds at every corner. `vr` at 4 GHz, the integral LSB and the band step moved by 0.8 % or less, within the settling error of 1 to 3 MHz a point that the DCO bench note gives. The supply current of the DCO with its bias rose by 3.38 mA at tt (2.4 mW), 2.73 mA at ss (1.8 mW) and 4.12 mA at ff (3.0 mW), which is the bias alone, since `Rref` follows `rscale`.

The P-path mean shift doubled, from 7.0 to 14.35 ppm at tt and from 13.2 to 26.0 ppm at ff. A rerun of the dco bench at tt on the previous netlist gave 7.03 ppm (4 GHz at band 24, integral 156, against integral 154 now), so the rise comes with the change. We have not traced it. It is 0.12 integral LSB at tt and 0.2 at ff, and no row limits it, but the loop model takes the P unit from this run and should be checked against it.

## Settling

The settling bench (bench `bias`, `signoff sim signoff/sairo.toml bias --corner tt,ss,ff -j 1`, with the cells `sairo_bias`, `sairo_idac` and `sairo_drv`) starts from the disabled state (`vbp` at `vdd`), raises `en` through 200 ohm at 5 ns, then moves the band through the logic's drivers from 24 to 56 (band 5 on), back to 24, to 23 (bits 3 to 0) and back to 24, 50 ns apart, and finally lowers `en`. The DAC feeds a held `vr` of 0.45 V with integral code 157. A settling time is the time after the event after which `vbp` stays within 1 mV of its mean over the last 10 ns of the window, and the band times count from the driver input. The before columns are the same bench on the previous netlist.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `vbp` after `en` (ns, limit 128) | 5.39 | 1.00 | 9.47 | 0.93 | 3.03 | 0.76 |
| 24 to 56: settled (ns, limit 16), kick (mV) | 2.80, 8.44 | 0.36, 6.25 | 4.39, 6.64 | 0.50, 5.96 | 1.85, 10.1 | 0.26, 6.00 |
| 56 to 24 | 0, 0.13 | 0.14, 1.44 | 0, 0.09 | 0.19, 1.36 | 0, 0.17 | 0.11, 1.50 |
| 24 to 23 | 1.16, 2.08 | 0.11, 2.11 | 1.60, 1.63 | 0.15, 1.79 | 0.83, 2.54 | 0.09, 2.40 |
| 23 to 24 | 1.30, 2.22 | 0.15, 2.42 | 1.86, 1.76 | 0.20, 2.06 | 0.92, 2.70 | 0.11, 2.80 |
| `vbp` (V) | 0.45505 | 0.45505 | 0.46183 | 0.46182 | 0.46648 | 0.46647 |
| DAC current (mA) | 5.764 | 5.7645 | 4.7354 | 4.7383 | 7.0298 | 7.0305 |
| DAC current with `en` low again (uA) | 6.78 | 4.49 | 121.5 | 121.6 | 0.97 | 0.16 |

`vbp` settles within 1 mV about 1 ns after the enable at every corner, and within 0.5 ns of a band change, far inside the 128 ns and 16 ns that the sequencer allows. The larger diode should lower the impedance of `vbp` about 20 times (estimate), so the charge of a band cell's gate moves `vbp` by about as much as before but for a much shorter time. Turning band 5 off now kicks `vbp` by about 1.4 mV, against 0.1 mV before, which we take to be the channel charge of the 1024-fin pass device (not traced further). `vbp` and the DAC current stay within 0.1 mV and 0.06 % of their old values.

## Loop

Model bench runs at tt, ss and ff (`signoff sim signoff/sairo.toml model --corner tt`, and ss and ff with their own `--out`) measure the blocks and the noise on this bias (schematic) and run the loop model on them. With the kp ceiling of 29 PICO found its own zero under the ceiling at every corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| PICO's `kp`, `ki` | 14, 162 | 18, 212 | 11, 116 |
| `jitter_ps` | 0.6364 | 0.6646 | 0.6021 |
| `pico_excess_pct` (at most 10) | 3.39 | 3.14 | 2.77 |
| `kponly_fc1k_excess_pct` (at most 10) | 1.36 | 1.09 | 1.26 |
| `bw_mhz` (at most 25) | 24.42 | 25.43 | 22.71 |
| `peaking_db` | 0.74 | 0.61 | 0.70 |
| `lock_time_us` | 2.43 | 2.36 | 2.05 |

Against the first bias (pico excess 23.3, 23.1 and 14.8 %) both jitter rows now hold with room, but ss missed the bandwidth row. The kp ceiling is now 13, which holds every corner under 23 MHz and gives a PICO excess of 4.70 % (tt), 9.80 (ss) and 2.77 % (ff). The runs and the choice are in the note "PICO's kp ceiling bounds rises only".

The loop bench at tt and ss (`signoff sim signoff/sairo.toml loop --corner tt`, and ss with `--out build/signoff_loop_ss`, schematic, 40-cycle lock run and 16-cycle step run on the whole transistor deck, reset ceiling 13) gave:

| Figure | tt | ss |
|---|---|---|
| `lock_err_ps` (rows `lock_typical`, `lock_corners`, at most 10) | 2.85 | 2.98 |
| `start_err_ps` (row `lock_start`, at least 30) | 36.04 | 36.04 |
| `spur_dbc` (row `ref_spur`, at most -35) | -61.66 | -57.87 |
| `gear_cycles`, `kp_end`, `ki_end` | 23, 63, 64 | 25, 64, 64 |
| `step_before_err_ps`, `step_start_err_ps`, `step_end_err_ps` | 0.650, -10.438, 2.588 | 0.575, -10.547, 0.616 |
| `step_word`, `step_kp` | 164, 64 | 159, 64 |
| `p_unit_fs` | 29.56 | 25.30 |
| `model_step_err_pct` (at most 20) | 21.58 | 5.07 |
| `beh_step_err_pct` (at most 20) | 45.86 | 1.72 |
| `cpu_minutes`, `step_cpu_minutes` | 43.08, 19.21 | 42.91, 18.72 |

The lock, start and spur rows hold at both corners, and the lock error lies within 0.32 ps of the runs on the first bias in the note "Phase-step agreement". Over cycles 8 to 15 the tt step run gave 0.650, -10.438, -8.748, -6.813, -4.412, -2.012, 0.125 and 2.588 ps, against -10.471 to 0.335 ps from the model and -12.125 to 0.375 ps from the behavioural loop. The tt comparisons miss the agreement rows, and ss meets them. The lock run ends with `kp` at 63 (tt) and 64 (ss), next to the preset of 64 that the ceiling rule keeps through the pull-in, so the new ceiling has no part in these figures.

## Runs

Every figure here is from the schematic, run on 2026-12-20, except the loop and model runs, made on 2026-12-21, whose model figures come from the loop model on schematic block and noise measurements.

- Noise bench, plain, at tt (`signoff sim signoff/sairo.toml noise --corner tt`) and at ss and ff with their own `--out`. The bench was added to the configuration for these runs and taken out again.
- DCO bench at tt, ss and ff, each with its own `--out`.
- Settling bench (`tb/bias.tcl`) at tt, ss and ff through a temporary bench entry with the cells `sairo_bias`, `sairo_idac` and `sairo_drv`, on the new netlist and, for the before columns, on the previous one. Its measurement has tests in `tests/bias.test`.
- `.noise` and operating-point decks of `sairo_bias` with `sairo_idac` (described above), and the enable-pulse transients of the note on the bias that stayed on, were run by hand and are not kept as benches.

- Model bench at tt, ss and ff with their own `--out`, with the kp ceiling of 29, and at ss again with the ceiling of 13. Loop bench at tt and at ss with its own `--out`, with the ceiling of 13.

Not run: the blocks and power benches, and the loop bench at ff. The power bench will show the added bias current.

The node loads, the DAC cells' current density and the bias that sets it changed later to cut the supply pushing (note "DCO supply pushing"), so the sizes and figures above are those of the earlier design.
