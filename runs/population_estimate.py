#!/usr/bin/env python3
# ==============================================================================
# population_estimate.py : the population's oscillator estimate against transients
# ==============================================================================
# Usage: runs/population_estimate.py HEADER NETLIST FOLDER FIRST LAST [WORKERS]
# HEADER is a sample header of signoff (MC_MM_SWITCH=1), whose seed line is
# replaced by each seed from FIRST to LAST; NETLIST is the cells of the same
# run (its population sample folder holds both). For each seed the script runs
#   estimate   the population's oscillator estimate deck: codes 0, 3, 7, 11
#              and 15 timed, every other code from its operating point and
#              interpolated (block_bench.estimated_frequencies),
#   timed      the same deck with every code timed in transient,
#   sweep      the oscillator deck that the population ran before, every code
#              in transient (window of 3.6 periods of the code above, second
#              to third rising edge, 300 steps a window),
# and prints each code's frequency with the estimate's error against the
# timed transient, and the timed transient against the sweep.

import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import block_bench

import population


def run_seed(arguments):
    header, netlist, folder, seed = arguments
    work = Path(folder) / f"seed{seed}"
    work.mkdir(parents=True, exist_ok=True)
    seeded = work / "header.spice"
    seeded.write_text(re.sub(r"^\.option seed=\d+", f".option seed={seed}",
                             Path(header).read_text(), flags=re.MULTILINE))
    cells = population.netlist_with_buffer(work, netlist)
    estimate = block_bench.characterise(work, seeded, cells, ROOT,
                                        kinds=["oscillator_estimate"], tag="_estimate")
    timed = block_bench.characterise(work, seeded, cells, ROOT, kinds=["oscillator_estimate"],
                                     timed=block_bench.CODES, tag="_timed")
    sweep = block_bench.characterise(work, seeded, cells, ROOT, kinds=["oscillator"],
                                     tag="_sweep")
    return seed, estimate, timed, sweep


def main(header, netlist, folder, first, last, workers):
    if ".option seed=" not in Path(header).read_text():
        raise RuntimeError("the header has no seed line")
    jobs = [(header, netlist, folder, seed) for seed in range(first, last + 1)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_seed, jobs))

    errors = {code: [] for code in block_bench.CODES}
    moves = {code: [] for code in block_bench.CODES}
    cpu = {"estimate": [], "timed": [], "sweep": []}
    print("seed code  estimate MHz   timed MHz   sweep MHz   estimate-timed %   timed-sweep %")
    for seed, estimate, timed, sweep in results:
        for code in block_bench.CODES:
            e, t, s = (estimate["frequency_hz"][code], timed["frequency_hz"][code],
                       sweep["frequency_hz"][code])
            error, move = 100 * (e / t - 1), 100 * (t / s - 1)
            errors[code].append(error)
            moves[code].append(move)
            kind = "timed" if code in estimate["timed_codes"] else "estimated"
            print(f"{seed:4d} {code:4d} {e * 1e-6:12.4f} {t * 1e-6:11.4f} {s * 1e-6:11.4f}"
                  f" {error:+14.3f}   {move:+12.3f}   {kind}")
        for name, figures in [("estimate", estimate), ("timed", timed), ("sweep", sweep)]:
            cpu[name].append(figures["cpu_s"])

    print()
    print("code  largest |estimate-timed| %   rms %    largest |timed-sweep| %")
    for code in block_bench.CODES:
        rms = (sum(value ** 2 for value in errors[code]) / len(errors[code])) ** 0.5
        print(f"{code:4d} {max(abs(value) for value in errors[code]):18.3f} {rms:12.3f}"
              f" {max(abs(value) for value in moves[code]):18.3f}")
    timed_codes = set(block_bench.TIMED_CODES)
    estimated = [abs(value) for code in block_bench.CODES if code not in timed_codes
                 for value in errors[code]]
    timed_only = [abs(value) for code in timed_codes for value in errors[code]]
    everything = [abs(value) for values in errors.values() for value in values]
    print()
    print(f"seeds {first} to {last}: largest |estimate-timed| {max(everything):.3f}% "
          f"(estimated codes {max(estimated):.3f}%, timed codes {max(timed_only):.3f}%), "
          f"largest |timed-sweep| {max(abs(v) for vs in moves.values() for v in vs):.3f}%")
    for name, values in cpu.items():
        print(f"CPU of the {name} deck: {min(values):.1f} to {max(values):.1f} s, "
              f"mean {sum(values) / len(values):.1f} s")


if __name__ == "__main__":
    if len(sys.argv) not in (6, 7):
        print("usage: population_estimate.py HEADER NETLIST FOLDER FIRST LAST [WORKERS]")
        sys.exit(2)
    os.environ.setdefault("SIGNOFF_VLOGIC", re.search(
        r"^\.param vlogic=(\S+)", Path(sys.argv[1]).read_text(), re.MULTILINE).group(1))
    main(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]), int(sys.argv[5]),
         int(sys.argv[6]) if len(sys.argv) == 7 else 4)
