# Crossing runs

The specification's ranges allow corners that tt, ss and ff do not cover. We ran each block's shortest bench once at four such crossings, outside CI, to find a block that stops working or misses a row there.

| Crossing | Devices | Supply | Temperature | rscale, cscale |
|---|---|---|---|---|
| `ss_cold` | ss | 0.665 V | -40 °C | 1.15 |
| `ff_hot_low` | ff | 0.665 V | 125 °C | 0.85 |
| `ss_passives_low` | ss | 0.665 V | 125 °C | 0.85 |
| `ff_passives_high` | ff | 0.735 V | -40 °C | 1.15 |

The other corner parameters (`cwire`, `sigvt_1fin`, `mismatch_seeds`) are those of the locked corners, and the first two crossings keep the passives of the ss and ff corners. The passives enter only `Rref` of the bias (`rscale`), `Cvr` of the DCO, `Cvbp` of the DAC and the reset load of the divider decks (`cscale`). For the detector, `ss_passives_low` and `ff_passives_high` are therefore the ss and ff corners again.

## Running them

The corners are in `tb/crossings.toml`, which includes `signoff/sairo.toml` with its benches, cells, locked corners and rows, and adds the four crossings. `signoff validate` accepts it, and `signoff sim` runs a bench at a crossing and judges the locked rows there. CI does not read it, since it lies outside `signoff/`.

`make crossings` runs every bench at every crossing, one run at a time, each with `--out build/signoff/crossings-BENCH-CORNER`. A run leaves a record in `build/crossings/` (exit status, wall time and configuration) even when it fails. `tb/crossings.tcl` then collects the figures of every command log, judges the rows that read them and writes `doc/crossings.csv`. `make crossings-table` rewrites the table from the runs that exist and lists a missing run as not run. To run a bench again, its record is deleted.

A run ends in one of four states:

- pass, when every row that reads the bench is met;
- fail, when a row is missed or its figure is missing;
- stopped, when the bench exits with an error or prints no figure;
- ran, when the bench runs through and no row reads it.

A run that `signoff sim` failed for a reason of its own is marked error, and a run without a record is listed as not run. Neither occurred in these runs.

