# Power at 4.0 GHz

The `power` bench (`tb/power.tcl`, deck `tb/power.sp`) runs every analog block of the IP at 4.0 GHz and reads each block's supply current. `power.total_mw` is the mean current of the IP blocks times `vdd` over two whole reference cycles, which are 32 DCO cycles. The locked row allows at most 30 mW at tt. The logic's power comes from the flow's power report at the typical Liberty corner. The bench runs the flow beside its transistor run and prints `analog_mw`, `logic_mw` and their sum as `total_mw`, with `logic_included = 1` (see the note on the logic's flow).

## The deck

The blocks are placed as `sairo_top` wires them, but each block takes its supply from the common `vdd` through its own 0 V source, whose current is the block's:

| branch | contains | in `total_mw` |
|---|---|---|
| `bias` | `sairo_bias` | yes |
| `dco` | `sairo_dco` (ring, DAC, P-bank gating, `vr` capacitor) | yes |
| `lane_buffers` | the eight `sairo_phbuf` lane buffers, with the charge into the sampler clock inputs | yes |
| `div` | `sairo_div`: its buffer, prescaler, counter and ripple counter | yes |
| `bbpd` | `sairo_bbpd`, with the charge into the ring's gates on `bbq` and `bbqb` | yes |
| `lane_samplers` | eight `sairo_sa`, each clocked by its lane buffer | no, printed apart |
| `drivers` | the `sairo_drv` on the reference and the logic input gates on `bb` and `div` | no, printed apart |

The bench checks that the branches add up to the current of the common supply within 0.1 %, so a block left on `vdd` without its own branch fails the run.

The logic's pins are static sources behind 200 ohm, set as the logic holds them in lock:

- band and integral code for 4.0 GHz from `dco::characterize` and `dco::codes_for 4.0e9` at the corner;
- `kpen` = 13, since `kpen` equals `kp` in lock and PICO converges to `kp` 13 at tt and ss in the loop model;
- N = 16 (`m` = 8, `sw` = 0) and `div_rst` low;
- `fc_en` high and `fc_clr` low, because in lock the sequencer runs frequency checks back to back and the ripple counter counts for 32 of every 37 cycles;
- `bias_en` high.

The reference is a 250 MHz source through a `sairo_drv`, with flat vertices after each rise that hold the step at 1 ps or less while the detector's sampler meets its clock edge. `bbq` and `bbqb` from the detector drive the P bank as in the loop. The lane samplers get static complementary data through 200 ohm, with the odd lanes swapped so that both outputs of the lanes fall. The lane, counter and reference nets carry `{cwire}`.

## Start and window

The operating point does not converge with `sairo_div` in the deck: gmin stepping, source stepping and the transient operating point all failed at tt, with the divider in reset as well, and with `rshunt` at 1e9 or 1e12 ohm. The same deck without the divider converged. The run therefore starts from presets with `uic`, as the loop and divider decks do: `vr` and half of the ring's phases at the settled `vr` of the DCO bench's run at the same codes, `vbp` from the bias point of the DCO bench's DAC table (`loop::bias_vbp`), and each driver in the state of its low input.

In a 6 ns trial of the deck at tt, with the earlier 2-fin buffer, the bias current reached its final value within 0.5 ns, `vr` was within 0.1 mV of its final value by 2.5 ns, and the ring's period was within 0.3 ps (0.1 %) of its final value by 2.2 ns and within 0.1 ps by 3 ns. The window therefore runs from 3 ns to 11 ns. The first reference rise is at 1 ns, so the window holds two whole reference cycles, and the divider and the detector's sampler switch exactly twice in it. A 19 ns run of the same deck at tt with the 2-fin buffer, outside the bench, gave a total of 6.7822, 6.7823 and 6.7821 mW over 3 to 11, 7 to 15 and 11 to 19 ns, and 6.7822 mW over 3 to 19 ns, so two cycles are enough. The bench prints the frequency of lane 0 in the window (`f_ghz`) and the change of the mean `vr` from the first cycle to the second (`vr_drift_mv`).

The run uses a 2.5 ps largest step. A run that stops on its step is run again at 1 ps with a notice of its own, and the bench fails if the retry stops too.

## Not in the figure

- The lane samplers and the bench's drivers, printed apart.
- The static pin sources, which stand for the logic's outputs.
- The P-bank gating's switching. The divider runs free of the reference (in the tt trial its edges lay about 1.5 ns from the reference's), so at every corner the detector decided the same way each cycle (`bbq_changes` = 0). The gating inputs and the enabled half gates that `bbq` switches are about 110 fins, which by hand estimate (0.1 fF a fin, `bbq` changing every cycle) add about 1 µW, 0.01 % of the total.
- The three cycles of each 37 in which the ripple counter is cleared rather than counting, which makes the figure slightly high.

## Results

Schematic, `signoff sim signoff/sairo.toml power --corner C`, 2.5 ps largest step, no retry needed at any corner. The row is judged at tt. The figures below are with the final `sairo_phbuf`, whose comparator devices have 8 fins:

| corner | band, integral | `f_ghz` | bias | dco | lane buffers | div | bbpd | total | lane samplers |
|---|---|---|---|---|---|---|---|---|---|
| tt | 24, 175 | 3.9955 | 2.573 mW | 4.076 mW | 0.375 mW | 0.058 mW | 0.001 mW | 7.083 mW | 0.019 mW |
| ss | 32, 176 | 3.9950 | 1.972 mW | 3.721 mW | 0.296 mW | 0.047 mW | 0.001 mW | 6.037 mW | 0.018 mW |
| ff | 22, 155 | 3.9962 | 3.303 mW | 4.967 mW | 0.498 mW | 0.075 mW | 0.001 mW | 8.845 mW | 0.023 mW |

At tt the DCO takes 58 % of the IP's power and the bias 36 %. The bias is five times the 0.5 mW that the plan's budget gives the detector, P-path gating and bias together, because its diode carries 3.1 mA to cut the noise that it mirrors into the DAC. The buffers, divider and detector are under their budgets. The analog total stays under a third of the limit at every corner. The routed logic adds 0.49 mW at tt (typical Liberty, 4147 cells), a quarter of the 2.0 mW that the plan gave it, for 7.58 mW in all (flow and power benches by `signoff sim`, schematic and routed logic).

With the earlier 2-fin comparator devices the same bench gave a total of 6.782 mW at tt, 5.798 at ss and 8.447 at ff. The 8-fin buffers add 0.25 mW to the lane buffers and 0.03 mW to the divider, which holds the ninth buffer, at tt, The 4.0 GHz integral code that the DCO bench's procedures found at tt moved from 157 to 175 between the two sets of runs.

## Cost

The bench runs the DCO bench's preset and code runs (about 50 s), one bias operating point and one 11 ns run of 742 BSIM-CMG devices (counted from the netlists). With the final buffer the power run took 96 s of CPU at tt and the whole bench 146 s of CPU and 161 s of wall time, with the ff bench running beside it. ss and ff took 167 and 146 s of bench CPU. One ngspice runs at a time.
