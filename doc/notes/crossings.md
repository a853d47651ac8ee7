# Crossing runs

The specification's ranges allow corners that tt, ss and ff do not cover. We run each block's shortest bench once at five such crossings, outside CI, to find a block that stops working or misses a row there.

| Crossing | Devices | Supply | Temperature | rscale, cscale |
|---|---|---|---|---|
| `ss_cold` | ss | 0.665 V | -40 °C | 1.15 |
| `ff_hot_low` | ff | 0.665 V | 125 °C | 0.85 |
| `ss_passives_low` | ss | 0.665 V | 125 °C | 0.85 |
| `ff_passives_high` | ff | 0.735 V | -40 °C | 1.15 |
| `ss_cold_passives_low` | ss | 0.665 V | -40 °C | 0.85 |

The other corner parameters (`cwire`, `sigvt_1fin`, `mismatch_seeds`) are those of the locked corners. The passives enter `Rref` and `Rtop` of the bias (`rscale`), `Cfollow` of the bias, `Cvr` of the DCO, `Cvbp` of the DAC and the reset load of the divider decks (`cscale`). For the detector, `ss_passives_low` and `ff_passives_high` are therefore the ss and ff corners again, and `ss_cold_passives_low` is `ss_cold`.

`ss_cold_passives_low` draws the most bias current of any crossing, because slow devices and -40 °C raise the gate-source voltage of `Nref` and the resistors 15 % low raise the current again. It sets the bottom of the range (note "Lowest band above 3.0 GHz at slow, cold and passives low", which also covers every other combination of the ranges from the DC tables of the dco bench).

## Running them

The corners are in `tb/crossings.toml`, which includes `signoff/sairo.toml` with its benches, cells, locked corners and rows, and adds the five crossings. `signoff sim` runs a bench at a crossing and judges the locked rows there. CI does not read it, since it lies outside `signoff/`.

`make crossings` runs every bench at every crossing, each with `--out build/signoff/crossings-BENCH-CORNER`. A run leaves a record in `build/crossings/` (exit status, wall time and configuration) even when it fails. `tb/crossings.tcl` then collects the figures of every command log, judges the rows that read them and writes `doc/crossings.csv`. `make crossings-table` rewrites the table from the runs that exist and lists a missing run as not run. To run a bench again, its record is deleted.

A run ends in one of four states:

- pass, when every row that reads the bench is met;
- fail, when a row is missed or its figure is missing;
- stopped, when the bench exits with an error or prints no figure;
- ran, when the bench runs through and no row reads it.

A run that `signoff sim` failed for a reason of its own is marked error, and a run without a record is listed as not run.

## Results

All figures come from the schematic, made by `make -j 3 crossings` at 2945fdd (BSIM-CMG through OSDI in ngspice, one thread a run). CPU is the user and system time of all the bench's ngspice runs. Every figure of every run is in `doc/crossings.csv`.

| Bench | Crossing | State | Row figures | CPU (s) | Wall (s) |
|---|---|---|---|---|---|
| bias | all five | ran | no row | 51 to 59 | 54 to 61 |
| bbpd | all five | ran | no row | 335 to 361 | 343 to 368 |
| dco | `ss_cold` | pass | 2.208 GHz, 6.079 GHz, 118.2 % | 719 | 519 |
| dco | `ff_hot_low` | pass | 2.736 GHz, 5.815 GHz, 125.4 % | 625 | 465 |
| dco | `ss_passives_low` | pass | 2.732 GHz, 5.414 GHz, 116.8 % | 747 | 564 |
| dco | `ff_passives_high` | pass | 1.976 GHz, 6.096 GHz, 121.5 % | 707 | 499 |
| dco | `ss_cold_passives_low` | pass | 2.748 GHz, 6.463 GHz, 115.5 % | 542 | 448 |
| phases | `ss_cold` | pass | 2.186 ps | 1064 | 355 |
| phases | `ff_hot_low` | pass | 2.107 ps | 1174 | 412 |
| phases | `ss_passives_low` | pass | 1.741 ps | 1099 | 418 |
| phases | `ff_passives_high` | pass | 2.534 ps | 1119 | 435 |
| phases | `ss_cold_passives_low` | pass | 2.209 ps | 973 | 393 |
| div | all five | pass | 0 miscounts | 317 to 353 | 114 to 138 |
| divlow | all five | ran | no row | 368 to 418 | 144 to 181 |

The dco rows are the lowest band (`f_low_ghz`, at most 3.0 GHz), the highest band (`f_high_ghz`, at least 4.0 GHz) and the overlap (`overlap_pct`, at least 25 %). The phase spacing row is at most 3.0 ps and the divider row at most 0 miscounts.

### Bias

The bias settles 0.75 to 1.31 ns after its enable at every crossing, slowest at `ss_cold`, and band changes settle within 0.62 ns. The DAC current at band 24 runs from 4.01 mA (`ff_passives_high`) to 6.52 mA (`ss_cold_passives_low`). With the enable low, `vbp` sits within 5 mV of the supply, and the DAC carries 0.6 to 0.7 µA at -40 °C and 301 µA (`ss_passives_low`) and 460 µA (`ff_hot_low`) at 125 °C, which is the DAC cells' leakage. No row bounds it.

### Detector

The offset of the detector with the counter driving it is 1.14 to 1.37 ps, the hysteresis at most 0.20 ps, and the reference edge reaches `bbq` 43.3 ps (`ff_passives_high`) to 76.5 ps (`ss_passives_low`) after it.

### DCO

Slow and cold is not slower than slow. The DCO's range moves with the bias current more than with the devices, so the passives set the ends of the range. The bottom is highest at `ss_cold_passives_low` (2.748 GHz, 0.25 GHz under the row) and lowest at `ff_passives_high` (1.976 GHz). Every start, latched and cold, oscillated.

### Phases

The worst spacing error over the ten seeds is 1.74 to 2.53 ps, with the least margin at `ff_passives_high`, and the worst duty-cycle error of a lane clock 0.86 to 1.71 %. No seed needed a retry, and every start oscillated.

### Divider

The divider counts N = 12 to 16 at 4.4 GHz without a miss at every crossing, with a duty cycle of 50.2 to 50.3 % and a delay of 46.9 ps (`ff_passives_high`) to 67.9 ps (`ss_passives_low`). At 3.0 GHz the divlow bench found no miscount at any crossing, and the ripple counter counted its window without a wrong bit.

## Bench measures for these corners

Runs at these crossings stopped benches that ran at the locked corners. Each is mended in the bench and its case stays in the table above.

- The ripple counter has no reset, and at `ff_hot_low` its bits came out of power-up as ones, so a count that wrapped to exactly zero looked like no count. The fcount run holds `clr` from the start, counts three prescaler cycles, checks that count, clears and counts the window, as the sequencer does with `fc_clr` (note "Divider at 3.0 GHz and fcount").
- A reference vertex that a run of 2.5 ps steps reached a rounding unit short was dropped as a breakpoint at `ss_cold`, and a whole step crossed the detector's clock edge. Both detector decks start the falling edges at offsets that no such run reaches (note "Reference vertex lost to rounding").
- The DCO's latched state has no operating point at slow and cold, so both start runs of the dco bench skip it (`uic`), and the latched run prints `latched_split_mv` to show that the ring leaves the state by itself (0.1 mV at `ss_cold_passives_low`).
- The operating point of the dco bench's frequency runs and of the divider's ring deck failed for some codes at slow and cold. Both start its search at the bias point of the DAC table, and a dco run whose operating point still fails is run again from that point without one.

## Open

Nothing is open from these runs.
