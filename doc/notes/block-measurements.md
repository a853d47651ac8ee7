# Block measurements for the loop model

The Python loop model steps once a reference cycle and takes every block figure it needs from transistor runs at its corner. The model bench measures them through the corner's header and netlist and writes them to `blocks.json` (SI units, keys as in the model interface). Every run is a schematic run of the leaf cells listed in the bench, with one ngspice thread. The DCO runs use trap at a largest step of 2 ps, as in the DCO bench, and the divider and detector runs keep their own benches' steps.

## DCO codes and tuning

The 4 GHz codes come from the DCO bench's method: the preset tables of a bare ring and of the DAC pick the band, and up to three runs of `sairo_dco` set the integral code. These runs and the anchors below use `tb/dco.sp` with the loop deck's lane loads (`whole` = 0): a whole `sairo_sa` clocked by lane 0, the clock-input devices of a sampler (`lane_clock`) on lanes 1 to 7, and the divider buffer clocking `sairo_prescaler` held in reset. Three more runs give the band step and the integral LSB near 4 GHz: the 4 GHz band at integral codes 0 and 255, and the band above at 0. `band_step_lsb` is their ratio.

The tuning table covers every band whose predicted range reaches into 2.9 to 4.1 GHz, and one band more at either end. Measuring each band at both ends would take about 50 runs, so the table is the preset tables' prediction scaled by the ratio of measured to predicted frequency. The ratio is taken at five measured points (the three above, the bottom band at code 0 and a middle band at code 128) and interpolated linearly in the predicted frequency. At tt the points lie 0.26 to 0.38 % below the prediction. Against the DCO bench's fully measured table at tt the scaled table differs by 3.6 MHz at most, about 7 LSB, which is the size of that bench's own settling error.

## P step with vr free

```
 pwl --[sairo_drv]-- bbq  --+
 pwl --[sairo_drv]-- bbqb --+--> sairo_dco (ring, DAC, 20 pF on vr) --ph0..7--> 9 x sairo_phbuf --> lane0: sairo_sa
 pwl --[sairo_drv]-- ibin3 -+        ^ band, ith, ibin, kpen = 127 through 200 ohm     |            lane1..7: lane_clock
                                      sairo_bias                                        +--> divck: sairo_prescaler
```

The P step and drift runs use the plain deck `tb/blocks_dco.sp` with the same lane loads, each in a folder of its own. The Tcl writes the run's values into `setup.inc` and the PWL sources of `bbq`, `bbqb` and `ibin3` into `drive.inc`.

One run at the 4 GHz codes with all 127 units enabled. `bbq` and `bbqb` come through `sairo_drv` drivers, as the detector's latch drives them, with `vr` on its capacitor and the DAC. After 1.5 ns of settling with `bbq` low, `bbq` is high, low and high for one reference cycle (4 ns) each. The rising edges of the eight lanes, an eighth of a period apart, give the ring's phase, and the cycles it advances in each reference cycle are counted over exactly one reference period from the `bbq` edge. A least-squares fit of the counts to a constant, a steady drift and the `bbq` level gives the level's effect. `p_unit_s` is half the difference between the two levels in time, divided by the enabled units. It is the delay that `bbq` = 1 adds to the next divider edge against the parked centre of the bank, positive when `bbq` = 1 slows the ring.

With `bbq` and `bbqb` swapped at the ports of `sairo_ring` in a copy of the tt netlist, the same run gave -30.6 fs a unit and -15.64 ppm static, against +29.5 fs and +15.68 ppm with the ring as drawn (tt, schematic, run by hand with the blocks library on the copy).

The static unit `p_unit_ppm_static` comes from the same run, as in the DCO bench's P gain run. The frequency of each reference cycle from 0.15 ns after its `bbq` edge is referred to the run's mean `vr` through the slope of the ring table, and the unit is the difference between the levels in ppm of their mean, divided by 127.

## vr time constant

In the same run `bbq` stays low after the third cycle and the driver on `ibin3` flips the integral code by 8 LSB. `vr` is averaged between consecutive lane edges (one period of its ripple at eight times the ring frequency) over the next 1.6 ns, and `vr_tau_s` is the time constant of a single exponential fitted to these means.

