import math
import unittest

import numpy as np

import helpers  # noqa: F401
import loop
import run

FREF = 250e6


class Jitter(unittest.TestCase):
    def test_white_sequence(self):
        # White timing noise of sigma per sample spreads 2 sigma^2 / fref over 0 to fref/2
        sigma = 1e-12
        series = sigma * np.random.default_rng(1).standard_normal(1 << 19)
        expected = sigma * math.sqrt(2.0 * (100e6 - 10e3) / FREF)
        self.assertAlmostEqual(loop.integrated_jitter(series, FREF)[0] / expected, 1.0, delta=0.02)

    def test_tone(self):
        # A 1 ps tone at 5 MHz has 0.707 ps rms; at 5 kHz it falls below the band
        cycles = np.arange(1 << 18)
        inside = 1e-12 * np.sin(2 * math.pi * 5e6 / FREF * cycles)
        outside = 1e-12 * np.sin(2 * math.pi * 5e3 / FREF * cycles)
        self.assertAlmostEqual(loop.integrated_jitter(inside, FREF)[0] * 1e12, 1 / math.sqrt(2), delta=0.01)
        self.assertLess(loop.integrated_jitter(outside, FREF)[0] * 1e12, 0.05)

    def test_short_record_fails(self):
        with self.assertRaises(ValueError):
            loop.integrated_jitter(np.zeros(1000), FREF)


class Transfer(unittest.TestCase):
    def test_proportional_loop(self):
        # H = g / (z - 1 + g) crosses 1/sqrt(2) where cos(theta) = (1 + (1-g)^2 - 2 g^2) / (2 (1-g))
        for g in (0.3, 0.6):
            theta = math.acos((1 + (1 - g) ** 2 - 2 * g * g) / (2 * (1 - g)))
            bandwidth, peaking = loop.bandwidth_and_peaking(FREF, 1.0, g, 0.0)
            self.assertAlmostEqual(bandwidth / (theta / (2 * math.pi) * FREF), 1.0, delta=0.002)
            self.assertAlmostEqual(peaking, 0.0, places=6)

    def test_integral_path_peaks(self):
        # A second-order loop with a strong integral path peaks; its DC gain stays one
        low = loop.closed_loop(np.array([1.0]), FREF, 1.0, 0.1, 0.02)
        self.assertAlmostEqual(abs(low[0]), 1.0, places=4)
        _, peaking = loop.bandwidth_and_peaking(FREF, 1.0, 0.1, 0.02)
        _, gentle = loop.bandwidth_and_peaking(FREF, 1.0, 0.1, 0.0005)
        self.assertGreater(peaking, 3.0)
        self.assertLess(gentle, 0.5)

    def test_lag_lowers_bandwidth_not_dc(self):
        alpha, beta = 0.4, 0.3
        plain, _ = loop.bandwidth_and_peaking(FREF, 1.0, 0.3, 0.01)
        lagged, _ = loop.bandwidth_and_peaking(FREF, 1.0, 0.3, 0.01, alpha, beta)
        self.assertAlmostEqual(abs(loop.closed_loop(np.array([1.0]), FREF, 1.0, 0.3, 0.01, alpha, beta)[0]), 1.0, places=4)
        self.assertNotAlmostEqual(plain, lagged, delta=1e3)

    def test_bbpd_gain(self):
        # The Bussgang gain of a sign detector on Gaussian input is sqrt(2/pi) / sigma
        sigma = 2e-12
        seen = sigma * np.random.default_rng(2).standard_normal(400000)
        self.assertAlmostEqual(loop.bbpd_gain(seen) * sigma / math.sqrt(2 / math.pi), 1.0, delta=0.01)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(loop.worst([1.0, 3.0, 2.0], "abc"), (3.0, "b"))
        self.assertEqual(loop.worst([2.0, 3.0, 1.0], "abc"), (3.0, "b"))
        self.assertEqual(loop.worst([3.0, 1.0]), (3.0, 0))
        self.assertEqual(loop.worst([1.0, 3.0]), (3.0, 1))

    def test_nan_is_worst(self):
        self.assertTrue(math.isnan(loop.worst([1.0, math.nan, 5.0])[0]))
        self.assertTrue(math.isnan(loop.worst([5.0, 1.0, math.nan])[0]))

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            loop.worst([])


