#!/usr/bin/env python3
# ==============================================================================
# worst_sample.py : population screening, then its worst seed on transistors
# ==============================================================================

import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parent.parent)
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import dataclasses

import population
from model import block_bench
from model import mikap_model
from model import pump_bench

SEEDS = 200
WORKERS = 4
SHORTLIST = 8
SETTLE_S = 2e-6
REGULATION_S = 2e-6
ENABLE_S = 1e-6

# The first pass times the oscillator at one code in the middle of the codes
# that slow_cold parts lock (4 to 9), in its operating point deck
# (block_bench.first_pass_deck), and scales the nominal frequencies of every
# code by its ratio.
FIRST_PASS_CODE = block_bench.FIRST_PASS_CODE
FIRST_PASS_KINDS = ["regulator", "first_pass"]

# The seed check holds vpgm at 7.0 V through 1 mOhm, because the discharge
# switch is on while pump_en is low, and the operating point deck holds the
# replica's node 1.1 mV lower through 10 Ohm. The replica's ratio then moves
# by about 4 parts in 10^6, against a spread of 0.3% between samples.
DIVIDER_TOLERANCE = 1e-7
REPLICA_TOLERANCE = 1e-5


# ------------------------------------------------------------------------------
# Seeded header
# ------------------------------------------------------------------------------

def seeded_header(folder, header, seed):
    """The corner's header with mismatch on at one seed.

    The deck writes its own seed and MC_MM_SWITCH=1 ahead of the include. The
    header's own MC_MM_SWITCH=0 line is dropped, because a later .param line
    would override the earlier one, while for .option seed the first wins.
    """
    text = Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=", text, re.MULTILINE):
        raise RuntimeError(f"{header} sets no MC_MM_SWITCH")
    body = re.sub(r"^\.param MC_MM_SWITCH=.*$", "* MC_MM_SWITCH set above", text,
                  flags=re.MULTILINE)
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(f"* seed {seed}\n.option seed={seed}\n.param MC_MM_SWITCH=1\n{body}")
    return str(path)


# ------------------------------------------------------------------------------
# Screening
# ------------------------------------------------------------------------------

def screen(arguments):
    folder, header, netlist, vcc, seed, known = arguments
    work = Path(folder) / f"seed{seed}"
    work.mkdir(parents=True, exist_ok=True)
    sample = population.screen_sample(work, seeded_header(work, header, seed), netlist, vcc,
                                      known)
    rows = dict(population.figures(sample))
    rows["divider_ratio"] = sample["blocks"]["divider_ratio"]
    rows["replica_ratio"] = sample["blocks"]["replica_ratio"]
    rows["ref_v"] = sample["blocks"]["ref_v"]
    return seed, rows


def first_pass_sample(arguments):
    """First pass: the sample's regulator deck and the operating point deck's
    first operating point, which the second pass keeps, and its oscillator at
    one code."""
    folder, header, netlist, seed = arguments
    work = Path(folder) / f"seed{seed}"
    work.mkdir(parents=True, exist_ok=True)
    header_seed = seeded_header(work, header, seed)
    known = block_bench.characterise(work / "blocks", header_seed, netlist, ROOT,
                                     kinds=FIRST_PASS_KINDS)
    known["first_pass_hz"] = known["frequency_hz"][FIRST_PASS_CODE]
    # The second pass takes the ring's figures from its own oscillator deck.
    known["ref_v"] = [None] * len(known["ref_v"])
    return seed, known


def scaled_parameters(nominal, nominal_first_hz, figures):
    """The nominal part with the sample's trips, latencies, divider and
    replica currents, and the nominal frequencies scaled by the sample's ratio
    at the first-pass code."""
    scale = figures["first_pass_hz"] / nominal_first_hz
    return dataclasses.replace(
        nominal,
        trip_upper_v      = figures["trip_upper_v"],
        trip_lower_v      = figures["trip_lower_v"],
        latency_rise_s    = figures["latency_rise_s"],
        latency_fall_s    = figures["latency_fall_s"],
        divider_current_a = figures["divider_current_a"],
        replica_current_a = figures["replica_current_a"],
        frequency_hz      = [value * scale for value in nominal.frequency_hz])


