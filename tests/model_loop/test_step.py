import contextlib
import io
import json
import tempfile
import unittest

import helpers
import logic
import loop
import run

START = helpers.CASES / "model_step_replay.json"


def rows_of(text):
    return [line.split() for line in text.splitlines()]


def respond(start):
    with tempfile.NamedTemporaryFile("w", suffix=".json") as handle:
        json.dump(start, handle)
        handle.flush()
        text = io.StringIO()
        run.step_response(helpers.STUB_BLOCKS, handle.name, out=text)
        return rows_of(text.getvalue())


class Replay(unittest.TestCase):
    straps = dict(band=32, integ=128, kp=32, ki=64, mode=0, n=16, skip=1)

    def rows(self):
        return run.replay_rows(json.loads(START.read_text()), START)

    def test_known_state(self):
        # From 128.5 the gear moves the word a whole LSB an edge, so its fraction stays at one
        # half. The first MASH stage carries at every second edge, the second at the third.
        port = run.replay(self.straps, self.rows(), 0)
        self.assertEqual(port.dlf.word, (128 << 12) | 0x800)
        self.assertEqual((port.dsm.acc1, port.dsm.acc2, port.dsm.carry2_last), (0, 0, 0))
        self.assertEqual((port.out.gear, port.out.kpen, port.pico.bb_1, port.pico.bb_2), (1, 127, 0, 0))

    def test_wrong_code(self):
        rows = self.rows()
        rows[2] = rows[2][:3] + (127,) + rows[2][4:]
        with self.assertRaisesRegex(run.RunFailure, "cycle 2: .*code 128.* the run has .*code 127"):
            run.replay(self.straps, rows, 0)

    def test_swapped_decision(self):
        rows = self.rows()
        rows[1] = (0,) + rows[1][1:]
        with self.assertRaisesRegex(run.RunFailure, "cycle 1: the logic port gives word 128"):
            run.replay(self.straps, rows, 0)

    def test_count_read(self):
        # Without strap_skip the band search reads the count about 50 edges after reset.
        straps = dict(self.straps, skip=0)
        port = logic.Logic(straps)
        rows = []
        for cycle in range(80):
            out = port.cycle(cycle % 2, 0, 1)
            rows.append([cycle % 2, 1, out.word, out.code, out.kpen, out.ki, out.gear])
        start = dict(json.loads(START.read_text()), strap_skip=0, replay=rows, word=out.word,
                     code=out.code, kp=out.kpen, ki=out.ki, gear=out.gear)
        with self.assertRaisesRegex(run.RunFailure, "ripple count"):
            respond(start)


