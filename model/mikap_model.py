# ==============================================================================
# mikap_model.py : Mikap pump, regulation and calibration model
# ==============================================================================

import math
from dataclasses import dataclass, field

# ------------------------------------------------------------------------------
# Design constants
# ------------------------------------------------------------------------------

STAGES            = 4
LOAD_CAPACITANCE  = 50e-12     # F on vpgm
CLOCK_PERIOD      = 100e-9     # s, 10 MHz bench clock
REGULATION_V      = 7.0
SUBSTEP           = 0.5e-9     # s, longest step of the macro

# mikap_cal parameters
PRECHECK_CYCLES   = 10
RECHARGE_TIMEOUT  = 40
HOLD_CYCLES       = 8
LOOK_CYCLES       = 5
LOCK_CYCLES       = 8
CLEAR_SETTLE      = 2
DISCHARGE_CYCLES  = 10
FIRE_MIN_CYCLES   = 10

# Divider taps, units from ground of 385, by level; trial (with level 00)
# selects the 7.1 V tap
LEVEL_REGULATE    = 0b00     # 7.00 V
LEVEL_VERIFY      = 0b01     # 5.02 V
LEVEL_PEAK        = 0b10     # 8.25 V
LEVEL_PLATEAU     = 0b11     # 6.79 V
DIVIDER_UNITS     = 385
TAP_UNITS         = {LEVEL_REGULATE: 66, LEVEL_VERIFY: 92, LEVEL_PEAK: 56, LEVEL_PLATEAU: 68}
TRIAL_UNITS       = 65
OVERVOLTAGE_PEAK_RATIO = 1.11   # level-10 stop over the regulation stop


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    vcc_v: float
    frequency_hz: list
    capacitance_f: float                  # stage capacitance, both branches
    alpha: float = 1.0                    # plate swing reaching the pump node
    drive_drop_v: float = 0.0             # V_drive, lost by the final drivers
    vin_drop_v: float = 0.0               # enable switch drop
    diode_v: float = 0.0                  # Vd at reference_current_a
    diode_resistance_ohm: float = 0.0     # slope of Vd against output current
    reference_current_a: float = 100e-6
    stages: int = STAGES
    load_capacitance_f: float = LOAD_CAPACITANCE
    trip_upper_v: float = 7.01
    trip_lower_v: float = 6.99
    latency_rise_s: float = 0.0
    latency_fall_s: float = 0.0
    divider_current_a: float = 0.0        # at REGULATION_V
    replica_current_a: float = 120e-6     # at REGULATION_V
    overvoltage_v: float = 8.1
    overvoltage_peak_v: object = None     # stop while level is 10; None takes OVERVOLTAGE_PEAK_RATIO
    discharge_resistance_ohm: float = 6.8e3
    noise_vpgm_v: float = 0.0
    vref_v: float = 1.2
    divider_ratio: float = REGULATION_V / 1.2   # vpgm over fb; the block bench prints fb over vpgm
    fit: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.overvoltage_peak_v is None:
            self.overvoltage_peak_v = OVERVOLTAGE_PEAK_RATIO * self.overvoltage_v

    # --------------------------------------------------------------------------
    # Construction from bench figures
    # --------------------------------------------------------------------------

    @classmethod
    def from_figures(cls, vcc, pump_figures, block_figures, noise_figures=None):
        pump = fit_pump(vcc, pump_figures)
        frequencies = [float(value) for value in block_figures["frequency_hz"]]
        if len(frequencies) != 16:
            raise ValueError("need 16 oscillator frequencies, got %d" % len(frequencies))
        for value in frequencies:
            if not (value > 0 and math.isfinite(value)):
                raise ValueError("oscillator frequency %r is not a positive number" % value)
        noise = noise_figures or {}
        return cls(
            vcc_v                = float(vcc),
            frequency_hz         = frequencies,
            capacitance_f        = pump["capacitance_f"],
            alpha                = pump["alpha"],
            drive_drop_v         = pump["drive_drop_v"],
            vin_drop_v           = pump["vin_drop_v"],
            diode_v              = pump["diode_v"],
            diode_resistance_ohm = pump["diode_resistance_ohm"],
            reference_current_a  = pump["reference_current_a"],
            trip_upper_v         = float(block_figures["trip_upper_v"]),
            trip_lower_v         = float(block_figures["trip_lower_v"]),
            latency_rise_s       = float(block_figures["latency_rise_s"]),
            latency_fall_s       = float(block_figures["latency_fall_s"]),
            divider_current_a    = float(block_figures["divider_current_a"]),
            replica_current_a    = float(block_figures["replica_current_a"]),
            overvoltage_v        = float(block_figures.get("overvoltage_v", 8.1)),
            noise_vpgm_v         = float(noise.get("noise_vpgm_v", 0.0)),
            vref_v               = float(block_figures.get("vref_v", 1.2)),
            divider_ratio        = 1.0 / float(block_figures.get("divider_ratio", 1.2 / REGULATION_V)),
            fit                  = pump,
        )

    # --------------------------------------------------------------------------
    # Comparator figures
    # --------------------------------------------------------------------------

    @property
    def hysteresis_v(self):
        return self.trip_upper_v - self.trip_lower_v

    @property
    def trip_centre_v(self):
        return 0.5 * (self.trip_upper_v + self.trip_lower_v)

    @property
    def offset_v(self):
        """Comparator offset at its input, centre of the trips against vref."""
        return self.trip_centre_v / self.divider_ratio - self.vref_v


