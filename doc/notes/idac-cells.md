# DAC cells and their device count

Every cell is a slvt PMOS at l = 40n biased near 1.22 uA a fin, so a cell's weight is its fin count. The integral LSB is one fin, an ith cell is 16 fins, a band step is 110 fins, and the base is 1940 fins.

We first planned to switch every cell at its gate, between vdd and vbp, which costs three devices a cell. A cell turned on returns the charge of its gate to vbp, and turning it off takes none back. With the delta-sigma output toggling the integral cells every reference cycle, that is a current of up to about 60 nA into vbp, which moves every cell by the same share of the bias current (estimated by hand, not simulated). At a 156 uA bias that is several integral LSB, and it depends on the activity of the code.

The integral cells therefore switch in series at the drain, with the gate held on vbp, and only the band cells switch at the gate, since band moves only during band search. This costs 95 devices, 5 over the 90 planned for the DAC.

| cells | count | devices each | devices |
|---|---|---|---|
| base | 1 | 1 | 1 |
| band (gate switched) | 6 | 3 | 18 |
| ith (drain switched) | 15 | 4 | 60 |
| ibin (drain switched) | 4 | 4 | 16 |

The node loads, the DAC cells' current density and the bias that sets it changed later to cut the supply pushing (note "DCO supply pushing"), so the sizes and figures above are those of the earlier design.
