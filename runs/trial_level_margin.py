#!/usr/bin/env python3
# ==============================================================================
# trial_level_margin.py : surplus that a code needs to pass at the trial level
# ==============================================================================
# Usage: runs/trial_level_margin.py
# A negative shortfall is a surplus of the code over the replica and the
# divider at the 7.0 V trip.

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mikap_model as model

STEP_A = 0.25e-6

parts = json.loads((ROOT / "tests" / "cases" / "logic_bench_parts.json").read_text())["parts"]
fields = model.Parameters.__dataclass_fields__
for name, entry in parts.items():
    params = model.Parameters(**{key: value for key, value in entry["parameters"].items() if key in fields})
    result = model.calibrate(params)
    code = result.code
    passing = [index * STEP_A for index in range(-40, 13)
               if model.calibrate(model.with_deficit(params, code, index * STEP_A),
                                  find_lowest_holding=False).code == code]
    largest = f"{max(passing) * 1e6:.2f} uA" if passing else "none"
    print(f"{entry['corner']:10s} code {code} lowest holding {result.lowest_holding_code} "
          f"ready {result.ready_time_s * 1e6:.2f} us largest passing shortfall {largest} "
          f"vmin {result.vpgm_min_v:.3f} V", flush=True)
