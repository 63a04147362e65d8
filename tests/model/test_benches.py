# ==============================================================================
# test_benches.py : parsers of the pump and noise characterisation
# ==============================================================================

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))

from model import noise_bench
from model import pump_bench
from model.pump_bench import BenchError


# ------------------------------------------------------------------------------
# Pump point
# ------------------------------------------------------------------------------

POINT = """
Circuit: Mikap pump characterisation point 0
point = 0
current_a = 7.95361E-05
early_current_a = 7.95378E-05
vin_v = 2.98541
plate_swing_v = 3.07479 -0.0475092
probe_current_a = -9.69769E-07
ramp_s = 9.09091e-07
"""


class PumpPoint(unittest.TestCase):

    def test_known_figures(self):
        figures = pump_bench.parse_point(POINT)
        self.assertEqual(figures["current_a"], 7.95361e-05)
        self.assertAlmostEqual(figures["plate_swing_v"], 3.07479 + 0.0475092, places=9)
        # the ramp source prints the probe's current negative
        self.assertEqual(figures["probe_current_a"], 9.69769e-07)

    def test_missing_figure(self):
        with self.assertRaises(BenchError):
            pump_bench.parse_point(POINT.replace("vin_v = 2.98541\n", ""))

    def test_garbled_figure(self):
        with self.assertRaises(BenchError):
            pump_bench.parse_point(POINT.replace("current_a = 7.95361E-05", "current_a = nan"))

    def test_repeated_figure(self):
        with self.assertRaises(BenchError):
            pump_bench.parse_point(POINT + "ramp_s = 1e-6\n")

    def test_error_line(self):
        with self.assertRaises(BenchError):
            pump_bench.parse_point(POINT + "Error: measure current_avg failed\n")

    def test_probe_of_wrong_sign(self):
        with self.assertRaises(BenchError):
            pump_bench.parse_point(POINT.replace("-9.69769E-07", "9.69769E-07"))


# ------------------------------------------------------------------------------
# Stage capacitance
# ------------------------------------------------------------------------------

def netlist(stage_one=2, stacked=4, size="w=22.2 l=22.2"):
    lines = [".subckt pump_core clk_a clk_b vin vpgm vcc gnd"]
    count = 0
    for branch in "ab":
        for _ in range(stage_one):
            count += 1
            lines.append("X%d %s1 plate_%s1 sky130_fd_pr__cap_mim_m3_1 %s" % (count, branch, branch, size))
        for stage in (2, 3, 4):
            for _ in range(stacked):
                count += 1
                lines.append("X%d %sm%d plate_%s%d sky130_fd_pr__cap_mim_m3_1 %s"
                             % (count, branch, stage, branch, stage, size))
                count += 1
                lines.append("X%d %s%d %sm%d sky130_fd_pr__cap_mim_m3_1 %s"
                             % (count, branch, stage, branch, stage, size))
    lines.append(".ends pump_core")
    return "\n".join(lines) + "\n"


class StageCapacitance(unittest.TestCase):

    def test_stacked_stages(self):
        units = pump_bench.mim_units(netlist())
        self.assertEqual(len(units), 52)
        self.assertEqual(pump_bench.unit_size(units), (22.2, 22.2))
        self.assertEqual(pump_bench.stage_units(units), [4.0, 4.0, 4.0, 4.0])

    def test_unequal_stages(self):
        stages = pump_bench.stage_units(pump_bench.mim_units(netlist(stage_one=1, stacked=2)))
        self.assertEqual(stages, [2.0, 2.0, 2.0, 2.0])
        self.assertAlmostEqual(pump_bench.harmonic_stage_units([1.0, 4.0]), 1.6, places=12)

    def test_mixed_sizes(self):
        text = netlist().replace("w=22.2 l=22.2\nX4", "w=20 l=20\nX4", 1)
        with self.assertRaises(BenchError):
            pump_bench.unit_size(pump_bench.mim_units(text))

    def test_missing_stage(self):
        text = "\n".join(line for line in netlist().splitlines() if " a1 " not in line) + "\n"
        with self.assertRaises(BenchError):
            pump_bench.stage_units(pump_bench.mim_units(text))

    def test_no_pump_core(self):
        with self.assertRaises(BenchError):
            pump_bench.mim_units(".subckt other a b\n.ends other\n")


# ------------------------------------------------------------------------------
# Chain run
# ------------------------------------------------------------------------------

