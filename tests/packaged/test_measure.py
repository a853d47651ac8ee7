import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "model" / "sv"))

import compare  # noqa: E402
import loop  # noqa: E402
import sv_params  # noqa: E402

PERIOD = 4e-9
PS = 1e-12
HEAD = "corner ss band 24 integ 157 kp 64 ki 64 mode 0 n 16 skip 0 period_s 4e-09 step_after 1600 step_s 1e-11"


def ref_line(index, time_s, rst_n, lock=0, state=0, cnt="0", bb="0"):
    return (f"ref {index} {time_s!r} {rst_n} {bb} {cnt} 1 {state} {lock} 24 157 643072 0 64 64 0 0 1 "
            f"4000000000.0 4000000000.0 {index * 16.0}")


def good_lines():
    return [HEAD, ref_line(-1, 4e-9, 0, cnt="x", bb="x"), "start 4.000000001e-09", ref_line(0, 8e-9, 0),
            "div 8.0015e-09", ref_line(1, 12e-9, 1), "release 1.2e-08", "ph0 1.205e-08 4000000000.0"]


class TraceFile:
    def __init__(self, lines):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "trace.txt"
        self.path.write_text("\n".join(lines) + "\n")

    def __enter__(self):
        return self.path

    def __exit__(self, *args):
        self.folder.cleanup()


def synthetic_trace(errors, locks):
    """A trace whose edge k >= 1 has the divider errors[k - 1] away and lock flag locks[k - 1]."""
    trace = {"period_s": PERIOD, "refs": [], "divs": []}
    for index in range(-1, len(errors) + 1):
        time = (index + 2) * PERIOD
        record = {"edge": index, "time_s": time, "lock": 0}
        if index >= 1:
            record["lock"] = int(locks[index - 1])
            trace["divs"].append(time + errors[index - 1])
        trace["refs"].append(record)
    return trace


class EdgeDifferences(unittest.TestCase):
    def test_known_edges(self):
        refs = [0.0, PERIOD, 2 * PERIOD]
        divs = [1.5 * PS, PERIOD - 2.0 * PS, 2 * PERIOD + 3.0 * PS]
        got = compare.edge_differences(refs, divs, PERIOD)
        np.testing.assert_allclose(got / PS, [1.5, -2.0, 3.0], atol=1e-6)

    def test_edge_is_paired_with_the_reference_within_half_a_period(self):
        # 2.1 ns after the second reference edge is -1.9 ns before the third
        got = compare.edge_differences([0.0, PERIOD, 2 * PERIOD], [PERIOD + 2.1e-9], PERIOD)
        self.assertTrue(math.isnan(got[0]) and math.isnan(got[1]))
        self.assertAlmostEqual(got[2] / PS, -1900.0, places=3)

    def test_nearest_of_two_in_both_orders(self):
        for divs, expected in (([PERIOD - 1 * PS, PERIOD + 3 * PS], -1.0),
                               ([PERIOD - 3 * PS, PERIOD + 1 * PS], 1.0)):
            got = compare.edge_differences([PERIOD], divs, PERIOD)
            self.assertAlmostEqual(got[0] / PS, expected, places=6)

    def test_no_divider_edges(self):
        self.assertTrue(np.all(np.isnan(compare.edge_differences([0.0, PERIOD], [], PERIOD))))

    def test_garbled_times_fail(self):
        for refs, divs, period in (([PERIOD, 0.0], [0.0], PERIOD), ([0.0, PERIOD], [1e-9, 1e-9], PERIOD),
                                   ([0.0, math.nan], [0.0], PERIOD), ([0.0], [0.0], 0.0)):
            with self.assertRaises(compare.TraceError):
                compare.edge_differences(refs, divs, period)


class LockFromTrace(unittest.TestCase):
    def test_lock_flag_after_settling(self):
        errors = [50 * PS] * 60 + [1.5 * PS] * 440
        locks = [False] * 79 + [True] * 421
        self.assertEqual(compare.bench_lock(synthetic_trace(errors, locks), 500), 79)

    def test_settling_after_lock_flag(self):
        errors = [50 * PS] * 120 + [1.5 * PS] * 380
        locks = [False] * 79 + [True] * 421
        self.assertEqual(compare.bench_lock(synthetic_trace(errors, locks), 500), 120)

    def test_lock_lost_at_the_end(self):
        errors = [1.5 * PS] * 500
        locks = [True] * 499 + [False]
        self.assertIsNone(compare.bench_lock(synthetic_trace(errors, locks), 500))

    def test_missing_edges_fail(self):
        with self.assertRaises(compare.TraceError):
            compare.bench_lock(synthetic_trace([1.5 * PS] * 100, [True] * 100), 200)


