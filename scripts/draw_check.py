#!/usr/bin/env python3
# ==============================================================================
# draw_check.py : sample deck against the whole circuit, same seed
# ==============================================================================
# usage: draw_check.py HEADER NETLIST FOLDER SEED...
# HEADER is a sample header of signoff (MC_MM_SWITCH=1); its seed line is
# replaced by each SEED in turn.

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import block_bench

FIGURE = re.compile(r"^(divider_ratio|replica_ratio|v\(\S*ref\))\s*=\s*(\S+)", re.MULTILINE)


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        found["ref" if "ref" in name else name] = float(value)
    if len(found) != 3:
        raise RuntimeError(f"draw check figures missing, found {sorted(found)}")
    return found


def main(header, netlist, folder, seeds):
    header_text = Path(header).read_text()
    if ".option seed=" not in header_text:
        raise RuntimeError("the header has no seed line")
    vlogic = float(re.search(r"^\.param vlogic=(\S+)", header_text, re.MULTILINE).group(1))
    failed = False
    for seed in seeds:
        work = Path(folder) / f"seed{seed}"
        work.mkdir(parents=True, exist_ok=True)
        block_bench.write_spiceinit(work)
        seeded = work / "header.spice"
        seeded.write_text(re.sub(r"^\.option seed=\d+", f".option seed={seed}", header_text,
                                 flags=re.MULTILINE))
        results = {}
        for name, deck in [
            ("sample", block_bench.operating_point_deck(seeded, netlist, vlogic, ROOT, 1e-6)),
            ("whole", block_bench.whole_circuit_check_deck(seeded, netlist, vlogic, ROOT, 1e-6)),
        ]:
            path = work / f"{name}.sp"
            path.write_text(deck)
            text, _ = block_bench.run_ngspice(path, work / f"{name}.log")
            results[name] = figures(text)
        for key in ["divider_ratio", "ref", "replica_ratio"]:
            sample, whole = results["sample"][key], results["whole"][key]
            same = abs(sample - whole) <= 1e-6 * abs(whole)
            failed |= not same
            print(f"seed {seed}  {key:<14} sample deck {sample:.10g}  whole circuit {whole:.10g}"
                  f"  {'equal' if same else 'DIFFERENT'}")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 5:
        print("usage: draw_check.py HEADER NETLIST FOLDER SEED...")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3], [int(seed) for seed in sys.argv[4:]]))
