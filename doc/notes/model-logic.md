# Logic model

`model/logic.py` carries the loop logic into the loop model as a port of `sairo_core`, exact to the bit at every reference edge. Each RTL module is a class with the RTL's flop names and integer state (`Regs`, `Seq`, `Dlf`, `Pico`, `Dsm`), and `Logic` wires them as `sairo_core` does. `clock()` applies one rising reference edge: every module reads its neighbours' flops as they were before the edge, computes its next state from the same equations as the RTL, and takes it.

## Use

```python
from model.logic import Logic

logic = Logic({"band": 30, "integ": 128, "kp": 20, "ki": 64, "mode": 0, "n": 16, "skip": 0})
out = logic.cycle(bb=1, cnt=256, divclk=True)
logic.write(0x0, (16 << 3) | 1)     # CTRL to track, taken at the next edge
```

A new `Logic` holds the state after a reset of two or more edges, and every `cycle()` is an edge with `rst_n` high. `cycle()` returns one `Outputs` object, the same every time, whose fields read the flops: the `sairo_cosim` `dout` fields (`kpen`, `band`, `ith`, `ibin`, `m`, `sw`, `fc_en`, `fc_clr`, `bias_en`, `ki`, `gear`, `div_rst`, `lock`, `word`) and `kp`, `code`, `state`, `lol`, `ref_missing`, `cal_done`, `cal_failed`, `rdata`. `cycle_fast()` returns `(kpen, code, band)` instead. `write()` sets `reg_we`, `reg_addr` and `reg_wdata` for the next edge, and `read()` only the address, which stays as in the testbench until changed.

`cnt` must be the ripple count at the edge. The sequencer reads it for the searches and for the frequency check in lock, so a loop that gives a fixed count loses lock at the first check.

## Missing-reference detector

The detector runs on the falling edge of `divclk`, which the model cannot see. `divclk` is therefore the number of falling divider edges since the previous reference edge (`True` is one), and they are applied before that edge. This holds when no falling edge coincides with a reference edge, so that each samples the reference-domain flops as the previous reference edge left them. In lock there is one falling edge a cycle, half a period after the reference edge. With the reference stopped, the edge that ends the gap carries all of the gap's falling edges, which the model applies until the detector stops changing.

## Bit-exact test

`make -f tests/model/model.mk model-test` builds `tests/model/tb_record.sv` in Verilator, which closes `sairo_core` around the logic bench's behavioural analog (`tests/logic/logic_analog.sv`, included unchanged) and writes one line per reference edge: the `bb`, `cnt`, divider falls and register port that the edge took, then every output field after it. A `sairo_cosim` wrapper runs beside the core on the same `din`, and its `dout` vector ends each line. `tests/model/test_replay.py` replays the inputs into one `Logic` compared with the core's fields, and into a second without the register writes, as the wrapper ties its register port off, compared with `dout` unpacked by the interface table. It names the first cycle and field that differ. The record is made afresh on every run.

The record runs from reset through band search, integral search, divider reset, gear, lock and PICO, then a new N, an N of 11 refused, track and hold with a frequency error and back, mode 3, frequency jumps of 12 MHz and -80 MHz, a start whose gear is fed 1, 1, 0, 0 until it closes, PICO pushed into the `kp` floor and the `ki` floor by fixed `bb` patterns until calibration fails, a start with skip from written presets, a stopped reference, a drift in track with four band steps in lock and then with the band step at 0, and PICO until calibration is done. The read address steps through the map at every edge without a write. The replay cannot place a divider edge that falls on a reference edge, so the recording stops at one, and the analog's noise seed in the recording bench is chosen so that none occurs. A change to the loop's course may call for another seed.

| check | result (run here) |
|---|---|
| edges recorded | 101436 |
| fields differing, core and `dout` | none |
| planted change of `kpen` at edge 2500 | caught at edge 2500, `kpen` |
| planted change of `dout` bit 52 at edge 2700 | caught at edge 2700, `dout` `lock` |
| planted change of one `bb` input | caught at or after that edge |
| missing record, no edges, a field dropped, a non-number, an edge missing, straps missing, a renamed column | each refused |
| a gear closed on a 1, 1, 0, 0 cycle at the reset `gear_changes` | present (3 closures, one of them in the first lock from reset) |
| coverage: every sequencer state, lock, loss of lock, missing reference, calibration failed and done, both gain floors, every register written and read, 0, 1, 2 and more than 8 divider falls in a cycle, all four modes, band steps both ways in lock, the whole P bank on a long run in lock, and lock, gear, divider reset and `fc_en` in `dout` | present |

## Cost

Measured on this machine with Python 3.11, one thread, best of five runs of 60000 cycles after 2000 cycles of settling in lock with random `bb`, with a load average near 5 from other jobs:

| mode | microseconds a cycle |
|---|---|
| track, `cycle()` or `cycle_fast()` | 7.7 |
| calibrate, `cycle()` | 8.4 |
| the recorded sequence, `cycle()` with a register address at every edge | 12.0 |

Earlier runs under a heavier load gave up to 14 microseconds a cycle in either mode.
