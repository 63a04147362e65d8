# ==============================================================================
# pump_bench.py : pump core characterisation at held vpgm
# ==============================================================================

import math
import os
import re
import subprocess

STAGES       = 4
BRANCHES     = ("a", "b")
MIM          = "sky130_fd_pr__cap_mim_m3_1"

# Fit points as (output current, held vpgm). The bench clock of each point is
# placed from a rough law so that the point lands in the region where the
# codes are used at every corner, with the current varied apart from I/f.
POINTS = (
    (80e-6,  8.0),
    (160e-6, 8.0),
    (80e-6,  6.8),
    (160e-6, 6.8),
)
SETTLE_CYCLES  = 10
AVERAGE_CYCLES = 5

# rough law for placing the points
GUESS_ALPHA    = 0.93
GUESS_DIODE_V  = 0.70
GUESS_DENSITY  = 2e-15     # F/um2 of MIM


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Stage capacitance from the netlist
# ------------------------------------------------------------------------------

def subcircuit(text, name):
    match = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b" % re.escape(name), text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("no subcircuit %s in the netlist" % name)
    return match.group(0).replace("\n+", " ")


def mim_units(text):
    """(node, node, w, l) of each MIM instance of pump_core."""
    units = []
    for line in subcircuit(text, "pump_core").splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3] != MIM:
            continue
        width = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", line)
        length = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", line)
        if not width or not length:
            raise BenchError("MIM without w or l: %s" % line.strip())
        units.append((fields[1].lower(), fields[2].lower(), float(width.group(1)), float(length.group(1))))
    if not units:
        raise BenchError("no MIM in pump_core")
    return units


def unit_size(units):
    sizes = {(width, length) for _, _, width, length in units}
    if len(sizes) != 1:
        raise BenchError("pump_core MIM units differ in size: %s" % sorted(sizes))
    return sizes.pop()


def stage_units(units):
    """Capacitance of each stage of both branches, in units, with a stacked
    stage counted as its two halves in series."""
    def between(first, second):
        return sum(1 for node_1, node_2, _, _ in units if {node_1, node_2} == {first, second})

    stages = []
    for stage in range(1, STAGES + 1):
        total = 0.0
        for branch in BRANCHES:
            top, middle, plate = "%s%d" % (branch, stage), "%sm%d" % (branch, stage), "plate_%s%d" % (branch, stage)
            direct = between(top, plate)
            upper, lower = between(top, middle), between(middle, plate)
            series = upper * lower / (upper + lower) if upper and lower else 0.0
            if direct + series == 0:
                raise BenchError("stage %d of branch %s has no capacitor" % (stage, branch))
            total += direct + series
        stages.append(total)
    return stages


def harmonic_stage_units(stages):
    """Stage value that gives the same output resistance as the N stages."""
    return len(stages) / sum(1.0 / value for value in stages)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def point_frequency(vcc, current, vpgm, capacitance):
    open_circuit = vcc + STAGES * GUESS_ALPHA * vcc - (STAGES + 1) * GUESS_DIODE_V
    if open_circuit - vpgm < 0.5:
        raise BenchError("held vpgm %.2f V is out of the pump's reach" % vpgm)
    return STAGES * current / (capacitance * (open_circuit - vpgm))


def initial_nodes(vcc, vpgm):
    """Stage voltages with every plate low, as in the steady state."""
    low_first = vcc - GUESS_DIODE_V
    low_last = vpgm + GUESS_DIODE_V - GUESS_ALPHA * vcc
    nodes = {}
    for stage in range(1, STAGES + 1):
        value = low_first + (stage - 1) * (low_last - low_first) / (STAGES - 1)
        for branch in BRANCHES:
            nodes["xpump.%s%d" % (branch, stage)] = value
            if stage > 1:
                nodes["xpump.%sm%d" % (branch, stage)] = value / 2
    return nodes


