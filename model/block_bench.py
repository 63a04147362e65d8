# ==============================================================================
# block_bench.py : sample deck of the matched blocks
# ==============================================================================

import math
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CODES = range(16)

# ------------------------------------------------------------------------------
# Instance order of the whole circuit
# ------------------------------------------------------------------------------


def spice_lines(text):
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instances(lines):
    """(name, subcircuit) of every X line, in order."""
    found = []
    for line in lines:
        if line[0] in "xX":
            words = [word for word in line.split() if "=" not in word]
            if len(words) < 2:
                raise ValueError(f"instance line without a subcircuit: {line}")
            found.append((words[0].lower(), words[-1].lower()))
    return found


def subcircuit_body(lines, name):
    body = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            body = []
        elif words[0] == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise ValueError(f"subcircuit {name} not found")


def whole_circuit_order(root=ROOT):
    """Top-level instances of the whole-circuit benches with mikap expanded.

    Mismatch draws follow this order, so the sample deck must place exactly
    these subcircuits in exactly this order.
    """
    bench = spice_lines((root / "benches" / "whole_circuit.inc").read_text())
    macro = spice_lines((root / "cells" / "mikap.spice").read_text())
    order = []
    for name, subcircuit in instances(bench):
        if subcircuit == "mikap":
            order.extend(instances(subcircuit_body(macro, "mikap")))
        else:
            order.append((name, subcircuit))
    if not any(subcircuit == "regulator" for _, subcircuit in order):
        raise ValueError("no mikap instance found in benches/whole_circuit.inc")
    return order


# ------------------------------------------------------------------------------
# Sample decks
# ------------------------------------------------------------------------------
# Each deck holds a prefix of the whole circuit's instance list, so every block
# that it measures gets the same draws as in the whole circuit. Blocks after
# the measured one may follow as loads. The regulator deck stops after the
# regulator, the oscillator deck after the clock buffers, and the operating
# point deck holds the whole list for the replica.

WIRING = {
    "xdrive0":     "l_code0 0 0 vlogic vlogic code0",
    "xdrive1":     "l_code1 0 0 vlogic vlogic code1",
    "xdrive2":     "l_code2 0 0 vlogic vlogic code2",
    "xdrive3":     "l_code3 0 0 vlogic vlogic code3",
    "xdriveen":    "l_pump_en 0 0 vlogic vlogic pump_en",
    "xdriverp":    "l_replica_en 0 0 vlogic vlogic replica_en",
    "xdrivecl":    "l_clear 0 0 vlogic vlogic reached_clear",
    "xreached":    "reached 0 0 vlogic vlogic reached_logic",
    "xregulator":  "vpgm vref en_reg enb_reg tap_level0 tap_level0b tap_level1 tap_level1b "
                   "tap_trial tap_trialb above over vcc 0",
    "xoscillator": "code0 code1 code2 code3 pump_en en enb osc vlogic vcc 0",
    "xclock":      "osc gate_above gate_over en clk_a clk_b vcc 0",
    "xenable":     "en_pump enb_pump vin vpgm_pump vcc 0",
    "xpump":       "clk_a clk_b vin vpgm_pump vcc 0",
    "xshiftrep":   "replica_en replica replicab vlogic vcc 0",
    "xreplica":    "replica replicab vpgm_replica vcc 0",
    "xlatch":      "above reached_clear reached vlogic vcc 0",
    "xshiftlevel0": "level0 tap_level0 tap_level0b vlogic vcc 0",
    "xshiftlevel1": "level1 tap_level1 tap_level1b vlogic vcc 0",
    "xshifttrial": "trial tap_trial tap_trialb vlogic vcc 0",
    "xdrivel0":    "l_level0 0 0 vlogic vlogic level0",
    "xdrivel1":    "l_level1 0 0 vlogic vlogic level1",
    "xdrivetr":    "l_trial 0 0 vlogic vlogic trial",
}

DECK_ENDS = {"regulator": "xregulator", "oscillator": "xclock", "operating_point": None}

