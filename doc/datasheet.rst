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
