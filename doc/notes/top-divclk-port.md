# Divider clock without a pin on the top

The logic's missing-reference detector runs on `divclk`, the divider output, and `lock` is gated by that domain's `lost` and `missing_q`. `sairo_top` had no pin for the divider output: `div` and `divb` reached only the detector. The loop deck took the logic's `divclk` from the inner net `xtop.div`, and the logic and reset benches drive `divclk` themselves, so no run showed it. Wired by the pins that `sairo_top` had, the logic's `divclk` had no source, the `divclk` domain would never leave its power-up state, `ref_missing` would never work, and `lock` could stay low for good.

## Case

`deck-logic-inputs` in `tests/loop.test` traces every analog input of the logic in `tb/loop.sp` back through its input gate and requires a pin of `sairo_top` or a bench source at the end. On the deck as it was it failed with `gate_div:xtop.div`.

## Fix

`sairo_top` has a `divclk` pin after `bb`, driven from `div` by a `sairo_drv` with the wire load of its net. The driver's one-fin input is the load that the logic's input gate put on `div` before, so the detector and the divider see the same load as in the loop runs until now. The loop deck feeds the logic's input gate from the pin. The detector benches (`tb/bbpd_counter.sp`, `tb/bbpd_ramps.sp`), the divider's count and reset decks and the power deck now carry the same driver on `div`, and the divider benches list `sairo_drv` among their cells.

## Runs

- `tclsh tests/all.tcl -file loop.test`: 87 of 87 after the fix.
- `make loop` (`signoff sim signoff/sairo.toml loop --corner tt`, schematic, with the base and bias changes of the note "Lowest band above 3.0 GHz at slow, cold and passives low"): every loop row met at tt, lock error 3.62 ps, spur -76.6 dBc, behavioural agreement 12.4 %, model agreement 14.8 %, 861 devices, 45.8 CPU minutes for the lock run.
- `signoff sim signoff/sairo.toml bbpd --corner tt,ss,ff` (schematic, with the driver on `div`): offset with the counter driving the detector 1.40, 1.31 and 1.35 ps, hysteresis at most 0.20 ps, reference edge to `bbq` 56.5, 76.5 and 43.3 ps. The divider and loop rows at every corner are those of the whole run in the README.
