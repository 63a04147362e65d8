# ==============================================================================
# test_block_bench.py : sample deck printout, instance order, worst pick
# ==============================================================================

import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import block_bench

import worst_sample


# ------------------------------------------------------------------------------
# Printout
# ------------------------------------------------------------------------------

FREQUENCIES = [14.8e6 * 1.13 ** code for code in range(16)]


def printout(skip=None, replace=None):
    lines = [
        "Circuit: Mikap population regulator deck",
        "fb_at_7v_v = 1.20139",
        "vsupply             =  2.999964e+00 from=  5.000000e-07 to=  1.001000e-06",
        "trip_upper_v = 7.01286",
        "trip_lower_v = 6.99144",
        "latency_rise_s = 9.73E-09",
        "latency_fall_s = 1.167e-08",
        "divider_current_a = 1.30249e-05",
        "regulator deck: done",
    ]
    for code in reversed(range(16)):
        lines.append(f"ref_code{code}_v = {0.96 + 0.01 * code:.6g}")
        lines.append(f"frequency_code{code}_hz = {FREQUENCIES[code]:.6g}")
    lines += [
        "oscillator deck: done",
        "replica_current_a = 0.000112394",
        "divider_ratio = 1.716304173e-01",
        "replica_ratio = 8.771167424e-03",
        "operating point deck: done",
    ]
    if skip:
        lines = [line for line in lines if not line.startswith(skip + " ")]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " ") else line for line in lines]
    return "\n".join(lines)


class Printout(unittest.TestCase):

    def test_known_figures(self):
        figures = block_bench.parse_printout(printout())
        self.assertEqual(figures["trip_upper_v"], 7.01286)
        self.assertEqual(figures["trip_lower_v"], 6.99144)
        self.assertEqual(figures["latency_rise_s"], 9.73e-9)
        self.assertEqual(figures["latency_fall_s"], 1.167e-8)
        self.assertEqual(figures["divider_current_a"], 1.30249e-5)
        self.assertEqual(figures["replica_current_a"], 1.12394e-4)
        self.assertEqual(figures["divider_ratio"], 0.1716304173)

    def test_frequencies_in_code_order(self):
        # the deck runs from code 15 down, the list starts at code 0
        figures = block_bench.parse_printout(printout())
        self.assertEqual(len(figures["frequency_hz"]), 16)
        for code in range(16):
            self.assertAlmostEqual(figures["frequency_hz"][code], FREQUENCIES[code],
                                   delta=1e-5 * FREQUENCIES[code])
        self.assertLess(figures["frequency_hz"][0], figures["frequency_hz"][15])

    def test_missing_figure_raises(self):
        for name in ["trip_upper_v", "latency_fall_s", "replica_current_a",
                     "frequency_code7_hz", "divider_ratio"]:
            with self.subTest(name=name):
                with self.assertRaises(ValueError):
                    block_bench.parse_printout(printout(skip=name))

    def test_garbled_figure_raises(self):
        with self.assertRaises(ValueError):
            block_bench.parse_printout(printout(replace=("trip_lower_v", "trip_lower_v = 6.9x")))
        with self.assertRaises(ValueError):
            block_bench.parse_printout(printout(replace=("divider_current_a",
                                                         "divider_current_a = ")))

    def test_code_that_did_not_run_raises(self):
        with self.assertRaises(ValueError):
            block_bench.parse_printout(printout(replace=("frequency_code3_hz",
                                                         "frequency_code3_hz = -1")))

    def test_swapped_trips_raise(self):
        text = printout(replace=("trip_upper_v", "trip_upper_v = 6.98"))
        with self.assertRaises(ValueError):
            block_bench.parse_printout(text)

    def test_negative_latency_raises(self):
        with self.assertRaises(ValueError):
            block_bench.parse_printout(printout(replace=("latency_rise_s",
                                                         "latency_rise_s = -2e-09")))

    def test_unfinished_deck_raises(self):
        with self.assertRaises(ValueError):
            block_bench.parse_printout(printout(skip="oscillator deck:"))

    def test_event_not_found_raises(self):
        text = printout() + "\nsample deck: a trip or latency event was not found"
        with self.assertRaises(ValueError):
            block_bench.parse_printout(text)