# vpgm at the regulator. Held at 7.0 V for the divider current,
# then slow ramps through both trips, then ramps of 240 mV at the regulation
# slope of 2.2 mV/ns through each trip.
SLOW_LOW_V       = 6.85
SLOW_HIGH_V      = 7.20
SLOW_SLOPE       = 50e-3 / 1e-6
FAST_LOW_V       = 6.88
FAST_HIGH_V      = 7.12
FAST_SLOPE       = 2.2e-3 / 1e-9
T_HOLD_END       = 1.0e-6
T_SLOW_START     = 1.3e-6
T_SLOW_TOP       = T_SLOW_START + (SLOW_HIGH_V - SLOW_LOW_V) / SLOW_SLOPE
T_SLOW_END       = T_SLOW_TOP + (SLOW_HIGH_V - SLOW_LOW_V) / SLOW_SLOPE
T_FAST_RISE      = T_SLOW_END + 0.5e-6
T_FAST_TOP       = T_FAST_RISE + (FAST_HIGH_V - FAST_LOW_V) / FAST_SLOPE
T_FAST_FALL      = T_FAST_TOP + 0.5e-6
T_FAST_END       = T_FAST_FALL + (FAST_HIGH_V - FAST_LOW_V) / FAST_SLOPE
T_REGULATOR_STOP = T_FAST_END + 0.5e-6

# The code runs go downwards from code 15. Each window holds about 3.6 periods
# of the code above it, enough for the third rising edge of a code up to 20%
# slower, and a code that misses it runs once more with twice the window.
FIRST_PERIOD_S   = 1 / 60e6
WINDOW_PERIODS   = 3.6
STEPS_PER_WINDOW = 300
PERIOD_STEP      = 1.14


def vpgm_pwl():
    points = [
        (0.0, 7.0), (T_HOLD_END, 7.0), (T_HOLD_END + 0.1e-6, SLOW_LOW_V),
        (T_SLOW_START, SLOW_LOW_V), (T_SLOW_TOP, SLOW_HIGH_V),
        (T_SLOW_END, SLOW_LOW_V), (T_SLOW_END + 0.1e-6, FAST_LOW_V),
        (T_FAST_RISE, FAST_LOW_V), (T_FAST_TOP, FAST_HIGH_V),
        (T_FAST_FALL, FAST_HIGH_V), (T_FAST_END, FAST_LOW_V),
    ]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def code_levels(code, vlogic):
    return [vlogic if (code >> bit) & 1 else 0.0 for bit in range(4)]


def deck_instances(kind, root=ROOT):
    """Instance lines of one deck, checked against the whole circuit."""
    order = whole_circuit_order(root)
    names = [name for name, _ in order]
    unknown = [name for name in names if name not in WIRING]
    unused = [name for name in WIRING if name not in names]
    if unknown or unused or len(set(names)) != len(names):
        raise ValueError(f"whole-circuit instances changed: new {unknown}, gone {unused}")
    last = DECK_ENDS[kind]
    if last is not None:
        order = order[:names.index(last) + 1]
    return order


def instance_block(order):
    return "\n".join(f"{name:<12} {WIRING[name]:<52} {subcircuit}"
                      for name, subcircuit in order)


def deck_head(title, header, netlist, root, supply_ohm=0.5):
    return f"""{title}
* ==============================================================================
* {title.split()[-2].lower()} deck : one mismatch sample of the matched blocks
* ==============================================================================

.include {header}
.include {netlist}
.include {root}/cells/regulator.spice
.include {root}/cells/oscillator.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

* KLU factors the whole instance list faster than Sparse 1.3
.option klu

* ------------------------------------------------------------------------------
* Supplies, reference and pin sources
* ------------------------------------------------------------------------------

vvcc        vcc_source         0  {{vdd}}
rvcc        vcc_source         vcc  {supply_ohm:g}
vvlogic     vlogic_source      0  {{vlogic}}
rvlogic     vlogic_source      vlogic  2
vvref       vref_source        0  {{vref}}
rvref       vref_source        vref  200

vcode0      code0_source       0  dc 0
vcode1      code1_source       0  dc 0
vcode2      code2_source       0  dc 0
vcode3      code3_source       0  dc 0
vpump_en    pump_en_source     0  dc 0
vreplica_en replica_en_source  0  dc 0
vclear      clear_source       0  dc 0
rcode0      code0_source       l_code0       50
rcode1      code1_source       l_code1       50
rcode2      code2_source       l_code2       50
rcode3      code3_source       l_code3       50
rpump_en    pump_en_source     l_pump_en     50
rreplica_en replica_en_source  l_replica_en  50
rclear      clear_source       l_clear       50
rlevel0     l_level0           0  1k
rlevel1     l_level1           0  1k
rtrial      l_trial            0  1k
"""


