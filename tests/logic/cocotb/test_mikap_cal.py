# ==============================================================================
# test_mikap_cal.py : mikap_cal against the Mikap macro model
# ==============================================================================

import json
import os
import sys
from pathlib import Path

import cocotb
import cocotb.utils
from cocotb.clock import Clock
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from model import mikap_model as mm  # noqa: E402

PARTS_FILE    = ROOT / "tests" / "cases" / "logic_bench_parts.json"
RESULTS_FILE  = Path(os.environ.get("MIKAP_RESULTS", "logic_bench_results.jsonl"))

CLOCK_NS      = 100
STEP_NS       = 2
RESET_NS      = 275
FUSE_LOAD_A   = 100e-6
READY_LIMIT_S = 15e-6
VPGM_MIN_V    = 6.8
PULSE_S       = 20e-9
SHORTFALL_A   = 1e-6

LOOK_STATE    = 5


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


# ------------------------------------------------------------------------------
# Comparator faults
# ------------------------------------------------------------------------------

class StuckHighMacro(mm.Macro):
    """Comparator output stuck high from power-up."""

    def __init__(self, params, vpgm_v=0.0):
        super().__init__(params, vpgm_v)
        self.above = True

    def _substep(self, step, code, pump_en, replica_en, reached_clear, load_a):
        self.above = True
        super()._substep(step, code, pump_en, replica_en, reached_clear, load_a)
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

    def _substep(self, step, code, pump_en, replica_en, reached_clear, load_a):
        was_above = self.above
        super()._substep(step, code, pump_en, replica_en, reached_clear, load_a)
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

    def report(self):
        line = f"{self.case}_failures = {self.failures}"
        print(line, flush=True)
        with open(RESULTS_FILE, "a") as handle:
            handle.write(json.dumps({"case": self.case, "failures": self.failures}) + "\n")


def level(signal):
    """Integer value of an output, or None while it is unknown."""
    value = signal.value
    return int(value) if value.is_resolvable else None


class Bench:
    """Clock, reset and the macro model stepped beside the logic."""

    def __init__(self, dut, macro, checks):
        self.dut = dut
        self.macro = macro
        self.checks = checks
        self.clock = Clock(dut.clk, CLOCK_NS, unit="ns")
        self.load_a = 0.0
        self.unknown_seen = False
        self.events = []
        self.trials = []
        self.vpgm_peak = 0.0
        self.ready_level = 0
        self.cal_error_level = 0

    def now_s(self):
        return cocotb.utils.get_sim_time(unit="ns") * 1e-9

    async def start(self):
        self.dut.rst_n.value = 0
        self.dut.enable.value = 0
        self.dut.reached.value = int(self.macro.reached)
        self.clock.start(start_high=True)
        self.stepper = cocotb.start_soon(self.step_loop())
        await Timer(RESET_NS, unit="ns")
        self.dut.rst_n.value = 1

    async def step_loop(self):
        dut = self.dut
        look_code = None
        look_result = None
        while True:
            await Timer(STEP_NS, unit="ns")
            levels = [level(dut.code), level(dut.pump_en), level(dut.replica_en),
                      level(dut.reached_clear), level(dut.ready), level(dut.cal_error)]
            if None in levels:
                if not self.unknown_seen and dut.rst_n.value == 1:
                    self.checks.expect(False, f"output unknown at {self.now_s() * 1e6:.3f} us")
                    self.unknown_seen = True
                levels = [0 if item is None else item for item in levels]
            code, pump_en, replica_en, reached_clear, ready, cal_error = levels

            # fuse load follows ready, as the trim platform applies it
            self.load_a = FUSE_LOAD_A if ready else 0.0
            self.macro.advance(STEP_NS * 1e-9, code, pump_en, replica_en, reached_clear, self.load_a)
            dut.reached.value = int(self.macro.reached)
            self.vpgm_peak = max(self.vpgm_peak, self.macro.vpgm)

            if ready != self.ready_level:
                self.events.append(("ready", ready, self.now_s(), code))
                self.ready_level = ready
            if cal_error != self.cal_error_level:
                self.events.append(("cal_error", cal_error, self.now_s(), code))
                self.cal_error_level = cal_error

            # trial record from the sequencer's own state
            state = level(dut.state)
            result = level(dut.result)
            if state == LOOK_STATE:
                look_code, look_result = code, result
            elif look_code is not None:
                self.trials.append((look_code, result == look_result))
                look_code = None

    async def edge_offset(self, offset_ns):
        """Wait for the next rising clock edge plus offset_ns."""
        now = int(cocotb.utils.get_sim_time(unit="ns"))
        wait = (-now) % CLOCK_NS + offset_ns
        if wait == 0:
            wait = CLOCK_NS
        await Timer(wait, unit="ns")

    def first_event(self, name, value, after_s):
        for event, level_, time, code in self.events:
            if event == name and level_ == value and time >= after_s:
                return time, code
        return None, None

    async def calibrate(self, offset_ns=0, label=""):
        """Raise enable at an offset after a clock edge and wait for ready or
        cal_error, then 3 us of regulation at the fuse load."""
        await self.edge_offset(offset_ns)
        enable_time = self.now_s()
        trials_before = len(self.trials)
        self.dut.enable.value = 1
        while self.now_s() - enable_time < 20e-6:
            await Timer(100, unit="ns")
            if self.ready_level or self.cal_error_level:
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
    checks.report()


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
    checks.report()


@cocotb.test()
async def comparator_stuck_high(dut):
    checks = Checks(dut, "comparator_stuck_high")
    bench = Bench(dut, StuckHighMacro(load_part("nominal")), checks)
    await bench.start()
    check_failed_safe(checks, await bench.calibrate(offset_ns=30), bench)
    checks.report()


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
    checks.report()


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
    checks.report()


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
    checks.report()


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
    checks.report()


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
    checks.report()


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
    checks.report()
