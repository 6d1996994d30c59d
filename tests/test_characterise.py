"""Known-answer tests of the characterisation's measurements."""

import math
import unittest

import numpy as np

from model import measure
from model.measure import MeasureError

UNIT = 625e-12


class StepResponse(unittest.TestCase):
    time = np.arange(0, 30e-9, 2e-12)

    def test_known_step_and_ripple(self):
        ripple = 0.01 * np.sin(2 * np.pi * self.time / 1.25e-9)
        step = 0.3 * np.clip((self.time - 11e-9) / 1e-9, 0, 1)
        grid, found = measure.step_response(self.time, 0.1 + ripple + step, 10e-9, 5e-9, 5e-12, reference=5e-9)
        expected = 0.3 * np.clip((grid - 1e-9) / 1e-9, 0, 1)
        self.assertLess(np.max(np.abs(found - expected)), 1e-3)
        self.assertEqual(grid.size, 1000)

    def test_falling_step_is_negative(self):
        signal = 0.3 - 0.3 * np.clip((self.time - 11e-9) / 1e-9, 0, 1)
        _, found = measure.step_response(self.time, signal, 10e-9, 5e-9, 5e-12)
        self.assertTrue(math.isclose(found[-1], -0.3, abs_tol=1e-6))

    def test_outside_the_run(self):
        with self.assertRaises(MeasureError):
            measure.step_response(self.time, self.time, 28e-9, 5e-9, 5e-12)
        with self.assertRaises(MeasureError):
            measure.step_response(self.time, self.time, 0.1e-9, 5e-9, 5e-12)
        with self.assertRaises(MeasureError):
            measure.step_response(self.time, self.time[:-1], 10e-9, 5e-9, 5e-12)


class PairedDelays(unittest.TestCase):
    launches = np.arange(10) * 1.25e-9

    def test_known(self):
        found = measure.paired_delays(self.launches, self.launches + 2.1e-9, 5e-9)
        self.assertTrue(np.allclose(found, 2.1e-9))

    def test_lost_or_extra_edge_fails(self):
        with self.assertRaises(MeasureError):
            measure.paired_delays(self.launches, self.launches[1:] + 2.1e-9, 5e-9)
        with self.assertRaises(MeasureError):
            measure.paired_delays(self.launches, np.append(self.launches + 2.1e-9, 20e-9), 5e-9)
        with self.assertRaises(MeasureError):
            measure.paired_delays(self.launches, self.launches - 0.1e-9, 5e-9)


class StrobeDelay(unittest.TestCase):
    launches = 10e-9 + np.arange(11) * 2 * UNIT

    def test_known(self):
        delay = measure.strobe_delay(self.launches, self.launches + 1.9e-9, UNIT)
        self.assertTrue(math.isclose(delay, 1.9e-9, rel_tol=1e-9))

    def test_first_pulse_removed_fails(self):
        with self.assertRaises(MeasureError):
            measure.strobe_delay(self.launches, self.launches[1:] + 1.9e-9, UNIT)

    def test_first_pulse_removed_with_a_release_pulse_fails(self):
        arrivals = np.append(self.launches[1:], self.launches[-1] + 3 * UNIT) + 1.9e-9
        with self.assertRaises(MeasureError):
            measure.strobe_delay(self.launches, arrivals, UNIT)

    def test_release_pulse_after_the_burst_is_left_out(self):
        arrivals = np.append(self.launches, self.launches[-1] + 3 * UNIT) + 1.9e-9
        self.assertTrue(math.isclose(measure.strobe_delay(self.launches, arrivals, UNIT), 1.9e-9, rel_tol=1e-9))


class Settling(unittest.TestCase):
    def test_exponential(self):
        time = np.arange(0, 2e-6, 1e-9)
        value = 0.8 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 50e-9))
        settled = measure.settling_time(time, value, 10e-9, 10e-9, 1e-3)
        self.assertTrue(300e-9 < settled < 340e-9, settled)

    def test_still_moving_fails(self):
        time = np.arange(0, 1e-6, 1e-9)
        with self.assertRaises(MeasureError):
            measure.settling_time(time, time * 1e6, 10e-9, 10e-9, 1e-3)


