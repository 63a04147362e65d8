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

After calibration the trim platform can ask for two more modes with the
locked code. A verify read holds vpgm at 5.0 V, and a shaped programming
pulse starts at 8.25 V and settles at a 6.75 V plateau while the fuse draws
its current, the pulse of section II of Self-adjusting Fast Trim and Trim
Verification Solution for Hi-sensitive Integrated Sensor Circuit. Both move
only the divider tap that the comparator watches.

The macro is built from g5v0d10v5 transistors, diode_pw2nd_11v0 diodes in
their own p-wells inside deep n-well, cap_mim_m3_1 capacitors and
res_high_po resistors. The pump core (drivers, capacitors and diodes) is
drawn, and every figure of the whole circuit below is taken on its
extraction.

2. Pins
=======

The analog macro mikap has the pins below.

=============  =========  ============  =====================================================================
Pin            Direction  Level         Function
=============  =========  ============  =====================================================================
vcc            supply     3.0 to 3.6 V  pump, oscillator and comparator supply
vlogic         supply     1.8 V         low side of the level shifters
gnd            supply     0 V           ground and substrate
vref           input      1.2 V         regulation reference
code0..code3   input      vlogic        oscillator code, code3 is the MSB
level0,level1  input      vlogic        divider tap: 00 for 7.0 V, 01 for 5.0 V, 10 for 8.25 V, 11 for 6.75 V
trial          input      vlogic        with level 00, the 7.1 V tap of the calibration's trials
pump_en        input      vlogic        high runs the pump, low stops it and discharges vpgm
replica_en     input      vlogic        high turns the replica load on
reached_clear  input      vlogic        high clears the reached latch
reached        output     vlogic        vpgm crossed the upper trip point since the last clear
vpgm           output     0 to 8.4 V    programming voltage into 50 pF, rated 9.8 V (section 2.1)
=============  =========  ============  =====================================================================

The calibration logic mikap_cal (synthesisable SystemVerilog, sky130_fd_sc_hd)
has the pins below. It drives every control pin of the macro, and the
macro's reached goes back to its reached input.

==================================  =========  ============================================================================================
Pin                                 Direction  Function
==================================  =========  ============================================================================================
clk                                 input      10 MHz clock (section 4.3)
rst_n                               input      asynchronous reset, active low
enable                              input      request from the trim platform, asynchronous, low stops the pump at once
reached                             input      from the macro, through two flip-flops
verify                              input      high asks for the verify level, low returns to 7.0 V, asynchronous
zap                                 input      a rising edge with ready high at 7.0 V asks for one shaped pulse, asynchronous
width[4:0]                          input      plateau length in clock cycles, 10 to 31 (codes under 10 count as 10), captured with the zap
code[3:0], level[1:0], trial        output     macro controls
pump_en, replica_en, reached_clear  output     macro controls
fire                                output     the fuse may draw its pulse current
ready                               output     vpgm is regulated at the requested level with the locked code
cal_error                           output     a wait for reached timed out or the precheck failed, and pump_en is low until enable falls
==================================  =========  ============================================================================================

pump_en, replica_en, fire and ready are the registered values ANDed with
the enable pin and with the synchronised enable, so all four fall with
enable even when the clock has stopped, and an enable that falls and
returns between two clock edges, or with the clock stopped, does not bring
them back. They return only with the new pass that its rise starts
(section 4.1). ready, fire and cal_error otherwise change after a rising
edge of clk, so a trim platform on another clock must synchronise them.

Every vlogic input of the macro enters a level shifter whose output
switches at an input of 0.83 V at tt, 0.72 V at slow_cold (vlogic 1.62 V)
and 0.92 V at fast_hot (vlogic 1.98 V), 0.45 to 0.46 of vlogic (schematic,
level_up bench, `signoff sim signoff/mikap.toml level_up --corner
tt,slow_cold,fast_hot` on 49db766). The pins therefore take the
rail-to-rail levels of sky130_fd_sc_hd cells on vlogic. reached is driven
by a latch on vlogic. Every bench runs mikap_cal and the macro's vlogic
from one 1.8 V rail.

2.1 Highest voltage on vpgm
---------------------------

In operation the highest level on vpgm is the peak of the shaped pulse at
level 10. If the regulation loop breaks, for example with a divider unit or
vref open, the overvoltage sense stops the pump clock at its trip. It has a
resistor string of its own and does not use vref, and while level is 10 it
trips higher, above the pulse's peak. The pump then stops for good when the
40-cycle timeout of the wait for reached raises cal_error. The table gives
the bound of each case and the rows that judge it.

===============================  ======================================  ================================================================================
Case                             Bound on vpgm                           Rows (source)
===============================  ======================================  ================================================================================
Shaped pulse, as fire rises      8.1 to 8.4 V                            pulse_peak (extracted, with the logic)
Loop broken, every level but 10  trip 7.8 to 9.0 V, peak at most 9.0 V   overvoltage_trip (schematic), divider_open_vpgm_peak (extracted, with the logic)
Loop broken, level 10            trip 8.55 to 9.6 V, peak at most 9.8 V  overvoltage_trip_peak, overvoltage_peak_vpgm (schematic)
===============================  ======================================  ================================================================================

