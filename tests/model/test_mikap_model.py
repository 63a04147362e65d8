# ==============================================================================
# test_mikap_model.py : known answers of the Mikap model
# ==============================================================================

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))

from model import mikap_model as mm


def frequencies(lowest=20e6, step=1.13):
    return [lowest * step ** code for code in range(16)]


def slow_part(**changes):
    values = dict(
        vcc_v             = 3.0,
        frequency_hz      = frequencies(),
        capacitance_f     = 3.56e-12,
        alpha             = 0.92,
        drive_drop_v      = 0.10,
        vin_drop_v        = 0.03,
        diode_v           = 0.75,
        trip_upper_v      = 7.01,
        trip_lower_v      = 6.99,
        latency_rise_s    = 6e-9,
        latency_fall_s    = 10e-9,
        divider_current_a = 12e-6,
        replica_current_a = 112e-6,
    )
    values.update(changes)
    return mm.Parameters(**values)


def part_with_boundary(code, margin, scale=1.0):
    """Slow part whose pump delivers margin times the replica and divider
    current at the upper trip, times scale, at the given code."""
    params = slow_part()
    vpgm = params.trip_upper_v * scale
    demand = mm.replica_current(params, vpgm) + mm.divider_current(params, vpgm)
    needed = margin * demand
    # with no diode resistance the current scales with f
    frequency = params.frequency_hz[code] * needed / mm.pump_current(params, params.frequency_hz[code], vpgm)
    return slow_part(frequency_hz=frequencies(frequency / 1.13 ** code))


# ------------------------------------------------------------------------------
# Pump law
# ------------------------------------------------------------------------------

class PumpLaw(unittest.TestCase):

    def test_ideal_dickson(self):
        params = mm.Parameters(vcc_v=3.3, frequency_hz=frequencies(), capacitance_f=4e-12)
        for code, load in ((0, 100e-6), (9, 150e-6), (15, 20e-6)):
            expected = 5 * 3.3 - 4 * load / (params.frequency_hz[code] * 4e-12)
            self.assertAlmostEqual(mm.unregulated_vpgm(params, code, load), expected, places=12)

    def test_departures_lower_the_output(self):
        params = slow_part()
        expected = (3.0 - 0.03) + 4 * (0.92 * 3.0 - 0.10) - 5 * 0.75 \
            - 4 * 0.92 * 100e-6 / (params.frequency_hz[5] * 3.56e-12)
        self.assertAlmostEqual(mm.unregulated_vpgm(params, 5, 100e-6), expected, places=12)

    def test_pump_current_inverts_the_law(self):
        params = slow_part(diode_resistance_ohm=300.0)
        vpgm = mm.unregulated_vpgm(params, 8, 123e-6)
        self.assertAlmostEqual(mm.pump_current(params, params.frequency_hz[8], vpgm), 123e-6, places=15)

    def test_no_reverse_current(self):
        params = slow_part()
        self.assertEqual(mm.pump_current(params, params.frequency_hz[0], 20.0), 0.0)


# ------------------------------------------------------------------------------
# Ripple law
# ------------------------------------------------------------------------------

class Ripple(unittest.TestCase):

    def test_packet(self):
        params = slow_part()
        self.assertAlmostEqual(mm.packet_v(params, 4, 200e-6),
                               200e-6 / (2 * params.frequency_hz[4] * 50e-12), places=15)

    def test_packet_alone(self):
        params = slow_part(latency_rise_s=0.0, latency_fall_s=0.0, trip_upper_v=7.0,
                           trip_lower_v=7.0, divider_current_a=0.0)
        code = 10
        frequency = params.frequency_hz[code]
        delivered = mm.pump_current(params, frequency, 7.0)
        terms = mm.ripple_terms(params, code, 0.0)
        self.assertAlmostEqual(terms["packet_v"], delivered / (2 * frequency * 50e-12), places=15)
        self.assertEqual(terms["droop_v"], 0.0)
        self.assertEqual(terms["overshoot_v"], 0.0)
        self.assertAlmostEqual(mm.ripple(params, code, 0.0), terms["packet_v"], places=15)

    def test_droop_over_loop_delay(self):
        params = slow_part(divider_current_a=0.0, latency_fall_s=20e-9)
        frequency = params.frequency_hz[3]
        terms = mm.ripple_terms(params, 3, 100e-6)
        self.assertAlmostEqual(terms["droop_v"], 100e-6 * (20e-9 + 0.5 / frequency) / 50e-12, places=12)
        self.assertAlmostEqual(terms["hysteresis_v"], 0.02, places=12)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

