# BBPD hysteresis from the latch load

With the NAND SR latch hung directly on the sampler outputs, the skew at which `bb` changed depended on the previous decision. The BBPD bench (bench `bbpd`, tt, schematic) found the switch at 14.74 ps after a lag and 16.15 ps after a lead, so 1.4 ps of hysteresis. In a loop whose calibration reads the autocorrelation of `bb`, memory of this size adds a positive lag-1 term.

The input capacitance of a NAND gate depends on the state of its other input and of its output, so the two sampler outputs were loaded unequally by the stored decision. The waveforms showed about 20 mV of imbalance between `sp` and `sn` early in the evaluation, for the same divider skew after a lag and after a lead.

The sampler outputs now drive one inverter each, whose load depends only on the precharged sampler output, and the latch is made of NOR gates on the inverted signals. The NOR latch drives `bbq` and `bbqb` directly, and the retiming flop keeps its state with ratioed keepers (rvt, l = 40 nm), which keeps the BBPD at 42 devices. The hysteresis was then 0.19 ps at tt, 0.20 ps at ss and 0.39 ps at ff, with the search resolution of 0.2 ps (BBPD bench, schematic). The bench `bbpd` on today's netlists gives 0.20 ps at tt, 0.19 ps at ss and 0.16 ps at ff (runs `build/signoff/div-bbpd-tt`, `-ss` and `-ff`, counter-driven divider, 2.5 ps largest step). The runs are repeated with `signoff sim signoff/sairo.toml bbpd --corner tt,ss,ff -j 1 --out build/signoff/bbpd`.

A fine sweep around the switching skew at tt (schematic) gave switching points 14.62 to 14.67 ps after a lag and 14.82 to 14.87 ps after a lead.
