# DCO supply pushing

The DCO moved by -490, +225 and -788 MHz/V of `vdd` at its 4 GHz codes (tt, ss, ff), the sum of two large terms of opposite sign (note "Supply step loses lock in the model"). We took both terms down in the design. The ring's node loads no longer have a terminal on `vdd`, and the bias sets the DAC current in a replica of the DAC cells instead of in a diode, so the cells follow the replica when `vdd` moves. The DCO now moves by -63, +48 and -48 MHz/V, against the 70, 60 and 80 MHz/V that the logic holds through a 5 % step.

## Design

The node loads `Ncl0` to `Ncl7` are now MOS capacitors from the phase node to `vss` (gate on the node, source, drain and bulk on `vss`), 4500 fins each. Their charge depends on the node voltage alone. The channel forms only above the threshold, so the load grows with `vr`, and the tuning curve flattens at the top of the range. The base cell is cut from 1940 to 1200 fins (3600 after the scaling below) to keep the lowest band under 3.0 GHz.

```
   vdd ---+---------------+---------------+---------------+
          |               |               |               |
       Npdiode          Npset           Npcopy          DAC cells
       7680 fins        7680 fins       1536 fins       gates on vbp,
       gate vbp         gate vbp        gate vbp        drains on vr
          |               |               |
   vbp ---+              set           follow ---+--- Cfollow 2 pF to vss
          |               |               |      |
       Nfollow          Rtop 31 ohm     Nref     Nnoff (disable)
       gate follow        |             gate res
          |              res -----------+
         vss              |
                        Rref 95 ohm
                          |
                         vss
```

`Npset` carries V(res)/Rref, 3.1 mA, with its drain at `set`, near the ring's `vr` at 4 GHz. When `vdd` rises, `Npset` and every DAC cell see the same rise of their drain-source voltage, and the loop raises `vbp` until `Npset` carries the set current again. The cells follow, because their drains, like `set`, are held by the ring and the resistors and do not move with `vdd`. The diode only closes the loop. `Rtop` places `set`. The cancellation is exact only where the cell drains sit at the same voltage as `set`, and the 4 GHz `vr` differs by corner (0.37 V at tt, 0.41 V at ss, 0.35 V at ff), so `Rtop` balances tt against ss.

The DAC cells now run at 0.41 uA a fin instead of 1.22 (every cell fin count three times larger, the integral LSB three fins). Nearer weak inversion their current depends less on the gap between their drain voltage and `set`, which is what lets one `Rtop` serve tt and ss.

| Device | Before | After | Reason |
|---|---|---|---|
| `Ncl0` .. `Ncl7` | drain and source on the node, gate on `vdd`, 4000 fins | gate on the node, the rest on `vss`, 4500 fins | charge no longer depends on `vdd` |
| `Nbase` | 1940 fins | 3600 fins | lowest band under 3.0 GHz with the new loads, at a third of the density |
| band and integral cells | 3520 .. 110, 16 .. 1 fins | three times larger | 0.41 uA a fin |
| `Npset` | - | 7680 fins | replica that sets the current |
| `Rtop` | - | 31 ohm | drain of `Npset` near the 4 GHz `vr` |
| `Npdiode` | 2560 fins, sets the current | 7680 fins, load of the loop | same density as `Npset` |
| `Npcopy` | 512 fins | 1536 fins | one fifth of `Npset` |
| `Nfollow` | source on `res` | source on `vss` | sinks the diode current |
| `Cfollow` | - | 2 pF | dominant pole of the loop |

Without `Cfollow` the new loop oscillated at 9 to 13 GHz with about 0.3 V peak to peak on `set` and `follow` (tt, DCO and bias transient from the operating point, 12 ns, outside the project). With 2 pF it settles within a nanosecond with no ringing.

## Measured

Schematic, `signoff sim signoff/sairo.toml supply --corner <corner>`, this branch. "Ring held" is the diagnostic copy in which every ring device on `vdd` is held at the nominal supply, so what moves is the DAC and the bias. The ring's share is the difference.

