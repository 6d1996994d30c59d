import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

from model import characterise, ngspice
from model.corner import cpu_split
from model.ngspice import RunError


class CpuSplit(unittest.TestCase):
    spent = {"driver": 1.0, "lines": 2.0, "train_build": 0.5, "train": 3.0, "model_lane": 1.0, "lane": 10.0,
             "budget": 0.25}

    def test_parts_and_whole(self):
        figures = cpu_split(self.spent, 0.5, 7.0)
        self.assertEqual(figures["characterise_cpu_s"], 3.0)
        self.assertEqual(figures["icarus_cpu_s"], 4.5)
        self.assertEqual(figures["cpu_lane_s"], 10.0)
        # the budget runs inside the script, so the whole counts it once
        self.assertEqual(figures["total_cpu_s"], 18.0)
        self.assertEqual(figures["wall_s"], 7.0)

    def test_lane_alone_is_not_characterisation(self):
        figures = cpu_split({"lane": 5.0, "strobe": 2.0}, 0.0, 1.0)
        self.assertEqual(figures["characterise_cpu_s"], 2.0)
        self.assertEqual(figures["icarus_cpu_s"], 0.0)


class RunDecks(unittest.TestCase):
    def corner(self, folder):
        header = Path(folder) / "header.spice"
        header.write_text("* tt\n.param vdd=1.8\n")
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        return SimpleNamespace(folder=Path(folder), name="tt", header=header, cpu_seconds={})

    def write(self, corner, name, value):
        ngspice.write_deck(corner, name, f"V1 a 0 {value}\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc")

    def test_every_deck_runs_and_is_timed(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = self.corner(folder)
            for index, name in enumerate(["one", "two", "three"]):
                self.write(corner, name, index + 1)
            texts = ngspice.run_decks(corner, ["one", "two", "three"])
            self.assertEqual(sorted(texts), ["one", "three", "two"])
            self.assertEqual(ngspice.printed(texts["three"], "v\\(a\\)"), 3.0)
            self.assertEqual(sorted(corner.cpu_seconds), ["one", "three", "two"])
            self.assertTrue(all(seconds >= 0.0 for seconds in corner.cpu_seconds.values()))

    def test_a_failed_deck_fails_the_run(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = self.corner(folder)
            self.write(corner, "good", 1)
            ngspice.write_deck(corner, "bad", "V1 a 0 1\nX1 a 0 nosuch\n.control\nop\n.endc")
            with self.assertRaisesRegex(RunError, "ngspice failed on bad"):
                ngspice.run_decks(corner, ["bad", "good"])
            self.assertIn("good", corner.cpu_seconds)

    def test_missing_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = self.corner(folder)
            with self.assertRaises(RunError):
                ngspice.run_decks(corner, ["absent"])


class SweptCode(unittest.TestCase):
    def test_bits_add_up_to_the_code(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = RunDecks().corner(folder)
            weights = "+".join(f"v(code{bit})*{2 ** bit}" for bit in range(6))
            ngspice.write_deck(corner, "sweep", "\n".join(
                ["Vcode code 0 0", *characterise.swept_code_bits(1.8), f"Bsum sum 0 V=({weights})/1.8",
                 ".control", "dc vcode 0 63 1", "let error = maximum(abs(v(sum) - v(code)))", "print error",
                 "let top = v(code5)[32]", "print top", ".endc"]))
            text = ngspice.run_decks(corner, ["sweep"])["sweep"]
            self.assertLess(ngspice.printed(text, "error"), 1e-9)
            self.assertEqual(ngspice.printed(text, "top"), 1.8)


if __name__ == "__main__":
    unittest.main()