# ------------------------------------------------------------------------------
# Pump law
# ------------------------------------------------------------------------------
# V_oc = Vin + N Vphi - (N+1) Vd, Vphi = alpha vcc - V_drive, and the stage
# parasitics that divide the swing by alpha also hold charge, so the output
# resistance is N alpha / (f C). Vd grows with the output current through
# the diode's own resistance.

def open_circuit_v(params, current_a=None):
    vin = params.vcc_v - params.vin_drop_v
    vphi = params.alpha * params.vcc_v - params.drive_drop_v
    if current_a is None:
        current_a = params.reference_current_a
    vd = params.diode_v + params.diode_resistance_ohm * (current_a - params.reference_current_a)
    return vin + params.stages * vphi - (params.stages + 1) * vd


def output_resistance_ohm(params, frequency_hz):
    return (params.stages * params.alpha / (frequency_hz * params.capacitance_f)
            + (params.stages + 1) * params.diode_resistance_ohm)


def pump_vpgm(params, frequency_hz, load_a):
    """Unregulated vpgm at a clock frequency and an output current."""
    vd_free = params.diode_v - params.diode_resistance_ohm * params.reference_current_a
    vin = params.vcc_v - params.vin_drop_v
    vphi = params.alpha * params.vcc_v - params.drive_drop_v
    intercept = vin + params.stages * vphi - (params.stages + 1) * vd_free
    return intercept - output_resistance_ohm(params, frequency_hz) * load_a


def pump_current(params, frequency_hz, vpgm_v):
    """Average current into vpgm while the clock runs; the diodes block reverse flow."""
    intercept = pump_vpgm(params, frequency_hz, 0.0)
    current = (intercept - vpgm_v) / output_resistance_ohm(params, frequency_hz)
    return max(current, 0.0)


def unregulated_vpgm(params, code, load_a):
    return pump_vpgm(params, params.frequency_hz[code], load_a)


# ------------------------------------------------------------------------------
# Loads on vpgm
# ------------------------------------------------------------------------------
# The divider and the replica are resistors, so both scale with vpgm.

def divider_current(params, vpgm_v):
    return params.divider_current_a * max(vpgm_v, 0.0) / REGULATION_V


def replica_current(params, vpgm_v):
    return params.replica_current_a * max(vpgm_v, 0.0) / REGULATION_V


# ------------------------------------------------------------------------------
# Ripple law
# ------------------------------------------------------------------------------

def packet_v(params, code, current_a):
    """Step of vpgm from one clock edge, each edge carrying half a cycle's charge."""
    return current_a / (2 * params.frequency_hz[code] * params.load_capacitance_f)


def ripple_terms(params, code, load_a):
    frequency = params.frequency_hz[code]
    total_load = load_a + divider_current(params, params.trip_lower_v)
    delivered = pump_current(params, frequency, params.trip_upper_v)
    loop_delay = params.latency_fall_s + 0.5 / frequency
    overshoot = max(delivered - total_load, 0.0) * params.latency_rise_s
    return {
        "packet_v":     packet_v(params, code, delivered),
        "droop_v":      total_load * loop_delay / params.load_capacitance_f,
        "overshoot_v":  overshoot / params.load_capacitance_f,
        "hysteresis_v": params.hysteresis_v,
    }