def deck(header, netlist, root, vcc, frequency, vpgm, width, length, index):
    period = 1.0 / frequency
    stop = (SETTLE_CYCLES + AVERAGE_CYCLES) * period
    start = SETTLE_CYCLES * period
    ic = " ".join("v(%s)=%.4f" % item for item in sorted(initial_nodes(vcc, vpgm).items()))
    lines = [
        "Mikap pump characterisation point %d" % index,
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s/cells/enable_switch.spice" % root if "enable_switch" not in open(netlist).read().lower() else "",
        "",
        "* stacked MIM pairs have no DC path at their middle node",
        ".option rshunt=1e12",
        "",
        "* supply, enable and held vpgm",
        "vvcc      vcc_source   0  {vdd}",
        "rvcc      vcc_source   vcc  0.5",
        "ven       en_source    0  {vdd}",
        "ren       en_source    en   200",
        "venb      enb_source   0  0",
        "renb      enb_source   enb  200",
        "vhold     vpgm         0  %.6f" % vpgm,
        "",
        "* antiphase clocks through 50 Ohm with 0.3 ns edges",
        "vclk_a    clk_a_source 0  pulse(0 {vdd} 0 0.3n 0.3n %.6g %.6g)" % (0.5 * period - 0.3e-9, period),
        "rclk_a    clk_a_source clk_a 50",
        "vclk_b    clk_b_source 0  pulse(0 {vdd} %.6g 0.3n 0.3n %.6g %.6g)" % (0.5 * period, 0.5 * period - 0.3e-9, period),
        "rclk_b    clk_b_source clk_b 50",
        "",
        "xenable   en enb vin vpgm vcc 0 enable_switch",
        "xpump     clk_a clk_b vin vpgm vcc 0 pump_core",
        "",
        "* MIM unit of the same size, for the corner's capacitance",
        "vprobe    probe 0 pwl(0 0 %.6g 1)" % stop,
        "xprobe    probe 0 %s w=%g l=%g" % (MIM, width, length),
        "",
        ".ic %s" % ic,
        "",
        ".control",
        "set num_threads=1",
        "save vpgm vin vcc xpump.plate_a1 vhold#branch vprobe#branch",
        "tran %.4g %.6g 0 %.4g" % (period / 200, stop, period / 50),
        "meas tran current_avg avg vhold#branch from=%.6g to=%.6g" % (start, stop),
        "meas tran early_avg avg vhold#branch from=%.6g to=%.6g" % (start - 3 * period, start),
        "meas tran vin_avg avg v(vin) from=%.6g to=%.6g" % (start, stop),
        "meas tran plate_high find v(xpump.plate_a1) at=%.6g" % (stop - 0.7 * period),
        "meas tran plate_low find v(xpump.plate_a1) at=%.6g" % (stop - 0.2 * period),
        "meas tran probe_avg avg vprobe#branch from=%.6g to=%.6g" % (start, stop),
        "echo \"point = %d\"" % index,
        "echo \"current_a = $&current_avg\"",
        "echo \"early_current_a = $&early_avg\"",
        "echo \"vin_v = $&vin_avg\"",
        "echo \"plate_swing_v = $&plate_high $&plate_low\"",
        "echo \"probe_current_a = $&probe_avg\"",
        "echo \"ramp_s = %.6g\"" % stop,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse_point(text):
    """Figures of one point from ngspice's output; any figure missing or
    not a number raises."""
    if re.search(r"^\s*Error\b|simulation\(s\) aborted|Timestep too small", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError("ngspice reported an error")
    figures = {}
    for name in ("current_a", "early_current_a", "vin_v", "probe_current_a", "ramp_s"):
        found = re.findall(r"^%s = %s\s*$" % (name, NUMBER), text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError("figure %s found %d times" % (name, len(found)))
        figures[name] = float(found[0])
    swing = re.findall(r"^plate_swing_v = %s %s\s*$" % (NUMBER, NUMBER), text, re.MULTILINE)
    if len(swing) != 1:
        raise BenchError("figure plate_swing_v missing")
    figures["plate_swing_v"] = float(swing[0][0]) - float(swing[0][1])

    # the ramp source delivers the probe's current, so ngspice prints it negative
    figures["probe_current_a"] = -figures["probe_current_a"]
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError("figure %s is %r" % (name, value))
    if figures["probe_current_a"] <= 0:
        raise BenchError("MIM probe current is not positive")
    return figures


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def run_ngspice(path):
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                            cwd=os.path.dirname(path))
    output = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError("ngspice failed on %s (exit %d)" % (path, result.returncode))
    return output


def characterise(run_dir, header=None, netlist=None, root=None, vcc=None, points=POINTS):
    """Pump figures for mikap_model.fit_pump at the corner of the header."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    root = root or os.environ.get("ROOT", os.getcwd())
    vcc = float(vcc if vcc is not None else os.environ["SIGNOFF_VDD"])
    os.makedirs(run_dir, exist_ok=True)

    with open(netlist) as handle:
        units = mim_units(handle.read())
    width, length = unit_size(units)
    stages = stage_units(units)

    guess = GUESS_DENSITY * width * length * harmonic_stage_units(stages)
    measured = []
    for index, (current, vpgm) in enumerate(points):
        frequency = point_frequency(vcc, current, vpgm, guess)
        path = os.path.join(os.path.abspath(run_dir), "pump_point%d.sp" % index)
        with open(path, "w") as handle:
            handle.write(deck(header, netlist, root, vcc, frequency, vpgm, width, length, index))
        figures = parse_point(run_ngspice(path))
        figures.update(frequency_hz=frequency, vpgm_v=vpgm)
        measured.append(figures)

    unit_f = measured[0]["probe_current_a"] * measured[0]["ramp_s"]
    return {
        "capacitance_f":  unit_f * harmonic_stage_units(stages),
        "unit_f":         unit_f,
        "stage_units":    stages,
        "vin_v":          sum(point["vin_v"] for point in measured) / len(measured),
        "plate_high_v":   sum(point["plate_swing_v"] for point in measured) / len(measured),
        "points":         [{"frequency_hz": point["frequency_hz"], "vpgm_v": point["vpgm_v"],
                            "current_a": point["current_a"],
                            "settling": point["early_current_a"] / point["current_a"] - 1}
                           for point in measured],
    }


# ------------------------------------------------------------------------------
# Whole pump chain, unregulated
# ------------------------------------------------------------------------------
# Oscillator at a fixed code, clock buffers with above and over held low,
# enable switch and pump core into 50 pF and the load. vpgm starts near its
# expected value, and the settled value is extrapolated from equal windows
# because the 50 pF settles with a time constant of 1 to 3 us. The last three
# windows give the settled value and the first three a second one, whose
# difference is printed as the extrapolation's error. The load comes on once
# the ring runs, because the ring needs up to 0.4 us to start and the load
# would pull vpgm 0.8 V down meanwhile.

CHAIN_STOP     = 6.0e-6
LOAD_START     = 0.4e-6      # s, after the ring has started
CHAIN_WINDOWS  = ((1.9e-6, 2.9e-6), (2.9e-6, 3.9e-6), (3.9e-6, 4.9e-6), (4.9e-6, 5.9e-6))


def chain_deck(header, netlist, extra, vcc, code, load_a, vpgm_start, index):
    bits = [(code >> bit) & 1 for bit in range(4)]
    ic = dict(initial_nodes(vcc, vpgm_start))
    ic["vpgm"] = vpgm_start
    lines = [
        "Mikap pump chain at code %d" % code,
        ".include %s" % header,
        ".include %s" % netlist,
    ]
    lines += [".include %s" % path for path in extra]
    lines += [
        "",
        "* stacked MIM pairs have no DC path at their middle node",
        ".option rshunt=1e12",
        "",
        "* KLU factors the oscillator, buffers and pump faster than Sparse 1.3",
        ".option klu",
        "",
        "* supplies",
        "vvcc      vcc_source    0  {vdd}",
        "rvcc      vcc_source    vcc  0.5",
        "vvlogic   vlogic_source 0  {vlogic}",
        "rvlogic   vlogic_source vlogic  2",
        "",
        "* code and pump_en through logic buffers",
    ]
    for bit, value in enumerate(bits):
        level = "{vlogic}" if value else "0"
        lines.append("vcode%d    code%d_source  0  %s" % (bit, bit, level))
        lines.append("rcode%d    code%d_source  code%d_in  50" % (bit, bit, bit))
        lines.append("xdrive%d   code%d_in 0 0 vlogic vlogic code%d sky130_fd_sc_hd__buf_2" % (bit, bit, bit))
    lines += [
        "vpump_en  pump_en_source 0  pwl(0 0 1n 0 1.3n {vlogic})",
        "rpump_en  pump_en_source pump_en_in  50",
        "xdriveen  pump_en_in 0 0 vlogic vlogic pump_en sky130_fd_sc_hd__buf_2",
        "",
        "* comparator flags held low, as from the regulator's output stage",
        "vabove    above_source  0  0",
        "rabove    above_source  above  500",
        "vover     over_source   0  0",
        "rover     over_source   over   500",
        "",
        "xoscillator code0 code1 code2 code3 pump_en en enb osc vlogic vcc 0 oscillator",
        "xclock      osc above over en clk_a clk_b vcc 0 clock_buffers",
        "xenable     en enb vin vpgm vcc 0 enable_switch",
        "xpump       clk_a clk_b vin vpgm vcc 0 pump_core",
        "",
        "* wire loads of the macro",
        "cw_en     en     0  20f",
        "cw_enb    enb    0  20f",
        "cw_osc    osc    0  5f",
        "cw_above  above  0  10f",
        "cw_over   over   0  5f",
        "cw_clk_a  clk_a  0  10f",
        "cw_clk_b  clk_b  0  10f",
        "cw_vin    vin    0  20f",
        "cw_vpgm   vpgm   0  30f",
        "",
        "cvpgm     vpgm   0  50p",
        "iload     vpgm   0  pwl(0 0 %.6g 0 %.6g %.6g)" % (LOAD_START, LOAD_START + 50e-9, load_a),
        "",
        ".ic %s" % " ".join("v(%s)=%.4f" % item for item in sorted(ic.items())),
        "",
        ".control",
        "set num_threads=1",
        "save vpgm osc",
        "tran 0.1n %.6g 0 0.2n" % CHAIN_STOP,
    ]
    for number, (start, stop) in enumerate(CHAIN_WINDOWS):
        lines.append("meas tran window%d avg v(vpgm) from=%.6g to=%.6g" % (number, start, stop))
    lines += [
        "meas tran osc_first when v(osc)=%.4f rise=2 from=1u" % (vcc / 2),
        "meas tran osc_last when v(osc)=%.4f rise=22 from=1u" % (vcc / 2),
        "let osc_hz = 20 / (osc_last - osc_first)",
        "echo \"chain = %d\"" % index,
        "echo \"windows_v = %s\"" % " ".join("$&window%d" % number
                                            for number in range(len(CHAIN_WINDOWS))),
        "echo \"chain_frequency_hz = $&osc_hz\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_value(first, second, third):
    """Aitken's extrapolation of three equally spaced window averages; the
    last window when the steps do not shrink as a first-order settling does."""
    step_1, step_2 = second - first, third - second
    if abs(step_2) < 1e-4 or step_1 * step_2 <= 0 or abs(step_2) >= abs(step_1):
        return third
    return third - step_2 * step_2 / (step_2 - step_1)


def parse_chain(text):
    if re.search(r"^\s*Error\b|simulation\(s\) aborted|Timestep too small", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError("ngspice reported an error in the chain run")
    pattern = r"^windows_v = %s\s*$" % r"\s+".join([NUMBER] * len(CHAIN_WINDOWS))
    windows = re.findall(pattern, text, re.MULTILINE)
    frequency = re.findall(r"^chain_frequency_hz = %s\s*$" % NUMBER, text, re.MULTILINE)
    if len(windows) != 1 or len(frequency) != 1:
        raise BenchError("chain run printed no window averages or no frequency")
    values = [float(value) for value in windows[0]]
    frequency = float(frequency[0])
    if not all(math.isfinite(value) for value in values) or not frequency > 0:
        raise BenchError("chain run figures are not numbers: %r %r" % (values, frequency))
    settled = settled_value(*values[-3:])
    earlier = settled_value(*values[-4:-1])
    return {"windows_v": values, "vpgm_v": settled, "error_v": abs(settled - earlier),
            "drift_v": values[-1] - values[-2], "frequency_hz": frequency}


def chain_vpgm(run_dir, code, load_a, vpgm_start, header=None, netlist=None, vcc=None,
               extra=(), index=0):
    """Unregulated vpgm of the transistor chain at a code and a load."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    vcc = float(vcc if vcc is not None else os.environ["SIGNOFF_VDD"])
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(os.path.abspath(run_dir), "chain_code%d.sp" % code)
    with open(path, "w") as handle:
        handle.write(chain_deck(header, netlist, extra, vcc, code, load_a, vpgm_start, index))
    return parse_chain(run_ngspice(path))
