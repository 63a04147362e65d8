# ==============================================================================
# test_waveform.py : known answers of the logic bench's measures
# ==============================================================================

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

import waveform  # noqa: E402


def ramp(start, stop, low, high, steps=100):
    return [(start + (stop - start) * k / steps, low + (high - low) * k / steps)
            for k in range(steps + 1)]


def triangle():
    """0 V at 0 us up to 2 V at 1 us and back to 0 V at 2 us."""
    return ramp(0.0, 1.0, 0.0, 2.0) + ramp(1.0, 2.0, 2.0, 0.0)[1:]


class Averages(unittest.TestCase):

    def test_ramp(self):
        self.assertAlmostEqual(waveform.average(ramp(0, 1, 0, 1), 0, 1), 0.5, places=9)

    def test_quarter_duty(self):
        trace = [(0.0, 1.0), (1.0, 1.0), (1.001, 0.0), (4.0, 0.0)]
        self.assertAlmostEqual(waveform.average(trace, 0, 4), 0.25, places=3)

    def test_window_only(self):
        trace = ramp(0, 2, 0, 2)
        self.assertAlmostEqual(waveform.average(trace, 1, 2), 1.5, places=9)


class Extremes(unittest.TestCase):

    def test_peak_to_peak_both_orders(self):
        rising = [(0.0, 4.9), (1.0, 5.1), (2.0, 5.0)]
        falling = [(0.0, 5.1), (1.0, 4.9), (2.0, 5.0)]
        self.assertAlmostEqual(waveform.peak_to_peak(rising, 0, 2), 0.2, places=12)
        self.assertAlmostEqual(waveform.peak_to_peak(falling, 0, 2), 0.2, places=12)

    def test_minimum_both_orders(self):
        self.assertEqual(waveform.minimum([(0, 7.0), (1, 0.4), (2, 5.0)], 0, 2), 0.4)
        self.assertEqual(waveform.minimum([(0, 0.3), (1, 7.0), (2, 5.0)], 0, 2), 0.3)

    def test_value_at_holds_last_sample(self):
        trace = [(0.0, 1.0), (10.0, 2.0), (20.0, 3.0)]
        self.assertEqual(waveform.value_at(trace, 15.0), 2.0)
        self.assertEqual(waveform.value_at(trace, 20.0), 3.0)


class TimeAbove(unittest.TestCase):

    def test_triangle(self):
        self.assertAlmostEqual(waveform.time_above(triangle(), 1.0, 0, 2), 1.0, places=9)
        self.assertAlmostEqual(waveform.time_above(triangle(), 1.5, 0, 2), 0.5, places=9)

    def test_falling_ramp_from_peak(self):
        # 8.25 V falling at 2 V/us reaches 7.0 V after 0.625 us
        trace = ramp(0.0, 1.0, 8.25, 6.25)
        self.assertAlmostEqual(waveform.time_above(trace, 7.0, 0, 1), 0.625, places=9)

    def test_rising_ramp(self):
        trace = ramp(0.0, 1.0, 6.25, 8.25)
        self.assertAlmostEqual(waveform.time_above(trace, 7.0, 0, 1), 0.625, places=9)


class Edges(unittest.TestCase):

    EVENTS = [("fire", 1, 10.0), ("ready", 0, 11.0), ("fire", 0, 30.0),
              ("fire", 1, 50.0), ("ready", 1, 60.0)]

    def test_order_and_sense(self):
        self.assertEqual(waveform.edges(self.EVENTS, "fire"),
                         [(10.0, True), (30.0, False), (50.0, True)])
        self.assertEqual(waveform.edges(self.EVENTS, "ready"), [(11.0, False), (60.0, True)])

    def test_pulses(self):
        self.assertEqual(waveform.pulses(self.EVENTS, "fire"), [(10.0, 30.0), (50.0, None)])

    def test_repeated_level_fails(self):
        with self.assertRaises(ValueError):
            waveform.edges([("fire", 1, 1.0), ("fire", 1, 2.0)], "fire")


class BadInput(unittest.TestCase):

    def test_empty_window(self):
        with self.assertRaises(ValueError):
            waveform.average(ramp(0, 1, 0, 1), 2, 3)

    def test_reversed_window(self):
        with self.assertRaises(ValueError):
            waveform.average(ramp(0, 1, 0, 1), 1, 0)

    def test_time_going_back(self):
        with self.assertRaises(ValueError):
            waveform.peak_to_peak([(0.0, 1.0), (2.0, 1.0), (1.0, 3.0)], 0, 2)

    def test_not_a_number(self):
        with self.assertRaises(ValueError):
            waveform.average([(0.0, 1.0), (1.0, math.nan)], 0, 1)

    def test_value_before_trace(self):
        with self.assertRaises(ValueError):
            waveform.value_at([(5.0, 1.0), (6.0, 1.0)], 4.0)

    def test_garbled_level(self):
        with self.assertRaises(ValueError):
            waveform.edges([("fire", None, 1.0)], "fire")


if __name__ == "__main__":
    unittest.main()
