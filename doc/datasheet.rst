=====================
Mikap datasheet
=====================

1. Description
==============

Mikap generates the 7.0 V programming voltage (vpgm) of one-time trim fuses
on SKY130. A four-stage Dickson charge pump with two antiphase branches and
isolated-well junction diodes lifts the 3.0 to 3.6 V supply, a hysteretic
comparator on a res_high_po divider holds vpgm between two trip points by
gating the pump clock, and a current-starved ring oscillator sets the pump
frequency under a 4-bit code. At every enable, the calibration logic
mikap_cal searches for the lowest code that holds regulation against an
on-chip replica of the 100 uA fuse current, locks it and raises ready. An
overvoltage sense with its own resistor string stops the clock if the loop
breaks.

The macro is built from g5v0d10v5 transistors, diode_pw2nd_11v0 diodes in
their own p-wells inside deep n-well, cap_mim_m3_1 capacitors and
res_high_po resistors. The pump core (drivers, capacitors and diodes) is
drawn, and every figure of the whole circuit below is taken on its
extraction.

2. Pins
=======

The analog macro mikap has the pins below.

=============  =========  ==============  ==============================================
Pin            Direction  Level           Function
=============  =========  ==============  ==============================================
vcc            supply     3.0 to 3.6 V    pump, oscillator and comparator supply
vlogic         supply     1.8 V           low side of the level shifters
gnd            supply     0 V             ground and substrate
vref           input      1.2 V           regulation reference
code0..code3   input      vlogic          oscillator code, code3 is the MSB
pump_en        input      vlogic          high runs the pump, low stops it and discharges vpgm
replica_en     input      vlogic          high turns the replica load on
reached_clear  input      vlogic          high clears the reached latch
reached        output     vlogic          vpgm crossed the upper trip point since the last clear
vpgm           output     0 to 7.2 V      programming voltage, 50 pF external load
=============  =========  ==============  ==============================================

The calibration logic mikap_cal (synthesisable SystemVerilog, sky130_fd_sc_hd)
has the pins below.

==============================================  =========  ==============================================
Pin                                             Direction  Function
==============================================  =========  ==============================================
clk                                             input      10 MHz clock
rst_n                                           input      asynchronous reset, active low
enable                                          input      request from the trim platform, asynchronous
reached                                         input      from the macro, through two flip-flops
code[3:0], pump_en, replica_en, reached_clear   output     macro controls
ready                                           output     vpgm is regulated with the locked code
cal_error                                       output     calibration failed, pump_en is low
==============================================  =========  ==============================================

pump_en and replica_en are the registered values ANDed with the enable pin,
so both fall with enable even when the clock has stopped.

3. Operating conditions
=======================

The figures of this datasheet hold over the conditions below. The corners
of the sign-off are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -10 C, MIM and
resistors at their low and high sheet values) and fast_hot (ff, 3.6 V,
90 C, MIM and resistors at their high and low values).

=======================  ===============  =====================================
Quantity                 Range            Note
=======================  ===============  =====================================
vcc                      3.0 to 3.6 V
vlogic                   1.8 V
vref                     1.2 V            from the platform's reference
clk                      10 MHz
Temperature              -10 to 90 C
Fuse load                100 uA           applied by the platform after ready
vpgm load capacitance    50 pF
=======================  ===============  =====================================

4. Calibration sequence
=======================

mikap_cal runs one pass at every rising edge of enable, which it sees
through a two-flop synchroniser. The counts below are the parameters of
mikap_cal in cycles of the 10 MHz clock.

==============  ================================  ==================================================
Step            Code                              Length
==============  ================================  ==================================================
Precheck        0, replica on                     10 cycles; reached must stay low
Precharge       15                                until reached, at most 40 cycles
Trial k         code 15 recharge, then r+2^k-1    recharge until reached (2 to 40 cycles), HOLD 8 cycles with the latch held clear, LOOK 5 cycles
Lock recharge   15                                until reached, 2 to 40 cycles
Lock            locked code r                     8 cycles, then replica off and ready high
==============  ================================  ==================================================