# Divider tap at level 00, trial low, for the decks that stop before the
# macro's level shifters.
TAP_SELECT = """vtap_level0  tap_level0   0  0
vtap_level0b tap_level0b  0  {vdd}
vtap_level1  tap_level1   0  0
vtap_level1b tap_level1b  0  {vdd}
vtap_trial   tap_trial    0  0
vtap_trialb  tap_trialb   0  {vdd}
"""


def regulator_deck(header, netlist, vlogic, root=ROOT):
    order = deck_instances("regulator", root)
    return deck_head("Mikap population regulator deck", header, netlist, root) + f"""
* ------------------------------------------------------------------------------
* Regulator on its own vpgm ramp
* ------------------------------------------------------------------------------

ven_reg     en_reg_source      0  {{vdd}}
ren_reg     en_reg_source      en_reg   1k
venb_reg    enb_reg_source     0  0
renb_reg    enb_reg_source     enb_reg  1k
vvpgm       vpgm_source        0  pwl({vpgm_pwl()})
rvpgm       vpgm_source        vpgm  10
{TAP_SELECT}
{instance_block(order)}

* ------------------------------------------------------------------------------
* Loads of above and over
* ------------------------------------------------------------------------------

xlatchload  above clear_low reached_load vlogic vcc 0 level_down
rclear_low  clear_low 0 1k
cabove      above     0  20f
cover       over      0  10f

.control
set num_threads=1
save vpgm above vcc vvpgm#branch xregulator.fb
tran 1n {T_REGULATOR_STOP:.6g} 0 10n
let fb_v = v(xregulator.fb)[0]
echo "fb_at_7v_v = $&fb_v"
meas tran vsupply avg v(vcc) from=0.5u to=1u
let vhalf = vsupply/2
let trip_upper = -1
let trip_lower = -1
let t_in_rise = -1
let t_out_rise = -1
let t_in_fall = -1
let t_out_fall = -1
meas tran divider_i avg vvpgm#branch from=0.5u to=1u
meas tran trip_upper find v(vpgm) when v(above)=vhalf rise=1 td={T_SLOW_START:.6g}
meas tran trip_lower find v(vpgm) when v(above)=vhalf fall=1 td={T_SLOW_TOP:.6g}
meas tran t_in_rise when v(vpgm)=trip_upper rise=1 td={T_FAST_RISE:.6g}
meas tran t_out_rise when v(above)=vhalf rise=1 td={T_FAST_RISE:.6g}
meas tran t_in_fall when v(vpgm)=trip_lower fall=1 td={T_FAST_FALL:.6g}
meas tran t_out_fall when v(above)=vhalf fall=1 td={T_FAST_FALL:.6g}
if (trip_upper le 0) | (trip_lower le 0) | (t_in_rise le 0) | (t_out_rise le 0) | (t_in_fall le 0) | (t_out_fall le 0)
  echo "sample deck: a trip or latency event was not found"
else
  let latency_rise = t_out_rise - t_in_rise
  let latency_fall = t_out_fall - t_in_fall
  let divider_a = -divider_i
  echo "trip_upper_v = $&trip_upper"
  echo "trip_lower_v = $&trip_lower"
  echo "latency_rise_s = $&latency_rise"
  echo "latency_fall_s = $&latency_fall"
  echo "divider_current_a = $&divider_a"
end
echo "regulator deck: done"
.endc

.end
"""


def oscillator_environment(order):
    """Sources, instances and wire loads of the decks that run the ring: the
    regulator idle, the oscillator running and the clock gate held shut."""
    return f"""* ------------------------------------------------------------------------------
* Regulator idle, oscillator running, clock gate held shut
* ------------------------------------------------------------------------------

ren_reg     en_reg    0  1k
venb_reg    enb_reg_source  0  {{vdd}}
renb_reg    enb_reg_source  enb_reg  1k
rvpgm       vpgm      0  10k
vgate       gate_source  0  {{vdd}}
rgate       gate_source  gate_above  500
rgate_over  gate_over    0  500
{TAP_SELECT}
{instance_block(order)}

* ------------------------------------------------------------------------------
* Wire loads of the macro
* ------------------------------------------------------------------------------

cw_en       en        0  20f
cw_enb      enb       0  20f
cw_osc      osc       0  5f
cw_clk_a    clk_a     0  10f
cw_clk_b    clk_b     0  10f
"""