class Noise(unittest.TestCase):
    def test_white(self):
        frequency = np.linspace(0, 1e9, 1001)
        self.assertTrue(math.isclose(measure.noise_rms(frequency, np.full(1001, 1e-8)), 1e-8 * math.sqrt(1e9)))

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            measure.noise_rms([1, 2, 2], [1, 1, 1])
        with self.assertRaises(MeasureError):
            measure.noise_rms([1, 2], [1, math.nan])


class SlotDelays(unittest.TestCase):
    def run_slots(self, first, second, offset=1.25e-9):
        period, slot = 1.25e-9, 3.75e-9
        launches = np.arange(0, 3 * slot, period)
        slots = [(index * slot - 0.3e-9, index * slot + period) for index in range(3)]
        which = np.floor((launches + 0.3e-9) / slot).astype(int)
        through = launches + np.array(first)[which]
        arrivals = through + np.array(second)[which]
        return measure.slot_delays(launches, through, arrivals, slots, offset, 5e-9)

    def test_known(self):
        line, deskew = self.run_slots([0.5e-9, 0.6e-9, 0.7e-9], [0.4e-9, 0.3e-9, 0.45e-9])
        self.assertTrue(np.allclose(line, [0.5e-9, 0.6e-9, 0.7e-9]))
        self.assertTrue(np.allclose(deskew, [0.4e-9, 0.3e-9, 0.45e-9]))

    def test_edge_over_a_code_change_fails(self):
        with self.assertRaises(MeasureError):
            self.run_slots([0.5e-9, 2.7e-9, 0.7e-9], [0.4e-9, 0.3e-9, 0.45e-9])
        with self.assertRaises(MeasureError):
            self.run_slots([0.5e-9, 0.6e-9, 0.7e-9], [0.4e-9, 0.3e-9, 0.45e-9], offset=2.1e-9)


