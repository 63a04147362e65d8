# ==============================================================================
# noise_bench.py : comparator and divider noise estimate from .noise
# ==============================================================================

import math
import os
import re

from model.pump_bench import BenchError, NUMBER, run_ngspice

FIRST_STAGE = ("xregulator.xcomparator.out1", "xregulator.xcomparator.d1")
BELOW_TRIP  = 3e-3      # V at vpgm under the lower trip
START_HZ    = 1e3
STOP_HZ     = 10e9

# noise sources of one device, below its own total
SOURCE = re.compile(r"(_thermal|_1overf|\.1overf|\.id|\.ig[bds]|\.rb[a-z]{2}|\.r[dgs])$")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The regulator with the divider and overvoltage string on vpgm, just under
# the lower trip so that above is low and the first stage is near balance.
# The estimate is the first stage's differential output noise over the
# sweep, divided by its gain from vpgm at the low end. The later stages and
# the output gates are left out, because their noise reaches vpgm divided by
# the first stage's gain.

def deck(header, netlist, root, vpgm):
    output = "v(%s, %s)" % FIRST_STAGE
    lines = [
        "Mikap comparator noise at the lower trip",
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s/cells/regulator.spice" % root,
        "",
        "* the top divider capacitor is a stacked pair with no DC path at its middle",
        ".option rshunt=1e12",
        "",
        "vsupply   vcc    0  {vdd}",
        "vrefsrc   vrsrc  0  {vref}",
        "rref      vrsrc  vref  100",
        "ven       en     0  {vdd}",
        "venb      enb    0  0",
        "vvpgm     vpsrc  0  dc %.6f ac 1" % vpgm,
        "rvpgm     vpsrc  vpgm  100",
        "",
        "vlevel0   level0   0  0",
        "vlevel0b  level0b  0  {vdd}",
        "vlevel1   level1   0  0",
        "vlevel1b  level1b  0  {vdd}",
        "vtrial    trial    0  0",
        "vtrialb   trialb   0  {vdd}",
        "",
        "xregulator vpgm vref en enb level0 level0b level1 level1b trial trialb above over vcc 0",
        "+          regulator",
        "cabove    above  0  10f",
        "cover     over   0  5f",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let above_op = v(above)",
        "echo \"above_v = $&above_op\"",
        "ac dec 10 %g %g" % (START_HZ, STOP_HZ),
        "let gain = mag(v(%s) - v(%s))" % FIRST_STAGE,
        "let gain_low = gain[0]",
        "echo \"gain_low = $&gain_low\"",
        "noise %s vvpgm dec 10 %g %g 1" % (output, START_HZ, STOP_HZ),
        "setplot noise2",
        "print all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def parse(text):
    """Device totals of output noise, the ngspice total and the gain."""
    if re.search(r"^\s*Error\b|simulation\(s\) aborted", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError("ngspice reported an error in the noise run")
    gain = re.findall(r"^gain_low = %s\s*$" % NUMBER, text, re.MULTILINE)
    above = re.findall(r"^above_v = %s\s*$" % NUMBER, text, re.MULTILINE)
    total = re.findall(r"^onoise_total = (\S+)\s*$", text, re.MULTILINE)
    if len(gain) != 1 or len(above) != 1 or len(total) != 1:
        raise BenchError("noise run printed no gain, no above level or no total")
    devices = {}
    for name, value in re.findall(r"^onoise_total[._](\S+) = (\S+)\s*$", text, re.MULTILINE):
        if SOURCE.search(name):
            continue
        try:
            devices[name] = float(value)
        except ValueError:
            raise BenchError("noise of %s is not a number: %s" % (name, value))
    if not devices:
        raise BenchError("noise run printed no device contributions")
    return {"gain": float(gain[0]), "above_v": float(above[0]), "total_v": float(total[0]),
            "devices": devices}


def estimate(figures):
    """Noise at vpgm, rms, from the devices that give a real contribution.
    Fully-on switches read nan or negative thermal noise in this kit, so they
    are left out and counted."""
    gain = figures["gain"]
    if not gain > 0.1:
        raise BenchError("first stage gain %.3g from vpgm is too low: not at its trip" % gain)
    good = {name: value for name, value in figures["devices"].items()
            if math.isfinite(value) and value >= 0}
    left_out = sorted(set(figures["devices"]) - set(good))
    divider = [value for name, value in good.items() if "xdivider." in name]
    if not divider:
        raise BenchError("no divider resistor appears among the noise sources")
    return {
        "noise_vpgm_v":         math.sqrt(sum(value * value for value in good.values())) / gain,
        "noise_divider_vpgm_v": math.sqrt(sum(value * value for value in divider)) / gain,
        "noise_gain":           gain,
        "noise_left_out":       left_out,
    }


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def characterise(run_dir, trip_lower_v, header=None, netlist=None, root=None, vcc=None):
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    root = root or os.environ.get("ROOT", os.getcwd())
    vcc = float(vcc if vcc is not None else os.environ["SIGNOFF_VDD"])
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(os.path.abspath(run_dir), "noise.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, root, trip_lower_v - BELOW_TRIP))
    figures = parse(run_ngspice(path))
    if figures["above_v"] > 0.5 * vcc:
        raise BenchError("above is high at the noise operating point")
    return estimate(figures)
