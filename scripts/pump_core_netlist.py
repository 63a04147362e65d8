#!/usr/bin/env python3
# ==============================================================================
# pump_core_netlist.py : simulated netlist of the drawn pump core
# ==============================================================================
"""Magic's extraction of pump_core, with its pump diodes rewritten for
ngspice 45, which stalls on the card's sidewall charge (Mikap design notes,
section 2.3)."""

import os
import re
import sys

DIODE = "sky130_fd_pr__diode_pw2nd_11v0"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "pump_core.spice")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Diode series resistance
# ------------------------------------------------------------------------------
# The card sets the diode's rs to rs_int, and ngspice divides rs by the
# instance's area, so a diode's series resistance is rs_int / area and rs_int
# is a resistance times an area. A run of the card at 27 C with 10 mA into
# 25 um2 and 40 mA into 100 um2, rs_int=981, read 39.24 and 9.81 Ohm.

def series_resistance(rs_int, area):
    return rs_int / area


def rs_int_for(resistance, area):
    return resistance * area


def number(value, what):
    if not NUMBER.match(value):
        raise NetlistError(f"{what} is not a number: {value!r}")
    return float(value)


def settings_of(fields, line):
    values = {}
    for field in fields:
        if field.count("=") != 1 or field.startswith("=") or field.endswith("="):
            raise NetlistError(f"garbled setting {field!r} in: {line.strip()}")
        key, value = field.split("=")
        values[key.lower()] = value
    return values


def diode_settings(line, fields, needed):
    values = settings_of(fields[4:], line)
    missing = [name for name in needed if name not in values]
    if missing:
        raise NetlistError(f"diode without {', '.join(missing)}: {line.strip()}")
    for name in needed:
        number(values[name], name)
    if "area" in needed and float(values["area"]) <= 0:
        raise NetlistError(f"diode area is not positive: {line.strip()}")
    return values


def resistance_area(schematic_text):
    """Series resistance times area of the schematic's pump diodes, which
    must be the same for every diode."""
    products = set()
    for line in schematic_text.replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3] == DIODE:
            values = diode_settings(line, fields, ("area", "rs_int"))
            area = float(values["area"])
            resistance = series_resistance(float(values["rs_int"]), area)
            products.add(round(resistance * area, 6))
    if not products:
        raise NetlistError("no " + DIODE + " in the schematic")
    if len(products) != 1:
        raise NetlistError(f"the schematic's diodes differ in resistance times area: "
                           f"{sorted(products)}")
    return products.pop()


# ------------------------------------------------------------------------------
# Sidewall from the kit's card
# ------------------------------------------------------------------------------

def sidewall_card(kit_root):
    """Sidewall capacitance per um at the typical corner, its corner factor
    and its temperature coefficient, from the kit's card."""
    card = os.path.join(kit_root, "sky130A", "libs.tech", "combined",
                        "continuous", "models_diodes.spice")
    with open(card) as handle:
        text = handle.read()
    start = text.index(".subckt  " + DIODE + " ")
    end = text.index(".ends " + DIODE, start)
    body = text[start:end]
    cjsw = re.search(r"\+\s*cjsw\s*=\s*\{([^}]*)\}", body)
    ctp = re.search(r"\+\s*ctp\s*=\s*(\S+)", body)
    if not cjsw or not ctp:
        raise NetlistError("no cjsw or ctp in the card of " + DIODE)

    # the card writes cjsw as a product of numbers and one corner factor
    factors = [term.strip() for term in cjsw.group(1).split("*")]
    corner = [term for term in factors if not re.fullmatch(r"[-+0-9.eE]+", term)]
    if len(corner) != 1:
        raise NetlistError("unexpected cjsw in the card of " + DIODE + ": " + cjsw.group(1))
    per_um = 1.0
    for term in factors:
        if term not in corner:
            per_um *= float(term)
    return per_um, corner[0], ctp.group(1)