def ripple(params, code, load_a):
    """Peak to peak vpgm in regulation: packet, droop over the loop delay,
    overshoot over the rising latency, and the hysteresis."""
    return sum(ripple_terms(params, code, load_a).values())


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

class Macro:
    """Time-stepped mikap macro: pump packets at the gated clock edges, the
    hysteretic comparator on the selected divider tap with its latencies, the
    overvoltage stop, the reached latch, the replica, the divider and the
    discharge switch."""

    @staticmethod
    def tap_scale(level, trial):
        """Trip points of a tap over those of the 7.0 V tap."""
        if trial and level != LEVEL_REGULATE:
            raise ValueError("trial is only defined with level 00, got level %d" % level)
        units = TRIAL_UNITS if trial else TAP_UNITS[level]
        return TAP_UNITS[LEVEL_REGULATE] / units

    def __init__(self, params, vpgm_v=0.0):
        self.params = params
        self.vpgm = vpgm_v
        self.above = False
        self.reached = False
        self.time = 0.0
        self._decision = False
        self._pending_time = None
        self._phase = 0.0

    # --------------------------------------------------------------------------
    # One step
    # --------------------------------------------------------------------------

    def advance(self, dt_s, code, pump_en, replica_en, reached_clear, load_a,
                level=LEVEL_REGULATE, trial=False):
        if dt_s < 0:
            raise ValueError("negative time step")
        scale = self.tap_scale(level, trial)
        remaining = dt_s
        while remaining > 1e-15:
            step = min(remaining, SUBSTEP)
            self._substep(step, code, pump_en, replica_en, reached_clear, load_a, level, scale)
            remaining -= step

    def _substep(self, step, code, pump_en, replica_en, reached_clear, load_a,
                 level=LEVEL_REGULATE, scale=1.0):
        params = self.params
        capacitance = params.load_capacitance_f
        self.time += step

        # loads
        drain = load_a + divider_current(params, self.vpgm)
        if replica_en:
            drain += replica_current(params, self.vpgm)
        if not pump_en:
            drain += self.vpgm / params.discharge_resistance_ohm
        self.vpgm = max(self.vpgm - drain * step / capacitance, 0.0)

        # gated clock edges
        if level == LEVEL_PEAK:
            overvoltage = params.overvoltage_peak_v
        else:
            overvoltage = params.overvoltage_v
        if pump_en:
            frequency = params.frequency_hz[code]
            self._phase += 2 * frequency * step
            edges = int(self._phase)
            self._phase -= edges
            gated = self.above or self.vpgm >= overvoltage
            for _ in range(edges):
                if gated:
                    break
                charge = pump_current(params, frequency, self.vpgm) / (2 * frequency)
                self.vpgm += charge / capacitance
        else:
            self._phase = 0.0

        # comparator on the selected tap
        trip_upper = params.trip_upper_v * scale
        trip_lower = params.trip_lower_v * scale
        if not pump_en:
            self._decision = False
            self._pending_time = None
            self.above = False
        else:
            if not self._decision and self.vpgm >= trip_upper:
                self._decision = True
                self._pending_time = self.time + params.latency_rise_s
            elif self._decision and self.vpgm <= trip_lower:
                self._decision = False
                self._pending_time = self.time + params.latency_fall_s
            if self._pending_time is not None and self.time >= self._pending_time - 1e-15:
                self.above = self._decision
                self._pending_time = None

        # reached latch, clear wins
        if reached_clear:
            self.reached = False
        elif self.above:
            self.reached = True


# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
# Cycle model of rtl/mikap_cal.sv at each rising clock edge, edge for edge.
# ready, fire, pump_run and replica_run are the registers; the RTL drives the
# outputs as their AND with the enable pin and with enable_sync (outputs()).

(IDLE, PRECHECK, PRECHARGE, RECHARGE, HOLD, LOOK, LOCK_RECHARGE, LOCK, DONE, FAILED,
 VERIFY_DISCHARGE, VERIFY_ENTRY, VERIFY_DONE, RETURN,
 PULSE_PEAK, PULSE_FIRE) = range(16)