class StepJudging(unittest.TestCase):
    def test_window_ends_before_the_first_change(self):
        self.assertEqual(compare.window([1, 1, 1, 0, 1]), 3)
        self.assertEqual(compare.window([0, 0, 0, 0, 1]), 4)

    def test_window_refusals(self):
        for decisions in ([1, 1, 1, 1], [1, 0, 1, 0], [1, 2, 1, 0]):
            with self.assertRaises(compare.TraceError):
                compare.window(decisions)

    def test_share_is_the_largest_difference_in_either_order(self):
        reference = [10 * PS, 8 * PS, 6 * PS]
        for other in ([13 * PS, 9 * PS, 5 * PS], [11 * PS, 7 * PS, 9 * PS]):
            self.assertAlmostEqual(compare.step_share(reference, other, 10 * PS, 3), 30.0, places=6)

    def test_share_over_the_judged_cycles_only(self):
        self.assertAlmostEqual(compare.step_share([0, 0, 0], [PS, 2 * PS, 9 * PS], -10 * PS, 2), 20.0, places=6)

    def test_share_refusals(self):
        for reference, other, step in (([0, 0], [0, 0], 0.0), ([0, 0], [0], PS), ([0, 0], [0, math.nan], PS)):
            with self.assertRaises(compare.TraceError):
                compare.step_share(reference, other, step, 2)


class Trace(unittest.TestCase):
    def test_good_trace(self):
        with TraceFile(good_lines()) as path:
            trace = compare.read_trace(path)
        self.assertEqual(trace["corner"], "ss")
        self.assertEqual(trace["n"], 16)
        self.assertEqual(trace["period_s"], 4e-9)
        self.assertEqual([record["edge"] for record in trace["refs"]], [-1, 0, 1])
        self.assertIsNone(trace["refs"][0]["cnt"])
        self.assertEqual(trace["divs"], [8.0015e-09])
        self.assertAlmostEqual(compare.start_phase(trace), 0.2, places=9)

    def test_garbled_traces_fail(self):
        lines = good_lines()
        cases = {
            "short ref": lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:],
            "word not a number": lines[:5] + [lines[5].replace(" 643072 ", " 64x072 ")] + lines[6:],
            "edge missing": lines[:3] + lines[4:],
            "unknown cnt after reset": lines[:5] + [ref_line(1, 12e-9, 1, cnt="x")] + lines[6:],
            "rst_n high in reset": lines[:3] + [ref_line(0, 8e-9, 1)] + lines[4:],
            "no step_after": [HEAD.replace(" step_after 1600", "")] + lines[1:],
            "no settings": lines[1:],
            "first DCO edge without a release": lines[:6] + lines[7:],
            "unread line": lines + ["lock 1"],
            "no start": lines[:2] + lines[3:],
            "empty": [],
        }
        for name, case in cases.items():
            with self.subTest(name), TraceFile(case) as path, self.assertRaises(compare.TraceError):
                compare.read_trace(path)

    def test_missing_file_fails(self):
        with self.assertRaises(compare.TraceError):
            compare.read_trace(ROOT / "build" / "no-such-trace.txt")

    def test_start_phase_out_of_range_fails(self):
        with TraceFile(good_lines()[:-1] + ["ph0 1.2300001e-08 4000000000.0"]) as path:
            trace = compare.read_trace(path)
        with self.assertRaises(compare.TraceError):
            compare.start_phase(trace)


class QuietNoise(unittest.TestCase):
    def test_every_stream_is_zero(self):
        noise = loop.read_noise(ROOT / "tests" / "cases" / "model_stub_noise.json")
        streams = loop.Noise(compare.quiet(noise), 250e6, 4096, 7)
        for stream in (streams.ring, streams.ref, streams.detector):
            self.assertFalse(np.any(stream))


class Header(unittest.TestCase):
    def setUp(self):
        self.blocks = loop.read_blocks(ROOT / "tests" / "cases" / "agree_blocks_tt.json")

    def test_numbers_read_back(self):
        text = sv_params.header(self.blocks, "tt", "a test run")
        first = text.splitlines()[0]
        self.assertEqual(first, "// Generated by model/sv_params.py from the tt blocks.json of a test run.")
        dco = loop.Dco(self.blocks)
        values = {}
        function = None
        for line in text.splitlines():
            if line.startswith("function automatic real "):
                function = line.split()[3].split("(")[0]
            elif function and line.strip().split(":")[0].isdigit():
                band, rest = line.strip().split(":", 1)
                values[(function, int(band))] = float(rest.split("return")[1].split(";")[0])
        for band in range(64):
            self.assertEqual(values[("band_low", band)], dco.low[band])
            self.assertEqual(values[("band_high", band)], dco.high[band])
        self.assertIn(f"localparam real P_UNIT_S = {self.blocks['p_unit_s']!r};", text)
        self.assertIn("localparam int BAND_PRESET = 24;", text)

    def test_lag_constants(self):
        text = sv_params.header(self.blocks, "tt", "a test run")
        beta = math.exp(-4e-9 / self.blocks["vr_tau_s"])
        self.assertIn(f"localparam real VR_BETA = {beta!r};", text)
        without = sv_params.header(dict(self.blocks, vr_tau_s=0.0), "tt", "a test run")
        self.assertIn("localparam real VR_ALPHA = 0.0;", without)

    def test_refusals(self):
        for corner, source in (("ss", "a run"), ("xx", "a run"), ("tt", ""), ("tt", "two\nlines")):
            with self.assertRaises(loop.ParameterError):
                sv_params.header(self.blocks, corner, source)

    def test_bad_blocks_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            out = pathlib.Path(folder) / "out.svh"
            for blocks in ("model_blocks_garbled.json", "model_blocks_nokey.json", "no_such_blocks.json"):
                with self.subTest(blocks):
                    status = sv_params.main([str(ROOT / "tests" / "cases" / blocks), "tt", str(out),
                                             "--source", "a test run"])
                    self.assertEqual(status, 1)
                    self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
