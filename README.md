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

RESULTS_TABLE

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
| `make check` | builds the logic, runs the Icarus sequence test and `signoff run signoff/mikap.toml` (what `.ci/run` calls) |

`.ci/run` installs the packages it uses and then calls `make check`.

CI_TIME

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
| doc/ | datasheet, design review table and design notes |
| runs/ | recorded runs outside CI |
| scripts/ | the plot script of `make run` |
