"""Known-answer tests of the strobe pulse counting, pairing and write-edge checks."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
UNIT = 625e-12
VDD = 1.8
STEP = 4e-12


def square(time, rises, falls, low, high, edge=40e-12):
    """Pulses with straight edges of the given length, rising and falling through the middle at the given times."""
    level = np.full(time.size, float(low))
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        level += (high - low) * (up - down)
    return level


class Burst:
    """One isolated burst: 11 toggles sent, the amplifier 1.2 ns later, the slicer clock delay later."""

    def __init__(self, delay=2.1e-9, first_late=0.0, drop_first=False, release=False, write_from=2, start=10e-9,
                 fall_extra=0.0):
        self.time = np.arange(0, start + 22e-9, STEP)
        self.sent_rises = start + 2 * UNIT * np.arange(11)
        self.sent_falls = self.sent_rises + UNIT
        self.delay = delay
        amp_rises, amp_falls = self.sent_rises + 1.2e-9, self.sent_falls + 1.2e-9
        out_rises, out_falls = amp_rises + delay, amp_falls + delay + fall_extra
        out_rises[0] += first_late
        if drop_first:
            out_rises, out_falls = out_rises[1:], out_falls[1:]
        if release:
            out_rises = np.append(out_rises, out_rises[-1] + 3.5 * UNIT)
            out_falls = np.append(out_falls, out_rises[-1] + 2 * UNIT)
        self.sent = square(self.time, self.sent_rises, self.sent_falls, -VDD, VDD)
        self.sent[self.time < start - UNIT] = 0
        self.amp = square(self.time, amp_rises, amp_falls, -0.3, 0.3)
        self.amp[self.time < start + 1.2e-9 - UNIT] = 0.005 * np.sin(self.time[self.time < start + 1.2e-9 - UNIT] / 1e-10)
        self.gate = square(self.time, [start - 2e-9], [self.time[-1] - 1e-9], 0, VDD)
        self.clear = square(self.time, [start - 4e-9], [start - 3e-9], 0, VDD)
        self.clk = square(self.time, out_rises, out_falls, 0, VDD)
        counted = out_rises[write_from::4]
        self.wclk = square(self.time, counted + 400e-12, counted + 400e-12 + 4 * UNIT, 0, VDD)
        # each group lands on q 200 ps before its write edge, bit b of group g high when g + b is odd
        self.q = [np.zeros(self.time.size) for _ in range(8)]
        for group, moment in enumerate(counted + 200e-12):
            for bit in range(8):
                self.q[bit][self.time > moment] = VDD * ((group + bit) % 2)

    def pair(self):
        sent = measure.pulses(self.time, self.sent, 0, 0.25 * VDD)
        inputs = measure.pulses(self.time, self.amp, 0, 0.1)
        outputs = measure.pulses(self.time, self.clk, VDD / 2, 0.3 * VDD)
        return measure.pair_strobe(sent, inputs, outputs, UNIT)

    def faults(self):
        pairs = self.pair()
        writes = measure.transitions(self.time, self.wclk, VDD / 2, 0.3 * VDD)[0]
        return measure.write_faults(writes, pairs["clock"], pairs["sent_index"], UNIT, 3)


class Pulses(unittest.TestCase):
    def test_wiggles_inside_the_band_are_no_pulses(self):
        burst = Burst()
        rises, falls = measure.pulses(burst.time, burst.amp, 0, 0.1)
        self.assertEqual(rises.size, 11)
        self.assertTrue(np.allclose(rises, burst.sent_rises + 1.2e-9, atol=1e-13))
        self.assertTrue(np.allclose(falls, burst.sent_falls + 1.2e-9, atol=1e-13))

    def test_unfinished_pulse_is_left_out(self):
        time = np.arange(0, 10e-9, STEP)
        voltage = square(time, [1e-9, 8e-9], [3e-9, 20e-9], 0, 1)
        rises, falls = measure.pulses(time, voltage, 0.5, 0.2)
        self.assertEqual(list(np.round(rises * 1e9, 6)), [1.0])
        self.assertEqual(list(np.round(falls * 1e9, 6)), [3.0])
        self.assertEqual(measure.transitions(time, voltage, 0.5, 0.2)[0].size, 2)

    def test_garbled(self):
        time = np.arange(0, 1e-9, STEP)
        with self.assertRaises(MeasureError):
            measure.pulses(time, np.full(time.size, math.nan), 0.5, 0.1)
        with self.assertRaises(MeasureError):
            measure.pulses(time, np.zeros(time.size), 0.5, 0)


class Pairing(unittest.TestCase):
    def test_known_delay(self):
        pairs = Burst(delay=2.1e-9).pair()
        self.assertEqual(pairs["lost"], 0)
        self.assertEqual(pairs["extra"], 0)
        self.assertEqual(list(pairs["sent_index"]), list(range(11)))
        self.assertTrue(np.allclose(pairs["rise"], 2.1e-9, atol=1e-13))
        self.assertTrue(np.allclose(pairs["fall"], 2.1e-9, atol=1e-13))

    def test_edges_kept_apart(self):
        pairs = Burst(delay=2.1e-9, fall_extra=40e-12).pair()
        self.assertTrue(np.allclose(pairs["rise"], 2.1e-9, atol=1e-13))
        self.assertTrue(np.allclose(pairs["fall"], 2.14e-9, atol=1e-13))

    def test_first_pulse_removed(self):
        # paired by count this would read 2.1 ns plus one tCK
        pairs = Burst(delay=2.1e-9, drop_first=True).pair()
        self.assertEqual(pairs["lost"], 1)
        self.assertEqual(list(pairs["sent_index"]), list(range(1, 11)))
        self.assertTrue(np.allclose(pairs["rise"], 2.1e-9, atol=1e-13))

    def test_late_first_pulse_stays_paired(self):
        pairs = Burst(delay=2.1e-9, first_late=250e-12).pair()
        self.assertEqual(pairs["lost"], 0)
        self.assertAlmostEqual(pairs["rise"][0], 2.35e-9, delta=1e-13)
        self.assertAlmostEqual(float(np.median(pairs["rise"][1:])), 2.1e-9, delta=1e-13)

    def test_release_pulse_is_extra(self):
        pairs = Burst(release=True).pair()
        self.assertEqual((pairs["lost"], pairs["extra"]), (0, 1))
        self.assertEqual(pairs["sent_index"][-1], 10)

    def test_nothing_out(self):
        burst = Burst()
        burst.clk[:] = 0
        self.assertEqual(burst.pair()["lost"], 11)

    def test_garbled(self):
        burst = Burst()
        sent = measure.pulses(burst.time, burst.sent, 0, 0.25 * VDD)
        inputs = measure.pulses(burst.time, burst.amp, 0, 0.1)
        outputs = measure.pulses(burst.time, burst.clk, VDD / 2, 0.3 * VDD)
        with self.assertRaises(MeasureError):
            measure.pair_strobe(sent, (inputs[0][1:], inputs[1][1:]), outputs, UNIT)
        with self.assertRaises(MeasureError):
            measure.pair_strobe(sent, (inputs[0] - 2e-9, inputs[1] - 2e-9), outputs, UNIT)
        jumbled = (outputs[0] + np.where(np.arange(11) % 2, 200e-12, -200e-12), outputs[1])
        with self.assertRaises(MeasureError):
            measure.pair_strobe(sent, inputs, jumbled, UNIT)


class WriteEdges(unittest.TestCase):
    def test_burst_framed_right(self):
        self.assertEqual(Burst().faults(), (0, [2, 6, 10]))

    def test_framed_one_edge_late(self):
        # the divider counted from the second pulse because the first was lost
        faults, causes = Burst(drop_first=True, write_from=2).faults()
        self.assertEqual(causes, [3, 7])
        self.assertEqual(faults, 3)

    def test_framed_one_edge_early_or_extra(self):
        self.assertEqual(Burst(write_from=1).faults(), (3, [1, 5, 9]))
        self.assertEqual(measure.write_faults([1e-9], [5e-9], [2], UNIT, 1), (1, [-1]))
        self.assertEqual(measure.write_faults([5.4e-9, 9e-9], [5e-9], [2], UNIT, 1), (1, [2, -1]))
        self.assertEqual(measure.write_faults([1e-9, 5.4e-9], [5e-9], [2], UNIT, 1), (1, [-1, 2]))

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            measure.write_faults([1e-9], [5e-9, 6e-9], [2], UNIT, 1)
        with self.assertRaises(MeasureError):
            measure.write_faults([1e-9], [5e-9], [2], UNIT, 0)


def write_run(folder, name, burst, dqs, dsk, drop=6e-9, start_high=0, settle=0.0, lead=50e-9, runs=6):
    columns = [burst.time, burst.sent, burst.amp, burst.gate, burst.clk, burst.wclk, burst.clear] + burst.q
    for value in (dqs, dsk, drop, start_high, settle, lead, runs):
        columns.append(np.full(burst.time.size, float(value)))
    names = ("time sent amp v(xlane.gate_open) v(xlane.clk) v(wclk) clear " + " ".join(f"v(q{bit})" for bit in range(8))
             + " dqs_code deskew_code drop start_high settle_time lead_time run_count")
    np.savetxt(folder / f"strobe_{name}.txt", np.column_stack(columns), header=names, comments="")


def strobe_folder(folder, delays, lose_first=None, start_late=(0.0, 0.0), fall_extra=0.0, early_write=None,
                  late_q=None, twin_leads=(150e-9, 150e-9), power_up_gate=False, gate_after_clear=True):
    """The bench's six runs, with the strobe path delay of each code corner.

    start_late delays the two short runs at the long run's codes, and twin_leads gives their ref_clk leads,
    against 150 ns in the long run. late_q toggles q0 of run 3 that long after its last write edge.
    """
    plan = [("0", (63, 31), {"settle": 200e-9, "drop": 4e-9, "lead": 150e-9}),
            ("1", (63, 31), {"drop": 0, "lead": twin_leads[0]}), ("2", (0, 0), {"start_high": 1}), ("3", (63, 0), {}),
            ("4", (0, 31), {}), ("5", (63, 31), {"drop": 2e-9, "lead": twin_leads[1]})]
    for name, codes, extra in plan:
        late = {"1": start_late[0], "5": start_late[1]}.get(name, 0.0)
        burst = Burst(delay=delays[codes] + late, drop_first=(codes == lose_first and name == "1"),
                      start=10e-9 + (3e-9 if "settle" in extra else 0), fall_extra=fall_extra)
        if early_write is not None:
            shift = 3e-9 if "settle" in extra else 0
            burst.wclk += square(burst.time, [early_write + shift], [early_write + shift + 0.5e-9], 0, VDD)
        if name == "2":
            # the gate's power-up state, before the first clear
            if power_up_gate:
                burst.gate = burst.gate + square(burst.time, [1e-9], [3e-9], 0, VDD)
            if not gate_after_clear:
                burst.gate = square(burst.time, [1e-9], [3e-9], 0, VDD)
        if late_q is not None and name == "3":
            last = measure.transitions(burst.time, burst.wclk, VDD / 2, 0.3 * VDD)[0][-1]
            burst.q[0] = np.where(burst.time > last + late_q, VDD - burst.q[0], burst.q[0])
        write_run(folder, name, burst, *codes, **extra)


def post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "post.py"), "strobe"], env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures


DELAYS = {(0, 0): 1.3e-9, (63, 0): 2.0e-9, (0, 31): 1.55e-9, (63, 31): 2.3e-9}


class Post(unittest.TestCase):
    def test_known_figures(self):
        with tempfile.TemporaryDirectory() as place:
            strobe_folder(Path(place), DELAYS)
            code, figures = post(Path(place))
            self.assertEqual(code, 0)
            self.assertEqual(figures["pulses_lost"], 0)
            self.assertEqual(figures["wclk_faults"], 0)
            self.assertEqual(figures["m_dqs0_dsk0"], 2)
            self.assertEqual(figures["m_dqs63_dsk31"], 3)
            self.assertEqual(figures["m"], 3)
            self.assertAlmostEqual(figures["delay0_ps"], 1300, delta=0.5)
            self.assertAlmostEqual(figures["reach_ps"], 1000, delta=0.5)
            self.assertAlmostEqual(figures["line_range_ps"], 700, delta=0.5)
            self.assertAlmostEqual(figures["deskew_range_ps"], 250, delta=0.5)
            self.assertEqual(figures["first_wclk_shift_ui"], 0)
            self.assertLess(figures["start_error_ps"], 0.01)

    def test_largest_offset_either_corner(self):
        for slow in ((63, 0), (0, 31)):
            delays = dict(DELAYS)
            delays[slow] = 2.6e-9
            with tempfile.TemporaryDirectory() as place:
                strobe_folder(Path(place), delays)
                code, figures = post(Path(place))
                self.assertEqual(code, 0)
                self.assertEqual(figures["m"], 4)
                self.assertEqual(figures[f"m_dqs{slow[0]}_dsk{slow[1]}"], 4)

    def test_later_edge_sets_the_offset(self):
        delays = dict(DELAYS)
        delays[(63, 31)] = 2.48e-9
        for fall_extra, expected in ((0.0, 3), (40e-12, 4), (-40e-12, 3)):
            with tempfile.TemporaryDirectory() as place:
                strobe_folder(Path(place), delays, fall_extra=fall_extra)
                self.assertEqual(post(Path(place))[1]["m"], expected)

    def test_write_edge_of_the_clear(self):
        for moment, faults in ((5.5e-9, 0), (8.0e-9, 1)):
            with tempfile.TemporaryDirectory() as place:
                strobe_folder(Path(place), DELAYS, early_write=moment)
                code, figures = post(Path(place))
                self.assertEqual(code, 0)
                self.assertEqual(figures["wclk_faults"], faults * 6)

    def test_first_pulse_lost(self):
        with tempfile.TemporaryDirectory() as place:
            strobe_folder(Path(place), DELAYS, lose_first=(63, 31))
            code, figures = post(Path(place))
            self.assertEqual(figures["pulses_lost"], 1)
            self.assertGreater(figures["wclk_faults"], 0)
            self.assertEqual(figures["m"], 3)

    def test_start_error(self):
        # worst of the two short twins, in either order
        for late, expected in (((2e-12, 0.5e-12), 2), ((0.5e-12, -3e-12), 3)):
            with tempfile.TemporaryDirectory() as place:
                strobe_folder(Path(place), DELAYS, start_late=late)
                code, figures = post(Path(place))
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures["start_error_ps"], expected, delta=0.01)

    def test_start_error_only_at_the_same_lead(self):
        # a twin with a shorter lead is left out, and none at the long run's lead is an error
        for leads, expected in (((150e-9, 50e-9), 0.5), ((50e-9, 150e-9), 3)):
            with tempfile.TemporaryDirectory() as place:
                strobe_folder(Path(place), DELAYS, start_late=(0.5e-12, -3e-12), twin_leads=leads)
                code, figures = post(Path(place))
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures["start_error_ps"], expected, delta=0.01)
        with tempfile.TemporaryDirectory() as place:
            strobe_folder(Path(place), DELAYS, twin_leads=(50e-9, 50e-9))
            self.assertNotEqual(post(Path(place))[0], 0)

    def test_gate_open_before_the_clear(self):
        with tempfile.TemporaryDirectory() as place:
            strobe_folder(Path(place), DELAYS)
            expected = post(Path(place))[1]
        with tempfile.TemporaryDirectory() as place:
            strobe_folder(Path(place), DELAYS, power_up_gate=True)
            code, figures = post(Path(place))
            self.assertEqual(code, 0)
            self.assertEqual(figures, expected)
        with tempfile.TemporaryDirectory() as place:
            strobe_folder(Path(place), DELAYS, gate_after_clear=False)
            self.assertNotEqual(post(Path(place))[0], 0)

    def test_q_change_after_the_last_write(self):
        with tempfile.TemporaryDirectory() as place:
            strobe_folder(Path(place), DELAYS)
            self.assertEqual(post(Path(place))[1]["late_q_changes"], 0)
        with tempfile.TemporaryDirectory() as place:
            strobe_folder(Path(place), DELAYS, late_q=1.5e-9)
            code, figures = post(Path(place))
            self.assertEqual(code, 0)
            self.assertEqual(figures["late_q_changes"], 1)
            self.assertEqual(figures["wclk_faults"], 0)

    def test_q_missing(self):
        with tempfile.TemporaryDirectory() as place:
            strobe_folder(Path(place), DELAYS)
            path = Path(place) / "strobe_4.txt"
            lines = path.read_text().split("\n")
            path.write_text("\n".join([lines[0].replace("v(q7)", "v(x7)")] + lines[1:]))
            self.assertNotEqual(post(Path(place))[0], 0)

    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as place:
            self.assertNotEqual(post(Path(place))[0], 0)
            strobe_folder(Path(place), DELAYS)
            (Path(place) / "strobe_4.txt").unlink()
            self.assertNotEqual(post(Path(place))[0], 0)
            (Path(place) / "strobe_5.txt").write_text("time sent amp\n0 0 0\n1e-12 nan 0\n")
            code, figures = post(Path(place))
            self.assertNotEqual(code, 0)
            self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