The trials test codes 7, then 3 or 11, and so on, for k = 3, 2, 1, 0. A
trial passes when vpgm crosses the upper trip point during LOOK, and a
failing trial adds 2^k to r, so r ends at the lowest passing code. A
precheck that sees reached high (a stuck comparator or vref at 0 V), or a
recharge that does not reach the trip point within 40 cycles, raises
cal_error and drops pump_en. Enable low drops pump_en and replica_en at once
and discharges vpgm.

A pass runs five code-15 recharges, four HOLD and LOOK windows of 1.3 us
and the 0.8 us lock, so its length is set mostly by the counts. On the
extracted whole circuit ready rises 9.42 to 9.82 us after enable at the
three corners (row ready_time, section 5.1), and over the 200 mismatch
samples of the model at slow_cold 9.65 to 9.95 us.

5. Electrical characteristics
=============================

5.1 Rows of the specification and of the project
-------------------------------------------------

The table below lists every row that the sign-off judges, with its limit
and its figure at each corner. The source column says where the figure
comes from: the whole circuit on the extracted pump core (extracted), a
block on its hand-written schematic (schematic), the Python model (model),
the model with each mismatch sample's blocks on transistors (model,
transistor blocks), or the logic tools. A row with samples gives the worst
sample, or the range where the limit has two sides. A row judged at fewer
corners than three is blank at the others. The figures come from
the fresh-clone ``.ci/run`` of revision d3b298e.

.. include:: datasheet_characteristics.rst

Rows that are not met stand in signoff/pending with their reasons and are
repeated here: logic_bench (3 failed checks of the cocotb bench, section
6.3), and the project's own figures replica_crossings,
oscillator_step_crossings and pump_core_area, which are judged outside the
sign-off corners or against the architecture's budget.

6. Calibration
==============

6.1 Population at 3.0 V, slow, -10 C
------------------------------------

Each of 200 mismatch samples (seeds 1 to 200) runs its comparator, divider,
replica and oscillator on transistors, in the whole circuit's instance order
so that each block gets the draws that it has in the whole circuit at the
same seed, and the model then calibrates the sample and regulates it at
100 uA. The histogram shows the lowest vpgm after ready of each sample
(the fresh-clone ``.ci/run`` of revision d3b298e).

.. image:: population_vpgm.png

All 200 samples calibrate (population_calibrated), and the lowest vpgm
after ready at 100 uA lies between 6.893 V (seed 102) and 6.992 V, with a
mean of 6.941 V and a sigma of 18.6 mV (population_vpgm, at least 6.8 V).
The samples lock code 4 (1 sample), 5 (3), 6 (41), 7 (114), 8 (37) and 9
(4), and raise ready 9.65 to 9.95 us after enable. Each sample measures the
oscillator only at the codes that the calibration visits (8 of 16). The 200
samples took 4,678 s of one core in that run, 23 s a sample.

6.2 Worst sample on transistors
-------------------------------

worst_sample screens every seed's regulator deck, runs the population's
computation on the 12 seeds with the lowest first figure, and simulates the
lowest of those on the whole circuit with the logic in d_cosim and the
extracted pump core (Mikap design notes, sections 7.8 and 7.9). In the
same run this was seed 102, also the population's worst sample. The table
compares the transistors with the model for it.

=============================  ===========  ===========
Seed 102 at slow_cold          Model        Transistors
=============================  ===========  ===========
Locked code                    7            7
Ready after enable             9.75 us      9.82 us
Lowest vpgm after ready        6.893 V      6.880 V
Highest vpgm after ready       6.966 V      6.976 V
=============================  ===========  ===========

The whole circuit read the screened sample's divider ratio to ten digits
(0.1715505305), so its draws are the sample's. The model reads the lowest
vpgm 13 mV high, and the worst sample keeps 80 mV above the specification's
6.8 V on transistors.

6.3 Trial resolution
--------------------

A trial passes when vpgm crosses the upper trip point during LOOK. The
code-15 recharge overshoot has drained before LOOK at every corner, because
the clock is gated while above is high and vpgm then falls at the full
replica current. A code within a few uA of the replica can still pass on its
own packet ripple. The model finds that the largest shortfall that still
passes is 2.0 uA at tt, 0.25 uA at slow_cold and 4.25 uA at fast_hot,
against a replica that exceeds the fuse load by 23.5, 12.3 and 37.3 uA
(Mikap design notes, section 6.5), so a code locked this way still holds
the fuse. The cocotb logic bench lists two such parts as misses: its fast
part locks code 1, which is 0.42 uA short, and a part whose code 3 is 1 uA
short locks code 3. Both keep vpgm above 6.8 V at the fuse load.