class Sequencer:

    def __init__(self):
        self.enable_meta = False
        self.enable_sync = False
        self.reached_meta = False
        self.reached_sync = False
        self.verify_meta = False
        self.verify_sync = False
        self.zap_meta = False
        self.zap_sync = True
        self.zap_last = True
        self.state = IDLE
        self.count = 0
        self.bit_index = 3
        self.result = 0
        self.fire_cycles = FIRE_MIN_CYCLES
        self.code = 0
        self.level = LEVEL_REGULATE
        self.trial = False
        self.fire = False
        self.pump_run = False
        self.replica_run = False
        self.reached_clear = True
        self.ready = False
        self.cal_error = False
        self.trials = []

    def trial_code(self):
        return (self.result + (1 << self.bit_index) - 1) & 15

    def _regulate_off(self):
        self.code = 0
        self.level = LEVEL_REGULATE
        self.trial = False
        self.fire = False
        self.pump_run = False
        self.replica_run = False
        self.reached_clear = True
        self.ready = False

    def enable_low(self):
        """The enable pin fell between two edges: it clears both flops of its
        synchroniser at once, whatever it does before the next edge."""
        self.enable_meta = False
        self.enable_sync = False

    def enabled(self, pin=True):
        """The gate of pump_en, replica_en, fire and ready: the pin and enable_sync."""
        return bool(pin) and self.enable_sync

    def outputs(self, pin=True):
        """The RTL's outputs after an edge, with the enable pin at pin."""
        gate = self.enabled(pin)
        return {
            "code":          self.code,
            "level":         self.level,
            "trial":         int(self.trial),
            "pump_en":       int(self.pump_run and gate),
            "replica_en":    int(self.replica_run and gate),
            "reached_clear": int(self.reached_clear),
            "fire":          int(self.fire and gate),
            "ready":         int(self.ready and gate),
            "cal_error":     int(self.cal_error),
        }

    def clock(self, enable, reached, verify=False, zap=False, width=FIRE_MIN_CYCLES):
        """One rising edge, with the inputs as they were before it. A low
        enable has already cleared its synchroniser, as the pin does in the RTL."""
        sync_before = self.enable_sync and bool(enable)
        reached_sync = self.reached_sync
        verify_sync = self.verify_sync
        zap_rise = self.zap_sync and not self.zap_last
        zap_held = self.state != DONE
        count = self.count

        self.enable_sync = self.enable_meta if enable else False
        self.enable_meta = bool(enable)
        self.reached_sync = self.reached_meta
        self.reached_meta = bool(reached)
        self.verify_sync = self.verify_meta
        self.verify_meta = bool(verify)
        self.zap_last = self.zap_sync or zap_held
        self.zap_sync = self.zap_meta or zap_held
        self.zap_meta = bool(zap)
        self.count = (count + 1) & 63

        if not sync_before:
            self.state = IDLE
            self._regulate_off()
            self.cal_error = False
            return

        timed_out = count >= RECHARGE_TIMEOUT
        settled = count >= CLEAR_SETTLE
        released = count >= CLEAR_SETTLE - 1
        state = self.state

        if state == IDLE:
            self.state = PRECHECK
            self.count = 0
            self.bit_index = 3
            self.result = 0
            self.code = 0
            self.trial = True
            self.pump_run = True
            self.replica_run = True
            self.reached_clear = True
            self.trials = []

        elif state == PRECHECK:
            if released:
                self.reached_clear = False
            if count >= PRECHECK_CYCLES:
                if reached_sync:
                    self.state = FAILED
                else:
                    self.state = PRECHARGE
                    self.code = 15
                    self.count = 0

        elif state == PRECHARGE:
            if reached_sync:
                self.state = HOLD
                self.code = self.trial_code()
                self.reached_clear = True
                self.count = 0
            elif timed_out:
                self.state = FAILED

        elif state == RECHARGE:
            self.reached_clear = False
            if settled and reached_sync:
                self.state = HOLD
                self.code = self.trial_code()
                self.reached_clear = True
                self.count = 0
            elif timed_out:
                self.state = FAILED

        elif state == HOLD:
            if count >= HOLD_CYCLES - 1:
                self.state = LOOK
                self.reached_clear = False
                self.count = 0

        elif state == LOOK:
            if count >= LOOK_CYCLES - 1:
                self.trials.append((self.code, bool(reached_sync)))
                if not reached_sync:
                    self.result = (self.result + (1 << self.bit_index)) & 15
                self.count = 0
                self.code = 15
                self.reached_clear = True
                if self.bit_index == 0:
                    self.state = LOCK_RECHARGE
                else:
                    self.state = RECHARGE
                    self.bit_index -= 1

        elif state == LOCK_RECHARGE:
            if self.trial:
                self.trial = False
                self.count = 0
            else:
                if released:
                    self.reached_clear = False
                if settled and reached_sync:
                    self.state = LOCK
                    self.code = self.result
                    self.count = 0
                elif timed_out:
                    self.state = FAILED

        elif state == LOCK:
            if count >= LOCK_CYCLES - 1:
                self.replica_run = False
                self.count = 0
                if verify_sync:
                    self.state = VERIFY_DISCHARGE
                    self.reached_clear = True
                else:
                    self.state = DONE
                    self.ready = True

        elif state == DONE:
            if released:
                self.reached_clear = False
            if verify_sync:
                self.state = VERIFY_DISCHARGE
                self.ready = False
                self.reached_clear = True
            elif zap_rise:
                self.state = PULSE_PEAK
                self.ready = False
                self.reached_clear = True
                self.fire_cycles = max(int(width) & 31, FIRE_MIN_CYCLES)
            elif settled and reached_sync:
                self.reached_clear = True
                self.count = 0
            elif timed_out:
                self.state = FAILED

        elif state == VERIFY_DISCHARGE:
            if self.pump_run:
                self.pump_run = False
                self.count = 0
            elif count >= DISCHARGE_CYCLES - 1:
                self.state = VERIFY_ENTRY
                self.level = LEVEL_VERIFY
                self.pump_run = True
                self.count = 0

        elif state == VERIFY_ENTRY:
            if released:
                self.reached_clear = False
            if settled and reached_sync:
                if verify_sync:
                    self.state = VERIFY_DONE
                    self.ready = True
                    self.count = 0
                else:
                    self.state = RETURN
                    self.reached_clear = True
            elif timed_out:
                self.state = FAILED

        elif state == VERIFY_DONE:
            if released:
                self.reached_clear = False
            if not verify_sync:
                self.state = RETURN
                self.ready = False
                self.reached_clear = True
            elif settled and reached_sync:
                self.reached_clear = True
                self.count = 0
            elif timed_out:
                self.state = FAILED

        elif state == RETURN:
            if self.level != LEVEL_REGULATE:
                self.level = LEVEL_REGULATE
                self.count = 0
            else:
                if released:
                    self.reached_clear = False
                if settled and reached_sync:
                    if verify_sync:
                        self.state = VERIFY_DISCHARGE
                        self.reached_clear = True
                    else:
                        self.state = DONE
                        self.ready = True
                        self.count = 0
                elif timed_out:
                    self.state = FAILED

        elif state == PULSE_PEAK:
            if self.level != LEVEL_PEAK:
                self.level = LEVEL_PEAK
                self.count = 0
            else:
                if released:
                    self.reached_clear = False
                if settled and reached_sync:
                    self.state = PULSE_FIRE
                    self.reached_clear = True
                elif timed_out:
                    self.state = FAILED

        elif state == PULSE_FIRE:
            if not self.fire:
                self.level = LEVEL_PLATEAU
                self.fire = True
                self.count = 0
            elif count >= self.fire_cycles - 1:
                self.state = RETURN
                self.level = LEVEL_REGULATE
                self.fire = False
                self.count = 0

        elif state == FAILED:
            self._regulate_off()
            self.cal_error = True


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