Everything connected to vpgm (the fuses, their select switches and any
sense path of the trim platform) must therefore stand 9.8 V. That is the
bound of row overvoltage_peak_vpgm, judged with divider unit 1 open at
level 10 on a pump stand-in stronger than the pump at every corner, and it
is the vpgm at which the divider's top MIM pair reaches its 5.0 V rating.
The row's figures in section 5.1 (schematic, the fresh-clone run of
49db766) are highest at fast_hot. The overvoltage trips are lower, not
higher, at ff, 3.0 V, 90 C with high sheet resistance (section 10). The
macro's own devices on vpgm are g5v0d10v5 drains, rated 10.5 V (row
divider_open_drain_stress).

3. Operating conditions
=======================

The figures of this datasheet hold over the conditions below. The corners
of the sign-off are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -10 C, MIM and
resistors at their low and high sheet values) and fast_hot (ff, 3.6 V,
90 C, MIM and resistors at their high and low values).

=====================  ==============  ====================================================
Quantity               Range           Note
=====================  ==============  ====================================================
vcc                    3.0 to 3.6 V
vlogic                 1.62 to 1.98 V  1.62 V at slow_cold, 1.8 V at tt, 1.98 V at fast_hot
vref                   1.2 V           no tolerance budgeted (section 3.1)
clk                    10 MHz          the only frequency simulated (section 4.3)
Temperature            -10 to 90 C
Load current on vpgm   0 to 100 uA     by state (section 3.2)
vpgm load capacitance  50 pF           the only value simulated (section 3.2)
=====================  ==============  ====================================================

The locked code holds vpgm at the vcc and temperature of its calibration,
and the figures of this datasheet hold while both stay there (section 4.2).

3.1 Power-up and supplies
-------------------------

Every whole-circuit bench starts with vcc, vlogic and vref at their levels
and the clock running, holds rst_n low for the first 0.3 us and raises
enable at 1.0 us. A trim platform brings the pins up in the same order:

1. vcc, vlogic and vref, in any order, with enable low.
2. clk running, and rst_n held low until the supplies have settled, then
   released away from a rising edge of clk (section 4.3).
3. enable high, once vref is within its tolerance.

While rst_n or enable is low, pump_en is low, so the pump and the replica
are off and the discharge switch holds vpgm at 0 V. The table gives what a
missing or wrong supply does. The two vref runs were recorded on an earlier
revision (707f6ce), before the five-tap divider and the level-10 tap of the
overvoltage string, and were not repeated. With vlogic at 0 V each level
shifter draws 8 to 11 nA from vcc at the four crossings, and the whole macro
in that state was not simulated.

=======================  =========================================================================================================  =========================================================================================
Condition                Effect                                                                                                     Source
=======================  =========================================================================================================  =========================================================================================
vlogic at 0 V, vcc up    every level_up settles off, so the pump, replica and taps are off, vpgm is held at 0 V and reached is low  level_up bench at the four crossings (schematic, runs/crossings/level_up.txt, on 707f6ce)
vcc at 0 V, enable high  reached never sets, so the precharge times out after 40 cycles, cal_error rises and pump_en falls          the logic, not simulated
vref at 0 V              the precheck sees reached high and cal_error rises, with vpgm at 1.00 V at most                            broken_loop at fast_hot (extracted, runs/regulation_vref_zero.txt, on 707f6ce)
vref open, floating up   the overvoltage sense held vpgm to 8.59 V until the precharge timed out and cal_error rose                 broken_loop at fast_hot (extracted, runs/regulation_vref_open.txt, on 707f6ce)
vref off its value       vpgm and every level follow vref undetected                                                                divider ratio
rst_n low                every flip-flop is reset, so pump_en is low and the macro is off                                           reset test (Icarus, row logic_reset)
=======================  =========================================================================================================  =========================================================================================

vpgm at level 00 is vref times 385/66, the ratio of the divider's 7.0 V tap,
so 1% of vref moves vpgm by 70 mV and every other level in proportion (50 mV
at 5.0 V, 83 mV at 8.25 V). The overvoltage trips do not follow vref. Every
run holds vref at exactly 1.2 V, and no tolerance of vref is budgeted. The
lowest sample of the population keeps 66 mV above the specification's
6.8 V (section 6.1, model, the fresh-clone run of 49db766), so a reference
error of more than about 0.9% would take that sample under 6.8 V. vref
drives one PMOS gate of the comparator (50 by 1.2 um) and draws leakage only
(section 8). Every bench drives it through 200 Ohm, and no other source
impedance was simulated.

3.2 Load on vpgm
----------------

The table gives the load that the trim platform may draw from vpgm in each
state, as the logic's outputs show it. The whole-circuit benches apply these
loads through a sink that follows ready, level and fire, with 50 pF on vpgm
throughout. The macro's divider (598 kOhm, about 12 uA at 7.0 V) and its
overvoltage string also draw from vpgm, and every figure includes them.

