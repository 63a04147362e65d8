# ==============================================================================
# test_mikap_cal.py : mikap_cal against the Mikap macro model
# ==============================================================================

import copy
import json
import os
import sys
from pathlib import Path

import cocotb
import cocotb.utils
from cocotb.clock import Clock
from cocotb.triggers import Edge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import mikap_model as mm  # noqa: E402
import waveform  # noqa: E402

PARTS_FILE    = ROOT / "tests" / "cases" / "logic_bench_parts.json"
RESULTS_FILE  = Path(os.environ.get("MIKAP_RESULTS", "logic_bench_results.jsonl"))

CLOCK_NS      = 100
STEP_NS       = 2
RESET_NS      = 275
FUSE_LOAD_A   = 100e-6
READ_LOAD_A   = 20e-6
READY_LIMIT_S = 15e-6
VPGM_MIN_V    = 6.8
PULSE_S       = 20e-9
SHORTFALL_A   = 1e-6
WIDTH         = 20

LOOK_STATE    = 5

# Mode bounds of the architecture's budget table
VERIFY_LEVEL_V    = (4.9, 5.1)
VERIFY_RIPPLE_V   = 0.2
VERIFY_TIME_S     = 5e-6
PULSE_PEAK_V      = (8.1, 8.4)
PULSE_PLATEAU_V   = (6.6, 6.9)
PULSE_GLITCH_S    = (0.4e-6, 1.0e-6)
PULSE_RETURN_S    = 3e-6
SETTLED_BAND      = 0.02
DISCHARGED_V      = 0.5
HOLD_S            = 1.5e-6
LEVEL_NAMES       = {0: "7.0 V", 1: "verify", 2: "peak", 3: "plateau"}


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def load_part(name):
    with open(PARTS_FILE) as handle:
        entry = json.load(handle)["parts"][name]
    fields = mm.Parameters.__dataclass_fields__
    values = {key: value for key, value in entry["parameters"].items() if key in fields}
    return mm.Parameters(**values)


def copy_part(params, **changes):
    values = {name: getattr(params, name) for name in params.__dataclass_fields__}
    values.update(changes)
    return mm.Parameters(**values)


def holds(params, code):
    """The pump law at the code reaches the upper trip under the replica and the divider."""
    vpgm = params.trip_upper_v
    demand = mm.replica_current(params, vpgm) + mm.divider_current(params, vpgm)
    return mm.unregulated_vpgm(params, code, demand) >= vpgm


def lowest_holding(params):
    return next((code for code in range(16) if holds(params, code)), None)


def upper_trip(params, tap_level):
    return params.trip_upper_v * mm.Macro.tap_scale(tap_level, False)


# ------------------------------------------------------------------------------
# Comparator faults
# ------------------------------------------------------------------------------

class StuckHighMacro(mm.Macro):
    """Comparator output stuck high from power-up."""

    def __init__(self, params, vpgm_v=0.0):
        super().__init__(params, vpgm_v)
        self.above = True

    def _substep(self, step, code, pump_en, replica_en, reached_clear, load_a, *tap):
        self.above = True
        super()._substep(step, code, pump_en, replica_en, reached_clear, load_a, *tap)
        self.above = True
        self.reached = not reached_clear


class PulsedLatchMacro(mm.Macro):
    """The reached latch sees only the first 20 ns of every high phase of
    above, while the clock gate sees all of it."""

    def __init__(self, params, vpgm_v=0.0):
        super().__init__(params, vpgm_v)
        self.latch = False
        self.rise_time = None
        self.cut_pulses = 0

    def _substep(self, step, code, pump_en, replica_en, reached_clear, load_a, *tap):
        was_above = self.above
        super()._substep(step, code, pump_en, replica_en, reached_clear, load_a, *tap)
        if self.above and not was_above:
            self.rise_time = self.time
        pulse = self.above and self.time - self.rise_time < PULSE_S
        if self.above and not pulse and self.time - step - self.rise_time < PULSE_S:
            self.cut_pulses += 1
        if reached_clear:
            self.latch = False
        elif pulse:
            self.latch = True
        self.reached = self.latch


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------

class Checks:

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.failures = 0

    def expect(self, condition, message):
        if condition:
            self.dut._log.info("pass %s: %s", self.case, message)
        else:
            self.failures += 1
            self.dut._log.error("FAIL %s: %s", self.case, message)

    def within(self, value, bounds, message):
        low, high = bounds
        self.expect(value is not None and low <= value <= high,
                    f"{message} ({value}, {low} to {high})")

    def report(self):
        line = f"{self.case}_failures = {self.failures}"
        print(line, flush=True)
        with open(RESULTS_FILE, "a") as handle:
            handle.write(json.dumps({"case": self.case, "failures": self.failures}) + "\n")


def level(signal):
    """Integer value of an output, or None while it is unknown."""
    value = signal.value
    return int(value) if value.is_resolvable else None


OUTPUTS = ["code", "level", "trial", "pump_en", "replica_en", "reached_clear", "fire",
           "ready", "cal_error"]


