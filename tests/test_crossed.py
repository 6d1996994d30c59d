"""Tests of the crossed-corner table's reading of signoff sim's output."""

import unittest

from model import crossed


class Figures(unittest.TestCase):
    def test_known_line(self):
        output = ("row term_r, met\ntermination ss: r_term_ohm=47.1..48.2, idd_ua=3\n"
                  "term ss temp=-40.0 vdd=1.71: r_term_ohm=33.5, leak_na=0.2\nNot a sign-off.\n")
        self.assertEqual(crossed.figures(output, "term"), {"r_term_ohm": "33.5", "leak_na": "0.2"})
        self.assertEqual(crossed.figures("term tt_rc_high: r_term_ohm=41\n", "term"), {"r_term_ohm": "41"})

    def test_nothing_printed(self):
        self.assertEqual(crossed.figures("Error: the deck failed\n", "term"), {})
        self.assertEqual(crossed.figures("strobe tt: m=3\n", "term"), {})


if __name__ == "__main__":
    unittest.main()