class ChainRun(unittest.TestCase):

    def test_exponential_settling(self):
        final, step, tau = 8.40, -0.6, 1.3e-6
        values = [final + step * math.exp(-time / tau) for time in (2e-6, 3.5e-6, 5e-6)]
        self.assertAlmostEqual(pump_bench.settled_value(*values), final, places=9)
        falling = [final - step * math.exp(-time / tau) for time in (2e-6, 3.5e-6, 5e-6)]
        self.assertAlmostEqual(pump_bench.settled_value(*falling), final, places=9)

    def test_growing_steps_keep_last_window(self):
        self.assertEqual(pump_bench.settled_value(8.0, 8.01, 8.05), 8.05)
        self.assertEqual(pump_bench.settled_value(8.0, 8.05, 8.03), 8.03)

    def test_parse(self):
        text = "windows_v = 7.8 7.92794 8.01537 8.05037\nchain_frequency_hz = 3.38901e+07\n"
        figures = pump_bench.parse_chain(text)
        self.assertAlmostEqual(figures["drift_v"], 0.035, places=9)
        self.assertGreater(figures["vpgm_v"], 8.05037)
        self.assertEqual(figures["frequency_hz"], 3.38901e7)

    def test_error_of_a_clean_settling_is_nil(self):
        final, step, tau = 8.40, -0.6, 1.3e-6
        values = " ".join("%.12g" % (final + step * math.exp(-time / tau))
                          for time in (2e-6, 3e-6, 4e-6, 5e-6))
        figures = pump_bench.parse_chain("windows_v = %s\nchain_frequency_hz = 3e7\n" % values)
        self.assertAlmostEqual(figures["vpgm_v"], final, places=6)
        self.assertLess(figures["error_v"], 1e-6)

    def test_error_of_two_time_constants(self):
        # a slow tail under a fast one: the two extrapolations differ, and the
        # later one is nearer the final value
        final = 8.40
        values = [final - 0.3 * math.exp(-time / 0.5e-6) - 0.05 * math.exp(-time / 3e-6)
                  for time in (2e-6, 3e-6, 4e-6, 5e-6)]
        text = "windows_v = %s\nchain_frequency_hz = 3e7\n" % " ".join("%.12g" % v for v in values)
        figures = pump_bench.parse_chain(text)
        earlier = pump_bench.settled_value(*values[:3])
        self.assertAlmostEqual(figures["error_v"], abs(figures["vpgm_v"] - earlier), places=9)
        self.assertGreater(figures["error_v"], 1e-3)
        self.assertLess(abs(figures["vpgm_v"] - final), abs(earlier - final))

    def test_missing_or_garbled(self):
        with self.assertRaises(BenchError):
            pump_bench.parse_chain("chain_frequency_hz = 3.38901e+07\n")
        with self.assertRaises(BenchError):
            pump_bench.parse_chain("windows_v = 7.8 7.9 8.0 8.1\nchain_frequency_hz = -1\n")
        with self.assertRaises(BenchError):
            pump_bench.parse_chain("windows_v = 7.9 8.0 8.1\nchain_frequency_hz = 3e7\n")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

NOISE = """
above_v = 5.0e-06
gain_low = 2.0
onoise_total = 5.000000e-04
onoise_total.m.xregulator.xcomparator.xminp.msky130_fd_pr__pfet_g5v0d10v5 = 3.000000e-04
onoise_total.m.xregulator.xcomparator.xminp.msky130_fd_pr__pfet_g5v0d10v5.id = 2.900000e-04
onoise_total.m.xregulator.xcomparator.xmbiasen.msky130_fd_pr__nfet_g5v0d10v5 = -nan
onoise_total.m.xregulator.xcomparator.xmokinvn.msky130_fd_pr__nfet_g5v0d10v5 = -1.0e-06
onoise_total_r.xregulator.xdivider.xr30.rbody = 4.000000e-04
onoise_total_r.xregulator.xdivider.xr30.rbody_thermal = 4.000000e-04
"""


class Noise(unittest.TestCase):

    def test_known_estimate(self):
        result = noise_bench.estimate(noise_bench.parse(NOISE))
        self.assertAlmostEqual(result["noise_vpgm_v"], 5e-4 / 2.0, places=12)
        self.assertAlmostEqual(result["noise_divider_vpgm_v"], 4e-4 / 2.0, places=12)
        self.assertEqual(len(result["noise_left_out"]), 2)

    def test_missing_gain(self):
        with self.assertRaises(BenchError):
            noise_bench.parse(NOISE.replace("gain_low = 2.0\n", ""))

    def test_silent_divider(self):
        text = "\n".join(line for line in NOISE.splitlines() if "xdivider" not in line)
        with self.assertRaises(BenchError):
            noise_bench.estimate(noise_bench.parse(text))

    def test_saturated_stage(self):
        with self.assertRaises(BenchError):
            noise_bench.estimate(noise_bench.parse(NOISE.replace("gain_low = 2.0", "gain_low = 0.01")))

    def test_garbled_value(self):
        with self.assertRaises(BenchError):
            noise_bench.parse(NOISE.replace("= 3.000000e-04", "= 3.0e-4x"))


if __name__ == "__main__":
    unittest.main()
