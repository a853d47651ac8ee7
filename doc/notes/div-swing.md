# Divider input swing from the ring

The divider buffer compares ph0 with ph4, whose levels run from 0 to about the ring supply `vr`. The first div bench took these levels from a typed table, 0.50, 0.58 and 0.45 V at 4.4 GHz for tt, ss and ff. At ss the table lay 20 % above what the ring gives at that frequency, and above the 0.535 V that the DAC's top code reaches, so the divider row was judged at a drive the ring never makes.

Each divider bench now measures the swing at its own corner before its count runs. `dco::characterize` gives the ring and DAC preset tables of the corner, and from them the band and integral code whose range holds the run's frequency nearest its middle (as `dco::codes_for` picks them, without its extra runs). One short run of `sairo_dco` with `sairo_bias` at that code then gives the levels (deck `tb/div_ring.sp`). The ring carries its real loads in that run: eight lane buffers and the divider buffer, a whole `sairo_sa` on lane 0 and `lane_clock` on lanes 1 to 7 as in the loop deck, and a `sairo_prescaler` held in reset on the divider buffer. The run settles for 1.5 ns from the table's preset of `vr` and is measured over the next 1 ns at a 2 ps largest step.

The high and low levels are the means of the highest and lowest sample of ph0 and ph4 in every whole period of the window. The code lands within 0.3 % of the frequency, and the high level is moved to the frequency itself along the slope of the preset table. A run more than 2 % off is repeated once at a code found for the frequency less the table's error, and a second miss fails the bench. When the frequency lies beyond the top (or bottom) code of the tables, the run at that end code decides: if it does not reach the frequency, the bench prints the reason, runs nothing at that frequency and exits non-zero. The swing never falls back to a table.

## Results

Ring run for 4.4 GHz in the div bench (schematic) with the first phase buffer (2-fin comparator), against the old table:

| corner | code (band, integral) | run frequency | ph0/ph4 high | low | old table | ring CPU | swing time |
|---|---|---|---|---|---|---|---|
| tt | 32, 116 | 4.3895 GHz | 0.460 V | -0.001 V | 0.50 V | 17.7 s | 44 s |
| ss | 43, 134 | 4.3896 GHz | 0.489 V | -0.001 V | 0.58 V | 21.1 s | 41 s |
| ff | 29, 113 | 4.3886 GHz | 0.445 V | -0.002 V | 0.45 V | 13.5 s | 35 s |

The swing time is the wall time from the bench's start to its count runs, the preset tables included, with the machine shared by five other workers (load average 7 to 11 on 8 cores). At ss 4.4 GHz lies in band 43 of 63, and the top code runs at 4.969 GHz in the dco bench, so the ring reaches 4.4 GHz at every corner with room to spare.

With the ring's own swing the divider counted every period right at N = 12 to 16 at every corner (0 miscounts). At N = 16 the duty cycle was 50.2, 50.3 and 50.2 % and the delay from the input crossing to `div` 57.8, 72.2 and 47.8 ps at tt, ss and ff, against 56.4, 69.9 and 47.5 ps with the table's swing. The lower swing at ss costs the divider buffer about 2.3 ps.

Runs: `signoff sim` of the div bench with the ring cells added to its cell list, folders `build/signoff/div-div-tt`, `-ss` and `-ff`. Whole bench 186, 185 and 103 s, with 259, 276 and 258 s of CPU in the five count runs.

## With the resized phase buffer

The phase buffer's comparator devices grew from 2 to 8 fins (nine buffers on the ring in the swing run, one in the count runs). The same codes then ran the ring about 0.2 % slower, and the swing at 4.4 GHz hardly moved.

| corner | run frequency | high level | miscounts | duty at N = 16 | delay at N = 16 | ring CPU | swing time | bench time |
|---|---|---|---|---|---|---|---|---|
| tt | 4.3797 GHz | 0.461 V | 0 | 50.2 % | 52.6 ps | 13.7 s | 36 s | 96 s |
| ss | 4.3787 GHz | 0.490 V | 0 | 50.3 % | 66.1 ps | 11.8 s | 30 s | 76 s |
| ff | 4.3798 GHz | 0.445 V | 0 | 50.2 % | 43.3 ps | 9.0 s | 25 s | 73 s |

The larger comparator shortens the divider's delay by 4.5 to 6 ps. Runs `build/signoff/div-div-tt-phbuf`, `-ss-phbuf` and `-ff-phbuf`, with a lighter load on the machine than the first set.
