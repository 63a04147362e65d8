#!/usr/bin/env python3
# ==============================================================================
# model_bench.py : model fit and check against the pump chain
# ==============================================================================

import json
import os
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.environ.get("ROOT") or os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import block_bench
from model import mikap_model as mm
from model import noise_bench
from model import pump_bench

FUSE_LOAD = 100e-6
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def emit(name, value, unit_scale=1.0, digits=6):
    print("%s = %.*g" % (name, digits, value * unit_scale), flush=True)


def buffer_cell(run_dir, netlist):
    """The kit's buf_2, which drives the code pins, unless the netlist has it."""
    with open(netlist) as handle:
        if re.search(r"^\.subckt\s+sky130_fd_sc_hd__buf_2\b", handle.read(), re.MULTILINE | re.IGNORECASE):
            return []
    kit = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
    with open(kit) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("no sky130_fd_sc_hd__buf_2 in " + kit)
    path = os.path.join(run_dir, "buf_2.spice")
    with open(path, "w") as handle:
        handle.write(match.group(0) + "\n")
    return [path]


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def block_figures(run_dir, header, netlist):
    try:
        return block_bench.characterise(run_dir, header, netlist, pathlib.Path(ROOT))
    except ValueError as error:
        raise BenchError("block characterisation: %s" % error)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--no-chain"]):
        raise BenchError("usage: model_bench.py [--no-chain]")
    with_chain = not arguments
    run_dir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vcc = float(os.environ["SIGNOFF_VDD"])
    work = os.path.join(run_dir, "model")
    os.makedirs(work, exist_ok=True)
    started = time.time()

    # block characterisation
    kit_cells = buffer_cell(work, netlist)
    combined = os.path.join(work, "cells_with_buffer.spice")
    with open(combined, "w") as handle:
        handle.write("".join(".include %s\n" % path for path in [netlist] + kit_cells))
    blocks = block_figures(os.path.join(work, "blocks"), header, combined)
    pump = pump_bench.characterise(os.path.join(work, "pump"), header, netlist, ROOT, vcc)
    noise = noise_bench.characterise(os.path.join(work, "noise"), blocks["trip_lower_v"],
                                     header, netlist, ROOT, vcc)
    params = mm.Parameters.from_figures(vcc, pump, blocks, noise)
    with open(os.path.join(work, "parameters.json"), "w") as handle:
        json.dump({name: getattr(params, name) for name in params.__dataclass_fields__},
                  handle, indent=1)

    # fitted parameters
    fit = params.fit
    emit("capacitance_pf", params.capacitance_f, 1e12)
    emit("alpha", params.alpha)
    emit("drive_drop_v", params.drive_drop_v)
    emit("vin_drop_v", params.vin_drop_v)
    emit("diode_v", params.diode_v)
    emit("diode_resistance_ohm", params.diode_resistance_ohm)
    emit("open_circuit_v", mm.open_circuit_v(params, FUSE_LOAD))
    emit("fit_residual_mv", fit["residual_max_v"], 1e3)
    for code, frequency in enumerate(params.frequency_hz):
        emit("f_code%d_mhz" % code, frequency, 1e-6)
    emit("trip_upper_v", params.trip_upper_v)
    emit("trip_lower_v", params.trip_lower_v)
    emit("offset_mv", params.offset_v, 1e3)
    emit("latency_fall_ns", params.latency_fall_s, 1e9)
    emit("latency_rise_ns", params.latency_rise_s, 1e9)
    emit("overvoltage_v", params.overvoltage_v)
    emit("divider_ua", params.divider_current_a, 1e6)
    emit("replica_ua", params.replica_current_a, 1e6)
    print("noise figures below are an estimate from .noise at the lower trip")
    emit("noise_vpgm_mv", params.noise_vpgm_v, 1e3)
    emit("noise_divider_mv", noise["noise_divider_vpgm_v"], 1e3)
    emit("noise_first_stage_gain", noise["noise_gain"])
    emit("noise_left_out", len(noise["noise_left_out"]))
    for name in noise["noise_left_out"]:
        print("noise source left out (nan or negative): %s" % name)

    # calibration
    result = mm.calibrate(params, FUSE_LOAD)
    emit("calibrated", 1 if result.calibrated else 0)
    emit("lowest_holding_code", -1 if result.lowest_holding_code is None else result.lowest_holding_code)
    if result.calibrated:
        code = result.code
        emit("calibrated_code", code)
        emit("ready_time_us", result.ready_time_s, 1e6)
        emit("vpgm_min_v", result.vpgm_min_v)
        emit("vpgm_max_v", result.vpgm_max_v)
        emit("ripple_measured_mv", result.vpgm_max_v - result.vpgm_min_v, 1e3)
    else:
        # compare the chain where the pump holds, and print no regulated figure
        code = result.lowest_holding_code if result.lowest_holding_code is not None else 14
        print("the model does not calibrate at this corner; the chain runs at code %d" % code)
    emit("ripple_mv", mm.ripple(params, code, FUSE_LOAD), 1e3)
    for name, value in mm.ripple_terms(params, code, FUSE_LOAD).items():
        emit("ripple_%s_mv" % name[:-2], value, 1e3)

    # trim word at the locked code
    word = mm.program_trim_word(params, code)
    for bit, (lowest, highest) in enumerate(word.pulses):
        emit("trim_pulse%02d_min_v" % bit, lowest)
        emit("trim_pulse%02d_max_v" % bit, highest)
    emit("trim_word_vpgm_min_v", min(lowest for lowest, _ in word.pulses))
    emit("trim_word_vpgm_max_v", max(highest for _, highest in word.pulses))
    emit("trim_word_time_us", word.total_time_s, 1e6)

    # trim word with the shaped pulse, each bit read back at the verify level
    shaped = mm.program_shaped_word(params)
    emit("shaped_word_bits", len(shaped.bits))
    if shaped.bits:
        phases = {
            "peak":    ([bit.peak_v for bit in shaped.bits], "v"),
            "plateau": ([bit.plateau_v for bit in shaped.bits], "v"),
            "verify":  ([bit.verify_v for bit in shaped.bits], "v"),
            "glitch":  ([bit.glitch_s * 1e6 for bit in shaped.bits], "us"),
            "return":  ([bit.return_s * 1e6 for bit in shaped.bits], "us"),
            "entry":   ([bit.verify_s * 1e6 for bit in shaped.bits], "us"),
            "exit":    ([bit.exit_s * 1e6 for bit in shaped.bits], "us"),
        }
        for name, (values, unit) in phases.items():
            emit("shaped_%s_min_%s" % (name, unit), min(values))
            emit("shaped_%s_max_%s" % (name, unit), max(values))
        emit("shaped_verify_ripple_max_mv", max(bit.verify_ripple_v for bit in shaped.bits), 1e3)
        emit("shaped_regulate_min_v", shaped.regulate_v[0])
        emit("shaped_regulate_max_v", shaped.regulate_v[1])
        emit("shaped_word_time_us", shaped.total_time_s, 1e6)
    else:
        print("the shaped word programmed no bit (cal_error %d)" % shaped.cal_error)

    # replica margin over the fuse against the largest shortfall that a trial
    # passes at the locked code
    margin = params.replica_current_a - FUSE_LOAD
    emit("replica_margin_ua", margin, 1e6)
    if result.calibrated and code > 0:
        deficit = mm.passing_deficit(params, code)
        emit("passing_deficit_ua", deficit, 1e6)
        emit("replica_margin_net_ua", margin - deficit, 1e6)
    for trial in result.trial_records:
        frequency = params.frequency_hz[trial.code]
        demand = (mm.replica_current(params, params.trip_upper_v)
                  + mm.divider_current(params, params.trip_upper_v))
        shortfall = demand - mm.pump_current(params, frequency, params.trip_upper_v)
        print("trial code %d: %s, shortfall %.2f uA, highest vpgm %.4f V over the window, %.4f V while reached was free"
              % (trial.code, "passed" if trial.passed else "failed", shortfall * 1e6,
                 trial.window_vpgm_max_v, trial.look_vpgm_max_v))

    if with_chain:
        compare_chain(work, header, netlist, vcc, params, code, kit_cells)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", time.process_time() + children.ru_utime + children.ru_stime)
    emit("wall_s", time.time() - started)


