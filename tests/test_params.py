"""Tests of the model's parameter file, the closed channel made from it and the budget."""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import budget, params
from model.params import ParameterError

UNIT_PS = 625.0
STEP_PS = 5.0


def smooth_step(amplitude, delay_ps, rise_ps, count=1250):
    time = np.arange(count) * STEP_PS
    return amplitude * np.clip((time - delay_ps) / rise_ps, 0, 1)


def synthetic(amplitude=0.2, rise_ps=300.0, crosstalk=0.0, noise_mv=0.5, jitter_ps=3.0, duty_ps=0.0):
    """A parameter set with a straight-ramp channel, linear delay tables and a flat VREF step."""
    values = {name: 0.0 for name, count in params.REQUIRED.items() if count == 1}
    values |= {"unit_ps": UNIT_PS, "step_ps": STEP_PS, "out_low_v": -amplitude / 2, "vref_char_code": 32,
               "vref_gain": 1.0, "vref_tau_ns": 60.0, "noise_mv": noise_mv, "offset_sigma_mv": 7.0,
               "jitter_ps": jitter_ps, "gate_rise_ps": 600.0, "gate_fall_ps": 600.0, "strobe_rise_ps": 1500.0,
               "strobe_fall_ps": 1500.0 + duty_ps, "wclk_ps": 400.0, "bias_settle_ns": 300.0}
    values |= {"step_dq_rise": smooth_step(amplitude, 1000, rise_ps), "step_dq_fall": -smooth_step(amplitude, 1000, rise_ps)}
    pulse = smooth_step(crosstalk, 1000, 50) - smooth_step(crosstalk, 1050, 50)
    for side in ("below", "above"):
        values |= {f"step_{side}_rise": pulse, f"step_{side}_fall": -pulse}
    values |= {"vref_v": 0.09 + np.arange(64) * 0.18 / 63, "dqs_rise_ps": np.arange(64) * 12.0,
               "dqs_fall_ps": np.arange(64) * 12.5, "deskew_rise_ps": np.arange(32) * 10.0,
               "deskew_fall_ps": np.arange(32) * 10.5}
    return params.Parameters(values, "tests/test_params.py synthetic")


TRAINED = {"dqs_code": 10, "deskew_code_7": 16}


class File(unittest.TestCase):
    def test_round_trip(self):
        made = synthetic()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            made.write(path)
            again = params.Parameters.read(path)
        self.assertEqual(again.generator, "tests/test_params.py synthetic")
        self.assertTrue(np.allclose(again["step_dq_rise"], made["step_dq_rise"], atol=1e-7))
        self.assertEqual(again["vref_char_code"], 32)

    def test_missing_and_garbled(self):
        made = synthetic()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            made.write(path)
            text = path.read_text()
            for broken in (text.replace("\nnoise_mv 1 0.5", ""), text.replace("vref_v 64", "vref_v 65"),
                           text.replace("wclk_ps 1 400", "wclk_ps 1 four"), text.replace("# damrx", "damrx", 1)):
                path.write_text(broken)
                with self.assertRaises(ParameterError):
                    params.Parameters.read(path)
            with self.assertRaises(ParameterError):
                params.Parameters.read(Path(folder) / "none.txt")

    def test_closed_channel_moves_slowly(self):
        made = synthetic()
        closed = params.closed_channel(made)
        rise = closed["step_dq_rise"]
        per_unit = int(UNIT_PS / STEP_PS)
        first_unit = rise[300 + per_unit] - rise[300]
        self.assertLess(first_unit, 0.2 * made["step_dq_rise"][-1])
        self.assertTrue(math.isclose(rise[-1], made["step_dq_rise"][-1], rel_tol=1e-6))
        self.assertEqual(closed["step_above_rise"].size, rise.size)


class Budget(unittest.TestCase):
    def test_isi_distribution(self):
        grid, probability = budget.isi_distribution([0.01, -0.02])
        self.assertTrue(math.isclose(probability.sum(), 1.0))
        expected = {-0.02: 0.25, -0.01: 0.25, 0.0: 0.25, 0.01: 0.25}
        for value, share in expected.items():
            self.assertTrue(math.isclose(probability[np.argmin(np.abs(grid - value))], share), value)

    def test_cursors(self):
        response = np.arange(20.0)
        main, others = budget.cursors(response, 7, 5)
        self.assertEqual(main, 7)
        self.assertTrue(np.array_equal(others, [2, 12, 17]))

    def test_open_eye_and_its_shrinking(self):
        wide = budget.estimate(synthetic(rise_ps=100.0), TRAINED)
        narrow = budget.estimate(synthetic(rise_ps=400.0), TRAINED)
        self.assertGreater(wide.margin, narrow.margin)
        self.assertTrue(0.5 < wide.width / wide.unit < 1.0, wide.width / wide.unit)

    def test_jitter_and_duty_cost_margin(self):
        base = budget.estimate(synthetic(), TRAINED)
        jittery = budget.estimate(synthetic(jitter_ps=10.0), TRAINED)
        duty = budget.estimate(synthetic(duty_ps=60.0), TRAINED)
        # 14 sigma of 7 ps more jitter, and the 60 ps of duty-cycle error, each narrow the opening
        self.assertTrue(80e-12 < base.width - jittery.width < 120e-12, base.width - jittery.width)
        self.assertTrue(50e-12 < base.width - duty.width < 70e-12, base.width - duty.width)
        self.assertTrue(math.isclose(duty.duty - base.duty, 30e-12))

    def test_closed_channel_has_no_margin(self):
        closed = params.closed_channel(synthetic())
        self.assertEqual(budget.estimate(closed, TRAINED).margin, 0.0)


if __name__ == "__main__":
    unittest.main()
