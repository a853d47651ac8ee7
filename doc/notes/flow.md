# Logic through the ASAP7 flow

The logic (`sairo_core` and the sources of `RTL_CORE_SOURCES` in `rtl/rtl.mk`) goes through the kit's stock OpenROAD-flow-scripts flow for asap7, from synthesis to the routed and filled design. `flow/config.mk` is the design configuration, `flow/sairo.sdc` the constraints, and `tclsh flow/run.tcl DIR` runs the flow with its outputs in `DIR` and then times the routed design itself. The command bench `flow` (`tb/flow.tcl`) runs it into its own folder and prints the figures, and the power bench runs it beside its transistor run for the logic's share of the power.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Synthesis | `SYNTH_HDL_FRONTEND = slang`, `CORNER = WC` | ORFS reads SystemVerilog through Yosys's built-in `read_slang` with that variable. The platform's default corner is the fast one |
| Timing corners | `CORNERS = slow fast`, WC and BC NLDM Liberty | the flow repairs setup and hold at both |
| Hold margin | 20 ps | |
| Die | 39.65 µm square, core utilisation 40 %, aspect 1, margin 2 µm | |
| Placement density | 0.60 | the platform's default, which routed without violations |
| Threads and seeds | `NUM_CORES = 4`, `OR_SEED = 1` | four threads, the most processes any bench runs at once, cut the flow from 13 to 6 minutes |

`make lvs` of the flow fails as installed and is not run.

## Constraints

The SDC is in ps and fF, as the kit's libraries are.

- `clk` is the buffered reference at 250 MHz (4000 ps).
- `divclk`, the divider's output, is a second 4000 ps clock. Its phase to `clk` is free until lock and lost when the reference stops, so it is asynchronous. The detector's handshake crosses through two-flop synchronisers (`ref_toggle`, `ref_ack` and `rst_n` into the `divclk` domain, `lost` back into `clk`), and only the paths into their first stages are cut. The STATUS copies of `lock` and `ref_missing` are cut the same way, and the paths from `divclk` to those two pins are false paths (see "Status read across the clock domains").
- `bb` is launched by the detector's retiming flop on the falling reference edge, so it has half a cycle to the logic's rising-edge registers. It is given an input delay of 150 ps after the falling edge of `clk`. That covers the flop's clock-to-output (about 30 ps, the figure the loop bench uses for the `d_cosim` delay), its driver of kit devices and the wire, with about 100 ps to spare. No detector note gives a measured figure for the retiming flop alone.
- `cnt` is the ripple count, read one cycle after `fc_en` falls. It is given 2000 ps, which leaves half a cycle for the counter's gate to close and its ripple to settle.
- The register bus (`reg_we`, `reg_addr`, `reg_wdata`, and `reg_rdata` out) and `rst_n` are taken as driven from and read by registers on `clk` elsewhere in the chip, with 1600 ps (40 %) spent outside.
- Every output to the IP has 1000 ps of output delay for its driver and wire.
- The straps are constants, as from fuses, and are false paths.
- A derate of 0.95 early and 1.05 late on cell and net delays sits in the SDC, so the flow repairs against it. The flow's SDCs carry it through every step.

## Sign-off timing and power

After the flow, `flow/run.tcl` opens one openroad session for each Liberty corner, with only that corner's libraries loaded. Each reads `6_final.odb`, the SDC (with the derate) and `6_final.spef`, which the flow's final step extracts with OpenRCX, and sets propagated clocks.

- At the slow (WC) and fast (BC) corners it writes the worst setup and hold slack (`sta_slow.rpt`, `sta_fast.rpt`).
- At the slow corner it finds the worst register-to-register setup path and reports it with the derate and again after `unset_timing_derate`, between the same start and end points. The bench takes the data arrival less the launching edge from both, and `derate_pct` = 100 × (derated / underated − 1), so a dropped derate reads 0. The cell count comes from `report_cell_usage` at the same corner, less the fill and tap cells.
- At the typical (TC) corner it writes `report_power`. Every input toggles in one clock cycle of ten, except `bb` at 0.5 (the decisions of a locked bang-bang loop are close to random) and the straps at 0. Activity inside the logic is propagated by OpenSTA.

The route violation count is the detailed router's last "Number of violations" in `5_2_route.log`, and the log must reach "Complete detail routing".

## Results

From the flow bench, `signoff sim` with the bench entry added to a copy of the configuration (`build/signoff/flow-flow`). The figures are from the routed design with extracted parasitics and the kit's NLDM Liberty, and an earlier run of the same steps in `build/flowtry` gave the same figures.

