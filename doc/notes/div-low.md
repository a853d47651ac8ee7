# Divider at 3.0 GHz and fcount

The divlow bench checks the divider at the low end of the DCO range and the ripple counter. It runs the count deck of the div bench for N = 12 to 16 with the input at 3.0 GHz, and the whole `sairo_div` at 4.4 GHz with N = 16 for the fcount run (count, clear, 27 prescaler cycles with `en` high, read). The six runs go side by side, at most five ngspice at once, each on one thread. No row reads the bench, so a whole sign-off run leaves it out.

We ran it with `make divlow`, which calls `signoff sim signoff/sairo.toml divlow --corner tt,ss,ff -j 1 --out build/signoff/divlow`. The option `-j 1` keeps the corners one after another, because signoff otherwise starts them side by side and the three corners would hold fifteen ngspice. The run took 465 s of wall time and 1002 s of CPU (GNU time on the signoff call) with other benches sharing the machine.

## Results

Schematic of `sairo_phbuf`, `sairo_prescaler`, `sairo_counter` and `sairo_fcount`. The input swing `vr` is taken from the phase buffer's table. CPU is the sum over the six ngspice runs.

| corner | `vr` at 3.0 / 4.4 GHz | miscounts at 3.0 GHz | fcount errors | fcount read | bench time | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | 0.40 / 0.50 V | 0 | 0 | 28 of 28 | 139 s | 352 s |
| ss | 0.45 / 0.58 V | 0 | 0 | 28 of 28 | 197 s | 312 s |
| ff | 0.35 / 0.45 V | 0 | 0 | 28 of 28 | 128 s | 324 s |

Every output period held exactly N input cycles, and every run went through at the first step (115 steps a cycle). The count before the clear is whatever the ripple counter powered up into (1004, 28 and 940), and it read 0 after the clear at every corner.

## Failed runs

The first runs at tt and ss failed after their simulations had ended, with "table div.dat is missing". The bench script read the results of five count runs from a list of six runs, so on the sixth pass it looked for a count table in the fcount run's folder. The loop now takes the first five runs only, and a separate run at ff (`build/signoff/divw-divlow-ff`, 151 s, 0 miscounts, 0 fcount errors) and at tt (`build/signoff/divw-divlow-tt`, 151 s, the same figures) passed before the `make divlow` run above.
