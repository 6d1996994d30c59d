"""The real-number model in Icarus on a synthetic parameter set: framing, the first clear, a dead bias, bad files."""

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.test_params import synthetic

ROOT = Path(__file__).resolve().parents[1]


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = Path(cls.folder.name)
        synthetic().write(cls.path / "params.txt")
        subprocess.run(["iverilog", "-g2012", "-s", "tb_model_check", "-o", str(cls.path / "check.vvp"),
                        str(ROOT / "tests" / "tb_model_check.sv"), str(ROOT / "model" / "rx_byte_model.sv")],
                       check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_lane_bench_builds_against_the_model(self):
        done = subprocess.run(["iverilog", "-g2012", "-s", "tb_lane_model", "-o", str(self.path / "lane.vvp"),
                               str(ROOT / "model" / "tb_lane_model.sv"), str(ROOT / "model" / "rx_byte_model.sv")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)

    def run_check(self, *arguments, params=None):
        done = subprocess.run(["vvp", "-n", str(self.path / "check.vvp"), f"+params={params or self.path / 'params.txt'}",
                               *arguments], capture_output=True, text=True)
        return done.returncode, {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", done.stdout)}

    def test_slip_follows_the_whole_ui_offset(self):
        # The synthetic strobe samples 0.32 UI after the eye centre of the bit launched with its edge, so m = 0
        # and the burst sits at 8 - m; each UI of extra strobe delay moves it one place earlier.
        for offset, slip in ((-100.0, 8), (525.0, 7), (1150.0, 6)):
            code, found = self.run_check(f"+offset={offset}")
            self.assertEqual(code, 0)
            self.assertEqual(found["groups"], 3, offset)
            self.assertEqual(found["slip"], slip, offset)
            self.assertEqual(found["edges_lost"], 0)

    def test_first_clear_after_power_up(self):
        self.assertEqual(self.run_check("+divider_start=0")[1]["early_writes"], 1)
        self.assertEqual(self.run_check("+divider_start=1")[1]["early_writes"], 0)

    def test_stopped_reference_clock_loses_every_edge(self):
        code, found = self.run_check("+stop_clock")
        self.assertEqual(code, 0)
        self.assertEqual(found["groups"], 0)
        self.assertGreater(found["edges_lost"], 20)

    def test_committed_cases_load(self):
        for name in ("model_tt.params", "model_closed.params"):
            code, found = self.run_check(params=ROOT / "tests" / "cases" / name)
            self.assertEqual(code, 0, name)
            self.assertEqual(found["edges_lost"], 0, name)

    def test_bad_parameter_files_stop_the_model(self):
        text = (self.path / "params.txt").read_text()
        broken = self.path / "broken.txt"
        for bad in (text.replace("dqs_rise_ps 64 0 12", "dqs_rise_ps 64 0 -12"), text.replace("vref_v 64", "vref_v 63"),
                    text.replace("\nwclk_ps 1 400", "")):
            broken.write_text(bad)
            self.assertNotEqual(self.run_check(params=broken)[0], 0)
        self.assertNotEqual(self.run_check(params=self.path / "none.txt")[0], 0)


if __name__ == "__main__":
    unittest.main()