## Drift

Four runs at the 4 GHz codes with the P bank parked: the corner's temperature and supply, 20 K above (below at ss, where 125 C is the top of the range), and the supply 5 % low and high. Each run's `setup.inc` sets `.param vdd` after the header, which every source of the deck follows, and the control block sets the run's temperature (`option temp`) before the transient, and the bench reads back the temperature (from a `temper` source) and the supply from the log and fails a run where they did not take. The runs settle for 2.5 ns from the table's `vr` and measure over 0.6 ns, and a run whose `vr` still moves by more than 2 MHz worth is run once more from where it ended. `dfdt_hz_per_k` and `dfdvdd_hz_per_v` are the differences over the step.

## Far end of the temperature range

The model bench alone (`blocks::measure` with the extra `far`) also measures the DCO at the end of -40 to 125 °C farther from the corner's temperature: 125 °C at tt and ff, -40 °C at ss. It runs the 4 GHz codes there first, then the five tuning anchors, the 4 GHz codes 20 K inside the range and the P step run, each from the `vr` offset that the first run found. The anchors give the far tuning table, integral LSB and band step, the pair of runs df/dT at that end, and the P step run `p_unit_s` and the `vr` time constant. These go into `blocks.json` as the object `far`. The figures and their use in the ramps are in the note on lock lost in the model's temperature ramps.

## Band steps under mismatch

The model bench alone (the extra `mismatch`) solves DC operating points of `sairo_idac` and `sairo_bias` in `tb/blocks_idac.sp`, with `vr` held, at the three major carries, once for the netlist as drawn and once for each mismatch seed. The worst seed's step errors go into `blocks.json` (`band_step_errors`, `mismatch_seed`). The method and results are in the note on band steps under mismatch.

## Divider and detector

`div_delay_s` is the divider bench's delay from the buffer's input crossing to the rising divider output, from one count period at N = 16 driven at 4 GHz with the ring swing of the P step run. `bbpd_offset_s` is the offset search with the counter's own output stage, over ±20 ps of requested skew to 1.3 ps, and `ref_to_bbq_s` the detector bench's reference-to-`bbq` delay at a 20 ps lead and lag. The reference source of these decks carries flat vertices after each rising edge, and a run that stops fails the measurement (see the note on the BBPD runs at ff).

## Runs side by side

Only the code search has to come first. The BBPD runs need no codes, so the counter's pre-run starts beside the preset tables, and then the offset bisection and the reference-to-`bbq` run go on as two lanes of their own. Once the codes are known, the five anchors, the four drift runs and the P step each take a lane, and the divider run follows the P step because it takes its ring swing. The model bench adds `noise::measure` as one more lane, whose kick run, detector runs and `.noise` runs again go side by side where they can.