@dataclass
class Trial:
    code: int
    passed: bool
    look_vpgm_max_v: float                # highest vpgm while reached was free
    window_vpgm_max_v: float              # highest vpgm over HOLD and LOOK
    holds: bool                           # steady state at the replica load above the upper trip


@dataclass
class Calibration:
    calibrated: bool
    code: object
    cal_error: bool
    vpgm_min_v: float
    vpgm_max_v: float
    ready_time_s: object
    trials: list
    trial_records: list
    lowest_holding_code: object


def holds_regulation(params, code):
    """The code's unregulated vpgm under the replica and the divider reaches the upper trip."""
    frequency = params.frequency_hz[code]
    vpgm = params.trip_upper_v
    demand = replica_current(params, vpgm) + divider_current(params, vpgm)
    return pump_current(params, frequency, vpgm) >= demand


def lowest_holding_code(params):
    for code in range(16):
        if holds_regulation(params, code):
            return code
    return None


def calibrate(params, load_a=100e-6, settle_s=4e-6, timeout_s=30e-6, find_lowest_holding=True):
    """Runs mikap_cal against the macro from enable, then regulates at load_a
    after ready and takes the lowest and highest vpgm over the last 3 us."""
    macro = Macro(params)
    sequencer = Sequencer()
    enable_time = 0.5 * CLOCK_PERIOD
    records = []
    window_max = None
    look_max = None

    def drive(duration, load):
        macro.advance(duration, sequencer.code, sequencer.pump_run,
                      sequencer.replica_run, sequencer.reached_clear, load,
                      sequencer.level, sequencer.trial)

    # enable rises between two clock edges
    drive(enable_time, 0.0)
    time = enable_time
    edge = CLOCK_PERIOD
    ready_time = None
    while True:
        drive(edge - time, 0.0)
        time = edge
        state_before = sequencer.state
        trials_before = len(sequencer.trials)
        sequencer.clock(True, macro.reached)
        edge += CLOCK_PERIOD

        if sequencer.state == HOLD and state_before != HOLD:
            window_max = macro.vpgm
            look_max = None
        if len(sequencer.trials) > trials_before:
            code, passed = sequencer.trials[-1]
            records.append(Trial(code, passed, look_max if look_max is not None else float("nan"),
                                 window_max, holds_regulation(params, code)))
        if sequencer.ready or sequencer.cal_error or time - enable_time > timeout_s:
            break

        # track the trial window between edges in steps of 1 ns
        if sequencer.state in (HOLD, LOOK):
            steps = 100
            for _ in range(steps):
                drive(CLOCK_PERIOD / steps, 0.0)
                window_max = max(window_max, macro.vpgm)
                if sequencer.state == LOOK:
                    look_max = macro.vpgm if look_max is None else max(look_max, macro.vpgm)
            time = edge

    if sequencer.ready:
        ready_time = time - enable_time

    # regulation at the fuse load after ready
    vpgm_min = vpgm_max = float("nan")
    if sequencer.ready:
        drive(settle_s - 3e-6, load_a)
        samples = []
        for _ in range(3000):
            drive(1e-9, load_a)
            samples.append(macro.vpgm)
        vpgm_min = min(samples)
        vpgm_max = max(samples)

    return Calibration(
        calibrated          = bool(sequencer.ready and not sequencer.cal_error),
        code                = sequencer.code if sequencer.ready else None,
        cal_error           = bool(sequencer.cal_error),
        vpgm_min_v          = vpgm_min,
        vpgm_max_v          = vpgm_max,
        ready_time_s        = ready_time,
        trials              = list(sequencer.trials),
        trial_records       = records,
        lowest_holding_code = lowest_holding_code(params) if find_lowest_holding else None,
    )


