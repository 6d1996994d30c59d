"""The strobe bench's split of its deck into the long run and the short runs."""

import unittest

from model import ngspice, strobe_bench
from model.ngspice import RunError

SETTLED = {"vbn_dly": "0.8928", "ref_top": "1.1891", "amp_out": "1.3736", "vbn_raw": "0.89391",
           "bank_a": "1.1961", "bank_b": "1.8"}


class Split(unittest.TestCase):
    def setUp(self):
        self.body = ngspice.deck_body(strobe_bench.DECK)

    def test_long_run_alone(self):
        text = strobe_bench.deck_text(self.body, [0])
        self.assertIn("compose run_list values 0 6\n", text)
        self.assertNotIn("compose run_list values 0 1", text)
        self.assertNotIn("alterparam start_vbn_dly = 0.8928", text)

    def test_short_run_starts_settled(self):
        text = strobe_bench.deck_text(self.body, [3], SETTLED)
        self.assertIn("compose run_list values 3 6\n", text)
        starts = text.index("alterparam start_bank_b = 1.8\n")
        self.assertLess(text.index("\nop\n"), starts)
        self.assertLess(starts, text.index(strobe_bench.LOOP))
        for node, value in SETTLED.items():
            self.assertEqual(text.count(f"alterparam start_{node} = {value}\n"), 1)

    def test_deck_without_run_list(self):
        with self.assertRaises(RunError):
            strobe_bench.deck_text(self.body.replace("compose run_list", "compose other_list"), [1])
        with self.assertRaises(RunError):
            strobe_bench.deck_text(self.body.replace(strobe_bench.LOOP, "while next < 6\n"), [1])

    def test_settled_voltages(self):
        text = "run 0 dqs 63\n" + "".join(f"settled {node} {value}\n" for node, value in SETTLED.items())
        nodes = list(SETTLED)
        self.assertEqual(strobe_bench.settled_nodes(text, nodes), SETTLED)
        with self.assertRaises(RunError):
            strobe_bench.settled_nodes(text.replace("settled bank_a", "settled bank"), nodes)
        with self.assertRaises(RunError):
            strobe_bench.settled_nodes(text.replace("1.3736", "nan?"), nodes)

    def test_bias_nodes_from_the_deck(self):
        self.assertEqual(sorted(strobe_bench.bias_nodes(self.body)), sorted(SETTLED))
        with self.assertRaises(RunError):
            strobe_bench.bias_nodes(self.body.replace("set bias_", "set other_"))


if __name__ == "__main__":
    unittest.main()
