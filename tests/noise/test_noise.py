import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
CASES = os.path.join(ROOT, "tests", "cases")

import noise  # noqa: E402

F0 = 4.0e9
Q = 2e-15


def measurement(isf, g_vr=50.0, devices=None, dac=(0.0, 0.0), double_ratio=1.0, count=24, points=12):
    """A measurement whose ring kicks follow isf(phase) in s/C, with the given devices on ph0 at
    every bias point ({name: (other, white, flicker)}) and no device on the other nodes."""
    kicks = []
    for j in range(count):
        phase = (j + 0.5) / count
        kicks.append({"node": "ph0", "charge_c": Q, "phase": phase, "shift_s": isf(phase) * Q})
    phase = kicks[3]["phase"]
    kicks.append({"node": "ph0", "charge_c": 2 * Q, "phase": phase,
                  "shift_s": 2 * Q * isf(phase) * double_ratio})
    kicks.append({"node": "vr", "charge_c": 10 * Q, "phase": 0.0, "shift_s": g_vr * 10 * Q})
    devices = devices or {}
    bias = []
    for i in range(points):
        nodes = {"ph0": {name: {"other": other, "white_a2_per_hz": white, "flicker_a2": flicker}
                         for name, (other, white, flicker) in devices.items()}}
        bias.append({"phase": i / points, "nodes": nodes})
    return {
        "corner": "tt", "f_hz": F0, "kicks": kicks,
        "node_offsets": {f"ph{k}": k / 8 for k in range(8)},
        "points": bias,
        "dac": {"white_a2_per_hz": dac[0], "flicker_a2": dac[1]},
        "bbpd": {"sigma_s": 0.2e-12},
    }


def flat(phase):
    return 100.0


class WhiteNoise(unittest.TestCase):
    def test_known_level(self):
        # c = g^2 S / 2, L = f0^2 c / f^2
        s = 1e-22
        m = measurement(flat, devices={"nnd0": ("vss", s, 0.0)})
        result = noise.budget(m)
        c = 0.5 * 100.0 ** 2 * s
        self.assertAlmostEqual(result["ring_white_s2_per_s"] / c, 1.0, places=6)
        expected = 10 * math.log10(F0 ** 2 * c / 1e12)
        self.assertAlmostEqual(result["ring_pn_1mhz_dbc"], expected, delta=0.1)
        self.assertAlmostEqual(result["sources"]["stage_nmos_thermal"], expected, delta=0.1)

    def test_vr_end_subtracts(self):
        # a device to vr sees g - g_vr: equal values cancel, a swapped sign would double g
        s = 1e-22
        same = noise.budget(measurement(flat, g_vr=100.0, devices={"npd0": ("vr", s, 0.0),
                                                                    "nnd0": ("vss", s, 0.0)}))
        self.assertAlmostEqual(same["ring_white_s2_per_s"] / (0.5 * 100.0 ** 2 * s), 1.0, places=6)
        self.assertLess(same["sources"].get("stage_pmos_thermal", -400.0), -300.0)
        opposite = noise.budget(measurement(flat, g_vr=-100.0, devices={"npd0": ("vr", s, 0.0)}))
        self.assertAlmostEqual(opposite["ring_white_s2_per_s"] / (0.5 * 200.0 ** 2 * s), 1.0, places=6)

    def test_cyclostationary_mean(self):
        # g = 100 cos(2 pi x): cycle mean of g^2 is half its peak squared
        s = 1e-22
        m = measurement(lambda x: 100.0 * math.cos(2 * math.pi * x), devices={"nnd0": ("vss", s, 0.0)},
                        count=48, points=16)
        result = noise.budget(m)
        self.assertAlmostEqual(result["ring_white_s2_per_s"] / (0.25 * 100.0 ** 2 * s), 1.0, delta=0.03)


