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
# Codes timed by the decks
# ------------------------------------------------------------------------------

class MeasuredCodes(unittest.TestCase):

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
        high = dict(FIGURES, trip_upper_v=7.023, trip_lower_v=7.001)
        low = dict(FIGURES, trip_upper_v=6.923, trip_lower_v=6.901)
        high_estimate = worst_sample.first_pass_estimate(NOMINAL, NOMINAL_FIRST_HZ, high)
        low_estimate = worst_sample.first_pass_estimate(NOMINAL, NOMINAL_FIRST_HZ, low)
        self.assertEqual(high_estimate[0], 1)
        self.assertAlmostEqual(high_estimate[1] - low_estimate[1], 0.1, delta=0.02)

    def test_first_pass_scales_the_frequencies(self):
        # a slower oscillator locks a higher code and vice versa
        slow = dict(FIGURES, first_pass_hz=NOMINAL_FIRST_HZ * 0.85)
        fast = dict(FIGURES, first_pass_hz=NOMINAL_FIRST_HZ * 1.15)
        codes = []
        for figures in (slow, FIGURES, fast):
            params = worst_sample.scaled_parameters(NOMINAL, NOMINAL_FIRST_HZ, figures)
            self.assertAlmostEqual(params.frequency_hz[3] / NOMINAL.frequency_hz[3],
                                   figures["first_pass_hz"] / NOMINAL_FIRST_HZ)
            codes.append(mikap_model.calibrate(params, load_a=100e-6,
                                               find_lowest_holding=False).code)
        self.assertGreater(codes[0], codes[1])
        self.assertGreater(codes[1], codes[2])


# ------------------------------------------------------------------------------
# Made-up population
# ------------------------------------------------------------------------------
# Twelve seeds whose trips spread over 10 mV, and seed 13 at nominal trips with
# a replica low enough that the calibration locks the code below. Its lowest
# vpgm is the population's lowest, from the replica alone. The trial level
# gives a passing code a surplus over the replica, so the replica must fall
# to 92 uA, under the fuse, before its larger packets take vpgm lowest.

NOMINAL = mikap_model.Parameters(
    vcc_v=3.0, frequency_hz=[14.8e6 * 1.135 ** code for code in range(16)],
    capacitance_f=3.5e-12, alpha=0.86, diode_v=0.45, replica_current_a=112e-6,
    divider_current_a=13e-6, latency_rise_s=9e-9, latency_fall_s=11e-9,
    trip_upper_v=7.013, trip_lower_v=6.991)
NOMINAL_FIRST_HZ = 36.0e6
FIGURES = {"trip_upper_v": 7.013, "trip_lower_v": 6.991, "latency_rise_s": 9e-9,
           "latency_fall_s": 11e-9, "divider_current_a": 13e-6,
           "replica_current_a": 112e-6, "first_pass_hz": NOMINAL_FIRST_HZ}
LOW_REPLICA_SEED = 13


def made_up_population():
    population = {}
    for seed in range(1, 13):
        offset = 0.005 * ((seed * 7) % 12 - 5.5) / 5.5
        population[seed] = dict(FIGURES, trip_upper_v=7.013 + offset,
                                trip_lower_v=6.991 + offset)
    population[LOW_REPLICA_SEED] = dict(FIGURES, replica_current_a=92e-6)
    return population


class MadeUpPopulation(unittest.TestCase):

    def estimates(self, population):
        return {seed: worst_sample.first_pass_estimate(NOMINAL, NOMINAL_FIRST_HZ, figures)
                for seed, figures in population.items()}

    def test_low_replica_is_the_worst(self):
        estimates = self.estimates(made_up_population())
        lowest = min(estimates, key=lambda seed: estimates[seed][1])
        self.assertEqual(lowest, LOW_REPLICA_SEED)

    def test_shortlist_holds_the_low_replica(self):
        population = made_up_population()
        self.assertIn(LOW_REPLICA_SEED, worst_sample.shortlist(self.estimates(population), 3))
        reverse = dict(reversed(list(population.items())))
        self.assertIn(LOW_REPLICA_SEED, worst_sample.shortlist(self.estimates(reverse), 3))

    def test_replica_is_what_shortlists_it(self):
        # with the replica at nominal, seed 13 falls among the middle seeds,
        # so the test fails if the first pass drops the replica
        population = made_up_population()
        population[LOW_REPLICA_SEED] = dict(FIGURES)
        self.assertNotIn(LOW_REPLICA_SEED,
                         worst_sample.shortlist(self.estimates(population), 3))


# ------------------------------------------------------------------------------
# Seed check
# ------------------------------------------------------------------------------

class SeedCheck(unittest.TestCase):

    CHECK = "divider_ratio = 1.715505305e-01\nreplica_ratio = 8.771167424e-03\n" \
            "worst sample deck: done\n"

    def test_both_ratios_read(self):
        self.assertEqual(worst_sample.parse_seed_check(self.CHECK),
                         (0.1715505305, 0.008771167424))

    def test_missing_replica_ratio_fails(self):
        text = "\n".join(line for line in self.CHECK.splitlines()
                          if not line.startswith("replica"))
        with self.assertRaises(RuntimeError):
            worst_sample.parse_seed_check(text)

    def test_unfinished_deck_fails(self):
        with self.assertRaises(RuntimeError):
            worst_sample.parse_seed_check(self.CHECK.replace("worst sample deck: done", ""))

    def test_other_draws_at_the_end_of_the_list(self):
        whole = worst_sample.parse_seed_check(self.CHECK)
        self.assertTrue(worst_sample.same_draws(whole, (0.1715505305, 0.008771162)))
        # a shift of 0.1%, a third of the spread between samples, is caught
        self.assertFalse(worst_sample.same_draws(whole, (0.1715505305, 0.008771167424 * 1.001)))
        self.assertFalse(worst_sample.same_draws(whole, (0.1715505305 * 1.000001, 0.008771167424)))


if __name__ == "__main__":
    unittest.main()