# ------------------------------------------------------------------------------
# Oscillator estimate
# ------------------------------------------------------------------------------
# String currents that rise by 12% a code, and a ring whose frequency goes as
# the current to the power 1.1 from 13 MHz at code 0.

CURRENTS = [1.3e-6 * 1.12 ** code for code in range(16)]
POWER_LAW = [13e6 * (current / CURRENTS[0]) ** 1.1 for current in CURRENTS]


def estimate_printout(skip=None, replace=None, timed=block_bench.TIMED_CODES):
    lines = ["Circuit: Mikap population oscillator estimate deck"]
    for code in reversed(range(16)):
        lines.append(f"ref_code{code}_v = {0.96 + 0.01 * code:.6g}")
        lines.append(f"string_code{code}_a = {CURRENTS[code]:.6g}")
        if code in timed:
            lines.append(f"frequency_code{code}_hz = {POWER_LAW[code]:.6g}")
    lines.append("oscillator estimate deck: done")
    if skip:
        lines = [line for line in lines if not line.startswith(skip + " ")]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " ") else line for line in lines]
    return "\n".join(lines)


class OscillatorEstimate(unittest.TestCase):

    def test_power_law_between_timed_codes(self):
        timed = {code: POWER_LAW[code] for code in (0, 3, 7, 11, 15)}
        estimate = block_bench.estimated_frequencies(timed, CURRENTS)
        for code in range(16):
            self.assertAlmostEqual(estimate[code] / POWER_LAW[code], 1.0, delta=1e-9)

    def test_curved_law_between_timed_codes(self):
        # ln f a parabola in ln I: both sides' parabolas are that parabola
        def law(current):
            x = math.log(current / CURRENTS[0])
            return 13e6 * math.exp(1.1 * x - 0.04 * x * x)
        timed = {code: law(CURRENTS[code]) for code in (0, 3, 7, 11, 15)}
        estimate = block_bench.estimated_frequencies(timed, CURRENTS)
        for code in range(16):
            self.assertAlmostEqual(estimate[code] / law(CURRENTS[code]), 1.0, delta=1e-9)
        self.assertLess(law(CURRENTS[13]) / POWER_LAW[13], 0.95)

    def test_sides_averaged(self):
        # code 7 timed 10% fast moves code 9 by the mean of the two parabolas
        # through (3, 7, 11) and (7, 11, 15) at code 9, by hand
        timed = {code: POWER_LAW[code] for code in (0, 3, 7, 11, 15)}
        timed[7] *= 1.1
        estimate = block_bench.estimated_frequencies(timed, CURRENTS)
        x = [math.log(CURRENTS[code]) for code in (3, 7, 9, 11, 15)]
        left = (x[2] - x[0]) * (x[2] - x[3]) / ((x[1] - x[0]) * (x[1] - x[3]))
        right = (x[2] - x[3]) * (x[2] - x[4]) / ((x[1] - x[3]) * (x[1] - x[4]))
        expected = POWER_LAW[9] * 1.1 ** ((left + right) / 2)
        self.assertAlmostEqual(estimate[9] / expected, 1.0, delta=1e-9)
        self.assertEqual(estimate[7], timed[7])
        # code 14 has only the parabola through (7, 11, 15)
        x14 = math.log(CURRENTS[14])
        top = (x14 - x[3]) * (x14 - x[4]) / ((x[1] - x[3]) * (x[1] - x[4]))
        self.assertAlmostEqual(estimate[14] / (POWER_LAW[14] * 1.1 ** top), 1.0, delta=1e-9)

    def test_bad_input_raises(self):
        timed = {code: POWER_LAW[code] for code in (0, 3, 7, 11, 15)}
        falling = list(CURRENTS)
        falling[5], falling[6] = falling[6], falling[5]
        cases = [
            ({code: value for code, value in timed.items() if code != 15}, CURRENTS),
            (timed, CURRENTS[:15]),
            (timed, falling),
            ({**timed, 7: -1.0}, CURRENTS),
            (timed, CURRENTS[:4] + [None] + CURRENTS[5:]),
        ]
        for index, (timed_case, currents) in enumerate(cases):
            with self.subTest(case=index):
                with self.assertRaises(ValueError):
                    block_bench.estimated_frequencies(timed_case, currents)

    def test_printout_gives_every_code(self):
        figures = block_bench.parse_printout(estimate_printout(), kinds=["oscillator_estimate"])
        self.assertEqual(figures["timed_codes"], [0, 3, 7, 11, 15])
        self.assertEqual(figures["string_current_a"][4], float(f"{CURRENTS[4]:.6g}"))
        for code in range(16):
            self.assertAlmostEqual(figures["frequency_hz"][code] / POWER_LAW[code], 1.0,
                                   delta=1e-5)

    def test_missing_or_garbled_printout_raises(self):
        for text in [estimate_printout(skip="string_code5_a"),
                     estimate_printout(skip="frequency_code11_hz"),
                     estimate_printout(skip="oscillator estimate deck:"),
                     estimate_printout(replace=("string_code9_a", "string_code9_a = 3.1e-0x")),
                     estimate_printout(replace=("frequency_code3_hz",
                                                "frequency_code3_hz = -1"))]:
            with self.subTest(text=text[-60:]):
                with self.assertRaises(ValueError):
                    block_bench.parse_printout(text, kinds=["oscillator_estimate"])

    def test_estimate_and_sweep_do_not_mix(self):
        with self.assertRaises(ValueError):
            block_bench.parse_printout(printout() + "\n" + estimate_printout(),
                                       kinds=["oscillator", "oscillator_estimate"])

    def test_first_pass_printout(self):
        text = "\n".join([
            "replica_current_a = 0.000112394",
            "divider_ratio = 1.716304173e-01",
            "replica_ratio = 8.771167424e-03",
            "ref_code7_v = 1.02",
            "string_code7_a = 3.01e-06",
            "frequency_code7_hz = 3.27592e+07",
            "first pass deck: done"])
        figures = block_bench.parse_printout(text, kinds=["first_pass"])
        self.assertEqual(figures["frequency_hz"][7], 3.27592e7)
        self.assertEqual([code for code, value in enumerate(figures["frequency_hz"])
                          if value is not None], [7])
        self.assertEqual(figures["divider_ratio"], 0.1716304173)
        with self.assertRaises(ValueError):
            block_bench.parse_printout(text.replace("frequency_code7_hz = 3.27592e+07", ""),
                                       kinds=["first_pass"])