class FlickerNoise(unittest.TestCase):
    def test_known_level_and_corner(self):
        # L = f0^2 g^2 K / (2 f^3), corner A / (2 c)
        s, k = 1e-22, 1e-16
        m = measurement(flat, devices={"nnd0": ("vss", s, k)})
        result = noise.budget(m)
        a = 100.0 ** 2 * k
        c = 0.5 * 100.0 ** 2 * s
        self.assertAlmostEqual(result["ring_flicker_corner_hz"] / (a / (2 * c)), 1.0, places=6)
        self.assertAlmostEqual(result["sources"]["stage_nmos_flicker"],
                               10 * math.log10(F0 ** 2 * a / (2 * 1e18)), delta=0.1)

    def test_zero_mean_isf_rejects_flicker(self):
        s, k = 1e-22, 1e-16
        m = measurement(lambda x: 100.0 * math.cos(2 * math.pi * x), devices={"nnd0": ("vss", s, k)},
                        count=48, points=16)
        result = noise.budget(m)
        self.assertLess(result["ring_flicker_corner_hz"], 1e-3 * k / s)

    def test_dac_through_vr(self):
        m = measurement(flat, g_vr=80.0, dac=(1e-20, 1e-15))
        groups = noise.sources(m)
        self.assertAlmostEqual(groups["dac_bias"][0] / (0.5 * 80.0 ** 2 * 1e-20), 1.0, places=6)
        self.assertAlmostEqual(groups["dac_bias"][1] / (80.0 ** 2 * 1e-15), 1.0, places=6)


class Checks(unittest.TestCase):
    def test_nonlinear_double_kick_fails(self):
        with self.assertRaises(noise.BudgetError):
            noise.budget(measurement(flat, devices={"nnd0": ("vss", 1e-22, 0.0)}, double_ratio=1.3))

    def test_too_few_kicks_fail(self):
        with self.assertRaises(noise.BudgetError):
            noise.budget(measurement(flat, devices={"nnd0": ("vss", 1e-22, 0.0)}, count=12))

    def test_unknown_net_fails(self):
        with self.assertRaises(noise.BudgetError):
            noise.budget(measurement(flat, devices={"nnd0": ("vbp", 1e-22, 0.0)}))

    def test_isf_interpolates_both_ways(self):
        samples = [(0.1, 10.0, "ph0"), (0.6, -10.0, "ph0")]
        self.assertAlmostEqual(noise.isf_at(samples, 0.35), 0.0)
        self.assertAlmostEqual(noise.isf_at(samples, 0.85), 0.0)
        self.assertAlmostEqual(noise.isf_at(samples, 0.2), 6.0)
        self.assertAlmostEqual(noise.isf_at(samples, 0.7), -6.0)

    def run_cli(self, *args):
        return subprocess.run([sys.executable, os.path.join(ROOT, "model", "noise.py"), *args],
                              capture_output=True, text=True)

    def test_cli_writes_budget(self):
        with tempfile.TemporaryDirectory() as tmp:
            source = os.path.join(tmp, "m.json")
            with open(source, "w") as fh:
                json.dump(measurement(flat, devices={"nnd0": ("vss", 1e-22, 1e-16)}), fh)
            out = os.path.join(tmp, "noise.json")
            run = self.run_cli("budget", source, out)
            self.assertEqual(run.returncode, 0, run.stderr)
            with open(out) as fh:
                result = json.load(fh)
            for key in ("ring_white_s2_per_s", "ring_flicker_corner_hz", "ring_pn_1mhz_dbc",
                        "bbpd_noise_s", "ref_floor_dbc", "sources"):
                self.assertIn(key, result)
            self.assertEqual(result["ref_floor_dbc"], -150.0)

    def test_cli_garbled_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            run = self.run_cli("budget", os.path.join(CASES, "noise_measured_garbled.json"),
                               os.path.join(tmp, "noise.json"))
            self.assertNotEqual(run.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(tmp, "noise.json")))

    def test_cli_missing_key_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            run = self.run_cli("budget", os.path.join(CASES, "noise_measured_nodac.json"),
                               os.path.join(tmp, "noise.json"))
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("dac", run.stderr)

    def test_cli_plot(self):
        with tempfile.TemporaryDirectory() as tmp:
            source = os.path.join(tmp, "m.json")
            with open(source, "w") as fh:
                json.dump(measurement(flat, devices={"nnd0": ("vss", 1e-22, 1e-16)}, dac=(1e-20, 1e-15)), fh)
            png = os.path.join(tmp, "pn.png")
            run = self.run_cli("plot", source, png)
            self.assertEqual(run.returncode, 0, run.stderr)
            with open(png, "rb") as fh:
                self.assertEqual(fh.read(4), b"\x89PNG")

    def test_cli_missing_file_fails(self):
        run = self.run_cli("budget", os.path.join(CASES, "noise_measured_none.json"), "/dev/null")
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