class Calibration(unittest.TestCase):

    def test_pump_too_weak(self):
        result = mm.calibrate(slow_part(capacitance_f=0.5e-12))
        self.assertTrue(result.cal_error)
        self.assertFalse(result.calibrated)
        self.assertIsNone(result.code)

    def test_locks_lowest_holding_code(self):
        # trials run at the 7.1 V tap, so the margin is set at its trip
        trial_scale = mm.Macro.tap_scale(mm.LEVEL_REGULATE, True)
        for lowest in (2, 7, 11):
            params = part_with_boundary(lowest, 1.06, trial_scale)
            self.assertEqual(mm.lowest_holding_code(params), lowest)
            result = mm.calibrate(params)
            self.assertTrue(result.calibrated)
            self.assertEqual(result.code, lowest)
            self.assertEqual(len(result.trials), 4)

    def test_regulates_after_ready(self):
        result = mm.calibrate(slow_part())
        self.assertTrue(6.9 < result.vpgm_min_v < result.vpgm_max_v < 7.2)
        self.assertTrue(8e-6 < result.ready_time_s < 15e-6)

    def test_search_order(self):
        result = mm.calibrate(slow_part())
        codes = [code for code, _ in result.trials]
        self.assertEqual(codes[0], 7)
        self.assertEqual(len(codes), 4)


class ShortCode(unittest.TestCase):

    def test_deficit_is_set_exactly(self):
        params = slow_part()
        for deficit in (0.0, 3e-6, 11e-6):
            short = mm.with_deficit(params, 8, deficit)
            vpgm = short.trip_upper_v
            demand = mm.replica_current(short, vpgm) + mm.divider_current(short, vpgm)
            supplied = mm.pump_current(short, short.frequency_hz[8], vpgm)
            self.assertAlmostEqual(demand - supplied, deficit, places=12)

    def test_large_shortfall_fails_its_trial(self):
        params = slow_part()
        deficit = mm.passing_deficit(params, 8)
        self.assertLess(deficit, 20e-6)
        result = mm.calibrate(mm.with_deficit(params, 8, deficit + 2e-6))
        self.assertNotEqual(result.code, 8)

    def test_code_zero_has_nothing_below(self):
        with self.assertRaises(ValueError):
            mm.passing_deficit(slow_part(), 0)

    def test_trial_level_needs_a_surplus(self):
        # At the 7.1 V trial tap a code must supply more than the replica and
        # the divider at the 7.0 V trip, so the largest passing shortfall is
        # a surplus of at least the 1.4% tap step through the pump's
        # output resistance.
        params = slow_part()
        code = mm.calibrate(params).code
        deficit = mm.passing_deficit(params, code)
        self.assertLess(deficit, -1e-6)
        self.assertGreater(deficit, -20e-6)

    def test_no_passing_point_fails(self):
        with self.assertRaises(ValueError):
            mm.passing_deficit(slow_part(), 8, limit_a=0.0, surplus_a=0.0)


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

class MacroSteps(unittest.TestCase):

    def test_discharge_when_disabled(self):
        params = slow_part()
        macro = mm.Macro(params, vpgm_v=7.0)
        macro.advance(5e-6, 0, False, False, True, 0.0)
        self.assertLess(macro.vpgm, 0.5)
        self.assertFalse(macro.above)

    def test_latch_set_and_clear(self):
        params = slow_part()
        macro = mm.Macro(params, vpgm_v=6.0)
        macro.advance(3e-6, 15, True, False, False, 0.0)
        self.assertTrue(macro.reached)
        macro.advance(1e-9, 15, True, False, True, 0.0)
        self.assertFalse(macro.reached)

    def test_load_drains_at_its_rate(self):
        params = slow_part(divider_current_a=0.0)
        macro = mm.Macro(params, vpgm_v=7.5)
        macro.above = True
        macro._decision = True
        macro.advance(100e-9, 15, True, False, False, 100e-6)
        self.assertAlmostEqual(macro.vpgm, 7.5 - 100e-6 * 100e-9 / 50e-12, places=9)

    def test_negative_step_fails(self):
        with self.assertRaises(ValueError):
            mm.Macro(slow_part()).advance(-1e-9, 0, True, False, False, 0.0)


