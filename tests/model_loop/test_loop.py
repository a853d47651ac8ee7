import contextlib
import io
import json
import tempfile
import unittest

import numpy as np

import helpers
import logic
import loop
import run


def blocks():
    return loop.read_blocks(helpers.STUB_BLOCKS)


class Sign(unittest.TestCase):
    def settle(self, parameters, error):
        filter_ = loop.kernel(parameters["integ"], 32, 64, calibrate=False)
        output, _, _ = loop.run(parameters, filter_, loop.Quiet(200), 200, error=error)
        return output

    def test_pulls_in(self):
        parameters = blocks()
        output = self.settle(parameters, 30e-12)
        self.assertLess(np.max(np.abs(output[-50:] - parameters["bbpd_offset_s"])), 5e-12)
        self.assertLess(output[1], output[0])

    def test_swapped_p_sign_does_not(self):
        parameters = dict(blocks(), p_unit_s=-blocks()["p_unit_s"])
        output = self.settle(parameters, 30e-12)
        self.assertGreater(output[1], output[0])
        self.assertGreater(np.max(np.abs(output[-50:])), 20e-12)


class LockFromReset(unittest.TestCase):
    def test_stub_lock(self):
        parameters = blocks()
        noise = loop.read_noise(helpers.STUB_NOISE)
        cycles, (errors, locks, states, _) = run.lock_run(parameters, noise, 16, 0.5, logic)
        self.assertIsNotNone(cycles)
        # Bias settle, band and integral searches and divider reset take 329 cycles before
        # the pull-in, and lock needs 64 more after the gear
        self.assertGreater(cycles, 329 + 64)
        self.assertLess(cycles, 750)
        self.assertEqual(states[-1], logic.LOCKED)

    def test_counter_reads_target(self):
        # At exactly 4 GHz a 16-cycle window of the divide-by-two prescaler holds 8N counts
        parameters = blocks()
        port = logic.Logic({"band": 32, "integ": 128, "kp": 64, "ki": 64, "mode": 0, "n": 16, "skip": 0})
        acquisition = loop.Acquisition(parameters, port, loop.Quiet(200))
        windows = []
        counted = 0
        for _ in range(200):
            enabled = port.out.fc_en
            band = port.out.band
            acquisition.step()
            counted = counted + 1 if enabled else counted
            if enabled and not port.out.fc_en:
                windows.append((band, counted, acquisition.count))
                counted = 0
        self.assertEqual(windows[0][:2], (32, 16))
        self.assertIn(windows[0][2], (127, 128, 129))


class DividerPhase(unittest.TestCase):
    def test_falls_stay_with_the_edge_under_a_ramp(self):
        # A frequency ramp keeps the P path leaning one way in lock. The divider's rising edges
        # must stay at the reference edge, so its falling edges stay half a period from it; a
        # phase that left out the P moves walked half a cycle off here.
        parameters = blocks()
        noise = loop.read_noise(helpers.STUB_NOISE)
        cycles = 40000
        port = logic.Logic({"band": int(parameters["band"]), "integ": int(parameters["integ"]),
                            "kp": loop.RESET_KP, "ki": loop.RESET_KI, "mode": 0, "n": 16, "skip": 0})
        acquisition = loop.Acquisition(parameters, port, loop.Noise(noise, parameters["fref_hz"], cycles, 7),
                                       0.0, drift=lambda cycle: 2000.0 * max(cycle - 1500, 0))
        worst = 0.0
        for cycle in range(cycles):
            acquisition.step()
            if cycle > 3000 and port.out.lock:
                worst = max(worst, abs(acquisition.phase - round(acquisition.phase)))
        self.assertGreater(acquisition.band_steps, 0)
        self.assertLess(worst, 0.05)