7. Model
========

7.1 Pump law
------------

The model (model/mikap_model.py) holds the Dickson law with the stage
parasitics,

  Vpgm = Vin + N (alpha vcc - V_drive) - (N+1) Vd - N alpha I / (f C)

with N = 4, Vd = Vd(100 uA) + r_d (I - 100 uA), C the stage capacitance of
both branches from the MIM area at the corner, and alpha, Vd and r_d fitted
to four points at which the transistor pump's output is held by a source.
The table gives the fit at each corner (model bench, the fresh-clone ``.ci/run`` of revision d3b298e).

============================  =========  =========  =========
Figure (model fit)            tt         slow_cold  fast_hot
============================  =========  =========  =========
C, both branches              3.996 pF   3.526 pF   4.494 pF
alpha                         0.880      0.855      0.899
Vd at 100 uA                  0.415 V    0.454 V    0.337 V
r_d                           221 Ohm    217 Ohm    240 Ohm
Vin drop, V_drive             28, 2 mV   25, 2 mV   34, 2 mV
Open-circuit vpgm at 100 uA   12.80 V    10.95 V    14.81 V
Largest residual of the fit   0.35 mV    0.33 mV    3.2 mV
============================  =========  =========  =========

The circuit departs from the ideal law (N+1) vcc - N I / (f C) mainly in
its open-circuit voltage. The parasitics at each pumping node take 10 to
15% of the plate swing (alpha), and the five diodes drop 1.7 to 2.3 V
together, so the open-circuit vpgm is 3.2 to 4.1 V lower than (N+1) vcc.
The output resistance is lower than N / (f C) by alpha, because the same
parasitics hold charge, and the diodes add about 1.1 kOhm.

7.2 Model against the transistors
---------------------------------

The figure shows the model's unregulated vpgm at 100 uA against the code
(top) and against the load at the fit frequencies (bottom), with the
transistor chain (oscillator, clock buffers, enable switch and extracted
pump core, 100 uA into 50 pF, no regulation) at the calibrated code and the
next code up, which the fit did not use, and the fit points themselves.

.. image:: model_vs_transistors.png

The table gives the comparison that the row model_agreement judges, the
largest difference at each corner against 250 mV (model bench). The ideal
column is the law with Vd = 0 and alpha = 1 at the same C and frequency.

===========  ====  ==========  ==========  ==========  ==========
Corner       Code  Model       Chain       Error       Ideal
===========  ====  ==========  ==========  ==========  ==========
tt           4     8.925 V     8.898 V     27 mV       12.09 V
tt           5     9.399 V     9.363 V     35 mV       12.63 V
slow_cold    7     8.089 V     8.074 V     15 mV       11.65 V
slow_cold    8     8.429 V     8.410 V     20 mV       12.06 V
fast_hot     1     9.762 V     9.735 V     27 mV       12.37 V
fast_hot     2     10.366 V    10.327 V    39 mV       13.05 V
===========  ====  ==========  ==========  ==========  ==========

7.3 Ripple
----------

The ripple law adds the packet of one edge, I / (2 f Cload), the droop over
the loop delay (the comparator's falling latency on the regulation ramp and
half a clock period), the overshoot over the rising latency and the
hysteresis referred to vpgm. It is a bound, because the packet and the
droop peak at different times. The model's macro, which steps the packets
at the gated edges, gives the ripple that the model expects.

The table compares the law and the macro with the regulation bench on the
extracted whole circuit (all at 100 uA, 50 pF).

=============================  =========  =========  =========
Ripple at 100 uA               tt         slow_cold  fast_hot
=============================  =========  =========  =========
Law (model)                    159.7 mV   122.5 mV   213.3 mV
Packet term                    65.2 mV    40.3 mV    96.8 mV
Droop term                     71.4 mV    55.2 mV    94.2 mV
Macro (model)                  113.7 mV   72.5 mV    153.9 mV
Regulation bench (extracted)   99.7 mV    95.2 mV    142.9 mV
=============================  =========  =========  =========

