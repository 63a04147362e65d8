# ==============================================================================
# test_logic_flow.py : report parsing of the logic flow script
# ==============================================================================

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))

import logic_flow  # noqa: E402


def slack_table(values):
    rows = "\n".join(f"{name:<40}{value:.3f}" for name, value in values.items())
    return f"Group                                   Slack\n{'-' * 45}\n{rows}\n"


def report(slow_max, fast_max, slow_min, fast_min, hot_max=None, hot_min=None):
    """Report with slow_hot equal to slow unless given."""
    hot_max = slow_max if hot_max is None else hot_max
    hot_min = slow_min if hot_min is None else hot_min
    parts = ["== check_setup", "== end"]
    for corner, check, values in (("slow", "max", slow_max), ("slow_hot", "max", hot_max),
                                  ("fast", "max", fast_max), ("slow", "min", slow_min),
                                  ("slow_hot", "min", hot_min), ("fast", "min", fast_min)):
        parts += [f"== slack {corner} {check}", slack_table(values), "== end"]
    parts += ["== cells 213", "== core_area_um2 4900.0"]
    return "\n".join(parts)


ROUTE_LOG = """
[INFO DRT-0199]   Number of violations = 87.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""


class SlackTest(unittest.TestCase):

    def test_known_worst(self):
        text = report({"clk": 77.3, "enable_pin": 4.1}, {"clk": 79.0, "enable_pin": 4.7},
                      {"clk": 0.80, "asynchronous": 0.96}, {"clk": 0.09, "asynchronous": 1.5})
        found = logic_flow.sections(text)
        self.assertAlmostEqual(logic_flow.worst_slack(found, "max"), 4.1)
        self.assertAlmostEqual(logic_flow.worst_slack(found, "min"), 0.09)

    def test_worst_in_either_corner(self):
        low, high = {"clk": -0.25}, {"clk": 0.5}
        first = logic_flow.sections(report(low, high, high, high))
        second = logic_flow.sections(report(high, low, high, high))
        self.assertAlmostEqual(logic_flow.worst_slack(first, "max"), -0.25)
        self.assertAlmostEqual(logic_flow.worst_slack(second, "max"), -0.25)

    def test_worst_in_slow_hot(self):
        base = {"clk": 3.0, "enable_pin": 2.0}
        text = report(base, base, base, base, hot_max={"clk": 3.0, "enable_pin": 1.25},
                      hot_min={"clk": 0.07})
        found = logic_flow.sections(text)
        self.assertAlmostEqual(logic_flow.worst_slack(found, "max"), 1.25)
        self.assertAlmostEqual(logic_flow.worst_slack(found, "min"), 0.07)
        self.assertEqual(logic_flow.corner_slacks(found, "max"),
                         {"slow": 2.0, "slow_hot": 1.25, "fast": 2.0})

    def test_slow_hot_not_taken_when_better(self):
        low = {"clk": 0.5}
        text = report(low, {"clk": 2.0}, low, low, hot_max={"clk": 4.0}, hot_min={"clk": 4.0})
        found = logic_flow.sections(text)
        self.assertAlmostEqual(logic_flow.worst_slack(found, "max"), 0.5)
        self.assertAlmostEqual(logic_flow.worst_slack(found, "min"), 0.5)

    def test_missing_slow_hot_fails(self):
        text = report({"clk": 1.0}, {"clk": 1.0}, {"clk": 1.0}, {"clk": 1.0})
        text = text.replace("== slack slow_hot max", "== slack hot max")
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.worst_slack(logic_flow.sections(text), "max")

    def test_negative_sign_kept(self):
        found = logic_flow.sections(report({"clk": 2.0}, {"clk": 2.0},
                                           {"clk": -0.12}, {"clk": 0.3}))
        self.assertAlmostEqual(logic_flow.worst_slack(found, "min"), -0.12)

    def test_missing_corner_fails(self):
        text = report({"clk": 1.0}, {"clk": 1.0}, {"clk": 1.0}, {"clk": 1.0})
        text = text.replace("== slack fast min", "== slack typical min")
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.worst_slack(logic_flow.sections(text), "min")

    def test_garbled_line_fails(self):
        text = report({"clk": 1.0}, {"clk": 1.0}, {"clk": 1.0}, {"clk": 1.0})
        text = text.replace("1.000", "INF", 1)
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.worst_slack(logic_flow.sections(text), "max")

    def test_empty_table_fails(self):
        found = {f"slack {c} {k}": [] for c in ("slow", "slow_hot", "fast") for k in ("max", "min")}
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.worst_slack(found, "max")

    def test_check_setup_warning_fails(self):
        found = {"check_setup": ["Warning: There is 1 unconstrained endpoint."]}
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.check_setup_clean(found)


class FigureTest(unittest.TestCase):

    def test_cells_and_area(self):
        text = report({"clk": 1.0}, {"clk": 1.0}, {"clk": 1.0}, {"clk": 1.0})
        self.assertEqual(logic_flow.single_figure(text, "cells", int), 213)
        self.assertAlmostEqual(logic_flow.single_figure(text, "core_area_um2"), 4900.0)

    def test_missing_figure_fails(self):
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.single_figure("== cells 12\n", "core_area_um2")


class RouteTest(unittest.TestCase):

    def test_last_counts_taken(self):
        log = ROUTE_LOG.format(drc=2, nets=1, pins=0)
        self.assertEqual(logic_flow.route_violations(log), (2, 1))

    def test_clean(self):
        log = ROUTE_LOG.format(drc=0, nets=0, pins=0)
        self.assertEqual(logic_flow.route_violations(log), (0, 0))

    def test_unfinished_route_fails(self):
        log = ROUTE_LOG.format(drc=0, nets=0, pins=0).replace("DRT-0198", "DRT-0000")
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.route_violations(log)

    def test_missing_count_fails(self):
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


if __name__ == "__main__":
    unittest.main()
