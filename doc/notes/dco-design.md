# DCO design

The DCO is `sairo_dco`, which holds the ring (`sairo_ring`), the current DAC (`sairo_idac`), 20 pF on vr and the wire load of vr. The DAC takes vbp from `sairo_bias`, which sits beside the DCO in `sairo_top`.

## Ring

Four pseudo-differential stages drive ph_k from ph_(k+3), so the crossing at the end closes the ring with one inversion for the differential mode. Every stage inverter is 256 fins of slvt on each side, with its PMOS source on vr. Each pair ph_k, ph_(k+4) is held complementary by a latch of 192-fin inverters, three quarters of the stage, which makes the state with ph_k = ph_(k+4) unstable. Every node carries a 4000-fin NMOS with its gate at vdd and its channel on the node, so the node load is close to 400 fF and tracks the devices over the corners.

The P bank has 127 units of one fin each, built like the node load but with the gate driven by the gating logic. Bit k (k = 1 to 6) is split into half A and half B of 2^(k-1) fins each, and bit 0 is one fin on half B. The fins are spread over the eight nodes so that each node carries 15 or 16.

| kpen_k | bbq | half A | half B |
|---|---|---|---|
| 1 | 1 | on | on |
| 1 | 0 | off | off |
| 0 | either | on | off |

A parked bit therefore holds half of its weight, and neither a kp change nor the gear shift moves the mean frequency, except for half a unit when kpen0 changes. bbq is inverted once and drives a NAND (half A) and a NOR (half B) for every bit, so the gates of the bank follow bbq within about 20 ps. bbqb drives only a matching gate load.

## DAC

Every cell is a slvt PMOS at l = 40n from vdd into vr, biased near 1.22 uA a fin, so a cell's weight is its fin count.

| cells | weight | switching |
|---|---|---|
| base | 1940 fins | always on |
| band5..band0 | 110 x 2^k fins | gate, between vdd and vbp |
| ith14..ith0 | 16 fins each | series PMOS at the drain |
| ibin3..ibin0 | 8, 4, 2, 1 fins | series PMOS at the drain |

A band step is therefore 110 integral LSB, and the integral range of 255 LSB is 2.3 band steps. The integral cells switch at the drain because the delta-sigma output toggles them every cycle (see `idac-cells.md`).

## Bias

The reference current is the gate-source voltage of an lvt NMOS at l = 40n over a 1.9 kohm resistor (156 uA at tt). Near 1.7 uA a fin that voltage stays at 0.28 to 0.31 V from -40 to 125 C, so the current follows 1/rscale and little else. A source follower closes the loop, a 128-fin diode gives vbp, and the 128-fin copy that feeds the reference has its drain near 0.5 V, close to the ring's vr. An inverter on the resistor node pulls vbp down while no current flows, and en low holds vbp at vdd and the follower off.

## Results

Schematic, from the dco bench (`signoff sim signoff/sairo.toml dco`) at each corner.

| figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 2.288 | 2.230 | 2.279 |
| f_high_ghz | 5.706 | 4.968 | 6.023 |
| overlap_pct | 122.4 | 116.6 | 124.0 |
| band_step_mhz | 55.65 | 40.18 | 62.04 |
| int_lsb_mhz | 0.485 | 0.341 | 0.548 |
| int_range_mhz | 123.8 | 87.0 | 139.8 |
| kp_unit_ppm | 15.59 | 13.62 | 17.72 |
| kp_mean_shift_ppm | 7.0 | 6.2 | 13.2 |
| p_switch_ps | 17.6 | 21.3 | 15.2 |
| vr_4ghz_v | 0.433 | 0.455 | 0.422 |
| ring_4ghz_ma | 6.10 | 5.81 | 7.11 |
| cold_start_fails | 0 | 0 | 0 |

The mean shift is the spread of the five codes' means. Most of it is the half unit of bit 0, and the rest is within the measurement noise of about 5 ppm. The starts are run without mismatch.

| block | BSIM-CMG devices |
|---|---|
| sairo_ring | 150 |
| sairo_idac | 95 |
| sairo_bias | 14 |

The node loads, the DAC cells' current density and the bias that sets it changed later to cut the supply pushing (note "DCO supply pushing"), so the sizes and figures above are those of the earlier design.