class MacroTaps(unittest.TestCase):

    def regulate(self, params, tap_level, trial=False, code=0, settle_s=4e-6):
        macro = mm.Macro(params, vpgm_v=0.0)
        macro.advance(settle_s, code, True, False, False, 20e-6, tap_level, trial)
        lowest = highest = macro.vpgm
        for _ in range(500):
            macro.advance(2e-9, code, True, False, False, 20e-6, tap_level, trial)
            lowest, highest = min(lowest, macro.vpgm), max(highest, macro.vpgm)
        return lowest, highest

    def test_scales(self):
        self.assertEqual(mm.Macro.tap_scale(mm.LEVEL_REGULATE, False), 1.0)
        self.assertAlmostEqual(mm.Macro.tap_scale(mm.LEVEL_REGULATE, True), 66 / 65, places=12)
        self.assertAlmostEqual(mm.Macro.tap_scale(mm.LEVEL_VERIFY, False), 66 / 92, places=12)
        self.assertAlmostEqual(mm.Macro.tap_scale(mm.LEVEL_PEAK, False), 66 / 56, places=12)
        self.assertAlmostEqual(mm.Macro.tap_scale(mm.LEVEL_PLATEAU, False), 66 / 68, places=12)

    def test_trial_needs_level_00(self):
        with self.assertRaises(ValueError):
            mm.Macro(slow_part()).advance(1e-9, 0, True, False, False, 0.0, mm.LEVEL_VERIFY, True)

    def test_each_tap_regulates_at_its_level(self):
        params = slow_part(frequency_hz=frequencies(60e6))
        for tap_level, trial, volts in ((mm.LEVEL_VERIFY, False, 5.02), (mm.LEVEL_REGULATE, False, 7.00),
                                        (mm.LEVEL_REGULATE, True, 7.11), (mm.LEVEL_PLATEAU, False, 6.79)):
            lowest, highest = self.regulate(params, tap_level, trial)
            self.assertLess(abs(0.5 * (lowest + highest) - volts), 0.06, (tap_level, trial))

    def test_overvoltage_moves_with_level_10(self):
        params = slow_part(frequency_hz=frequencies(60e6), trip_upper_v=20.0, trip_lower_v=19.9,
                           overvoltage_v=8.0, overvoltage_peak_v=9.0)
        _, regulate_high = self.regulate(params, mm.LEVEL_REGULATE)
        _, peak_high = self.regulate(params, mm.LEVEL_PEAK)
        self.assertTrue(8.0 <= regulate_high < 8.3, regulate_high)
        self.assertTrue(9.0 <= peak_high < 9.3, peak_high)

    def test_peak_stop_default(self):
        self.assertAlmostEqual(slow_part(overvoltage_v=8.1).overvoltage_peak_v, 8.1 * 1.11, places=12)


# ------------------------------------------------------------------------------
# Trim word
# ------------------------------------------------------------------------------

class TrimWord(unittest.TestCase):

    def test_word_of_32_pulses(self):
        params = slow_part()
        word = mm.program_trim_word(params, 9, bits=32, pulse_s=3e-6)
        self.assertEqual(len(word.pulses), 32)
        self.assertAlmostEqual(word.total_time_s, 32 * 4e-6, places=12)
        for lowest, highest in word.pulses:
            self.assertLess(lowest, highest)
            self.assertTrue(6.8 < lowest and highest < 7.2)


class ShapedWord(unittest.TestCase):

    def test_each_bit_follows_the_pulse_and_reads_back(self):
        word = mm.program_shaped_word(slow_part(), bits=3)
        self.assertEqual(len(word.bits), 3)
        self.assertFalse(word.cal_error)
        for bit in word.bits:
            # peak tap 66/56 of the 7.0 V trips, plateau tap 66/68
            self.assertTrue(8.1 < bit.peak_v < 8.4, bit.peak_v)
            self.assertTrue(6.6 < bit.plateau_v < 6.9, bit.plateau_v)
            self.assertTrue(4.9 < bit.verify_v < 5.1, bit.verify_v)
            self.assertTrue(0.3e-6 < bit.glitch_s < 1.0e-6, bit.glitch_s)
            self.assertLess(bit.return_s, 3e-6)
            self.assertLess(bit.verify_s, 5e-6)
        lowest, highest = word.regulate_v
        self.assertTrue(6.8 < lowest < highest < 7.2)

    def test_word_time_counts_every_phase(self):
        one = mm.program_shaped_word(slow_part(), bits=1)
        two = mm.program_shaped_word(slow_part(), bits=2)
        # fire 2 us, two 1 us holds and a 1.5 us read at least, a bit
        self.assertGreater(one.total_time_s, 5.5e-6)
        self.assertAlmostEqual(two.total_time_s, 2 * one.total_time_s, delta=0.3e-6)

    def test_weak_pump_programs_no_bit(self):
        weak = slow_part(frequency_hz=[1e6 * (code + 1) for code in range(16)])
        word = mm.program_shaped_word(weak, bits=2)
        self.assertEqual(word.bits, [])
        self.assertTrue(word.cal_error)