================  ==========================  =============================  ======================  ============
State             Logic outputs               vpgm                           Load in the runs        Allowed load
================  ==========================  =============================  ======================  ============
Calibration       ready low, replica_en high  0 V up to the 7.1 V trial tap  none (replica on chip)  none
Regulation        ready high, level 00        7.0 V                          100 uA                  0 to 100 uA
Peak              ready low, level 10         7.0 V up to 8.25 V             none                    none
Fire              fire high, level 11         peak, then the 6.75 V plateau  100 uA                  100 uA
Return            ready low, level 00         6.75 V up to 7.0 V             none                    none
Verify entry      ready low                   discharged, then up to 5.0 V   none                    none
Verify            ready high, level 01        5.0 V                          20 uA                   0 to 20 uA
Verify exit       ready low, level 00         5.0 V up to 7.0 V              none                    none
Off or cal_error  pump_en low                 discharged to 0 V              none                    none
================  ==========================  =============================  ======================  ============

At 7.0 V the whole circuit was run at 100 uA only. The model's trim word
(section 7.5) also covers 0 uA between bits. The load above 100 uA and a
short are described in section 4.2.

Only 50 pF on vpgm was simulated, in the whole circuit, the model and the
overvoltage benches. Less capacitance raises the ripple, because the packet
and droop terms of section 7.3 both scale as 1/Cload. More capacitance slows
the precharge and every recharge, which must reach the trip point within the
40-cycle timeout, the discharge ahead of the verify level, which lasts 10
cycles, and the discharge at enable low (rows discharge_time and
enable_discharge_time).

4. Calibration sequence
=======================

mikap_cal runs one pass at every rising edge of enable, which it sees
through a two-flop synchroniser. The counts below are the parameters of
mikap_cal in cycles of the 10 MHz clock.

==============  ================================  ======  ==================================================
Step            Code                              Tap     Length
==============  ================================  ======  ==================================================
Precheck        0, replica on                     7.1 V   10 cycles, reached must stay low
Precharge       15                                7.1 V   until reached, at most 40 cycles
Trial k         code 15 recharge, then r+2^k-1    7.1 V   recharge until reached (2 to 40 cycles), HOLD 8 cycles with the latch held clear, LOOK 5 cycles
Lock recharge   15                                7.0 V   until reached, 2 to 40 cycles
Lock            locked code r                     7.0 V   8 cycles, then replica off and ready high
==============  ================================  ======  ==================================================

The trials test codes 7, then 3 or 11, and so on, for k = 3, 2, 1, 0. They
run at the trial tap of 7.1 V (trial high with level 00), so a code passes
only if it holds the replica at 7.1 V less half a packet, and the locked
code then holds the replica's current at 7.0 V with a surplus. A trial
passes when reached is seen high at the end of LOOK. reached passes two
flip-flops, so a crossing counts only in the first 300 ns of the 500 ns
window. A failing trial adds 2^k to r, so r ends at the lowest passing
code. reached_clear is held high across every change of tap or of pump_en
until two cycles after it. A precheck that sees reached high (a stuck
comparator or vref at 0 V), or a recharge that does not reach the trip
point within 40 cycles, raises cal_error and drops pump_en. Enable low drops
pump_en and replica_en at once and discharges vpgm.

A pass runs five code-15 recharges, four HOLD and LOOK windows of 1.3 us
and the 0.8 us lock, so its length is set mostly by the counts. On the
extracted whole circuit ready rises about 10 us after enable at the three
corners (row ready_time, section 5.1).

4.1 Verify level and shaped pulse
---------------------------------

With ready high at level 00, mikap_cal accepts two requests. Each keeps the
locked code and moves only the divider tap, and every wait for reached has
the 40-cycle timeout that raises cal_error and drops pump_en. A verify that
is already high when the lock ends goes straight to the verify entry, so
ready rises first at the verify level. While ready is high, at 7.0 V or in
verify, the reached latch is cleared after every crossing and must see the
next one within 40 cycles: an overload or a shorted fuse that holds vpgm
under the trip drops ready, raises cal_error and drops pump_en.

- Verify. On a high verify, ready falls and pump_en is dropped for 10
  cycles, so the discharge switch empties vpgm, because vpgm must come down
  to 5.0 V whatever the load. Level 01 is then selected and the pump
  restarts, and ready rises after a fresh crossing of the 5.0 V trip. When
  verify falls, ready falls 2 to 3 cycles later, level 00 is selected and
  ready rises again after a fresh crossing of 7.0 V. verify is read again
  whenever a change completes, so a request that changes during an entry is
  not lost. A verify that is already high when the lock completes goes
  straight to the verify entry, so ready never rises at 7.0 V while 5.0 V
  is asked for. The platform may draw 20 uA in verify.
- Shaped pulse. A rising zap with ready high and verify low drops ready,
  selects level 10 and waits for reached with no fuse current, so vpgm
  rises to 8.25 V. Level 11 is then selected, fire is high for width cycles
  while the fuse draws its current, and vpgm falls through 7.0 V to the
  6.75 V plateau, which the loop holds. When fire falls, level 00 is
  selected and ready rises after a fresh crossing of 7.0 V. A zap counts
  only if the pin is low at the clock edge that raises ready, or later, and
  then rises, so a zap that rises before ready, even up to two cycles
  before it, is ignored, and the platform must take zap low and raise it
  again. A zap during verify and a second zap while fire is high are
  ignored too.