def oscillator_deck(header, netlist, vlogic, root=ROOT, codes=CODES, steps=STEPS_PER_WINDOW):
    order = deck_instances("oscillator", root)
    runs = [f"set period_guess = {FIRST_PERIOD_S:.6g}"]
    previous = 16
    for code in sorted(codes, reverse=True):
        levels = code_levels(code, vlogic)
        alters = "\n".join(f"alter vcode{bit} dc = {levels[bit]:.6g}" for bit in range(4))

        # A skipped code stretches the period guess by one step of the code
        # table for each code skipped.
        stretch = PERIOD_STEP ** (previous - code - 1)
        previous = code
        runs.append(f"""
* code {code}
{alters}
let window_v = {WINDOW_PERIODS} * {stretch:.6g} * $period_guess
set window = "$&window_v"
set found = 0
foreach attempt 1 2
  if $found eq 0
    let tstep_v = $window / {steps}
    set tstep = "$&tstep_v"
    tran $tstep $window
    let vhalf = v(vcc)[0]/2
    let t_second = -1
    let t_third = -1
    meas tran t_second when v(osc)=vhalf rise=2
    meas tran t_third when v(osc)=vhalf rise=3
    if (t_second gt 0) & (t_third gt t_second)
      let f_value = 1/(t_third - t_second)
      let period = t_third - t_second
      let ref_v = v(xoscillator.ref)[0]
      set period_guess = "$&period"
      set found = 1
      echo "ref_code{code}_v = $&ref_v"
      echo "frequency_code{code}_hz = $&f_value"
    else
      let window_v = 2 * $window
      set window = "$&window_v"
    end
  end
end
if $found eq 0
  echo "frequency_code{code}_hz = -1"
end
destroy all""")

    return deck_head("Mikap population oscillator deck", header, netlist, root) + f"""
{oscillator_environment(order)}
* Every code run starts from its own operating point, with the bias settled
* and the ring kicked off its balance by this initial condition.
.ic v(xoscillator.xring.ring1)=0

.control
set num_threads=1
save osc vcc xoscillator.ref
alter vpump_en dc = {vlogic:.6g}
{"".join(runs)}
echo "oscillator deck: done"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Oscillator estimate deck
# ------------------------------------------------------------------------------
# The population times the ring at five codes only, and reads the current of
# the bias string at every code from that code's operating point. Each other
# code's frequency is interpolated between the timed codes around it, in
# ln f against ln I of the string current (estimated_frequencies below; design
# notes, section 3.7). A timed code starts from its own operating point with the
# ring held in one state of its running cycle (RING_KICK), so its first full
# period, from the first to the second rising edge of osc, is already
# settled. The window holds two periods of the guess, which is the last timed
# period slowed by 14% a code, and the largest step is a hundredth of it.

TIMED_CODES          = (0, 3, 7, 11, 15)
TIMED_FIRST_PERIOD_S = 1 / 75e6
TIMED_WINDOW         = 2.0
TIMED_STEPS          = 100
STRING_CURRENT       = "@m.xoscillator.xbias.xmenable.msky130_fd_pr__pfet_g5v0d10v5[id]"

# Four ring nodes at the rails and ring2 halfway through the fall that ring1
# drives: the first rising edge of osc, which follows ring4, comes 0.7 to 0.8
# periods in, and the period after it reads within 0.05% of the settled one.
RING_KICK = """.ic v(xoscillator.xring.ring1)={vdd}
.ic v(xoscillator.xring.ring2)={vdd/2}
.ic v(xoscillator.xring.ring3)=0
.ic v(xoscillator.xring.ring4)={vdd}
.ic v(xoscillator.xring.ring5)=0"""


def timed_run(code, guess, steps=TIMED_STEPS, window_periods=TIMED_WINDOW):
    """Control lines that time the first full period of one code from its
    operating point, the code's pins already set. guess is an expression for
    the expected period. A window with fewer than two rising edges runs once
    more, twice as long, but its failed measure has already printed "Error:",
    so run_ngspice fails the deck: the guess must cover the slowest ring."""
    return f"""let guess_v = {guess}