class Calibration(unittest.TestCase):
    def test_short_run_is_not_converged(self):
        parameters = blocks()
        noise = loop.read_noise(helpers.STUB_NOISE)
        saved = run.PICO_PIECE
        run.PICO_PIECE = 2000
        try:
            kp, ki, cycles, converged = run.calibrate(parameters, noise, None, dict(loop.RESET_STEP),
                                                      minimum=16000, maximum=8000)
        finally:
            run.PICO_PIECE = saved
        self.assertFalse(converged)
        self.assertEqual(cycles, 8000)
        self.assertLess(kp, loop.RESET_KP)

    def test_stable_codes_converge(self):
        parameters = blocks()
        noise = loop.read_noise(helpers.STUB_NOISE)
        saved = run.PICO_PIECE
        run.PICO_PIECE = 20000
        try:
            # ki's step of one code per 4096 net updates moves it a few codes at most,
            # and kp settles well inside the first piece. ki may still sit on its limit of
            # 8 kp when kp settles under 8.
            kp, ki, cycles, converged = run.calibrate(parameters, noise, None, dict(loop.RESET_STEP),
                                                      minimum=0, maximum=200000)
        finally:
            run.PICO_PIECE = saved
        self.assertTrue(converged)
        self.assertLessEqual(cycles, 200000)
        held = min(loop.RESET_KI, kp << (loop.RESET_STEP["ki_ratio"] + 2))
        self.assertLessEqual(abs(ki - held), cycles // 4096)


class Tuning(unittest.TestCase):
    def test_between_and_beyond_measured_bands(self):
        dco = loop.Dco({"tuning": {5: (3.0e9, 3.1e9), 7: (3.2e9, 3.3e9), 8: (3.35e9, 3.45e9)}})
        self.assertAlmostEqual(dco.frequency(5, 255), 3.1e9)
        self.assertAlmostEqual(dco.frequency(6, 0), 3.1e9)
        self.assertAlmostEqual(dco.frequency(4, 0), 2.9e9)
        self.assertAlmostEqual(dco.frequency(10, 0), 3.65e9)
        self.assertAlmostEqual(dco.frequency(8, 127.5), 3.4e9)


class Parameters(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(loop.ParameterError):
            loop.read_blocks(helpers.CASES / "model_no_such_file.json")

    def test_garbled(self):
        with self.assertRaises(loop.ParameterError):
            loop.read_blocks(helpers.CASES / "model_blocks_garbled.json")

    def test_missing_key(self):
        with self.assertRaises(loop.ParameterError):
            loop.read_blocks(helpers.CASES / "model_blocks_nokey.json")

    def test_noise_not_number(self):
        with tempfile.NamedTemporaryFile("w", suffix=".json") as handle:
            data = json.loads(helpers.STUB_NOISE.read_text())
            data["bbpd_noise_s"] = "0.1 ps"
            json.dump(data, handle)
            handle.flush()
            with self.assertRaises(loop.ParameterError):
                loop.read_noise(handle.name)

    def broken(self, **changes):
        data = json.loads(helpers.STUB_BLOCKS.read_text())
        data.update(changes)
        with tempfile.NamedTemporaryFile("w", suffix=".json") as handle:
            json.dump(data, handle)
            handle.flush()
            with self.assertRaises(loop.ParameterError):
                loop.read_blocks(handle.name)

    def test_bad_values(self):
        rows = json.loads(helpers.STUB_BLOCKS.read_text())["tuning"]
        self.broken(n=17)
        self.broken(integ=256)
        self.broken(tuning=rows + [[64, 4.0e9, 4.1e9]])
        self.broken(tuning=[[5, 3.1e9, 3.0e9]] + rows[6:])
        self.broken(tuning=rows[:1])
        self.broken(band=70)

    def test_command_fails(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertEqual(run.main(["figures", str(helpers.CASES / "model_blocks_nokey.json"),
                                       str(helpers.STUB_NOISE)]), 1)
            self.assertEqual(run.main(["step", str(helpers.STUB_BLOCKS),
                                       str(helpers.CASES / "model_blocks_garbled.json")]), 1)
        self.assertIn("p_unit_s", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
