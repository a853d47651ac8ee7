import json
import tempfile
import unittest

import numpy as np

import helpers
import logic
import loop
import run

ROWS = {30: (3.9e9, 4.0e9), 31: (3.95e9, 4.05e9), 32: (4.0e9, 4.1e9), 33: (4.05e9, 4.15e9)}


def stub():
    return json.loads(helpers.STUB_BLOCKS.read_text())


def read(data):
    with tempfile.NamedTemporaryFile("w", suffix=".json") as handle:
        json.dump(data, handle)
        handle.flush()
        return loop.read_blocks(handle.name)


class StepErrors(unittest.TestCase):
    def test_error_moves_the_carry_band_and_above(self):
        plain = loop.Dco({"tuning": ROWS})
        stepped = loop.Dco({"tuning": ROWS}, [(32, 7e6)])
        self.assertAlmostEqual(stepped.frequency(31, 255) - plain.frequency(31, 255), 0.0)
        self.assertAlmostEqual(stepped.frequency(32, 0) - plain.frequency(32, 0), 7e6)
        self.assertAlmostEqual(stepped.frequency(40, 100) - plain.frequency(40, 100), 7e6)

    def test_errors_add_up_with_their_signs(self):
        plain = loop.Dco({"tuning": ROWS})
        stepped = loop.Dco({"tuning": ROWS}, [(16, -2e6), (32, 7e6)])
        self.assertAlmostEqual(stepped.frequency(20, 0) - plain.frequency(20, 0), -2e6)
        self.assertAlmostEqual(stepped.frequency(33, 0) - plain.frequency(33, 0), 5e6)
        self.assertAlmostEqual(stepped.frequency(15, 0) - plain.frequency(15, 0), 0.0)


class Ends(unittest.TestCase):
    def dco(self):
        own = loop.Dco({"tuning": ROWS})
        far = loop.Dco({"tuning": {band: (f0 + 4e8, f1 + 4.2e8) for band, (f0, f1) in ROWS.items()}})
        return run.DriftDco(own, far)

    def test_weights(self):
        dco = self.dco()
        self.assertAlmostEqual(dco.low[32], 4.0e9)
        dco.set_weight(1.0)
        self.assertAlmostEqual(dco.low[32], 4.4e9)
        self.assertAlmostEqual(dco.high[32], 4.52e9)
        dco.set_weight(0.25)
        self.assertAlmostEqual(dco.low[32], 4.1e9)
        dco.set_weight(-0.5)
        self.assertAlmostEqual(dco.low[32], 3.8e9)
        dco.set_weight(0.0)
        self.assertAlmostEqual(dco.high[32], 4.1e9)

    def ramp(self, shift, p_scale=1.0, cycles=20000):
        # lock at the own table, then a ramp to a far table moved by shift over cycles
        blocks = loop.read_blocks(helpers.STUB_BLOCKS)
        far = blocks["far"]
        far["tuning"] = {band: (f0 + shift, f1 + shift) for band, (f0, f1) in blocks["tuning"].items()}
        far["p_unit_s"] = blocks["p_unit_s"] * p_scale
        noise = loop.read_noise(helpers.STUB_NOISE)
        return run.drift_run(blocks, noise, logic, None, 1500 + cycles + 2000, 7,
                             weight=lambda cycle: min(max((cycle - 1500) / cycles, 0.0), 1.0))

    def test_ramp_steps_the_band_down(self):
        # 150 MHz faster at the far end, at 2 kHz a cycle: from integral 128 the word reaches
        # the band-down threshold after 35 MHz and again every 40.2 MHz, so three steps
        losses, searches, _, held, steps = self.ramp(1.5e8, cycles=75000)
        self.assertEqual((losses, searches, held, steps), (0, 0, True, 3))

    def test_far_p_unit_is_used(self):
        # a P unit of the wrong sign at the far end loses lock there
        losses, _, _, _, _ = self.ramp(0.0, p_scale=-1.0, cycles=2000)
        self.assertGreater(losses, 0)


class Reading(unittest.TestCase):
    def test_stub_reads(self):
        blocks = loop.read_blocks(helpers.STUB_BLOCKS)
        self.assertEqual(blocks["band_step_errors"][1][0], 32)
        self.assertEqual(blocks["far"]["temp"], -40.0)
        self.assertIn(32, blocks["far"]["tuning"])

    def test_bad_errors(self):
        for rows in ([[64, 1.0, 1e5]], [[32, "34 LSB", 1e7]], [[32, 1.0]], [], [[32, 1.0, 1e5], [32, 2.0, 2e5]],
                     [[32.5, 1.0, 1e5]]):
            with self.subTest(rows=rows), self.assertRaises(loop.ParameterError):
                read(dict(stub(), band_step_errors=rows))

    def test_bad_far(self):
        far = stub()["far"]
        for changes in ({"p_unit_s": None}, {"temp": 125}, {"tuning": far["tuning"][:1]}, {"dfdt_hz_per_k": "x"}):
            with self.subTest(changes=changes), self.assertRaises(loop.ParameterError):
                read(dict(stub(), far=dict(far, **changes)))
        with self.assertRaises(loop.ParameterError):
            read(dict(stub(), far=[1, 2]))

    def test_bad_seed(self):
        with self.assertRaises(loop.ParameterError):
            read(dict(stub(), mismatch_seed=0))

    def test_drift_needs_both(self):
        noise = loop.read_noise(helpers.STUB_NOISE)
        for key in ("far", "band_step_errors"):
            data = stub()
            del data[key]
            with self.subTest(key=key), self.assertRaises(loop.ParameterError):
                run.drift_figures(read(data), noise, logic)

    def test_plain_blocks_still_read(self):
        data = stub()
        for key in ("far", "band_step_errors", "mismatch_seed"):
            del data[key]
        self.assertNotIn("far", read(data))


if __name__ == "__main__":
    unittest.main()
