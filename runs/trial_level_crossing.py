#!/usr/bin/env python3
# ==============================================================================
# trial_level_crossing.py : model calibration of a slow-code part at a crossing
# ==============================================================================
# Usage: runs/trial_level_crossing.py PARAMETERS_JSON [CODE:FACTOR ...]
#
# PARAMETERS_JSON is the parameters.json that the model bench writes in its
# run folder (model/parameters.json under the bench's corner), for example
# after `signoff sim runs/crossings.toml model --corner fast_hot_passives_slow`.
# Each CODE:FACTOR scales that code's oscillator frequency. The part is
# calibrated by the model's sequencer and then held at the 100 uA fuse load
# for 40 us, long enough for an open loop to drift well away from the trips.

import dataclasses
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import mikap_model as mm  # noqa: E402

FUSE_LOAD_A = 100e-6
HOLD_S      = 40e-6
SHORTFALL_STEP_A = 0.25e-6
SHORTFALL_STEPS  = 40


def load(path):
    with open(path) as handle:
        values = json.load(handle)
    fields = {field.name for field in dataclasses.fields(mm.Parameters)}
    unknown = sorted(set(values) - fields)
    if unknown:
        raise ValueError("unknown parameters in %s: %s" % (path, ", ".join(unknown)))
    return mm.Parameters(**values)


def scaled(params, changes):
    frequencies = list(params.frequency_hz)
    for change in changes:
        code, factor = change.split(":")
        frequencies[int(code)] *= float(factor)
    return dataclasses.replace(params, frequency_hz=frequencies)


def report(label, params):
    result = mm.calibrate(params, FUSE_LOAD_A, settle_s=HOLD_S)
    print("%s" % label)
    print("  trials              %s" % ", ".join("%d %s" % (code, "pass" if passed else "fail")
                                                for code, passed in result.trials))
    print("  lowest holding code %s (replica and divider at the upper trip)"
          % result.lowest_holding_code)
    if not result.calibrated:
        print("  not calibrated (cal_error %d)" % result.cal_error)
        return
    code = result.code
    frequency = params.frequency_hz[code]
    supplied = mm.pump_current(params, frequency, mm.REGULATION_V)
    demand = FUSE_LOAD_A + mm.divider_current(params, mm.REGULATION_V)
    print("  locked code         %d at %.3f MHz, ready %.2f us after enable"
          % (code, frequency * 1e-6, result.ready_time_s * 1e6))
    print("  pump at 7.0 V       %.2f uA against fuse and divider %.2f uA (%+.2f uA)"
          % (supplied * 1e6, demand * 1e6, (supplied - demand) * 1e6))
    print("  vpgm at 100 uA      %.4f to %.4f V over the last 3 us of 40 us"
          % (result.vpgm_min_v, result.vpgm_max_v))

    # replica moved so that the locked code falls short of it by each step
    passing = [step * SHORTFALL_STEP_A for step in range(-SHORTFALL_STEPS, SHORTFALL_STEPS + 1)
               if mm.calibrate(mm.with_deficit(params, code, step * SHORTFALL_STEP_A)).code == code]
    margin = params.replica_current_a - FUSE_LOAD_A
    if passing:
        print("  largest shortfall   %+.2f uA of code %d against replica and divider still locks it"
              % (max(passing) * 1e6, code))
        print("  replica margin      %.2f uA over the fuse, %+.2f uA left after that shortfall"
              % (margin * 1e6, (margin - max(passing)) * 1e6))
    else:
        print("  code %d locks at no shortfall from %+.2f to %+.2f uA"
              % (code, -SHORTFALL_STEPS * SHORTFALL_STEP_A * 1e6, SHORTFALL_STEPS * SHORTFALL_STEP_A * 1e6))


def main(arguments):
    if not arguments:
        raise SystemExit(__doc__ or "usage: trial_level_crossing.py PARAMETERS_JSON [CODE:FACTOR ...]")
    params = load(arguments[0])
    print("replica %.2f uA, divider %.2f uA at 7.0 V; trips %.4f and %.4f V"
          % (params.replica_current_a * 1e6, params.divider_current_a * 1e6,
             params.trip_upper_v, params.trip_lower_v))
    print("f(code) in MHz: %s" % " ".join("%.3f" % (value * 1e-6) for value in params.frequency_hz))
    report("nominal part", params)
    if arguments[1:]:
        report("part with %s" % " ".join(arguments[1:]), scaled(params, arguments[1:]))


if __name__ == "__main__":
    main(sys.argv[1:])
