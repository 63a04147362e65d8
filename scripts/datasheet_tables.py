#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py : electrical characteristics table from a sign-off run
# ==============================================================================

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow_cold", "fast_hot"]

# Source of each bench's figures. signoff's values name every netlist of a
# configuration of kind models "schematic", so the benches that hold the
# drawn pump core, which is simulated from its extraction, are listed here.
BENCH_SOURCES = {
    "model":        "model",
    "model_fit":    "model",
    "population":   "model, transistor blocks",
    "worst_sample": "extracted, with the logic",
    "regulation":   "extracted, with the logic",
    "disable":      "extracted, with the logic",
    "divider_open": "extracted, with the logic",
    "pump_enable":  "extracted core",
    "logic_reset":  "Icarus",
    "logic_sequence": "Icarus",
    "logic_bench":  "cocotb, model",
    "logic_flow":   "OpenROAD",
}


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

def load_rows(config):
    rows = []
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include")
    if included:
        for path in ([included] if isinstance(included, str) else included):
            rows += load_rows(ROOT / path)
    return rows + data.get("spec", [])


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        raise TableError(f"row {row['name']} has no limit")
    if row.get("samples"):
        statistic = row.get("statistic")
        text += f", {statistic} of {row['samples']}" if statistic else f", every one of {row['samples']}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


# ------------------------------------------------------------------------------
# Values of the run
# ------------------------------------------------------------------------------

def load_values(path):
    if not path.is_file():
        raise TableError(f"no values file {path}")
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for record in reader:
            corner = record["where"].split()[0].rstrip(",") if record["where"] else "tt"
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: value {record['value']!r} of {record['row']} is not a number")
            values[record["row"]][corner].append(value)
            netlists[record["row"]].add(record.get("netlist", ""))
    return values, netlists


def worst(row, numbers):
    if row.get("min") is not None and row.get("max") is None:
        return min(numbers)
    if row.get("max") is not None and row.get("min") is None:
        return max(numbers)
    return None


def figure_text(row, numbers):
    if not numbers:
        return ""
    if len(numbers) == 1 or row.get("statistic"):
        return f"{numbers[0]:.4g}"
    low, high = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
    if row.get("min") is not None and row.get("max") is not None:
        return low if low == high else f"{low} to {high}"
    return f"{worst(row, numbers):.4g}"


def source_text(row, netlists):
    bench = row["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    kinds = {name for name in netlists.get(row["name"], set()) if name}
    if "layout" in kinds:
        return "extracted"
    if kinds == {"schematic"}:
        return "schematic"
    return ", ".join(sorted(kinds)) or "not run"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(rows, values, netlists, run_name):
    header = ["Row", "Limit", "tt", "slow_cold", "fast_hot", "Source"]
    body = []
    for row in rows:
        figures = values.get(row["name"], {})
        cells = [figure_text(row, figures.get(corner, [])) for corner in CORNERS]
        if not any(cells):
            cells = ["not run"] + [""] * (len(CORNERS) - 1)
        body.append([row["name"], limit_text(row)] + cells + [source_text(row, netlists)])
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [".. Generated by scripts/datasheet_tables.py from " + run_name + ".",
             "   Do not edit by hand.", "", rule,
             "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    lines += [rule, ""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 3:
        raise TableError("usage: datasheet_tables.py CONFIG VALUES_CSV RUN_NAME > TABLE.rst")
    config, values_path, run_name = arguments
    values, netlists = load_values(Path(values_path))
    sys.stdout.write(table(load_rows(Path(config)), values, netlists, run_name))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, KeyError, OSError) as error:
        sys.exit(f"datasheet_tables: {error}")