| Figure | Value |
|---|---|
| Setup slack, slow (WC) | 130.01 ps |
| Hold slack, slow | 81.99 ps |
| Setup slack, fast (BC) | 857.21 ps |
| Hold slack, fast | 37.26 ps |
| Route violations | 0 |
| Derate carried | 5.000 % |
| Cells (without fill and tap) | 4147, of which 415 registers |
| Standard-cell area | 527 µm², 42 % of the core |
| Power, typical corner | 0.493 mW |
| Bench CPU and wall | 779 s and 779 s with one thread, detailed routing about 560 s of them |

The same flow with four threads, run alone by `tclsh flow/run.tcl` outside signoff, took 350 s of wall time and 860 s of CPU, and gave every figure above to the last digit.

After the STATUS synchronisers were added, the whole CI run at 2679258 gave, from the same bench with four threads: setup slack 121.11 ps and hold slack 82.32 ps at slow, 1013.26 ps and 37.08 ps at fast, no route violations, a derate of 5.000 %, 4131 cells in 525 µm², 0.498 mW at the typical corner, in 379 s of wall time and 859 s of CPU. The planted fault read 0 % in the same run.

The worst setup path at the slow corner runs from `bb` through the loop filter to the PICO accumulator (`u_pico.ki_acc[23]`), which is the half-cycle path. The worst register-to-register path runs from `u_dlf.gear` through the integral path and the modulator into `ith[14]` (2911 ps without the derate, 3056 ps with it).

With the planted fault `flow_derate_dropped` applied to a copy of the project, the bench printed `derate_pct = 0.000`, a setup slack of 198.45 ps at the slow corner and no route violations (`build/flow-fault`, 808 s CPU).

## Power bench

The power bench starts the same flow into `flow/` under its own folder before its first ngspice run, waits for it after the transistor run and adds the flow's typical power to the analog total. At tt (`build/signoff/flow-power-tt`) it printed `analog_mw = 7.0830`, `logic_mw = 0.4934` and `total_mw = 7.5763`, with the ngspice part done after about 5.5 minutes and the bench ended by the flow at 789 s of wall time (874 s of CPU). The flow, not the transistor run, now sets the bench's length.

## Traps

- OpenROAD's `report_cell_usage` does not take the `>` redirection of the STA commands and stops the script with STA-0566. It is wrapped in `sta::redirect_file_begin` and `sta::redirect_file_end`.
- Tcl's `string is double` takes `Inf` and `NaN`, and OpenSTA prints `INF` for a slack with no path. The parsers accept finite decimals only.
- Path arrivals printed to two decimals put the derate at 4.99997 %, under the row's 5 %. The derate paths are reported to four decimals and the figure is printed to three.
- A Tcl pipeline opened for reading with its output redirected fails at once, but its command has already started and runs on. The flow is opened for writing. A bench that stops early ends the flow script and every process below it, found from the parent links in `/proc`.
- Loading the kit's slow and fast libraries together prints STA-1111 for the half adder, XOR and XNOR cells, whose timing arcs differ between the two library versions. With one corner loaded at a time the sign-off step does not meet it.

## Status read across the clock domains

`lock` (`lock_q && !lost && !missing_q`) and `ref_missing` (`missing_q`) are made from the `divclk` registers `lost` and `missing_q`. The STATUS read took both straight into `reg_rdata` bits 0 and 6 on `clk`, so a read at the moment a flag changed could capture a metastable bit, and the SDC timed the paths as if the clocks were related. The pins stay as they are, because `lock` has to fall when the reference stops, and `clk` with it.

`sairo_regs` now reads two-flop copies of both pins on `clk` (`lock_meta`, `lock_sync`, `missing_meta`, `missing_sync`), two edges behind the pins, and the register map gives these bits a read latency of 3. The copy of `lock` is taken after its gate, which is safe because `lost` and `missing_q` never move in opposite directions at one `divclk` edge and `lock_q` is launched by `clk` itself. The SDC cuts the paths from `divclk` into the two first stages, as for the other crossings, and declares the paths from `divclk` to the `lock` and `ref_missing` ports false. `model/logic.py` carries the same copies, and the replay of `make -f tests/model/model.mk model-test` found every field equal at all 101436 edges, with STATUS reads among them that lag the pins.

The flow bench with the change (`build/signoff/regmap-flow`, routed design with extracted parasitics, NLDM Liberty) passed all six rows:

| Figure | Value |
|---|---|
| Setup slack, slow (WC) | 121.11 ps |
| Hold slack, slow | 82.32 ps |
| Setup slack, fast (BC) | 1013.26 ps |
| Hold slack, fast | 37.08 ps |
| Route violations | 0 |
| Derate carried | 5.000 % |
| Cells (without fill and tap) | 4131, of which 419 registers |
| Standard-cell area | 525 µm² |
| Power, typical corner | 0.498 mW |
| Bench CPU and wall | 848 s and 341 s with four threads |

The routed design's SDC names the cells `u_regs.lock_meta` and `u_regs.missing_meta` and both ports in the false paths, so every new pattern matched.