| Corner | Codes (band, integral) | df/dvdd | Ring held (DAC and bias) | Ring's share |
|---|---|---|---|---|
| tt | 14, 98 | -63.4 MHz/V | -59.1 MHz/V | -4.3 MHz/V |
| ss | 24, 131 | +48.4 MHz/V | +53.4 MHz/V | -5.0 MHz/V |
| ff | 9, 107 | -48.2 MHz/V | -44.8 MHz/V | -3.4 MHz/V |

The ring's share fell from about -2 GHz/V to -5 MHz/V, what is left being the P-bank gating on `vdd`. The DAC term fell from +1636, +2594 and +1093 MHz/V to the figures above.

## Attempts

| Attempt | Change | tt | ss | ff | Kept |
|---|---|---|---|---|---|
| 1 | loads to `vss` (4500 fins), base 1200 fins, replica servo with `Rtop` 25 ohm, cells at 1.22 uA a fin | -9.2 | +216.1 | +35.0 | no |
| 2 | cells and bias at a third of the density, `Rtop` 38 ohm | failed | -208.9 | failed | no |
| 3 | `Cfollow` 2 pF, `Rtop` 32 ohm | -65.3 | +39.3 | -50.9 | replaced by 4 |
| 4 | `Rtop` 31 ohm | -63.4 | +48.4 | -48.2 | yes |

Figures are df/dvdd in MHz/V from the supply bench. Attempts 1 and 2 ran with the oscillating loop, which we found only after attempt 2, so their figures are not trusted. In attempt 2 the tt and ff benches stopped on "vr still moves by 12.4 MHz worth" and similar, and ss landed at integral code 0 with the DAC term at -204 MHz/V. Attempt 1 already showed the split: the ring's share was -5.1, -4.3 and -3.9 MHz/V, and the DAC term +220 MHz/V at ss because `set` sat 20 to 60 mV from where the cells' drains needed it.

Before the supply bench we compared candidate loads on the bare ring with `vr` from a source (tt, ss and ff, outside the project):

- Ideal 250 fF capacitors matched the old load within 2 % at tt, but at ss the ring ran at 3.04 GHz with `vr` at 0.46 V against 4.06 GHz with the old load, the failure of the note "Slow corner out of reach with ideal node capacitors". Dropped.
- Loads from the node to `vss` at 6000 fins kept 4 GHz at `vr` = 0.43 V at tt but needed 0.51 V at ss, too close to the DAC's headroom. 5000 fins needed 0.44 V at ss, and 4500 fins, with the base cut, was taken.

In DC runs of the bias and one DAC at the 4 GHz codes, channels of 80 nm instead of 40 nm on every mirror device made the DAC's supply sensitivity worse at every corner, so the cells keep 40 nm. Going from one to three times the fin count at the same current cut the spread between the `Rtop` that suits tt and the one that suits ss.

## Other rows

Schematic, this branch, one corner at a time.

| Figure | tt | ss | ff | Before (tt / ss / ff) |
|---|---|---|---|---|
| Lowest band (GHz) | 2.5701 | 2.4984 | 2.7664 | 2.2834 / 2.2248 / 2.2751 |
| Highest band (GHz) | 6.1031 | 5.0709 | 6.9457 | 5.6938 / 4.9568 / 6.0096 |
| Band overlap (%) | 119.0 | 123.2 | 119.0 | 121.5 / 118.0 / 122.9 |
| Band step (MHz) | 73.11 | 41.96 | 102.69 | |
| Integral LSB (MHz) | 0.6423 | 0.3741 | 0.8963 | |
| Static P unit (ppm) | 21.93 | 16.65 | 28.76 | 15.59 / 13.62 / 17.72 |
| `vr` at 4 GHz (V) | 0.3697 | 0.4072 | 0.3500 | 0.434 at tt |
| Cold starts failed | 0 | 0 | 0 | |