class Step(unittest.TestCase):
    def test_sequence(self):
        rows = respond(json.loads(START.read_text()))
        self.assertEqual([int(row[0]) for row in rows], list(range(16)))
        errors = [float(row[1]) for row in rows]
        self.assertAlmostEqual(errors[0], 10.0, places=3)
        # Lagging divider: bb 0, and the gear's whole bank pulls it in. Code 128 sits at the
        # start word, where the DCO is on target, so nothing else moves it.
        self.assertEqual(rows[0][2], "0")
        p_move = 127 * loop.read_blocks(helpers.STUB_BLOCKS)["p_unit_s"] * 1e12
        self.assertAlmostEqual(errors[0] - errors[1], p_move, delta=0.002)
        # The reference edge 10 ps later from cycle 5 on takes 10 ps off the edge difference
        self.assertLess(errors[5], errors[4] - 8.0)

    def test_frequency_at_the_word(self):
        # 1 MHz fast at the start code takes 1 ps a cycle off the edge difference
        start = json.loads(START.read_text())
        base = [float(row[1]) for row in respond(start)]
        fast = [float(row[1]) for row in respond(dict(start, freq_error_hz=1e6))]
        self.assertAlmostEqual(base[1] - fast[1], 1.0, delta=0.002)

    def test_start_disagrees(self):
        start = dict(json.loads(START.read_text()), word=129)
        with self.assertRaisesRegex(run.RunFailure, "word 128 at the start, the start file 129"):
            respond(start)

    def test_bad_replay(self):
        start = json.loads(START.read_text())
        for rows in ([], [[1, 4, 127, 127, 127, 64]], [[2, 4, 127, 127, 127, 64, 1]], "rows"):
            with self.assertRaises(loop.ParameterError):
                respond(dict(start, replay=rows))
        with self.assertRaises(loop.ParameterError):
            respond({key: value for key, value in start.items() if key != "replay"})

    def test_start_without_straps(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertEqual(run.main(["step", str(helpers.STUB_BLOCKS),
                                       str(helpers.CASES / "model_step_start.json")]), 1)
        self.assertIn("strap_band", errors.getvalue())


class LockStart(unittest.TestCase):
    """A lock run's start: from reset on the straps, only the strap-loading decision and the
    divider's falls replayed, the frequency given at the strap code."""

    start = dict(error_s=-36e-12, freq_error_hz=2.0e6, freq_code=134, step_s=0.0, step_after=0, cycles=12,
                 strap_band=32, strap_integ=134, strap_kp=64, strap_ki=64, strap_mode=0, strap_n=16,
                 strap_skip=1, band=32, replay=[[1, 4]])

    def test_first_move(self):
        # Divider 36 ps early: bb 1, the gear's whole bank slows the ring, and the DCO runs at
        # the code the logic put out after the strap-loading decision.
        rows = respond(self.start)
        self.assertEqual([int(row[0]) for row in rows], list(range(12)))
        self.assertEqual(rows[0][1:4], ["-36.000", "1", "133"])
        blocks = loop.read_blocks(helpers.STUB_BLOCKS)
        port = run.replay({key: int(self.start["strap_" + key]) for key in run.STRAPS}, [(1, 4)], 0)
        slope = (blocks["tuning"][32][1] - blocks["tuning"][32][0]) / 255.0
        frequency = 4e9 + 2.0e6 + slope * (port.out.code - 134)
        move = 127 * blocks["p_unit_s"] + 16 / frequency - 4e-9
        self.assertAlmostEqual(float(rows[1][1]) - float(rows[0][1]), move * 1e12, delta=0.002)

    def test_integral_walks_down(self):
        # While the divider leads, the gear takes one LSB off the word every cycle.
        words = [int(row[3]) for row in respond(self.start)]
        self.assertEqual(words[:5], [133, 132, 131, 130, 129])

    def test_frequency_code(self):
        # The same frequency error given one code higher is one LSB slower at every code.
        base = [float(row[1]) for row in respond(self.start)]
        higher = [float(row[1]) for row in respond(dict(self.start, freq_code=135))]
        blocks = loop.read_blocks(helpers.STUB_BLOCKS)
        slope = (blocks["tuning"][32][1] - blocks["tuning"][32][0]) / 255.0
        self.assertAlmostEqual((higher[1] - higher[0]) - (base[1] - base[0]), 16 * slope / 4e9 ** 2 * 1e12,
                               delta=0.002)

    def test_state_checked_where_given(self):
        respond(dict(self.start, word=133))
        with self.assertRaisesRegex(run.RunFailure, "word 133 at the start, the start file 134"):
            respond(dict(self.start, word=134))

    def test_no_frequency_code(self):
        start = {key: value for key, value in self.start.items() if key != "freq_code"}
        with self.assertRaisesRegex(loop.ParameterError, "freq_code nor word"):
            respond(start)

    def test_mixed_rows(self):
        with self.assertRaises(loop.ParameterError):
            respond(dict(self.start, replay=[[1, 4], [1, 1, 133, 133, 127, 64, 1]]))
        with self.assertRaises(loop.ParameterError):
            respond(dict(self.start, replay=[[1]]))


if __name__ == "__main__":
    unittest.main()
