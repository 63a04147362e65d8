# Mikap

Mikap is a self-calibrating programming-voltage generator for one-time trim
fuses on SKY130. A four-stage Dickson charge pump with isolated-well junction
diodes lifts a 3.0 to 3.6 V supply to 7.0 V at 100 uA over -10 to 90 C. A
hysteretic comparator on a resistive divider holds the output by gating the
pump clock, an overvoltage sense on a string of its own stops the clock if
the loop breaks, and a calibration block in SystemVerilog picks, on each part
at enable, the lowest oscillator code that holds regulation against an
on-chip replica of the fuse current. The pump core is drawn, and the whole
circuit is judged on its extraction. A Python model, whose parameters come
from block simulations at each corner, carries the 200-sample mismatch
population and the long records. After calibration the trim platform can
ask for a verify read at 5.0 V and a shaped programming pulse (8.25 V peak,
6.75 V plateau) with the same code. The datasheet (doc/datasheet.rst) gives
the pins, the operating conditions, every row with its figure at each
corner, the calibration sequence and the modes, the model and the area.

## 1. Block diagram

The figure shows the signal flow. Signals crossing between the 1.8 V logic
domain and vcc pass through level shifters.

```
 clk rst_n enable verify zap width[4:0]
       |
  +-----------+  code[3:0]   +----------+   +----------+ ref  +----------+
  | mikap_cal |------------->| level_up |-->| osc_bias |----->| osc_ring |
  | (Verilog) |  pump_en     +----------+   +----------+ refb +----------+
  |           |------------------> en, enb to every block          | osc
  |           |  replica_en  +----------+   +--------------+       v
  |           |------------->| level_up |-->| replica_load |  +---------------+
  |           |              +----------+   +--------------+  | clock_buffers |<-- above, over
  |           | reached_clear+------------+                   +---------------+
  |           |------------->| level_down |<-- above                | clk_a, clk_b
  |           |<-------------| SR latch   |                         v
  +-----------+   reached    +------------+    vcc -> [enable_switch] -> vin -> [pump_core] --> vpgm
  ready, fire, cal_error                               discharge <--------------------------+
                              vref -> [comparator] <- fb <- [divider] <---------------------+
  level[1:0], trial -> [level_up x3] -> tap select ----^          |                         |
                                            over <- [overvoltage] <-------------------------+
```

The regulation loop is a hysteretic on-off loop, and the design has no
feedback amplifier and no self-biased block: every bias comes from a
resistor. The bounded limit cycle of the regulation bench, judged by the
ripple row, is the loop's stability evidence, and the oscillator's start-up
is part of the ready time.

## 2. Results

The whole circuit runs with every analog block as transistors and mikap_cal
in d_cosim. Its pump core is simulated from the extraction of its drawn
layout (capacitance only, with each pump diode's sidewall as a linear
capacitor, Mikap design notes, section 2.3), and every other cell from its
schematic with estimated wire loads. The corners are tt (3.3 V, 27 C),
slow_cold (ss, 3.0 V, -10 C, MIM low, res high) and fast_hot (ff, 3.6 V,
90 C, MIM high, res low). The population, the model's own rows and the
cocotb logic bench come from the Python model.

