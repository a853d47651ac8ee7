# Block measurements for the loop model

The Python loop model steps once a reference cycle and takes every block figure it needs from transistor runs at its corner. The model bench measures them through the corner's header and netlist and writes them to `blocks.json` (SI units, keys as in the model interface). Every run is a schematic run of the leaf cells listed in the bench, with one ngspice thread and trap at a largest step of 2 ps, as in the DCO bench.

## DCO codes and tuning

The 4 GHz codes come from the DCO bench's method: the preset tables of a bare ring and of the DAC pick the band, and up to three runs of `sairo_dco` set the integral code. The lane buffers carry the sampler's input capacitance. Three more runs give the band step and the integral LSB near 4 GHz: the 4 GHz band at integral codes 0 and 255, and the band above at 0. `band_step_lsb` is their ratio.

The tuning table covers every band whose predicted range reaches into 2.9 to 4.1 GHz, and one band more at either end. Measuring each band at both ends would take about 44 runs, so the table is the preset tables' prediction scaled by the ratio of measured to predicted frequency. The ratio is taken at five measured points (the three above, the bottom band at code 0 and a middle band at code 128) and interpolated linearly in the predicted frequency. At tt the points lie 0.2 to 0.4 % below the prediction. Against the DCO bench's fully measured table at tt the scaled table differs by 3.6 MHz at most, about 7 LSB, which is the size of that bench's own settling error.

## P step with vr free

```
 pwl --[sairo_drv]-- bbq  --+
 pwl --[sairo_drv]-- bbqb --+--> sairo_dco (ring, DAC, 20 pF on vr) --ph0..7--> 9 x sairo_phbuf --> 0.3 fF
 pwl --[sairo_drv]-- ibin3 -+        ^ band, ith, ibin, kpen = 127 through 200 ohm     ^
                                      sairo_bias                                          lane0..7, divck
```

One run at the 4 GHz codes with all 127 units enabled. `bbq` and `bbqb` come through `sairo_drv` drivers, as the detector's latch drives them, with `vr` on its capacitor and the DAC. After 1.5 ns of settling with `bbq` low, `bbq` is high, low and high for one reference cycle (4 ns) each. The rising edges of the eight lanes, an eighth of a period apart, give the ring's phase, and the cycles it advances in each reference cycle are counted over exactly one reference period from the `bbq` edge. A least-squares fit of the counts to a constant, a steady drift and the `bbq` level gives the level's effect. `p_unit_s` is half the difference between the two levels in time, divided by the enabled units. It is the delay that `bbq` = 1 adds to the next divider edge against the parked centre of the bank, positive when `bbq` = 1 slows the ring.

With `bbq` and `bbqb` swapped at the ports of `sairo_ring` in a copy of the netlist, the same run gave -29.2 fs a unit at tt (and -15.65 ppm static), against +29.5 fs with the ring as drawn.

The static unit `p_unit_ppm_static` comes from the same run, as in the DCO bench's P gain run. The frequency of each reference cycle from 0.15 ns after its `bbq` edge is referred to the run's mean `vr` through the slope of the ring table, and the unit is the difference between the levels in ppm of their mean, divided by 127.

## vr time constant

In the same run `bbq` stays low after the third cycle and the driver on `ibin3` flips the integral code by 8 LSB. `vr` is averaged between consecutive lane edges (one period of its ripple at eight times the ring frequency) over the next 1.6 ns, and `vr_tau_s` is the time constant of a single exponential fitted to these means.

## Drift

Four runs at the 4 GHz codes with the P bank parked: the corner's temperature and supply, 20 K above (below at ss, where 125 C is the top of the range), and the supply 5 % low and high. Each deck sets `.temp` and `.param vdd` after the header and every source at the run's supply, and the bench reads back the temperature (from a `temper` source) and the supply from the log and fails a run where they did not take. The runs settle for 2.5 ns from the table's `vr` and measure over 0.6 ns, and a run whose `vr` still moves by more than 2 MHz worth is run once more from where it ended. `dfdt_hz_per_k` and `dfdvdd_hz_per_v` are the differences over the step.

## Divider and detector

`div_delay_s` is the divider bench's delay from the buffer's input crossing to the rising divider output, from one count period at N = 16 driven at 4 GHz with the ring swing of the P step run. `bbpd_offset_s` is the offset search with the counter's own output stage, over ±10 ps to 0.7 ps, and `ref_to_bbq_s` the detector bench's reference-to-`bbq` delay at a 20 ps lead and lag.

## Results

Schematic, from the blocks bench (`signoff sim signoff/sairo.toml blocks --corner C`), one corner a run.

RESULTS_TABLE

## Cost

CPU_TABLE

We cut the measurement from about 10.5 CPU minutes at tt to the figures above. The tuning table is scaled from five runs instead of measured band by band. The static P unit comes from the P step run instead of the DCO bench's 14 ns P gain run. The P step uses three reference cycles and a 1.6 ns integral step (four cycles gave the same unit within 0.1 %). The divider run counts one output period, and the offset search spans ±10 ps to 0.7 ps (five passes), where the offsets found so far are 1.5 to 1.7 ps and a switch outside the span fails the search.