The law is above the 200 mV limit at fast_hot because it adds its terms as
worst cases, so no row is set on it. The model's calibrated regulation at
100 uA stays between 6.915 and 7.028 V at tt, 6.948 and 7.020 V at
slow_cold, and 6.899 and 7.053 V at fast_hot (rows model_vpgm_min and
model_vpgm_max).

7.4 Comparator noise
--------------------

The comparator's noise is an estimate from .noise at its operating point
3 mV under the lower trip, integrated from 1 kHz to 10 GHz at the first
stage's output and referred to vpgm by that stage's gain. ngspice has no
periodic noise analysis, so the clocked loop's own noise is not simulated.

===============================  =========  =========  =========
Estimate from .noise             tt         slow_cold  fast_hot
===============================  =========  =========  =========
Noise at vpgm, rms               1.06 mV    1.04 mV    1.17 mV
Divider resistors' share, rms    0.33 mV    0.33 mV    0.35 mV
Gain from vpgm to the stage      1.60       1.47       1.58
Fully-on switches left out       3          4          3
===============================  =========  =========  =========

ngspice reads nan for the noise of a fully-on g5v0d10v5 switch, so those
switches are left out of the root sum and counted. The divider's
res_high_po units make thermal noise in the same run, which the row
model_noise_divider checks.

Six times the rms estimate stays within the 20 mV hysteresis at vpgm, so
noise alone cannot toggle the comparator.

7.5 Trim word
-------------

The model programs a 32-bit trim word at the locked code, one 100 uA pulse
of 3 us a bit, the longest zap pulse in section II of Self-adjusting Fast
Trim and Trim Verification Solution for Hi-sensitive Integrated Sensor
Circuit, with the load off for 1 us between bits. A word takes 128 us.

=======================================  =========  =========  =========
Trim word at the locked code (model)     tt         slow_cold  fast_hot
=======================================  =========  =========  =========
Lowest vpgm over the 32 pulses           6.913 V    6.942 V    6.902 V
Highest vpgm over the 32 pulses          7.045 V    7.021 V    7.072 V
Time to program the word                 128 us     128 us     128 us
=======================================  =========  =========  =========

The model bench prints the lowest and highest vpgm of each pulse
(trim_pulseNN_min_v and trim_pulseNN_max_v), and the rows
trim_word_vpgm_min and trim_word_vpgm_max judge the word at slow_cold and
fast_hot.

8. Supply current
=================

The regulation bench draws 0.972 mA from vcc at tt on the extracted whole
circuit with the 100 uA fuse load (row supply_current, at most 2.2 mA;
stretch 1.2 mA). The table breaks it down by block. It is an estimate, from
block benches of the same run and the pump law, because the macro has one
vcc pin.

==========================================  ==========  =====================================
Part at tt                                  Current     Source
==========================================  ==========  =====================================
Pump, (N+1)(100 uA + 14.4 uA) from vin      0.572 mA    pump law, divider current of the model bench
Comparator                                  0.112 mA    comparator bench
Oscillator ring and bias, code 15           0.047 mA    oscillator bench
Clock buffers at code 4                     0.049 mA    oscillator bench at code 15 (0.200 mA), scaled by f(4)/f(15)
Plate parasitics, drivers and the rest      0.192 mA    remainder of the total
Total                                       0.972 mA    regulation bench, extracted
==========================================  ==========  =====================================

With enable low the supply draws 0.028 uA at 3.3 V and 90 C on the fast
corner (row off_current, at most 2 uA).

9. Area
=======

The pump core is drawn (layout/pump_core.tcl) and takes 58,796 um2
(312.7 x 188.1 um) by LVS of its own configuration, against the
architecture's budget of 40,000 um2, which is not met. The logic mikap_cal
takes a core of 4,723 um2 (213 cells) in the stock OpenROAD flow. The other
analog blocks are not drawn, so the macro's area is not known.

.. image:: pump_core_layout.png

.. image:: mikap_cal_layout.png
