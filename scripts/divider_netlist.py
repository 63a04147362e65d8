#!/usr/bin/env python3
# ==============================================================================
# divider_netlist.py : writes the tapped vpgm divider and its open-unit case
# ==============================================================================
"""Writes cells/divider.spice and tests/cases/divider_upper_leg_open.spice.

usage: divider_netlist.py [--check]

With --check nothing is written, and the exit status is 1 when either file
differs from what this script writes.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# String and taps
# ------------------------------------------------------------------------------

UNITS       = 385
UNIT_W      = 1.0
UNIT_L      = 3.7
RESISTOR    = "sky130_fd_pr__res_high_po"
CAPACITOR   = "sky130_fd_pr__cap_mim_m3_1"

# tap name, units from ground, select net, level at vpgm for vref 1.2 V
TAPS = [
    ("tap92", 92, "sel01",    "level 01, verify"),
    ("tap68", 68, "sel11",    "level 11, pulse plateau"),
    ("tap66", 66, "sel00",    "level 00, regulation"),
    ("tap65", 65, "seltrial", "level 00 with trial"),
    ("tap56", 56, "sel10",    "level 10, pulse peak"),
]

# Capacitor-held nodes, in units from ground. tap65 and tap68 sit one and two
# units from tap66 and follow it through the string. The span above tap92 is
# held at two more nodes, because its poly to substrate, about 2.2 fF a unit,
# outweighed a single capacitor's share.
HELD = [56, 66, 92, 190, 288]

# ------------------------------------------------------------------------------
# Speed-up capacitors
# ------------------------------------------------------------------------------
# The ladder below makes every held node follow its share of a ramp of vpgm.
# A held node between held neighbours takes from above what it passes below
# plus what its loads draw, each current in proportion to its node's height.
# SCALE_F is the capacitance times span of the bottom capacitor.
#
# The string's own nodes draw their current through the units, so a ladder
# sized for all of it led a 2.2 mV/ns ramp by 8 ns at tt and one sized for
# none lagged it by 15 ns. SPAN_SHARE of it gives the ramp latencies of the
# earlier 35-unit divider.

SCALE_F       = 60e-12
SPAN_SHARE    = 0.2
MIM_F_PER_UM2 = 2.0e-15

# Loads in F. The comparator's input hangs on tap66 through its switch.
COMPARATOR_F   = 0.25e-12
UNIT_NODE_F    = 0.5e-15
TAP_ROUTE_F    = 10e-15
BOTTOM_PLATE_F = 10e-15
POLY_UNIT_F    = 1.7e-15      # the kit's poly to substrate, both ends of a unit

SWITCH = "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"
NOR_N  = "sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"
NOR_P  = "sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def node(height):
    """Net of the string at height units from ground."""
    if height == UNITS:
        return "vpgm"
    if height == 0:
        return "gnd"
    for name, tap, _, _ in TAPS:
        if tap == height:
            return name
    return f"s{height}"


def bottom_plates(height):
    held = [0] + HELD
    return sum(1 for low, high in zip(held, held[1:]) if bottom_node(low, high) == height)


def wire_f(height):
    """Estimated wire load of a string node, F: its route to the next unit, or
    for a tap its route to the switch, and each bottom plate on it."""
    plates = BOTTOM_PLATE_F * bottom_plates(height)
    if not any(tap == height for _, tap, _, _ in TAPS):
        return UNIT_NODE_F + plates
    return TAP_ROUTE_F + plates


def node_load(height):
    """Load of a string node to ground on a ramp, F."""
    return wire_f(height) + POLY_UNIT_F + (COMPARATOR_F if height == 66 else 0.0)


def held_currents():
    """Each held node's share of the load currents on a ramp, F times units.
    A node between held neighbours a and b passes its current to both in
    proportion to its distance from the other."""
    held = [0] + HELD + [UNITS]
    share = {height: 0.0 for height in HELD}
    for low, high in zip(held, held[1:]):
        for height in range(low + 1, high):
            current = SPAN_SHARE * node_load(height) * height
            if low in share:
                share[low] += current * (high - height) / (high - low)
            if high in share:
                share[high] += current * (height - low) / (high - low)
    for height in HELD:
        share[height] += node_load(height) * height
    return share


def ladder():
    """Capacitances from the bottom up: [(low, high, farad)]."""
    share = held_currents()
    held = [0] + HELD + [UNITS]
    capacitors = []
    current = SCALE_F
    for low, high in zip(held, held[1:]):
        capacitors.append((low, high, current / (high - low)))
        if high in share:
            current += share[high]
    return capacitors


def side_um(farad):
    return round((farad / MIM_F_PER_UM2) ** 0.5 / 0.05) * 0.05


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def rule(title):
    bar = "* " + "-" * 78
    return f"{bar}\n* {title}\n{bar}\n"


def string_lines(open_unit):
    lines = []
    for unit in range(1, UNITS + 1):
        top, bottom = node(UNITS - unit + 1), node(UNITS - unit)
        name = f"xr{unit}"
        if unit == open_unit:
            lines.append(f"* {name} left out: the string is open between {top} and {bottom}")
            continue
        lines.append(f"{name:<6} {top:<6} {bottom:<6} gnd {RESISTOR} w={UNIT_W:g} l={UNIT_L:g}")
    return lines


def bottom_node(low, high):
    """Node of a ladder capacitor's bottom plate (c1, met3): the lower one,
    except above tap66, which carries top plates only."""
    return high if low == 66 else low


def capacitor_lines():
    lines = []
    capacitors = ladder()
    for low, high, farad in capacitors[:-1]:
        side = side_um(farad)
        name = f"xc{high}" if low else f"xc{high}_gnd"
        bottom = bottom_node(low, high)
        top = high if bottom == low else low
        lines.append(f"{name:<9} {node(top):<7} {node(bottom):<7} {CAPACITOR} w={side:g} l={side:g}")
    low, high, farad = capacitors[-1]
    side = side_um(2 * farad)
    lines.append(f"{'xctop1':<9} {'topmid':<7} {'vpgm':<7} {CAPACITOR} w={side:g} l={side:g}")
    lines.append(f"{'xctop2':<9} {node(low):<7} {'topmid':<7} {CAPACITOR} w={side:g} l={side:g}")
    return lines


def select_lines():
    lines = [
        "* one-hot tap selects, each a NOR of the level and trial lines",
        "xmn00a  sel00    level1  gnd   gnd  " + NOR_N,
        "xmn00b  sel00    level0  gnd   gnd  " + NOR_N,
        "xmn00c  sel00    trial   gnd   gnd  " + NOR_N,
        "xmp00a  p00a     level1  vcc   vcc  " + NOR_P,
        "xmp00b  p00b     level0  p00a  vcc  " + NOR_P,
        "xmp00c  sel00    trial   p00b  vcc  " + NOR_P,
        "xmntra  seltrial level1  gnd   gnd  " + NOR_N,
        "xmntrb  seltrial level0  gnd   gnd  " + NOR_N,
        "xmntrc  seltrial trialb  gnd   gnd  " + NOR_N,
        "xmptra  ptra     level1  vcc   vcc  " + NOR_P,
        "xmptrb  ptrb     level0  ptra  vcc  " + NOR_P,
        "xmptrc  seltrial trialb  ptrb  vcc  " + NOR_P,
        "xmn01a  sel01    level1  gnd   gnd  " + NOR_N,
        "xmn01b  sel01    level0b gnd   gnd  " + NOR_N,
        "xmp01a  p01      level1  vcc   vcc  " + NOR_P,
        "xmp01b  sel01    level0b p01   vcc  " + NOR_P,
        "xmn10a  sel10    level1b gnd   gnd  " + NOR_N,
        "xmn10b  sel10    level0  gnd   gnd  " + NOR_N,
        "xmp10a  p10      level1b vcc   vcc  " + NOR_P,
        "xmp10b  sel10    level0  p10   vcc  " + NOR_P,
        "xmn11a  sel11    level1b gnd   gnd  " + NOR_N,
        "xmn11b  sel11    level0b gnd   gnd  " + NOR_N,
        "xmp11a  p11      level1b vcc   vcc  " + NOR_P,
        "xmp11b  sel11    level0b p11   vcc  " + NOR_P,
        "",
        "* tap switches at the comparator's input, where no DC current flows",
    ]
    for name, _, select, _ in TAPS:
        lines.append(f"xmsw{name[3:]:<4} fb      {select:<8} {name:<6} gnd  {SWITCH}")
    return lines


def wire_lines():
    lines = []
    for height in range(UNITS - 1, 0, -1):
        if any(tap == height for _, tap, _, _ in TAPS):
            lines.append("* route to the switch" + " and bottom plates" * (bottom_plates(height) > 0))
        elif bottom_plates(height):
            lines.append("* a bottom plate")
        net = node(height)
        lines.append(f"cw_{net:<6} {net:<6} gnd {wire_f(height) * 1e15:g}f")
    lines.append("cw_topmid topmid gnd 5f")
    lines.append("cw_fb     fb     gnd 10f")
    for select in ["sel00", "seltrial", "sel01", "sel10", "sel11"]:
        lines.append(f"cw_{select:<8} {select:<8} gnd 2f")
    for inner in ["p00a", "p00b", "ptra", "ptrb", "p01", "p10", "p11"]:
        lines.append(f"cw_{inner:<8} {inner:<8} gnd 0.5f")
    return lines


PORTS = "vpgm fb level0 level0b level1 level1b trial trialb vcc gnd"


def divider_body(name, open_unit=None):
    taps = "\n".join(f"*   {tap_name}  {tap:>3} units up  {level}"
                     for tap_name, tap, _, level in TAPS)
    resistance = UNITS * 1.554
    return f""".subckt {name} {PORTS}

