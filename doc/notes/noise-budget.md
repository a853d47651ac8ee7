# DCO noise budget

ngspice has no periodic noise analysis, and its devices are silent in a transient. The DCO's phase noise is therefore an estimate, built from the ring's simulated impulse sensitivity and the device noise that `.noise` gives at bias points along the cycle. Every figure below is such an estimate on the schematic.

## Sensitivity

One transient of `sairo_dco` with its bias, at the 4.0 GHz codes of the corner, holds the kicks. The deck is `tb/noise_kick.sp`, and the lane and divider buffers carry the loop deck's loads, as in the frequency runs that set the codes: a whole `sairo_sa` on lane 0, `lane_clock` on lanes 1 to 7 and `sairo_prescaler` in reset on the divider buffer. The P bank is parked. Ideal current sources on the bench side, written into the run's `kicks.inc`, inject triangular pulses of 4 ps:

- 20 kicks of 2 fC (about 1 % of a node's swing charge), three cycles apart, cycling through the eight nodes with a fractional advance that spreads them evenly over the cycle,
- one kick of 4 fC followed three cycles later by a kick of 2 fC on the same node at the same phase, to show that the kicks stay linear,
- one kick of 20 fC into `vr`, read over the following ten cycles.

The edges are the eight differential crossings of ph_k against ph_k+4 a cycle. Their times are fitted as one line in the cycle count, an offset for each crossing, a quadratic drift, a step for each kick (crossings within one cycle after a kick are left out) and a term proportional to the running integral of `vr`. The step is the fast part of a kick. The `vr` term carries the slow part: charge that reaches `vr` raises it and speeds the ring for a few time constants of that node. The cycle means of `vr` are fitted as decaying steps a_j with one time constant tau, and the slow part of kick j is k_v a_j tau, with k_v the fitted coefficient of the `vr` integral.

The sensitivity of a node is g(psi) = (fast + slow) / q in s/C, with psi the phase after the node's own rise. The kicks on all eight nodes are folded into one g(psi), and node k uses g(theta - phi_k), with phi_k its measured delay after ph0. The `vr` sensitivity g_vr is the shift of the `vr` kick over its charge.

## Sources

At 12 phases of the cycle before the first kick, the node voltages of the transient are held by 10 mOhm clamps (noiseless) in a deck of `sairo_ring` alone, and `.noise` runs with the Sparse solver (`.options klu=0`) at each node. The noise voltage over a clamp is the device's current noise times 10 mOhm. For each device whose channel joins a node to another net, the white density S (A^2/Hz) is read at 100 MHz less its flicker line, and the flicker coefficient K (A^2) is the flicker density at 100 kHz times 100 kHz. The DAC and its bias are run once the same way, with `vr` held at its mean, and every element of `sairo_idac` and `sairo_bias` is summed.

A device between node a and net b sees g_d(theta) = g_a(theta) - g_b(theta), where g_b is g_vr for `vr` and 0 for `vss`. With the cycle mean written as <>:

| Quantity | Expression |
|---|---|
| White-FM coefficient (s^2/s) | c = sum over devices of <g_d^2 S_d> / 2 |
| White part | L(f) = f0^2 c / f^2 |
| Flicker term (s^2) | A = sum over devices of <g_d sqrt(K_d)>^2 |
| Flicker part | L(f) = f0^2 A / (2 f^3) |
| 1/f^3 corner | f_c = A / (2 c) |
| DAC and bias | c = g_vr^2 S / 2, A = g_vr^2 K |

These are the time-variant results of "A general theory of phase noise in electrical oscillators" (sections on the impulse sensitivity function and on 1/f^3 noise) with g = Gamma / (q_max omega_0). Noise between devices is taken as uncorrelated. The ring's gate noise, the noise of the lane buffers and samplers and the low-pass of the `vr` node above about 300 MHz are left out. Devices whose drain and source sit on the same node (node loads and P bank) carry no net channel noise.

## Detector

The sense amplifier's input-referred white density comes from `.noise` at its balanced point (clock high, both inputs at vdd/2). It is integrated over 1/(2 t_int), where t_int is half the time from the sampler clock's mid-level to its outputs parting by vdd/2, because the input pair integrates only until regeneration takes over. The rms voltage over the slope of the divider edge at the sampler input, from one short run of `sairo_bbpd`, gives `bbpd_noise_s`. The balanced point also counts the latch devices at full gain, so the figure is on the high side. The reference floor is assumed at -150 dBc/Hz.

## Results

The figures come from `signoff sim signoff/sairo.toml noise --corner tt` (and `ss`, `ff`) in this worktree, with the codes found by `dco::codes_for` at each corner (schematic, 2026-12-20). Phase noise is at 1 MHz from 4.0 GHz, free running.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, integral code | 24, 157 | 32, 149 | 22, 141 |
| `vr` (V), its time constant (ns) | 0.433, 0.52 | 0.455, 0.72 | 0.423, 0.35 |
| `vr` sensitivity (ps/fC) | -0.095 | -0.086 | -0.088 |
| Double kick over twice the single one | 1.004 | 0.996 | 0.996 |
| Fit residual of the edge times (fs rms) | 3.9 | 5.3 | 3.2 |
| DAC and bias, thermal (dBc/Hz) | -81.6 | -82.8 | -81.7 |
| DAC and bias, flicker (dBc/Hz) | -93.5 | -93.9 | -94.4 |
| Ring devices, thermal (dBc/Hz) | -97.6 | -95.8 | -99.3 |
| Ring devices, flicker (dBc/Hz) | -106.1 | -104.2 | -108.1 |
| Latch NMOS / PMOS, thermal (dBc/Hz) | -101.8 / -103.0 | -100.3 / -101.7 | -103.5 / -104.3 |
| Stage NMOS / PMOS, thermal (dBc/Hz) | -105.0 / -105.7 | -102.9 / -102.7 | -106.7 / -108.4 |
| Stage NMOS / PMOS, flicker (dBc/Hz) | -109.2 / -110.0 | -107.5 / -107.7 | -110.8 / -112.5 |
| Total (`ring_pn_1mhz_dbc`) | -81.2 | -82.2 | -81.4 |
| `ring_white_s2_per_s` | 4.45e-16 | 3.47e-16 | 4.34e-16 |
| rms a reference cycle (ps) | 1.33 | 1.18 | 1.32 |
| 1/f^3 corner, whole DCO (kHz) | 66 | 80 | 54 |
| 1/f^3 corner, ring devices alone (kHz) | 141 | 145 | 132 |
| `bbpd_noise_s` (ps) | 0.19 | 0.27 | 0.15 |
| CPU of `noise::measure` (s) | 144, 163 (two runs) | 146 | 178 |

At tt the node sensitivity has a cycle mean of -43 s/C against an rms of 96 s/C, and nearly all of the mean (-39 s/C) is the slow part, because a kick into a high node returns its charge to `vr` and the raised `vr` speeds the ring. A device between a node and `vr` loses most of that mean, since its noise current leaves `vr` as it enters the node. The latch flicker terms lie 8 to 15 dB under the stage terms.

The DAC and its bias set the DCO's white noise at every corner (see the note on the DAC bias noise). The ring's own devices give about 16 to 20 dB less, which is about 0.2 ps rms a reference cycle.

With the loop deck's lane loads in the kick run and the comparator of `sairo_phbuf` at 8 fins, the noise bench at tt (schematic, band 24, integral code 175, `vr` at 0.434 V with a time constant of 0.52 ns) gave -91.35 dBc/Hz at 1 MHz in all, 4.21e-17 s^2/s of white FM (0.41 ps rms a reference cycle), a 1/f^3 corner of 88.8 kHz and a fit residual of 3.9 fs. By source at 1 MHz the DAC and bias gave -92.93 (thermal) and -104.14 dBc/Hz (flicker), the latch NMOS and PMOS -101.67 and -103.31 (thermal), and the stage NMOS and PMOS -106.38 and -105.99 (thermal) and -110.62 and -110.10 dBc/Hz (flicker). `bbpd_noise_s` was 0.19 ps. The 16 runs took 132 s of ngspice CPU with two at once.

## Running it

`noise::measure` in `tb/lib/noise.tcl` takes the band and integral codes, runs the transient, 12 ngspice runs of eight `.noise` analyses each, the DAC run and the two detector runs, writes `noise_measured.json` and calls `python3 model/noise.py budget`, which writes `noise.json`. The detector runs go beside the transient, and the `.noise` runs and the DAC run side by side after it, up to four ngspice at once (`schedule::all`). `cpu_s` in `noise_measured.json` is the ngspice CPU of these runs. The model bench runs the whole measurement as one lane beside its block runs. `python3 model/noise.py plot noise_measured.json FILE.png` draws the phase noise by source. The bench `noise` (`tclsh tb/noise.tcl`) runs it after `dco::codes_for`.
