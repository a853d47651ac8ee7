# Divider

The divider takes ph0 and ph4 through its own `sairo_phbuf`, whose full-swing output `ck` clocks a dual-modulus prescaler. The prescaler output `q` clocks the programmable counter and fcount. The counter counts M = 6 to 8 prescaler cycles, and in one of them the prescaler divides by three when `sw` is high, so N = 2M + sw covers 12 to 16. A reset input `rst` holds the prescaler and the counter, so that the first `div` edge after release comes a whole count later (see the note on the divider reset).

| block | devices | Vt | function |
|---|---|---|---|
| `sairo_prescaler` | 43 | slvt, lvt inputs | TSPC divide by two, by three for one cycle when `mc` is high, retimed reset |
| `sairo_counter` | 82 | lvt | four-stage Johnson counter, end of count `mc`, outputs `div` and `divb`, reset |
| `sairo_fcount` | 112 | sram | ten-bit ripple counter with enable and clear |
| `sairo_div` | 245 with `sairo_phbuf` | | instances only |

## Prescaler

Two TSPC flops hold the states A and B, with A+ = NOR(A, B) and B+ = A & mc. The retimed reset is a third input of A's NOR. With `mc` low, A toggles every input cycle. With `mc` high when A is 1, the state passes through (0, 1) and A stays low for two cycles. The output `q` is the inverse of A through three inverters, so `q` rises as A falls, on the very edge at which the prescaler samples `mc`. The counter therefore changes `mc` just after a sampling edge and has a whole prescaler cycle, two or three input cycles, before the next one.

## Counter

The counter is a four-stage Johnson counter of TSPC flops. Each flop inverts, so the count q1 q2 q3 q4 is held as s1 ~s2 s3 ~s4. The feedback into the first stage is

q1+ = ~((q3 | m1b & ~q2) & (q4 | m3b & m0b & q2))

which gives the plain Johnson sequences of length 8 (M = 8), 7 and 6, and leads each of the 16 states into the sequence within five cycles. Only m3, m1 and m0 are decoded, because M is 6, 7 or 8. `mc` is high in state 0111 only, when `sw` is high. `div` is q4, retimed by `q` as the output of the last flop, high for 4 of 8, 4 of 7 or 3 of 6 prescaler cycles. `divb` follows one inverter later.

## Verification

The div bench drives `sairo_div`'s buffer, prescaler and counter from two complementary trapezoids with 25 ps edges through 200 ohm. Their levels are those of ph0 and ph4 in a short run of the ring at the corner and at the run's frequency (see the note on the divider input swing). `rst` is tied low through two inverters of kit devices. Each run starts from zero node voltages, skips 16 input cycles and counts the input cycles in each of the next 8 output periods. `div` and `divb` are loaded with 0.3 fF each. A separate run of the whole `sairo_div` at 4.4 GHz clears, counts three prescaler cycles and reads them, clears again, counts 27 prescaler cycles and reads fcount.

The runs are split over two benches, and each bench starts its runs side by side, at most five ngspice at once with one thread each. The div bench holds the five count runs at 4.4 GHz (N = 12 to 16), which the divider row reads, so a planted divider fault reruns only these. The divlow bench holds the five count runs at 3.0 GHz and the fcount run. No row reads divlow, so a whole sign-off run leaves it out and `make divlow` runs it at the three corners. A run that stops on its time step is run again at the finer step in its own slot while the others go on. The decks are plain ngspice files (`tb/div_count.sp`, `tb/div_reset.sp`, `tb/div_fcount.sp` and the ring's `tb/div_ring.sp`), and the bench writes each run's values into the `setup.inc` of its run folder.

## Results

Figures from the div bench (schematic), with the reset in place and tied low and the input levels from the ring's own run at 4.4 GHz (high level 0.461 V at tt, 0.490 V at ss and 0.445 V at ff, low level within 2 mV of zero).

| corner | miscounts | duty at N = 16, 4.4 GHz | delay at N = 16, 4.4 GHz | bench time | ngspice CPU of the counts |
|---|---|---|---|---|---|
| tt | 0 | 50.2 % | 52.6 ps | 96 s | 250 s |
| ss | 0 | 50.3 % | 66.1 ps | 76 s | 198 s |
| ff | 0 | 50.2 % | 43.3 ps | 73 s | 176 s |

These are with the phase buffer's comparator at 8 fins. The bench times include 25 to 36 s for the ring run and its preset tables, and were taken with other simulations sharing the machine. With the 2-fin comparator the delays were 57.8, 72.2 and 47.8 ps. With the typed swing of the first bench (0.50, 0.58 and 0.45 V) the delays were 56.4, 69.9 and 47.5 ps, and the div bench took 68, 66 and 57 s. The divlow results are in the note on the divider at 3.0 GHz. With the fault `counter_mc_ungated` planted, the div bench at tt (typed swing) counted N + 1 for every even N and printed 24 miscounts in 86 s.

At tt under about the same load the ten count runs took 10.1 minutes without the reset devices and 12.9 minutes with them, when they still ran one after another, since the 31 added devices (27 in the divider, 4 in the `rst` driver) raise the count deck from 108 to 139 devices.

The delay runs from the input crossing to the rising edge of `div`. Scratch runs of the same count deck at ss with the input at 7.0 GHz divided by 13 without a miscount before the reset was added, and by 13 and by 16 after, so the prescaler keeps about 60 % of margin over 4.4 GHz at the slow corner.
