#!/usr/bin/env python3
# ==============================================================================
# run_bench.py : build and run the cocotb bench of mikap_cal
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[3]
BENCH = Path(__file__).resolve().parent
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"

CASES = ["nominal_part", "fast_part", "slow_part", "pulses_20ns", "comparator_stuck_high",
         "vref_zero", "latch_set_at_power_up", "second_enable", "enable_offsets",
         "clock_stopped", "code_short_of_replica",
         "verify_nominal", "verify_fast", "verify_slow", "pulse_nominal", "pulse_fast",
         "pulse_slow", "fire_clock_stopped", "ready_clock_stopped", "verify_latch_set", "pulse_return",
         "verify_exit_above", "verify_fall_in_entry", "zap_ignored", "second_zap", "width_zero",
         "verify_from_enable", "enable_pulse", "zap_before_ready", "overload_after_ready"]


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Interpreter with cocotb
# ------------------------------------------------------------------------------
# cocotb lives in the project's venv, so a plain python3 hands over to it.

try:
    from cocotb_tools.runner import get_runner
except ImportError:
    if Path(sys.prefix).resolve() != VENV_PYTHON.parents[1].resolve() and VENV_PYTHON.is_file():
        os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), __file__] + sys.argv[1:])
    fail("cocotb is not installed (make venv installs it from requirements.txt)")

for tool in ("iverilog", "vvp"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not on PATH")


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "logic_bench_results.jsonl"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "mikap_cal.sv"], hdl_toplevel="mikap_cal",
                 build_dir=work / "sim_build", always=True, timescale=("1ns", "1ps"),
                 log_file=work / "build.log")
    python_path = os.pathsep.join([str(BENCH), str(ROOT), os.environ.get("PYTHONPATH", "")])
    runner.test(test_module="test_mikap_cal", hdl_toplevel="mikap_cal",
                build_dir=work / "sim_build", test_dir=work, seed=1,
                extra_env={"MIKAP_RESULTS": str(results), "PYTHONPATH": python_path},
                results_xml=str(work / "results.xml"), log_file=work / "test.log")

    # One result line a case, never a default
    found = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            found[entry["case"]] = int(entry["failures"])
    missing = [case for case in CASES if case not in found]
    if missing:
        fail("no result from " + ", ".join(missing))

    for case in CASES:
        print(f"{case}_failures = {found[case]}")
    print(f"failures = {sum(found.values())}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, subprocess.SubprocessError, RuntimeError, ValueError) as error:
        fail(str(error))
