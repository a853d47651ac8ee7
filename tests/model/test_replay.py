import copy
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import replay  # noqa: E402

RECORD = None
OFFSET = len(replay.INPUTS)


def column(rows, name):
    index = OFFSET + replay.OUTPUTS.index(name)
    return [row[index] for row in rows]


class Replay(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.straps, cls.rows = replay.read_record(RECORD)

    def test_every_field_equal(self):
        self.assertIsNone(replay.replay(self.straps, self.rows))

    # PLANTED DIFFERENCES
    def test_planted_output(self):
        rows = copy.deepcopy(self.rows[:3000])
        index = OFFSET + replay.OUTPUTS.index("kpen")
        rows[2500][index] ^= 1
        self.assertEqual(replay.replay(self.straps, rows)[:2], (2500, "kpen"))

    def test_planted_dout(self):
        rows = copy.deepcopy(self.rows[:3000])
        rows[2700][-1] ^= 1 << 52
        self.assertEqual(replay.replay(self.straps, rows)[:2], (2700, "dout lock"))

    def test_planted_input(self):
        rows = copy.deepcopy(self.rows[:3000])
        flipped = next(k for k in range(2000, 3000) if self.rows[k][5] == 0)
        rows[flipped][1] ^= 1
        difference = replay.replay(self.straps, rows)
        self.assertIsNotNone(difference)
        self.assertGreaterEqual(difference[0], flipped)

    # BROKEN RECORDS
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_missing_record(self):
        with self.assertRaises(OSError):
            replay.read_record(pathlib.Path(RECORD).with_name("no_such_record.txt"))

    def test_garbled_records(self):
        lines = pathlib.Path(RECORD).read_text().splitlines(keepends=True)[:200]
        cases = {
            "no edges": lines[:2],
            "field dropped": lines[:100] + [lines[100].rsplit(" ", 1)[0] + "\n"] + lines[101:],
            "not a number": lines[:100] + [lines[100].replace(" ", " x", 1)] + lines[101:],
            "edge missing": lines[:100] + lines[101:],
            "straps missing": lines[1:],
            "column renamed": lines[:1] + [lines[1].replace("kpen", "kp_en")] + lines[2:],
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(replay.RecordError):
                replay.read_record(self.write("".join(text)))
        self.assertEqual(len(replay.read_record(self.write("".join(lines)))[1]), 198)

    # COVERAGE
    # The record must hold every stretch it is meant to, or the equality proves less.
    def test_coverage(self):
        rows = self.rows
        states = set(column(rows, "state"))
        self.assertEqual(states, set(range(9)), "sequencer states visited")
        for flag in ("lock", "lol", "ref_missing", "cal_failed", "cal_done", "div_rst", "fc_en"):
            self.assertIn(1, column(rows, flag), flag)
        self.assertIn(1, column(rows, "kp"), "kp at its floor")
        self.assertIn(1, column(rows, "ki"), "ki at its floor")
        written = {row[5] for row in rows if row[4]}
        self.assertEqual(written, {0, 2, 3, 4, 5, 6, 7}, "registers written")
        self.assertEqual({row[5] for row in rows if not row[4]}, set(range(8)), "registers read")
        falls = {row[3] for row in rows}
        self.assertTrue({0, 1, 2} <= falls and max(falls) > 8, f"divider edges a cycle {falls}")
        modes = {row[6] & 3 for row in rows if row[4] and row[5] == 0}
        self.assertEqual(modes, {0, 1, 2, 3}, "modes written")
        wrapped = [replay.unpack(row[-1]) for row in rows]
        for flag in ("lock", "gear", "div_rst", "fc_en"):
            self.assertIn(1, [fields[flag] for fields in wrapped], f"dout {flag}")

    # STATUS reads lock and ref_missing through two flops on clk, so the record must hold
    # reads in which the bits still differ from the pins, or the replay proves no latency.
    def test_status_behind_pins(self):
        rdata = column(self.rows, "rdata")
        for name, bit in (("lock", 0), ("ref_missing", 6)):
            pin = column(self.rows, name)
            behind = [k for k, row in enumerate(self.rows)
                      if row[5] == 1 and not row[4] and (rdata[k] >> bit) & 1 != pin[k]]
            self.assertTrue(behind, f"STATUS {name} read while behind the pin")

    def test_long_run_in_lock(self):
        kpen = column(self.rows, "kpen")
        gear = column(self.rows, "gear")
        state = column(self.rows, "state")
        boosted = [k for k in range(len(kpen)) if kpen[k] == 127 and not gear[k] and state[k] == 7]
        self.assertTrue(boosted, "whole P bank in lock with the gear off")

    def test_gear_closed_on_period_four(self):
        bb = [row[1] for row in self.rows]
        gear = column(self.rows, "gear")
        closures = [k for k in range(8, len(gear)) if not gear[k] and all(gear[k - 8:k])
                    and all(bb[j] != bb[j + 2] for j in range(k - 7, k - 1))]
        self.assertTrue(closures, "gear closed on a 1, 1, 0, 0 cycle")

    def test_band_steps_in_lock(self):
        band = column(self.rows, "band")
        state = column(self.rows, "state")
        lock = column(self.rows, "lock")
        steps = {}
        for k in range(1, len(band) - 40):
            if band[k] != band[k - 1] and state[k - 1] == state[k] == 7:
                steps.setdefault(band[k] - band[k - 1], []).append(k)
                self.assertTrue(all(lock[k - 1:k + 40]), f"lock kept over the band step at {k}")
        self.assertEqual(sorted(steps), [-1, 1], f"band steps in lock {steps}")
        self.assertTrue(all(len(edges) >= 2 for edges in steps.values()), f"{steps}")


def load_tests(loader, tests, pattern):
    return loader.loadTestsFromTestCase(Replay)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: test_replay.py RECORD", file=sys.stderr)
        sys.exit(2)
    RECORD = sys.argv.pop()
    sys.exit(0 if unittest.main(exit=False, verbosity=1).result.wasSuccessful() else 1)