# ------------------------------------------------------------------------------
# Oscillator bench
# ------------------------------------------------------------------------------

class OscillatorBench(unittest.TestCase):

    def test_instance_order_keeps_the_seeds(self):
        # mismatch draws follow the order of the instances, so the bench's
        # seeds keep their draws only while this order stands
        text = (ROOT / "benches" / "oscillator.sp").read_text()
        names = [name for name, _ in block_bench.instances(block_bench.spice_lines(text))]
        self.assertEqual(names, ["xdrive0", "xdrive1", "xdrive2", "xdrive3", "xdriveen",
                                 "xoscillator", "xclock"])


# ------------------------------------------------------------------------------
# Instance order
# ------------------------------------------------------------------------------

EXPECTED = (["sky130_fd_sc_hd__buf_2"] * 8
            + ["regulator", "oscillator", "clock_buffers", "enable_switch", "pump_core",
               "level_up", "replica_load", "level_down", "level_up", "level_up", "level_up"]
            + ["sky130_fd_sc_hd__buf_2"] * 3)


def deck_order(text):
    """Subcircuits of the top-level X lines of a deck, in order."""
    return [subcircuit for _, subcircuit in
            block_bench.instances(block_bench.spice_lines(text))]


class InstanceOrder(unittest.TestCase):

    def test_whole_circuit_order(self):
        order = block_bench.whole_circuit_order(ROOT)
        self.assertEqual([subcircuit for _, subcircuit in order], EXPECTED)

    def test_every_deck_is_a_prefix(self):
        whole = [subcircuit for _, subcircuit in block_bench.whole_circuit_order(ROOT)]
        for kind, writer in block_bench.DECKS.items():
            with self.subTest(deck=kind):
                order = deck_order(writer("header.spice", "cells.spice", 1.62, ROOT))
                if kind == "regulator":
                    # the latch that loads above follows the prefix
                    self.assertEqual(order[-1], "level_down")
                    order = order[:-1]
                self.assertEqual(order, whole[:len(order)])
        operating = deck_order(block_bench.operating_point_deck("h", "n", 1.62, ROOT))
        self.assertEqual(operating, whole)

    def copy_root(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        for part in ["benches/whole_circuit.inc", "cells/mikap.spice"]:
            (folder / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / part, folder / part)
        return folder

    def test_reordered_macro_moves_the_decks(self):
        root = self.copy_root()
        macro = (root / "cells" / "mikap.spice").read_text()
        regulator = ("xregulator  vpgm vref en enb tap_level0 tap_level0b tap_level1 tap_level1b\n"
                     "+           tap_trial tap_trialb above over vcc gnd regulator\n")
        oscillator = "xoscillator code0 code1 code2 code3 pump_en en enb osc vlogic vcc gnd oscillator\n"
        self.assertIn(regulator, macro)
        swapped = macro.replace(regulator, "@").replace(oscillator, regulator).replace("@", oscillator)
        (root / "cells" / "mikap.spice").write_text(swapped)
        order = deck_order(block_bench.operating_point_deck("h", "n", 1.62, root))
        self.assertEqual(order[8:10], ["oscillator", "regulator"])

    def test_new_instance_raises(self):
        root = self.copy_root()
        macro = (root / "cells" / "mikap.spice").read_text()
        (root / "cells" / "mikap.spice").write_text(
            macro.replace(".ends mikap", "xextra vpgm gnd divider\n.ends mikap"))
        with self.assertRaises(ValueError):
            block_bench.operating_point_deck("h", "n", 1.62, root)

    def test_missing_macro_raises(self):
        root = self.copy_root()
        bench = (root / "benches" / "whole_circuit.inc").read_text()
        instance = "xmikap code0 code1 code2 code3 level0 level1 trial pump_en replica_en\n"
        continuation = "+      reached_clear reached vref vpgm vlogic_mikap vcc 0 mikap\n"
        self.assertIn(instance + continuation, bench)
        (root / "benches" / "whole_circuit.inc").write_text(bench.replace(instance + continuation, ""))
        with self.assertRaises(ValueError):
            block_bench.whole_circuit_order(root)


# ------------------------------------------------------------------------------
# Worst sample
# ------------------------------------------------------------------------------

def rows(calibrated, vpgm_min):
    return {"calibrated": calibrated, "vpgm_min_v": vpgm_min}


class WorstPick(unittest.TestCase):

    def test_lowest_in_both_orders(self):
        results = [(3, rows(1, 6.95)), (7, rows(1, 6.91)), (9, rows(1, 6.99))]
        self.assertEqual(worst_sample.worst(results)[0], 7)
        self.assertEqual(worst_sample.worst(list(reversed(results)))[0], 7)

    def test_uncalibrated_is_worst(self):
        results = [(1, rows(1, 6.90)), (2, rows(0, 0.0)), (4, rows(1, 6.85))]
        self.assertEqual(worst_sample.worst(results)[0], 2)
        self.assertEqual(worst_sample.worst(list(reversed(results)))[0], 2)

    def test_whole_circuit_missing_figure_raises(self):
        text = ("divider_ratio = 1.7e-01\nvpgm_min_v = 6.93\nvpgm_max_v = 7.01\n"
                "vpgm_avg_v = 6.97\nready_time_us = 9.8\ncode = 7\n"
                "worst sample deck: done\n")
        with self.assertRaises(RuntimeError):
            worst_sample.parse_whole_circuit(text)
        values = worst_sample.parse_whole_circuit(text + "cal_error_v = 0.001\n")
        self.assertEqual(values["vpgm_min_v"], 6.93)
        with self.assertRaises(RuntimeError):
            worst_sample.parse_whole_circuit(text + "worst sample deck: ready never rose\n")


if __name__ == "__main__":
    unittest.main()
