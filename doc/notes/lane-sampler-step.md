# Lane samplers clocked by the phase buffers

Every StrongARM latch in a transient can stop ngspice when a full time step lands on its clock edge. The lane samplers are clocked by `sairo_phbuf` outputs, where no source vertex can hold the step, so we ran the ring, the buffers and clocked samplers alone before they went into the phases, power and loop decks. The `lanes` bench that made these runs has since been replaced by the phases bench, which places the same blocks and retries a stopped run.

## The deck

The `lanes` bench contained:

- `sairo_dco` and `sairo_bias` at the codes for 4.0 GHz that the DCO bench's procedures find at the corner, with the P bank parked and `bbq` low;
- the nine phase buffers as `sairo_top` and `sairo_div` place them, with the divider's buffer driving `sairo_prescaler` held in reset, so that it sees its real clock gates;
- eight `sairo_sa` lane samplers, each clocked by its lane buffer's output;
- complementary data at one bit per four output periods (1 ns bits, 20 ps source edges), each through a `sairo_drv`, into `inp` and `inn` of every sampler.

Static pins come from sources behind 200 ohm. The lane, divider clock, prescaler output and data nets carry `{cwire}`. The ring is preset as in the DCO bench (`vr` and half of the phases at the settled `vr`). The run is 160 ns (40 reference cycles), trap, 2.5 ps largest step, one thread, 494 BSIM-CMG devices. The sampler outputs carry only their own wire loads.

The bench prints `stopped`, `sim_ns`, `cpu_s` (GNU time, user plus system), `devices`, `f_mean_ghz` (mean of the eight lanes after 20 ns) and `lanes_both_ways` (samplers that decided both ways, read in the middle of each evaluation phase). A run that stops is located by the start (10 % of `vdd` rising, 90 % falling) of the lane clock edge nearest before the stop, and the same deck is run again at a 1 ps largest step.

## Results

Schematic, `signoff sim signoff/sairo.toml lanes --corner C`, with other benches sharing the machine. The tt bench was run twice.

| corner | band, integral code | 2.5 ps run | CPU of 2.5 ps run | 1 ps run | CPU of 1 ps run | bench wall time | f_mean |
|---|---|---|---|---|---|---|---|
| tt | 24, 157 | 160 ns, no stop | 958 s, 1019 s | not run | | 17.4 min, 18.2 min | 3.9962 GHz |
| ss | 32, 148 | 160 ns, no stop | 989 s | not run | | 17.5 min | 3.9959 GHz |
| ff | 22, 141 | stopped at 21.524 ns | 114 s | 160 ns, no stop | 2105 s | 38.4 min | 3.9992 GHz |

At every corner each sampler decided both ways (279 to 281 ones and zeros each after 20 ns) and none was left undecided. Nearly every step sits at the largest step (64968 points in the 2.5 ps runs, 160968 in the 1 ps run).

At ff the 2.5 ps run stopped with "timestep too small" 1.78 ps after the start of a rising edge of lane 0. At the last accepted point the lane 0 clock was at 0.30 V and both of its sampler's outputs at 0.763 V, 28 mV above `vdd`, pushed up by the clock through the precharge devices. The node that ngspice named (`hi`, a static pin net) reaches no sampler, so the name does not locate the fault. The same deck stopped at the same time in two runs. The CPU of the stopped run was 167 s in the first and 114 s in the second, which shows how much the shared machine moves a CPU figure.

The divider buffer switches with lane 0, so we checked which block failed on copies of the ff deck, run to 60 ns outside the bench. With lane 0's sampler taken out, the lane 0 and divider clock edges passed at 21.5216 ns and the run went to 60 ns with no warning (384 s CPU). With all eight samplers taken out and the prescaler kept, the run also went to 60 ns with no warning (308 s CPU). With the prescaler taken out instead, the operating point itself failed, so that copy told us nothing. This points to the lane 0 sampler, which meets its clock edge in one step as the detector's sampler did in the ff loop run.

In the phases bench at ff, 40 runs of 2.5 to 7.5 ns (200 ns in all, with 2-fin and 8-fin buffers and mismatch) went through at the 2.5 ps step with none stopped. Its samplers see static data, unlike the lanes deck's, and each run starts from a new state.

## Consequences

- The phases and power benches must retry a stopped seed at a 1 ps largest step, with a notice of their own in place of ngspice's message. The phases bench does so (see Phase spacing and the phase buffers).
- In the loop deck, if a whole lane sampler stops the ff run, only the sampler's clock-input devices (tail, hold foot and the four precharge devices) stay on lane 0, with the reason written beside them.
- A stopped seed costs its stopped run plus about 2.5 times a whole run at 2.5 ps. At ff the 1 ps run took 13.2 s of CPU a simulated ns against 5.3 s for the 2.5 ps run up to its stop, and 2105 s in all against 958 to 1019 s for the whole 2.5 ps runs at tt and ss.