`schedule::all` in `tb/lib/schedule.tcl` runs the lanes. Every `spice::run` inside a lane waits for one of `schedule::limit` slots (4) and hands the slot back when its ngspice ends, and a lane given earlier gets a free slot first, which keeps the bisection, the longest chain, moving. A library that starts its own ngspice (the divider's job runner) holds a slot through `schedule::hold` while the schedule waits. The anchors preset `vr` from the offset that the code search left, and afterwards the offsets are set as the anchors in turn would have left them, so a later `dco::measure_code` starts from the same preset as before. After a failed run no new run starts, every running one is waited for, and the first real failure is raised.

Run one after another, each anchor and the P step took its preset from the run before it. Now they take the code search's, which moved the scaled tuning table by up to 1.75 MHz, within the runs' settling error. At tt the middle anchor (band 17, integral code 128) gave 3.5883 GHz against 3.5899 GHz, and the model's worst lock from reset at tt fell from 2.43 to 2.22 µs with that table alone (the model of the previous commit run on both sets of block figures). At ss PICO's excess went from 9.60 to 9.68 %.

The far end and the mismatch runs are two more lanes, given last, so the code search's successors and the bisection keep their slots first. Inside the far lane the runs after the first go side by side.

The benches print `blocks_parallel`, the most ngspice runs at once. Sign-off counts a command bench as one core, so the cost of a whole run must count these.

## Results

Schematic, from the blocks bench (`signoff sim signoff/sairo.toml blocks --corner C`), one corner a run.

| figure | tt | ss | ff |
|---|---|---|---|
| band, integral code at 4 GHz | 24, 157 | 32, 149 | 22, 141 |
| band step (MHz) | 55.34 | 39.70 | 62.39 |
| integral LSB (MHz) | 0.4835 | 0.3403 | 0.5501 |
| band step (LSB) | 114.5 | 116.6 | 113.4 |
| tuning table bands | 5 to 28 | 7 to 36 | 4 to 25 |
| static P unit (ppm) | 15.68 | 13.70 | 17.84 |
| P step a unit, `p_unit_s` (fs) | 29.47 | 25.14 | 33.71 |
| P step of 127 units with vr free (ppm, level to level) | 1872 | 1596 | 2140 |
| the same, static (ppm) | 1991 | 1740 | 2266 |
| vr time constant (ns) | 0.468 | 0.689 | 0.280 |
| df/dT (MHz/K) | -2.38 | -2.43 | -2.04 |
| df/dvdd (MHz/V) | -516 | +227 | -789 |
| frequency at vdd -5 %, nominal, +5 % (GHz) | 4.0128, 3.9971, 3.9767 | 3.9805, 3.9970, 3.9956 | 4.0303, 3.9977, 3.9724 |
| divider delay (ps) | 58.9 | 73.4 | 48.9 |
| BBPD offset (ps) | 1.50 | 1.67 | 1.94 |
| reference to bbq (ps) | 56.8 | 76.6 | 43.6 |

The BBPD rows above come from the decks before their reference got its flat vertices. With the vertices the bench gave 1.46, 1.70 and 1.31 ps of offset and 56.5, 76.5 and 43.3 ps to `bbq` (see the note on the BBPD runs at ff).

With `vr` free the P step is 92 to 94 % of the static figure at every corner, not half of it (see the note on the P step with `vr` free). The scaled tuning table lies within 3.6 MHz (tt) and 4.0 MHz (ss) of the DCO bench's measured table of the same corner.

At ss the frequency does not move monotonically with the supply: both a 5 % drop and a 5 % rise lower it, by 16.5 and 1.4 MHz. `vr` falls by 8 mV at the low supply, where the DAC has the least headroom, and at the high supply `vr` rises by 6 mV while the node loads, whose gates sit at `vdd`, probably grow. We have not separated the two. `dfdvdd_hz_per_v` is the slope between the two ends, +227 MHz/V, which gives a step to the low side the wrong sign. The supply-step case of the model should be judged at ss with the measured frequencies rather than the slope.

### With the loop's lane loads and the larger buffer

The lane loads then changed to the loop deck's, and the comparator of `sairo_phbuf` grew from 2 to 8 fins a device. The blocks bench at tt (`signoff sim` of the `blocks` bench with `sairo_prescaler` among its cells, schematic) gave:

| figure | tt |
|---|---|
| band, integral code at 4 GHz | 24, 175 |
| band step (MHz) | 53.86 |
| integral LSB (MHz) | 0.4790 |
| band step (LSB) | 112.4 |
| static P unit (ppm) | 15.66 |
| P step a unit, `p_unit_s` (fs) | 29.61 |
| vr time constant (ns) | 0.512 |
| df/dT (MHz/K) | -2.44 |
| df/dvdd (MHz/V) | -490 |
| divider delay (ps) | 53.5 |
| BBPD offset, reference to bbq (ps) | 1.46, 56.5 |

The anchors now lie 0.46 to 0.63 % below the bare-ring tables' prediction, against 0.25 to 0.38 % before, because the larger buffer inputs load the ring nodes and the preset tables do not carry them. At the same code and `vr` (0.4364 V), band 24 at integral code 255 ran at 4.0394 GHz against 4.0480 GHz with the 2-fin buffers. The bench took 3.2 minutes of wall time and 380 s of CPU with four ngspice at once on the shared machine.

## Cost

Each stage's CPU is the GNU time figure of its own ngspice runs, and its wall time runs from its first start to its last end. The total CPU also holds the bench's Tcl and, in the model bench, the noise budget's Python. From `signoff sim signoff/sairo.toml model --corner C` (tt, ss) and `blocks --corner ff`, on the shared machine with four ngspice of this bench at once:

| stage | tt CPU | ss CPU | ff CPU | ff wall |
|---|---|---|---|---|
| preset tables and 4 GHz codes | 40 s | 37 s | 45 s | 49 s |
| band step, LSB and tuning anchors (5 runs) | 23 s | 25 s | 26 s | 22 s |
| P step, static unit and vr time constant | 63 s | 70 s | 66 s | 76 s |
| drift (4 runs) | 55 s | 57 s | 58 s | 34 s |
| divider | 16 s | 17 s | 14 s | 14 s |
| BBPD counter pre-run, offset (5 passes) and reference to bbq | 146 s | 141 s | 157 s | 147 s |
| noise measurement (16 runs) | 112 s | 111 s | | |
| `blocks::measure`, CPU and wall | 461 s, 222 s | 464 s, 154 s | 368 s, 147 s | |
| model bench, CPU and wall | 608 s, 369 s | 604 s, 294 s | | |

Run one after another, the same runs took 477 to 531 s of CPU, and the noise measurement 146 to 178 s more, before the model ran. The model bench of the previous commit took 635 s of wall time and 635 s of CPU at ss on the same machine within the same hour, against 294 s and 604 s side by side. In the ff blocks run the offset bisection (147 s) set the wall time of `blocks::measure`. In the model bench the noise lane, which starts after the code search, took 159 s of wall time at tt.

We cut the measurement from about 10.5 CPU minutes at tt to the figures above. The tuning table is scaled from five runs instead of measured band by band. The static P unit comes from the P step run instead of the DCO bench's 14 ns P gain run, and it lies within 0.7 % of that bench's figure at each corner (15.59, 13.62 and 17.72 ppm). The P step uses three reference cycles and a 1.6 ns integral step (four cycles gave the same unit within 0.1 %). The divider run counts one output period, and the offset search spans ±20 ps of requested skew to 1.3 ps (five passes against eight). A switch outside the span fails the search.

### With the far end and the mismatch runs

From `signoff sim signoff/sairo.toml model --corner C` on this branch with three ngspice at once (`SAIRO_SPICE_SLOTS=3`) on the shared machine, load average 6 to 9. The ss column is the run at 087ebfe, and "ss, main" is the model bench of 2f3947c run the same way within the same hour, for comparison. CPU and wall in seconds.

| figure | tt | ss | ff | ss, main |
|---|---|---|---|---|
| far end, CPU (`cpu_far_s`) | 233.6 | 331.2 | 224.7 | |
| far end, wall (`wall_far_s`) | | 163.3 | 96.0 | |
| mismatch, CPU and wall | 12.8 | 14.4, 15.7 | 17.8, 70.0 | |
| `blocks::measure`, CPU and wall | 748.8, 291.7 | 939.4, 371.9 | 892.2, 320.7 | 719.2, 260.0 |
| model bench, CPU and wall | 927.5, 470.4 | 1115.9, 548.4 | 1144.4, 572.9 | 900.2, 440.9 |

The two lanes add about 345 s of ngspice CPU at ss, 250 s at tt and 240 s at ff, nearly all of it in the far lane. At ss the model bench took 108 s more wall time and 216 s more CPU than main's in that pair of runs, and an earlier run of this branch at ss, with more load on the machine, took 599.0 s and 1249.5 s. The mismatch runs are cheap (ten DC runs of about 1.3 s each). In the far lane the P step run costs 95 s at ss, and two runs are repeated at a longer settle because the preset `vr` is still 10 to 30 mV off at the far end: the 4 GHz codes (46 s) and the bottom anchor (39 s). The P-gating fault reruns this bench at ss, so it grows by the same amount.