When the crossings were first run, the dco, div and divlow entries of `signoff/sairo.toml` did not list every cell that their decks place (the prescaler in the DCO deck, and the ring, DAC, bias and sampler in the divider's ring deck). The dco bench first stopped at once at every crossing with "unknown subckt" on the prescaler, and the divider's ring deck places the same kind of unlisted cells. We ran them with `make crossings CROSS_CONFIG=build/crossings/crossings.toml`, a copy of the crossing configuration that includes a copy of `signoff/sairo.toml` with those cells added, as the dco and div benches' own runs did. The entries list those cells now, and the bbpd, dco and divlow runs of the table, made after the three stops were mended (see below), used `tb/crossings.toml` itself. The CSV names the configuration of every run.

## Results

All figures come from the schematic (transistors, BSIM-CMG through OSDI in ngspice, one thread a run). CPU is the user and system time of all the bench's ngspice runs, and the machine was shared with five other workers.

| Bench | Crossing | State | Row figures | CPU (s) | Wall (s) |
|---|---|---|---|---|---|
| bias | all four | ran | no row | 44 to 46 | 47 to 51 |
| bbpd | `ss_cold` | ran | no row | 188 | 192 |
| bbpd | `ff_hot_low` | ran | no row | 178 | 182 |
| bbpd | `ss_passives_low` | ran | no row | 179 | 183 |
| bbpd | `ff_passives_high` | ran | no row | 168 | 171 |
| dco | `ss_cold` | pass | 2.239 GHz, 5.842 GHz, 122.8 % | 397 | 278 |
| dco | `ff_hot_low` | pass | 2.280 GHz, 5.393 GHz, 122.7 % | 360 | 246 |
| dco | `ss_passives_low` | pass | 2.665 GHz, 5.381 GHz, 108.4 % | 424 | 287 |
| dco | `ff_passives_high` | pass | 1.783 GHz, 4.987 GHz, 122.9 % | 415 | 277 |
| phases | `ss_cold` | pass | 1.083 ps | 326 | 109 |
| phases | `ff_hot_low` | pass | 1.168 ps | 344 | 113 |
| phases | `ss_passives_low` | pass | 1.058 ps | 354 | 116 |
| phases | `ff_passives_high` | pass | 1.106 ps | 343 | 114 |
| div | `ss_cold` | pass | 0 miscounts | 215 | 70 |
| div | `ff_hot_low` | pass | 0 miscounts | 194 | 62 |
| div | `ss_passives_low` | pass | 0 miscounts | 184 | 62 |
| div | `ff_passives_high` | pass | 0 miscounts | 197 | 66 |
| divlow | `ss_cold` | ran | no row | 217 | 122 |
| divlow | `ff_hot_low` | ran | no row | 205 | 116 |
| divlow | `ss_passives_low` | ran | no row | 215 | 119 |
| divlow | `ff_passives_high` | ran | no row | 214 | 120 |

The dco rows are the lowest band (`f_low_ghz`, at most 3.0 GHz), the highest band (`f_high_ghz`, at least 4.0 GHz) and the overlap (`overlap_pct`, at least 25 %). The phase spacing row is at most 3.0 ps and the divider row at most 0 miscounts. Every figure of every run is in `doc/crossings.csv`.

The bbpd, dco and divlow rows come from the mended benches, run again at all four crossings, and the bias, phases and div rows from the first round. At the crossings where they had run through before, the dco rows and the bbpd and divlow figures did not change, except the bbpd ramp offset at `ff_passives_high` (see below). The divlow runs held the bench to two ngspice at once, so their wall time is longer than in the first round.

### Bias

The bias settles at every crossing. Start-up is slowest at `ss_cold` (1.68 ns against 0.76 to 1.00 ns at tt, ss and ff), and the DAC current at band 24 stays within the locked corners' spread (5.03 to 6.38 mA against 4.74 to 7.03 mA). With the enable low, the DAC still carries 194 µA at `ff_hot_low` and 122 µA at `ss_passives_low`, against 122 µA at ss. That is leakage of the DAC cells at 125 °C with `vbp` 8 to 12 mV below the supply, and no row bounds it. The locked-corner figures are from `signoff sim signoff/sairo.toml bias --corner tt,ss,ff`, run for this comparison.

### DCO and temperature inversion

Slow and cold is not slower than slow. At `ss_cold` the highest band reaches 5.842 GHz against 4.957 GHz at ss, and 4 GHz falls at band 23. Only at the bottom of the range, where `vr` is 0.35 V, does the cold ring run no faster than at ss (2.239 GHz against 2.225 GHz at band 0). The ss figures are from the dco bench's own ss run with the 8-fin buffers. The passives matter more than the crossing of process and temperature. With `Rref` 15 % low the bias current rises and the lowest band moves up to 2.665 GHz at `ss_passives_low`, which leaves 0.33 GHz to the 3.0 GHz row. With `Rref` 15 % high it falls to 1.783 GHz at `ff_passives_high`.

### Phases

The worst spacing error over the ten seeds stays between 1.06 and 1.17 ps at every crossing, close to the 1.06 to 1.13 ps that the phases bench's own tt, ss and ff runs gave with the 8-fin buffers. No seed needed a retry, and every cold start oscillated.

### Divider

The divider counts N = 12 to 16 at 4.4 GHz without a miss at every crossing, with a duty cycle of 50.2 to 50.3 % and a delay of 43.3 ps (`ff_passives_high`) to 66.1 ps (`ss_passives_low`). At 3.0 GHz the divlow bench found no miscount at any crossing, and the ripple counter counted its window without a wrong bit at every crossing.

## Stops and their fixes

Three benches first stopped at a crossing. Each is mended, and its case is kept in the table above.

### Ripple counter check at ff_hot_low

The divlow bench stopped at `ff_hot_low` with "fcount: nothing counted before the clear, so the clear is not tested". The counter has no reset, and at this crossing its bits came out of power-up as ones (some at 0.39 to 0.54 V). The bench's first `en` fell at 2.92 ns while `q` was high, so the gated bit-0 clock fell and counted one more edge. Just before that edge the ten bits read 1023, and the carry rippled through all ten bits from 2.97 to 3.36 ns and left 0 at the clear. The block counted, and the check mistook a wrap to exactly zero for no count.

The fcount run now does what the sequencer does with `fc_clr`. It holds `clr` from the start, counts three prescaler cycles, reads that count against the cycles of `q`, clears and counts the window. The run at `ff_hot_low` (`build/signoff/crossings-divlow-ff_hot_low`) read 4 of 4 in the first count, 0 after the clear and 28 of 28 after the window, with no miscount at 3.0 GHz, and the tt run (`build/signoff/mend-divlow-tt`) and the other three crossings read the same. The note on the divider at 3.0 GHz has the details.

### Detector at ss_cold

The bbpd bench stopped at `ss_cold` in pass 2 of its ideal-ramp offset search with "Timestep too small; time = 1.45e-08, timestep = 3.125e-24: trouble with node vref#branch", at the start of the falling reference edge of the fourth cycle. The flat vertices after each reference edge are 2.5 ps apart, the same as the largest step, and every later vertex of the reference lay a whole number of 2.5 ps steps after them. A time point reached by adding those steps can land a rounding unit short of a vertex, and ngspice then drops that vertex and every later one of the source as breakpoints, so a whole step crosses the flop's clock edge. A copy of the stopped deck ran through with a 2.4 ps largest step, or with the falling edges 1.25 ps later, and it stopped again with `ref3` at exactly 12.5 ns.

Both detector decks now start the falling reference edge 1.37 ps after the half period, and the ramp deck starts the divider's falling edge 0.83 ps after it, offsets that no run of 2.5 ps steps from a rising-edge vertex can reach. A run that still stops on its step is run once more at 1 ps with a notice of the bench's own. At `ss_cold` the bench ran through with no retry (`build/signoff/crossings-bbpd-ss_cold`, offset 1.14 ps, hysteresis 0.00 ps, reference to `bbq` 65.20 ps), as did the tt run (`build/signoff/mend-bbpd-tt`, the same figures as before the change) and the other three crossings, run again with the new decks. Their figures equal the first round's but for the ramp offset at `ff_passives_high` (1.57 ps against 1.53 ps). The note on the reference vertex lost to rounding has the details.

### DCO at ss_cold

The dco bench stopped at `ss_cold` in the start run from the latched state (ph0, ph2, ph4 and ph6 at `vr`, the rest at zero). The initial operating point with those `.ic` values failed ("Transient op failed, timestep too small", trouble with node `band5`), and the bench's retry at 1 ps failed the same way. More `itl1`, `gminsteps` and `srcsteps` did not help, while the same deck with `uic` oscillated at 4.0 GHz.

Both start runs now skip the operating point (`uic`), as the phases bench does, so every node outside the `.ic` list starts at zero. To show that the ring still leaves the latched state by itself, the latched run prints `latched_split_mv`, the largest difference of a latched pair over the first 20 ps. At `ss_cold` (`build/signoff/crossings-dco-ss_cold`) it read 0.2 mV, both starts oscillated, and every row was met (2.239 GHz at band 0, 5.842 GHz at band 63, 122.8 % overlap). The tt run (`build/signoff/mend-dco-tt`) read 0.3 mV and gave the figures of the dco bench's own tt run, and the other three crossings read 0.2 to 0.3 mV with both starts oscillating.

## Open

Nothing is open from these runs. The bias, phases and div benches did not change and were not run again.