- Enable low. Enable low ends any mode at once. pump_en, replica_en, fire
  and ready fall with the pin within 5 ns, with the clock running or
  stopped. All four are also gated by the synchronised enable, which the
  pin clears at once and which rises again two edges after enable returns,
  once the sequencer has passed through IDLE. An enable low pulse shorter
  than a clock cycle, or one with the clock stopped, therefore keeps them
  low, and the next pass is a new calibration.

The figure shows one calibration and both modes on the extracted whole
circuit at tt (regulation bench, the fresh-clone ``.ci/run`` of revision
9eef8f4, with the repaired logic): enable at 1 us, the fuse's 100 uA from
ready on, a zap at 20 us with width 20, and verify from 25.0 to 29.4 us with
20 uA. The table below comes from the run of 49db766, with the logic as it
stood before the repairs described in this section and in section 4.2.

.. image:: regulation_tt.png

The table gives the modes at the three corners from the same run.

=====================================  ==========  ==========  ==========  ==============
Figure (extracted, with the logic)     tt          slow_cold   fast_hot    Bound (row)
=====================================  ==========  ==========  ==========  ==============
vpgm as fire rises                     8.271 V     8.252 V     8.275 V     8.1 to 8.4 V
Plateau, last 0.5 us of fire           6.775 V     6.775 V     6.774 V     6.6 to 6.9 V
Time above 7.0 V after fire rises      0.580 us    0.576 us    0.576 us    0.4 to 1.0 us
fire low to ready, within 2%           0.500 us    0.500 us    0.500 us    at most 3 us
Verify level with 20 uA                5.039 V     5.029 V     5.049 V     4.9 to 5.1 V
Verify ripple                          92.5 mV     87.1 mV     124.3 mV    at most 200 mV
Verify high to ready, within 2%        2.82 us     2.72 us     2.72 us     at most 5 us
Verify low to ready, within 2%         1.32 us     1.32 us     1.22 us     at most 5 us
=====================================  ==========  ==========  ==========  ==============

4.2 Regulation after ready
--------------------------

After ready the sequencer keeps checking vpgm. In the regulating state at
7.0 V and at the verify level with ready high, it clears and re-arms the
reached latch and waits for a fresh crossing of the upper trip, with the
same 40-cycle timeout as every other wait. The clear does not touch the
clock gate, which follows the comparator directly, so regulation itself is
unchanged. A load that the locked code can carry crosses the trip well
inside the timeout. A larger load (an overload or a shorted fuse) holds
vpgm under the trip, and when no crossing comes within 40 cycles (4 us at
10 MHz), ready falls, cal_error rises and pump_en drops, so the discharge
switch empties vpgm. The logic stays in that state until enable falls, and the next
rising enable runs a new calibration. The logic bench checks this against
the model, and one whole-circuit run at tt with 300 uA drawn after ready
(extracted pump core, with the logic) is recorded in
runs/overload_after_ready.txt.

The calibration locks the lowest code that holds the replica at the vcc of
the moment, so a later fall of vcc leaves the pump weaker at that code. A
fall of vcc from 3.6 V to 3.0 V after a calibration at fast_hot was seen to
fail in a whole-circuit run on the extracted pump core that the project
does not keep: vpgm stayed under the trip, cal_error rose and vpgm was
discharged. After vcc or the temperature changes, the platform takes enable
low and then high to calibrate again.

The locked code carries at least the fuse's 100 uA plus the replica's net
margin at 7.0 V (row replica_margin_net, model). Loads between 100 uA and
that figure were not simulated, so no ripple or level is given for them.
Until the timeout ends, vpgm falls under the load while ready is still high,
for up to 40 cycles. A platform that programs or reads in that time gets a
low vpgm, so it must read cal_error after every step (section 4.4). While
fire is high the latch stays clear and no timeout runs, so an overload
during the plateau is flagged at the return to 7.0 V, whose wait has the
timeout.

A short on vpgm was not simulated. By the pump law, extrapolated from the
open-circuit vpgm of section 7.1 and the model's vpgm at 100 uA at the
locked code in section 7.2 (the fresh-clone run of 49db766), the locked code
would drive about 0.3 to 0.4 mA into it at the three corners, for up to
40 cycles before pump_en drops. A short during calibration ends in the
precharge timeout in the same way.

4.3 Pin timing
--------------

The table gives the timing at the pins of mikap_cal. The counts are in
cycles of clk, and the times hold at 10 MHz. The ranges of 2 to 3 cycles
come from an asynchronous input that is first sampled at the next rising
edge and then passes the second flip-flop. Rows of section 5.1 give the
figures that depend on the analog circuit.

