import contextlib
import io
import pathlib
import tempfile
import unittest
from unittest import mock

import helpers
import logic
import loop
import run

SETTLE, BAND, NEAREST, INTEG, DIVRST, ACQUIRE, VERIFY, LOCKED = range(8)


def trace_of(parts):
    """Rows of state, gear and lock flag from (state, gear, cycles) parts."""
    rows = []
    for state, gear, cycles in parts:
        rows += [(state, gear, int(state == LOCKED), 20, 128.0)] * cycles
    return rows


# The gear is on from reset for one cycle, as the logic leaves it.
NORMAL = [(SETTLE, 1, 1), (SETTLE, 0, 31), (BAND, 0, 126), (NEAREST, 0, 21), (INTEG, 0, 148),
          (DIVRST, 0, 2), (ACQUIRE, 0, 1), (ACQUIRE, 1, 150), (ACQUIRE, 0, 1), (VERIFY, 0, 64),
          (LOCKED, 0, 40)]


class Steps(unittest.TestCase):
    def test_known_lengths(self):
        steps = run.startup_steps(trace_of(NORMAL))
        self.assertEqual(steps, [("bias settle", 32), ("band search", 126), ("nearest band", 21),
                                 ("integral search", 148), ("divider release", 2), ("pull-in", 151),
                                 ("gear shift", 1), ("lock window", 64)])
        self.assertEqual(sum(length for _, length in steps), 545)

    def test_longer_gear_shift(self):
        parts = NORMAL[:8] + [(ACQUIRE, 0, 3)] + NORMAL[9:]
        self.assertEqual(dict(run.startup_steps(trace_of(parts)))["gear shift"], 3)

    def test_order_swapped(self):
        parts = list(NORMAL)
        parts[2], parts[4] = parts[4], parts[2]
        with self.assertRaisesRegex(run.TraceError, "integral search \\(148\\), nearest band"):
            run.startup_steps(trace_of(parts))

    def test_step_missing(self):
        for dropped in (3, 7, 8, 9):
            with self.subTest(dropped=dropped), self.assertRaises(run.TraceError):
                run.startup_steps(trace_of(NORMAL[:dropped] + NORMAL[dropped + 1:]))

    def test_gear_never_on(self):
        parts = NORMAL[:7] + [(ACQUIRE, 0, 150)] + NORMAL[8:]
        with self.assertRaisesRegex(run.TraceError, "pull-in"):
            run.startup_steps(trace_of(parts))

    def test_lock_window_repeated(self):
        parts = NORMAL[:10] + [(ACQUIRE, 1, 30), (ACQUIRE, 0, 1), (VERIFY, 0, 64), (LOCKED, 0, 40)]
        with self.assertRaises(run.TraceError):
            run.startup_steps(trace_of(parts))

    def test_not_locked_at_end(self):
        with self.assertRaises(run.TraceError):
            run.startup_steps(trace_of(NORMAL[:-1]))
        with self.assertRaises(run.TraceError):
            run.startup_steps(trace_of(NORMAL + [(ACQUIRE, 1, 5)]))

    def test_lock_flag_against_state(self):
        rows = trace_of(NORMAL)
        rows[400] = (INTEG, 0, 1, 20, 128.0)
        with self.assertRaisesRegex(run.TraceError, "cycle 400"):
            run.startup_steps(rows)
        rows = trace_of(NORMAL)
        rows[-1] = (LOCKED, 0, 0, 20, 128.0)
        with self.assertRaises(run.TraceError):
            run.startup_steps(rows)

    def test_garbled(self):
        for bad in ((0, 1), ("0", 0, 0), (9, 0, 0), (0, 2, 0), (0, 0, 0.5), None):
            with self.subTest(bad=bad), self.assertRaises(run.TraceError):
                run.startup_steps(trace_of(NORMAL[:3]) + [bad] + trace_of(NORMAL[3:]))

    def test_empty(self):
        with self.assertRaisesRegex(run.TraceError, "empty"):
            run.startup_steps([])


class ModelStart(unittest.TestCase):
    def test_stub_start(self):
        blocks = loop.read_blocks(helpers.STUB_BLOCKS)
        noise = loop.read_noise(helpers.STUB_NOISE)
        trace = []
        cycles, (_, locks, states, _) = run.lock_run(blocks, noise, 16, 0.5, logic, trace=trace)
        steps = dict(run.startup_steps(trace))
        self.assertEqual([steps[name] for name in ("bias settle", "band search", "nearest band",
                                                    "integral search", "divider release")],
                         [32, 126, 21, 148, 2])
        self.assertEqual((steps["gear shift"], steps["lock window"]), (1, 64))
        self.assertEqual([row[0] for row in trace], states)

        # Lock is flagged after the edge that ends the last step, and the row counts one
        # cycle less when the edge is settled by then
        flag = sum(steps.values())
        self.assertEqual(locks.index(True), flag - 1)
        self.assertEqual(cycles, flag - 1)

    def test_command(self):
        with tempfile.TemporaryDirectory() as folder:
            png = pathlib.Path(folder) / "startup.png"
            text = io.StringIO()
            failures = run.startup(helpers.STUB_BLOCKS, helpers.STUB_NOISE, png, out=text)
            self.assertEqual(failures, [])
            self.assertGreater(png.stat().st_size, 10000)
        lines = text.getvalue().splitlines()
        table = {line[:18].strip(): line[18:].split() for line in lines}
        self.assertEqual(table["integral search"], ["148"] * 4)
        slowest, median, least, most = (float(value) for value in table["lock flag edge"])
        self.assertEqual(slowest, most)
        self.assertLessEqual(least, median)
        self.assertLessEqual(median, most)
        self.assertEqual(float(table["lock_time cycles"][0]), slowest - 1)
        self.assertIn(f"lock_time_us = {(slowest - 1) / 250e6 * 1e6:.4g}", lines)
        self.assertIn("starts settled at the lock flag: 40 of 40", lines)

    def test_command_reports_unlocked_starts(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(run, "LOCK_CYCLES", 420):
            failures = run.startup(helpers.STUB_BLOCKS, helpers.STUB_NOISE,
                                   pathlib.Path(folder) / "startup.png", out=io.StringIO())
        self.assertTrue(any("N = 16, start phase 0/8" in failure for failure in failures))
        self.assertTrue(any("not the sequence" in failure for failure in failures))

    def test_garbled_blocks(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = pathlib.Path(folder) / "blocks.json"
            broken.write_text(helpers.STUB_BLOCKS.read_text()[:200])
            status = io.StringIO()
            with contextlib.redirect_stderr(status):
                code = run.main(["startup", str(broken), str(helpers.STUB_NOISE),
                                 str(pathlib.Path(folder) / "startup.png")])
            self.assertEqual(code, 1)
            self.assertIn("model:", status.getvalue())
            self.assertFalse((pathlib.Path(folder) / "startup.png").exists())


if __name__ == "__main__":
    unittest.main()