# ------------------------------------------------------------------------------
# Sequencer modes (review of the modes as built, N1 to N5)
# ------------------------------------------------------------------------------

class Platform:
    """The sequencer clocked against the macro, the trim platform drawing
    fuse_a while ready is high at level 00 and read_a in verify."""

    def __init__(self, params, fuse_a=100e-6, read_a=20e-6, steps=20):
        self.macro = mm.Macro(params)
        self.sequencer = mm.Sequencer()
        self.fuse_a = fuse_a
        self.read_a = read_a
        self.steps = steps
        self.cycles = 0
        self.history = []

    def cycle(self, enable=True, verify=False, zap=False):
        sequencer = self.sequencer
        sequencer.clock(enable, self.macro.reached, verify, zap)
        self.cycles += 1
        self.history.append((self.cycles, sequencer.state, sequencer.ready, sequencer.level,
                             sequencer.fire, sequencer.cal_error))
        load = 0.0
        if sequencer.fire:
            load = self.fuse_a
        elif sequencer.ready:
            load = self.read_a if sequencer.level == mm.LEVEL_VERIFY else self.fuse_a
        for _ in range(self.steps):
            self.macro.advance(mm.CLOCK_PERIOD / self.steps, sequencer.code, sequencer.pump_run,
                               sequencer.replica_run, sequencer.reached_clear, load,
                               sequencer.level, sequencer.trial)

    def run_until(self, condition, limit=400, **inputs):
        for _ in range(limit):
            if condition():
                return True
            self.cycle(**inputs)
        return condition()


class SequencerModes(unittest.TestCase):

    def calibrated(self, **inputs):
        platform = Platform(slow_part())
        self.assertTrue(platform.run_until(lambda: platform.sequencer.ready, **inputs))
        return platform

    def test_verify_from_enable_never_readies_at_7v(self):
        platform = Platform(slow_part())
        self.assertTrue(platform.run_until(lambda: platform.sequencer.ready, verify=True))
        self.assertEqual(platform.sequencer.level, mm.LEVEL_VERIFY)
        self.assertEqual([entry for entry in platform.history if entry[2] and entry[3] != mm.LEVEL_VERIFY], [])

    def test_zap_before_ready_is_ignored(self):
        for lead in (1, 2):
            platform = Platform(slow_part())
            reference = Platform(slow_part())
            self.assertTrue(reference.run_until(lambda: reference.sequencer.ready))
            ready_cycle = reference.cycles
            while platform.cycles < ready_cycle - lead:
                platform.cycle()
            for _ in range(40):
                platform.cycle(zap=True)
            self.assertTrue(platform.sequencer.ready)
            self.assertFalse(any(entry[4] for entry in platform.history), f"zap {lead} cycles before ready")
            # a fresh rise then gives a pulse
            platform.cycle()
            self.assertTrue(platform.run_until(lambda: platform.sequencer.fire, limit=60, zap=True))

    def test_rearm_keeps_ready_in_regulation(self):
        platform = self.calibrated()
        clears = 0
        for _ in range(200):
            before = platform.sequencer.reached_clear
            platform.cycle()
            clears += platform.sequencer.reached_clear and not before
        self.assertTrue(platform.sequencer.ready)
        self.assertFalse(platform.sequencer.cal_error)
        self.assertGreater(clears, 10)

    def test_overload_after_ready_raises_cal_error(self):
        for verify in (False, True):
            platform = self.calibrated()
            if verify:
                self.assertTrue(platform.run_until(
                    lambda: platform.sequencer.ready and platform.sequencer.level == mm.LEVEL_VERIFY,
                    verify=True))
            platform.fuse_a = platform.read_a = 300e-6
            start = platform.cycles
            self.assertTrue(platform.run_until(lambda: platform.sequencer.cal_error, limit=60, verify=verify))
            self.assertLessEqual(platform.cycles - start, 50)
            self.assertFalse(platform.sequencer.ready)
            self.assertFalse(platform.sequencer.pump_run)

    def test_enable_low_between_edges_gates_the_outputs(self):
        platform = self.calibrated()
        sequencer = platform.sequencer
        self.assertEqual(sequencer.outputs()["ready"], 1)
        sequencer.enable_low()
        outputs = sequencer.outputs(pin=True)
        self.assertEqual([outputs[name] for name in ("pump_en", "replica_en", "fire", "ready")], [0, 0, 0, 0])
        platform.cycle()
        self.assertEqual(sequencer.state, mm.IDLE)
        self.assertFalse(sequencer.enable_sync)
        platform.cycle()
        self.assertTrue(sequencer.enable_sync)
        self.assertEqual(sequencer.outputs()["pump_en"], 0)
        platform.cycle()
        self.assertEqual(sequencer.state, mm.PRECHECK)
        self.assertEqual(sequencer.outputs()["pump_en"], 1)