The range and overlap come from `signoff sim signoff/sairo.toml dco --corner <corner>`. At ss the model bench (`signoff sim signoff/sairo.toml model --corner ss`) gave no loss of lock after the supply step (`drift_supply_lock_lost` 0, with its own df/dvdd of +48.4 MHz/V) and none in the temperature ramps, a lock time of 2.196 us and a bandwidth of 15.44 MHz. It also gave 0.9369 ps of jitter against 0.7033 before, with the ring at -88.37 dBc/Hz at 1 MHz (-90.78 before) and white FM of 8.71e-17 s^2/s (4.80e-17). PICO's excess over the grid rose to 15.71 % and the Kp-only case with a 1 kHz flicker corner to 12.38 %, so both of those rows (at most 10 %) are now missed at ss. At ff the model bench (`model --corner ff`) met every row it judges: no loss of lock after the supply step (its own df/dvdd -48.2 MHz/V) or in the ramps, 0.8304 ps of jitter, PICO's excess 3.726 %, the Kp-only excesses 60.18 % and 3.042 %, a bandwidth of 22.97 MHz and a lock time of 1.964 us. The model bench was not run at tt, nor the loop bench at any corner.

At tt the phase-spacing bench (`signoff sim signoff/sairo.toml phases --corner tt`) gave a worst spacing error of 2.035 ps against 1.097 before, and the power bench (`power --corner tt`) 8.0537 mW in all, with 4.7879 mW in the bias (the replica adds 3.1 mA). Both runs measured the ring before it had settled: the phases bench's cold runs averaged 3.6794 GHz over their last window and its gaps drifted by up to 1.303 ps between the window's halves, and the power run ran at 3.7768 GHz with `vr` still moving by 29.5 mV. In a cold start of the DCO and bias at tt (band 14, integral code 0, enable at 0.5 ns, outside the project) `vbp` reached its final value about 5 ns after the enable, against about 3 ns before, and the ring settled about 9 ns after it. The start-up pull-down `Nkick` now pulls three times the gate capacitance. The sequencer's 128 ns of bias settling covers this, but the cold windows of those two benches do not.

Two effects of the change reach the loop. We expect the DAC cells nearer weak inversion to give more current noise for the same current, and the DAC and bias already set the ring's thermal noise (note "Lower DAC and bias noise"). The noise bench, which splits the noise by source, was not run on this design. The P unit grew by 41 % at tt, 22 % at ss and 62 % at ff, because the new load holds less charge than the old one at the 4 GHz `vr` while the P units still switch between full inversion and none, so every `kp` code is a larger step. The `kp` ceiling of 13 was set by tt with the old unit.

## After the merge with the PICO and drift work

On the merged branches (model bench at tt, ss and ff, schematic) the PICO rows at ss are met again. With `kp` bounded by its lag-1 target the larger P unit gives a lower `kp` code, not a higher bandwidth (note "PICO bounds the loop gain by a lag-1 target", section "Target after the supply fix"). The supply step loses no lock at any corner.

Making `Nkick` and `Nstart` three times larger to restore the 3 ns bias start stopped the DC operating point of the DAC preset deck at ff ("Transient op failed, timestep too small" at node `en_b` of the bias, model bench at ff), so the sizes were kept. The phases bench's cold runs now last 10 ns in place of 7.5 ns and the power bench's window starts at 7 ns in place of 3 ns, both after the bias servo and the ring have settled. At tt the phases bench then gave a worst spacing error of 1.793 ps at a mean of 3.9905 GHz, with the gaps drifting by 0.196 ps between the window's halves, and the power bench 8.3344 mW (`signoff sim signoff/sairo.toml phases --corner tt` and `power --corner tt`, merged branches).

## Open points

- The DAC noise. A larger `Npset` against the DAC would cut the bias share at the cost of bias current, but the cells' own share stays. The jitter at ss went from 0.70 to about 0.83 ps, well inside the specification's 5 ps.
- The tt figure is within 7 MHz/V of its limit and rests on where `set` lands against `vr`. A regulated ring supply, a block of its own with its own bench, would remove the dependence on `vdd` without this balance and would let the cells go back to their old density.
