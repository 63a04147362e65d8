#!/usr/bin/env python3
# ==============================================================================
# population.py : one mismatch sample through the model's calibration
# ==============================================================================

import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parent.parent)
sys.path.insert(0, str(ROOT))

from model import block_bench
from model import mikap_model
from model import pump_bench

FUSE_LOAD_A = 100e-6
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ------------------------------------------------------------------------------
# Netlist with the pin drivers
# ------------------------------------------------------------------------------

def netlist_with_buffer(folder, netlist):
    """The sample decks need the kit's buf_2, which a command's netlist lacks."""
    text = Path(netlist).read_text()
    if re.search(r"^\.subckt\s+sky130_fd_sc_hd__buf_2\b", text, re.MULTILINE | re.IGNORECASE):
        return netlist
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set, so the kit's buf_2 cannot be found")
    kit = Path(pdk) / KIT_CELLS
    match = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", kit.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise RuntimeError(f"no sky130_fd_sc_hd__buf_2 in {kit}")
    combined = Path(folder) / "cells_with_buffer.spice"
    combined.write_text(f".include {netlist}\n{match.group(0)}\n")
    return str(combined)


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------

# The oscillator is timed in transient at block_bench.TIMED_CODES (0, 3, 7, 11
# and 15: the precheck, the precharge and the first two trials), and every
# other code is estimated from the bias string's current at its operating
# point (design notes, section 3.7).
SAMPLE_KINDS = ["regulator", "oscillator_estimate", "operating_point"]


def with_oscillator(known, oscillator):
    """Figures of the decks run before (the screening's first pass), with
    the oscillator estimate deck's. A ref that the earlier figures hold wins,
    as the operating point deck's ref at code 15 does when the decks of a
    sample run together."""
    blocks = dict(known)
    blocks["frequency_hz"] = list(oscillator["frequency_hz"])
    blocks["timed_codes"] = list(oscillator["timed_codes"])
    blocks["ref_v"] = [known["ref_v"][code] if known["ref_v"][code] is not None else value
                       for code, value in enumerate(oscillator["ref_v"])]
    blocks["cpu_s"] = known["cpu_s"] + oscillator["cpu_s"]
    return blocks


def screen_sample(folder, header, netlist, vcc, known=None):
    """Block decks and pump characterisation, then the calibration. With
    known (the figures of this sample's regulator and operating point decks,
    or of the screening's first pass), only the oscillator estimate deck
    runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    cpu_before = os.times()

    netlist_buffer = netlist_with_buffer(folder, netlist)
    if known is None:
        blocks = block_bench.characterise(folder / "blocks", header, netlist_buffer, ROOT,
                                          kinds=SAMPLE_KINDS)
    else:
        oscillator = block_bench.characterise(folder / "blocks", header, netlist_buffer, ROOT,
                                              kinds=["oscillator_estimate"])
        blocks = with_oscillator(known, oscillator)
    pump = pump_bench.characterise(str(folder / "pump"), header, netlist, str(ROOT), vcc)

    # The calibration takes no noise figure, and the noise deck's own draws
    # would not match this sample's trips, so no noise run is made.
    params = mikap_model.Parameters.from_figures(vcc, pump, blocks, None)
    result = mikap_model.calibrate(params, load_a=FUSE_LOAD_A, find_lowest_holding=False)
    blocks["codes_measured"] = len(blocks["timed_codes"])

    cpu_after = os.times()
    cpu = sum(getattr(cpu_after, name) - getattr(cpu_before, name)
              for name in ("user", "system", "children_user", "children_system"))
    return {
        "blocks": blocks,
        "params": params,
        "result": result,
        "cpu_s": cpu,
        "block_cpu_s": blocks["cpu_s"],
        "wall_s": time.monotonic() - started,
    }


def figures(sample):
    """Printed figures of one sample, in order."""
    blocks = sample["blocks"]
    result = sample["result"]
    calibrated = bool(result.calibrated) and math.isfinite(result.vpgm_min_v)
    rows = [("calibrated", 1 if calibrated else 0)]

    # A part that does not calibrate has no regulated vpgm, so it is printed as
    # 0 V and fails the vpgm row as well as the calibration row.
    rows.append(("vpgm_min_v", result.vpgm_min_v if calibrated else 0.0))
    rows += [
        ("vpgm_max_v", result.vpgm_max_v if calibrated else 0.0),
        ("code", result.code if result.code is not None else -1),
        ("ready_time_us", result.ready_time_s * 1e6 if result.ready_time_s else -1),
        ("cal_error", 1 if result.cal_error else 0),
        ("trip_upper_v", blocks["trip_upper_v"]),
        ("trip_lower_v", blocks["trip_lower_v"]),
        ("latency_rise_ns", blocks["latency_rise_s"] * 1e9),
        ("latency_fall_ns", blocks["latency_fall_s"] * 1e9),
        ("codes_measured", blocks["codes_measured"]),
        ("f_code15_mhz", blocks["frequency_hz"][15] * 1e-6),
        ("f_code0_mhz", blocks["frequency_hz"][0] * 1e-6),
        ("replica_ua", blocks["replica_current_a"] * 1e6),
        ("divider_ua", blocks["divider_current_a"] * 1e6),
        ("fb_at_7v_v", blocks["fb_at_7v_v"]),
        ("ref_code15_v", blocks["ref_v"][15]),
        ("block_cpu_s", sample["block_cpu_s"]),
        ("cpu_s", sample["cpu_s"]),
        ("wall_s", sample["wall_s"]),
    ]
    return rows


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VLOGIC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not set: " + ", ".join(missing))
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def main():
    header, netlist, vcc = environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.getcwd()) / "population"
    sample = screen_sample(folder, header, netlist, vcc)
    print(f"seed = {os.environ.get('SIGNOFF_SEED', '-1')}")
    for name, value in figures(sample):
        print(f"{name} = {value:.6g}", flush=True)
    print("trials: " + ", ".join(f"code {code} {'passed' if passed else 'failed'}"
                                 for code, passed in sample["result"].trials))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"population bench failed: {error}", file=sys.stderr)
        sys.exit(1)
