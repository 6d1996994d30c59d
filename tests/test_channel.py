"""Known-answer tests of the channel's pulse response in both domains."""

import math
import unittest

import numpy as np

from model import measure
from model.measure import MeasureError

TAU = 150e-12


def trapezoid(time, start=1e-9, edge=50e-12, width=625e-12, high=2.0):
    """The bench's pulse: 50 ps edges, 625 ps wide at half height."""
    up = np.clip((time - start) / edge, 0, 1)
    down = np.clip((time - start - width) / edge, 0, 1)
    return high * (up - down)


def lowpass(time, source, tau=TAU):
    """First-order RC response, stepped finely with the exact update for each interval."""
    fine = np.arange(time[0], time[-1], 0.05e-12)
    drive = np.interp(fine + 0.025e-12, time, source)
    decay = math.exp(-0.05e-12 / tau)
    out = np.empty(fine.size)
    level = 0.0
    for index, value in enumerate(drive):
        out[index] = level
        level = value + (level - value) * decay
    return np.interp(time, fine, out)


def sweep(step=10e6, top=40e9, start=0.0, tau=TAU):
    frequency = start + np.arange(int(round((top - start) / step)) + 1) * step
    return frequency, 1 / (1 + 2j * np.pi * frequency * tau)


class PulseFromResponse(unittest.TestCase):
    time = np.arange(0, 20e-9, 1e-12)
    source = trapezoid(time)
    far = lowpass(time, source)

    def error(self, far, frequency=None, response=None):
        if frequency is None:
            frequency, response = sweep()
        predicted = measure.pulse_from_response(self.time, self.source, frequency, response)
        return measure.domain_error(self.time, far, predicted)

    def test_lowpass_agrees(self):
        self.assertLess(self.error(self.far), 0.01)
        self.assertGreater(self.far.max(), 1.5)

    def test_sweep_from_its_own_step(self):
        frequency, response = sweep(start=10e6)
        self.assertLess(self.error(self.far, frequency, response), 0.01)

    def test_wrong_far_end_disagrees(self):
        self.assertGreater(self.error(2 * self.far), 0.4)
        self.assertGreater(self.error(-self.far), 1.5)
        self.assertGreater(self.error(np.interp(self.time - 100e-12, self.time, self.far)), 0.1)

    def test_wrong_filter_disagrees(self):
        frequency, response = sweep(tau=2 * TAU)
        self.assertGreater(self.error(self.far, frequency, response), 0.05)

    def test_garbled(self):
        frequency, response = sweep()
        with self.assertRaises(MeasureError):
            measure.pulse_from_response(self.time, self.source, np.logspace(7, 10.6, frequency.size), response)
        with self.assertRaises(MeasureError):
            measure.pulse_from_response(self.time, self.source, frequency[:-1], response)
        broken = response.copy()
        broken[5] = complex(math.nan, 0)
        with self.assertRaises(MeasureError):
            measure.pulse_from_response(self.time, self.source, frequency, broken)
        with self.assertRaises(MeasureError):
            measure.pulse_from_response(self.time, self.source + 0.5, frequency, response)
        with self.assertRaises(MeasureError):
            measure.domain_error(self.time, np.zeros(self.time.size), self.far)
        with self.assertRaises(MeasureError):
            measure.domain_error(self.time, self.far[:-1], self.far[:-1])


if __name__ == "__main__":
    unittest.main()