{rule("Unit string")}
* {UNITS} equal units of about 1.55 kOhm, {resistance:.0f} kOhm in all. Taps:
{taps}
* With vref at 1.2 V these give 5.02, 6.79, 7.00, 7.11 and 8.25 V. Every body
* is on gnd.
{chr(10).join(string_lines(open_unit))}

{rule("Speed-up capacitors")}
* Each capacitor times its span of units is {SCALE_F * 1e12:.0f} pF at the bottom,
* raised above each held node by what that node's loads draw on a ramp (the
* comparator's input on tap66, and a fifth of the string's own), so every
* held node follows a ramp of vpgm at its share. tap65 and tap68 follow tap66 through one and two units; the
* regulator bench shows their latency. The top span is two capacitors in
* series with a floating middle node, so each holds at most half of vpgm even
* with the string open above s288. Bottom plates (c1, met3) face the lower
* node, and none is on tap66.
{chr(10).join(capacitor_lines())}

{rule("Tap select")}
{chr(10).join(select_lines())}

{rule("Estimated wire loads")}
{chr(10).join(wire_lines())}

.ends {name}
"""


def banner(file_name, description):
    bar = "* " + "=" * 78
    return f"{bar}\n* {file_name} : {description}\n{bar}\n"


def divider_file():
    return (banner("divider.spice", "vpgm sense divider with five taps")
            + "* Written by scripts/divider_netlist.py; edit the script, not this file.\n\n"
            + divider_body("divider"))


def open_case_file():
    return (banner("divider_upper_leg_open.spice", "regulator with divider unit 1 open")
            + """* A case netlist written by the project for the divider_open and overvoltage