let window_v = {window_periods} * guess_v
let tmax_v = guess_v / {steps}
set window = "$&window_v"
set tmax = "$&tmax_v"
set found = 0
foreach attempt 1 2
  if $found eq 0
    tran $tmax $window 0 $tmax
    let vhalf = v(vcc)[0]/2
    let t_first = -1
    let t_second = -1
    meas tran t_first when v(osc)=vhalf rise=1
    meas tran t_second when v(osc)=vhalf rise=2
    if (t_first gt 0) & (t_second gt t_first)
      let f_value = 1/(t_second - t_first)
      let period = t_second - t_first
      let ref_v = v(xoscillator.ref)[0]
      let string_all = {STRING_CURRENT}
      let string_a = abs(string_all[0])
      set period_guess = "$&period"
      set found = 1
      echo "ref_code{code}_v = $&ref_v"
      echo "string_code{code}_a = $&string_a"
      echo "frequency_code{code}_hz = $&f_value"
    else
      let window_v = 2 * $window
      set window = "$&window_v"
    end
  end
end
if $found eq 0
  echo "frequency_code{code}_hz = -1"
end
destroy all"""


def oscillator_estimate_deck(header, netlist, vlogic, root=ROOT, timed=TIMED_CODES):
    order = deck_instances("oscillator", root)
    runs = [f"set period_guess = {TIMED_FIRST_PERIOD_S:.6g}"]
    previous = 15
    for code in reversed(CODES):
        levels = code_levels(code, vlogic)
        alters = "\n".join(f"alter vcode{bit} dc = {levels[bit]:.6g}" for bit in range(4))
        if code in timed:
            stretch = PERIOD_STEP ** (previous - code)
            previous = code
            runs.append(f"""
* code {code}, timed
{alters}
{timed_run(code, f"{stretch:.6g} * $period_guess")}""")
        else:
            runs.append(f"""
* code {code}, operating point only
{alters}
tran 1p 1p 0 1p
let ref_v = v(xoscillator.ref)[0]
let string_all = {STRING_CURRENT}
let string_a = abs(string_all[0])
echo "ref_code{code}_v = $&ref_v"
echo "string_code{code}_a = $&string_a"
destroy all""")

    return deck_head("Mikap population oscillator estimate deck", header, netlist, root) + f"""
{oscillator_environment(order)}
* Every run starts from its own operating point, with the bias settled and
* the ring held in one state of its running cycle.
{RING_KICK}

* Each run would print its operating point.
.option noinit

.control
set num_threads=1
save osc vcc xoscillator.ref {STRING_CURRENT}
alter vpump_en dc = {vlogic:.6g}
{"".join(runs)}
echo "oscillator estimate deck: done"
.endc