class CodeTable(unittest.TestCase):
    codes = [*range(8), 8, 16, *range(24, 32), 13, 21, 0]

    def test_segments_and_binary_weights_that_grow(self):
        truth = np.array([10.0 * code + 0.5 * (code % 8) * (code // 8) + 3.0 * (code % 8 == 7) for code in range(32)])
        table, miss = measure.code_table(self.codes, truth[self.codes], 5)
        self.assertTrue(np.allclose(table, truth - truth[0]))
        self.assertLess(miss, 1e-9)

    def test_miss_is_reported(self):
        truth = np.array([10.0 * code for code in range(32)])
        measured = truth[self.codes]
        measured[18] += 7.0
        self.assertTrue(math.isclose(measure.code_table(self.codes, measured, 5)[1], 7.0))

    def test_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            measure.code_table([*range(7), 8, 16, *range(24, 32)], np.arange(17.0), 5)


if __name__ == "__main__":
    unittest.main()


class LaneBiasStart(unittest.TestCase):
    def bias(self, **values):
        from model.characterise import Bias
        settled = {"ref_top": 1.2, "amp_out": 1.37, "vbn_raw": 0.9, "bank_a": 1.207, "bank_b": 1.8} | values
        return Bias(["en", "ref_clk", "vbp_ctle", "vbn_dly", "vbp_dly", "vdd", "vss"], list(settled), settled,
                    {"vbp_ctle": 0.58, "vbn_dly": 0.87, "vbp_dly": 0.44})

    def test_parameters_take_the_corner_values(self):
        from model.characterise import lane_parameters
        found = dict(item.split("=") for item in lane_parameters(self.bias(ref_top=1.25)).split())
        self.assertEqual(set(found), {"bias_ref_top", "bias_amp_out", "bias_vbn_raw", "bias_vbn_dly",
                                      "bias_bank_a", "bias_bank_b"})
        self.assertEqual(float(found["bias_bank_a"]), 1.207)
        self.assertEqual(float(found["bias_ref_top"]), 1.25)
        self.assertEqual(float(found["bias_vbn_dly"]), 0.87)
        self.assertEqual(float(found["bias_vbn_raw"]), 0.9)

    def test_node_missing_from_the_bias_run_fails(self):
        from model.characterise import lane_parameters
        from model.ngspice import RunError
        bias = self.bias()
        del bias.values["amp_out"]
        with self.assertRaises(RunError):
            lane_parameters(bias)

    def test_testbench_lane_gets_them(self):
        from model.characterise import lane_bench
        lanes = [line for line in lane_bench(self.bias(vbn_raw=0.95)).split("\n") if line.lower().startswith("xlane")]
        self.assertEqual(len(lanes), 1)
        self.assertIn("bias_vbn_raw=0.95", lanes[0])
        self.assertIn(" rx_lane bias_", lanes[0])


class KeptStarts(unittest.TestCase):
    def test_starts_of_dropped_instances_go(self):
        from model.characterise import kept_starts
        kept = ["Xdelay a b vdd vss rx_dqs_delay", "Cw b vss 1f", ".ic v(xdelay.run_b)={vdd} v(xdeskew.held)=0 v(b)=0"]
        self.assertEqual(kept_starts(kept)[-1], ".ic v(xdelay.run_b)={vdd} v(b)=0")

    def test_line_with_no_start_left_goes(self):
        from model.characterise import kept_starts
        self.assertEqual(kept_starts(["Cw b vss 1f", ".ic v(xdeskew.held)=0"]), ["Cw b vss 1f"])

    def test_subcircuit_parameters_are_not_ports(self):
        from model.ngspice import subckt
        ports, _ = subckt(".subckt cell a b params: x=1\nR1 a b 1k\n.ends cell", "cell")
        self.assertEqual(ports, ["a", "b"])


class FloatingLoads(unittest.TestCase):
    def test_cap_and_gate_on_a_cut_net_go(self):
        from model.characterise import without_floating_loads
        kept = ["XCload cut vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=28",
                "XMload vdd cut vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06",
                "Cw_held held vss 6f", "Rheld a held 1k", ".ic v(held)=0"]
        self.assertEqual(without_floating_loads(kept, ["a"]), kept[2:])

    def test_net_held_by_a_drain_stays(self):
        from model.characterise import without_floating_loads
        kept = ["XMdrive out a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                "Cw out vss 6f"]
        self.assertEqual(without_floating_loads(kept, ["a"]), kept)


class MonotoneTable(unittest.TestCase):
    def test_rising_table_is_kept(self):
        table, moved = measure.monotone([0.0, 3.0, 15.0, 27.0])
        self.assertTrue(np.allclose(table, [0.0, 3.0, 15.0, 27.0]))
        self.assertEqual(moved, 0.0)

    def test_fall_is_pooled_about_its_mean(self):
        table, moved = measure.monotone([0.0, 634.7, 634.1, 647.9])
        self.assertTrue(np.all(np.diff(table) > 0))
        self.assertAlmostEqual(table[1] + table[2], 634.7 + 634.1)
        self.assertAlmostEqual(moved, 0.3 + 0.005)
        self.assertEqual(table[3], 647.9)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            measure.monotone([0.0, float("nan"), 2.0])


class DriverDeck(unittest.TestCase):
    def written(self, body):
        from unittest import mock
        from model import characterise
        decks = {}
        with mock.patch.object(characterise.ngspice, "deck_body", return_value=body), \
                mock.patch.object(characterise.ngspice, "write_deck",
                                  side_effect=lambda corner, name, text: decks.update({name: text})):
            characterise.driver_deck(None)
        return decks["driver"]

    def test_the_real_bench_ends_after_its_codes(self):
        from model.ngspice import ROOT, deck_body
        text = self.written(deck_body(ROOT / "spice" / "driver.sp"))
        self.assertIn('echo "code_pd = $best_pd"', text)
        self.assertNotIn("tran ", text)
        self.assertTrue(text.rstrip().endswith(".endc"))

    def test_bench_without_the_codes_fails(self):
        from model.ngspice import RunError
        with self.assertRaises(RunError):
            self.written(".control\nop\ntran 1p 10n\n.endc")