# ------------------------------------------------------------------------------
# Transistor fingers
# ------------------------------------------------------------------------------

def merge_fingers(lines):
    """One instance for the fingers of each drawn transistor, with nf set,
    since ngspice spends its time on device evaluations."""
    groups = {}
    others = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and "fet_" in fields[5]:
            name, drain, gate, source, body, model = fields[:6]
            values = settings_of(fields[6:], line)
            key = (model, gate, body, frozenset((drain, source)), values["l"], values["w"])
            if key not in groups:
                groups[key] = [name, drain, gate, source, body, model, values, 0]
                others.append(key)
            else:
                group_values = groups[key][6]
                for area in ("ad", "as", "pd", "ps"):
                    total = float(group_values[area]) + float(values[area])
                    group_values[area] = f"{total:.6g}"
            groups[key][7] += 1
            continue
        others.append(line)

    merged = []
    for item in others:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        name, drain, gate, source, body, model, values, fingers = groups[item]
        finger_width = float(values["w"])
        values = dict(values, w=f"{finger_width * fingers:.6g}", nf=str(fingers))
        settings = " ".join(f"{key}={value}" for key, value in values.items())
        merged.append(f"{name} {drain} {gate} {source} {body} {model} {settings}\n")
    return merged


# ------------------------------------------------------------------------------
# Rewrite
# ------------------------------------------------------------------------------

def rewrite(lines, card, product):
    """The extracted lines with each pump diode's sidewall as a linear
    capacitor and its rs_int from its own area; returns (lines, diodes)."""
    per_um, corner, ctp = card
    rewritten = []
    sidewalls = []
    diodes = 0
    for line in lines:
        fields = line.split()
        if DIODE in fields and (len(fields) < 4 or fields[3] != DIODE):
            raise NetlistError(f"diode line not in the form NAME ANODE CATHODE {DIODE}: "
                               f"{line.strip()}")
        if len(fields) >= 4 and fields[3] == DIODE:
            name, anode, cathode = fields[:3]
            values = diode_settings(line, fields, ("area", "perim"))
            area = float(values["area"])
            perimeter = float(values.pop("perim"))
            values["perim"] = "0"
            values["rs_int"] = f"{rs_int_for(product / area, area):.6g}"
            settings = " ".join(f"{key}={value}" for key, value in values.items())
            rewritten.append(f"{name} {anode} {cathode} {DIODE} {settings}\n")

            # scale carries the corner's factor, since signoff reads plain values only
            capacitance = perimeter * per_um
            sidewalls.append(f"Csw_{name} {anode} {cathode} {capacitance:.6g} "
                             f"scale={{{corner}}} tc1={ctp}\n")
            diodes += 1
            continue
        if line.lower().startswith(".ends"):
            rewritten.append("* diode sidewalls, perimeter times the card's cjsw\n")
            rewritten.extend(sidewalls)
        rewritten.append(line)

    if diodes == 0:
        raise NetlistError("no " + DIODE + " in the extraction")
    return merge_fingers(rewritten), diodes


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: pump_core_netlist.py MAGIC_NETLIST OUTPUT")
    source, target = sys.argv[1:]
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    try:
        card = sidewall_card(os.environ["PDK_ROOT"])
        with open(SCHEMATIC) as handle:
            product = resistance_area(handle.read())
        with open(source) as handle:
            lines, diodes = rewrite(handle.readlines(), card, product)
    except (OSError, NetlistError) as error:
        sys.exit(f"pump_core_netlist.py: {error}")

    header = [
        "* pump_core, simulated netlist of the drawn core\n",
        "* Generated by scripts/pump_core_netlist.py from Magic's extraction\n",
        f"* ({source}). Do not edit.\n",
    ]
    with open(target, "w") as handle:
        handle.writelines(header + lines)
    print(f"wrote {target}: {diodes} diodes with linear sidewalls, "
          f"series resistance {product:g} Ohm um2 over the area")


if __name__ == "__main__":
    main()
