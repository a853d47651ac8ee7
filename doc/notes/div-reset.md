# Divider reset

The start-up sequencer holds the prescaler and the counter in reset through `div_rst` and releases it on a reference edge. The first rising edge of `div` then comes N input cycles after the release, plus the divider's fixed delay and part of one input cycle, so pull-in starts near zero phase error. `fcount` is not reset by it and keeps its own clear.

| pin | block | meaning |
|---|---|---|
| `rst` | `sairo_prescaler`, `sairo_counter`, `sairo_div` | 1 holds prescaler and counter, a full-swing CMOS input asynchronous to `ck` |
| `div_rst` | `sairo_top` | routed to `rst` of `sairo_div` |

## Reset state

| block | state held by `rst` | `div` |
|---|---|---|
| prescaler | A = 0, B = 0, so `q` stays high | |
| counter, M = 7 or 8 | q1 q2 q3 q4 = 1111 | high |
| counter, M = 6 | 0111 | high |

Each block buffers `rst` with its own input inverter. In the prescaler a falling-edge TSPC flop retimes it, and its output `r` is a third input of the NOR in stage one of A. With `r` high, stage one is held low and its pull-up stack is cut, so A stays 0 and B (A and `mc`) follows.

The counter is clocked by `q`, which the prescaler holds high in reset. Every counter flop is then in its evaluate phase, and the reset devices pull each `y` node the way its own stage could pull it: down through an NMOS, or up through a PMOS where the `x` node before it is already low. Nothing fights in the held state. The count is 1111 for M = 7 and 8, and 0111 for M = 6, the state that raises `div` after exactly M cycles of `q`. q1 comes from `m3` and `m0`, which are both low only for M = 6.

## Release

The retiming flop samples the release on a falling edge of `ck`. A takes `r` at the next rising edge and goes to 1, and `q` rises one input cycle later and clocks the counter. The edge that causes the first `div` edge is therefore the N-th input crossing after the release when the release falls in the high half of a cycle of `ck`, and the (N+1)-th when it falls in the low half. As the release phase moves, the time from release to the first edge sweeps over one input period around N input periods plus the divider's delay.

These choices follow from the parity of the count. For even N every prescaler cycle is two input cycles, so the first rising `q` must come an even number of input cycles after the edge that samples the release. A flop in front of B gives an odd number, and a rising-edge flop in front of A gives an odd number too, so the release has to reach A within the same input cycle. With A taking the release, only 1111 gives a first count of exactly N for N = 16, and only 0111 for N = 13, so the counter's held state depends on M. From 1111, M = 6 would take one more cycle of `q`.

The counter's reset devices release at once, while `q` is still high for at least half an input cycle, so the counter holds its state until the first rising `q`.

## Cost

The reset adds 27 devices: 13 in the prescaler (input inverter, a nine-device retiming flop, one PMOS and one NMOS in stage one of A) and 14 in the counter (two inverters and twelve devices on the `x` and `y` nodes). The retiming flop adds four one-fin gates to `ck`. The PMOS in A's stage-one pull-up is the fourth in series, sized at four fins so that it adds about a sixth to the stack's resistance.

In the div bench the delay from input crossing to `div` at N = 16 and 4.4 GHz went from 55.8 to 56.4 ps at tt, from 69.2 to 69.9 ps at ss and from 47.1 to 47.5 ps at ff. Scratch runs of the count deck at ss with the input at 7.0 GHz divided by 13 and by 16 without a miscount, as the prescaler divided by 13 there before the reset was added (schematic).

## Verification

Bench `divrst` is the reset run of the div bench (`tclsh tb/div.tcl reset`). It drives the buffer, prescaler and counter at 4.0 GHz, with the levels of ph0 and ph4 from a short run of the ring at 4.0 GHz at the same corner (see the note on the divider input swing). `rst` comes from two one-fin inverters of kit devices through 1 fF of route, which gives a 26 ps fall and a 32 ps rise (10 to 90 percent) at tt. One transient for each of N = 16 and N = 13 holds the reset from power-up, then releases it eight times at phases one eighth of an input period apart, and asserts it again N + 2.5 input cycles after each release.

For each release the bench measures the time from the `rst` crossing at the divider pin to the first rising `div` edge, and counts the input crossings from the release to the crossing that caused that edge, traced back through `q` and `ck`.

| figure | meaning |
|---|---|
| `first_edge_ns` | mean time to the first edge over the eight phases, N = 16 |
| `first_edge_ns_n13` | the same for N = 13 |
| `first_edge_spread_ps` | largest minus smallest time over the phases, worse N |
| `first_count_errors` | releases whose first edge is missing or not N input cycles on within one, both N |
| `rst_fall_ps` | 10 to 90 percent fall of `rst` at the divider pin |

The div bench's count runs and fcount run tie `rst` low through the same driver. No row is locked on these figures. Eight phases one eighth of a period apart give a spread of seven eighths of a period (219 ps at 4.0 GHz) when no release lands on a boundary.

## Results

Figures from the divrst bench (schematic), with the levels of the ring's own run at 4.0 GHz: a high level of 0.435 V at tt, 0.457 V at ss and 0.425 V at ff, and a low level within 2 mV of zero. The two transients (N = 16 and 13) run side by side. The phase buffer's comparator had its final 8 fins in these runs.

| corner | `first_edge_ns` | `first_edge_ns_n13` | spread | count errors | `rst` fall | bench time |
|---|---|---|---|---|---|---|
| tt | 4.065 | 3.315 | 218.8 ps | 0 | 26.0 ps | 90 s |
| ss | 4.070 | 3.320 | 218.8 ps | 0 | 39.2 ps | 93 s |
| ff | 4.031 | 3.281 | 218.7 ps | 0 | 17.8 ps | 97 s |

With the interpolated table swing (0.471, 0.543 and 0.421 V) the first runs gave 4.038, 4.074 and 4.035 ns for N = 16 with the same spreads, count errors and `rst` fall times, in 211, 177 and 163 s with the two transients one after the other.

The mean time to the first edge is N input periods plus 65 ps at tt, 70 ps at ss and 31 ps at ff. At every corner four releases of each N were followed by N input cycles and four by N + 1, as the release fell in the first or the second half of a cycle. An earlier run at tt, with the ring's high level 0.5 mV lower, gave 4.040 ns, 26 ps less, which is about what one release moving from N + 1 to N cycles gives (31 ps). Its per-release lines were not kept, and the first table runs had five and three at tt. No release lost a cycle. The driver's fall is slower than the logic's 20 to 30 ps at ss and faster at ff.

Scratch sweeps of the release across the boundary between N and N + 1 cycles (N = 12, schematic) gave whole counts only. At tt the steps were 0.05 ps and then 2.5 fs (see the note on the runt on `q` at a late release), and at ss 2 ps and then 0.1 ps.