.end
"""


def estimated_frequencies(timed, currents):
    """Frequency of every code from the timed ones (code: Hz) and the string
    current of every code. A timed code keeps its own. Each other code lies
    on the parabola in (ln I, ln f) through the timed code below it, the
    timed code above it and the next timed code on one side, averaged in
    ln f over the two sides where both have one."""
    codes = sorted(timed)
    if (len(currents) != len(CODES) or len(codes) < 3
            or codes[0] != CODES[0] or codes[-1] != CODES[-1]):
        raise ValueError("the estimate needs a current at every code and at least three "
                         "timed codes, codes 0 and 15 among them")
    for value in list(timed.values()) + list(currents):
        if not (value is not None and math.isfinite(value) and value > 0):
            raise ValueError(f"an oscillator figure is not a positive number: {value}")
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise ValueError("the string current does not rise with the code: " + str(currents))

    def parabola(points, code):
        x = math.log(currents[code])
        total = 0.0
        for j in points:
            term = math.log(timed[j])
            for k in points:
                if k != j:
                    term *= (x - math.log(currents[k])) / (math.log(currents[j])
                                                           - math.log(currents[k]))
            total += term
        return total

    frequencies = []
    for code in CODES:
        if code in timed:
            frequencies.append(timed[code])
            continue
        low = max(index for index, c in enumerate(codes) if c < code)
        sides = [codes[index:index + 3] for index in (low - 1, low)
                 if index >= 0 and index + 3 <= len(codes)]
        frequencies.append(math.exp(sum(parabola(points, code) for points in sides)
                                    / len(sides)))
    return frequencies


# ------------------------------------------------------------------------------
# First-pass deck of the worst-sample screening
# ------------------------------------------------------------------------------
# The operating point deck's first operating point (divider and replica),
# then the ring timed at one code in the same circuit, which saves a deck.
# The guess of 22 MHz puts the second rising edge inside the window down to
# about 19 MHz at code 7 (slow_cold samples run 25 to 40 MHz there), and 46
# steps a guessed period, about 1 ns, suffice for a ranking: the first pass
# compares the sample with the nominal part timed the same way. A window
# that misses the edge is run again, twice as long, but its failed measure
# prints an error, which fails the run.

FIRST_PASS_CODE          = 7
FIRST_PASS_PERIOD_S      = 1 / 22e6
FIRST_PASS_STEPS         = 46


def operating_point_deck(header, netlist, vlogic, root=ROOT, supply_ohm=0.5):
    order = deck_instances("operating_point", root)
    return deck_head("Mikap population operating point deck", header, netlist, root,
                     supply_ohm) + operating_point_body(order, vlogic) + f"""{chr(10).join(f"alter vcode{bit} dc = {vlogic:.6g}" for bit in range(4))}
op
let ref_v = v(xoscillator.ref)
echo "ref_code15_v = $&ref_v"
print v(xoscillator.ref)
echo "operating point deck: done"
.endc

.end
"""


def first_pass_deck(header, netlist, vlogic, root=ROOT, supply_ohm=0.5):
    """The operating point deck's first operating point, then the ring timed
    at FIRST_PASS_CODE in the same circuit, with the replica still on."""
    order = deck_instances("operating_point", root)
    levels = code_levels(FIRST_PASS_CODE, vlogic)
    alters = "\n".join(f"alter vcode{bit} dc = {levels[bit]:.6g}" for bit in range(4))
    timing = timed_run(FIRST_PASS_CODE, f"{FIRST_PASS_PERIOD_S:.6g}", steps=FIRST_PASS_STEPS)
    return (deck_head("Mikap population first pass deck", header, netlist, root, supply_ohm)
            .replace(".option rshunt=1e12", f".option rshunt=1e12\n\n{RING_KICK}\n.option noinit")
            + operating_point_body(order, vlogic) + f"""save osc vcc xoscillator.ref {STRING_CURRENT}
{alters}
{timing}
echo "first pass deck: done"
.endc

.end
""")


def operating_point_body(order, vlogic):
    """Every block, the replica on at 7.0 V, and the control lines up to the
    operating point that reads the divider and the replica; pump_en is set
    high after it."""
    return f"""
* ------------------------------------------------------------------------------
* Every block, the replica on at 7.0 V and the pump idle
* ------------------------------------------------------------------------------

ven_reg     en_reg_source      0  {{vdd}}
ren_reg     en_reg_source      en_reg   1k
venb_reg    enb_reg_source     0  0
renb_reg    enb_reg_source     enb_reg  1k
vvpgm       vpgm_source        0  7.0
rvpgm       vpgm_source        vpgm  10
vgate       gate_source        0  {{vdd}}
rgate       gate_source        gate_above  500
rgate_over  gate_over          0  500
ren_pump    en_pump            0  1k
venb_pump   enb_pump_source    0  {{vdd}}
renb_pump   enb_pump_source    enb_pump  1k
vvreplica   replica_source     0  7.0
rvreplica   replica_source     vpgm_replica  10
cpump       vpgm_pump          0  50p

{instance_block(order)}

