"""Known-answer tests of the bench post-processing."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import measure
from tests.test_channel import lowpass, sweep, trapezoid

ROOT = Path(__file__).resolve().parents[1]
UNIT = 625e-12


def square(time, edges, high=1.8):
    level = np.zeros(time.size)
    for index, edge in enumerate(edges):
        level = np.where(time >= edge, high if index % 2 == 0 else 0.0, level)
    return level


def smooth(time, voltage, width=30e-12):
    kernel = int(width / (time[1] - time[0]))
    return np.convolve(voltage, np.ones(kernel) / kernel, mode="same")


def tracking_table(folder, dq_delay, dqs_delay, vref=0.18, drop=None, lost=None):
    """DQ at the pad's swing against a VREF level, and a strobe pair, each followed by its output pair."""
    time = np.arange(0, 40e-9, 2e-12)
    bits = measure.prbs7(60)
    changes = [1e-9 + index * UNIT for index in range(1, bits.size) if bits[index] != bits[index - 1]]
    launches = np.array(([1e-9] if bits[0] else []) + changes)
    dq = smooth(time, square(time, launches, 0.36))
    crossings = launches + (vref / 0.36 - 0.5) * 30e-12 * np.where(np.arange(launches.size) % 2 == 0, 1, -1)
    arrivals = crossings + dq_delay
    if lost is not None:
        arrivals = np.delete(arrivals, [lost, lost + 1])
    out = smooth(time, square(time, arrivals, 0.4)) - 0.2
    strobe = np.array([2e-9 + index * UNIT for index in range(55)])
    dqs = smooth(time, square(time, strobe, 0.36))
    amp = smooth(time, square(time, strobe + dqs_delay, 0.6)) - 0.3
    columns = {"time": time, "v(dq)": dq, "v(xfront.vref_filtered)": np.full(time.size, vref), "v(dqs_t)": dqs,
               "v(dqs_c)": 0.36 - dqs, "v(xfront.outp)": 0.4 + out / 2, "v(xfront.outn)": 0.4 - out / 2,
               "v(amp_p)": 0.4 + amp / 2, "v(amp_n)": 0.4 - amp / 2}
    if drop:
        del columns[drop]
    np.savetxt(folder / "tracking.txt", np.column_stack(list(columns.values())), header=" ".join(columns),
               comments="")


def post(folder, bench):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "post.py"), bench], env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures


def refusals(folder, bench, name, texts):
    """The post script's exit code and figures with its table missing, then with each text in its place."""
    results = [post(folder, bench)]
    for text in texts:
        (folder / name).write_text(text)
        results.append(post(folder, bench))
    return results


class Refuses:
    def assert_refuses(self, bench, name, *texts):
        with tempfile.TemporaryDirectory() as place:
            for code, figures in refusals(Path(place), bench, name, texts):
                self.assertNotEqual(code, 0)
                self.assertEqual(figures, {})


