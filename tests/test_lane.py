"""Known-answer tests of the lane's bit compare, framing and timing measurements."""

import math
import unittest

import numpy as np

from model import measure
from model.measure import MeasureError

UNIT = 625e-12


def stream_groups(stream):
    return [list(stream[index:index + 8]) for index in range(0, len(stream), 8)]


class CompareRead(unittest.TestCase):
    sent = measure.prbs7(16)

    def framed(self, slip, groups=3):
        stream = [1] * slip + list(self.sent) + [0] * (8 * groups - slip - 16)
        return stream_groups(stream)

    def test_clean_read(self):
        for slip in (5, 6, 8):
            self.assertEqual(measure.compare_read(self.sent, self.framed(slip), slip), (0, 16, 0))

    def test_missing_last_group_is_eight_errors(self):
        groups = self.framed(8)[:2]
        self.assertEqual(measure.compare_read(self.sent, groups, 8), (8, 16, 8))

    def test_wrong_slip_and_flipped_bit(self):
        errors, bits, missing = measure.compare_read(self.sent, self.framed(6), 5)
        self.assertGreater(errors, 4)
        groups = self.framed(6)
        groups[1][3] ^= 1
        self.assertEqual(measure.compare_read(self.sent, groups, 6), (1, 16, 0))

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            measure.compare_read(self.sent, self.framed(6), 16)
        with self.assertRaises(MeasureError):
            measure.compare_read(self.sent, [[0] * 7] * 3, 6)
        groups = self.framed(6)
        groups[0][0] = 2
        with self.assertRaises(MeasureError):
            measure.compare_read(self.sent, groups, 6)

    def test_groups_expected(self):
        self.assertEqual(measure.groups_expected(16), 3)
        self.assertEqual(measure.groups_expected(128), 17)
        with self.assertRaises(MeasureError):
            measure.groups_expected(12)


class DataDelay(unittest.TestCase):
    bits = measure.prbs7(40)

    def waveform(self, delay):
        time = np.arange(0, 40e-9, 2e-12)
        launches = measure.transition_launches(5e-9, self.bits, UNIT)
        level = np.full(time.size, -0.2)
        for index, launch in enumerate(launches):
            level = np.where(time >= launch + delay, 0.2 if index % 2 == 0 else -0.2, level)
        return time, level, launches

    def test_known(self):
        time, level, launches = self.waveform(1.3e-9)
        self.assertTrue(math.isclose(measure.data_delay(time, level, launches, 4e-9), 1.3e-9, abs_tol=3e-12))

    def test_missing_crossing_fails(self):
        time, level, launches = self.waveform(1.3e-9)
        with self.assertRaises(MeasureError):
            measure.data_delay(time, level, launches[:-2], 4e-9)
        with self.assertRaises(MeasureError):
            measure.data_delay(time, np.where(time > 15e-9, 0.2, level), launches, 4e-9)

    def test_launches_from_bits(self):
        found = measure.transition_launches(0.0, [1, 1, 0, 1], UNIT, skew=100e-12)
        self.assertTrue(np.allclose(found, np.array([0, 2, 3, 4]) * UNIT + 100e-12))