.control
set num_threads=1
alter vreplica_en dc = {vlogic:.6g}
op
let vcc_v = v(vcc)
let replica_a = -i(vvreplica)
let replica_gate_v = v(replica)
let replica_gateb_v = v(replicab)
let fb_v = v(xregulator.fb)
let divider_ratio = v(xregulator.fb) / v(vpgm)
let replica_ratio = v(xreplica.sink) / v(vpgm_replica)
echo "vcc_v = $&vcc_v"
print divider_ratio replica_ratio
echo "replica_gate_v = $&replica_gate_v"
echo "replica_gateb_v = $&replica_gateb_v"
echo "replica_current_a = $&replica_a"
echo "fb_at_7v_v = $&fb_v"
alter vpump_en dc = {vlogic:.6g}
"""


def whole_circuit_check_deck(header, netlist, vlogic, root=ROOT, supply_ohm=1e-6):
    """The whole-circuit benches' instances, logic replaced by sources.

    Prints the same draw-dependent figures as the operating point deck, for
    the check that both decks draw alike.
    """
    kept = []
    skipping = False
    for raw in (root / "benches" / "whole_circuit.inc").read_text().splitlines():
        word = raw.split()[0].lower() if raw.split() else ""
        if raw.startswith("+"):
            if not skipping:
                kept.append(raw)
            continue
        skipping = word.startswith("a") or word == ".model"
        if word == "rvcc":
            raw = f"rvcc    vcc_source    vcc {supply_ohm:g}"
        if not skipping:
            kept.append(raw)
    pins = "\n".join(f"v{name:<12} {name:<12} 0  dc {level:.6g}"
                      for name, level in [("l_code0", vlogic), ("l_code1", vlogic),
                                          ("l_code2", vlogic), ("l_code3", vlogic),
                                          ("l_pump_en", vlogic), ("l_replica_en", vlogic),
                                          ("l_clear", 0.0), ("l_level0", 0.0),
                                          ("l_level1", 0.0), ("l_trial", 0.0),
                                          ("ready", 0.0), ("fire", 0.0),
                                          ("cal_error", 0.0)])
    body = "\n".join(kept).replace("$ROOT", str(root))
    return f"""Mikap draw check on the whole circuit
.include {header}
.include {netlist}
.include {root}/cells/regulator.spice
.include {root}/cells/oscillator.spice
.include {root}/cells/mikap.spice
.option rshunt=1e12
.param vref_ohm = 200

{body}

{pins}
vforce  vpgm_force 0 7.0
rforce  vpgm_force vpgm 10

.control
set num_threads=1
op
let divider_ratio = v(xmikap.xregulator.fb) / v(vpgm)
let replica_ratio = v(xmikap.xreplica.sink) / v(vpgm)
print divider_ratio replica_ratio
print v(xmikap.xoscillator.ref)
.endc