class Tracking(Refuses, unittest.TestCase):
    def test_known_difference(self):
        with tempfile.TemporaryDirectory() as place:
            tracking_table(Path(place), 300e-12, 320e-12)
            code, figures = post(Path(place), "tracking")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["dq_dqs_ps"], 20, delta=1.0)
            self.assertAlmostEqual(figures["dq_delay_ps"], 300, delta=2.0)
            self.assertAlmostEqual(figures["dqs_delay_ps"], 320, delta=2.0)
            self.assertAlmostEqual(figures["dq_swing_mv"], 400, delta=5)
            self.assertAlmostEqual(figures["dqs_swing_mv"], 600, delta=5)

    def test_sign(self):
        with tempfile.TemporaryDirectory() as place:
            tracking_table(Path(place), 320e-12, 300e-12)
            code, figures = post(Path(place), "tracking")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["dq_dqs_ps"], -20, delta=1.0)

    def test_negative_delay(self):
        with tempfile.TemporaryDirectory() as place:
            tracking_table(Path(place), -150e-12, 40e-12)
            code, figures = post(Path(place), "tracking")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["dq_delay_ps"], -150, delta=2.0)
            self.assertAlmostEqual(figures["dq_dqs_ps"], 190, delta=2.0)

    def test_lost_output_pulse(self):
        with tempfile.TemporaryDirectory() as place:
            tracking_table(Path(place), 300e-12, 320e-12, lost=20)
            code, figures = post(Path(place), "tracking")
            self.assertNotEqual(code, 0)
            self.assertEqual(figures, {})

    def test_dq_timed_from_its_vref_crossing(self):
        # VREF at a quarter of the swing moves the input crossing 7.5 ps earlier on rising edges and later on
        # falling ones; the outputs follow those crossings, so a fixed delay must come out either way.
        with tempfile.TemporaryDirectory() as place:
            tracking_table(Path(place), 300e-12, 300e-12, vref=0.09)
            code, figures = post(Path(place), "tracking")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["dq_delay_ps"], 300, delta=2.0)
            self.assertLess(figures["dq_spread_ps"], 4)

    def test_missing_and_garbled(self):
        self.assert_refuses("tracking", "tracking.txt", "time v(dq)\n0 1\n1 garbled\n")

    def test_missing_column(self):
        for name in ("v(xfront.vref_filtered)", "v(dqs_c)"):
            with tempfile.TemporaryDirectory() as place:
                tracking_table(Path(place), 300e-12, 320e-12, drop=name)
                code, figures = post(Path(place), "tracking")
                self.assertNotEqual(code, 0)
                self.assertEqual(figures, {})


class Generated(unittest.TestCase):
    def test_vref_netlist_is_its_generator_output(self):
        done = subprocess.run([sys.executable, str(ROOT / "analog" / "rx_vref.py"), "--check"])
        self.assertEqual(done.returncode, 0, "analog/rx_vref.spice differs from what analog/rx_vref.py writes")


def channel_table(folder, through_db, near_db, pulse_gain=1.0):
    frequency = np.logspace(7, 9.7, 60)
    columns, names = [frequency], ["frequency"]
    for name, level in (("v(thru_out)", through_db), ("v(agg1_out)", near_db[0]), ("v(agg2_out)", near_db[1]),
                        ("v(line_out)", through_db)):
        value = 10 ** (level / 20) * np.exp(-1j * frequency / 1e9)
        columns += [value.real, value.imag]
        names += [name, name]
    np.savetxt(folder / "channel.txt", np.column_stack(columns), header=" ".join(names), comments="")

    # an RC low-pass stands in for the through path in both domains; the ac source is 2 V
    frequency, response = sweep()
    np.savetxt(folder / "channel_lin.txt", np.column_stack((frequency, 2 * response.real, 2 * response.imag)),
               header="frequency v(thru_out) v(thru_out)", comments="")
    time = np.arange(0, 20e-9, 1e-12)
    source = trapezoid(time)
    np.savetxt(folder / "pulse.txt", np.column_stack((time, source, pulse_gain * lowpass(time, source))),
               header="time v(thru_src) v(thru_out)", comments="")


class Channel(Refuses, unittest.TestCase):
    def test_known_loss_and_crosstalk(self):
        with tempfile.TemporaryDirectory() as place:
            channel_table(Path(place), -10.5, (-28.0, -31.0))
            code, figures = post(Path(place), "channel")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["loss_db"], 10.5, places=6)
            self.assertAlmostEqual(figures["line_loss_db"], 10.5, places=6)
            self.assertLess(figures["pulse_ifft_error_pct"], 1)

    def test_pulse_against_the_sweep(self):
        with tempfile.TemporaryDirectory() as place:
            channel_table(Path(place), -10.5, (-28.0, -31.0), pulse_gain=0.5)
            code, figures = post(Path(place), "channel")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["pulse_ifft_error_pct"], 100, delta=1)

    def test_garbled_sweep_or_pulse(self):
        for name, text in (("channel_lin.txt", "frequency v(thru_out) v(thru_out)\n0 1 0\n1e7 0.9 -0.1\n3e7 0.8 -0.2\n"),
                           ("pulse.txt", "time v(thru_src) v(thru_out)\n0 0 0\n1e-12 2 garbled\n")):
            with tempfile.TemporaryDirectory() as place:
                channel_table(Path(place), -10.5, (-28.0, -31.0))
                (Path(place) / name).write_text(text)
                code, figures = post(Path(place), "channel")
                self.assertNotEqual(code, 0)
                self.assertEqual(figures, {})

    def test_every_neighbour_printed(self):
        for pair in ((-28.0, -31.0), (-31.0, -28.0)):
            with tempfile.TemporaryDirectory() as place:
                channel_table(Path(place), -10.5, pair)
                done = subprocess.run([sys.executable, str(ROOT / "model" / "post.py"), "channel"],
                                      env=os.environ | {"SIGNOFF_DIR": place}, capture_output=True, text=True)
                printed = [float(line.split(" = ")[1]) for line in done.stdout.split("\n") if line.startswith("fext_db")]
                self.assertEqual(sorted(printed), [-31.0, -28.0])

    def test_missing_and_garbled(self):
        self.assert_refuses("channel", "channel.txt", "frequency v(thru_out)\n1e7 0.5\n1e8 0.4\n")