def with_deficit(params, code, deficit_a):
    """Copy of the part with the replica set so that the code falls short of
    the replica and the divider by deficit_a at the upper trip."""
    vpgm = params.trip_upper_v
    supplied = pump_current(params, params.frequency_hz[code], vpgm)
    replica = (supplied + deficit_a - divider_current(params, vpgm)) * REGULATION_V / vpgm
    changed = Parameters(**{name: getattr(params, name) for name in params.__dataclass_fields__})
    changed.replica_current_a = replica
    return changed


def passing_deficit(params, code, step_a=0.25e-6, limit_a=20e-6, surplus_a=20e-6):
    """Largest shortfall of a code against the replica and the divider at the
    upper trip, on a grid of step_a from -surplus_a to limit_a, at which the
    calibration still locks it. A negative result is a surplus that the code
    needs to pass. Every grid point is run, because a limit cycle of whole
    packets can pass a larger shortfall and fail a smaller one."""
    if code == 0 or code > 15:
        raise ValueError("code %d has no code below it to lose to" % code)
    first = -int(round(surplus_a / step_a))
    last = int(round(limit_a / step_a))
    passing = [index * step_a for index in range(first, last + 1)
               if calibrate(with_deficit(params, code, index * step_a),
                            find_lowest_holding=False).code == code]
    if not passing:
        raise ValueError("code %d locks at no shortfall from %.2f to %.2f uA"
                         % (code, -surplus_a * 1e6, limit_a * 1e6))
    return max(passing)


# ------------------------------------------------------------------------------
# Trim word
# ------------------------------------------------------------------------------