.end
"""


DECKS = {"regulator": regulator_deck, "oscillator": oscillator_deck,
         "operating_point": operating_point_deck,
         "oscillator_estimate": oscillator_estimate_deck, "first_pass": first_pass_deck}

# The decks that run when no kinds are named, as the model bench runs them.
DEFAULT_KINDS = ("regulator", "oscillator", "operating_point")


# ------------------------------------------------------------------------------
# Printout
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")

SCALARS = ["trip_upper_v", "trip_lower_v", "latency_rise_s", "latency_fall_s",
           "divider_current_a", "replica_current_a"]


DECK_SCALARS = {
    "regulator":       ["trip_upper_v", "trip_lower_v", "latency_rise_s", "latency_fall_s",
                        "divider_current_a"],
    "oscillator":      [],
    "operating_point": ["replica_current_a", "divider_ratio"],
    "oscillator_estimate": [],
    "first_pass":      ["replica_current_a", "divider_ratio"],
}


def timed_codes(kinds, codes=CODES, timed=TIMED_CODES):
    """Codes whose ring the decks of kinds time in transient."""
    if "oscillator" in kinds and "oscillator_estimate" in kinds:
        raise ValueError("the oscillator and oscillator estimate decks do not run together")
    found = set()
    if "oscillator" in kinds:
        found |= set(codes)
    if "oscillator_estimate" in kinds:
        found |= set(timed)
    if "first_pass" in kinds:
        found.add(FIRST_PASS_CODE)
    return sorted(found)


def parse_printout(text, kinds=None, codes=CODES, timed=TIMED_CODES):
    """Figures of the sample decks of kinds, with the frequencies of codes
    (oscillator deck) or of timed (oscillator estimate deck), the estimate
    deck's other codes interpolated. Raises on a missing or garbled figure."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        match = LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
        elif re.match(r"^\w+ = ", line):
            raise ValueError(f"garbled figure: {line}")
    if "sample deck: a trip or latency event was not found" in text:
        raise ValueError("a trip or latency event was not found")
    kinds = list(DEFAULT_KINDS) if kinds is None else list(kinds)
    codes = timed_codes(kinds, codes, timed)
    for kind in kinds:
        if f"{kind.replace('_', ' ')} deck: done" not in text:
            raise ValueError(f"the {kind} deck did not reach its end")

    scalars = [name for kind in kinds for name in DECK_SCALARS[kind]]
    missing = [name for name in scalars if name not in values]
    missing += [f"frequency_code{code}_hz" for code in codes
                if f"frequency_code{code}_hz" not in values]
    if "oscillator_estimate" in kinds:
        missing += [f"string_code{code}_a" for code in CODES
                    if f"string_code{code}_a" not in values]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")

    figures = {name: values[name] for name in scalars}
    figures["frequency_hz"] = [values[f"frequency_code{code}_hz"] if code in codes else None
                               for code in CODES]

    # sanity of signs and orders
    measured = [value for value in figures["frequency_hz"] if value is not None]
    if measured and min(measured) <= 0:
        raise ValueError("an oscillator code did not run: " +
                         str(figures["frequency_hz"]))
    if "oscillator_estimate" in kinds:
        figures["string_current_a"] = [values[f"string_code{code}_a"] for code in CODES]
        figures["frequency_hz"] = estimated_frequencies(
            {code: figures["frequency_hz"][code] for code in codes},
            figures["string_current_a"])
    figures["timed_codes"] = codes
    if "regulator" in kinds and not figures["trip_upper_v"] > figures["trip_lower_v"] > 0:
        raise ValueError("trip points out of order")
    for name in ["latency_rise_s", "latency_fall_s", "divider_current_a",
                 "replica_current_a"]:
        if name in figures and figures[name] <= 0:
            raise ValueError(f"{name} is not positive: {figures[name]}")

    for name in ["fb_at_7v_v", "divider_ratio", "replica_ratio"]:
        if name in values:
            figures[name] = values[name]
    figures["ref_v"] = [values.get(f"ref_code{code}_v") for code in CODES]
    return figures


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------


def environment_figure(name):
    value = os.environ.get(name)
    if value is None:
        raise RuntimeError(f"{name} is not set")
    return float(value)


def run_ngspice(deck_path, log_path):
    """Runs one batch ngspice; returns (printout, CPU seconds)."""
    before = os.times()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}) on {deck_path}, see {log_path}")
    for marker in ["Error:", "error:", "Timestep too small", "timestep too small"]:
        if marker in text:
            raise RuntimeError(f"ngspice reported '{marker}' in {log_path}")
    return text, cpu


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        "set numdgt=10\nset ngbehavior=hsa\n")


def characterise(folder, header=None, netlist=None, root=ROOT, kinds=None, codes=CODES,
                 tag="", steps=STEPS_PER_WINDOW, timed=TIMED_CODES):
    """Runs the sample decks of kinds (DEFAULT_KINDS unless named) in folder,
    the oscillator at codes with steps a window or the oscillator estimate
    timed at timed, and returns their figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vlogic = environment_figure("SIGNOFF_VLOGIC")
    write_spiceinit(folder)

    printouts = []
    timing = {}
    kinds = list(DEFAULT_KINDS) if kinds is None else list(kinds)
    for kind in kinds:
        writer = DECKS[kind]
        deck = folder / f"{kind}{tag}.sp"
        if kind == "oscillator":
            deck.write_text(writer(header, netlist, vlogic, root, codes, steps))
        elif kind == "oscillator_estimate":
            deck.write_text(writer(header, netlist, vlogic, root, timed))
        else:
            deck.write_text(writer(header, netlist, vlogic, root))
        start = time.monotonic()
        text, cpu = run_ngspice(deck, folder / f"{kind}{tag}.log")
        timing[f"{kind}_cpu_s"] = cpu
        timing[f"{kind}_wall_s"] = time.monotonic() - start
        printouts.append(text)

    figures = parse_printout("\n".join(printouts), kinds, codes, timed)
    figures.update(timing)
    figures["cpu_s"] = sum(value for name, value in timing.items() if name.endswith("cpu_s"))
    return figures