# ------------------------------------------------------------------------------
# Pump fit
# ------------------------------------------------------------------------------

class PumpFit(unittest.TestCase):

    def figures(self, params, points):
        return {
            "capacitance_f": params.capacitance_f,
            "vin_v":         params.vcc_v - params.vin_drop_v,
            "plate_high_v":  params.vcc_v - params.drive_drop_v,
            "points":        points,
        }

    def test_recovers_typed_parameters(self):
        truth = slow_part(diode_resistance_ohm=400.0)
        points = []
        for frequency in (20e6, 50e6, 80e6):
            for vpgm in (6.0, 7.5):
                current = mm.pump_current(truth, frequency, vpgm)
                points.append({"frequency_hz": frequency, "vpgm_v": vpgm, "current_a": current})
        fit = mm.fit_pump(3.0, self.figures(truth, points))
        self.assertAlmostEqual(fit["alpha"], 0.92, places=9)
        self.assertAlmostEqual(fit["diode_v"], 0.75, places=9)
        self.assertAlmostEqual(fit["diode_resistance_ohm"], 400.0, places=5)
        self.assertLess(fit["residual_max_v"], 1e-9)

    def test_too_few_points(self):
        truth = slow_part()
        points = [{"frequency_hz": 20e6, "vpgm_v": 7.0, "current_a": 50e-6}] * 2
        with self.assertRaises(ValueError):
            mm.fit_pump(3.0, self.figures(truth, points))

    def test_garbled_point(self):
        truth = slow_part()
        points = [{"frequency_hz": 20e6, "vpgm_v": 7.0, "current_a": float("nan")}] * 4
        with self.assertRaises(ValueError):
            mm.fit_pump(3.0, self.figures(truth, points))

    def test_missing_key(self):
        with self.assertRaises(KeyError):
            mm.fit_pump(3.0, {"points": [{"frequency_hz": 2e7, "vpgm_v": 7.0, "current_a": 1e-4}] * 3})

    def test_from_figures_needs_sixteen_codes(self):
        truth = slow_part()
        points = [{"frequency_hz": f, "vpgm_v": v, "current_a": mm.pump_current(truth, f, v)}
                  for f in (20e6, 60e6) for v in (6.0, 7.5)]
        blocks = {"frequency_hz": frequencies()[:15], "trip_upper_v": 7.01, "trip_lower_v": 6.99,
                  "latency_rise_s": 6e-9, "latency_fall_s": 1e-8, "divider_current_a": 12e-6,
                  "replica_current_a": 112e-6}
        with self.assertRaises(ValueError):
            mm.Parameters.from_figures(3.0, self.figures(truth, points), blocks)
        blocks["frequency_hz"] = frequencies()
        params = mm.Parameters.from_figures(3.0, self.figures(truth, points), blocks, {"noise_vpgm_v": 1e-3})
        self.assertAlmostEqual(params.alpha, 0.92, places=6)
        self.assertEqual(params.noise_vpgm_v, 1e-3)

        # the block bench gives the divider as fb over vpgm
        blocks["divider_ratio"] = 1.2 / 7.0
        blocks["trip_upper_v"], blocks["trip_lower_v"] = 7.04, 7.02
        params = mm.Parameters.from_figures(3.0, self.figures(truth, points), blocks)
        self.assertAlmostEqual(params.offset_v, 0.03 * 1.2 / 7.0, places=9)


if __name__ == "__main__":
    unittest.main()
