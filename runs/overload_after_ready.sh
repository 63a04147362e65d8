#!/usr/bin/env bash
# ==============================================================================
# overload_after_ready.sh : whole-circuit run of runs/overload_after_ready.sp
# ==============================================================================
# Usage, from the project's root, after `make rtl`:
#
#   signoff sim signoff/mikap.toml regulation --corner tt --out build/signoff/regulation_tt
#   bash runs/overload_after_ready.sh build/signoff/regulation_tt/spec/regulation/tt
#
# The deck is run as signoff runs a bench: the corner header (corner, seed,
# vdd, vlogic, vref) and the cells of the regulation run at tt that signoff
# wrote (with the extracted pump core), every $ROOT include inlined, and
# SPICE_USERINIT_DIR at that run's spice/ folder, whose .spiceinit sets
# ngbehavior=hsa. The run takes about 25 minutes of one core; it writes
# build/overload_after_ready/run.log and overload_waves.txt, and prints the
# figures and the re-arm count.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=$(cd "${1:?the tt folder of a regulation run that signoff wrote}" && pwd)
out=$root/build/overload_after_ready

[ -f "$run_dir/run.sp" ] && [ -f "$run_dir/cells.spice" ] || {
    echo "overload_after_ready: no run.sp and cells.spice in $run_dir"; exit 1; }
[ -f "$root/build/rtl/mikap_cal_cosim.vvp" ] || {
    echo "overload_after_ready: build/rtl/mikap_cal_cosim.vvp is missing (make rtl)"; exit 1; }
spice_dir=$(cd "$run_dir/../../../spice" && pwd)
[ -f "$spice_dir/.spiceinit" ] || { echo "overload_after_ready: no .spiceinit in $spice_dir"; exit 1; }

rm -rf "$out"
mkdir -p "$out"
cp "$run_dir/cells.spice" "$out/cells.spice"

# Header of the signoff run up to its cells, then the deck without its title
# line, each $ROOT include inlined as signoff does
sed -n '1,/^\.include cells\.spice$/p' "$run_dir/run.sp" > "$out/run.sp"
python3 - "$root" "$root/runs/overload_after_ready.sp" >> "$out/run.sp" <<'PYTHON'
import re
import sys
from pathlib import Path

root = sys.argv[1]

def inline(path, first):
    lines = Path(path).read_text().splitlines()
    for line in lines[1:] if first else lines:
        line = line.replace("$ROOT", root)
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            inline(match.group(1), False)
        else:
            print(line)

inline(sys.argv[2], True)
PYTHON

cd "$out"
SPICE_USERINIT_DIR="$spice_dir" ngspice -b run.sp > run.log 2>&1 || {
    tail -20 run.log; echo "overload_after_ready: ngspice failed"; exit 1; }
grep -E '^[a-z_0-9]+ = ' run.log

# Re-arms of the latch (rises of reached_clear) between ready and the step
python3 - overload_waves.txt <<'PYTHON'
import re
import sys

figures = {}
for line in open("run.log"):
    match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
    if match:
        figures[match.group(1)] = float(match.group(2))
ready = figures["t_ready_us"] * 1e-6
rises, last = 0, None
with open(sys.argv[1]) as handle:
    for line in handle:
        fields = line.split()
        time, clear = float(fields[0]), float(fields[9])
        high = clear > 0.9
        if last is not None and high and not last and ready < time < 12e-6:
            rises += 1
        last = high
print(f"rearms_before_step = {rises}")
PYTHON