===================================================  ===============  =============  ==========================================================
Quantity                                             Cycles           At 10 MHz      Note
===================================================  ===============  =============  ==========================================================
clk period                                           1                100 ns         50% duty in the benches, no other frequency simulated
enable rise to pump_en high                          2 to 3           200 to 300 ns  two-flop synchroniser, then IDLE
enable fall to pump_en, replica_en, fire, ready low                   5 ns at most   gates on the pin, with or without the clock
enable fall to the other outputs at reset            0 to 1           up to 100 ns   next rising edge
enable low, shortest                                                  5 ns           clears the synchroniser, so the pass restarts
enable low, to leave vpgm under 0.5 V                                 5 us           row discharge_time
verify or zap high, shortest                         2                200 ns         one period plus the first flop's setup and hold is sampled
zap low before a rise, shortest                      2                200 ns         the rise is found from two samples
width[4:0] setup before zap rises                    1                100 ns         held until fire falls
zap rise to ready low                                2 to 3           200 to 300 ns
zap rise to fire high                                                 about 1.3 us   at tt, at most about 46 cycles or cal_error rises
fire high                                            width, 10 to 31  1.0 to 3.1 us  exactly width cycles
fire fall to ready                                                                   row pulse_return
verify rise to ready low                             2 to 3           200 to 300 ns
verify rise to ready at 5.0 V                                                        row verify_time
verify fall to ready low                             2 to 3           200 to 300 ns  until then ready still stands for 5.0 V
verify fall to ready at 7.0 V                                                        row verify_time
Timeout of a wait for reached                        40               4 us           cal_error, pump_en low
Discharge ahead of the verify level                  10               1 us
===================================================  ===============  =============  ==========================================================

Every count of mikap_cal is in clock cycles, so the timeouts, the trial
windows, the verify discharge, the plateau and most of the ready time scale
with the clock period, while the precharge, the recharges, the climb to the
peak and the comparator's latency do not. Only 10 MHz was simulated and no
tolerance of the clock is characterised. A slower clock lengthens the ready
time against its 15 us limit. A faster one shortens the 40-cycle timeout
within which every recharge must reach its trip, the 10-cycle discharge
ahead of the verify level, and the LOOK window that sets a trial's
resolution (section 6.3).

enable clears the synchroniser asynchronously, together with rst_n, so a low
pulse of 5 ns is enough (the kit's sky130_fd_sc_hd__dfrtp flip-flops need
0.42 to 0.77 ns of reset pulse at ss_n40C_1v60). rst_n is asynchronous when
asserted, and its release is timed like a data input that changes 2 to
20 ns after a rising edge of clk. verify and zap pass two-flop
synchronisers, and a rise of zap is found by comparing two of its samples.
width[4:0] is not synchronised. The sequencer
captures it at the rising edge at which it takes the zap, the third after
zap rises, so it must be set a cycle ahead of zap and held until fire falls,
as the flow's constraints assume. zap to fire is about 1.3 us at tt in the
timing diagram of section 4.1. The peak must be reached within the 40-cycle
timeout, so fire rises within about 46 cycles of zap or cal_error rises.

The stock OpenROAD flow times mikap_cal at a 100 ns clock with 0.2 ns of
uncertainty and a 5% derate, at the Liberty corners ss_n40C_1v60,
ss_100C_1v60 and ff_n40C_1v95 (the kit has no 1.62 V or 1.98 V views, so
1.60 V and 1.95 V stand in). The rows logic_setup_slack and logic_hold_slack
give the worst slack over the three corners and every path group. Setup is
set by the 5 ns bound from the enable pin to pump_en, replica_en, fire and
ready, not by the clock period. In the run of Mikap design notes,
section 1.10, the same 3.53 ns came from fire at ss_n40C_1v60. The corner of
the hold figure is not recorded.

The table gives the tie-off of each input that a platform does not use.

==========  =================================================================
Input       When unused
==========  =================================================================
verify      tied low
zap         tied low
width[4:0]  tied to any code, for example 10100 (20 cycles) as in the benches
rst_n       driven low at power-up, never tied
enable      driven by the trim platform, never tied
==========  =================================================================

4.4 Trim procedure
------------------

The table gives the steps of a trim platform that programs one fuse with
the shaped pulse and reads it back, and the level that the fuse sees in
each. The platform reads cal_error after every step. If cal_error is high,
it takes enable low, and the fuse's last pulse or read does not count. It
also takes enable low and then high to calibrate again after a change of
vcc or temperature (section 4.2).

====  =========  =====================================  ============================================  ================================
Step  Phase      Platform                               vpgm at the fuse                              Fuse current
====  =========  =====================================  ============================================  ================================
1     Calibrate  raises enable with verify and zap low  0 V, then the 7.1 V trial tap                 none
2     Wait       waits for ready or cal_error           7.0 V (row vpgm_average)                      none
3     Zap        sets width, raises zap                 7.0 V up to the peak (row pulse_peak)         none, fuse not connected
4     Fire       connects the fuse while fire is high   peak, then the plateau (row pulse_plateau)    100 uA
5     Return     takes zap low, waits for ready         plateau up to 7.0 V (row pulse_return)        none
6     Verify     raises verify, waits for ready, reads  near 0 V, then 5.0 V (row verify_level)       at most 20 uA once ready is high
7     Back       takes verify low, waits for ready      5.0 V up to 7.0 V                             none
8     Stop       takes enable low                       under 0.5 V within 5 us (row discharge_time)  none
====  =========  =====================================  ============================================  ================================