# ------------------------------------------------------------------------------
# Transistor chain
# ------------------------------------------------------------------------------
# At the calibrated code and the next one up. The two decks are independent,
# so they run side by side, one ngspice each.

def compare_chain(work, header, netlist, vcc, params, code, kit_cells):
    extra = [os.path.join(ROOT, "cells", "oscillator.spice")] + kit_cells
    codes = [code, code + 1] if code < 15 else [14, 15]
    predictions = [mm.unregulated_vpgm(params, chain_code, FUSE_LOAD) for chain_code in codes]

    def run_chain(index):
        return pump_bench.chain_vpgm(os.path.join(work, "chain"), codes[index], FUSE_LOAD,
                                     predictions[index], header, netlist, vcc, extra, index)

    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        chains = list(pool.map(run_chain, range(len(codes))))
    errors = []
    for chain_code, predicted, chain in zip(codes, predictions, chains):
        errors.append(abs(predicted - chain["vpgm_v"]))
        emit("code%d_model_v" % chain_code, predicted)
        emit("code%d_transistor_v" % chain_code, chain["vpgm_v"])
        emit("code%d_drift_mv" % chain_code, chain["drift_v"], 1e3)
        emit("code%d_extrapolation_error_mv" % chain_code, chain["error_v"], 1e3)
        emit("code%d_chain_mhz" % chain_code, chain["frequency_hz"], 1e-6)
    emit("unregulated_error_mv", max(errors), 1e3)
    emit("chain_error_mv", max(chain["error_v"] for chain in chains), 1e3)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