class Groups(unittest.TestCase):
    def test_sampled_at_write_edges(self):
        time = np.arange(0, 20e-9, 5e-12)
        write = np.where((time % 5e-9) > 2.5e-9, 1.8, 0.0)
        values = [[(group + index) % 2 for group in range(4)] for index in range(8)]
        bits = [np.array([1.8 * values[index][int(moment // 5e-9)] for moment in time - 1.2e-9]) for index in range(8)]
        edges, groups, unsteady = measure.sample_groups(time, write, bits, 0.9, (1e-9, 19e-9))
        self.assertTrue(np.allclose(edges, [2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9], atol=6e-12))
        self.assertEqual(groups[1], [(1 + index) % 2 for index in range(8)])
        self.assertEqual(unsteady, 0)
        with self.assertRaises(MeasureError):
            measure.sample_groups(time, write, bits[:7], 0.9, (1e-9, 19e-9))


class Placement(unittest.TestCase):
    def test_sign_and_wrap(self):
        best = 10e-9
        self.assertTrue(math.isclose(measure.placement([best + 0.1 * UNIT, best + 2.1 * UNIT], best, UNIT), 0.1))
        self.assertTrue(math.isclose(measure.placement([best - 0.2 * UNIT], best, UNIT), -0.2))
        self.assertTrue(math.isclose(measure.placement([best + 0.7 * UNIT], best, UNIT), -0.3))


class Codes(unittest.TestCase):
    trained = {"vref_code": 30, "dqs_code": 12, "deskew_code_7": 20, "slip_7": 6, "deskew_code_0": 9, "slip_0": 5}

    def test_lane_bit(self):
        codes = measure.lane_codes(self.trained)
        self.assertEqual((codes["deskew_code"], codes["slip"], codes["dqs_code"]), (20, 6, 12))
        self.assertEqual(measure.lane_codes(self.trained, bit=0)["deskew_code"], 9)

    def test_missing_or_out_of_range(self):
        with self.assertRaises(MeasureError):
            measure.lane_codes({"vref_code": 30, "dqs_code": 12})
        with self.assertRaises(MeasureError):
            measure.lane_codes(self.trained | {"deskew_code_7": 32})

    def test_error_pct_both_ways(self):
        self.assertTrue(math.isclose(measure.error_pct(90e-3, 100e-3), 10.0))
        self.assertTrue(math.isclose(measure.error_pct(110e-3, 100e-3), 10.0))
        self.assertTrue(math.isclose(measure.error_pct(100e-3, 50e-3), 100.0))
        with self.assertRaises(MeasureError):
            measure.error_pct(1.0, 0.0)


if __name__ == "__main__":
    unittest.main()


class StrobePairing(unittest.TestCase):
    delay = 2.7e-9

    def setUp(self):
        from model.stimulus import Pattern
        self.pattern = Pattern(lengths=(16, 32))

    def clock(self, drop_first=False, late_writes=False):
        rises, falls, writes = [], [], []
        for index in range(len(self.pattern.bursts)):
            sent = np.array(self.pattern.strobe_launches(index)) + self.delay
            sent_falls = np.array(self.pattern.strobe_launches(index, rising=False)) + self.delay
            kept = slice(1, None) if drop_first else slice(None)
            rises += list(sent[kept])
            falls += list(sent_falls[kept])
            writes += list(sent[2 + int(late_writes)::4][:len(range(2, sent.size, 4))] + 0.3e-9)
        return (np.array(rises), np.array(falls)), np.array(writes)

    def test_clean(self):
        from model.lane import strobe_pairing
        clock, writes = self.clock()
        found = strobe_pairing(self.pattern, clock, writes, 5e-9)
        self.assertEqual((found["lost"], found["extra"], found["faults"]), (0, 0, 0))
        self.assertAlmostEqual(found["path"], self.delay, delta=1e-15)

    def test_first_pulse_lost_keeps_the_delay(self):
        from model.lane import strobe_pairing
        clock, writes = self.clock(drop_first=True)
        found = strobe_pairing(self.pattern, clock, writes, 5e-9)
        self.assertEqual(found["lost"], 2)
        self.assertAlmostEqual(found["path"], self.delay, delta=1e-15)

    def test_writes_one_strobe_edge_late_are_faults(self):
        from model.lane import strobe_pairing
        clock, writes = self.clock(late_writes=True)
        self.assertGreater(strobe_pairing(self.pattern, clock, writes, 5e-9)["faults"], 0)

    def test_no_clock_fails(self):
        from model.lane import strobe_pairing
        _, writes = self.clock()
        with self.assertRaises(MeasureError):
            strobe_pairing(self.pattern, (np.array([]), np.array([])), writes, 5e-9)