The platform connects the fuse only while fire is high, because the peak is
charged with no fuse current and the return waits for 7.0 V without it. The
next bit starts again at step 3, and enable low ends the session. In the
verify entry vpgm first falls near 0 V through the discharge switch, so the
fuse is read only once ready is high. The model's shaped-pulse word of
section 7.5 programs 32 bits with these steps, width 20 and a read of
1.5 us. A platform that programs at 7.0 V instead draws the fuse current
while ready is high at level 00, as the specification's load and the model's
first trim word of section 7.5 do.

5. Electrical characteristics
=============================

5.1 Rows of the specification and of the project
-------------------------------------------------

The table below lists every row that the sign-off judges, with its limit
and its figure at each corner. The source column says where the figure
comes from: the whole circuit on the extracted pump core (extracted), a
block on its schematic (schematic), the Python model (model),
the model with each mismatch sample's blocks on transistors (model,
transistor blocks), or the logic tools. A row with samples gives the worst
sample, or the range where the limit has two sides. A row judged at fewer
corners than three is blank at the others. The figures come from
the fresh-clone ``.ci/run`` of revision 9eef8f4.

.. include:: datasheet_characteristics.rst

In that run every binding row of the specification is met, and its last
lines were SIGNOFF PASS pump_core and SIGNOFF PASS mikap. The two stretch
rows are printed and gate nothing. supply_current_stretch is met, and
ripple_stretch (at most 100 mV) is missed at tt and fast_hot and met at
slow_cold. The items that stand in signoff/pending with their reasons are
the project's own: replica_crossings, oscillator_step_crossings,
overvoltage_trip_crossings and overvoltage_trip_peak_crossings, which are
figures at the crossings outside the sign-off corners, pump_core_area,
against the architecture's budget, and ci_time, the sign-off run's CPU
time, which was 9,776 s in that run and 10,284 s in a second one against
10,000 s. The corners and the clock of the logic rows are given in
section 4.3.

6. Calibration
==============

6.1 Population at 3.0 V, slow, -10 C
------------------------------------

Each of 200 mismatch samples (seeds 1 to 200) runs its comparator, divider,
replica and oscillator on transistors, in the whole circuit's instance order
so that each block gets the draws that it has in the whole circuit at the
same seed, and the model then calibrates the sample and regulates it at
100 uA. The ring is timed in transient at codes 0, 3, 7, 11 and 15, and
every other code is estimated from the bias string's current at its
operating point, within 0.17% of a transient at that code on seeds 1 to 30
(runs/population_estimate.txt). The histogram shows the lowest vpgm after
ready of each sample (the fresh-clone ``.ci/run`` of revision 9eef8f4).

.. image:: population_vpgm.png

All 200 samples calibrate (population_calibrated), and the lowest vpgm
after ready at 100 uA lies between 6.867 V (seed 173) and 7.001 V, with a
mean of 6.940 V and a sigma of 24.7 mV (population_vpgm, at least 6.8 V).
Seed 21 follows within 0.1 mV. The samples lock code 5 (3 samples), 6 (23),
7 (101), 8 (67) and 9 (6), and raise ready 9.85 to 10.15 us after enable.

6.2 Worst sample on transistors
-------------------------------

worst_sample screens every seed with the draws that move the locked code:
each seed's comparator, divider and replica, and its oscillator at code 7,
which scales the nominal frequencies. It runs the population's computation
on the 8 seeds with the lowest estimate and simulates the lowest of those on
the whole circuit with the logic in d_cosim and the extracted pump core. In
the same run this was seed 173, which the first pass ranked third, and
which is also the population's lowest sample. The table compares the
transistors with the model for it.

=============================  ===========  ===========
Seed 173 at slow_cold          Model        Transistors
=============================  ===========  ===========
Locked code                    7            7
Ready after enable             9.95 us      10.02 us
Lowest vpgm after ready        6.867 V      6.883 V
Highest vpgm after ready       not printed  6.979 V
=============================  ===========  ===========

The whole circuit read the screened sample's divider ratio to ten digits
(0.1715517689) and its replica ratio within 5 parts in a million, so its
draws are the sample's. The model reads the lowest vpgm 16 mV low, and the
worst sample keeps 83 mV above the specification's 6.8 V on transistors.
The sample's pump is the pump deck's nominal fit (section 10).

6.3 Trial resolution
--------------------