class SeedWorst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(run.worst_seed({"a": 4.0, "b": 9.0, "c": 1.0}, lambda value: value), (9.0, "b"))
        self.assertEqual(run.worst_seed({"c": 1.0, "b": 9.0, "a": 4.0}, lambda value: value), (9.0, "b"))

    def test_least_by_negation(self):
        # The Kp-only 20 MHz row's worst is its least excess
        self.assertEqual(run.worst_seed({"a": 12.0, "b": 80.0}, lambda value: -value), (-12.0, "a"))
        self.assertEqual(run.worst_seed({"b": 80.0, "a": 12.0}, lambda value: -value), (-12.0, "a"))

    def test_nan_is_worst(self):
        self.assertTrue(math.isnan(run.worst_seed({"a": 1.0, "b": math.nan, "c": 5.0}, lambda v: v)[0]))

    def test_five_named_seed_pairs(self):
        self.assertEqual(len(run.JITTER_SEEDS), 5)
        self.assertEqual(run.JITTER_SEEDS["a"], (run.SEED_JITTER, run.SEED_PICO))
        pairs = list(run.JITTER_SEEDS.values())
        self.assertEqual(len({seed for pair in pairs for seed in pair}), 10)


class LockTime(unittest.TestCase):
    def scripted(self, settle_at, flag_at, length=800):
        errors = np.where(np.arange(length) < settle_at, 50e-12, 2e-12)
        locks = np.arange(length) >= flag_at
        return errors, locks

    def test_settling_later_than_flag(self):
        self.assertEqual(run.lock_time(*self.scripted(300, 250)), 300)

    def test_flag_later_than_settling(self):
        self.assertEqual(run.lock_time(*self.scripted(250, 300)), 300)

    def test_excursion_inside_hold(self):
        errors, locks = self.scripted(100, 100)
        errors[250] = 20e-12
        self.assertEqual(run.lock_time(errors, locks), 251)

    def test_lost_at_end(self):
        errors, locks = self.scripted(100, 100)
        locks[-1] = False
        self.assertIsNone(run.lock_time(errors, locks))

    def test_never_settles(self):
        errors, locks = self.scripted(100, 100)
        errors[::150] = 30e-12
        self.assertIsNone(run.lock_time(errors, locks))

    def test_worst_lock_both_orders(self):
        self.assertEqual(loop.worst([400.0, 600.0], [(12, 0), (16, 3)])[1], (16, 3))
        self.assertEqual(loop.worst([600.0, 400.0], [(16, 3), (12, 0)])[1], (16, 3))


class NoiseStreams(unittest.TestCase):
    def test_white_fm_per_cycle(self):
        coefficient = 2.4e-17
        increments = loop.ring_increments(np.random.default_rng(3), 1 << 18, coefficient, 0.0, FREF)
        self.assertAlmostEqual(np.var(increments) / (coefficient / FREF), 1.0, delta=0.02)

    def test_flicker_corner(self):
        # Frequency-noise PSD at the corner is twice its white level and ten times the corner
        # below it about eleven times
        coefficient = 2.4e-17
        corner = 1e6
        count = 1 << 20
        rng = np.random.default_rng(4)
        increments = loop.ring_increments(rng, count, coefficient, corner, FREF)
        frequency, psd = loop.timing_psd(increments, FREF, 1 << 14)
        white = 2 * coefficient / FREF / FREF

        def level(f):
            near = (frequency > f / 1.25) & (frequency < f * 1.25)
            return np.mean(psd[near, 0]) / white

        self.assertAlmostEqual(level(corner), 2.0, delta=0.2)
        self.assertAlmostEqual(level(corner / 10) / 11.0, 1.0, delta=0.15)
        self.assertAlmostEqual(level(50e6), 1.02, delta=0.1)

    def test_reference_floor(self):
        # -150 dBc/Hz at 250 MHz out to 125 MHz is 0.318 ps rms an edge
        self.assertAlmostEqual(loop.ref_sigma(-150.0, FREF) * 1e12, 0.3183, delta=0.001)

    def test_fixed_seed(self):
        noise = loop.read_noise(helpers.STUB_NOISE)
        first = loop.Noise(noise, FREF, 1000, 5)
        second = loop.Noise(noise, FREF, 1000, 5)
        third = loop.Noise(noise, FREF, 1000, 6)
        self.assertTrue(np.array_equal(first.ring, second.ring))
        self.assertFalse(np.array_equal(first.ring, third.ring))


if __name__ == "__main__":
    unittest.main()