@dataclass
class TrimWord:
    pulses: list                          # (lowest, highest) vpgm of each pulse
    total_time_s: float


def program_trim_word(params, code, bits=32, pulse_s=3e-6, load_a=100e-6,
                      gap_s=1e-6, settle_s=2e-6):
    """Regulates at the locked code and applies one load pulse a bit, the
    load off between bits."""
    macro = Macro(params, vpgm_v=params.trip_lower_v)
    macro.advance(settle_s, code, True, False, False, 0.0)
    pulses = []
    steps = max(int(round(pulse_s / 1e-9)), 1)
    for _ in range(bits):
        lowest = highest = macro.vpgm
        for _ in range(steps):
            macro.advance(pulse_s / steps, code, True, False, False, load_a)
            lowest = min(lowest, macro.vpgm)
            highest = max(highest, macro.vpgm)
        pulses.append((lowest, highest))
        macro.advance(gap_s, code, True, False, False, 0.0)
    return TrimWord(pulses=pulses, total_time_s=bits * (pulse_s + gap_s))


# ------------------------------------------------------------------------------
# Shaped-pulse trim word
# ------------------------------------------------------------------------------
# The trim platform as the whole-circuit bench drives it: 100 uA while ready
# is high at level 00 and while fire is high, 20 uA while ready is high in
# verify. Each bit is one zap, 1 us at 7.0 V after the pulse returns, then
# verify, read for 1.5 us, and back to 7.0 V.

@dataclass
class ShapedBit:
    peak_v: float                         # vpgm as fire rises
    plateau_v: float                      # average over the last 0.5 us of fire
    glitch_s: float                       # time above 7.0 V after fire rises
    return_s: float                       # fire low to ready at 7.0 V
    verify_s: float                       # verify high to ready at the verify level
    verify_v: float                       # average while ready in verify
    verify_ripple_v: float
    exit_s: float                         # verify low to ready at 7.0 V


@dataclass
class ShapedWord:
    code: object
    bits: list                            # ShapedBit of each bit programmed
    regulate_v: tuple                     # lowest and highest vpgm while ready at 7.0 V
    total_time_s: float                   # first zap to the end of the last bit
    cal_error: bool


def platform_load(sequencer, fuse_a, verify_a):
    if sequencer.fire:
        return fuse_a
    if not sequencer.ready:
        return 0.0
    return verify_a if sequencer.level == LEVEL_VERIFY else fuse_a


def program_shaped_word(params, bits=32, width=20, fuse_a=100e-6, verify_a=20e-6,
                        hold_s=1e-6, read_s=1.5e-6, timeout_s=40e-6, steps=20):
    """Calibrates from enable, then programs bits with the shaped pulse and
    reads each back at the verify level. The word stops at a bit that times
    out or raises cal_error, so fewer bits than asked means a failure."""
    macro = Macro(params)
    sequencer = Sequencer()
    inputs = {"zap": False, "verify": False}
    step = CLOCK_PERIOD / steps
    tail_steps = int(round(0.5e-6 / step))
    regulate = [math.inf, -math.inf]
    trace = {"time": 0.0, "verify": []}

    def cycle():
        fire_before = sequencer.fire
        sequencer.clock(True, macro.reached, inputs["verify"], inputs["zap"], width)
        if sequencer.fire and not fire_before:
            trace.update(fire_at=trace["time"], peak=macro.vpgm, above=0.0, tail=[])
        for index in range(steps):
            macro.advance(step, sequencer.code, sequencer.pump_run, sequencer.replica_run,
                          sequencer.reached_clear, platform_load(sequencer, fuse_a, verify_a),
                          sequencer.level, sequencer.trial)
            now = trace["time"] + (index + 1) * step
            if sequencer.fire:
                if macro.vpgm > REGULATION_V:
                    trace["above"] = now - trace["fire_at"]
                trace["tail"] = (trace["tail"] + [macro.vpgm])[-tail_steps:]
            elif sequencer.ready and sequencer.level == LEVEL_VERIFY:
                trace["verify"].append(macro.vpgm)
            elif sequencer.ready:
                regulate[0] = min(regulate[0], macro.vpgm)
                regulate[1] = max(regulate[1], macro.vpgm)
        trace["time"] += CLOCK_PERIOD

    def wait(condition):
        started = trace["time"]
        while not condition():
            if sequencer.cal_error or trace["time"] - started > timeout_s:
                return None
            cycle()
        return trace["time"] - started

    def hold(duration):
        for _ in range(int(round(duration / CLOCK_PERIOD))):
            cycle()

    ready_at_7v = lambda: sequencer.ready and sequencer.level == LEVEL_REGULATE
    ready_in_verify = lambda: sequencer.ready and sequencer.level == LEVEL_VERIFY
    programmed = []
    start = None
    if wait(ready_at_7v) is not None:
        hold(hold_s)
        start = trace["time"]
    for _ in range(bits if start is not None else 0):

        # shaped pulse
        inputs["zap"] = True
        if wait(lambda: sequencer.fire) is None:
            break
        inputs["zap"] = False
        if wait(lambda: not sequencer.fire) is None:
            break
        returned = wait(ready_at_7v)
        if returned is None:
            break
        hold(hold_s)

        # read back at the verify level
        inputs["verify"] = True
        entered = wait(ready_in_verify)
        if entered is None:
            break
        trace["verify"] = []
        hold(read_s)
        inputs["verify"] = False
        read = trace["verify"]
        exited = wait(ready_at_7v)
        if exited is None:
            break
        hold(hold_s)
        programmed.append(ShapedBit(
            peak_v          = trace["peak"],
            plateau_v       = sum(trace["tail"]) / len(trace["tail"]),
            glitch_s        = trace["above"],
            return_s        = returned,
            verify_s        = entered,
            verify_v        = sum(read) / len(read),
            verify_ripple_v = max(read) - min(read),
            exit_s          = exited,
        ))

    return ShapedWord(
        code         = sequencer.code,
        bits         = programmed,
        regulate_v   = tuple(regulate),
        total_time_s = trace["time"] - start if start is not None else 0.0,
        cal_error    = bool(sequencer.cal_error),
    )


