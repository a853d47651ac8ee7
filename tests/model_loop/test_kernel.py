import unittest

import numpy as np

import helpers  # noqa: F401
import logic
import loop


def compare(test, straps, bits, step_word=None, kp_trace=None):
    """Drives the logic port and the kernel with the same bb bits; returns the edges compared."""
    port = logic.Logic(straps)
    if step_word is not None:
        # As if STEP had these fields at reset, which the register port cannot do
        port.regs.set_step(step_word)
    step = None if step_word is None else logic.step_fields(step_word)
    filter_ = loop.kernel(straps["integ"], straps["kp"], straps["ki"], calibrate=straps["mode"] == 0, step=step)
    outputs = next(filter_)
    for edge, bb in enumerate(bits):
        out = port.out
        expected = (out.code, out.kpen, out.word_full, out.kp, out.ki, bool(out.gear))
        got = (outputs[0], outputs[1], outputs[2], outputs[3], outputs[4], bool(outputs[5]))
        if expected != got:
            test.fail(f"edge {edge}: logic {expected}, kernel {got}")
        if kp_trace is not None:
            kp_trace.append(out.kp)
        port.cycle(int(bb), 32 * out.m, True)
        outputs = filter_.send(bool(bb))
    return len(bits)


class StepFields(unittest.TestCase):
    def test_reset_fields(self):
        self.assertEqual(loop.RESET_STEP, {"kp_rate": 4, "ki_rate": 0, "gear_step": 1, "kp_ceiling": 20,
                                           "ki_ratio": 1, "lock_window": 64, "lol_run": 63,
                                           "gear_changes": 6, "gear_limit": 1023})

    def test_words_round_trip(self):
        for step, lockcfg in ((logic.STEP_RESET, logic.LOCKCFG_RESET), (0x4123, 0x2a5c), (0xffff, 0xffff)):
            self.assertEqual(logic.step_word(logic.step_fields(step)), step)
            self.assertEqual(logic.lockcfg_word(logic.lockcfg_fields(lockcfg)), lockcfg)


class GearClosure(unittest.TestCase):
    """Edges until the kernel's gear ends at the reset closure of six changes."""

    def gear_edges(self, bits):
        filter_ = loop.kernel(120, 20, 64, calibrate=False)
        next(filter_)
        for edge, bb in enumerate(bits, 1):
            if not filter_.send(bool(bb))[5]:
                return edge
        return None

    def test_period_four_closes_at_eighth_sample(self):
        for rotation in range(4):
            with self.subTest(rotation=rotation):
                bits = np.roll(np.tile([1, 1, 0, 0], 10), rotation)
                self.assertEqual(self.gear_edges(bits), 8)

    def test_alternating_closes_at_seventh_sample(self):
        self.assertEqual(self.gear_edges(np.arange(40) % 2), 7)

    def test_no_closure(self):
        cases = {
            "1, 1, 1, 0, 0, 0": np.tile([1, 1, 1, 0, 0, 0], 20),
            "1, 0, 0, 0": np.tile([1, 0, 0, 0], 30),
            "1, 1, 1, 0": np.tile([1, 1, 1, 0], 30),
            "cycle broken at the eighth sample": np.array([1, 1, 0, 0, 1, 1, 0, 1] + [1] * 40),
        }
        for name, bits in cases.items():
            with self.subTest(name):
                self.assertIsNone(self.gear_edges(bits))

    def test_period_four_against_logic(self):
        straps = {"band": 32, "integ": 120, "kp": 20, "ki": 64, "mode": 0, "n": 16, "skip": 1}
        bits = np.concatenate([np.ones(30, bool), np.tile([True, True, False, False], 50)])
        self.assertEqual(compare(self, straps, bits), 230)


class KernelAgainstLogic(unittest.TestCase):
    """The kernel and the logic port give the same codes on the same bb sequence."""

    def straps(self, mode, kp=64, ki=64, integ=120):
        return {"band": 32, "integ": integ, "kp": kp, "ki": ki, "mode": mode, "n": 16, "skip": 1}

    def bits(self, count, seed, bias=0.5):
        rng = np.random.default_rng(seed)
        return rng.random(count) < bias

    def test_track_random(self):
        self.assertEqual(compare(self, self.straps(1), self.bits(20000, 11)), 20000)

    def test_calibrate_random(self):
        self.assertEqual(compare(self, self.straps(0, kp=20, ki=300), self.bits(40000, 12)), 40000)

    def test_calibrate_correlated(self):
        # Runs of two raise kp and lower ki's lag-2 product, so both gains move far
        rng = np.random.default_rng(13)
        bits = np.repeat(rng.random(30000) < 0.5, 2)
        self.assertEqual(compare(self, self.straps(0, kp=10, ki=100), bits), 60000)

    def test_calibrate_kp_floor_fails(self):
        # Alternating bits push kp into its floor until calibration fails and reloads
        rng = np.random.default_rng(14)
        bits = (np.arange(30000) % 2 == 0) ^ (rng.random(30000) < 0.05)
        compare(self, self.straps(0, kp=3, ki=8), bits)

    def test_calibrate_faster_steps(self):
        # kp_rate 2, ki_rate 1, gear step 3, ceiling 40, ratio 0
        word = (0 << 14) | (40 << 7) | (3 << 5) | (1 << 3) | 2
        compare(self, self.straps(0, kp=30, ki=100), self.bits(30000, 15, 0.45), step_word=word)

    def test_calibrate_preset_above_ceiling(self):
        # Decisions that change 65 % of the time walk kp down from its preset of 64 past the
        # reset ceiling, short of the floor's failure window, and 30 % then push it up
        # against the ceiling
        rng = np.random.default_rng(16)
        changes = np.concatenate([rng.random(3000) < 0.65, rng.random(20000) < 0.3])
        bits = np.cumsum(changes) % 2 == 1
        trace = []
        compare(self, self.straps(0, kp=64, ki=64), bits, kp_trace=trace)
        ceiling = loop.RESET_STEP["kp_ceiling"]
        self.assertEqual(max(trace), 64)
        first = next(edge for edge, kp in enumerate(trace) if kp <= ceiling)
        self.assertLessEqual(max(trace[first:]), ceiling)
        self.assertEqual(trace[-1], ceiling)
        self.assertTrue(all(b <= a for a, b in zip(trace[:first], trace[1:first + 1])))

    def test_track_long_run_in_lock(self):
        # Alternating decisions end the gear and lock; 40 equal ones, long after lock, take
        # the whole P bank from the 32nd on, and it returns to kp on the next change
        bits = np.concatenate([np.arange(3000) % 2 == 0, np.ones(40, bool), np.arange(200) % 2 == 1])
        compare(self, self.straps(1, kp=20, ki=64), bits)
        filter_ = loop.kernel(120, 20, 64, calibrate=False)
        masks = [next(filter_)[1]] + [filter_.send(bool(bb))[1] for bb in bits]
        self.assertEqual(masks[3000 + 31], 20)
        self.assertEqual(masks[3000 + 32], 127)
        self.assertEqual(masks[3000 + 40], 127)
        self.assertEqual(masks[3000 + 41], 20)

    def test_word_rails(self):
        # Three of four decisions one way take the word into each clamp within the first
        # 60 edges, before lock, since a band step in lock belongs to the sequencer
        up = np.tile([False, False, False, True], 15)
        compare(self, self.straps(1, kp=64, ki=1023, integ=252), up)
        compare(self, self.straps(1, kp=64, ki=1023, integ=2), ~up)


if __name__ == "__main__":
    unittest.main()