* peak benches, never part of the product. It is the regulator of
* cells/regulator.spice with the divider that scripts/divider_netlist.py
* writes, less the first unit of the upper leg (xr1), so the string is open
* between vpgm and s384. Written by scripts/divider_netlist.py with the
* divider.

.subckt regulator vpgm vref en enb level0 level0b level1 level1b trial trialb
+                 above over vcc gnd

xcomparator  fb vref en enb above vcc gnd comparator
xdivider     vpgm fb level0 level0b level1 level1b trial trialb vcc gnd divider_unit1_open
xovervoltage vpgm en enb level0 level0b level1 level1b over vcc gnd overvoltage

.ends regulator

""" + divider_body("divider_unit1_open", open_unit=1))


def main(arguments):
    outputs = {ROOT / "cells" / "divider.spice": divider_file(),
               ROOT / "tests" / "cases" / "divider_upper_leg_open.spice": open_case_file()}
    if arguments == ["--check"]:
        stale = [str(path) for path, text in outputs.items()
                 if not path.exists() or path.read_text() != text]
        for path in stale:
            print(f"{path} differs from what divider_netlist.py writes")
        return 1 if stale else 0
    if arguments:
        print(__doc__)
        return 2
    for path, text in outputs.items():
        path.write_text(text)
        print(f"wrote {path}")
    for low, high, farad in ladder():
        print(f"  {node(low):>6} to {node(high):<6} {farad * 1e15:8.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