class Bench:
    """Clock, reset and the macro model stepped beside the logic. The trim
    platform's load follows the outputs: 100 uA while fire is high or while
    ready is high at 7.0 V, 20 uA while ready is high at the verify level.
    The model's own sequencer is clocked beside the RTL and must agree with
    it at every edge."""

    def __init__(self, dut, macro, checks):
        self.dut = dut
        self.macro = macro
        self.checks = checks
        self.clock = Clock(dut.clk, CLOCK_NS, unit="ns")
        self.load_a = 0.0
        self.unknown_seen = False
        self.events = []
        self.trials = []
        self.trace = []
        self.level_changes = []
        self.vpgm_peak = 0.0
        self.levels = dict.fromkeys(OUTPUTS, 0)
        self.ready_faults = 0
        self.clear_rise = None
        self.clear_release = None
        self.last_change = None
        self.fresh = False
        self.tap_faults = 0
        self.model_edges = 0
        self.model_mismatches = 0
        self.fuse_load_a = FUSE_LOAD_A
        self.read_load_a = READ_LOAD_A
        self.enable_fall_ns = None
        self.ready_levels = []

    def now_s(self):
        return cocotb.utils.get_sim_time(unit="ns") * 1e-9

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.enable.value = 0
        dut.verify.value = 0
        dut.zap.value = 0
        dut.width.value = WIDTH
        dut.reached.value = int(self.macro.reached)
        self.clock.start(start_high=True)
        self.stepper = cocotb.start_soon(self.step_loop())
        await Timer(RESET_NS, unit="ns")
        dut.rst_n.value = 1
        self.enable_change_ns = None
        self.watcher = cocotb.start_soon(self.watch_enable())
        self.follower = cocotb.start_soon(self.follow_model())

    # --------------------------------------------------------------------------
    # Macro beside the logic
    # --------------------------------------------------------------------------

    async def step_loop(self):
        dut = self.dut
        look_code = None
        look_result = None
        while True:
            await Timer(STEP_NS, unit="ns")
            now = self.now_s()
            values = {name: level(getattr(dut, name)) for name in OUTPUTS}
            if None in values.values():
                if not self.unknown_seen and dut.rst_n.value == 1:
                    self.checks.expect(False, f"output unknown at {now * 1e6:.3f} us")
                    self.unknown_seen = True
                values = {name: 0 if value is None else value for name, value in values.items()}

            tap_level, trial = values["level"], values["trial"]
            if trial and tap_level != mm.LEVEL_REGULATE:
                self.tap_faults += 1
                trial = 0

            if values["fire"]:
                self.load_a = self.fuse_load_a
            elif values["ready"]:
                self.load_a = self.read_load_a if tap_level == mm.LEVEL_VERIFY else self.fuse_load_a
            else:
                self.load_a = 0.0
            self.macro.advance(STEP_NS * 1e-9, values["code"], values["pump_en"],
                               values["replica_en"], values["reached_clear"], self.load_a,
                               tap_level, bool(trial))
            dut.reached.value = int(self.macro.reached)
            vpgm = self.macro.vpgm
            self.vpgm_peak = max(self.vpgm_peak, vpgm)
            self.trace.append((now, vpgm))

            if tap_level != self.levels["level"]:
                self.level_changes.append((now, self.levels["level"], tap_level, self.macro.above))
            self.follow_clear(now, values)
            for name in ("ready", "fire", "cal_error", "pump_en", "replica_en", "reached_clear"):
                if values[name] != self.levels[name]:
                    self.events.append((name, values[name], now, values["code"]))
            if values["ready"] and not self.levels["ready"]:
                self.ready_levels.append((now, tap_level))
                self.check_ready_rise(now, tap_level, values)
            self.levels = values

            # trial record from the sequencer's own state
            state = level(dut.state)
            result = level(dut.result)
            if state == LOOK_STATE:
                look_code, look_result = values["code"], result
            elif look_code is not None:
                self.trials.append((look_code, result == look_result))
                look_code = None

    def follow_clear(self, now, values):
        """Times of the clear and of the last change of tap or pump_en, and
        whether above has been seen since the clear was released."""
        if values["reached_clear"] and not self.levels["reached_clear"]:
            self.clear_rise = now
        elif not values["reached_clear"] and self.levels["reached_clear"]:
            self.clear_rise = None
            self.clear_release = now
        if any(values[name] != self.levels[name] for name in ("level", "trial", "pump_en")):
            self.last_change = (now, self.clear_rise)
        if values["reached_clear"]:
            self.fresh = False
        elif self.macro.above:
            self.fresh = True

    def check_ready_rise(self, now, tap_level, values):
        """ready rises only at 7.0 V or at the verify level, with vpgm within
        2% of that level's trip, after a crossing that followed a clear held
        from the edge before the last change of tap or pump_en to two cycles
        after it."""
        if tap_level not in (mm.LEVEL_REGULATE, mm.LEVEL_VERIFY) or values["trial"] or values["fire"]:
            self.ready_faults += 1
            self.dut._log.error("ready rose at %.3f us with level %d, trial %d, fire %d",
                                now * 1e6, tap_level, values["trial"], values["fire"])
            return
        cycle = CLOCK_NS * 1e-9
        slack = STEP_NS * 1e-9
        change, clear_rise = self.last_change if self.last_change else (None, None)
        held = (change is not None and clear_rise is not None
                and change - clear_rise >= cycle - slack
                and self.clear_release is not None
                and self.clear_release - change >= 2 * cycle - slack)
        if not (held and self.fresh):
            self.ready_faults += 1
            self.dut._log.error("ready rose at %.3f us with the clear held %s and a fresh crossing %s "
                                "(change %s, clear rise %s, release %s)", now * 1e6, held, self.fresh,
                                change, clear_rise, self.clear_release)
            return
        target = upper_trip(self.macro.params, tap_level)
        if abs(self.macro.vpgm - target) > SETTLED_BAND * target:
            self.ready_faults += 1
            self.dut._log.error("ready rose at %.3f us with vpgm %.3f V at the %s level",
                                now * 1e6, self.macro.vpgm, LEVEL_NAMES[tap_level])

    async def watch_enable(self):
        while True:
            await Edge(self.dut.enable)
            self.enable_change_ns = cocotb.utils.get_sim_time(unit="ns")
            if self.dut.enable.value == 0:
                self.enable_fall_ns = self.enable_change_ns

    @staticmethod
    def model_outputs(model, pin):
        outputs = model.outputs(pin)
        outputs["state"] = model.state
        return outputs

    async def follow_model(self):
        """The model's sequencer takes the inputs that the RTL's first
        synchroniser flops sampled at each edge. An enable that fell between
        the last edge and this one has cleared the enable synchroniser at
        once, even if it is back high. An enable that falls in the same time
        step as an edge may come before or after it in Icarus, so both orders
        are clocked and the one that the RTL took is kept."""
        dut = self.dut
        model = mm.Sequencer()
        last_edge_ns = None
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            now_ns = cocotb.utils.get_sim_time(unit="ns")
            previous_edge_ns, last_edge_ns = last_edge_ns, now_ns
            if dut.rst_n.value != 1:
                model = mm.Sequencer()
                continue
            fall = self.enable_fall_ns
            if fall is not None and previous_edge_ns is not None and previous_edge_ns < fall < now_ns:
                model.enable_low()
            sampled = [level(dut.enable_meta), level(dut.reached_meta), level(dut.verify_meta),
                       level(dut.zap_meta), level(dut.width)]
            if None in sampled:
                self.note_mismatch(f"unknown synchroniser input {sampled}")
                continue
            pin = level(dut.enable) == 1
            actual = {name: level(getattr(dut, name)) for name in self.model_outputs(model, pin)}

            candidates = []
            before = copy.deepcopy(model)
            model.clock(*sampled)
            candidates.append(model)
            if not pin and self.enable_change_ns == now_ns:
                late = copy.deepcopy(before)
                late.clock(True, *sampled[1:])
                late.enable_meta = late.enable_sync = False
                candidates.append(late)
            self.model_edges += 1
            matching = [item for item in candidates if self.model_outputs(item, pin) == actual]
            if matching:
                model = matching[0]
            else:
                expected = self.model_outputs(model, pin)
                differ = {name: (actual[name], expected[name]) for name in expected
                          if actual[name] != expected[name]}
                self.note_mismatch(f"RTL against model {differ}")

    def note_mismatch(self, message):
        self.model_mismatches += 1
        if self.model_mismatches <= 5:
            self.dut._log.error("%.3f us: %s", self.now_s() * 1e6, message)

    def finish(self):
        checks = self.checks
        checks.expect(self.ready_faults == 0,
                      f"ready rose only after a fresh crossing at a settled 7.0 V or verify level "
                      f"({self.ready_faults} faults)")
        checks.expect(self.tap_faults == 0, f"trial only with level 00 ({self.tap_faults} faults)")
        checks.expect(self.model_edges > 0 and self.model_mismatches == 0,
                      f"model sequencer follows the RTL ({self.model_mismatches} mismatches "
                      f"in {self.model_edges} edges)")
        checks.report()

    # --------------------------------------------------------------------------
    # Waits
    # --------------------------------------------------------------------------

    async def edge_offset(self, offset_ns):
        """Wait for the next rising clock edge plus offset_ns."""
        now = int(cocotb.utils.get_sim_time(unit="ns"))
        wait = (-now) % CLOCK_NS + offset_ns
        if wait == 0:
            wait = CLOCK_NS
        await Timer(wait, unit="ns")

    async def wait_output(self, name, value, limit_s):
        """Time at which an output shows value, or None after limit_s."""
        start = self.now_s()
        while self.levels[name] != value:
            if self.now_s() - start > limit_s:
                return None
            await Timer(STEP_NS, unit="ns")
        return self.now_s()

    def first_event(self, name, value, after_s):
        for event, level_, time, code in self.events:
            if event == name and level_ == value and time >= after_s:
                return time, code
        return None, None

    def fire_pulses(self, after_s):
        return [(rise, fall) for rise, fall in waveform.pulses(self.events, "fire") if rise >= after_s]

    def ready_rises(self, after_s):
        return [time for time, rising in waveform.edges(self.events, "ready")
                if rising and time >= after_s]

    async def calibrate(self, offset_ns=0, label=""):
        """Raise enable at an offset after a clock edge and wait for ready or
        cal_error, then 3 us of regulation at the fuse load."""
        await self.edge_offset(offset_ns)
        enable_time = self.now_s()
        trials_before = len(self.trials)
        self.dut.enable.value = 1
        while self.now_s() - enable_time < 20e-6:
            await Timer(100, unit="ns")
            if self.levels["ready"] or self.levels["cal_error"]:
                break
        ready_time, code = self.first_event("ready", 1, enable_time)
        error_time, _ = self.first_event("cal_error", 1, enable_time)
        vpgm_low = None
        if ready_time is not None and error_time is None:
            await Timer(1000, unit="ns")
            vpgm_low = self.macro.vpgm
            for _ in range(1500):
                await Timer(STEP_NS, unit="ns")
                vpgm_low = min(vpgm_low, self.macro.vpgm)
        return {
            "label": label,
            "enable_s": enable_time,
            "ready_s": None if ready_time is None else ready_time - enable_time,
            "code": code,
            "cal_error": error_time is not None,
            "vpgm_low": vpgm_low,
            "trials": self.trials[trials_before:],
        }

    async def disable(self, hold_ns=5000):
        self.dut.enable.value = 0
        await Timer(hold_ns, unit="ns")

    # --------------------------------------------------------------------------
    # Modes
    # --------------------------------------------------------------------------

    async def settled_level(self, label, ready_time, hold_s, bounds=None):
        """Average after ready over hold_s; vpgm at ready within 2% of it."""
        await Timer(int(round(hold_s * 1e9)), unit="ns")
        mean = waveform.average(self.trace, ready_time, ready_time + hold_s)
        at_ready = waveform.value_at(self.trace, ready_time)
        self.checks.expect(abs(at_ready - mean) <= SETTLED_BAND * mean,
                           f"{label}: vpgm at ready {at_ready:.3f} V within 2% of {mean:.3f} V")
        if bounds is not None:
            self.checks.within(mean, bounds, f"{label}: average vpgm")
        return mean

    async def verify_enter(self, label="verify", hold_s=HOLD_S):
        checks = self.checks
        start = self.now_s()
        self.dut.verify.value = 1
        fall = await self.wait_output("ready", 0, 0.5e-6)
        checks.expect(fall is not None, f"{label}: ready falls within 5 cycles of verify")
        rise = await self.wait_output("ready", 1, 2 * VERIFY_TIME_S)
        checks.expect(rise is not None and rise - start <= VERIFY_TIME_S,
                      f"{label}: ready at the verify level within 5 us "
                      f"({None if rise is None else round((rise - start) * 1e6, 3)} us)")
        if rise is None:
            return None
        checks.expect(self.levels["level"] == mm.LEVEL_VERIFY, f"{label}: level 01 at ready")
        low = waveform.minimum(self.trace, start, rise)
        checks.expect(low < DISCHARGED_V, f"{label}: vpgm discharged under 0.5 V ({low:.3f} V)")
        await self.settled_level(label, rise, hold_s, VERIFY_LEVEL_V)
        ripple = waveform.peak_to_peak(self.trace, rise, rise + hold_s)
        checks.expect(ripple <= VERIFY_RIPPLE_V, f"{label}: ripple {ripple * 1e3:.1f} mV")
        checks.expect(self.ready_rises(rise + 1e-9) == [] and self.levels["ready"] == 1,
                      f"{label}: ready held at the verify level")
        return rise

    async def verify_leave(self, label="verify exit"):
        checks = self.checks
        start = self.now_s()
        self.dut.verify.value = 0
        if self.levels["ready"]:
            await self.wait_output("ready", 0, 0.5e-6)
        rise = await self.wait_output("ready", 1, 2 * VERIFY_TIME_S)
        checks.expect(rise is not None and rise - start <= VERIFY_TIME_S,
                      f"{label}: ready at 7.0 V within 5 us "
                      f"({None if rise is None else round((rise - start) * 1e6, 3)} us)")
        if rise is None:
            return None
        checks.expect(self.levels["level"] == mm.LEVEL_REGULATE, f"{label}: level 00 at ready")
        trip = upper_trip(self.macro.params, mm.LEVEL_REGULATE)
        crossed = max(value for time, value in self.trace if start <= time <= rise)
        checks.expect(crossed >= trip, f"{label}: vpgm crossed the 7.0 V trip before ready ({crossed:.3f} V)")
        await self.settled_level(label, rise, 1e-6)
        return rise

    async def pulse(self, label="pulse", width=WIDTH, shape=True):
        """One zap at the given width code; returns the fire pulse."""
        checks = self.checks
        cycles = max(width, 10)
        start = self.now_s()
        self.dut.width.value = width
        self.dut.zap.value = 1
        fall = await self.wait_output("ready", 0, 0.5e-6)
        checks.expect(fall is not None, f"{label}: ready falls within 5 cycles of zap")
        fire_rise = await self.wait_output("fire", 1, 6e-6)
        checks.expect(fire_rise is not None, f"{label}: fire rises")
        if fire_rise is None:
            self.dut.zap.value = 0
            return None
        peak = waveform.value_at(self.trace, fire_rise)
        checks.expect(self.levels["level"] == mm.LEVEL_PLATEAU, f"{label}: level 11 while fire is high")
        fire_fall = await self.wait_output("fire", 0, (cycles + 2) * CLOCK_NS * 1e-9)
        checks.expect(fire_fall is not None, f"{label}: fire falls")
        if fire_fall is None:
            self.dut.zap.value = 0
            return None
        length = fire_fall - fire_rise
        checks.expect(abs(length - cycles * CLOCK_NS * 1e-9) <= STEP_NS * 1e-9,
                      f"{label}: fire high for {cycles} cycles ({length * 1e9:.0f} ns)")
        if shape:
            checks.within(peak, PULSE_PEAK_V, f"{label}: vpgm at fire rise")
            plateau = waveform.average(self.trace, fire_fall - 0.5e-6, fire_fall)
            checks.within(plateau, PULSE_PLATEAU_V, f"{label}: plateau over the last 0.5 us of fire")
            glitch = waveform.time_above(self.trace, mm.REGULATION_V, fire_rise, fire_fall)
            checks.within(glitch, PULSE_GLITCH_S, f"{label}: time above 7.0 V after fire rises")
        ready = await self.wait_output("ready", 1, 2 * PULSE_RETURN_S)
        checks.expect(ready is not None and ready - fire_fall <= PULSE_RETURN_S,
                      f"{label}: ready within 3 us of fire falling "
                      f"({None if ready is None else round((ready - fire_fall) * 1e6, 3)} us)")
        self.dut.zap.value = 0
        if ready is not None:
            checks.expect(self.levels["level"] == mm.LEVEL_REGULATE, f"{label}: level 00 at ready")
            trip = upper_trip(self.macro.params, mm.LEVEL_REGULATE)
            crossed = max(value for time, value in self.trace if fire_fall <= time <= ready)
            checks.expect(crossed >= trip,
                          f"{label}: vpgm crossed the 7.0 V trip after fire fell ({crossed:.3f} V)")
            await self.settled_level(label, ready, 1e-6)
        checks.expect(len(self.fire_pulses(start)) == 1, f"{label}: one fire pulse")
        return fire_rise, fire_fall, ready