def delay_table(folder, rise, fall, losses=(4.0, -2.0)):
    lines = ["code rise_ps fall_ps idd_ua"] + [f"{code} {up} {down} {500 + 10 * code}"
                                               for code, (up, down) in enumerate(zip(rise, fall))]
    (folder / "delays.txt").write_text("\n".join(lines) + "\n")
    first = ["code loss_ps"] + [f"{code} {loss}" for code, loss in enumerate(losses)]
    (folder / "first.txt").write_text("\n".join(first) + "\n")


class DelayLine(Refuses, unittest.TestCase):
    def test_known_figures(self):
        rise = [100, 110, 121, 119, 140]
        fall = [104, 110, 121, 119, 136]
        with tempfile.TemporaryDirectory() as place:
            delay_table(Path(place), rise, fall)
            code, figures = post(Path(place), "delay")
            self.assertEqual(code, 0)
            self.assertEqual(figures["step_max_ps"], 21)
            self.assertEqual(figures["reversals"], 1)
            self.assertEqual(figures["range_ps"], 32)
            self.assertEqual(figures["mean_step_ps"], 8)
            self.assertEqual(figures["delay0_ps"], 102)
            self.assertEqual(figures["dcd_ps"], 4)
            self.assertEqual(figures["line_current_ua"], 540)
            self.assertEqual(figures["first_pulse_loss_ps"], 4)

    def test_worst_duty_either_end(self):
        for rise, fall in (([100, 120], [90, 118]), ([100, 120], [98, 110])):
            with tempfile.TemporaryDirectory() as place:
                delay_table(Path(place), rise, fall)
                self.assertEqual(post(Path(place), "delay")[1]["dcd_ps"], 10)

    def test_worst_first_pulse_keeps_its_sign(self):
        for losses, expected in (((3.0, -12.0, 8.0), -12.0), ((-3.0, 12.0, -8.0), 12.0), ((12.0, -3.0), 12.0)):
            with tempfile.TemporaryDirectory() as place:
                delay_table(Path(place), [100, 110], [100, 110], losses)
                self.assertEqual(post(Path(place), "delay")[1]["first_pulse_loss_ps"], expected)

    def test_missing_code_and_garbled(self):
        self.assert_refuses("delay", "delays.txt", "code rise_ps fall_ps idd_ua\n0 100 100 5\n2 120 120 5\n",
                            "code rise_ps fall_ps idd_ua\n0 100 100 5\n1 nan 120 5\n")

    def test_missing_or_garbled_first_pulses(self):
        with tempfile.TemporaryDirectory() as place:
            delay_table(Path(place), [100, 110], [100, 110])
            (Path(place) / "first.txt").unlink()
            code, figures = post(Path(place), "delay")
            self.assertNotEqual(code, 0)
            self.assertEqual(figures, {})
            for text in ("code loss_ps\n0 4\n1 nan\n", "code width_ps\n0 4\n1 5\n", "code loss_ps\n0 4\n"):
                (Path(place) / "first.txt").write_text(text)
                code, figures = post(Path(place), "delay")
                self.assertNotEqual(code, 0)
                self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