The table gives every row of the specification from the fresh-clone
`.ci/run` of revision 9eef8f4 (its values are in the datasheet's section 5.1,
generated from the same run, with every row of the project's own).

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| vpgm_average | 6.8 to 7.2 V at 100 uA | 6.979 V | 6.984 V | 6.980 V | extracted |
| ripple | at most 200 mV | 100.8 mV | 96.7 mV | 143.1 mV | extracted |
| comparator_offset | sigma at most 4 mV, 30 samples | 2.80 mV | 2.95 mV | 2.80 mV | schematic |
| population_calibrated | every one of 200 samples | | 200 of 200 | | model, transistor blocks |
| population_vpgm | at least 6.8 V, every one of 200 samples | | 6.867 V (seed 173) | | model, transistor blocks |
| worst_sample | at least 6.8 V | | 6.883 V (seed 173) | | extracted, with the logic |
| ready_time | at most 15 us | 9.82 us | 10.12 us | 9.62 us | extracted |
| supply_current | at most 2.2 mA at tt | 0.976 mA | | | extracted |
| discharge_time | at most 5 us | 0.922 us | 1.020 us | 0.924 us | extracted |
| off_current | at most 2 uA, fast_hot at 3.3 V | | | 0.033 uA | extracted |
| model_agreement | at most 250 mV | 33.8 mV | 19.6 mV | 55.3 mV | model against the extracted chain |
| logic_bench | no failed check | 0 of 30 cases | | | cocotb, model |
| logic_reset | no unknown output | 0 | | | Icarus |
| logic_setup_slack | at least 0 ns, three Liberty corners | 3.410 ns | | | OpenROAD |
| logic_hold_slack | at least 0 ns, three Liberty corners | 0.100 ns | | | OpenROAD |
| logic_route_violations | none | 0 | | | OpenROAD |
| ripple_stretch | at most 100 mV | 100.8 mV | 96.7 mV | 143.1 mV | extracted, met at slow_cold |
| supply_current_stretch | at most 1.2 mA at tt | 0.976 mA | | | extracted |

Every binding row of the specification is met, and the run's last lines
were SIGNOFF PASS pump_core and SIGNOFF PASS mikap, with 108 of 108 items
of the spec check and 3 of 3 planted faults. The stretch row
ripple_stretch is missed at tt and fast_hot, and stretch rows gate
nothing.

### 2.1 Verify level and shaped pulse

After the specification's window the regulation run goes on with one zap
(width 20, the fuse drawing 100 uA while fire is high), 1 us at 7.0 V, and a
verify read with 20 uA. The rows below are the project's own, from the same
run, on the extracted core with the logic.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| pulse_peak, vpgm when fire rises | 8.1 to 8.4 V | 8.274 V | 8.256 V | 8.264 V |
| pulse_plateau, last 0.5 us of fire | 6.6 to 6.9 V | 6.776 V | 6.778 V | 6.775 V |
| pulse_glitch, above 7.0 V after fire rises | 0.4 to 1.0 us | 0.582 us | 0.578 us | 0.571 us |
| pulse_return, fire low to ready | at most 3 us | 0.500 us | 0.500 us | 0.500 us |
| verify_level, with 20 uA | 4.9 to 5.1 V | 5.041 V | 5.029 V | 5.050 V |
| verify_ripple | at most 200 mV | 92.5 mV | 86.4 mV | 123.8 mV |
| verify_time, longer of entry and exit | at most 5 us | 2.82 us | 2.72 us | 2.72 us |
| regulation_mim_stress, whole run | at most 5.0 V | 3.58 V | 3.58 V | 3.62 V |
| overvoltage_trip_peak, level 10 (regulator bench) | 8.55 to 9.6 V | 9.04 V | 8.82 V | 9.41 V |
| overvoltage_peak_mim_stress, level 10 with divider unit 1 open | at most 5.0 V | 4.56 V | 4.52 V | 4.72 V |
| replica_margin_net (model) | above 0 uA | 26.0 uA | 17.8 uA | 37.5 uA |

The model's 32-bit word with the shaped pulse, each bit read back at the
verify level, kept every phase within the same bounds at slow_cold and
fast_hot (rows shaped_*, datasheet section 7.5).

![timing diagram at tt](doc/regulation_tt.png)

The figure is drawn by scripts/plot_regulation.py from the tt run of the
regulation bench in the same CI run (`make run` draws the same figure into
build/run). The trial tap is selected from the precheck to the last trial,
code 4 is locked and ready rises 9.8 us after enable. The zap lifts vpgm to
8.27 V at level 10, fire holds the 6.75 V plateau for 2 us, and verify
empties vpgm through the discharge switch before it settles at 5.04 V.

### 2.2 Blocks, matching and logic

The datasheet's section 5.1 lists every row of the project's own with its
figure at each corner. Among them the divider's five tap levels hold within
1% at every one of 30 samples a corner (7.0 V tap 6.975 to 7.018 V, trial
7.082 to 7.130 V, verify 5.009 to 5.038 V, peak 8.219 to 8.278 V, plateau
6.770 to 6.812 V), the comparator's latency on a 120 mV step and on
2.2 mV/ns ramps stays within 4.0 to 14.8 ns at every tap and corner against
25 ns, and every case of the
Icarus sequence test and of the cocotb bench counts no failure. The cocotb
bench took its fast part and its code short of the replica, which missed
three checks before the trial tap, to their lowest holding code.

### 2.3 Drawn pump core

`signoff run signoff/pump_core.toml` (kind analog) judges the drawn core on
its own. Its last line in the same run was SIGNOFF PASS pump_core: 6 passed;
not applicable: lef, rebuilt, goals.

| Item | Result |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no error |
| LVS (Magic and Netgen, capacitance-only extraction) | match |
| pump_core.area_um2 | 58,796 um2 (312.7 x 188.1 um), against a budget of 40,000 um2 |
| pump_headroom, at least 8.0 V at 152 uA into 50 pF, 70 MHz | 10.72 V at tt, 8.75 V at slow_cold, 12.80 V at fast_hot |
| planted fault well_to_cathode | caught by LVS |

![drawn pump core](doc/pump_core_layout.png)

The picture is drawn from the GDS by `make layout-png`. Branch a lies left
of the axis and branch b is its mirror image, each with its diode column at
the axis, its 26 capacitor units in seven rows and its drivers outside.

### 2.4 Model and population at slow_cold

Each of the 200 mismatch samples at 3.0 V, ss, -10 C runs its comparator,
divider, replica and oscillator on transistors in the whole circuit's
instance order, and the model then calibrates the sample at 100 uA. The
ring is timed in transient at codes 0, 3, 7, 11 and 15, and every other
code is estimated from the bias string's current at its operating point,
which erred by at most 0.17% against a transient at every code on seeds 1
to 30 (runs/population_estimate.txt, Mikap design notes, section 3.7).
Every sample calibrated, and the lowest vpgm after ready was 6.867 V at
seed 173 (mean 6.940 V, sigma 24.7 mV), with seed 21 within 0.1 mV of it.
worst_sample ranks every seed with the draws that move the locked code (its
comparator, divider, replica and its oscillator at code 7), runs the
population's computation on the 8 lowest, and simulates the worst on the
whole circuit with the logic. It chose seed 173, the population's lowest,
which locked code 7 on transistors as in the model and kept vpgm between
6.883 and 6.979 V at 100 uA, against 6.867 V from the model. The model
bench's unregulated chain agrees with the model within 19.6 to 55.3 mV,
with an extrapolation error of at most 2.2 mV (model_chain_error).

### 2.5 Sign-off run time

`.ci/run` in a fresh clone of 9eef8f4 with an empty HOME took 26 min 3 s of
wall time and 9,776 s of CPU (9,517 s user and 260 s system, bash's times
at its end) on this machine's 8 cores, against 48 min 39 s and 19,413 s for
f607892. The whole-circuit decks keep ngspice's analog trtol with the
XSPICE bridges in and use the KLU solver, each code of the oscillator bench
starts from its own operating point, the population times five codes, the
model's own rows no longer rerun the transistor chain, and the divider
bench reads operating points (Mikap design notes, sections 3.6 to 3.9 and
8.7 to 8.12, which compare every value with the earlier run). At that CPU
a machine with 2 cores would need about 82 minutes, within CI's
120 minutes; that was estimated, not run. A second fresh-clone run, of
72c196a, whose changes against 9eef8f4 are documents, plots and the pending
list, gave the same values line for line and SIGNOFF PASS in 27 min 25 s
and 10,284 s of CPU, so the 10,000 s budget holds with no margin over the
machine's run-to-run spread, and ci_time stands in signoff/pending.

## 3. Use

The project needs these tools on the machine: ngspice 45, Icarus Verilog 13,
Magic, Netgen and KLayout with the sky130A kit under $PDK_ROOT, the stock
OpenROAD flow under $FLOW_HOME with Yosys and OpenROAD, GNU make,
patch, Python 3 with venv, and `signoff`, the sign-off command of this
machine. `signoff` judges every row of the specification, and only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed stands in signoff/pending with its reason.

The commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make gds` | draws the pump core with layout/pump_core.tcl in Magic and writes build/gds/pump_core.gds |
| `make extracted` | extracts the drawn core through `signoff extract` and writes the netlist that is simulated, build/extracted/pump_core_own.spice (scripts/pump_core_netlist.py) |
| `make layout-png` | draws doc/pump_core_layout.png from the GDS, with a scale bar (layout/layout_png.py) |
| `make venv` | makes the Python venv in build/venv from requirements.txt (cocotb, matplotlib, NumPy) |
| `make flow` | runs mikap_cal through the stock OpenROAD flow in build/logic_flow and prints its slack, violations, area and cells (scripts/logic_flow.py) |
| `make flow-png` | runs the flow and draws doc/mikap_cal_layout.png from its GDS |
| `make logic-bench` | runs the cocotb bench of mikap_cal against the model |
| `make test-logic` | runs the unit tests of the flow script's report parser |
| `make test-model` | runs the unit tests of the model, of the parsers of its decks, of the population's screening and of the datasheet table script |
| `make datasheet` | writes doc/datasheet_characteristics.rst, doc/population_vpgm.png and doc/model_vs_transistors.png from the last `make check` (scripts/datasheet_tables.py and scripts/datasheet_plots.py) |
| `make run` | builds the logic and the extracted core, simulates the whole circuit at tt with the modes, prints its figures and writes build/run/regulation_tt.png (a timing diagram of vpgm, enable, ready, the modes, the code and the level) |
| `make check` | builds the logic and the extracted core and the venv, runs the unit tests, then `signoff run signoff/pump_core.toml` and `signoff run signoff/mikap.toml`, which run every bench, the model, the population, the Icarus and cocotb tests, the flow and the planted faults (what `.ci/run` calls) |
| `runs/crossings.sh` | runs each block's shortest bench at the crossing corners of runs/crossings.toml and records them in runs/crossings |
| `python3 scripts/divider_netlist.py` | writes cells/divider.spice and its open-unit case in tests/cases (`--check` compares them) |

`.ci/run` installs the packages it uses, calls `make check`, and prints its
wall time and bash's `times` at the end (section 2.5).

## 4. Files

The table lists where each part lives.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written except divider.spice, which scripts/divider_netlist.py writes; oscillator, regulator and mikap only wire leaves |
| layout/ | the Magic script that draws the pump core, and the script of the layout pictures |
| benches/ | plain ngspice decks, one a bench |
| rtl/ | mikap_cal and its d_cosim wrapper |
| flow/ | stock flow settings, timing constraints and the timing report script |
| tests/logic/ | Icarus reset and sequence tests, the parser tests of the flow script, and the cocotb bench (cocotb/) |
| tests/faults/ | planted faults, each a deliberate test bug applied to a copy |
| tests/cases/ | inputs that the project writes for its benches and review runs (the open divider unit, the reduced deck of the diode sidewall stall) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes and the figures of the results |
| runs/ | recorded runs for the design review, outside CI, each with its command |
| scripts/ | the generators of the divider netlist and of the simulated pump core netlist, the plot script of `make run`, the commands of the model, population, worst_sample and logic_flow benches, the draw-order check of the sample decks, and the datasheet's table and plot scripts |
| tests/model/, tests/doc/ | unit tests of the model, its deck parsers, the screening and the datasheet table script |
| model/ | the Python model and its characterisation decks, among them the population's sample decks (block_bench.py) |
