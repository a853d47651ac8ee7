# Lock error against the BBPD offset

The first definition of `loop.lock_err_ps` took the edge difference over the last 20 reference cycles less its own mean over those cycles. A loop that never locks can pass it. We built the case as an edge-difference sequence in the unit tests (not a simulation): `bbq` stuck at 1, the divider starting 50 ps early, the gear closing 3.3 ps a cycle for 15 cycles and then drifting 0.26 ps a cycle after it shifts down. Over the 20 judged cycles the edge moves by 4.94 ps, which is 2.47 ps about its mean and inside the 10 ps limit. Any steady drift up to about 1 ps a cycle passes the same way, and so does a loop held at a constant error of any size, which reads zero.

The mean was the wrong reference. A locked bang-bang loop dithers about the BBPD's own offset, so that offset is the number the loop must hold, and it does not depend on the run being judged.

The fix:

- `measure::lock_error` subtracts the BBPD offset measured separately at the same corner, and returns the largest magnitude over the last n cycles. A loop held 30 ps off now reads 30 ps.
- `measure::start_error` subtracts the same offset from the first cycle's difference.
- `measure::both_values` must return 1 for `bb` over the judged cycles. A loop whose decisions stay at one value is slewing and is not locked.

Note that the offset alone does not fail the stuck case. With an offset near zero it reads 4.94 ps, still inside the limit, and only the `bb` check rejects it. The loop bench must therefore judge both figures. Tests `lock_error-1` and `both_values-1` in `tests/measure.test` hold the case.

## A slew after one crossing

A loop that slews away after one early crossing of the offset also passes both rules. Worked by hand for a sign-only loop started 1.4 MHz off, the judged window reads +1.0 ps, then -1.4 ps and down 0.4 ps a cycle to -8.6 ps with `bb` at 1 for 19 cycles: both values occur, and the largest magnitude stays under 10 ps.

The bench now splits the 20 judged cycles into two halves of ten, and `bb` must take both values in each (`measure::both_values` with a parts argument). It also prints the least-squares slope of the edge difference over the judged cycles (`loop.lock_slope_ps`, ps a cycle, from `measure::slope`) and the largest raw edge difference without the offset (`loop.lock_raw_ps`), so a drift and an offset error can both be read beside the figure. Tests `both_values-6` to `both_values-12` and `slope-1` to `slope-5` in `tests/measure.test` hold a slew that passes the whole window and fails its second half, its mirror image, limit cycles and garbled input.
