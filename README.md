# Mikap

Mikap is a self-calibrating programming-voltage generator for one-time trim
fuses on SKY130. A four-stage Dickson charge pump with isolated-well junction
diodes lifts a 3.0 to 3.6 V supply to 7.0 V at 100 uA over -10 to 90 C. A
hysteretic comparator on a resistive divider holds the output by gating the
pump clock, and a calibration block in SystemVerilog picks, on each part at
enable, the lowest oscillator code that holds regulation against an on-chip
replica of the fuse current.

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
                              vref -> [comparator] <- fb, ovp <- [divider] <----------------+
```

## 2. Results

Every figure below comes from the schematic (hand-written cells with
estimated wire loads), none from the model or an extracted layout. All of
them were made by `.ci/run` on this revision, in its `signoff run
signoff/mikap.toml`; `signoff sim signoff/mikap.toml BENCH --corner CORNER`
runs one bench at one corner. The corners are tt (3.3 V, 27 C), slow_cold
(ss, 3.0 V, -10 C, MIM low) and fast_hot (ff, 3.6 V, 90 C, MIM high). Rows of
the specification that are not met or not built stand in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Met |
|---|---|---|---|---|---|---|
| vpgm_average | 6.8 to 7.2 V | 6.992 V | 6.982 V | 6.977 V | regulation | yes |
| ripple | at most 200 mV | 122.3 mV | 190.4 mV | 202.8 mV | regulation | no, at fast_hot |
| ready_time | at most 15 us | 10.52 us | 9.12 us | 8.62 us | regulation | yes |
| supply_current | at most 2.2 mA at tt | 0.817 mA | 0.863 mA | 0.797 mA | regulation | yes |
| discharge_time | at most 5 us | 0.992 us | 1.004 us | 1.011 us | disable | yes |
| off_current | at most 2 uA, fast_hot at 3.3 V | | | 0.020 uA | disable | yes |
| comparator_offset | sigma at most 4 mV, 30 samples | 2.16 mV | 2.19 mV | 2.17 mV | comparator | yes |
| logic_reset | no unknown output | 0 | | | logic_reset (Icarus) | yes |
| sequence_* (the project's own, 7 cases) | no failed check | 0 in each | | | logic_sequence (Icarus) | yes |
| ripple_stretch (goal) | at most 100 mV | 122.3 mV | 190.4 mV | 202.8 mV | regulation | no |
| supply_current_stretch (goal) | at most 1.2 mA at tt | 0.817 mA | | | regulation | yes |

The project's own rows hold the largest voltage across any MIM capacitor
(5.0 V rating) and any pump diode (11 V) over each whole-circuit run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| regulation_mim_stress | at most 5.0 V | 3.31 V | 3.05 V | 3.61 V |
| regulation_diode_stress | at most 11 V | 4.58 V | 4.19 V | 4.89 V |
| disable_mim_stress | at most 5.0 V | 3.31 V | 3.02 V | 3.62 V |
| disable_diode_stress | at most 11 V | 4.18 V | 5.67 V | 4.22 V |

The calibration locked code 5 at tt, 8 at slow_cold and 2 at fast_hot. The
trial of a part's boundary code is close: before the MIM units were written
as separate instances, which is the same circuit to a different numerical
solution, the same benches locked 4 at tt and 7 at slow_cold, with 153 mV and
156 mV of ripple. One whole-circuit regulation deck of 20 us takes about 6
minutes of one core.

![vpgm, ready and the code at tt](doc/regulation_tt.png)

The figure is generated: `make run` simulates the regulation bench at tt and
draws it with scripts/plot_regulation.py, and doc/regulation_tt.png is the
same drawing of the tt run of `.ci/run`. Enable rises at 1 us. The code steps
through the code-15 recharges and the trials 7, 3, 5 and 4, and ready rises
8.7 us after enable. The fuse load of 100 uA is applied from then on, and
vpgm settles within 2% of its average 10.5 us after enable.

## 3. Use

The project needs these tools on the machine: ngspice 45, Icarus Verilog 13,
GNU make, patch, Python 3 with venv, and `signoff`, the sign-off command of
this machine. `signoff` judges every row of the specification, and only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed stands in signoff/pending with its reason.

The two commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make run` | builds the logic for d_cosim, simulates the whole circuit at tt, prints its figures and writes build/run/regulation_tt.png (vpgm, ready and the code) |
| `make check` | builds the logic for d_cosim and runs `signoff run signoff/mikap.toml`, which runs every bench, the Icarus reset and sequence tests and the planted faults (what `.ci/run` calls) |

`.ci/run` installs the packages it uses and then calls `make check`.

On this machine (8 cores), `.ci/run` in a fresh clone with an empty HOME took
9 min 46 s of wall time, 584 s of it in `make check`. Its last line was
SIGNOFF OPEN: the project is not signed off, and every item that failed
stands in signoff/pending (the ripple row at fast_hot, and the rows whose
benches are not built yet).

## 4. Files

The table lists where each part lives.

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; oscillator, regulator and mikap only wire leaves |
| benches/ | plain ngspice decks, one a bench |
| rtl/ | mikap_cal and its d_cosim wrapper |
| tests/logic/ | Icarus reset and sequence tests |
| tests/faults/ | planted faults, each a deliberate test bug applied to a copy |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes and the figure of the results |
| runs/ | recorded runs for the design review, outside CI, each with its command |
| tests/cases/ | inputs that the project writes for its review runs |
| scripts/ | the plot script of `make run` |
