# ==============================================================================
# test_screening.py : measured codes and the worst-sample shortlist
# ==============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import block_bench
from model import mikap_model

import population
import worst_sample

from test_block_bench import printout


# ------------------------------------------------------------------------------
# Codes measured on demand
# ------------------------------------------------------------------------------

class MeasuredCodes(unittest.TestCase):

    def test_unmeasured_code_raises(self):
        frequencies = population.MeasuredFrequencies([None] * 15 + [90e6])
        self.assertEqual(frequencies[15], 90e6)
        with self.assertRaises(population.MissingFrequency) as raised:
            frequencies[4]
        self.assertEqual(raised.exception.code, 4)

    def test_next_codes_are_the_neighbours_not_yet_run(self):
        measured = population.MeasuredFrequencies([1.0 if code in (0, 3, 7, 11, 15) else None
                                                   for code in range(16)])
        self.assertEqual(population.next_codes(5, measured), [4, 5, 6])
        self.assertEqual(population.next_codes(1, measured), [1, 2])
        self.assertEqual(population.next_codes(14, measured), [13, 14])

    def test_parser_keeps_only_the_codes_run(self):
        text = printout()
        figures = block_bench.parse_printout(text, codes=[0, 7, 15])
        self.assertIsNone(figures["frequency_hz"][3])
        self.assertAlmostEqual(figures["frequency_hz"][7], 14.8e6 * 1.13 ** 7, delta=1e3)

    def test_parser_raises_on_a_missing_requested_code(self):
        text = "\n".join(line for line in printout().splitlines()
                         if not line.startswith("frequency_code7_hz"))
        with self.assertRaises(ValueError):
            block_bench.parse_printout(text, codes=[0, 7, 15])

    def test_regulator_deck_alone(self):
        text = "\n".join(line for line in printout().splitlines()
                         if not line.startswith(("frequency", "ref_code")))
        figures = block_bench.parse_printout(text, kinds=["regulator"])
        self.assertAlmostEqual(figures["trip_upper_v"], 7.01286)
        self.assertEqual(figures["frequency_hz"], [None] * 16)


# ------------------------------------------------------------------------------
# Shortlist of the first pass
# ------------------------------------------------------------------------------

class Shortlist(unittest.TestCase):

    def test_lowest_estimates_in_both_orders(self):
        estimates = {1: (1, 6.95), 2: (1, 6.90), 3: (1, 6.93), 4: (1, 6.91)}
        self.assertEqual(worst_sample.shortlist(estimates, 2), [2, 4])
        reverse = dict(reversed(list(estimates.items())))
        self.assertEqual(worst_sample.shortlist(reverse, 2), [2, 4])

    def test_uncalibrated_seed_comes_first(self):
        estimates = {1: (1, 6.85), 2: (0, 0.0), 3: (1, 6.95)}
        self.assertEqual(worst_sample.shortlist(estimates, 1), [2])

    def test_first_pass_takes_the_sample_trips(self):
        params = mikap_model.Parameters(
            vcc_v=3.0, frequency_hz=[10e6 * 1.14 ** code for code in range(16)],
            capacitance_f=3.5e-12, alpha=0.86, diode_v=0.45, replica_current_a=112e-6,
            divider_current_a=13e-6, latency_rise_s=6e-9, latency_fall_s=10e-9)
        high = {"trip_upper_v": 7.03, "trip_lower_v": 7.01, "latency_rise_s": 6e-9,
                "latency_fall_s": 10e-9, "divider_current_a": 13e-6}
        low = dict(high, trip_upper_v=6.93, trip_lower_v=6.91)
        high_estimate = worst_sample.first_pass_estimate(params, high)
        low_estimate = worst_sample.first_pass_estimate(params, low)
        self.assertEqual(high_estimate[0], 1)
        self.assertAlmostEqual(high_estimate[1] - low_estimate[1], 0.1, delta=0.02)


if __name__ == "__main__":
    unittest.main()