A trial passes when vpgm crosses the upper trip point of the 7.1 V trial
tap early in LOOK. The code-15 recharge overshoot has drained before LOOK at
every corner, because the clock is gated while above is high and vpgm then
falls at the full replica current. A code close to the replica can still
pass on its own packet ripple, so what protects the fuse is the replica's
margin over the fuse less the largest shortfall that a trial passes. With
the trial tap a passing code needs a surplus instead of passing a
shortfall, and the row replica_margin_net reads 26.0, 17.8 and 37.5 uA at
tt, slow_cold and fast_hot (model, the fresh-clone run of 49db766). At ff,
90 C with high sheet resistance, outside the sign-off corners, the replica
draws only 103 uA, and the model keeps a net margin of 7.2 uA at 3.0 V and
3.9 uA at 3.6 V (runs/trial_level_crossing.txt, the model of 02de90e on the
parameters of 4499602, an earlier revision). The cocotb logic bench's parts
lock their lowest holding code.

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
The table gives the fit at each corner (model bench, the fresh-clone ``.ci/run`` of revision 49db766).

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
largest difference at each corner against 250 mV (model bench, the
fresh-clone run of 9eef8f4, model against the chain on the extracted pump
core). The ideal column, from the run of 49db766, is the law with Vd = 0
and alpha = 1 at the same C and frequency.

===========  ====  ==========  ==========  ==========  ==========
Corner       Code  Model       Chain       Error       Ideal
===========  ====  ==========  ==========  ==========  ==========
tt           4     8.925 V     8.897 V     28 mV       12.09 V
tt           5     9.398 V     9.364 V     34 mV       12.63 V
slow_cold    7     8.090 V     8.075 V     16 mV       11.65 V
slow_cold    8     8.430 V     8.410 V     20 mV       12.06 V
fast_hot     2     10.366 V    10.327 V    39 mV       13.05 V
fast_hot     3     10.899 V    10.844 V    55 mV       13.62 V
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
extracted whole circuit (all at 100 uA, 50 pF, the fresh-clone run of
49db766).

=============================  =========  =========  =========
Ripple at 100 uA               tt         slow_cold  fast_hot
=============================  =========  =========  =========
Law (model)                    160.3 mV   135.8 mV   205.7 mV
Packet term                    65.2 mV    40.2 mV    96.5 mV
Droop term                     71.9 mV    67.4 mV    85.5 mV
Macro (model)                  112.3 mV   102.3 mV   157.4 mV
Regulation bench (extracted)   102.4 mV   95.9 mV    140.7 mV
=============================  =========  =========  =========

The law is above the 200 mV limit at fast_hot because it adds its terms as
worst cases, so no row is set on it. The model's calibrated regulation at
100 uA stays between 6.916 and 7.029 V at tt, 6.918 and 7.021 V at
slow_cold, and 6.901 and 7.058 V at fast_hot (rows model_vpgm_min and
model_vpgm_max).

7.4 Comparator noise
--------------------

The comparator's noise is an estimate from .noise at its operating point
3 mV under the lower trip, integrated from 1 kHz to 10 GHz at the first
stage's output and referred to vpgm by that stage's gain. ngspice has no
periodic noise analysis, so the clocked loop's own noise is not simulated.
The table gives the estimate of the model bench in the fresh-clone run of
49db766 (schematic regulator).

===============================  =========  =========  =========
Estimate from .noise             tt         slow_cold  fast_hot
===============================  =========  =========  =========
Noise at vpgm, rms               1.12 mV    1.10 mV    1.23 mV
Divider resistors' share, rms    0.41 mV    0.43 mV    0.44 mV
Gain from vpgm to the stage      1.60       1.47       1.58
Fully-on switches left out       8          9          8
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

The table gives the word at each corner (model bench, the fresh-clone run
of 49db766).

=======================================  =========  =========  =========
Trim word at the locked code (model)     tt         slow_cold  fast_hot
=======================================  =========  =========  =========
Lowest vpgm over the 32 pulses           6.915 V    6.918 V    6.899 V
Highest vpgm over the 32 pulses          7.046 V    7.021 V    7.067 V
Time to program the word                 128 us     128 us     128 us
=======================================  =========  =========  =========

The model bench prints the lowest and highest vpgm of each pulse
(trim_pulseNN_min_v and trim_pulseNN_max_v), and the rows
trim_word_vpgm_min and trim_word_vpgm_max judge the word at slow_cold and
fast_hot.

The second record programs the word as the trim platform of section 4.1
does: one zap a bit with width 20, 1 us at 7.0 V after the pulse returns,
then a read at the verify level for 1.5 us with 20 uA, and back to 7.0 V.
The table gives the lowest and highest figure of each phase over the 32
bits (model bench, rows shaped_* at slow_cold and fast_hot, the fresh-clone
run of 49db766).

=======================================  ====================  ====================
Shaped-pulse word (model)                slow_cold             fast_hot
=======================================  ====================  ====================
Bits programmed and read back            32 of 32              32 of 32
vpgm as fire rises                       8.249 to 8.274 V      8.275 to 8.297 V
Plateau, last 0.5 us of fire             6.767 to 6.769 V      6.772 to 6.775 V
Verify level with 20 uA                  5.029 V               5.055 to 5.056 V
vpgm at 7.0 V with 100 uA                6.918 to 7.019 V      6.902 to 7.058 V
Time to program the word                 358 us                352 us
=======================================  ====================  ====================

8. Supply current
=================