def check_lock(checks, params, run):
    """Lowest holding code or the next, ready in time, no cal_error."""
    lowest = lowest_holding(params)
    label = run["label"]
    ready = run["ready_s"]
    checks.dut._log.info("%s: trials %s, code %s, lowest holding %s, ready %s us",
                         label or checks.case, run["trials"], run["code"], lowest,
                         None if ready is None else f"{ready * 1e6:.2f}")
    checks.expect(lowest is not None, f"{label} the part holds at some code")
    checks.expect(not run["cal_error"], f"{label} no cal_error")
    checks.expect(ready is not None and ready <= READY_LIMIT_S,
                  f"{label} ready within 15 us of enable ({ready})")
    if lowest is not None:
        checks.expect(run["code"] in (lowest, lowest + 1),
                      f"{label} locked code {run['code']} is {lowest} or {lowest + 1}")
    checks.expect(run["vpgm_low"] is not None and run["vpgm_low"] >= VPGM_MIN_V,
                  f"{label} vpgm at least 6.8 V at the fuse load after ready ({run['vpgm_low']})")
    checks.expect(level(checks.dut.pump_en) == 1 and level(checks.dut.replica_en) == 0,
                  f"{label} pump on and replica off after ready")


def check_failed_safe(checks, run, bench):
    checks.expect(run["cal_error"], "cal_error raised")
    checks.expect(run["ready_s"] is None, "ready never rises")
    checks.expect(level(checks.dut.pump_en) == 0, "pump_en low")
    checks.expect(level(checks.dut.replica_en) == 0, "replica_en low")
    checks.expect(bench.vpgm_peak < VPGM_MIN_V, f"vpgm never regulates ({bench.vpgm_peak:.3f} V peak)")


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

