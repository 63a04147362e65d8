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
population and the long records. The datasheet (doc/datasheet.rst) gives
the pins, the operating conditions, every row with its figure at each
corner, the calibration sequence, the model and the area.

## 1. Block diagram

The figure shows the signal flow. Signals crossing between the 1.8 V logic
domain and vcc pass through level shifters.

```
 clk rst_n enable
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
     ready, cal_error                                  discharge <--------------------------+
                              vref -> [comparator] <- fb <- [divider] <---------------------+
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
hand-written schematic with estimated wire loads. The corners are tt (3.3 V,
27 C), slow_cold (ss, 3.0 V, -10 C, MIM low, res high) and fast_hot (ff,
3.6 V, 90 C, MIM high, res low). Rows of the specification that are not met
stand in signoff/pending. The population, the model's own rows and the
cocotb logic bench come from the Python model (section 2.4).

The table gives every row of the specification, from the fresh-clone
`.ci/run` of revision d3b298e. The datasheet lists the project's own rows as
well (doc/datasheet.rst, section 5).

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| vpgm_average | 6.8 to 7.2 V at 100 uA | 6.978 V | 6.983 V | 6.980 V | extracted |
| ripple | at most 200 mV | 99.7 mV | 95.2 mV | 142.9 mV | extracted |
| comparator_offset | sigma at most 4 mV, 30 samples | 2.80 mV | 2.95 mV | 2.80 mV | schematic |
| population_calibrated | every one of 200 samples | | 200 of 200 | | model, transistor blocks |
| population_vpgm | at least 6.8 V, every one of 200 samples | | 6.893 V (seed 102) | | model, transistor blocks |
| worst_sample | at least 6.8 V | | 6.880 V (seed 102) | | extracted, with the logic |
| ready_time | at most 15 us | 9.52 us | 9.82 us | 9.42 us | extracted |
| supply_current | at most 2.2 mA at tt | 0.972 mA | | | extracted |
| discharge_time | at most 5 us | 0.905 us | 1.001 us | 0.908 us | extracted |
| off_current | at most 2 uA, fast_hot at 3.3 V | | | 0.028 uA | extracted |
| model_agreement | at most 250 mV | 35.4 mV | 19.6 mV | 39.4 mV | model against the extracted chain |
| logic_bench | no failed check | 3 (pending) | | | cocotb, model |
| logic_reset | no unknown output | 0 | | | Icarus |
| logic_setup_slack | at least 0 ns, slow and fast corners | 3.740 ns | | | OpenROAD |
| logic_hold_slack | at least 0 ns, slow and fast corners | 0.092 ns | | | OpenROAD |
| logic_route_violations | none | 0 | | | OpenROAD |
| ripple_stretch | at most 100 mV | 99.7 mV | 95.2 mV | 142.9 mV | extracted, met at tt and slow_cold |
| supply_current_stretch | at most 1.2 mA at tt | 0.972 mA | | | extracted |

logic_bench is the one row of the specification that is not met. Its three
failed checks come from one cause: a code within about 1 uA of the replica
passes its trial on its own packet ripple (section 2.6).

### 2.1 Whole circuit

The table below gives each row on the extracted core (ext), from the same
`.ci/run`, beside the same circuit with the pump core's earlier
hand-written schematic (sch), which carries each diode's sidewall as a linear
capacitor, estimated wire loads and the deep n-well capacitors. The schematic
figures come from `signoff sim signoff/mikap.toml BENCH --corner CORNER` on
main at 707f6ce with cells/pump_core.spice of 6d719f0, because the drawn
core's schematic stalls ngspice 45 (Mikap design notes, section 2.3).

| Row | Limit | tt sch | tt ext | slow_cold sch | slow_cold ext | fast_hot sch | fast_hot ext | Bench | Met |
|---|---|---|---|---|---|---|---|---|---|
| vpgm_average | 6.8 to 7.2 V | 6.977 V | 6.978 V | 6.984 V | 6.983 V | 6.978 V | 6.980 V | regulation | yes |
| ripple | at most 200 mV | 103.2 mV | 99.7 mV | 91.5 mV | 95.2 mV | 140.8 mV | 142.9 mV | regulation | yes |
| ready_time | at most 15 us | 9.52 us | 9.52 us | 9.82 us | 9.82 us | 9.42 us | 9.42 us | regulation | yes |
| supply_current | at most 2.2 mA at tt | 0.906 mA | 0.972 mA | 0.928 mA | 1.040 mA | 0.957 mA | 1.002 mA | regulation | yes |
| discharge_time | at most 5 us | 0.898 us | 0.905 us | 0.997 us | 1.001 us | 0.903 us | 0.908 us | disable | yes |
| off_current | at most 2 uA, fast_hot at 3.3 V | | | | | 0.025 uA | 0.028 uA | disable | yes |
| ripple_stretch (goal) | at most 100 mV | 103.2 mV | 99.7 mV | 91.5 mV | 95.2 mV | 140.8 mV | 142.9 mV | regulation | at tt and slow_cold, extracted |
| supply_current_stretch (goal) | at most 1.2 mA at tt | 0.906 mA | 0.972 mA | | | | | regulation | yes |

The calibration locked code 4 at tt, 7 at slow_cold and 2 at fast_hot, on
the extracted core and on the schematic alike. The trial of a part's
boundary code is close, so the locked code can move by one between two
numerical solutions of the same circuit. The schematic runs of the regulation
bench at slow_cold and of the disable bench printed their figures into their
run logs, but their `signoff sim` processes ended before the verdict lines,
so those columns are read from the run logs.

The project's own rows hold the largest voltage across any MIM capacitor
(5.0 V rating) and any pump diode (11 V), and the lowest voltage on any node
that carries a deep n-well, over each whole-circuit run (extracted core):

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| regulation_mim_stress | at most 5.0 V | 3.69 V | 3.62 V | 3.72 V |
| regulation_diode_stress | at most 11 V | 3.82 V | 3.78 V | 3.81 V |
| regulation_well_min | at least -0.3 V | -0.033 V | -0.160 V | 0.018 V |
| disable_mim_stress | at most 5.0 V | 3.69 V | 3.62 V | 3.72 V |
| disable_diode_stress | at most 11 V | 3.82 V | 3.78 V | 3.78 V |
| disable_well_min | at least -0.3 V | -0.033 V | -0.160 V | 0.018 V |
| divider_open_vpgm_peak (first upper divider unit open) | at most 9.0 V | 8.23 V | 8.00 V | 8.60 V |
| divider_open_mim_stress | at most 5.0 V | 4.22 V | 4.06 V | 4.39 V |
| divider_open_diode_stress | at most 11 V | 4.22 V | 4.21 V | 4.35 V |
| divider_open_drain_stress | at most 10.5 V | 8.23 V | 8.00 V | 8.60 V |

### 2.2 Blocks, matching and logic

The rows below come from block benches on the schematic and from the Icarus
tests, in the same `.ci/run`. Rows with samples draw seeds 1 to 30 at each
corner. The oscillator rows come from the bench with its clock gate held shut
during the code sweep (Mikap design notes, section 8.1).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| comparator_offset | sigma at most 4 mV, 30 samples | 2.80 mV | 2.95 mV | 2.80 mV | comparator |
| regulator_latency_step (own) | at most 25 ns, 120 mV step | 4.2 ns | 5.2 ns | 3.6 ns | regulator |
| regulator_latency_ramp (own) | at most 25 ns, 2.2 mV/ns falling | 9.3 ns | 10.4 ns | 9.5 ns | regulator |
| regulator_latency_ramp_rise (own) | at most 25 ns, 2.2 mV/ns rising | 6.5 ns | 6.4 ns | 5.9 ns | regulator |
| overvoltage_trip (own) | 7.8 to 9.0 V at vpgm | 8.13 V | 7.94 V | 8.47 V | regulator |
| regulator_latch, regulator_disabled (own) | 1 | 1, 1 | 1, 1 | 1, 1 | regulator |
| divider_vpgm_error (own) | sigma at most 20 mV, 30 samples | 8.07 mV | 8.08 mV | 8.06 mV | divider |
| replica_current (own) | 110 to 140 uA, every one of 30 samples | 122.9 to 124.3 uA | 111.7 to 113.0 uA | 136.5 to 138.1 uA | replica |
| replica_off_current (own) | at most 100 nA | 0.045 nA | 0.015 nA | 2.43 nA | replica |
| oscillator_monotonic (own) | 1 in every one of 30 samples | 30 of 30 | 30 of 30 | 30 of 30 | oscillator |
| oscillator_step_min (own) | above 0%, 30 samples | 12.0 to 13.5% | 10.5 to 12.5% | 12.5 to 13.9% | oscillator |
| oscillator_f15_slow_cold (own) | at least 70 MHz, 30 samples | | 81.5 to 96.4 MHz | | oscillator |
| enable_discharge_time (own) | at most 5 us, enable switch and idle extracted core | 0.853 us | 0.950 us | 0.871 us | pump_enable |
| model_vpgm_min, model_vpgm_max (own) | 6.8 V and 7.2 V, model's calibrated regulation at 100 uA | 6.915 to 7.028 V | 6.948 to 7.020 V | 6.899 to 7.053 V | model |
| model_noise (own) | at most 3.3 mV rms at vpgm, estimate from .noise | 1.06 mV | 1.04 mV | 1.17 mV | model |
| model_noise_divider (own) | at least 0.1 mV, the divider's share | 0.33 mV | 0.33 mV | 0.35 mV | model |
| trim_word_vpgm_min, trim_word_vpgm_max (own) | 6.8 V and 7.2 V over a 32-bit word | | 6.942 to 7.021 V | 6.902 to 7.072 V | model |
| logic_reset | no unknown output | 0 | | | logic_reset (Icarus) |
| sequence_* (own, 9 cases) | no failed check | 0 in each | | | logic_sequence (Icarus) |
| logic_bench | no failed check | 3 (11 cases, see 2.5) | | | logic_bench (cocotb, model) |
| logic_setup_slack | at least 0 ns, slow and fast, 5% derate | 3.740 ns | | | logic_flow (routed layout) |
| logic_hold_slack | at least 0 ns, slow and fast, 5% derate | 0.092 ns | | | logic_flow (routed layout) |
| logic_route_violations | none | 0 | | | logic_flow (routed layout) |

### 2.3 Drawn pump core

`signoff run signoff/pump_core.toml` (kind analog) judges the drawn core on
its own. Its last line in the `.ci/run` of d3b298e was SIGNOFF PASS pump_core: 5 passed; not applicable: lock, lef, rebuilt, goals (a clone has no ../shared/lock beside it).

| Item | Result |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no error |
| LVS (Magic and Netgen, capacitance-only extraction) | 102 devices and 6 ports match |
| pump_core.area_um2 | 58,796 um2 (312.7 x 188.1 um), against a budget of 40,000 um2 |
| pump_headroom, at least 8.0 V at 152 uA into 50 pF, 70 MHz | 10.73 V at tt, 8.75 V at slow_cold, 12.80 V at fast_hot |
| planted fault well_to_cathode | caught by LVS |

![drawn pump core](doc/pump_core_layout.png)

The picture is drawn from the GDS by `make layout-png`. Branch a lies left
of the axis and branch b is its mirror image, each with its diode column at
the axis, its 26 capacitor units in seven rows and its drivers outside.

### 2.4 Model and population at slow_cold

The model (model/mikap_model.py) holds the Dickson law with the stage
parasitics, the ripple law, the comparator's trips, latency and noise, the
reached latch and the logic's sequence. The model bench fits it at each
corner to block simulations of the same run and compares its unregulated
vpgm at 100 uA with the transistor chain at the calibrated code and the next
code up, which the fit did not use (model_agreement, 19.6 to 39.4 mV against
250 mV). Its own rows hold the model's regulated vpgm, the noise estimate
from .noise (1.04 to 1.17 mV rms at vpgm) and a 32-bit trim word programmed
bit after bit (6.90 to 7.07 V over every pulse). Mikap design notes,
section 6, and the datasheet, section 7, give the figures.

Each of the 200 mismatch samples at 3.0 V, ss, -10 C runs its comparator,
divider, replica and oscillator on transistors in the whole circuit's
instance order, so that each block gets the draws that it has in the whole
circuit at the same seed, and the model then calibrates the sample at
100 uA (Mikap design notes, section 7). In the CI run every sample
calibrated, and the lowest vpgm after ready was 6.893 V at seed 102 (mean
6.941 V, sigma 18.6 mV). worst_sample screens every seed's regulator deck,
runs the population's computation on the 12 lowest, and simulates the worst
of them on the whole circuit with the logic. Seed 102 was also the worst
sample of the population, and on transistors it locked code 7, raised ready
9.82 us after enable and kept vpgm between 6.880 and 6.976 V at 100 uA
(worst_sample), against 6.893 V from the model for the same sample. The
whole circuit read the screened divider ratio to ten digits, so it ran with
the sample's draws. The screening took 315 s of wall time in 4 workers and
the whole-circuit run 908 s.

### 2.5 Calibration logic

The logic rows come from `signoff sim signoff/mikap.toml logic_bench --corner
tt` and `signoff sim signoff/mikap.toml logic_flow --corner tt` at
f208401. The flow runs mikap_cal through the stock OpenROAD flow on
sky130_fd_sc_hd with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
-40 C) Liberty loaded together and a 5% derate in flow/constraint.sdc, and
times the routed layout with OpenROAD's own extraction. It took 1 min 37 s
of wall time and 124 s of CPU on two cores. The table gives its other
figures.

| Figure | Value |
|---|---|
| core_area_um2 | 4,723 um2 |
| cell_count | 213, without fill, tap and decap cells |
| drc_violations, antenna_violations | 0, 0 |

![routed mikap_cal](doc/mikap_cal_layout.png)

The picture is drawn from the flow's final GDS by `make flow-png`.

### 2.6 Logic bench

The cocotb bench (tests/logic/cocotb) runs mikap_cal in Icarus against the
model's macro, stepped every 2 ns, with the part parameters of
tests/cases/logic_bench_parts.json, copied from the model bench at tt
(nominal part), fast_hot (fast part) and slow_cold (slow part). A holding
code is one whose pump-law output under the replica and the divider reaches
the upper trip. A part passes when it locks its lowest holding code or the
next, raises ready within 15 us of enable with no cal_error, and keeps vpgm
above 6.8 V at the 100 uA fuse load after ready. The bench took 10.1 s of
wall time. Each case printed the number of its failed checks below.

| Case | Failures | Result |
|---|---|---|
| nominal_part | 0 | code 4 (lowest holding 4), ready 9.57 us |
| fast_part | 1 | code 1 (lowest holding 2), ready 9.30 us |
| slow_part | 0 | code 7 (lowest holding 7), ready 9.70 us |
| pulses_20ns (latch sees 20 ns of each high phase of above) | 0 | code 4 |
| comparator_stuck_high | 0 | cal_error, pump_en low |
| vref_zero (both trips lowered by 7.0 V) | 0 | cal_error, pump_en low |
| latch_set_at_power_up | 0 | code 4 |
| second_enable (no reset between) | 0 | code 4 twice |
| enable_offsets (0 to 90 ns after a clock edge) | 0 | code 4 at every offset |
| clock_stopped (enable falls 20 ns after the stop) | 0 | pump_en and replica_en low 5 ns later |
| code_short_of_replica (code 3 of the nominal part 1 uA short) | 2 | code 3 (lowest holding 4) |

The two misses share one cause. The packet ripple of a code just short of
the replica carries vpgm over the upper trip inside the trial window, so the
trial passes (Mikap design notes, section 1.5). Both parts still hold vpgm
above 6.8 V at the fuse load, and the logic_bench row stays in
signoff/pending.

### 2.7 Regulation at tt

![vpgm, ready and the code at tt](doc/regulation_tt.png)

The figure is generated by scripts/plot_regulation.py from the tt run of the
regulation bench on the extracted core (`make run` draws the same figure
into build/run). Enable rises at 1 us and the precheck holds code 0 for ten
cycles. The code then steps through the code-15 recharges and the trials 7,
3, 5 and 4, code 4 is locked, and ready rises 9.5 us after enable, with vpgm
already within 2% of its average. The fuse load of 100 uA is applied from
then on.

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

`.ci/run` installs the packages it uses and then calls `make check`.

On this machine (8 cores), `.ci/run` in a fresh clone of d0ccd35 with an
empty HOME took 27 min 34 s of wall time (1654 s, its own last line), within
the 30 minutes that CI aims at. The same simulations took 27 min 51 s in
the fresh-clone run of b87b9fd, also within it, and 30 min 58 s (13,031 s of
CPU) in that of 14ec12b, over it, so the aim is not reliably met and stands in
signoff/pending. The d0ccd35 run took 44 s for the build, the unit tests and the
pump core, 1448 s for the rows of the macro and 163 s for its planted
faults. It used 11,794 s of CPU in all (`/usr/bin/time` around `.ci/run`),
so the rows keep the 8 cores nearly full. The margin is small against the
machine's own spread: the run before it, of c6dfa25, whose only difference
in what CI runs was that the model bench ran its two chain decks one after
the other, took 34 min 36 s and 13,760 s of CPU, 17% more CPU for the same
simulations (Mikap design notes, section 8.4). The last lines of the
d0ccd35 run were SIGNOFF PASS for the pump core and SIGNOFF OPEN for the
macro: 54 of 55 rows met, the open one is logic_bench, which stands in
signoff/pending, and all three planted faults of the macro and the layout
fault of the pump core were caught.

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