The vcc current at tt on the extracted whole circuit with the 100 uA fuse
load is judged by row supply_current (at most 2.2 mA, stretch 1.2 mA), and
its figure is in section 5.1. The table gives the current of each supply
after ready, averaged over the specification's window, and the vcc current
averaged over the calibration from enable to ready, when code 15 recharges
run (regulation bench, the fresh-clone run of 9eef8f4, extracted).

=====================================  ==========  ==========  ==========
Supply current (extracted)             tt          slow_cold   fast_hot
=====================================  ==========  ==========  ==========
vcc after ready, 100 uA fuse load      0.976 mA    1.039 mA    1.007 mA
vcc during calibration, average        1.284 mA    1.245 mA    1.390 mA
vlogic after ready                     0.184 uA    0.131 uA    0.250 uA
vref after ready                       0.1 nA      0.1 nA      0.02 nA
=====================================  ==========  ==========  ==========

The vref pin draws only leakage, because vref drives a gate. The level
shifters and the reached latch are static, but the latch is cleared after
every crossing while ready is high (section 4.1), so after ready vlogic
carries the latch's switching charge, 0.13 to 0.25 uA in the table.

The breakdown of the vcc current at tt below comes from an earlier
revision, before the five-tap divider, the level-10 overvoltage tap and the
modes, and was not repeated since. It was written at d3b298e from the block
benches of the fresh-clone run of 3c7168f and the pump law, and its total
is that run's supply_current, 0.972 mA, which the fresh-clone run of
d3b298e gave again. It is an estimate, because the macro has one vcc pin.

==========================================  ==========  =====================================
Part at tt, run of 3c7168f                  Current     Source
==========================================  ==========  =====================================
Pump, (N+1)(100 uA + 14.4 uA) from vin      0.572 mA    pump law, divider current of the model bench
Comparator                                  0.112 mA    comparator bench
Oscillator ring and bias, code 15           0.047 mA    oscillator bench
Clock buffers at code 4                     0.049 mA    oscillator bench at code 15 (0.200 mA), scaled by f(4)/f(15)
Plate parasitics, drivers and the rest      0.192 mA    remainder of the total
Total                                       0.972 mA    regulation bench, extracted
==========================================  ==========  =====================================

With enable low the supply current at 3.3 V and 90 C on the fast corner is
judged by row off_current (at most 2 uA, section 5.1).

9. Area
=======

The pump core is drawn (layout/pump_core.tcl) and takes 58,796 um2
(312.7 x 188.1 um) by LVS of its own configuration, against the
architecture's budget of 40,000 um2, which is not met. The logic mikap_cal,
with the modes, takes a core of 4,723 um2 (374 cells) in the stock OpenROAD
flow (the fresh-clone ``.ci/run`` of revision 49db766). The other analog
blocks are not drawn, so the macro's area is not known.

The first picture shows the drawn pump core, from its GDS (`make
layout-png`), and the second the routed mikap_cal of the same run, each
with a scale bar.

.. image:: pump_core_layout.png

.. image:: mikap_cal_layout.png

10. Known limitations
=====================

The figures above rest on simulation, with the limits below.

- Only the pump core is drawn. Its extraction is capacitance only, and each
  pump diode's sidewall is a linear capacitor in the simulated netlist,
  because ngspice 45 stalls on the kit's sidewall charge. Within -5 V to
  0.145 V the linear capacitor is within about 10% of the junction's. Every
  other block is its schematic with estimated wire loads.
- The middle node of each stacked MIM pair has no DC path, so every deck
  sets the simulator's shunt option (1 TOhm to ground) and the pair's
  division at DC is the shunt's, not a leakage of the kit.
- No simulation covers metastability. enable, reached, verify and zap enter
  mikap_cal through two flip-flops each, and the benches drive them with
  fixed edges.
- The noise figures are an estimate from .noise at the comparator's
  operating point, because ngspice has no periodic noise analysis, and
  fully-on switches that ngspice reads as nan are left out of the sum.
- The population's pump fit uses the pump deck's draws, not the whole
  circuit's draws of the same seed, so each sample's pump is the nominal
  fit of its own deck.
- The overvoltage trips fall under their rows at ff, 3.0 V, 90 C with high
  sheet resistance (7.48 V at level 00 and 8.32 V at level 10), and the
  replica leaves its window at the crossings of sheet resistance against
  temperature, both outside the sign-off corners (signoff/pending).
- Only a 10 MHz clock, 50 pF on vpgm, vref at exactly 1.2 V through
  200 Ohm and fuse loads of 0, 20 and 100 uA were simulated. Loads above
  100 uA are covered by the logic bench against the model and by one
  whole-circuit run at tt with 300 uA after ready, and a short on vpgm was
  not simulated (section 4.2).
- A missing supply was simulated for vref alone on the whole circuit, at
  0 V and open on an earlier revision, and for vlogic on the level shifter
  alone (section 3.1). vcc missing with vlogic present was not simulated.
- The breakdown of the vcc current and the vref runs come from earlier
  revisions (sections 3.1 and 8).
- A change of vcc or temperature after calibration is not covered by the
  figures; a fall of vcc from 3.6 V to 3.0 V at fast_hot was seen to fail
  (section 4.2).
