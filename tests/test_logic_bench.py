"""Tests of the logic bench's reading and judging of bench output."""

import contextlib
import importlib.util
import io
import tempfile
import unittest
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "tb" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

GOOD = """train_word_clocks = 10322
train_done = 1
train_error = 0
closed_channel_flag = 0
flag_gate = 0
flag_coarse = 0
flag_vref = 0
flag_fine = 0
flag_slip = 0
flag_check = 0
slip_7 = 6
code_moves_in_burst = 0
bench_failures = 0
"""


def replaced(text, name, value):
    return "\n".join(f"{name} = {value}" if line.startswith(f"{name} =") else line for line in text.split("\n"))


class Figures(unittest.TestCase):
    def test_known_lines(self):
        found = logic_bench.figures("a = 3\nnoise a = 4 here\nb = -2.5\na = 7\n")
        self.assertEqual(found, {"a": 7.0, "b": -2.5})

    def test_garbled_value_is_not_read(self):
        self.assertEqual(logic_bench.figures("train_done = yes\n"), {})


class Judge(unittest.TestCase):
    def trained(self, **extra):
        return dict(logic_bench.training("case", "p", **extra))

    def test_good_training_passes(self):
        self.assertEqual(logic_bench.judge(self.trained(), GOOD, 0), [])

    def test_each_failure_is_counted(self):
        text = replaced(replaced(GOOD, "flag_vref", 1), "bench_failures", 2)
        self.assertEqual(len(logic_bench.judge(self.trained(), text, 0)), 2)

    def test_nonzero_exit_fails(self):
        self.assertEqual(len(logic_bench.judge(self.trained(), GOOD, 1)), 1)

    def test_time_out_fails_even_with_good_figures(self):
        self.assertEqual(logic_bench.judge(self.trained(), GOOD, None), ["ran past the time-out"])
        self.assertEqual(len(logic_bench.judge(logic_bench.unit("fifo", "fifo", "fifo_failures"), "", None)), 1)

    def test_closed_channel_needs_the_flag(self):
        case = self.trained(expect="closed")
        closed = replaced(replaced(GOOD, "train_done", 0), "closed_channel_flag", 1)
        self.assertEqual(logic_bench.judge(case, closed, 1), [])
        self.assertEqual(len(logic_bench.judge(case, replaced(closed, "closed_channel_flag", 0), 1)), 1)
        self.assertEqual(len(logic_bench.judge(self.trained(), closed, 0)), 2)

    def test_m_is_eight_less_the_slip(self):
        case = self.trained()
        case["want_m"] = 2
        self.assertEqual(logic_bench.judge(case, GOOD, 0), [])
        case["want_m"] = 3
        self.assertEqual(len(logic_bench.judge(case, GOOD, 0)), 1)

    def test_missing_figure_cannot_be_judged(self):
        text = "\n".join(line for line in GOOD.split("\n") if not line.startswith("flag_slip"))
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.judge(self.trained(), text, 0)

    def test_unit_bench(self):
        case = logic_bench.unit("fifo", "fifo", "fifo_failures")
        self.assertEqual(logic_bench.judge(case, "fifo_failures = 0\n", 0), [])
        self.assertEqual(len(logic_bench.judge(case, "fifo_failures = 3\n", 0)), 1)
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.judge(case, "", 1)


class Schedule(unittest.TestCase):
    """The whole bench with a stand-in for the simulator: every case is judged once, whatever the order."""

    def run_bench(self, jobs, moves=True):
        def fake_compile(folder, name, top, files):
            return Path(name)

        def fake_run(folder, binaries, case, timeout):
            if case["bench"] != "train":
                return f"{case['figure']} = 0\n", 0, 0.1
            offset = float(next(a for a in case["arguments"] if a.startswith("+strobe_offset=")).split("=")[1])
            slip = 6 - round(offset / logic_bench.UNIT_PS) if moves and abs(offset) >= logic_bench.UNIT_PS else 6
            text = replaced(GOOD, "slip_7", slip)
            if case["expect"] == "closed":
                text = replaced(replaced(text, "train_done", 0), "closed_channel_flag", 1)
                return text, 1, 1.0
            return text, 0, 1.0

        saved = logic_bench.compile_bench, logic_bench.run_case
        logic_bench.compile_bench, logic_bench.run_case = fake_compile, fake_run
        output = io.StringIO()
        try:
            with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(output):
                code = logic_bench.main(["--jobs", str(jobs), "--folder", folder])
        finally:
            logic_bench.compile_bench, logic_bench.run_case = saved
        return code, output.getvalue()

    def test_every_case_judged_once(self):
        for jobs in (1, 4):
            code, text = self.run_bench(jobs)
            self.assertEqual(code, 0)
            verdicts = [line.split(":")[0] for line in text.split("\n") if line.endswith(")")]
            self.assertEqual(len(verdicts), len(set(verdicts)))
            self.assertEqual(len(verdicts), 31)
            self.assertIn("failures = 0", text)
            self.assertIn("m_2: pass (judged on the run of spread_reads)", text)

    def test_strobe_offset_that_does_not_move_m_fails(self):
        code, text = self.run_bench(4, moves=False)
        self.assertIn("failures = 2", text)
        self.assertIn("m_1: m = 2.0, expected 1", text)


class Skews(unittest.TestCase):
    def test_spread_runs_from_early_to_late(self):
        self.assertEqual(logic_bench.SPREAD[0], -100.0)
        self.assertEqual(logic_bench.SPREAD[-1], 100.0)
        self.assertEqual(logic_bench.skew_text([-100.0, 14.25]), "-100.0,14.2")

    def test_missing_file_list_fails(self):
        saved = logic_bench.ROOT
        logic_bench.ROOT = Path("/nonexistent")
        try:
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.sources()
        finally:
            logic_bench.ROOT = saved


if __name__ == "__main__":
    unittest.main()
