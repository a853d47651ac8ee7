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

The dco, div and divlow entries of `signoff/sairo.toml` do not list every cell that their decks place (the prescaler in the DCO deck, and the ring, DAC, bias and sampler in the divider's ring deck). The dco bench first stopped at once at every crossing with "unknown subckt" on the prescaler, and the divider's ring deck places the same kind of unlisted cells. We ran them with `make crossings CROSS_CONFIG=build/crossings/crossings.toml`, a copy of the crossing configuration that includes a copy of `signoff/sairo.toml` with those cells added, as the dco and div benches' own runs did. Once the entries list those cells, `make crossings` needs no such copy. The CSV names the configuration of every run.

## Results

All figures come from the schematic (transistors, BSIM-CMG through OSDI in ngspice, one thread a run). CPU is the user and system time of all the bench's ngspice runs, and the machine was shared with five other workers.

| Bench | Crossing | State | Row figures | CPU (s) | Wall (s) |
|---|---|---|---|---|---|
| bias | all four | ran | no row | 44 to 46 | 47 to 51 |
| bbpd | `ss_cold` | stopped | no row | 15 | 17 |
| bbpd | `ff_hot_low` | ran | no row | 232 | 252 |
| bbpd | `ss_passives_low` | ran | no row | 232 | 253 |
| bbpd | `ff_passives_high` | ran | no row | 213 | 217 |
| dco | `ss_cold` | stopped | not printed | 411 | 279 |
| dco | `ff_hot_low` | pass | 2.280 GHz, 5.393 GHz, 122.7 % | 397 | 269 |
| dco | `ss_passives_low` | pass | 2.665 GHz, 5.381 GHz, 108.4 % | 471 | 319 |
| dco | `ff_passives_high` | pass | 1.783 GHz, 4.987 GHz, 122.9 % | 469 | 319 |
| phases | `ss_cold` | pass | 1.083 ps | 326 | 109 |
| phases | `ff_hot_low` | pass | 1.168 ps | 344 | 113 |
| phases | `ss_passives_low` | pass | 1.058 ps | 354 | 116 |
| phases | `ff_passives_high` | pass | 1.106 ps | 343 | 114 |
| div | `ss_cold` | pass | 0 miscounts | 215 | 70 |
| div | `ff_hot_low` | pass | 0 miscounts | 194 | 62 |
| div | `ss_passives_low` | pass | 0 miscounts | 184 | 62 |
| div | `ff_passives_high` | pass | 0 miscounts | 197 | 66 |
| divlow | `ss_cold` | ran | no row | 224 | 89 |
| divlow | `ff_hot_low` | stopped | no row | 222 | 86 |
| divlow | `ss_passives_low` | ran | no row | 227 | 87 |
| divlow | `ff_passives_high` | ran | no row | 229 | 89 |

The dco rows are the lowest band (`f_low_ghz`, at most 3.0 GHz), the highest band (`f_high_ghz`, at least 4.0 GHz) and the overlap (`overlap_pct`, at least 25 %). The phase spacing row is at most 3.0 ps and the divider row at most 0 miscounts. Every figure of every run is in `doc/crossings.csv`.

### Bias

The bias settles at every crossing. Start-up is slowest at `ss_cold` (1.68 ns against 0.76 to 1.00 ns at tt, ss and ff), and the DAC current at band 24 stays within the locked corners' spread (5.03 to 6.38 mA against 4.74 to 7.03 mA). With the enable low, the DAC still carries 194 µA at `ff_hot_low` and 122 µA at `ss_passives_low`, against 122 µA at ss. That is leakage of the DAC cells at 125 °C with `vbp` 8 to 12 mV below the supply, and no row bounds it. The locked-corner figures are from `signoff sim signoff/sairo.toml bias --corner tt,ss,ff`, run for this comparison.

### DCO and temperature inversion

Slow and cold is not slower than slow. At `ss_cold` the highest band reaches 5.842 GHz against 4.957 GHz at ss, and 4 GHz falls at band 23. Only at the bottom of the range, where `vr` is 0.35 V, does the cold ring run no faster than at ss (2.239 GHz against 2.225 GHz at band 0). The `ss_cold` figures are from the bench's band log, printed before it stopped, and the ss figures from the dco bench's own ss run with the 8-fin buffers. The passives matter more than the crossing of process and temperature. With `Rref` 15 % low the bias current rises and the lowest band moves up to 2.665 GHz at `ss_passives_low`, which leaves 0.33 GHz to the 3.0 GHz row. With `Rref` 15 % high it falls to 1.783 GHz at `ff_passives_high`.

### Phases

The worst spacing error over the ten seeds stays between 1.06 and 1.17 ps at every crossing, close to the 1.06 to 1.13 ps that the phases bench's own tt, ss and ff runs gave with the 8-fin buffers. No seed needed a retry, and every cold start oscillated.

### Divider

The divider counts N = 12 to 16 at 4.4 GHz without a miss at every crossing, with a duty cycle of 50.2 to 50.3 % and a delay of 43.3 ps (`ff_passives_high`) to 66.1 ps (`ss_passives_low`). At 3.0 GHz the divlow bench found no miscount at any crossing, and the ripple counter counted its window without a wrong bit at the three crossings where the bench ran through.

## Failures

### Ripple counter check at ff_hot_low

The divlow bench stops at `ff_hot_low` with "fcount: nothing counted before the clear, so the clear is not tested" (run `build/signoff/crossings-divlow-ff_hot_low`). The counter has no reset, and at this crossing its bits came out of power-up as ones (some at 0.39 to 0.54 V). The bench's first `en` falls at 2.92 ns while `q` is high, at every crossing, so the gated bit-0 clock falls and counts one more edge. Just before that edge the ten bits read 1023, and the carry then rippled through all ten bits from 2.97 to 3.36 ns and left 0 at the clear. The block counted, and the check mistook a wrap to exactly zero for no count. The 3.0 GHz counts of the same run had no miscount. A first count taken from a known state, or a check that looks for bit changes before the clear, would mend the bench.

### Detector at ss_cold

The bbpd bench stops at `ss_cold` in its ideal-ramp offset search. Pass 2 ends with "Timestep too small; time = 1.45e-08, timestep = 3.125e-24: trouble with node vref#branch", at the start of the reference's falling edge in the fourth cycle, and no figure is printed (run `build/signoff/crossings-bbpd-ss_cold`). The deck form matters. With the decks written by the Tcl before the plain decks, the whole bench ran at `ss_cold` (offset 1.14 ps, hysteresis 0.00 ps, reference to `bbq` 65.2 ps) and the same stop came at `ss_passives_low` instead. The plain decks without vertices after the falling edge stopped at ss, `ss_cold`, `ff_hot_low` and `ss_passives_low`. With those vertices, the decks run at every crossing but `ss_cold`.

We ran the stopped deck again outside the project, on copies of its run folder:

- with a 1 ps largest step it ran through at `ss_cold` and `ff_hot_low` (13.3 s CPU against 5 to 7 s);
- with the edge times rounded to whole picoseconds it stopped at the run's end (16.5 ns) instead, with the same tiny step, and with the end moved to 16.6 ns it ran through.

The step of 3 × 10⁻²⁴ s at a breakpoint points to a time point that lands a few rounding units short of a PWL vertex, not to the sampler itself. A retry of a stopped run at 1 ps, as the phases bench does, would mend the bench. The detector's own figures at the three crossings that ran agree with the ss and ff figures of the detector notes (reference to `bbq` 76.50 ps at `ss_passives_low` and 43.28 ps at `ff_passives_high`).

### DCO at ss_cold

The dco bench stops at `ss_cold` in the cold-start run from the latched state (ph0, ph2, ph4 and ph6 at `vr`, the rest at zero). The initial operating point with those `.ic` values fails ("Transient op failed, timestep too small", trouble with node `band5`), and the bench's retry at 1 ps fails the same way, so the bench exits before it prints its figures (run `build/signoff/crossings-dco-ss_cold`). Raising `itl1`, `gminsteps` and `srcsteps` did not help. The same deck with `uic`, which skips the operating point and starts every node outside the `.ic` list at zero, oscillated at 4.0 GHz by the end of its 4 ns with `vr` at 0.450 V (outside the project, 15.6 s CPU). The ring therefore leaves the latched state at `ss_cold`, and the stop lies in how the bench finds its starting point. The band sweep before the stop gave 2.239 GHz at band 0 and 5.842 GHz at band 63, both within the rows.

## Open

- The detector and DCO benches must run through at `ss_cold`, and the divlow bench at `ff_hot_low`, before the crossings count as closed.
- The ripple counter check of the divlow bench must not depend on the power-up state.
- The dco, div and divlow entries of `signoff/sairo.toml` need the cells their decks place.
