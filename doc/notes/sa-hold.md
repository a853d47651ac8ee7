# Sampler output left floating by a moving divider

The first `sairo_sa` was a plain StrongARM latch of 11 devices. In the BBPD bench (bench `bbpd`, `signoff sim signoff/sairo.toml bbpd --corner tt`, with a lead preset and then the divider 20 ps late, tt, schematic), `sp` fell to 0.30 V and stopped there, while `sn` was pulled down to 0.63 V. The SR latch then flipped only about 100 ps after the reference edge, and the decision depended on the state the latch was in.

The divider input is full swing and, in lock, moves through the sampling aperture. In a StrongARM the low output is held only through the latch NMOS and the input device on its side. When `divb` fell after the decision, that input device turned off, so `sp` floated, and the cross-coupled NMOS on the other side, still partly on at 0.3 V, let the rising `div` pull `sn` down.

We added a hold pair, two cross-coupled NMOS from the outputs to a foot clocked by `clk`. It holds the low output at ground whatever the inputs do after the decision. In the same run `sp` fell below 0.1 V within 20 ps of the decision and `sn` went back to `vdd`.

We first tied the hold pair to the tail to save the foot device. That discharged both outputs into the tail from the start of evaluation, lowered the input's share of the decision, and the switching skew moved from 8.3 ps after a lag to 19.3 ps after a lead (tt, schematic). The hold pair has its own foot, and the sampler has 14 devices.