async def part_case(dut, case, part):
    checks = Checks(dut, case)
    params = load_part(part)
    bench = Bench(dut, mm.Macro(params), checks)
    await bench.start()
    check_lock(checks, params, await bench.calibrate(offset_ns=30))
    bench.finish()


@cocotb.test()
async def nominal_part(dut):
    await part_case(dut, "nominal_part", "nominal")


@cocotb.test()
async def fast_part(dut):
    await part_case(dut, "fast_part", "fast")


@cocotb.test()
async def slow_part(dut):
    await part_case(dut, "slow_part", "slow")


# ------------------------------------------------------------------------------
# Latch and comparator
# ------------------------------------------------------------------------------

@cocotb.test()
async def pulses_20ns(dut):
    checks = Checks(dut, "pulses_20ns")
    params = load_part("nominal")
    macro = PulsedLatchMacro(params)
    bench = Bench(dut, macro, checks)
    await bench.start()
    check_lock(checks, params, await bench.calibrate(offset_ns=30))
    checks.expect(macro.cut_pulses > 0, f"above was cut to 20 ns ({macro.cut_pulses} times)")
    bench.finish()


@cocotb.test()
async def comparator_stuck_high(dut):
    checks = Checks(dut, "comparator_stuck_high")
    bench = Bench(dut, StuckHighMacro(load_part("nominal")), checks)
    await bench.start()
    check_failed_safe(checks, await bench.calibrate(offset_ns=30), bench)
    bench.finish()


@cocotb.test()
async def vref_zero(dut):
    """Both trips move down by the divider ratio times the missing 1.2 V."""
    checks = Checks(dut, "vref_zero")
    nominal = load_part("nominal")
    shift = nominal.divider_ratio * nominal.vref_v
    params = copy_part(nominal, vref_v=0.0, trip_upper_v=nominal.trip_upper_v - shift,
                       trip_lower_v=nominal.trip_lower_v - shift)
    bench = Bench(dut, mm.Macro(params), checks)
    await bench.start()
    check_failed_safe(checks, await bench.calibrate(offset_ns=30), bench)
    bench.finish()


@cocotb.test()
async def latch_set_at_power_up(dut):
    checks = Checks(dut, "latch_set_at_power_up")
    params = load_part("nominal")
    macro = mm.Macro(params)
    macro.reached = True
    bench = Bench(dut, macro, checks)
    checks.expect(macro.reached, "latch set before reset")
    await bench.start()
    check_lock(checks, params, await bench.calibrate(offset_ns=30))
    bench.finish()


# ------------------------------------------------------------------------------
# Enable
# ------------------------------------------------------------------------------