def first_pass_estimate(nominal, nominal_first_hz, figures):
    """The model's lowest vpgm of the sample, with the nominal pump."""
    params = scaled_parameters(nominal, nominal_first_hz, figures)
    result = mikap_model.calibrate(params, load_a=population.FUSE_LOAD_A,
                                   find_lowest_holding=False)
    calibrated = bool(result.calibrated) and math.isfinite(result.vpgm_min_v)
    return (1 if calibrated else 0, result.vpgm_min_v if calibrated else 0.0)


def shortlist(estimates, count):
    """Seeds of the count lowest first-pass figures; an uncalibrated one first."""
    ranked = sorted(estimates.items(), key=lambda item: (item[1][0], item[1][1], item[0]))
    return [seed for seed, _ in ranked[:count]]


def worst(results):
    """Seed with the lowest vpgm_min; a sample that does not calibrate is worst."""
    def key(item):
        seed, rows = item
        return (rows["calibrated"], rows["vpgm_min_v"], seed)
    return min(results, key=key)


# ------------------------------------------------------------------------------
# Whole circuit at one seed
# ------------------------------------------------------------------------------

def whole_circuit_deck(header, netlist, seed, stop_s, root=ROOT, check=False):
    """The regulation bench's whole circuit at one seed.

    With check set, the logic is replaced by sources and vpgm is held at
    7.0 V for one operating point that reads the divider ratio. Icarus in
    d_cosim cannot run a second analysis, so this check is a deck of its own,
    with the same seed lines, header and instances.
    """
    bench = (root / "benches" / "whole_circuit.inc").read_text().replace("$ROOT", str(root))
    if check:
        kept = []
        skipping = False
        for line in bench.splitlines():
            word = line.split()[0].lower() if line.split() else ""
            if not line.startswith("+"):
                skipping = word.startswith("a") or word == ".model"
            if not skipping:
                kept.append(line)
        pins = [("l_code0", "{vlogic}"), ("l_code1", "{vlogic}"), ("l_code2", "{vlogic}"),
                ("l_code3", "{vlogic}"), ("l_pump_en", "0"), ("l_replica_en", "0"),
                ("l_clear", "0"), ("l_level0", "0"), ("l_level1", "0"), ("l_trial", "0"),
                ("ready", "0"), ("fire", "0"), ("cal_error", "0")]
        bench = "\n".join(kept + [""] + [f"v{name:<13} {name:<13} 0  {level}"
                                          for name, level in pins]
                          + ["vforce         vpgm_force    0  7.0",
                             "rforce         vpgm_force    vpgm  10"])
        # The replica, near the end of the instance list, is switched on
        # for a figure that follows the last draws.
        vlogic = float(os.environ["SIGNOFF_VLOGIC"])
        control = f"""alter vl_replica_en dc = {vlogic:.6g}
alter rforce = 1m
op
let divider_ratio = v(xmikap.xregulator.fb) / v(vpgm)
let replica_ratio = v(xmikap.xreplica.sink) / v(vpgm)
print divider_ratio replica_ratio
echo \"worst sample deck: done\""""
    else:
        control = f"""save vpgm ready cal_error enable code0 code1 code2 code3 xmikap.xregulator.fb
+    xmikap.xoscillator.ref
tran 0.5n {stop_s:.6g} 0 0.5n
let t_ready = -1
meas tran t_en    when v(enable)=0.8 rise=1
meas tran t_ready when v(ready)=0.8 rise=1
meas tran error_max max v(cal_error)
if t_ready le 0
  echo "worst sample deck: ready never rose"
else
  let t_settle = t_ready + {SETTLE_S:.6g}
  if t_settle ge {stop_s - 0.5e-6:.6g}
    echo "worst sample deck: ready rose too late for the window"
  else
    meas tran vpgm_min min v(vpgm) from=$&t_settle to={stop_s:.6g}
    meas tran vpgm_max max v(vpgm) from=$&t_settle to={stop_s:.6g}
    meas tran vpgm_avg avg v(vpgm) from=$&t_settle to={stop_s:.6g}
    meas tran fb_avg avg v(xmikap.xregulator.fb) from=$&t_settle to={stop_s:.6g}
    meas tran ref_avg avg v(xmikap.xoscillator.ref) from=$&t_settle to={stop_s:.6g}
    let ready_us = (t_ready - t_en) * 1e6
    let ratio_avg = fb_avg / vpgm_avg
    let last = length(time) - 1
    let code_locked = (v(code0)[last] gt 0.8) + 2*(v(code1)[last] gt 0.8) + 4*(v(code2)[last] gt 0.8) + 8*(v(code3)[last] gt 0.8)
    echo "vpgm_min_v = $&vpgm_min"
    echo "vpgm_max_v = $&vpgm_max"
    echo "vpgm_avg_v = $&vpgm_avg"
    echo "ready_time_us = $&ready_us"
    echo "code = $&code_locked"
    echo "cal_error_v = $&error_max"
    echo "running_divider_ratio = $&ratio_avg"
    echo "running_ref_v = $&ref_avg"
  end
end
echo \"worst sample deck: done\""""
    return f"""Mikap worst sample on the whole circuit
* ==============================================================================
* worst sample deck : whole circuit with the logic at one seed
* ==============================================================================

.option seed={seed}
.param MC_MM_SWITCH=1
.include {header}
.include {netlist}
.include {root}/cells/regulator.spice
.include {root}/cells/oscillator.spice
.include {root}/cells/mikap.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12
.param vref_ohm = 200

{bench}

.control
set num_threads=1
{control}
.endc

.end
"""


FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def parse_seed_check(text):
    """Divider ratio and replica ratio of the seed check deck."""
    if "worst sample deck: done" not in text:
        raise RuntimeError("the seed check deck did not reach its end")
    values = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in ("divider_ratio", "replica_ratio") if name not in values]
    if missing:
        raise RuntimeError("the seed check printed no " + " or ".join(missing))
    return values["divider_ratio"], values["replica_ratio"]


def same_draws(whole, screened):
    """Both ratios of the seed check against the screened sample's."""
    return (math.isclose(whole[0], screened[0], rel_tol=DIVIDER_TOLERANCE)
            and math.isclose(whole[1], screened[1], rel_tol=REPLICA_TOLERANCE))


def parse_whole_circuit(text):
    for problem in ["ready never rose", "ready rose too late"]:
        if f"worst sample deck: {problem}" in text:
            raise RuntimeError(f"whole circuit: {problem}")
    if "worst sample deck: done" not in text:
        raise RuntimeError("the whole-circuit deck did not reach its end")
    values = {name: float(value) for name, value in FIGURE.findall(text)}
    needed = ["vpgm_min_v", "vpgm_max_v", "vpgm_avg_v", "ready_time_us",
              "code", "cal_error_v"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise RuntimeError("whole circuit figures missing: " + ", ".join(missing))
    return values


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    header, netlist, vcc = population.environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.getcwd()) / "worst_sample"
    folder.mkdir(parents=True, exist_ok=True)
    seeds = int(os.environ.get("WORST_SAMPLE_SEEDS", SEEDS))
    workers = int(os.environ.get("WORST_SAMPLE_WORKERS", WORKERS))
    started = time.monotonic()

    # nominal blocks and pump, mismatch off as the corner's header has it
    nominal_folder = folder / "nominal"
    nominal_folder.mkdir(parents=True, exist_ok=True)
    netlist_buffer = population.netlist_with_buffer(nominal_folder, netlist)
    nominal_blocks = block_bench.characterise(nominal_folder / "blocks", header,
                                              netlist_buffer, ROOT,
                                              kinds=population.SAMPLE_KINDS)
    nominal_first = block_bench.characterise(nominal_folder / "first", header, netlist_buffer,
                                             ROOT, kinds=["first_pass"])
    nominal_first_hz = nominal_first["frequency_hz"][FIRST_PASS_CODE]
    nominal_pump = pump_bench.characterise(str(nominal_folder / "pump"), header, netlist,
                                           str(ROOT), vcc)
    nominal = mikap_model.Parameters.from_figures(vcc, nominal_pump, nominal_blocks, None)

    # first pass, every seed, one single-threaded ngspice a worker
    jobs = [(folder / "screen", header, netlist_buffer, seed) for seed in range(1, seeds + 1)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        first = dict(pool.map(first_pass_sample, jobs))
    estimates = {seed: first_pass_estimate(nominal, nominal_first_hz, figures)
                 for seed, figures in first.items()}
    chosen = shortlist(estimates, SHORTLIST)
    first_cpu = sum(figures["cpu_s"] for figures in first.values())
    print(f"first pass: lowest estimates " + ", ".join(
        f"seed {seed} {estimates[seed][1]:.4f} V" for seed in chosen))

    # second pass, the population's own computation on the shortlist, with
    # the regulator and operating point decks of the first pass
    jobs = [(folder / "screen", header, netlist, vcc, seed, first[seed]) for seed in chosen]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(screen, jobs))
    for seed, rows in results:
        print(f"screen seed {seed}: calibrated {rows['calibrated']:.0f}, code {rows['code']:.0f}, "
              f"vpgm_min {rows['vpgm_min_v']:.4f} V, ready {rows['ready_time_us']:.2f} us, "
              f"first pass {estimates[seed][1]:.4f} V")
    seed, rows = worst(results)
    screen_wall = time.monotonic() - started
    print(f"screened_seeds = {seeds}")
    print(f"shortlist_seeds = {len(chosen)}")
    print(f"first_pass_rank = {chosen.index(seed) + 1}")
    print(f"first_pass_cpu_s = {first_cpu:.1f}")
    print(f"second_pass_cpu_s = {sum(rows['cpu_s'] for _, rows in results):.1f}")
    print(f"screen_workers = {workers}")
    print(f"screen_wall_s = {screen_wall:.1f}")
    print(f"seed = {seed}")
    print(f"model_vpgm_min_v = {rows['vpgm_min_v']:.6g}")
    print(f"model_code = {rows['code']:.0f}")
    print(f"model_ready_time_us = {rows['ready_time_us']:.6g}")

    # whole circuit at the worst seed
    work = folder / "whole"
    work.mkdir(parents=True, exist_ok=True)
    block_bench.write_spiceinit(work)
    header_seed = seeded_header(work, header, seed)
    netlist_buffer = population.netlist_with_buffer(work, netlist)
    ready_s = rows["ready_time_us"] * 1e-6 if rows["ready_time_us"] > 0 else 12e-6
    stop_s = ENABLE_S + ready_s + 1e-6 + SETTLE_S + REGULATION_S

    # the seed check must read the screened draws
    check = work / "seed_check.sp"
    check.write_text(whole_circuit_deck(header_seed, netlist_buffer, seed, stop_s, check=True))
    text, _ = block_bench.run_ngspice(check, work / "seed_check.log")
    whole = parse_seed_check(text)
    same = same_draws(whole, (rows["divider_ratio"], rows["replica_ratio"]))
    print(f"divider_ratio_screen = {rows['divider_ratio']:.10g}")
    print(f"divider_ratio_whole = {whole[0]:.10g}")
    print(f"replica_ratio_screen = {rows['replica_ratio']:.10g}")
    print(f"replica_ratio_whole = {whole[1]:.10g}")
    print(f"seed_check = {1 if same else 0}")
    if not same:
        raise RuntimeError("the whole circuit does not draw as the screened seed")

    deck = work / "whole_circuit.sp"
    deck.write_text(whole_circuit_deck(header_seed, netlist_buffer, seed, stop_s))
    whole_started = time.monotonic()
    text, cpu = block_bench.run_ngspice(deck, work / "whole_circuit.log")
    values = parse_whole_circuit(text)
    print(f"running_divider_ratio = {values.get('running_divider_ratio', -1):.6g}")
    print(f"running_ref_v = {values.get('running_ref_v', -1):.6g}")
    code = int(values["code"])
    print(f"screen_ref_code{code}_v = {rows['ref_v'][code]:.6g}")

    print(f"vpgm_min_v = {values['vpgm_min_v']:.6g}")
    print(f"vpgm_max_v = {values['vpgm_max_v']:.6g}")
    print(f"vpgm_avg_v = {values['vpgm_avg_v']:.6g}")
    print(f"code = {values['code']:.0f}")
    print(f"ready_time_us = {values['ready_time_us']:.6g}")
    print(f"cal_error_v = {values['cal_error_v']:.6g}")
    print(f"whole_cpu_s = {cpu:.1f}")
    print(f"whole_wall_s = {time.monotonic() - whole_started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"worst_sample bench failed: {error}", file=sys.stderr)
        sys.exit(1)
