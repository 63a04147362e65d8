#!/usr/bin/env python3
# ==============================================================================
# trial_window_attempts.py : trial windows against a code just short
# ==============================================================================
# Usage: runs/trial_window_attempts.py SIGNOFF_FOLDER
# SIGNOFF_FOLDER is build/signoff/mikap of a make check, whose model bench
# left parameters.json at each corner.

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import mikap_model as model

WINDOWS = [("as built", 8, 5), ("LOOK 10", 8, 10), ("LOOK 20", 8, 20),
           ("HOLD 16, LOOK 10", 16, 10)]

folder = Path(sys.argv[1])
for corner in ["tt", "slow_cold", "fast_hot"]:
    params = model.Parameters(**json.loads(
        (folder / "spec" / "model" / corner / "model" / "parameters.json").read_text()))
    for name, hold, look in WINDOWS:
        model.HOLD_CYCLES, model.LOOK_CYCLES = hold, look
        result = model.calibrate(params)
        shortfall = model.passing_deficit(params, result.code, limit_a=6e-6)
        print(f"{corner:10s} {name:18s} code {result.code} lowest holding "
              f"{result.lowest_holding_code} ready {result.ready_time_s * 1e6:.2f} us "
              f"passing shortfall {shortfall * 1e6:.2f} uA vmin {result.vpgm_min_v:.3f} V",
              flush=True)