@cocotb.test()
async def second_enable(dut):
    checks = Checks(dut, "second_enable")
    params = load_part("nominal")
    bench = Bench(dut, mm.Macro(params), checks)
    await bench.start()
    check_lock(checks, params, await bench.calibrate(offset_ns=30, label="first enable"))

    dut.enable.value = 0
    await Timer(300, unit="ns")
    checks.expect(level(dut.ready) == 0 and level(dut.pump_en) == 0,
                  "ready and pump_en low 300 ns after enable falls")
    await Timer(700, unit="ns")
    check_lock(checks, params, await bench.calibrate(offset_ns=30, label="second enable"))
    bench.finish()


@cocotb.test()
async def enable_offsets(dut):
    checks = Checks(dut, "enable_offsets")
    params = load_part("nominal")
    bench = Bench(dut, mm.Macro(params), checks)
    await bench.start()
    for offset in range(0, CLOCK_NS, CLOCK_NS // 10):
        bench.macro = mm.Macro(params)
        check_lock(checks, params, await bench.calibrate(offset_ns=offset, label=f"offset {offset} ns"))
        await bench.disable()
    bench.finish()


@cocotb.test()
async def clock_stopped(dut):
    """The clock stops in its low phase during the precharge and enable falls
    20 ns later."""
    checks = Checks(dut, "clock_stopped")
    params = load_part("nominal")
    bench = Bench(dut, mm.Macro(params), checks)
    await bench.start()
    await bench.edge_offset(30)
    dut.enable.value = 1
    await Timer(2000, unit="ns")
    await bench.edge_offset(60)
    checks.expect(level(dut.pump_en) == 1 and level(dut.replica_en) == 1,
                  "pump_en and replica_en high before the stop")
    bench.clock.stop()
    dut.clk.value = 0
    await Timer(20, unit="ns")
    dut.enable.value = 0
    await Timer(5, unit="ns")
    checks.expect(level(dut.pump_en) == 0, "pump_en low 5 ns after enable falls")
    checks.expect(level(dut.replica_en) == 0, "replica_en low 5 ns after enable falls")
    await Timer(10000, unit="ns")
    checks.expect(level(dut.pump_en) == 0 and level(dut.replica_en) == 0,
                  "pump_en and replica_en still low 10 us later")
    bench.finish()


# ------------------------------------------------------------------------------
# Trial resolution
# ------------------------------------------------------------------------------

@cocotb.test()
async def code_short_of_replica(dut):
    """The replica is set so that the code below the nominal part's lowest
    holding code falls 1 uA short of it and of the divider (116.3 uA, down
    from 123.5 uA)."""
    checks = Checks(dut, "code_short_of_replica")
    nominal = load_part("nominal")
    boundary = lowest_holding(nominal)
    if boundary is None or boundary == 0:
        checks.expect(False, f"nominal part has a code below its lowest holding code ({boundary})")
        checks.report()
        return
    params = mm.with_deficit(nominal, boundary - 1, SHORTFALL_A)
    checks.expect(lowest_holding(params) == boundary,
                  f"lowest holding code stays {boundary} ({lowest_holding(params)})")
    bench = Bench(dut, mm.Macro(params), checks)
    await bench.start()
    run = await bench.calibrate(offset_ns=30)
    check_lock(checks, params, run)
    short = [passed for code, passed in run["trials"] if code == boundary - 1]
    checks.expect(short == [False], f"code {boundary - 1} tried once and failed ({short})")
    bench.finish()


# ------------------------------------------------------------------------------
# Modes at each part
# ------------------------------------------------------------------------------

async def calibrated_bench(dut, case, part="nominal", macro_class=mm.Macro):
    checks = Checks(dut, case)
    params = load_part(part)
    bench = Bench(dut, macro_class(params), checks)
    await bench.start()
    run = await bench.calibrate(offset_ns=30)
    checks.expect(run["ready_s"] is not None and not run["cal_error"], "calibrated")
    return checks, bench


async def verify_case(dut, case, part):
    checks, bench = await calibrated_bench(dut, case, part)
    if await bench.verify_enter() is not None:
        await bench.verify_leave()
    bench.finish()


async def pulse_case(dut, case, part):
    checks, bench = await calibrated_bench(dut, case, part)
    await bench.pulse()
    bench.finish()


@cocotb.test()
async def verify_nominal(dut):
    await verify_case(dut, "verify_nominal", "nominal")


@cocotb.test()
async def verify_fast(dut):
    await verify_case(dut, "verify_fast", "fast")


@cocotb.test()
async def verify_slow(dut):
    await verify_case(dut, "verify_slow", "slow")


@cocotb.test()
async def pulse_nominal(dut):
    await pulse_case(dut, "pulse_nominal", "nominal")


@cocotb.test()
async def pulse_fast(dut):
    await pulse_case(dut, "pulse_fast", "fast")


@cocotb.test()
async def pulse_slow(dut):
    await pulse_case(dut, "pulse_slow", "slow")


# ------------------------------------------------------------------------------
# Mode changes
# ------------------------------------------------------------------------------

@cocotb.test()
async def fire_clock_stopped(dut):
    """The clock stops in its low phase 0.5 us into fire and enable falls
    20 ns later."""
    checks, bench = await calibrated_bench(dut, "fire_clock_stopped")
    dut.zap.value = 1
    rise = await bench.wait_output("fire", 1, 6e-6)
    checks.expect(rise is not None, "fire rises")
    await Timer(500, unit="ns")
    await bench.edge_offset(60)
    checks.expect(level(dut.fire) == 1 and level(dut.pump_en) == 1, "fire and pump_en high before the stop")
    bench.clock.stop()
    dut.clk.value = 0
    await Timer(20, unit="ns")
    dut.enable.value = 0
    await Timer(5, unit="ns")
    for name in ("fire", "ready", "pump_en", "replica_en"):
        checks.expect(level(getattr(dut, name)) == 0, f"{name} low 5 ns after enable falls")
    await Timer(10000, unit="ns")
    checks.expect(all(level(getattr(dut, name)) == 0 for name in ("fire", "ready", "pump_en", "replica_en")),
                  "fire, ready, pump_en and replica_en still low 10 us later")
    checks.expect(bench.load_a == 0.0, "no fuse current with fire low")
    bench.finish()


@cocotb.test()
async def ready_clock_stopped(dut):
    """The clock stops in its low phase at the verify level and enable falls
    20 ns later."""
    checks, bench = await calibrated_bench(dut, "ready_clock_stopped")
    await bench.verify_enter(hold_s=0.5e-6)
    await bench.edge_offset(60)
    checks.expect(level(dut.ready) == 1, "ready high before the stop")
    bench.clock.stop()
    dut.clk.value = 0
    await Timer(20, unit="ns")
    dut.enable.value = 0
    await Timer(5, unit="ns")
    checks.expect(level(dut.ready) == 0 and level(dut.pump_en) == 0,
                  "ready and pump_en low 5 ns after enable falls")
    await Timer(10000, unit="ns")
    checks.expect(level(dut.ready) == 0 and level(dut.pump_en) == 0,
                  "ready and pump_en still low 10 us later")
    bench.finish()


@cocotb.test()
async def verify_latch_set(dut):
    """verify rises while the latch still holds a crossing of 7.0 V."""
    checks, bench = await calibrated_bench(dut, "verify_latch_set")
    start = bench.now_s()
    while not bench.macro.reached and bench.now_s() - start < 2e-6:
        await Timer(STEP_NS, unit="ns")
    checks.expect(bench.macro.reached, "latch set as verify rises")
    if await bench.verify_enter() is not None:
        await bench.verify_leave()
    bench.finish()


@cocotb.test()
async def pulse_return(dut):
    """ready comes back only after a fresh crossing of 7.0 V, not on the
    plateau, even with the latch set when zap rises."""
    checks, bench = await calibrated_bench(dut, "pulse_return")
    start = bench.now_s()
    while not bench.macro.reached and bench.now_s() - start < 2e-6:
        await Timer(STEP_NS, unit="ns")
    checks.expect(bench.macro.reached, "latch set as zap rises")
    result = await bench.pulse()
    if result is not None and result[2] is not None:
        fire_fall, ready = result[1], result[2]
        low = waveform.minimum(bench.trace, fire_fall, ready)
        checks.expect(low < upper_trip(bench.macro.params, mm.LEVEL_REGULATE) * (1 - SETTLED_BAND),
                      f"vpgm left the 2% band after fire ({low:.3f} V), so the return is exercised")
    bench.finish()


@cocotb.test()
async def verify_exit_above(dut):
    """verify falls at a sweep of phases until above is high at the edge that
    switches the tap to 7.0 V, with the latch seeing 20 ns of each pulse."""
    checks, bench = await calibrated_bench(dut, "verify_exit_above", macro_class=PulsedLatchMacro)
    hits = 0
    attempts = 0
    for delay in range(0, 120, 11):
        if await bench.verify_enter(label=f"entry {attempts}", hold_s=0.5e-6) is None:
            break
        start = bench.now_s()
        while bench.macro.above and bench.now_s() - start < 1e-6:
            await Timer(STEP_NS, unit="ns")
        while not bench.macro.above and bench.now_s() - start < 2e-6:
            await Timer(STEP_NS, unit="ns")
        await Timer(delay + 1, unit="ns")
        changes_before = len(bench.level_changes)
        await bench.verify_leave(label=f"exit {attempts}")
        attempts += 1
        switches = [change for change in bench.level_changes[changes_before:]
                    if change[1] == mm.LEVEL_VERIFY and change[2] == mm.LEVEL_REGULATE]
        checks.expect(len(switches) == 1, f"exit {attempts}: one switch to 7.0 V")
        if switches and switches[0][3]:
            hits += 1
            if hits >= 2:
                break
    checks.expect(hits > 0, f"above high at the switching edge in {hits} of {attempts} exits")
    checks.expect(bench.macro.cut_pulses > 0, f"above was cut to 20 ns ({bench.macro.cut_pulses} times)")
    bench.finish()


@cocotb.test()
async def verify_fall_in_entry(dut):
    """verify falls 0.5 us into its entry: the entry completes, verify is read
    again, and ready returns at 7.0 V only."""
    checks, bench = await calibrated_bench(dut, "verify_fall_in_entry")
    start = bench.now_s()
    dut.verify.value = 1
    await Timer(500, unit="ns")
    dut.verify.value = 0
    checks.expect(bench.levels["ready"] == 0, "ready low during the entry")
    rise = await bench.wait_output("ready", 1, 12e-6)
    checks.expect(rise is not None, "ready returns")
    if rise is not None:
        checks.expect(bench.levels["level"] == mm.LEVEL_REGULATE, "level 00 at ready")
        rises = bench.ready_rises(start)
        checks.expect(len(rises) == 1 and abs(rises[0] - rise) <= STEP_NS * 1e-9,
                      f"ready rose once, at 7.0 V ({len(rises)} rises)")
        visited = [change[2] for change in bench.level_changes if change[0] >= start]
        checks.expect(visited == [mm.LEVEL_VERIFY, mm.LEVEL_REGULATE],
                      f"levels 01 then 00 after verify ({visited})")
        await bench.settled_level("return", rise, 1e-6)
    checks.expect(bench.levels["cal_error"] == 0, "no cal_error")
    bench.finish()


@cocotb.test()
async def zap_ignored(dut):
    """A zap before ready and a zap during verify give no pulse, a zap held
    from verify into 7.0 V gives none either, and a fresh zap then gives one."""
    checks = Checks(dut, "zap_ignored")
    params = load_part("nominal")
    bench = Bench(dut, mm.Macro(params), checks)
    await bench.start()

    async def early_zap():
        await Timer(4000, unit="ns")
        dut.zap.value = 1
        await Timer(1000, unit="ns")
        dut.zap.value = 0

    early = cocotb.start_soon(early_zap())
    run = await bench.calibrate(offset_ns=30)
    await early
    check_lock(checks, params, run)
    checks.expect(bench.fire_pulses(0.0) == [], "no fire from a zap before ready")

    if await bench.verify_enter() is not None:
        dut.zap.value = 1
        await Timer(1000, unit="ns")
        dut.zap.value = 0
        await Timer(500, unit="ns")
        checks.expect(bench.fire_pulses(0.0) == [] and bench.levels["level"] == mm.LEVEL_VERIFY
                      and bench.levels["ready"] == 1, "no fire from a zap during verify")
        dut.zap.value = 1
        await bench.verify_leave()
        await Timer(2000, unit="ns")
        checks.expect(bench.fire_pulses(0.0) == [], "no fire from a zap held from verify")
        dut.zap.value = 0
        await Timer(500, unit="ns")
    await bench.pulse(label="fresh zap")
    bench.finish()


@cocotb.test()
async def second_zap(dut):
    """zap falls and rises again while fire is high."""
    checks, bench = await calibrated_bench(dut, "second_zap")
    start = bench.now_s()
    dut.zap.value = 1
    rise = await bench.wait_output("fire", 1, 6e-6)
    checks.expect(rise is not None, "fire rises")
    await Timer(300, unit="ns")
    dut.zap.value = 0
    await Timer(300, unit="ns")
    dut.zap.value = 1
    await Timer(300, unit="ns")
    dut.zap.value = 0
    ready = await bench.wait_output("ready", 1, 8e-6)
    checks.expect(ready is not None, "ready returns after the pulse")
    await Timer(5000, unit="ns")
    pulses = bench.fire_pulses(start)
    checks.expect(len(pulses) == 1, f"one fire pulse ({len(pulses)})")
    if pulses and pulses[0][1] is not None:
        length = pulses[0][1] - pulses[0][0]
        checks.expect(abs(length - WIDTH * CLOCK_NS * 1e-9) <= STEP_NS * 1e-9,
                      f"fire high for {WIDTH} cycles ({length * 1e9:.0f} ns)")
    bench.finish()


@cocotb.test()
async def width_zero(dut):
    """Width code 0 counts as 10 cycles."""
    checks, bench = await calibrated_bench(dut, "width_zero")
    await bench.pulse(label="width 0", width=0, shape=False)
    bench.finish()


# ------------------------------------------------------------------------------
# Mode repairs of the review of the modes as built (N1, N2, N3, N5)
# ------------------------------------------------------------------------------

GATED_OUTPUTS  = ("fire", "ready", "pump_en", "replica_en")
ENABLE_LOW_NS  = 50
OVERLOAD_A     = 300e-6
REGULATE_S     = 10e-6
OVERLOAD_LIMIT = 5e-6        # 40-cycle timeout, two cycles of clear, synchroniser and FAILED


def edge_times(bench, name, rising, after_s):
    return [time for time, rise in waveform.edges(bench.events, name) if rise == rising and time >= after_s]


@cocotb.test()
async def verify_from_enable(dut):
    """N1: verify is raised with enable and held through the calibration. The
    lock goes straight to the verify entry, so ready never rises at level 00
    while verify is high, and rises first at the verify level."""
    checks = Checks(dut, "verify_from_enable")
    params = load_part("nominal")
    bench = Bench(dut, mm.Macro(params), checks)
    await bench.start()
    await bench.edge_offset(30)
    start = bench.now_s()
    dut.verify.value = 1
    dut.enable.value = 1
    rise = await bench.wait_output("ready", 1, READY_LIMIT_S + VERIFY_TIME_S)
    checks.expect(rise is not None and rise - start <= READY_LIMIT_S + VERIFY_TIME_S,
                  f"ready within 20 us of enable ({None if rise is None else round((rise - start) * 1e6, 3)} us)")
    while rise is not None and bench.levels["ready"] and bench.now_s() - rise < HOLD_S:
        await Timer(STEP_NS, unit="ns")
    at_7v = [round(time * 1e6, 3) for time, tap in bench.ready_levels if tap != mm.LEVEL_VERIFY]
    checks.expect(at_7v == [], f"ready never rose at level 00 while verify was high (rises at {at_7v} us)")
    checks.expect(bench.levels["ready"] == 1 and bench.levels["level"] == mm.LEVEL_VERIFY,
                  "ready held at the verify level")
    if rise is not None:
        low = waveform.minimum(bench.trace, rise - 3e-6, rise)
        checks.expect(low < DISCHARGED_V, f"vpgm discharged under 0.5 V before ready ({low:.3f} V)")
        mean = waveform.average(bench.trace, rise, rise + HOLD_S)
        checks.within(mean, VERIFY_LEVEL_V, "average vpgm at the verify level")
        await bench.verify_leave()
    checks.expect(bench.levels["cal_error"] == 0, "no cal_error")
    bench.finish()


async def enable_low_pulse(bench, checks, label):
    """Drops enable for 50 ns and checks the gated outputs 5 ns after the fall
    and 5 ns after the return. Returns the time of the return."""
    dut = bench.dut
    dut.enable.value = 0
    await Timer(5, unit="ns")
    for name in GATED_OUTPUTS:
        checks.expect(level(getattr(dut, name)) == 0, f"{label}: {name} low 5 ns after enable falls")
    await Timer(ENABLE_LOW_NS - 5, unit="ns")
    dut.enable.value = 1
    back = bench.now_s()
    await Timer(5, unit="ns")
    for name in GATED_OUTPUTS:
        checks.expect(level(getattr(dut, name)) == 0, f"{label}: {name} still low 5 ns after enable returns")
    return back


@cocotb.test()
async def enable_pulse(dut):
    """N2: enable falls for 50 ns during fire, between two clock edges with
    the clock running, then with the clock stopped. fire, ready, pump_en and
    replica_en fall with the pin and do not come back with it; the pin's
    return starts a new pass, whose pump_en rises at the third edge after it."""
    checks, bench = await calibrated_bench(dut, "enable_pulse")

    # Clock running: the pulse lies 20 to 70 ns after an edge
    dut.zap.value = 1
    fire = await bench.wait_output("fire", 1, 6e-6)
    checks.expect(fire is not None, "running: fire rises")
    await Timer(500, unit="ns")
    await bench.edge_offset(20)
    checks.expect(level(dut.fire) == 1 and level(dut.pump_en) == 1, "running: fire and pump_en high before the pulse")
    fall = bench.now_s()
    back = await enable_low_pulse(bench, checks, "running")
    pump = await bench.wait_output("pump_en", 1, 1e-6)
    delay = None if pump is None else pump - back
    checks.expect(delay is not None and 2 * CLOCK_NS * 1e-9 <= delay <= 3 * CLOCK_NS * 1e-9,
                  f"running: pump_en back only with the new pass, 200 to 300 ns after enable returns "
                  f"({None if delay is None else round(delay * 1e9)} ns)")
    ready = await bench.wait_output("ready", 1, READY_LIMIT_S)
    checks.expect(ready is not None and ready - back <= READY_LIMIT_S and bench.levels["cal_error"] == 0,
                  "running: the new pass calibrates")
    checks.expect(bench.fire_pulses(fall) == [], "running: no fire after the pulse, zap still high")
    dut.zap.value = 0
    await Timer(1000, unit="ns")

    # Clock stopped in its low phase 0.5 us into fire, the pulse 20 ns later
    dut.zap.value = 1
    fire = await bench.wait_output("fire", 1, 6e-6)
    checks.expect(fire is not None, "stopped: fire rises")
    await Timer(500, unit="ns")
    await bench.edge_offset(60)
    checks.expect(level(dut.fire) == 1 and level(dut.pump_en) == 1, "stopped: fire and pump_en high before the stop")
    bench.clock.stop()
    dut.clk.value = 0
    await Timer(20, unit="ns")
    fall = bench.now_s()
    await enable_low_pulse(bench, checks, "stopped")
    await Timer(10000, unit="ns")
    checks.expect(all(level(getattr(dut, name)) == 0 for name in GATED_OUTPUTS),
                  "stopped: fire, ready, pump_en and replica_en still low 10 us later")
    checks.expect(bench.fire_pulses(fall) == [] and bench.load_a == 0.0, "stopped: no fire and no fuse current")

    # The clock restarts on the bench's own phase: a new pass, with no fire
    await Timer((-int(cocotb.utils.get_sim_time(unit="ns"))) % CLOCK_NS, unit="ns")
    restart = bench.now_s()
    bench.clock.start(start_high=True)
    pump = await bench.wait_output("pump_en", 1, 1e-6)
    delay = None if pump is None else pump - restart
    checks.expect(delay is not None and 2 * CLOCK_NS * 1e-9 <= delay <= 3 * CLOCK_NS * 1e-9,
                  f"stopped: pump_en back with the new pass at the third edge after the restart "
                  f"({None if delay is None else round(delay * 1e9)} ns)")
    ready = await bench.wait_output("ready", 1, READY_LIMIT_S)
    checks.expect(ready is not None and bench.levels["cal_error"] == 0, "stopped: the new pass calibrates")
    checks.expect(bench.fire_pulses(fall) == [], "stopped: no fire after the pulse, zap still high")
    dut.zap.value = 0
    bench.finish()


@cocotb.test()
async def zap_before_ready(dut):
    """N3: zap rises 70 ns (within the last cycle) and 170 ns (within the
    cycle before) ahead of ready and stays high: no pulse. A zap 30 ns after
    ready gives one. Each pass repeats a reference pass, so ready comes at
    the same time after enable."""
    checks = Checks(dut, "zap_before_ready")
    params = load_part("nominal")
    bench = Bench(dut, mm.Macro(params), checks)
    await bench.start()
    reference = await bench.calibrate(offset_ns=30, label="reference")
    check_lock(checks, params, reference)
    await bench.disable()
    if reference["ready_s"] is None:
        bench.finish()
        return
    ready_ns = int(round(reference["ready_s"] * 1e9))

    async def zap_at(delay_ns):
        await Timer(delay_ns, unit="ns")
        dut.zap.value = 1

    for lead_ns in (70, 170, -30):
        label = f"zap {lead_ns} ns before ready" if lead_ns > 0 else f"zap {-lead_ns} ns after ready"
        bench.macro = mm.Macro(params)
        now = int(cocotb.utils.get_sim_time(unit="ns"))
        enable_ns = now + (-now) % CLOCK_NS + 30
        zapper = cocotb.start_soon(zap_at(enable_ns - now + ready_ns - lead_ns))
        run = await bench.calibrate(offset_ns=30, label=label)
        await zapper
        checks.expect(run["ready_s"] is not None and abs(run["ready_s"] - reference["ready_s"]) <= STEP_NS * 1e-9,
                      f"{label}: ready at the reference time ({run['ready_s']}, {reference['ready_s']})")
        pulses = bench.fire_pulses(run["enable_s"])
        if lead_ns > 0:
            checks.expect(pulses == [], f"{label}: no fire ({len(pulses)} pulses)")
            checks.expect(bench.levels["ready"] == 1 and bench.levels["level"] == mm.LEVEL_REGULATE,
                          f"{label}: ready held at 7.0 V")
        else:
            await bench.wait_output("ready", 1, 2 * PULSE_RETURN_S)
            pulses = bench.fire_pulses(run["enable_s"])
            checks.expect(len(pulses) == 1, f"{label}: one fire pulse ({len(pulses)})")
        dut.zap.value = 0
        await Timer(500, unit="ns")
        checks.expect(bench.levels["cal_error"] == 0, f"{label}: no cal_error")
        await bench.disable()
    bench.finish()


async def overload(bench, checks, label, attribute):
    """Raises the platform's load to 300 uA and checks that ready falls with
    cal_error and pump_en drops, within the timeout."""
    step = bench.now_s()
    setattr(bench, attribute, OVERLOAD_A)
    fall = await bench.wait_output("ready", 0, 2 * OVERLOAD_LIMIT)
    delay = None if fall is None else fall - step
    checks.expect(delay is not None and delay <= OVERLOAD_LIMIT,
                  f"{label}: ready falls within 5 us of the step "
                  f"({None if delay is None else round(delay * 1e6, 3)} us)")
    error, _ = bench.first_event("cal_error", 1, step)
    checks.expect(error is not None and fall is not None and abs(error - fall) <= 2.5 * STEP_NS * 1e-9,
                  f"{label}: cal_error rises as ready falls ({error}, {fall})")
    await Timer(1000, unit="ns")
    checks.expect(bench.levels["pump_en"] == 0 and bench.levels["replica_en"] == 0
                  and bench.levels["fire"] == 0 and bench.levels["ready"] == 0
                  and bench.levels["cal_error"] == 1, f"{label}: pump_en low, ready low, cal_error high")
    if fall is not None:
        trip = upper_trip(bench.macro.params, bench.levels["level"])
        crossed = [time for time, value in bench.trace if step <= time <= fall and value >= trip]
        last = crossed[-1] if crossed else step
        bench.dut._log.info("%s: load step at %.3f us, last crossing %.3f us, ready falls %.3f us, "
                            "vpgm %.3f V", label, step * 1e6, last * 1e6, fall * 1e6,
                            waveform.value_at(bench.trace, fall))
    setattr(bench, attribute, FUSE_LOAD_A if attribute == "fuse_load_a" else READ_LOAD_A)


@cocotb.test()
async def overload_after_ready(dut):
    """N5: 10 us at the fuse's 100 uA with the latch re-armed after every
    crossing and ready held, then the fuse load raised to 300 uA: ready
    falls, cal_error rises and pump_en drops. The same at the verify level
    after a new enable, from 20 to 300 uA."""
    checks, bench = await calibrated_bench(dut, "overload_after_ready")
    start = bench.now_s()
    await Timer(int(REGULATE_S * 1e9), unit="ns")
    rearms = len(edge_times(bench, "reached_clear", True, start))
    checks.expect(rearms >= 10, f"latch re-armed in regulation ({rearms} clears in 10 us)")
    checks.expect(edge_times(bench, "ready", False, start) == [] and bench.levels["cal_error"] == 0,
                  "ready held and no cal_error over 10 us at the fuse load")
    low = waveform.minimum(bench.trace, start, bench.now_s())
    checks.expect(low >= VPGM_MIN_V, f"vpgm at least 6.8 V over 10 us at the fuse load ({low:.3f} V)")
    await overload(bench, checks, "7.0 V", "fuse_load_a")

    await bench.disable()
    bench.macro = mm.Macro(bench.macro.params)
    run = await bench.calibrate(offset_ns=30, label="second enable")
    checks.expect(run["ready_s"] is not None and not run["cal_error"], "second enable calibrates")
    if await bench.verify_enter(hold_s=1e-6) is not None:
        await overload(bench, checks, "verify", "read_load_a")
    bench.finish()
