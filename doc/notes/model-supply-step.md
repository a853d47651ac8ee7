# Supply step loses lock in the model

A ±5 % supply step, applied at once to a loop locked at 4.0 GHz, lost lock in the loop model in every run. With the stub parameters of `tests/cases/` (df/dvdd = 1.57 GHz/V, 11 MHz per 1 % of supply from the review of the first loop) the step moves the DCO by 52 to 58 MHz, the word runs into its rail and the logic searches the band again, at tt, ss and ff. With the first block measurements each step also lost lock, and the gear pulled in again from the same band with no new search: at tt (df/dvdd = -0.52 GHz/V, an 18 MHz step) within about 350 cycles, and at ss (+0.23 GHz/V, 7.6 MHz, with the tt noise) within about 200.

Cause: at the moment of the step the P path holds about ±1.6 MHz (kp near 54, still on its way down from the preset) and ±0.3 MHz once PICO has settled, and ki = 64 slews the word 7.5 kHz a cycle. The edge difference walks several hundred picoseconds and the run-length rule sets loss of lock after `lol_run` equal decisions (31 in these runs; the reset value is now 63). A step wider than the integral range left beside the word (about ±43 MHz at ss) also forces a search.

Fix: the DCO's supply sensitivity has to come down, because no setting of the logic holds a step of this size. Below about half the integral range the loop reacquires from its own band, as at tt. Holding lock through the step needed it within roughly 1 MHz (about 30 MHz/V), and with the long-run rule of the logic about 60 MHz/V (below). The pushing was the sum of two large terms of opposite sign (next section). The node loads now have no terminal on `vdd`, and the bias sets the DAC current in a replica of the cells whose drain sits near `vr` (note "DCO supply pushing"). The DCO moves by -63.4, +48.4 and -48.2 MHz/V at tt, ss and ff on the schematic. The model reports the case as `drift_lock_lost` and `drift_band_searches`.

## Split between the node loads and the DAC (first design)

Two terms move the DCO with the supply. The DAC cells and the bias give more current as `vdd` rises, which lifts vr and speeds the ring. The ring's node loads `Ncl0` to `Ncl7` (4000 fins each) have their gates on `vdd` and their channel on the phase node, so their charge grows with `vdd` and the ring slows.

The supply bench (`tb/supply.tcl`, bench `supply`) splits them on the schematic. It finds the 4 GHz codes as the block measurements do and runs the same fixed-code frequency runs (P bank parked, `vdd` at nominal and ±5 %) twice: once as designed, and once from a diagnostic copy of the bench's netlist held at the nominal supply while `vdd` steps. The slope is the secant over the two steps, as in the block measurements. The results below are from `signoff sim signoff/sairo.toml supply --corner <corner>` at commit 2f3947c (schematic, one run a corner, about 2 CPU minutes each), when the copy held only the load gates. The copy now holds every terminal of `sairo_ring` on `vdd` (the loads have none left), so the held figure is the DAC and bias term and the difference is the whole ring's share.

| Corner | Codes (band, integral) | df/dvdd as designed | Load gates held | Node loads' share |
|---|---|---|---|---|
| tt | 24, 157 | -486.6 MHz/V | +1640.1 MHz/V | -2126.8 MHz/V |
| ss | 32, 148 | +225.4 MHz/V | +2594.0 MHz/V | -2368.6 MHz/V |
| ff | 22, 141 | -788.2 MHz/V | +1092.6 MHz/V | -1880.7 MHz/V |

The nominal runs of the two netlists agree within 0.2 kHz, and vr takes the same value in both at every supply (0.4292, 0.4333 and 0.4362 V at tt). The held figure is therefore the DAC and bias acting through vr (0.10 V/V at tt, 0.21 at ss and 0.05 at ff), and the loads' share acts at a fixed vr. The P bank's parked gates also sit on `vdd` and stay in the held figure, but they hold 63 fins against the loads' 32000.

The two terms nearly cancel at tt and ff, and the DAC's wins at ss, where its cells have the least drain-source voltage. The pushing is not linear over the step at ss: as designed, the 5 % drop moves the DCO by -14.4 MHz and the rise by +0.6 MHz, so the model's secant step of 7.6 MHz understates the drop by half. At tt the two steps are +14.7 and -19.4 MHz, and at ff +32.7 and -25.2 MHz. The ss runs ended with up to 1.8 MHz worth of vr settling left in their windows, about ±15 MHz/V on the slopes there.

## Limit for the logic

We repeated the step with the sign-off run's block and noise files (loop model, schematic block measurements), with the long-run rule of the note "Lock lost in the model's temperature ramps" in the logic. The steps are 18.1 MHz at tt, 7.6 MHz at ss and 29.0 MHz at ff, and lock was lost in both directions at every corner, as before.

Scaled steps show what the logic can hold. With the rule in, lock held through steps of up to 2.0 MHz at ss, 2.5 MHz at tt and 3.0 MHz at ff in both directions, with the edge within 32, 26 and 37 ps. Lock was lost at 2.5 MHz at ss and once at 3.0 MHz at tt. A 5 % step within those sizes needs |df/dvdd| below about 60 MHz/V at ss, 70 at tt and 80 at ff, against 230, 520 and 790 MHz/V measured.

We also tried, in a copy of the logic port, the fastest response the loop filter allows: the gear restarted in lock after 8 equal decisions with `gear_step` at 3 LSB a cycle. The flag then stayed set through the full steps, but the edge moved by 208 ps at tt, 70 ps at ss and 440 ps at ff, up to 1.7 periods of the 4 GHz output, and a gear at 8 equal decisions would also start on noise in normal tracking. No logic rule holds the phase through these steps, so the DCO's supply pushing has to come down in the design.

## Split after the fix

Schematic, `signoff sim signoff/sairo.toml supply --corner <corner>` on this branch, with the ring's supply held in the diagnostic copy. Each run took about 220 s of ngspice CPU and 225 to 237 s of wall time.

| Corner | Codes (band, integral) | df/dvdd as designed | Ring held | Ring's share | Limit for the logic |
|---|---|---|---|---|---|
| tt | 14, 98 | -63.4 MHz/V | -59.1 MHz/V | -4.3 MHz/V | 70 MHz/V |
| ss | 24, 131 | +48.4 MHz/V | +53.4 MHz/V | -5.0 MHz/V | 60 MHz/V |
| ff | 9, 107 | -48.2 MHz/V | -44.8 MHz/V | -3.4 MHz/V | 80 MHz/V |

At ss the 5 % drop moves the DCO by -1.8 MHz and the rise by +1.4 MHz, at tt by +2.7 and -1.8 MHz, and at ff by +2.1 and -1.5 MHz. These are within the 2.0 and 3.0 MHz steps that held lock above at ss and ff, while the drop at tt lies 0.2 MHz past the 2.5 MHz that held there, so tt has the least margin. The attempts that led here are in the note "DCO supply pushing".

The loop model with these block measurements (`signoff sim signoff/sairo.toml model --corner ss` and `--corner ff`, this branch) lost lock in neither direction of the step at ss or ff. It was not run at tt.
