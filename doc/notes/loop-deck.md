# The loop deck

The whole loop on transistors is one plain ngspice deck, `tb/loop.sp`. It holds `sairo_top` with the logic in `d_cosim`, a `sairo_drv` on each of the 41 IP pins that the logic drives, one on the reference, input gates on the reference, `bb` and the divider clock pin `divclk`, and the lane samplers. The loop bench (`tb/loop.tcl`) runs it for both trims and the lock run, and only chooses the values, starts ngspice and measures.

## Run files

Each run folder holds three files that the deck includes, written by `loop::write_deck`:

| file | contents |
|---|---|
| `setup.inc` | the corner's header, the netlist and one `.param` for each run value |
| `reference.inc` | the reference source `Vref`, one continuation line for each rising edge |
| `logic.inc` | the `d_cosim` model on the library that `make cosim` builds |

The run values are these.

| parameter | meaning |
|---|---|
| `strap_band`, `strap_integ`, `strap_kp`, `strap_ki`, `strap_mode`, `strap_n` | strap values, taken bit by bit by the strap sources |
| `strap_skip` | 1 starts acquisition from the straps at reset release |
| `vr`, `vbp` | presets of the ring's control voltage and of the bias |
| `reset_time` | start of the reset release, 1 ns after the strap-loading edge |
| `tstep`, `tstop` | largest step and end of the run, read by the control block through `.csparam` |

`vdd` and `cwire` come from the corner's header. Every strap bit is a source at `vdd` or 0 (`{vdd*(floor(strap_band/8)-2*floor(strap_band/16))}` for band bit 3), so a designer can change a strap in `setup.inc` and rerun the deck by hand with ngspice in the run folder.

## Lane loads

Lane 0, where the spur is read, clocks a whole `sairo_sa` whose data pins sit at `vdd` and 0 behind 200 ohm. Lanes 1 to 7 carry `lane_clock` (the sampler's clock-input devices alone) to hold the lock run's CPU, and every lane net carries `{cwire}`. These replaced a 0.3 fF capacitor on each lane. The deck then holds 854 BSIM-CMG devices against 798.

A whole sampler clocked by its lane buffer stopped the lanes bench at ff at a 2.5 ps step, so we ran the ff loop bench first. Its lock run went through all 48 cycles (207.7 ns, 84815 time points) and both trims with no timestep or XSPICE warning, so lane 0 keeps the whole sampler at every corner. The one ff stop on this deck came at the first sampling edge of the reference and had another cause (see "Loop run stops at ff").

## Check of the refactor

We wrote a trim-like deck (band 24, integral 171, three reference edges) once with the old Tcl writer and once as the plain deck, and ran both to 20 ps with `listing e` on the same header and netlist (tt, schematic). The expanded netlists differ in the lane loads (14 devices of the lane 0 sampler, 42 of the seven `lane_clock`s, two 200 ohm resistors, two sources, `{cwire}` in place of 0.3 fF), in 39 strap sources that now feed the logic's input bridge where the nets `vdd` and 0 did, and in the names of the strap bits inside the digital vectors. With the strap nets read as their source levels the bridge inputs are the same, and the reference source, reset, presets, models and every other element match line for line.

## Runs on this deck

Loop bench by `signoff sim`, schematic, one corner at a time. The first ff run had `sairo_phbuf` with its 2-fin mirror, and the other runs the 8-fin one.

| corner | lock error | start error | spur | behavioural, model agreement | gear ended | lock run CPU |
|---|---|---|---|---|---|---|
| ff, 2-fin mirror | 4.49 ps | 35.05 ps | -62.08 dBc | 8.39 %, 9.48 % | never (failed) | 29.50 min |
| ff, 8-fin mirror | 2.71 ps | 35.34 ps | -86.35 dBc | 3.01 %, 3.93 % | cycle 20 | 22.05 min |
| tt | 2.16 ps | 35.40 ps | -61.07 dBc | 8.60 %, 10.07 % | cycle 22 | 20.95 min |
| ss | 1.85 ps | 35.10 ps | -69.28 dBc | 6.94 %, 8.38 % | cycle 23 | 21.10 min |

In the first ff run the gear stayed on through all 48 cycles in a period-4 cycle of bb, so the bench failed the corner and its rows were not recorded (see "One transistor loop run a corner", Gear at ff).