# ------------------------------------------------------------------------------
# Pump fit
# ------------------------------------------------------------------------------
# Each characterisation point is an average output current at a held vpgm
# and a bench clock frequency. The law is linear in its unknowns:
#   vpgm = a - b I - c I / f
# with a = Vin + N (alpha vcc - V_drive) - (N+1) Vd0, b = (N+1) r_d and
# c = N alpha / C, so alpha comes from c with C from the MIM areas, and Vd0
# from a.

def _solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError("pump fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                for k in range(column, size + 1):
                    rows[row][k] -= factor * rows[column][k]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def fit_pump(vcc, pump_figures, stages=STAGES):
    points = pump_figures["points"]
    if len(points) < 3:
        raise ValueError("the pump fit needs at least 3 points, got %d" % len(points))
    capacitance = float(pump_figures["capacitance_f"])
    vin = float(pump_figures["vin_v"])
    drive_high = float(pump_figures["plate_high_v"])
    if not capacitance > 0:
        raise ValueError("stage capacitance must be positive")

    # least squares on rows (1, -I, -I/f)
    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for point in points:
        frequency = float(point["frequency_hz"])
        current = float(point["current_a"])
        vpgm = float(point["vpgm_v"])
        if not (frequency > 0 and math.isfinite(current) and math.isfinite(vpgm)):
            raise ValueError("bad pump point %r" % (point,))
        row = (1.0, -current, -current / frequency)
        for i in range(3):
            right[i] += row[i] * vpgm
            for j in range(3):
                normal[i][j] += row[i] * row[j]
    a, b, c = _solve(normal, right)

    alpha = c * capacitance / stages
    drive_drop = float(vcc) - drive_high
    vphi = alpha * float(vcc) - drive_drop
    diode_resistance = b / (stages + 1)
    reference = float(pump_figures.get("reference_current_a", 100e-6))
    vd_free = (vin + stages * vphi - a) / (stages + 1)
    residuals = []
    for point in points:
        model = a - b * point["current_a"] - c * point["current_a"] / point["frequency_hz"]
        residuals.append(model - point["vpgm_v"])
    return {
        "capacitance_f":        capacitance,
        "alpha":                alpha,
        "drive_drop_v":         drive_drop,
        "vin_drop_v":           float(vcc) - vin,
        "diode_v":              vd_free + diode_resistance * reference,
        "diode_resistance_ohm": diode_resistance,
        "reference_current_a":  reference,
        "intercept_v":          a,
        "residual_max_v":       max(abs(value) for value in residuals),
    }
