=====================
Mikap design notes
=====================

Each design failure met while building Mikap is kept here with its cause and
its fix. Figures name the run that showed them.

1. Calibration logic
====================

1.1 Trial passed on a crossing left over from the recharge
----------------------------------------------------------

A trial that cleared the reached latch for one cycle after the code-15
recharge and then looked at it could pass on the recharge overshoot alone.
At fast_hot the overshoot keeps above high for about 170 ns, longer than one
100 ns clear, so the latch set again before the trial code had any effect.
The cause was a trial window that started with the latch free. The fix
applies the trial code first and holds reached_clear high for 8 cycles while
the overshoot decays, then frees the latch for the last 5 cycles, so only a
new crossing late in the window passes. The decision reads reached through
the two-flop synchroniser at the last of these edges, so it sees the latch as
it stood two edges earlier. Only a crossing in the first 300 ns of the
500 ns window counts. The Icarus sequence test checks that
the locked code is never below the lowest holding code of its behavioural
pump.

1.2 Reached latch never cleared before precharge
------------------------------------------------

reached_clear was low in reset, and the precharge waited for reached to be
seen low before it rose. A latch that powered up set, or that regulation had
set before the previous enable fell, stayed set, and the precharge ended in
cal_error after 40 cycles. The fix makes reached_clear high in reset and
while enable is low, and releases it one cycle into the precharge check. The
Icarus sequence test starts with the latch set and enables twice.

1.3 Pump left running when the clock stops
------------------------------------------

pump_en and replica_en fell only in the enable-low branch of the sequencer,
that is at a rising edge of clk, and nothing else in the macro stops the
pump. With the bench clock stopped as enable fell, an Icarus run of the logic
still had both high 10 us later, so vpgm would have stayed at 7 V with the
replica drawing about 125 uA. The fix registers the two enables as pump_run
and replica_run and drives the outputs as their AND with the enable pin, so
both fall with the pin and no clock. The other outputs still return to their
reset values at the next edge. The sequence test stops the clock in its low
phase, drops enable 20 ns later and checks pump_en and replica_en low 5 ns
and 10 us after the fall (case clock stopped). The old logic fails both of
these checks and the new one passes them.

1.4 Enable sampled straight into the state flops
------------------------------------------------

enable fed about eleven flops directly. A rise inside the setup window could
leave IDLE with enable_last set while the state stayed IDLE, so calibration
never started while the pump might already run at code 0 with the replica
on. It could also move on with pump_en low and end in a false cal_error. The
fix is a two-flop synchroniser that enable clears asynchronously (together
with rst_n), so a fall reaches the sequencer at the next edge and a rise two
edges later through the second flop only. IDLE now starts a pass whenever
the synchronised enable is high, and enable_last is gone, since only a fall
of enable returns the sequencer to IDLE. The start moves two clock cycles
(200 ns) later. Icarus has no metastability, so the sequence test can show
only that a pass runs correctly whatever the phase: it enables at ten
offsets from 0 to 90 ns after a rising clock edge, the first one on the
edge itself (case enable offsets).

With this logic the regulation bench at tt (`signoff sim signoff/mikap.toml
regulation --corner tt`, schematic) locked code 5 with no cal_error and
printed t_ready_us = 8.92 and vpgm_avg_v = 6.975. It also printed
ripple_mv = 217.7, against 122.3 before. vpgm stayed in a limit cycle of
about 200 mV peak to peak from 12 to 18 us and fell into one of 122 mV only
after 18 us. The logic behaves the same after the start, so the later start
has moved the loop into a different limit cycle for part of the window.
This run was not probed further, and the ripple row stays with note 4.2.
At slow_cold the same bench locked code 8 with t_ready_us = 9.32 and
ripple_mv = 190.0, and at fast_hot code 2 with 8.82 and 202.9, each ready
time 0.2 us later than with the old logic and each ripple within 0.4 mV of
it.

The sequence test results below are from `bash tests/logic/run_sequence.sh`
(Icarus 13) on this logic. Every case prints the number of its checks that
failed.

=======================  ==========  ===================================
Case                     Failures    Locked code (lowest holding)
=======================  ==========  ===================================
nominal part             0           10 (9)
second enable            0           10 (9)
fast part                0           6 (5)
slow part                0           13 (12)
very fast part           0           2 (2)
pump too weak            0           cal_error
comparator stuck high    0           cal_error
enable offsets (10)      0           10 (9) at every offset
clock stopped            0           10 (9)
=======================  ==========  ===================================

1.5 Trial passed by the packet ripple of a short code
-----------------------------------------------------

The cocotb bench runs mikap_cal in Icarus against the model's macro, with
parts copied from the model bench at tt, slow_cold and fast_hot
(`signoff sim signoff/mikap.toml logic_bench --corner tt`). Two of its cases
lock a code one below the lowest holding code of the pump law. The fast part
locks code 1, whose unregulated vpgm under the replica and the divider lies
22 mV under the upper trip (0.42 uA short). A copy of the tt part whose
replica is lowered from 123.5 to 116.3 uA, so that code 3 is 1 uA short,
locks code 3, whose pump-law output lies 46 mV under the trip.

The cause is the pass rule of a trial, one crossing of the upper trip while
reached is free. A code this close to holding does not settle at its
pump-law output. It runs in a limit cycle of whole packets (97 mV at code 1
of the fast part, 66 mV at code 3 of the changed tt part), and the peaks of
that cycle cross the trip inside the LOOK window. The recharge overshoot is
not needed for this. Code 3 of the changed part, run alone in the macro for
20 us with the replica on, spans 6.897 to 7.028 V. The model's own
calibration shows the same. The model bench printed calibrated_code = 1
against lowest_holding_code = 2 at fast_hot, and `calibrate` on the tt part
with code 3 short by 0.5, 1, 2, 4 and 8 uA (`with_deficit`) passed code 3 at
0.5 and 1 uA and failed it from 2 uA on.

Both parts still keep vpgm above 6.8 V at the fuse load after ready, because
the replica draws 16 to 37 uA more than the fuse. The logic is not changed,
the two cases stay in the bench as listed misses, and the logic_bench row
stays open in the pending list.

Three longer trial windows were tried in the model, which runs the same
sequence as mikap_cal (runs/trial_window_attempts.py, record in
runs/trial_window_attempts.txt): LOOK of 10 cycles, LOOK of 20 cycles, and
HOLD of 16 with LOOK of 10. None rejects a code just short of the replica.
The largest shortfall that still passes stays at 2.0 to 2.25 uA at tt and
3.0 to 4.75 uA at fast_hot and grows from 0.25 to 1.0 uA at slow_cold,
because a longer window gives the packet cycle more chances to cross the
trip, while ready moves from 9.5 to 11.5 us with LOOK 10 and past the 15 us
limit with LOOK 20 (15.55 us at tt). A window rule cannot resolve a shortfall
much below the packet charge over the window (about 50 pF times 40 to
100 mV over 0.5 us, several uA), so the bench's expectation of the lowest
holding code within 1 uA is out of reach of this sequence, and the replica's
margin over the fuse covers it.

1.6 Enable bound charged with the port delays
---------------------------------------------

The first stock flow run ended with a worst setup slack of -36.06 ns. The
5 ns bound from enable to pump_en and replica_en was written as
set_max_delay between the ports, and OpenSTA still added the 20 ns input
delay and the 20 ns output delay that both ports carry against clk. The fix
times enable from a virtual clock of its own (enable_pin) with no external
delay, applies the 5 ns bound from that clock to itself, bounds the crossing
from enable_pin into clk by one period and drops its removal check, and cuts
the registered halves of pump_en and replica_en from the virtual clock,
since their output delay against clk already holds them. The flow then
closed with 3.74 ns of setup slack, set by the enable path, and 0.092 ns of
hold slack.

1.7 Trial passed a code short of the replica
--------------------------------------------

The misses of note 1.5 left a locked code that supplies less than the
replica, and at ff, 3.0 V, 90 C with high sheet resistance the replica is
only 3.1 uA over the fuse, so such a code can leave the loop open after
ready. The cause is that the trials ran at the same 7.0 V trip as regulation,
where the packet cycle of a code just short still crosses it. The fix runs
the precharge, every code-15 recharge and every trial with trial high, the
7.1 V tap of the divider (65 of 385 units), and drops trial for the lock
recharge with reached_clear held across the change (note 1.9). A code then
passes only if its packet cycle reaches 7.11 V under the replica, so the
locked code holds the replica at 7.0 V with room to spare.

In the cocotb bench (`signoff sim signoff/mikap.toml logic_bench --corner
tt`, model) the fast part now locks code 2, its lowest holding code, with
trials 7, 3 and 2 passing and 1 failing, and the copy of the tt part whose
code 3 is 1 uA short fails code 3 and locks code 4. Both cases pass, and the
whole bench counts no failed check, with ready 9.60 to 10.00 us after
enable. In the model's own calibration of the same parts
(runs/trial_level_margin.py, record in runs/trial_level_margin.txt) the
locked code must supply at least 3.00 uA more than the replica and the
divider at 7.0 V to be kept at tt, 0.75 uA at fast_hot and 4.50 uA at
slow_cold, where the logic of note 1.5 kept codes up to 2.00, 4.25 and
0.25 uA short. Ready moves from 9.35 to 9.75 us to 9.65 to 10.05 us.

1.8 Model sequencer one edge late on a falling enable
-----------------------------------------------------

The logic bench now clocks the model's Sequencer beside the RTL, fed with
the inputs that the RTL's first synchroniser flops sampled, and compares
every output and the state at each edge. The first run found the model one
edge late whenever enable fell, 9 edges in the enable offsets case. The
model took the sequencer's enable from its second flop as it stood before
the edge, while in the RTL the pin clears that flop at once. The fix makes
the model's sequencer see enable low at the first edge after the fall. An
enable that falls in the same time step as a clock edge can come before or
after the edge in Icarus, so the bench clocks both orders there and keeps
the one that the RTL took.

1.9 Ready on a stale crossing after a change of tap
---------------------------------------------------

reached records a crossing since the last clear, so after any change of tap
or of pump_en it can still hold a crossing of the old level, and above can
still show the old level's answer for a comparator latency. Ready raised on
such a flag comes before vpgm has reached the new level. Every change of
trial, level or pump_en is therefore made only while reached_clear has been
high since the edge before, the clear is held until two cycles after the
change, and a wait for reached reads the synchroniser only from two cycles
after the change, when it can no longer hold the cleared latch's past. Every
such wait has the 40-cycle timeout. The IDLE to precheck change now holds
the clear for two cycles as well, one more than before.

The bench checks the rule itself at every rise of ready in every case: the
last change must lie inside a clear held from one cycle before it to two
cycles after it, above must have been seen after the release, and vpgm must
lie within 2% of the level's trip. A check of vpgm at ready alone is not
enough. In a copy of the logic that released the latch through the plateau,
ready rose 300 ns after fire fell, by when the pump had already carried vpgm
back into the 2% band, and only the rule check counted it, in all seven
cases with a pulse. A copy that entered verify with the latch still set
raised ready at 2.03 V and failed the verify cases on both checks.

1.10 Fire and ready held by a stopped clock
-------------------------------------------

fire and ready are registers, so with the bench clock stopped they would
stay high after enable falls while vpgm discharges, and a fuse would draw its
pulse from a falling supply. Both are now driven, like pump_en, as the AND of
their register and the enable pin. The cases with the clock stopped mid-fire
and at the verify level find fire, ready and pump_en low 5 ns after enable
falls and 10 us later, and a copy of the logic without the gate on fire
fails the first. The stock flow holds enable to fire, ready, pump_en and
replica_en to 5 ns, and the routed logic meets it with 3.53 ns of slack,
fire being the slowest at 1.47 ns (`signoff sim signoff/mikap.toml logic_flow
--corner tt`, ss_n40C_1v60).

1.11 Ready at 7.0 V with verify already requested
-------------------------------------------------

The review of the modes as built (finding N1) raised verify during the
calibration and held it. LOCK moved to DONE with ready set and never looked
at verify, so DONE left for the verify entry one edge later: ready was high
for one 100 ns cycle at level 00 with vpgm near 7.0 V while 5.0 V was asked
for, and a platform that reads on ready would read the fuse at 7.0 V. The
fix makes LOCK read verify as the other completions already did: with
verify high it goes straight to VERIFY_DISCHARGE, with reached_clear held and
the replica off, and to DONE with ready otherwise. The cocotb case
verify_from_enable raises verify with enable and holds it. Against the old
logic it counted five failed checks: ready rose at level 00 at 654.912 us
of the run and fell one cycle later, so the first ready came with vpgm at
6.97 V and no discharge before it. With the fix ready rises first at the verify level, 12.08 us after
enable (the nominal part's 9.8 us plus the discharge and the entry), after
a discharge to 0.356 V, at an average of 5.045 V.

1.12 Outputs brought back by a short enable low
-----------------------------------------------

pump_en, replica_en, fire and ready were their registers ANDed with the
enable pin (notes 1.3 and 1.10). The registers clear only at the next edge,
so an enable that fell and rose again between two edges brought all four
back with the pin until that edge, and with the clock stopped for as long as
it stayed stopped: a fuse then draws its pulse from a vpgm that the
discharge switch has already pulled down (finding N2). The fix gates the
four outputs with enable_sync as well as the pin. The pin clears
enable_sync at once, and enable_sync rises again only at the second edge
after the pin returns, one edge after the sequencer has seen it low and
gone to IDLE, so the outputs come back only with the new pass, pump_en at
the third edge after the return. The cocotb case enable_pulse drops enable
for 50 ns during fire, 20 to 70 ns after an edge with the clock running,
then 20 ns after the clock stopped in its low phase, and restarts the clock
10 us later. Against the old logic it counted eleven failed checks: fire
and pump_en were back 5 ns after the pin returned (pump_en 5 ns after the
return instead of 200 to 300 ns), and with the clock stopped fire stayed
high for the 10 us. With the fix all four stay low, pump_en returns 247 ns
after the pin with the clock running and at the third edge after the
restart with it stopped, and each new pass calibrates with no fire from the
zap that is still held.

The model's Sequencer now has enable_low(), which clears both synchroniser
flops as the pin does, and outputs(), which applies both gates. The bench
calls enable_low() for an enable that fell between two edges, so the model
still follows the RTL edge for edge.

The pin still reaches the outputs through one AND gate, so the 5 ns bound of
note 1.6 is unchanged. The stock flow (`python3 scripts/logic_flow.py`)
closed with 3.410 ns of setup slack, set by enable to fire at 1.590 ns
(and3_1 after the input buffer, ss_n40C_1v60), against 3.53 ns before,
0.100 ns of hold slack, no routing, DRC or antenna violation and 399 cells.
The clear of enable_sync passes a flip-flop's reset arc, which OpenSTA does
not time by default; it needs only to finish within the pulse, since the pin
itself holds the outputs low while it is low.

1.13 Zap before ready counted
-----------------------------

zap_rise was formed from the synchroniser before DONE was entered, so a zap
that rose up to two cycles before ready was still seen as a rise in DONE and
a full pulse followed, while the datasheet says that a zap before ready is
ignored (finding N3). The fix holds the zap history, zap_sync and zap_last,
high outside DONE, so a rise counts only when the pin was sampled low at or
after the edge that raises ready and high after it. Holding zap_last alone,
as the review proposed, would still have counted a zap that rose in the last
cycle before ready, since its synchronised rise comes after ready. The
cocotb case zap_before_ready repeats a reference pass (ready 9.776 us after
enable) with zap rising 70 and 170 ns before ready and held, then 30 ns
after it. Against the old logic both early zaps gave a pulse (three failed
checks with the model's); with the fix neither does, ready stays at 7.0 V,
and the zap 30 ns after ready gives one pulse.

1.14 Ready held through an overload after ready
-----------------------------------------------

DONE and VERIFY_DONE looked only at verify and zap, never at reached, and
had no timeout. When the fuse draws more than the locked code supplies
(an overload, a shorted fuse), vpgm collapses while ready stays high and
cal_error low, and the platform programs from a low vpgm with no flag
(finding N5). The fix re-arms the latch in both states: after every
crossing seen two cycles after a clear, reached_clear is held for two
cycles and released, and when no crossing comes within the 40-cycle
timeout from the clear, the state goes to FAILED, so ready falls, cal_error
rises and pump_en drops together, as on every cal_error. The clear acts on
the latch alone: cells/clock_buffers.spice gates the pump clock with above,
over and en only, and cells/level_down.spice takes above on the gates of its
set NOR, so a held clear resets reached and nothing else. In regulation the
comparator crosses at every limit cycle of a few hundred ns, so the latch
is re-armed every few cycles.

The cocotb case overload_after_ready holds the fuse's 100 uA for 10 us
(the latch re-armed, ready held, vpgm never under 6.8 V), then raises the
load to 300 uA, and does the same at the verify level after a new enable
(20 to 300 uA). Against the old logic ready never fell (eight failed
checks with the model's, and no re-arm). With the fix ready falls 4.40 us
after the step at 7.0 V and 4.50 us after it in verify, each at the edge
where cal_error rises, with pump_en low after it.

On the whole circuit at tt (runs/overload_after_ready.sp, record in
runs/overload_after_ready.txt, extracted pump core, the logic in d_cosim)
the latch was re-armed every 500 ns at 100 uA after ready at 10.82 us.
With the load raised to 300 uA at 12 us, vpgm fell to 5.62 V by 12.5 us
and 1.74 V by 16 us; the last clear rose at 12.123 us, and at 16.323 us
ready fell and cal_error rose at one edge, and pump_en fell 0.2 ns later,
4.32 us after the step. The regulation bench at tt with the same logic
(`signoff sim signoff/mikap.toml regulation --corner tt`) gave vpgm_avg_v
6.9786, ripple_mv 102.3, pulse 8.271, 6.775, 0.580 and 0.500, and verify
5.039 V, 92.4 mV, 2.82 and 1.32 us, each within 0.1 mV or 1 ns of the run
of 49db766 in the datasheet, so the re-arm leaves the loop and the modes
as they were. The vlogic pin's current after ready rose from 0.0008 to
0.178 uA, the charge of the latch's reached node, which now switches at
every re-arm.

VERIFY_EXIT and PULSE_RETURN repeated one body and are now one state,
RETURN, in the RTL and in the model, which follows the RTL edge for edge.
The Icarus sequence test needed no change of expectation: the
re-arm keeps ready and vpgm in every case (102 checks pass).


2. Pump core
============

2.1 Transient stalls with the kit's combined diode card
-------------------------------------------------------

Every deck that held the pump stalled in its transient. The pump bench did
not finish in 12 minutes at tt, and the first whole-circuit regulation run
was stopped after 37 minutes with no result. The kit's combined card of
diode_pw2nd_11v0 sets its series resistance to 981e-12, a factor 1e-12 below
the 981 Ohm um2 of the kit's reference card, so each diode carries an inner
node of about 1e10 S. A two-diode deck took 72,426 time points with the
default and 6,271 with the resistance overridden. The fix passes rs_int=981
on every pump diode, the reference card's value (39 Ohm at 25 um2). With it
the pump bench runs in 23 s at tt.

2.2 Start-up stall on the deep n-well junction
----------------------------------------------

With the diodes mended, the regulation run still stopped 0.4 us after enable
with "timestep too small" at a driver plate node (plate_b1, then plate_a2
with other solver options). At start-up a pump node dips below ground, which
forward-biases the ps2dn junction that stood for each deep n-well, and that
card has a 900 pOhm series resistance. The deep n-well to substrate junction
is now a 13 fF capacitor among the estimated loads, its zero-bias value for
a 13 um square, which is also what Magic extracts from the drawn core. A node
below ground is still clamped by the pump diode below it.

2.3 Stall on the diode sidewall charge
--------------------------------------

With 2.1 and 2.2 mended, the regulation run at tt stopped with "timestep too
small" at 1.434 us, on the inner node of the fourth diode of branch b, just
as the logic moved the code from 0 to 15 with vpgm at 0.98 V. Runs on a copy
of the kit's card, one change each, tied the stop to the sidewall: with ik at
0, with bv at 30 V or with a series resistance of 20 kOhm um2 the run still
stopped, and with cjsw at 0 it ran to 3 us and regulated.

The cause is a fault of the simulator, ngspice bug 870, which was fixed
upstream after release 45 and is present in the ngspice 45 used here. In the
forward branch of a diode's sidewall charge, ngspice takes the continuation
constant F1 of the bottom junction in place of the sidewall's own. With the
card of diode_pw2nd_11v0 (pb 0.725 V and mj 0.295 against php 0.291 V and
mjsw 0.038) the sidewall charge then jumps by 0.250 V times cjsw times the
perimeter, 0.43 fC for 20 um, where the junction crosses fc times php, 0.145 V
forward. A transient that crosses that point can stop at the diode's inner
node. Whether it stops depends on the trajectory, so solver options move the
stop but do not remove it: a deck of the whole project with perim=20 and no
linear sidewall stopped at 1.431 us at tt, at 1.024 us with method=gear (also
with reltol=1e-4), and cshunt did not help.

The reduced case diode_sidewall_stall.sp in tests/cases is a two-stage pump
of three such diodes (area 25 um2, rs_int 981) with 2 pF stage capacitors, a
14 ns two-phase clock through 50 Ohm, 50 pF and 100 uA at the output, and vin
stepped from 0 to 3.3 V at 100 ns through 10 Ohm. Its results with ngspice 45
at tt are listed below.

=========================================  =====================================
Diode sidewall                             End of the 300 ns transient
=========================================  =====================================
perim=20                                   stops at 51.1 ns (node vin)
perim=20, sources at 1 mOhm                stops at 50.6 ns (inner node of xd1)
perim=10                                   stops at 68.3 ns
perim=5                                    stops at 68.2 ns
perim=1                                    completes
perim=0                                    completes
perim=0 and 1.7 fF linear capacitor        completes, output 2.32 V at 300 ns
=========================================  =====================================

With mjsw at 0.038 the sidewall capacitance stays within about 10% of a
constant from -5 V to 0.145 V forward, so a linear capacitor carries the
same charge over the pump's swing. The fix keeps each diode in the schematic
as drawn (area 25 um2, perimeter 20 um, no ideal capacitor), since LVS
compares sizes and rejects ideal elements. The netlist that is simulated is
the extraction of the drawn core (section 5.4), in which each pump diode passes
perim=0 and its sidewall is a linear capacitor of the card's cjsw times the
perimeter: 1.70 fF at tt, scaled by the card's corner factor to 1.96 fF at
slow_cold and 1.43 fF at fast_hot. The sidewall part of the saturation
current goes with it, about 3 mV more forward drop at 100 uA. With the same
linear sidewall in the schematic, the regulation bench at tt ran its 20 us
in 6 minutes, locked code 4 and raised ready 8.7 us after enable
(schematic). The linear capacitor can go once the simulator carries the
upstream fix.

2.4 Stage-2 capacitor over its rating
-------------------------------------

The regulation bench at fast_hot printed 5.09 V across a MIM capacitor
(regulation_mim_stress, 5.0 V). A probe of every capacitor over the same run
put it on the single capacitor of stage 2 of each branch, at 5.03 to 5.05 V
all through regulation at 7.0 V, not only in the recharge overshoot: with
the plate low, stage 2 charges to about vin plus one clock swing less two
diode drops, and vin is 3.6 V at fast_hot. The plan had stacked stages 3 and
4 only. The fix stacks stage 2 as well, as two capacitors of 4 pF in series,
so its capacitance is unchanged and each capacitor carries half.

2.5 Metal3 of another net too close to a capacitor
--------------------------------------------------

The first drawn core placed the capacitor units at a pitch of 24.6 um both
ways, each bottom plate its own m3 sheet, with a 1.6 um m3 bus under each
row. Magic's full rules reported 484 error tiles, all of capm.11: metal3 that
does not surround a capacitor must keep 1.34 um from it. Each plate sat
0.74 um from the capacitor of its neighbour in the row, and each bus 0.6 um
from the capacitor of the row below. The fix merges the bottom plates of a
row into one m3 sheet, since they share a net, and spaces the rows at 24.8 um
with a 1.0 um bus, which leaves 1.4 um between a bus and the capacitor below.
Magic's full rules and the kit's KLayout deck then found no error.

2.6 Sidewall capacitor written as an expression
-----------------------------------------------

The first simulated netlist of the drawn core wrote each sidewall capacitor
as the card's own expression, so that it followed the corner. signoff
refused it with "cannot read the value in 'Csw_X25 b2 b3
{20*8.5204e-011*1e-6*sw_func_nsd_pw_cj}'", because it reads plain values
only. The capacitor now carries its typical value (1.70408 fF) with the
card's corner factor as the instance's scale and the card's ctp as tc1.
ngspice applies both, which a one-capacitor deck confirmed at ss (scale
1.148).

2.7 Deep n-well tied to the cathode passed LVS
----------------------------------------------

The first drawn core reached each diode's anode at its p+ ring and joined
the n-well ring to that ring by local interconnect. A trial fault tied the
n-well ring of one diode (stage 2 of branch a) to its cathode instead, and
signoff's LVS passed on it: Magic extracts no device between a deep n-well
and the p-well or the substrate, so the ring was a wire that no device
terminal reached. The fix brings the anode net in through the n-well ring
alone, from which local interconnect carries it to the p+ ring. A missing
well tie now leaves the anode open, and a tie to the cathode shorts the
diode, and LVS reports either. The trial fault then failed LVS (9 diodes in
the layout against 10 in the schematic, with a2 and a3 joined), and it is
the planted layout fault (Layout, section 5.5).

2.8 Whole-circuit run slowed by the extracted core
--------------------------------------------------

The first regulation run at tt on the extracted core took about 22 minutes
of one core, against about 6 for the schematic, and the pump bench 2 min 38 s
against 23 s. Magic writes each finger of a drawn transistor as a transistor
of its own, 236 in all against the schematic's 40, and ngspice spends its
time evaluating them. The simulated netlist now joins the fingers of each
drawn transistor into one instance with the total width and nf set to the
finger count, which BSIM4 treats as the same fingers. The pump bench at tt
then took 38 s and printed 10.723 V, with the diode wiring of 2.7 as well,
against 10.716 V before both changes.

3. Benches
==========

3.1 Disable bench started from a state that no part has
--------------------------------------------------------

The first disable bench started with vpgm at 7.0 V by an initial condition,
drove the macro's logic pins from fixed sources with a one-cycle response,
and set the middle node of each stacked MIM pair halfway between its top
node and its plate, taking the gated clock to hold two of the plates at vcc.
Every plate sits at ground while the clock is gated (clk_a and clk_b stay
within 10 uV of ground), so three stacked pairs started with the whole
swing on their lower capacitor and the fourth-stage diodes started 3.7 V
reversed. disable_mim_stress, disable_diode_stress and discharge_time
therefore described the bench's own start, and the earlier fix of this note
(middle nodes set from plates at vcc) was wrong. The fixed sources also hid
that pump_en fell only at a clock edge (note 1.3).

The fix sets no initial condition on the pump. The disable bench now runs
the whole circuit with mikap_cal in d_cosim, through the same netlist as the
regulation bench (benches/whole_circuit.inc). Enable rises at 1 us, and the
logic charges vpgm at code 15 during the precharge. At the first rise of the
comparator output above, enable falls through its 50 Ohm source resistance
and the bench clock stops, so the pump and the replica must turn off through
the logic's own path from the pin. Disabling during the code-15 precharge is
also the worst case for stress. Both bench sources stay in place, and the
fall is a current sink on each pin of its source voltage over 50 Ohm, scaled
by a trip node that rises with a 1 ns time constant. A part that never
trips is disabled at 3.8 us, so its discharge is still measured. The off
current is averaged from 3 to 4 us after enable falls. A probe of the
fast_hot run from 3.3 V read 56.6, 32.1, 26.2 and 23.9 nA over the second
to fifth microsecond after the fall, so it is still easing but far below
its limit. The deck runs 8 us, about 2 minutes of one core at tt.

The table gives the results of `signoff sim signoff/mikap.toml disable
--corner CORNER` on the schematic. off_current is judged at fast_hot from
3.3 V only.

==========================  =========  =========  =========  ==========
Figure                      tt         slow_cold  fast_hot   Limit
==========================  =========  =========  =========  ==========
enable fall (us)            2.11       2.43       1.94
code at the fall            15         15         15
vpgm at the fall (V)        7.29       7.18       7.42
pump_en low after (ns)      2.41       2.43       2.30
discharge_time (us)         0.918      1.011      0.932      5
off current (uA)            0.0097     0.0069     0.046
off current at 3.3 V (uA)   0.0097     0.0082     0.026      2
disable_mim_stress (V)      3.30       3.05       3.60       5.0
disable_diode_stress (V)    4.07       3.90       4.22       11
==========================  =========  =========  =========  ==========

pump_en and replica_en reach their pins together, about 2.4 ns after enable
crosses half of vlogic, with no clock edge after the fall at any corner.

The planted fault discharge_gate_on_en (discharge switch gated by en) was
applied by hand to a copy and the bench run there at tt. The part never
tripped, since the switch loaded vpgm through the whole precharge, so the
backstop dropped enable at 3.8 us. vpgm then never fell back through 0.5 V,
the measure of the discharge found no crossing, and discharge_time was not
measured, which fails the row. Each of the two runs (tt, and tt at 3.3 V)
took about 6 minutes of one core.

3.2 Replica current outside its window at the crossings
-------------------------------------------------------

The replica cell's comment claimed that the resistor alone held the current
within 110 to 140 uA at every corner. The replica bench (vpgm held at 7.0 V
through 10 Ohm, replica_en through a buffer cell and the level shifter)
gives 123.5 uA at tt, 112.3 uA at slow_cold and 137.3 uA at fast_hot.
res_high_po is 14% high or 15% low in sheet resistance at the res corners,
and its resistance rises with temperature, so the two partly cancel at
slow_cold (high sheet, -10 C) and fast_hot (low sheet, 90 C). The table
gives the 30 samples of the replica_current row at each corner, from
`signoff sim signoff/mikap.toml replica --corner CORNER --samples 30` on
the schematic.

===========  ==============  ===========
Corner       30 samples      Nominal
===========  ==============  ===========
tt           122.9 to 124.3  123.5 uA
slow_cold    111.7 to 113.0  112.3 uA
fast_hot     136.6 to 138.1  137.3 uA
===========  ==============  ===========

The worst samples keep 1.5% to the lower limit and 1.3% to the upper one,
so the length of 118 um already centres the span and was kept. At the
crossings, which `signoff run` does not reach, the two add. A configuration
outside the project (build/cross, not committed) with corners of its own ran
the replica bench once at each crossing:

=====================================  ===========
Corner                                 Current
=====================================  ===========
ss, 3.0 V, -10 C, res low, cap low     149.5 uA
ff, 3.6 V, 90 C, res high, cap high    103.1 uA
ff, 3.0 V, 90 C, res high, cap high    103.0 uA
=====================================  ===========

Both crossings miss the 110 to 140 uA window. The sheet spread alone (a
ratio of 1.34) is wider than the window (1.27), so no resistor length can
cover the crossings, and a replica that holds there needs a reference other
than the poly sheet. The cell's comment now states this, and the case stands
open.

3.3 Oscillator bench too long for a mismatch run
------------------------------------------------

The oscillator bench swept the codes upwards in 0.6 us windows over 11.5 us
and took 4 min 21 s of one core at slow_cold, so 30 samples at three corners
would have cost about 6.5 hours of CPU in every CI run. Its start-up at code
0 also needs about 0.4 us, and a first attempt with 50 ns of settling and
short windows from code 0 upwards gave no frequency for codes 0, 1, 2 and
5 at slow_cold. The bench now starts at code 15, where the ring
starts within 0.1 us, gives code 15 0.5 us because its period settles for
about 0.4 us after start-up, and then counts down with windows of 100 ns
plus 2.2 periods at slow_cold. Each code's frequency is timed over the last
full period in its window, and the largest time step is 0.25 ns instead of
0.1 ns. The run is 4.05 us long and takes about 1 minute of one core. At
slow_cold it reads within 0.5% of the old sweep at every code (88.55 against
88.97 MHz at code 15), and the clock rise time reads 0.43 ns against
0.38 ns at the longer step. The off current is now read 0.5 to 0.6 us
after pump_en falls, while it is still easing (46 nA against 9.8 nA read
0.5 to 1.0 us after, at slow_cold).

The first 30-sample run at slow_cold printed -1 for code 4 in sample 5. The
search for the first edge of the timed period ended 1 ps before its last
edge and still found that edge, so both edges were the same one. The search
now ends 3 ns early, less than any period. The table gives the three rows
from `signoff sim signoff/mikap.toml oscillator --corner CORNER --samples 30`
on the schematic, seeds 1 to 30.

===========  ===============  ===============  ===================
Corner       monotonic        step_min_pct     f_code15_mhz
===========  ===============  ===============  ===================
tt           30 of 30         11.89 to 13.47   86.42 to 100.66
slow_cold    30 of 30         10.55 to 12.38   81.47 to 96.44
fast_hot     30 of 30         12.45 to 13.83   89.71 to 101.94
===========  ===============  ===============  ===================

The f(15) row is judged at slow_cold alone, and its figure is shown at the
other two corners for reference. At slow_cold the sample sigma of f(15) is
3.78 MHz (4.3%), and the lowest sample keeps 16% above the 70 MHz that the
pump needs. One sample takes about 50 s of one core, so the three corners
add about 75 minutes of CPU to a CI run.

3.4 Block benches at the crossings
----------------------------------

Each block's shortest bench was run once at the four crossings that the
specification's ranges allow, one part without mismatch each, by
runs/crossings.sh (configuration runs/crossings.toml). The crossings are ss
at -10 C with 3.6 V, ff at 90 C with 3.0 V, and the passives against the
transistors: ss at 3.0 V and -10 C with low sheet resistance and high MIM
capacitance, and ff at 3.6 V and 90 C with high sheet resistance and low MIM
capacitance. The records are under runs/crossings, one file a bench, with
the pump core from its extraction and every other cell from its schematic.

Every row of the level shifter, comparator, regulator, divider, pump and
enable benches held at every crossing. The overvoltage trip came closest to
its bound, at 7.84 V at ff with high sheet resistance against the 7.8 V
lower bound. Two figures missed:

===============================  ====================  =========================
Figure                           Worst crossing        Value and bound
===============================  ====================  =========================
Replica current at 7.0 V         ss, low sheet         149.5 uA, 110 to 140 uA
                                 ff, high sheet        103.1 uA
Largest oscillator code step     ff, high sheet        15.4%, budget 14%
===============================  ====================  =========================

The replica follows the sheet resistance of its poly (section 3.2), and the
code steps widen with it because the bias string sets the starved current.
Both stand on the pending list. The unregulated pump at 70 MHz and 152 uA
kept 9.34 V at the weakest crossing, and its largest MIM voltage there
(4.96 V at 12.2 V of output) does not occur in regulation, where vpgm stays
near 7 V.


3.5 Modes on the whole circuit
------------------------------

The regulation bench goes on after the specification's window with the
trim platform's modes. Its fuse source follows the logic: 100 uA while
ready is high at level 00 and while fire is high, 20 uA while ready is high
in verify. zap rises at 20 us, when the window of the specification's
figures closes, and verify is high from 25.0 to 29.4 us. Every 7.0 V
measure is bounded to the window (the last crossings of the 2% band for
ready_time get a to= bound), so the modes cannot move ready_time, ripple or
the average. The run ends at 31.2 us, 1.8 us after verify falls.

The first run at tt (`signoff sim signoff/mikap.toml regulation --corner tt`
on 490f78e) had verify rise at 24.5 us. fire fell at 23.32 us and ready
returned at 23.82 us, so the 7.0 V hold before verify was 0.68 us, short of
the plan's 1 us. Verify now rises at 25.0 us, and its fall moved with it so
that the read keeps 1.5 us after ready. The table gives the modes at the
three corners (tt on 490f78e, slow_cold and fast_hot on 456be8b, whole
circuit on the extracted pump core with the logic in d_cosim).

=====================================  ==========  ==========  ==========
Figure (extracted)                     tt          slow_cold   fast_hot
=====================================  ==========  ==========  ==========
vpgm as fire rises                     8.270 V     8.252 V     8.275 V
Plateau, last 0.5 us of fire           6.775 V     6.775 V     6.774 V
Time above 7.0 V after fire rises      0.580 us    0.576 us    0.576 us
fire low to ready                      0.500 us    0.500 us    0.500 us
Verify level, 20 uA                    5.040 V     5.029 V     5.049 V
Verify ripple                          92.6 mV     87.1 mV     124.3 mV
Verify high to ready                   2.82 us     2.72 us     2.72 us
Largest MIM voltage over the run       3.58 V      3.58 V      3.62 V
CPU of the run                         1,434 s     1,962 s     1,520 s
=====================================  ==========  ==========  ==========

Verify high to ready is mostly the logic's own 1 us of discharge and the
climb from ground to 5.0 V at the locked code. The pulse's return takes
exactly the five cycles of the clear, the synchroniser and the edge,
because vpgm at the plateau is only 0.25 V under the 7.0 V trip and the
locked code lifts it in well under a cycle.

3.6 Oscillator bench from an operating point at each code
---------------------------------------------------------

The code sweep of section 3.3 took 45.0 s of CPU a sample (1,350 s for the
30 samples of `signoff sim signoff/mikap.toml oscillator --corner
slow_cold`, on 8 cores shared with other work): 17,300 time points of at
most 0.25 ns over 4.05 us, most of them spent waiting for the bias to settle
after each change of code. Each code now runs from its own operating point,
so the bias is settled from the start, and the ring is held by .ic at that
operating point in one state of its running cycle. Four ring nodes at the
rails and one halfway through its transition give a first full period that
is already settled, and the position of the half-way node sets how soon it
comes. At seed 1, slow_cold, with 600 steps a period, against the fourth
period:

=============================  ================  =================================
Initial condition              Second rise of    First full period (codes 15, 7, 0)
                               osc, in periods
=============================  ================  =================================
ring1 at 0 (population deck)   1.9 to 2.0        -0.28%, -0.17%, -0.06%
ring5 half way down            1.9 to 2.0        -0.02%, 0.00%, 0.00%
ring2 half way down            1.7 to 1.8        -0.05%, -0.02%, -0.01%
ring4 half way down            1.5 to 1.6        -0.09%, -0.07%, -0.06%
ring1 half way down            1.3 to 1.4        -0.23%, -0.23%, -0.21%
=============================  ================  =================================

The bench takes ring2 half way down and times each code from the first to the
second rising edge of osc. The window is 1.9 periods of the code above
slowed by 16%, and a window without two rising edges runs once more, twice
as long. The largest step stays 0.25 ns where the figures depend on it: at
code 15 that is 45 steps a period, and the period reads 0.4% long against
600 steps a period, before and after. Where a hundredth of the expected
period is longer (codes 0 to 7) the step is that hundredth; at 100 steps a
period the first full period reads within 0.15% of 600 steps at codes 0, 3,
7, 11 and 15, and at 60 steps it read up to 0.8% long at code 0.

The first run is code 15 with the clock buffers running and above rising at
75 ns. It times f(15), averages the supply currents over three periods from
the second rising edge of osc, reads the clock edges after that edge, and
the gate latency from above rising to the last clock edge of the run. The
last run starts at code 0 and drops pump_en at 20 ns; the off current is read
0.5 to 0.6 us after the fall at a largest step of 2 ns, since nothing moves
after the fall. At seed 1 the off current read 45.62, 45.47, 45.55 and 44.91
nA at 0.25, 1, 2 and 5 ns, and 45.39 nA with 300 ns of code 0 before the
fall at 0.25 ns, so the figure carries about 1% of step and history. With
.option noinit the runs do not print their operating points. The bench's instance order, and with it every seed's draws, is that of the
sweep; tests/model/test_block_bench.py holds it.

The same 30 samples now take 383 s of CPU (12.8 s a sample); one sample
alone takes 11.3 to 11.5 s. The table gives the 30 samples at slow_cold
before (on 0ee90e8) and after, seeds 1 to 30, and the
largest move of one sample.

=====================  ====================  ================  =================  ==========
Figure                 Before                After             Move of a sample   Over 0.3%
=====================  ====================  ================  =================  ==========
f(0) MHz               11.23 to 16.94        11.25 to 16.96    -0.05 to +0.60%    5 of 30
f(1) MHz               12.85 to 19.07        12.89 to 19.13    +0.10 to +0.89%    17
f(2), f(4) to f(11)                                            -0.30 to +0.25%    0
f(3) MHz               16.89 to 24.31        16.95 to 24.34    +0.10 to +0.75%    17
f(12) to f(14)                                                 -0.40 to +0.24%    9
f(15) MHz              81.53 to 96.41        81.81 to 96.78    -0.36 to +0.49%    10
step_max_pct           13.14 to 15.32        12.97 to 14.73    -5.9 to -1.2%      30
step_min_pct           10.51 to 12.51        11.20 to 12.96    -2.4 to +6.9%      26
monotonic              30 of 30              30 of 30
span                   5.691 to 7.261        5.706 to 7.272    -0.51 to +0.36%    5
ivcc_ua                32.74 to 37.92        33.00 to 38.16    -1.4 to +3.6%      29
iclk_ua                150.3 to 181.3        155.6 to 184.6    +0.1 to +3.5%      29
ioff_na                45.01 to 45.76        44.93 to 45.77    -1.4 to +0.9%      17
ring_held              30 of 30              30 of 30
t_gate_ns              0 to 2.01             0 to 1.87
clk_rise_ns            0.381 to 0.421, -1    0.381 to 0.422    -11 to +9%         28
                       at sample 8
clk_fall_ns            0.306 to 0.356        0.306 to 0.355    -11 to +15%        28
=====================  ====================  ================  =================  ==========

The frequencies moved mostly where the sweep timed a period that was still
settling, as section 8.5 found (0.75% at code 1 and 2.2% at code 3 between
its last two periods). At seed 1, against the settled period (600 steps a
period, fourth period from the operating point):

=====  ==============  ================  ================
Code   Settled (MHz)   Sweep before      After
=====  ==============  ================  ================
0      13.5217         13.4673 (-0.40%)  13.5023 (-0.14%)
3      19.8543         19.7332 (-0.61%)  19.8392 (-0.08%)
7      33.2059         33.1455 (-0.18%)  33.1977 (-0.02%)
11     54.9405         54.8878 (-0.10%)  54.8862 (-0.10%)
15     88.1050         87.7755 (-0.37%)  87.7071 (-0.45%)
=====  ==============  ================  ================

After a change from code 1 to code 0 the sweep's periods at seed 1 ran 75.25,
74.25, 74.03, 73.97 and 73.96 ns, and it timed the second (74.25 ns); the
operating point start gives 73.955 ns from its first full period. Codes 12
to 15 keep the 0.25 ns step, where one period jitters by about 0.3% from
step to step in either bench. The steps are ratios of two codes and move with
them. The supply currents were read 0.25 us after start-up, while the code-15
period was still 1.3% long (11.55 against 11.40 ns at seed 1), and consecutive
three-period windows differ by up to 1%. A clock edge of 0.4 ns is resolved
by two or three steps of 0.25 ns: successive rises in one run read 0.384 to
0.419 ns, and sample 8 found no rise at all in the sweep. The gate latency
depends on where in the ring's period above rises. The intermediate
measures (t_early, t_late, t_first, t_last, t_above, t_edge_a, t_edge_b,
t_begin, t_end) now hold times of the new runs. The rows and their names are
unchanged. At tt and fast_hot, seeds 1 to 3, the frequencies moved by -0.24
to +0.72% (codes 1 and 3 again the largest), ivcc_ua by -1.1 to +2.1%,
iclk_ua by -0.3 to +1.1% and ioff_na by -1.2 to +1.4%.

3.7 Population's oscillator from five codes and the string current
------------------------------------------------------------------

The population sample timed the ring at codes 0, 3, 7, 11 and 15 and then at
the codes that the calibration visited, 8 in all, in two oscillator decks
(sections 7.1 and 7.9), about 13 s of a sample's 21 to 27 s. A model that
took one transient for the sample's ring and the operating point for every
code was tried first on 30 seeds at slow_cold, against the per-code
transients of the old deck. It fails, because the sample's own ring changes
the shape of f against the code: across the 30 samples the ratio f(c)/f(7)
spreads by 3.1% at code 0, 1.4% at codes 4 and 10 and 3.5% at code 15, and the
bias string's current, which the operating point gives, explains none of it
(f/I spreads as much). The spread is the starve devices' threshold mismatch,
whose share of the current, gm/I times the offset, changes along the codes.

=====================================================  ==============  ===========
One or two transients, the rest from operating points  Largest error   Codes 3-11
=====================================================  ==============  ===========
f = k I, k from code 7                                 14.4%           8.5%
f = k I^1.07, one power for all 30 samples             8.4%            4.8%
f = k / sum of 1/I of the ten starve devices           9.5%            5.7%
f = k I^b, k and b from codes 3 and 11                 2.3%            0.39%
=====================================================  ==============  ===========

The starve devices' currents came from operating points with every ring node
held high, then low, through 1 mOhm to a source; they cut the spread of the
shape to 0.5 to 0.9% at the end codes, still too much for one transient.

The population now times codes 0, 3, 7, 11 and 15 in transient, with the
bench's start of section 3.6 (ring2 half way down, first full period, a window of
two guessed periods and a hundredth of the guess as the largest step), and
reads the string current (the enable switch of osc_bias) at the operating
point of every code. Each other code lies on the parabola in ln f against
ln I through the timed code below it, the one above it and the next timed
code on one side, averaged over the two sides where both exist
(block_bench.oscillator_estimate_deck and estimated_frequencies). The
calibration therefore runs no second oscillator deck. runs/population_estimate.py
compares the estimate with every code timed the same way and with the old
deck, for seeds 1 to 30 at slow_cold (runs/population_estimate.txt):

=====================================  =============================
Figure, 30 seeds, 16 codes             Largest
=====================================  =============================
Estimate against per-code transients   0.172% (code 13), rms 0.03 to
                                       0.13% at the estimated codes
Timed codes, against the same code     0.139%
timed in a run of every code
Per-code transients against the old    0.336% (code 15)
deck (second to third rising edge)
=====================================  =============================

The estimate's error is of the size of the transient's own: the same code
timed with another window moves by up to 0.14%. A first estimate with a
power law between the two timed codes around each code erred by up to
0.35% at codes 12 to 14. The estimate deck takes 6.2 to 8.4 s of CPU (mean
6.8 s) against 19.9 to 25.4 s for every code in the old deck.

`signoff sim signoff/mikap.toml population --corner slow_cold --samples 10`,
seeds 1 to 10, before and after (under the same load of other work):

====  ===================  ==========  =============  ============  ===========
Seed  vpgm_min_v           Code        f_code15_mhz   f_code0_mhz   cpu_s
====  ===================  ==========  =============  ============  ===========
1     6.95608 / 6.95608    8 / 8       +0.15%         +0.06%        26.8 / 16.2
2     6.93453 / 6.93441    8 / 8       +0.14%         +0.04%        26.4 / 15.9
3     6.91003 / 6.91021    7 / 7       +0.15%         -0.03%        27.3 / 15.9
4     6.92383 / 6.93301    7 / 7       +0.34%         +0.13%        28.2 / 16.3
5     6.95614 / 6.95684    7 / 7       +0.19%         +0.00%        26.9 / 15.7
6     6.94626 / 6.94526    8 / 8       +0.16%         -0.05%        25.4 / 15.3
7     6.89825 / 6.89794    8 / 8       +0.07%         -0.06%        27.7 / 16.3
8     6.93176 / 6.93203    7 / 7       +0.19%         +0.17%        26.4 / 15.6
9     6.92853 / 6.92780    7 / 7       +0.21%         -0.02%        28.6 / 14.8
10    6.94460 / 6.92719    7 / 8       +0.12%         -0.04%        25.1 / 14.0
====  ===================  ==========  =============  ============  ===========

The trips, latencies, replica and divider currents are the same figures as
before. Two samples moved by more than 1 mV, both on knife edges that any
change of 0.1% in the frequencies moves. Seed 10's trial at code 7 sits on a knife edge: with the new
frequencies it fails, with f(7) 0.5% higher or lower it passes, and with the
old deck's f(0) and f(15) (0.04% above and 0.12% below the new) and any one
of its other codes it passes, so it locks code 8 at 6.927 V instead of code 7
at 6.945 V. Seed 4 locks code 7 either way, but its lowest vpgm reads 6.924 V with f(7) 0.05% away from the new value and
6.933 V at it, because the window of the model's lowest vpgm catches the
packets at another phase. The block decks take 10.1 to 12.3 s of a sample against
19.6 to 23.8 s, and a sample 14.0 to 16.3 s against 25.1 to 28.6 s. The rest is
not the ring's: the regulator deck (about 2.2 s), the operating point deck
(2.2 s) and the pump fit (about 4.5 s, model/pump_bench.py), so the sample
cannot come near 5 s by the oscillator alone. The printed codes_measured is
now 5, the codes timed.

3.8 Worst sample's first pass in the operating point deck
---------------------------------------------------------

Both open cuts of section 8.5 are taken. The first pass runs the regulator
deck and block_bench.first_pass_deck: the operating point deck's first
operating point (divider and replica, the figures that the seed check and
the second pass keep) and then, in the same circuit, the ring at code 7 from
its operating point with the start of section 3.6, a window of two periods
of 33 ns (30 MHz, so the second rising edge falls inside it down to about
27 MHz, where slow_cold samples run 29 to 40 MHz) and 34 steps a guessed
period. It prints the same divider and
replica ratios as the operating point deck, to every digit at seed 1
(0.17122166021 and 0.0087284793797). The separate oscillator deck, its window
sized from 60 MHz at code 15, and the second operating point are gone. The
nominal run uses the population's decks. The second pass runs the estimate
deck of section 3.7 in place of the two oscillator decks.

The screening of seeds 1 to 12 (WORST_SAMPLE_SEEDS=12, 4 workers, stopped
before the seed check, one after the other on this machine):

===========================  ==================  ==================
Figure                       Before              After
===========================  ==================  ==================
First pass, CPU a seed       7.1 s               4.1 s
Second pass, CPU a seed      16.6 s              10.3 s
Screening, CPU in all        251 s               149 s
Shortlist                    7, 3, 4, 9, 8, 2,   7, 4, 9, 8, 3, 2,
                             10, 6               10, 1
Lowest                       seed 7, 6.8983 V    seed 7, 6.8979 V
===========================  ==================  ==================

The first pass's figure moves by up to 24 mV with the numerics of its one
timed code: with a guess of 33 MHz in place of 30 MHz (a step of 0.89 in
place of 0.98 ns) seed 3 ranked second instead of fifth. Its figure rests on
the nominal shape of f against the code, which section 3.7 finds 1.4 to 3.5%
off for a sample, so it only ranks; the second pass recomputes the shortlist.

`signoff sim signoff/mikap.toml worst_sample --corner slow_cold` with
WORST_SAMPLE_SEEDS=12 then ran the whole circuit at seed 7 (extracted pump
core, schematic blocks, mikap_cal in d_cosim). Its seed check read the
divider ratio 0.1715926656 in both decks and the replica ratio 0.008716021228
screened against 0.008715981518, and on transistors seed 7 locked code 8, as
the model did, with ready at 10.12 us and vpgm from 6.9069 to 7.0038 V
against 6.8979 V from the model. The oscillator bias at code 8 averaged
1.02658 V in the whole circuit against 1.0266 V at the estimate deck's
operating point for that code.

For 200 seeds that is about 830 s of first pass, 85 s of second pass and
17 s of nominal run, about 930 s against about 1,600 s, not the 300 s aimed
at: each seed still runs two decks, the regulator deck (about 2 s) and the
whole instance list (about 1.5 s of parsing alone).

3.9 First pass window short of a slow sample
--------------------------------------------

The fresh-clone run of 1d1ec18 failed worst_sample at seed 80, whose ring
runs at 25.15 MHz at code 7. The first pass's window of two periods at
30 MHz (66.7 ns) ended before the ring's second rising edge at 69.4 ns, the
deck ran the window again twice as long, as it is written to, but the
failed measure had printed "Error:", which fails the run. The guess is now
22 MHz with 46 steps a guessed period, the same step of about 1 ns, which
covers rings down to about 19 MHz. Seed 80's first pass then read
24.97 MHz with no error, in 2.5 s against 3.8 s with the second window.

4. Regulator
============

4.1 Comparator read above for 107 ns after enable
-------------------------------------------------

The regulation bench at slow_cold ended in cal_error with code 0: the
precheck found the reached latch set and took the comparator for stuck
high. A probe of the run showed above high from 1.025 to 1.132 us, right
after enable, while vpgm was at ground. The disabled comparator held its gain
node o2 at ground, which is the above state, and after enable o2 stayed
there until the bias came up through its 1 MOhm of poly, about 107 ns at
slow_cold. reached_clear was released 100 ns after pump_en, so the latch
caught the end of it. The fix holds o2 at vcc while disabled, the below
state, so the comparator starts by saying below. With it the regulation
bench at slow_cold locked code 7 and raised ready (schematic).
The three-stage comparator of section 4.2 cannot use this hold, and section
4.4 replaces it.

4.2 Ripple set by the loop delay
--------------------------------

The regulation bench at fast_hot printed 202.8 mV of ripple against the
200 mV row, and 190.4 mV at slow_cold, with codes 2 and 8 locked
(schematic). The packets were not the cause. At the lowest holding code the
pump climbed in bursts and then stayed off for up to 75 ns at slow_cold and
80 ns at fast_hot, while the fuse current drained vpgm at 2.2 mV/ns (164
and 176 mV). The 20 mV of hysteresis accounts for 9 ns of that. The rest
was the delay to restart, made of three parts:

* The comparator's latency on an input falling at 0.38 mV/ns. A ramp at that
  slope through the lower trip took 32 to 37 ns to reach above, against 16
  to 20 ns on a 20 mV step.
* The wait for a clock edge.
* A first edge on the phase whose last stage the previous burst had
  emptied. The gate latched each phase to one half of the ring's cycle, so
  in about half of the restarts the output took no charge until the other
  phase, a further half period on.

On a ramp the comparator acts as a chain of poles, and its lag is the sum of
their time constants whatever the gain. The first cut had two large ones:
the divider, whose bottom capacitor was too large for the comparator's own
input capacitance, so fb lagged vpgm by about 6 ns at slow_cold, and a
common-source gain stage whose 31 um2 gate loaded out1 behind the first
stage's 41 kOhm clamp. Attempts on the regulator alone, each with a ramp of
2.2 mV/ns through the lower trip at vpgm, gave these latencies to above. The
first and last rows are the regulator bench, which now carries that ramp, and
the others a working deck with the same ramp.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Comparator and divider
     - tt
     - slow_cold
     - fast_hot
   * - First cut
     - 34.1 ns
     - 37.4 ns
     - 31.7 ns
   * - Gain stage replaced by a PMOS pair on out1 and d1
     - 16.3 ns
     - 17.5 ns
     - 14.8 ns
   * - As above with the tail doubled and a third stage
     -
     - 14.5 ns
     -
   * - As above with the bottom divider capacitor at 21 um (the design)
     - 9.3 ns
     - 10.4 ns
     - 9.5 ns

A larger clamp resistor or longer gain devices made the latency worse, not
better, because they raise a time constant. The design is an
input stage with about 60 uA of tail, two small PMOS pairs that each compare
a stage's output with its own mirror diode (so every stage balances where the
first does), and the hysteresis steered as before at about 3.5 mV. The
regulator bench now prints the latency on this ramp. Over 30 samples the
comparator's offset sigma rose from 2.2 mV to 2.80, 2.95 and 2.80 mV at tt,
slow_cold and fast_hot, and its current at tt from about 35 to 100 uA.

The clock gate was rebuilt around the pump's phase instead of the ring's.
A master-slave flip-flop, clocked by a short pulse after every edge of osc,
holds the phase. While go is high it toggles at every edge, which is the
same clock as before, and while go is low it keeps its state, so the
stopped pump holds its last phase. The restart is the next edge of osc of
either polarity, at most half a period away, and it always drives the
other phase, which feeds the output from the stage that the held phase has
just filled. Both phases still fall with en.

The table gives the regulation bench for each attempt on the whole circuit
(schematic, `signoff sim signoff/mikap.toml regulation --corner` at each
corner). The comparator alone fixed slow_cold, where the pump is weak and the
wait for an edge is short, but hardly moved fast_hot, where the wait for the
phase that feeds the output dominates. The phase toggle fixed fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Ripple
     - tt
     - slow_cold
     - fast_hot
   * - Last landing
     - 122.3 mV
     - 190.4 mV
     - 202.8 mV
   * - New comparator and divider, first-cut clock gate
     -
     - 95.3 mV
     - 196.7 mV
   * - New comparator and divider with the phase toggle
     - 103.4 mV
     - 95.2 mV
     - 140.8 mV

The other figures of the last row are in the table below. Every figure of
the regulation bench is within its row at the three corners, and the ripple
meets the 100 mV stretch goal at slow_cold only.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - vpgm average
     - 6.977 V
     - 6.984 V
     - 6.977 V
   * - Ready time
     - 8.72 us
     - 9.02 us
     - 8.62 us
   * - Supply current
     - 0.906 mA
     - 0.931 mA
     - 0.952 mA
   * - Locked code
     - 4
     - 7
     - 2
   * - Largest MIM and diode voltage
     - 3.31 V, 3.88 V
     - 3.02 V, 3.77 V
     - 3.60 V, 3.88 V

At slow_cold the code-15 recharge now overshoots so little that vpgm never
crosses the upper 2% band, and the regulation bench's measure of the last
crossing of that band finds nothing. signoff then voids the slow_cold run,
although all its figures print. The figures above are those printed. Each
whole-circuit run also takes about 18 minutes of one core against 6 before,
from the finer time steps that the edge pulses of the clock gate and the
faster comparator ask for.

4.3 Divider upper leg open
--------------------------

With the first unit of the divider's upper leg left out, the broken_loop
bench at fast_hot showed vpgm at 12.6 V before the precharge timeout raised
cal_error (schematic). The overvoltage tap sat on the same string as fb, so
an open upper leg took both to ground and the overvoltage gate never saw
vpgm. The top divider capacitor then held 11 to 12 V against its 5.0 V
rating.

The overvoltage sense is now a cell of its own (overvoltage). A string of
twelve res_high_po units from vpgm, 2.4 MOhm with a compensating MIM
divider, feeds an NMOS detector whose load is a resistor from vcc, so it
uses neither vref nor the regulation divider. Threshold and load current
move against each other over the corners, and the regulator bench prints
the trip at vpgm on a 20 mV/us ramp: 8.13 V at tt, 7.94 V at slow_cold and
8.47 V at fast_hot. The divider lost its overvoltage tap, and its top
capacitor is now two in series with a floating middle node, so each carries
half of vpgm when top14 falls to ground.

The first detector ran at a quarter of the present current. It tripped at
8.09 to 8.35 V on a slow ramp, but on the rise of code 15 at fast_hot its
output lagged by 0.9 V, and the divider_open bench printed a peak of 9.28 V
against 9.0 V. Four times the current and width brought the peak to 8.95 V.
The bottom capacitor of the sense string, cut from 17.3 to 13.5 um for the
detector's gate, brought it to 8.60 V.

The case is now a CI bench (divider_open), the whole circuit with a copy of
the divider that lacks its first unit (tests/cases/). Its figures are in the
table below (schematic, `signoff sim signoff/mikap.toml divider_open
--corner` at each corner). With vref open instead, the broken_loop bench at
fast_hot now peaks at 8.59 V (runs/regulation_vref_open.txt).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Peak vpgm (at most 9.0 V)
     - 8.23 V
     - 8.00 V
     - 8.60 V
   * - Largest MIM voltage (at most 5.0 V)
     - 4.23 V
     - 4.07 V
     - 4.39 V
   * - Largest pump diode voltage (at most 11 V)
     - 4.27 V
     - 4.10 V
     - 4.44 V
   * - Largest drain voltage on vpgm (at most 10.5 V)
     - 8.23 V
     - 8.00 V
     - 8.60 V

4.4 Three-stage comparator read above after enable
--------------------------------------------------

The first regulation runs with the three-stage comparator ended in
cal_error at every corner, with vpgm near ground. After enable the middle
stage's output (out2) sat at ground until the bias came up, which turned the
last stage's input pair fully on and read above, and the reached latch set.
Holding o2 at vcc while disabled (section 4.1) no longer helps, because o2
is now the output of a pair. It also cost current: with the tails off, the
pull-up on o2 fed about 100 uA back through the last pair into its mirror
diode, and the regulator bench printed 107 uA of off current at tt.

The fix takes the pull-up out and gates above with a bias-ready signal. A
small leg of the bias charges a 50 fF capacitor, held at ground while
disabled, and above stays low until it crosses an inverter, about 300 to
400 ns after enable. The leg follows the bias, so the hold is longest where
the bias is slowest. The regulator bench's off current went back to 6 nA
at tt.

4.5 vref at 0 V reached ready
-----------------------------

With vref held at 0 V, the broken_loop bench at fast_hot raised ready with
vpgm near 1.0 V and no cal_error (schematic, on the loop of section 4.2 with
the three-cycle precheck). The logic catches this case in its precheck,
which holds code 0 after pump_en and fails when reached is already set,
since a comparator on a 0 V reference says above at once. The bias-ready
hold of section 4.4 keeps above low for 300 to 400 ns after enable, longer
than the three cycles, so reached was first seen low and the broken
reference passed every trial. Without the hold, the start-up glitch of the
last stage ends 130 to 230 ns after enable (fast_hot to slow_cold), about as
long as the bias takes to come up through its 1 MOhm, so the hold stays.

The fix lengthens the precheck to ten cycles (PRECHECK_CYCLES in
mikap_cal). The check then falls 1.0 us after pump_en, past the hold, the
latch and the two-flop synchroniser, while code 0 cannot bring vpgm near the
trip point in that time. The broken_loop bench at fast_hot with vref at 0 V
then ended in cal_error with pump_en low, ready never rose and vpgm peaked
at 1.00 V (extracted core, runs/regulation_vref_zero.txt). The precheck adds
0.7 us to every calibration.


4.6 Tapped divider led the regulation ramp
------------------------------------------

The divider now has five taps for the levels of the modes, on a string of
385 equal res_high_po units of about 1.55 kOhm (598 kOhm). The taps sit 92,
68, 66, 65 and 56 units from ground, for 5.02, 6.79, 7.00, 7.11 and 8.25 V
with vref at 1.2 V, and a one-hot decode on vcc closes one NMOS switch
between its tap and the comparator's input. Each unit is a tenth of the
length of the earlier ones, but its kit parasitic to substrate keeps about
4.2 um of head length, so the string carries about 2.2 fF a unit, 0.85 pF in
all against 0.48 pF before.

The first ladder of speed-up capacitors was sized so that every held node
(tap56, tap66 and tap92) carried its share of the steady ramp current of
all those loads. The regulator bench at tt (schematic, `signoff sim
signoff/mikap.toml regulator --corner tt --samples 0`) then printed
latencies of -10 ns and -9.1 ns on the 2.2 mV/ns rising and falling ramps,
so fb led vpgm, and signoff fails a row that meets its maximum only by
being negative. A ladder sized for none of the string's current lagged by
13.5 to 15.6 ns at every tap. The string between held nodes acts as a
distributed line, so no lumped ladder matches it at every rate.

The fix holds the span above tap92 at two more nodes (s190 and s288), so
that its poly no longer outweighs a single capacitor's share, and sizes
the ladder for a fifth of the string's current
(scripts/divider_netlist.py, which writes the divider). The table gives the
ramp latencies of the regulator bench at each corner (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Tap, falling and rising ramp
     - tt
     - slow_cold
     - fast_hot
   * - tap66, level 00
     - 10.2, 6.4 ns
     - 13.1, 10.4 ns
     - 9.8, 6.7 ns
   * - tap56, level 10
     - 8.6, 8.8 ns
     - 13.2, 9.4 ns
     - 8.1, 5.8 ns
   * - tap68, level 11
     - 9.6, 5.7 ns
     - 9.7, 10.2 ns
     - 9.1, 6.5 ns
   * - tap65, trial
     - 9.4, 5.6 ns
     - 12.2, 10.0 ns
     - 8.8, 6.2 ns
   * - tap92, level 01
     - 10.6, 10.9 ns
     - 14.8, 11.0 ns
     - 10.2, 7.0 ns

tap65 and tap68 are not held by a capacitor of their own and follow tap66
through one and two units, as their rows show. At the five crossings the
ramp latencies at every tap stay within 6.0 to 11.8 ns
(runs/crossings/regulator.txt). The ladder takes about 8,300 um2 of MIM
against 1,700 um2 before, most of it in the 6.2 pF between tap56 and tap66,
whose span is only 10 units.

The divider's mismatch sigma at tap66 rose from 8.1 to 11.4 mV at vpgm
(30 samples at each corner, schematic), within the 20 mV of
divider_vpgm_error. Every tap's level stays within 1% over the same
samples, but tap68 sits 0.63% above 6.75 V, and its highest sample reached
6.812 V against 6.8175 V. A string of 455 units, with taps at 109, 81, 78,
77 and 66, would place every level within 0.28%.

With level 00 and trial low, the regulation bench at tt (extracted pump
core, `signoff sim signoff/mikap.toml regulation --corner tt`) locked code 4
and printed an average vpgm of 6.979 V, 102.5 mV of ripple and a ready time
of 9.52 us, against 6.978 V, 99.7 mV and 9.52 us before the divider was
tapped. The ripple now misses the 100 mV stretch goal at tt. The run took
17 min 39 s of one core.

4.7 Overvoltage capacitor over its rating at level 10
-----------------------------------------------------

The overvoltage sense gained a second tap for level 10 on a string of 60
units, with sense 10 units up for the other levels and sense_peak 9 units
up, so the trip at level 10 is 10/9 of the other. Two NMOS switches in
series pass sense_peak to the detector's gate while level is 10, and two in
parallel pass sense otherwise. The overvoltage peak bench, with divider unit
1 open and level 10, printed 5.13 V across the top capacitor of the sense
string at a peak of 9.73 V at fast_hot (schematic). That capacitor spanned
the upper half of the string, and on a fast rise it held more than its half.
Its lower node now sits 36 units up, so it holds 0.4 of vpgm, and the bench
printed 4.72 V at most, on the divider's top pair, at the same corner.

The bench runs the regulator with the open divider of tests/cases on a
stand-in for the pump at code 15, an open-circuit 13.8 V behind
4/(120 MHz 4.46 pF) that stops 15 ns after over rises. At level 00 it peaks
at 8.63, 8.54 and 8.86 V at tt, slow_cold and fast_hot, so it is the harder
case: the whole-circuit divider_open bench peaked at 8.23 and 8.00 V at tt
and slow_cold before the divider was tapped (section 4.3), and at 8.65 V at
fast_hot with the tapped divider (extracted pump core, `signoff sim
signoff/mikap.toml divider_open --corner fast_hot`), where its largest MIM
voltage was 4.26 V. At level 10 it peaks at 9.46, 9.35 and 9.72 V, within the
9.8 V at which the divider's top pair reaches 5.0 V.

4.8 Overvoltage trips low at the low-supply, high-sheet crossing
----------------------------------------------------------------

At ff, 3.0 V and 90 C with high sheet resistance and low MIM capacitance
the overvoltage sense trips at 7.48 V at level 00 and 8.32 V at level 10
(schematic, runs/crossings/regulator.txt), under the 7.8 V and 8.55 V of
overvoltage_trip and overvoltage_trip_peak. The detector's load current
comes from vcc through poly, so the low supply and the high sheet both
lower it, while ff at 90 C lowers the detector's threshold, and the trip
follows the detector's gate-source voltage at that current. The sign-off
corners span 7.94 to 8.47 V and 8.82 to 9.41 V. At that crossing the level
00 trip still stands 0.48 V above regulation, and the level-10 trip 0.07 V
above the 8.25 V peak, where it can stop the clock on the peak's overshoot
before the comparator does. Both stand on the pending list. A detector
whose current does not follow vcc and the sheet is not built.

5. Layout
=========

5.1 Floorplan
-------------

The pump core is drawn by a Magic script from the kit's device generators
(nfet and pfet_g5v0d10v5, cap_mim_m3_1, diode_pw2nd_11v0) and wired with
straight metal. `make gds` runs it in batch and writes
build/gds/pump_core.gds. Branch a lies left of the vertical axis and branch b
is its mirror image. Each branch holds, from the axis outwards, its five
diodes in one column, its 26 capacitor units in seven rows and a column of
drivers. The picture in doc/pump_core_layout.png is drawn from the GDS by
`make layout-png`.

The capacitor rows of each branch are listed below, from the bottom. Every
upper unit sits directly above its lower unit.

===  =====  =========  ============
Row  Units  Top plate  Bottom plate
===  =====  =========  ============
0    2      a1         plate_a1
1    4      am2        plate_a2
2    4      a2         am2
3    4      am3        plate_a3
4    4      a3         am3
5    4      am4        plate_a4
6    4      a4         am4
===  =====  =========  ============

The units are 22.2 um square at a pitch of 24.6 um in a row and 24.8 um
between rows. The bottom plates of a row form one m3 sheet with a 1.0 um bus
under it, which runs out to the final driver for a plate row and stays within
the array for a middle node. Each lower unit reaches the middle-node bus above
it through an m4 tab and a via3 array, and the top plates of the upper units
join an m4 bus that runs to the diode column.

5.2 Devices
-----------

The drivers are drawn as fingers of 0.5 um length, as listed below. Each
device has its own guard ring, tied to gnd for an nfet and to vcc for a pfet,
and these rings are the substrate and well taps of the core.

=============  ============  ============
Stage          nfet          pfet
=============  ============  ============
Pre-driver 1   1 x 1.5 um    1 x 4 um
Pre-driver 2   1 x 4.5 um    3 x 4 um
Pre-driver 3   3 x 4 um      8 x 4 um
Final driver   6 x 4 um      15 x 4 um
=============  ============  ============

Each diode is a 5 um square of n+ (area 25 um2, perimeter 20 um) in its own
p-well with a p+ ring, inside a 13 um square of deep n-well with its n-well
ring. The anode net enters at the n-well ring, and local interconnect on
both sides carries it on to the p+ ring, so the deep n-well sits at the anode
and a wrong well tie shows in LVS (section 2.7). The two diode columns are 19.3 um
apart and the diodes of a column at least 19.6 um, which keeps the deep
n-wells 6.3 um apart or more. The last diode of each branch sits under the
top bus, which drops to it in m4.

5.3 Wiring
----------

The layers carry the nets as follows.

=========  ==========================================================
Layer      Nets
=========  ==========================================================
met1       gate bars, guard-ring ties, clk_a and clk_b buses
met2       drain bars, pre-driver nets, gnd rails, diode chain, vin,
           vpgm
met3       vcc rails, bottom plates, plate and middle-node buses
met4       top plates and tabs, pump-node buses
=========  ==========================================================

Within an inverter the gates are joined by one met1 bar under the diffusion,
the drains by one met2 bar, and each source rises in met1 to its own guard
ring. Each pre-driver stage feeds the one above it, so no vertical net of a
chain crosses another stage's output. Every port is labelled on metal in the
top cell, as are a1 to a4, b1 to b4, am2 to am4, bm2 to bm4 and the eight
plate nets, which the benches probe.

5.4 Simulated netlist
---------------------

The netlist that is simulated is made by `make extracted`. It takes Magic's
capacitance-only extraction through `signoff extract`, with net names from
the schematic, and rewrites each pump diode for ngspice 45 (section 2.3).
The changes are listed below.

====================  =====================================================
Item                  Change
====================  =====================================================
Diode perimeter       perim=0, sidewall as a linear capacitor across the
                      diode: 20 um times the card's cjsw (1.70408 fF), scale
                      set to the card's corner factor, tc1 to its ctp
Diode resistance      rs_int=981 added, as in the schematic, because Magic
                      writes area and perimeter only
Transistor fingers    one instance for the fingers of each drawn transistor,
                      w the total width, nf the finger count, ad, as, pd and
                      ps summed
Everything else       as Magic extracted it
====================  =====================================================

signoff compares this netlist with the schematic, matching each diode by its
area, and requires it to hold at least half of Magic's capacitance. Magic
extracts 4065 fF of wiring (`signoff run signoff/pump_core.toml`). Of that, about 47 fF between the two plates of every capacitor unit
is the m4 top plate over the m3 bottom plate across the capacitor's own
area, which the kit's MIM model already counts. It is kept, so the stage
capacitance reads about 4.7% high.

5.5 Planted fault
-----------------

The layout fault ties the n-well ring of the stage-2 diode of branch a (xda2)
to its cathode, a3, through a contact on the top of the ring, while the ring
still carries the anode, a2. LVS reports 9 diodes in the layout against 10 in
the schematic and 39 nets against 40. It is run by `signoff run
signoff/pump_core.toml`, which applies the patch to a copy and rebuilds the
GDS with `make gds`.

5.6 Results
-----------

The drawn core's own sign-off, `signoff run signoff/pump_core.toml`, ended
SIGNOFF PASS with the results below.

==========================  ===================================================
Check                       Result
==========================  ===================================================
DRC                         no violation in the kit's KLayout deck or in
                            Magic's full rules
LVS                         102 devices and 6 ports match
Wiring                      4065 fF (capacitance only)
Area                        58,796 um2 (312.7 x 188.1 um), against the 0.04 mm2
                            of the architecture's budget
Planted fault               caught by LVS
==========================  ===================================================

The locked row pump_headroom holds at every corner on the extracted core, as
listed below (pump bench, 152 uA into 50 pF, two-phase clock at 70 MHz).

=========  ========  =====================================
Corner     vpgm      Schematic with estimated loads
=========  ========  =====================================
tt         10.725 V  10.96 V
slow_cold  8.753 V   not run
fast_hot   12.803 V  not run
=========  ========  =====================================

The schematic figure is the pump bench at tt on the schematic of the revision
before the drawn core (`signoff sim signoff/mikap.toml pump --corner tt
--schematic` there). The extracted core draws 1.79 mA against 1.52 mA, and
each clock input now loads the clock buffers with 95 fF against 18 fF,
mostly the two clock buses that run across the core.

The whole circuit was then simulated on the extracted core with every other
block from its schematic, by `signoff sim signoff/mikap.toml regulation
--corner CORNER` and the same for disable. The figures are listed below, each
with the schematic's from the README's table of results.

=====================  ==================  ==================  ==================
Figure                 tt                  slow_cold           fast_hot
=====================  ==================  ==================  ==================
vpgm average           6.984 V (6.992)     6.978 V (6.982)     6.975 V (6.977)
Ripple                 153.8 mV (122.3)    154.8 mV (190.4)    199.4 mV (202.8)
Ready after enable     8.72 us (10.52)     9.12 us (9.12)      8.62 us (8.62)
Supply current         0.873 mA (0.817)    0.956 mA (0.863)    0.836 mA (0.797)
Code locked            4 (5)               7 (8)               2 (2)
Regulation MIM stress  3.31 V (3.31)       3.05 V (3.05)       3.61 V (3.61)
Regulation diode       4.38 V (4.58)       4.09 V (4.19)       4.64 V (4.89)
Discharge time         0.994 us (0.992)    1.005 us (1.004)    1.013 us (1.011)
Off current                                                    0.023 uA (0.020)
Disable MIM stress     3.31 V (3.31)       3.02 V (3.02)       3.61 V (3.62)
Disable diode          4.20 V (4.18)       5.66 V (5.67)       3.93 V (4.22)
=====================  ==================  ==================  ==================

Every row holds on the extracted core. The calibration locked one code lower
than on the schematic at tt and slow_cold, and the ripple follows the code:
the schematic locked 4 at tt as well before its MIM units were written as
separate instances, with 153 mV of ripple. The ripple at fast_hot meets its
200 mV row by 0.6 mV, less than the spread between numerical solutions of
the same circuit, so the fix of section 4.2 is still needed. A regulation
run took 12 to 17 minutes of one core, against about 6 minutes on the
schematic. These runs are of the layout as committed in 5efdac4.

The area is 47% over its budget. The 52 capacitor units take 0.032 mm2 at
their pitch, the rows are spaced for capm.11 (section 2.5), the two diode
columns keep their deep n-wells 6.3 um apart, and each driver column is
40 um wide over most of the height. A staggered single diode column and
drivers placed in the array's empty corner would recover part of it, and
are not drawn.

5.7 Diode resistance written as one number
------------------------------------------

The netlist script wrote rs_int=981 on every pump diode, which is right for
a diode of another area only if the card scales the series resistance with
the area. It does. The card sets the diode's rs to rs_int, and ngspice
divides rs by the instance's area, so rs_int is a resistance times an area
(981 Ohm um2, 39.24 Ohm at 25 um2). An operating point of the card at 27 C
with 10 mA into 25 um2 and 40 mA into 100 um2, each beside a copy with
rs_int=1e-9 at the same current, read 39.24 and 9.81 Ohm of series
resistance.

The script now takes the resistance times area from the schematic's
diodes, which must all agree, and writes on each extracted diode the rs_int
that gives that product over the diode's own area. Under the card's scaling
that is 981 at any area, so a diode drawn at another size keeps the
schematic's resistance per area. The script also stops on a diode line
whose area or perimeter is missing or is not a number, where it used to
take a missing perimeter as 0. With every diode at 25 um2, `make extracted`
wrote the same netlist as before, byte for byte. The cases are in
tests/model/test_pump_core_netlist.py.

6. Model
========

6.1 Pump law and its fit
------------------------

The model (model/mikap_model.py) holds the Dickson law with the stage
parasitics of Dickson's own analysis. The parasitic capacitance at each pump
node divides the plate swing by alpha and also stores charge, so

  Vpgm = Vin + N (alpha vcc - V_drive) - (N+1) Vd - N alpha I / (f C)

with Vd = Vd(100 uA) + r_d (I - 100 uA) for each diode. C is the stage
capacitance of both branches, taken from the MIM units of the netlist as
the harmonic mean of the four stages. The value of one unit at the corner
is measured in the same run on a spare unit of the same size driven by a
ramp. Vin and V_drive are read from the run. The
law is linear in its three unknowns, so alpha, Vd at 100 uA and r_d come
from a least-squares fit of four points at which vpgm is held by a source
(80 and 160 uA at 8.0 and 6.8 V, the clock placed from a rough law). Each
point starts from the steady state that the rough law gives and averages the
output current over 5 cycles after 10 (model/pump_bench.py, 4.7 s of one
core at slow_cold).

The table lists the fit at each corner, from `signoff sim
signoff/mikap.toml model --corner CORNER` on the extracted pump core with
the enable switch from its schematic.

==================================  =========  =========  =========
Figure                              tt         slow_cold  fast_hot
==================================  =========  =========  =========
C (MIM area at the corner)          3.996 pF   3.526 pF   4.494 pF
alpha                               0.880      0.855      0.899
Vd at 100 uA                        0.415 V    0.454 V    0.337 V
r_d                                 221 Ohm    217 Ohm    240 Ohm
Vin drop                            28 mV      25 mV      34 mV
V_drive                             2 mV       2 mV       2 mV
Open-circuit vpgm at 100 uA         12.80 V    10.95 V    14.81 V
Largest residual of the fit         0.35 mV    0.33 mV    3.2 mV
==================================  =========  =========  =========

The circuit departs from the ideal equation (N+1) vcc - N I / (f C) mainly
in its open-circuit voltage, which is 3.7 V (tt), 4.1 V (slow_cold) and
3.2 V (fast_hot) lower. The parasitics take 10 to 15% of the swing from
each of the four pumping nodes, and the five diodes drop 1.7 to 2.3 V. The
output resistance is lower than N / (f C) by alpha, because the same
parasitics hold charge, and the diodes add about 1.1 kOhm. Note that the
split between alpha and Vd rests on C from the MIM area: any charge that the
stage loses in a half period shows as a lower alpha and a lower Vd.

6.2 Agreement with the transistors
----------------------------------

The model bench (scripts/model_bench.py) compares the model with the
transistor chain at the calibrated code and the next code up, at 100 uA
into 50 pF with no regulation. The chain is the oscillator, the clock
buffers, the enable switch and the extracted pump core, driven through
logic buffers. vpgm starts at the model's value and settles with a time
constant of 1 to 3 us, so the settled value is extrapolated from the
last three of four windows (section 6.8). The oscillator, comparator, divider and replica
figures come from the sample decks of the population bench
(model/block_bench.py), run at the corner without mismatch. The table lists
each run. The ideal column is the equation above with Vd = 0 and alpha = 1
at the same C and frequency.

===========  ====  ==========  ==========  ===========  ==========
Corner       Code  Model       Chain       Error        Ideal
===========  ====  ==========  ==========  ===========  ==========
tt           4     8.925 V     8.898 V     27 mV        12.09 V
tt           5     9.399 V     9.363 V     35 mV        12.63 V
slow_cold    7     8.089 V     8.074 V     15 mV        11.65 V
slow_cold    8     8.429 V     8.410 V     20 mV        12.06 V
fast_hot     1     9.762 V     9.735 V     27 mV        12.37 V
fast_hot     2     10.366 V    10.327 V    39 mV        13.05 V
===========  ====  ==========  ==========  ===========  ==========

model_agreement therefore reads 35.4 mV at tt, 19.6 mV at slow_cold and
39.4 mV at fast_hot against 250 mV. The last two windows of each chain run
differ by 28 to 36 mV. An earlier revision applied the load from the start,
so vpgm dipped while the ring started and settled from below, and it
extrapolated to the same vpgm within 1 mV at every code. The
model calibrates the codes that the whole-circuit runs locked (4 at tt, 7
at slow_cold), with ready at 9.55 and 9.75 us against 9.52 and 9.82 us.
At fast_hot it locks code 1 against the transistors' 2, because code 1 falls
short of the replica and divider by only 0.11 uA in the model (section 6.5).

6.3 Ripple
----------

The ripple law adds the packet of one edge, I / (2 f Cload) with I the
pump's current at the upper trip, the droop over the loop delay (the falling
latency of the comparator on the 2.2 mV/ns ramp and half a period for the
edge), the overshoot over the rising latency and the hysteresis. The law is
a bound, because the packet and the droop peak at different times. The
macro (time-stepped, packets at the gated edges) gives the ripple that the
model expects. The table compares both with the regulation bench on the
extracted core (Mikap README, section 2.1).

=====================  =========  =========  =========
Ripple at 100 uA       tt         slow_cold  fast_hot
=====================  =========  =========  =========
Law (model)            159.7 mV   122.5 mV   213.3 mV
Packet term            65.2 mV    40.3 mV    96.8 mV
Droop term             71.4 mV    55.2 mV    94.2 mV
Macro (model)          113.7 mV   72.5 mV    153.9 mV
Regulation, extracted  99.7 mV    95.2 mV    142.9 mV
=====================  =========  =========  =========

6.4 Comparator noise
--------------------

The noise is an estimate from .noise (model/noise_bench.py). The regulator
with its divider and overvoltage string is biased 3 mV under the lower trip
at vpgm, so above is low and the first stage is within a few mV of balance.
The estimate is the first stage's differential output noise from 1 kHz to
10 GHz, divided by its gain from vpgm. The later stages are left out,
because their noise reaches vpgm divided by the first stage's gain. ngspice
reads nan for three or four fully-on switches (the comparator's bias
enable, an inverter of the bias-ready gate, the overvoltage enable and, at
slow_cold, a pull-down of the output gate), and those are left out of the
root sum and counted. The divider's res_high_po units do
show their thermal noise in this run.

The table comes from an earlier revision, with the single-tap divider and
the first overvoltage string that dee7211 replaced. Its rms figures were
written at 2634a3d and its count of switches at 6f68dd3, from model bench
runs on the model branch. The fresh-clone run of 49db766 gave the figures
in the Mikap datasheet, section 7.4.

===============================  =========  =========  =========
Estimate from .noise             tt         slow_cold  fast_hot
===============================  =========  =========  =========
Noise at vpgm, rms               1.07 mV    1.04 mV    1.17 mV
Divider resistors' share, rms    0.33 mV    0.33 mV    0.35 mV
Gain from vpgm to the stage      1.60       1.47       1.58
Switches left out                3          4          3
===============================  =========  =========  =========

Six times the rms noise stays within the 20 mV hysteresis at vpgm, which
is the project's row model_noise (at most 3.3 mV).

6.5 Code just short of the replica
----------------------------------

At slow_cold the replica exceeds the fuse by only 12 uA at 7.0 V, so a code
just short of the replica loses vpgm slowly, and an overshoot left by the
code-15 recharge could carry such a code through its window. In the model
it does not. The overshoot ends while above is high, and the clock is gated
then, so vpgm falls at the full replica and divider current (about 2.5 V/us)
and is back under the lower trip within about 0.1 us, long before the
8-cycle hold ends. The trial code then climbs from below the lower trip,
and it can only set reached by lifting vpgm over the upper trip on its own.
At slow_cold code 6, short by 4.9 uA, peaked at 6.951 V while reached was
free, 58 mV under the upper trip, and failed. A code much closer to holding
can still pass, but by another path. It does not settle at its pump-law
output but runs in a limit cycle of whole packets, and a peak of that cycle
crosses the upper trip inside the window. The model bench runs the
calibration with the replica set so that the calibrated code falls short by
0.25 to 20 uA in steps of 0.25 uA, and prints the largest shortfall at which
that code is still locked. The table lists the result.

=====================================  ==========  ==========  ==========
Figure (model)                         tt          slow_cold   fast_hot
=====================================  ==========  ==========  ==========
Replica above the fuse at 7.0 V        23.5 uA     12.3 uA     37.3 uA
Largest shortfall that still passes    2.0 uA      0.25 uA     4.25 uA
Lowest vpgm at 100 uA after ready      6.915 V     6.948 V     6.899 V
=====================================  ==========  ==========  ==========

The shortfall that passes grows with the packet, which is 40 mV at
slow_cold, 65 mV at tt and 97 mV at fast_hot. At every corner it stays far
inside the margin by which the replica exceeds the fuse (0.25 against
12.3 uA at slow_cold), so a code locked this way still holds the fuse.

6.6 Trim word
-------------

The model programs a 32-bit trim word at the locked code, one 100 uA pulse
of 3 us a bit (the zap pulse of 1 to 3 us in section II of Self-adjusting
Fast Trim and Trim Verification Solution for Hi-sensitive Integrated Sensor
Circuit), with the load off for 1 us between bits, so a word takes 128 us.
vpgm stayed between 6.913 and 7.045 V at tt, 6.942 and 7.021 V at
slow_cold, and 6.902 and 7.072 V at fast_hot over every pulse (model, rows
trim_word_vpgm_min and trim_word_vpgm_max).

6.7 Run time and planted fault
------------------------------

A model bench run took 4 min 46 s at tt, 5 min 44 s at slow_cold and
4 min 20 s at fast_hot of one core. At slow_cold the two chain runs took
5 min 6 s, the block decks 28 s, and the pump fit and the noise run 5 s
together.

The planted fault replica_length_typo types the replica's resistor 181 um
long instead of 118 um. The replica then draws 74 uA at slow_cold, the
calibration locks code 4, which holds the replica but not the fuse, and
the model's vpgm at 100 uA falls to 6.34 V, so model_vpgm_min fails there
(`signoff sim` on a patched copy of this revision). At fast_hot the replica draws 90 uA,
code 0 still holds the fuse, and the row holds.

6.8 Extrapolated chain figure with no error stated
--------------------------------------------------

The chain's figure was extrapolated from three window averages 1.5 us apart,
whose last two differed by 28 to 36 mV, as much as the model's 15 to 39 mV
disagreement with it, and no figure said how far the extrapolation could be
off. Running the chain until two windows agree within 10 mV would have
taken several microseconds more of the whole chain at each of the two codes
and three corners. The chain now averages four contiguous windows of 1 us
from 1.9 us to 5.9 us, within the same 6 us run. The last three give the
settled value and the first three a second one by the same extrapolation,
and their difference is printed for each code (codeN_extrapolation_error_mv)
and as their largest (chain_error_mv) beside unregulated_error_mv. A settling
with one time constant gives the same value from both triples, and a slower
tail under a faster one shows as a difference (tests/model/test_benches.py).

The table gives the runs of `signoff sim signoff/mikap.toml model --corner
CORNER` on this revision (model against the extracted pump core and
schematic blocks).

=========  ====  ======  =========  ============  =============  ==============
Corner     Code  Model   Chain      Agreement     Last windows   Extrapolation
                                                  apart          error
=========  ====  ======  =========  ============  =============  ==============
tt         4     8.925   8.897 V    27.5 mV       17.3 mV        2.5 mV
tt         5     9.399   9.363 V    35.4 mV       16.8 mV        0.4 mV
slow_cold  7     8.089   8.074 V    14.3 mV       13.4 mV        1.3 mV
slow_cold  8     8.429   8.409 V    20.1 mV       11.6 mV        0.8 mV
fast_hot   1     9.762   9.739 V    23.7 mV       16.8 mV        2.2 mV
fast_hot   2     10.366  10.326 V   39.9 mV       18.4 mV        0.8 mV
=========  ====  ======  =========  ============  =============  ==============

model_agreement reads 35.4 mV at tt, 20.1 mV at slow_cold and 39.9 mV at
fast_hot, within 0.5 mV of the three-window figures of section 6.2, and the
extrapolation's error is at most 2.5 mV, a fifteenth of the agreement or
less. The row model_chain_error of the project's own holds it to 10 mV. The
chain still runs for 6 us, and the model bench took 238 s of CPU at tt,
290 s at slow_cold and 214 s at fast_hot.

6.9 Replica margin with the trial level
---------------------------------------

With the trials at the 7.1 V tap (section 1.7), a code passes only if it
holds the replica and the divider at 7.1 V less half a packet, so at the
7.0 V trip it supplies more than the replica, not less. The model bench
now runs the calibration with the replica moved so that the locked code
falls short of it by -20 to 20 uA in steps of 0.25 uA, and prints the
largest shortfall that still locks it (a negative figure is a surplus that
the code needs). The row replica_margin_net of the project's own holds the
replica's margin over the fuse less that shortfall above zero at every
corner. In `signoff sim signoff/mikap.toml model` runs, the net margin was
18.0 uA at slow_cold (on 02de90e, before the tapped divider was merged) and
37.5 uA at fast_hot (on 49db766).

runs/trial_level_crossing.txt keeps the case of the review at ff, 90 C with
high sheet resistance, where the replica draws 103.0 to 103.1 uA. The same
model parameters (the model bench at that crossing, at 3.0 V and at 3.6 V)
were calibrated by the model before and after the trial level, for the
nominal part and for a part whose f(1) is 3% low. At both supplies the lock
is well above code 1 (codes 7 and 4 before, 8 and 4 after), so a slow
code 1 changes nothing there. The margin that counts moved as the table
shows.

=========================================  ==============  ==============
Figure (model)                             ff, 3.0 V       ff, 3.6 V
=========================================  ==============  ==============
Replica over the fuse                      2.99 uA         3.12 uA
Largest passing shortfall, 7.0 V trials    +1.25 uA        +2.00 uA
Largest passing shortfall, trial level     -4.25 uA        -0.75 uA
Net margin, 7.0 V trials                   1.74 uA         1.12 uA
Net margin, trial level                    7.24 uA         3.87 uA
=========================================  ==============  ==============

The planted fault replica_length_typo, with the trial level, takes the
replica to 74 uA at slow_cold, and the row replica_margin_net reads
-22.8 uA there beside model_vpgm_min at 6.35 V (`signoff sim` of the model
bench at slow_cold on a patched copy of 49db766).

6.10 Trim word with the shaped pulse
------------------------------------

The model's second word record programs 32 bits as the trim platform of
the regulation bench does: one zap a bit with width 20, 1 us at 7.0 V
after the pulse returns, then verify, read for 1.5 us at 20 uA, and back to
7.0 V. The fuse draws 100 uA while fire is high and while ready is high at
level 00. The record stops at a bit that times out or raises cal_error, and
the row shaped_word_bits asks for all 32. Rows of the project's own at
slow_cold and fast_hot hold the peak, the plateau, the verify level and the
7.0 V phases to the bounds of the regulation bench's mode rows. A word took
about 360 us of model time at the crossings of section 6.9, about 11 us a
bit, and 1.3 s of CPU.

7. Population
=============

7.1 Sample decks
----------------

The population row needs each mismatch sample's own comparator trips and
latency, divider current, replica current and oscillator frequency at every
code, with the draws that the whole circuit gets at the same seed. ngspice
draws mismatch in the order of the instances, so model/block_bench.py reads
the instance list of the whole-circuit benches (the eight
sky130_fd_sc_hd__buf_2 pin drivers, then the children of mikap in their
order) and places the same subcircuits at the top level in the same order.
A block's draws depend only on the instances ahead of it, so each deck
holds a prefix of that list, with any load that it needs placed after the
prefix. A new or missing instance in mikap stops the deck generator, and a
moved one moves the decks with it.

The table below lists the three decks that each sample runs.

===================  =========================  =========================================
Deck                 Instances                  Figures
===================  =========================  =========================================
regulator            drivers, regulator         trips on 50 mV/us ramps, latency on 240 mV
                                                ramps at 2.2 mV/ns, divider current at 7.0 V
oscillator           drivers to clock buffers   frequency at each code, clock gate held shut
operating point      all                        replica current at 7.0 V, draw check figures
===================  =========================  =========================================

Each oscillator code runs from its own operating point, with the bias
already settled and the ring kicked by an initial condition on its first
node. The period from the second to the third rising edge of osc is timed.
At seed 1 and slow_cold it lies within 0.05% of the fourth and fifth
periods at codes 15, 7 and 0, and the window of each code is sized from the
period of the code above it. With 300 steps a window the frequency reads
0.25% low at code 15 and within 0.01% at code 0 against a run with 2000
steps a window.

7.2 Sample deck too slow as one deck
------------------------------------

The first sample deck held every block in one circuit (2337 equations) and
ran the regulator ramps and the sixteen codes in it. It took 199 s of one
core a sample at slow_cold, because the idle pump core, enable switch and
replica were evaluated at every step of the ring. The deck was split into
the three prefix decks above, the regulator ramps were shortened to
6.85 to 7.20 V at 50 mV/us, and the code windows were cut to about 3.6
periods. A sample now takes about 28 s of one core (section 7.4).

7.3 Draw-order check
--------------------

scripts/draw_check.py builds the operating point deck and a deck made from
benches/whole_circuit.inc itself, with the logic's outputs replaced by
sources and vpgm held at 7.0 V through 10 Ohm, and compares at two seeds a
figure from the start, the middle and the end of the instance list. vcc is
held through 1 uOhm in both, so the ring and clock buffer states cannot
move the bias. The table gives the figures of
`python3 scripts/draw_check.py HEADER NETLIST DIR 1 2` at slow_cold
(schematic blocks, extracted pump core) from an earlier revision, on the
population branch at b450af7, whose decks and draw check are those of
61fe944, with the single-tap divider. After the five-tap divider and the
new level shifters of dee7211 the check was run again and agreed at both
seeds (Mikap design review, section 6), and the figures of that run were
not recorded. The worst sample's seed check in the fresh-clone run of
49db766 compares the divider ratio at seed 21 in the same way (Mikap
datasheet, section 6.2).

====  =====================  ==============  ==============
Seed  Figure                 Sample deck     Whole circuit
====  =====================  ==============  ==============
1     fb / vpgm              0.1716304173    0.1716304173
1     ref at code 15         1.116463147 V   1.116463147 V
1     replica sink / vpgm    0.008771167     0.008771162
2     fb / vpgm              0.1713765618    0.1713765618
2     ref at code 15         1.123944986 V   1.123944986 V
2     replica sink / vpgm    0.008710982     0.008710977
====  =====================  ==============  ==============

The divider ratio and the oscillator bias agree to every printed digit. The
replica figure differs by 6 parts in 10^7 because vpgm sits 1.1 mV lower
in the whole circuit, which also feeds the divider, while the two seeds
differ by 0.7%.

7.4 Cost of a sample
--------------------

The table gives the CPU time of one sample at slow_cold, from the runs of
`signoff sim signoff/mikap.toml population --corner slow_cold --samples 3`
(seeds 1 to 3) and, for the split between the decks, a run of the decks
alone at seed 1.

================================  ===============
Part                              CPU of one core
================================  ===============
regulator deck                    1.2 to 1.7 s
oscillator deck (16 codes)        19.1 s
operating point deck              1.5 s
pump fit (model/pump_bench.py)    about 4.5 s
Whole sample                      27.6 to 28.7 s
================================  ===============

The oscillator deck sets the cost. Halving its steps saved only 14% of its
time, because each code solves its own operating point, and moved the
frequencies by up to 0.8%, so 300 steps a window were kept. The population
row therefore costs about 5,600 s of one core (200 samples), and the
worst_sample bench as much again for its screening, which runs in 4
single-threaded workers, plus its whole-circuit run. While working, the
environment variable WORST_SAMPLE_SEEDS sets a smaller count of seeds for
the screening.

7.5 Noise deck at another sample's trip
---------------------------------------

The population first called the noise characterisation of the model bench
with the sample's lower trip, and seed 1 stopped with "above is high at the
noise operating point". The noise deck places its instances in an order of
its own, so at the same seed its comparator gets other draws and another
trip, and a vpgm 3 mV under this sample's trip can lie above it. The
calibration takes no noise figure, so the population makes no noise run and
its parameters carry no noise estimate.

7.6 Seed check beside the logic
-------------------------------

The whole-circuit deck of worst_sample first held vpgm at 7.0 V through
10 Ohm for an operating point that read the divider ratio, then opened that
source and ran the transient. Icarus in d_cosim cannot run a second
analysis ("This VVP simulation has already run and can not be reused"), so
the logic took no inputs in the transient. The ratio is now read from a deck
of its own with the same seed lines, header and instances, the logic's
outputs replaced by sources, and the run stops unless it equals the
screened sample's ratio. The transient itself prints the average of fb over
vpgm and of the oscillator bias after ready, which follow the draws only
approximately, next to the screened figures.

7.7 Population at slow_cold
---------------------------

The worst_sample bench screened seeds 1 to 200 at slow_cold with the
population's computation (`signoff sim signoff/mikap.toml worst_sample
--corner slow_cold` on 1a57b8d, on 3 cores of this machine, extracted pump
core and schematic blocks, figures from the model). The population bench
itself was run for seeds 1 to 3 and 1 to 40 on the same code, and printed the same figures as the
screening for each of those seeds. The table sums up the 200 samples.

==================================  ===========================================
Figure                              200 samples
==================================  ===========================================
Calibrated                          200
Locked code                         4 (1), 5 (3), 6 (42), 7 (114), 8 (36), 9 (4)
Lowest vpgm after ready (model)     6.8937 V (seed 102) to 6.9917 V
Mean and sigma of that figure       6.9414 V, 18.8 mV
Ready after enable (model)          9.65 to 9.95 us
==================================  ===========================================

Every sample calibrates and stays above the specification's 6.8 V, with
94 mV to spare at the worst one. Seed 48 comes within 1 mV of seed 102, at
code 6. The screening took 2,260 s of wall time in 4 workers on 3 cores,
which is about 12 minutes on 8 cores.

7.8 Worst sample on transistors
-------------------------------

The same run of worst_sample then simulated the whole circuit at seed 102
(extracted pump core, schematic blocks, mikap_cal in d_cosim, 100 uA fuse
load at ready, 50 pF) until 15.75 us. Its seed check read a divider ratio
of 0.1715505305 in the whole circuit, equal to the screened sample's to
every printed digit. In the transient, the average of fb over vpgm after
ready was 0.171551 and the oscillator bias at code 7 averaged 1.02655 V
against 1.02657 V in the sample's oscillator deck. The table compares the
transistors with the model for this sample. The model's figure for it comes
from the sample's block decks, not from the whole-circuit run, which the
model does not read.

=============================  ===========  ===========
Figure                         Model        Transistors
=============================  ===========  ===========
Locked code                    7            7
Ready after enable             9.75 us      9.82 us
Lowest vpgm after ready        6.8937 V     6.8798 V
Highest vpgm after ready       6.9666 V     6.9759 V
cal_error                      0            0
=============================  ===========  ===========

The model takes the lowest vpgm from 1 to 4 us after ready and the
transistor run from 2 us after ready to the end (2.9 us). The model reads
the lowest vpgm 14 mV high, and the worst sample keeps 80 mV above the
specification's 6.8 V on transistors. The whole-circuit run took 908 s of
one core.

7.9 Screening too slow for CI
-----------------------------

At about 28 s of one core a sample, the population row and a screening of
all 200 seeds with the same computation came to about 3 hours of one core,
which would have taken CI far past its 30 minutes. Two changes cut it.

The population bench measures the oscillator only at the codes that the
calibration visits. The first oscillator deck runs codes 0, 3, 7, 11 and 15,
and when the model's sequence asks for a code not yet run, a second deck
runs that code and its two neighbours, which covers the last trial and the
lock. Seed 1 at slow_cold measured 8 codes, locked code 7 and gave the same
lowest vpgm as the run of all 16 codes (6.9521 V). The time of a code grows
with the periods in its window, so the saving is about 4 s a sample.

worst_sample now screens in two passes. The first pass runs only the
regulator deck of each seed (about 1.7 s of one core) and calibrates the
model with that seed's trips, latencies and divider current and with the
oscillator, replica and pump of one nominal run. The second pass runs the
population's own computation on the 12 seeds with the lowest first-pass
figure, and the worst of those is simulated on transistors. Against the
full screening of section 7.7, the first pass of all 200 seeds ranked seed
102 first and 48 second, as the full screening does, and its 12 lowest
seeds hold 10 of the full screening's 12 lowest (all but seeds 176 and
89). The first pass of 200 seeds took 104 s of
wall time on 6 cores, nominal run included.

7.10 First pass blind to the replica and the oscillator
-------------------------------------------------------

The first pass of section 7.9 calibrated the model with each seed's trips,
latencies and divider current, and with the oscillator, replica and pump of
the nominal run. The replica and the oscillator decide which code passes its
trial, and the locked codes run from 4 to 9, so a seed that is low through
its code alone was ranked among the middle seeds.

The first pass now runs, for every seed, the population's regulator and
operating point decks and the oscillator deck at code 7 alone, with 100 steps
a window. The model is calibrated with the seed's trips, latencies, divider
and replica currents, with the nominal frequency of every code scaled by the
seed's ratio at code 7, and with the nominal pump. The second pass keeps the
regulator and operating point decks of the first pass and runs the
population's oscillator decks and pump fit on the 8 lowest seeds, so each of
its figures equals the population bench's at the same seed (seed 1 at
slow_cold reads 6.9522 V at code 7 either way). tests/model/test_screening.py
holds a made-up population of 13 seeds whose trips spread over 10 mV, with
seed 13 at the nominal trips and a replica of 100 uA, which locks one code
lower and is the lowest. The shortlist of 3 holds seed 13 in either order of
the seeds, and does not once its replica is set back to nominal.

The seed check compared only the divider ratio, a figure from the start of
the instance list. It now also compares the replica's sink over vpgm with the
replica switched on, and the replica sits near the end of the list. With
pump_en low the discharge switch loads vpgm, so the first run of the check,
with vpgm held through 10 Ohm, read 0.008809556 against the screened
0.008809861 (3.5 parts in 10^5) and stopped the bench. vpgm is now held
through 1 mOhm, and the two differ by 4 parts in 10^6, because the operating
point deck holds the replica's node 1.1 mV lower. The check allows 1 part in
10^5 on the replica and 1 in 10^7 on the divider, against a spread of 0.3%
of the replica between samples.

`signoff sim signoff/mikap.toml worst_sample --corner slow_cold` with
WORST_SAMPLE_WORKERS=2 (CI keeps the default of 4 workers) gave the results
below (extracted pump core, schematic blocks).

==================================  ===========================================
Figure                              Run
==================================  ===========================================
First pass, 8 lowest estimates      113, 102, 48, 173, 21, 144, 57, 16
Second pass, lowest                 seed 102, 6.8932 V at code 7 (model)
Next                                seed 48, 6.8941 V at code 6 (model)
Seed check                          divider 0.1715505305 both, replica
                                    0.008809861 against 0.008809825
First pass CPU                      984 s for 200 seeds (4.9 s a seed)
Second pass CPU                     124 s for 8 seeds
Screening wall time                 596 s on 2 workers
==================================  ===========================================

The first pass put seed 102 second and seed 48 third, and it missed the
second pass's figure by up to 21 mV (seed 113, estimated 6.8884 V, read
6.9099 V at code 6), where the scaled frequencies put the locked code on the
wrong side of a trial. The seeds ranked 9 to 12 (45, 172, 84, 142), run
through the second pass separately, read 6.901 to 6.913 V, all above seed
102. Seeds 176 and 89, which the earlier first pass missed, rank 17 and 38.

8. Sign-off run time
====================

8.1 Short runs queued behind the whole circuit
----------------------------------------------

The first fresh-clone `.ci/run` with the model, the population and the
logic's flow and bench (revision 085f9cc, stopped after 45 minutes) showed
where the time goes. signoff starts the runs in the order of the rows, so
the seven whole-circuit runs of the regulation and disable benches took
seven of the eight cores for their first 17 minutes, and the 90 comparator
samples crept through on the eighth. The 200 population samples then took
5,290 s of one core (26 s a sample, 8 oscillator codes each), and the
oscillator bench's 90 samples about a minute each under that load. The three divider_open runs,
whose rows came last, would have started only after every block bench, and
the planted discharge fault would have run the disable bench's whole
circuit three more times after that.

Three changes shorten the tail without dropping a row. The divider_open
rows now come first among the project's own rows, so their whole-circuit
runs start beside the population. The discharge fault is aimed at a new row
of the project's own, enable_discharge_time on the pump enable bench (the
enable switch and the idle pump core, vpgm from 7.0 V into 50 pF), which
takes about 6 s of one core and fails under the fault with 9.0 us, because
the switch gated by en has drained vpgm before enable falls (`signoff sim`
at tt on a patched copy). The whole circuit's discharge_time row is judged
as before. The oscillator bench holds the clock gate shut from 0.55 us, so
the clock buffers stand still while the code sweep times the ring. Its
figures at slow_cold did not move by more than 0.1% at any code (code 9
reads 43.638 against 43.615 MHz).

8.2 Run time after the changes
------------------------------

The fresh-clone `.ci/run` of d3b298e, with the three changes of section
8.1, took 50 min 34 s of wall time and exited 0. The rows of the macro took
2336 s and its three planted faults 633 s, most of it the model bench at
three corners under the replica fault, whose chain runs at the fault's
lower codes are slower. The divider_open runs started 20 minutes into the
run, beside the population. CI stays over its 30-minute aim, because the
population samples alone took 4,678 s of one core in it, and the 90
oscillator samples each took about a minute of wall time under its load. A cheaper oscillator deck for both (one transient for all codes, or
fewer periods a code) is the next step, and it is not taken here.

8.3 Three attempts at a cheaper run
-----------------------------------

Three changes to the numerics were tried after section 8.2, each on a copy
of the project beside the others, and none is taken.

- Whole-circuit time step. The regulation bench at tt with its largest step
  at 0.5 ns (as committed), 1 ns and 2 ns, three `signoff sim
  signoff/mikap.toml regulation --corner tt` runs at once, took 684, 681 and
  711 s of CPU. The edges of the ring and of the pump clocks set the step,
  not the cap, so the cap buys nothing. The figures barely moved
  (vpgm_avg_v 6.978, 6.977 and 6.976 V; ripple 99.7, 102.8 and 102.5 mV).
- Sparse solver. The oscillator bench's deck at slow_cold, seed 1, with
  `.option klu` needed true gmin stepping for its operating point and had
  reached 69 ns of its 4.05 us after about a minute, when it was stopped.
  The same deck with the default solver (Sparse 1.3) ran to its end in 32 s.
- Oscillator time step. The same deck with its largest step at 0.5 ns in
  place of 0.25 ns took 25.1 s of CPU against 35.1 s, 28% less, but the
  frequencies moved by up to 0.6% (code 13 read 70.81 against 71.25 MHz),
  the smallest step from 11.40 to 11.28% and the clock's rise from 0.386
  to 0.434 ns. The bench's figures would move with the step, so it stays at
  0.25 ns. Over the 90 samples it would have saved about 900 s of one core,
  about 2 minutes on 8 cores.

8.4 Chain runs side by side, and the run time now
-------------------------------------------------

The fresh-clone `.ci/run` of c6dfa25, on the benches of d3b298e (nothing
that CI runs changed between them but the datasheet table script and its
test), took 34 min 36 s of wall time and exited 0. Its vpgm_average,
ripple, ready_time and worst_sample figures, the ones compared, read as in
the README's table from d3b298e.
It was timed with `/usr/bin/time` around `.ci/run`, which counted 13,760 s
of CPU (user and system), so 8 cores could not have run it in under 29
minutes. The rows took 1710 s and the planted faults 316 s. In the faults,
only three cores worked: the model bench at each corner under the replica
fault ran its two chain decks one after the other, at fast_hot 220 s for
code 0 and then 65 s for code 1. The earlier 50 min 34 s of d3b298e ran the
same simulations; that run's machine load was not recorded.

The model bench now runs the two chain decks side by side, one ngspice
each (scripts/model_bench.py). The decks are the same, and `signoff sim
signoff/mikap.toml model --corner fast_hot` printed the same chain figures
as the CI run (code 1 at 9.73522 V and code 2 at 10.3265 V, model_agreement
39.4049 mV), in 93 s of wall time against 290 s under the load of CI.

The fresh-clone `.ci/run` of d0ccd35, with that change, took 27 min 34 s
(1654 s) and exited 0: 44 s for the build, the unit
tests and the pump core, 1448 s for the rows and 163 s for the faults. It
used 11,794 s of CPU for the same simulations as the run of c6dfa25, 17%
less, so the machine's speed moved by more than the 2.5 minutes left under
the aim. Its values.csv is the same as that of the c6dfa25 run, line for
line. Per run, in the d0ccd35 run, each run's wall time under the load of
the others, read from the times of its files:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Runs
     - Wall time summed over the runs
     - Largest single run
   * - population, 200 samples at slow_cold
     - 2,886 s
     - 18 s
   * - oscillator, 30 samples at each corner
     - 3,016 s
     - 72 s
   * - regulation, three corners (whole circuit)
     - 1,698 s
     - 678 s at slow_cold
   * - divider_open, three corners (whole circuit)
     - 1,273 s
     - 454 s at slow_cold
   * - worst_sample (screening in 4 workers, then the whole circuit)
     - 796 s
     - 558 s for the whole circuit
   * - model, three corners
     - 697 s
     - 242 s at slow_cold
   * - disable, three corners and fast_hot at 3.3 V (whole circuit)
     - 344 s
     - 110 s at slow_cold
   * - comparator, 30 samples at each corner
     - 338 s
     - 5 s

worst_sample starts when the population's samples have all started, 651 s
into the rows, and it was the last run to end, 34 s after the rest.

The 30-minute aim was met in the d0ccd35 run and in the fresh-clone run of
b87b9fd (27 min 51 s, 11,839 s of CPU), which changed only documents. The
fresh-clone run of 14ec12b, whose only change to what CI runs was a named
function in place of a lambda in the model bench, took 30 min 58 s and
13,031 s of CPU, with a values.csv the same as the others line for line.
With 2.5 minutes to spare and the machine's speed moving by 17% between
runs, the aim is not reliably met, and it stands in signoff/pending.

8.5 Decks cut to their figures
------------------------------

Each change below was run before and after at one corner with the same
seeds, one `signoff sim` at a time on this machine while other work shared
it. CPU is user and system time from `/usr/bin/time -v`.

The disable bench now stops 4.1 us after the trip, past its off-current
window, and the divider-open bench 1 us after cal_error rises, once the
discharge switch has emptied vpgm. Both set an ngspice breakpoint on the
event, then a second one at the end time, and resume. A part that never
trips is still disabled at 3.8 us, and a divider-open case whose cal_error
never rises still runs to 8 us and prints no figure.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run at tt
     - CPU before
     - CPU after
     - Figures
   * - disable (tt and tt at 3.3 V)
     - 278 s
     - 194 s
     - every printed figure the same
   * - divider_open
     - 464 s
     - 431 s
     - every printed figure the same

Enable fell at 2.71 us, so the disable runs end at 6.8 us instead of 8 us.
cal_error rose at 6.52 us in the divider-open run, which now ends at
7.52 us, so it saves only 7%.

The oscillator bench was left as it is. At slow_cold, seed 1, it took 44.5 s
of CPU, of which 9.4 s go to the first 0.55 us with the clock buffers
running and almost all the rest to the code sweep, at its largest step of
0.25 ns. The attempts below moved the frequencies by more than the 0.3%
allowed, or cost more.

- Largest step of 0.35 ns: 37.0 s, frequencies moved by up to 0.50%
  (code 1), and the gate latency read 0 against 2.01 ns.
- reltol of 2e-3: 52.7 s, frequencies moved by up to 0.64%.
- Gear integration: 62.6 s, frequencies moved by up to 0.48%.
- KLU: the operating point failed dynamic and true gmin stepping.
- Shorter windows: within several codes' windows the period is still
  settling, and the last two full periods differ by 0.32% at code 7, 0.22%
  at code 5, 2.2% at code 3, 0.75% at code 1 and 1.3% at code 0, so a window
  one period shorter moves those codes by as much.

In the population's oscillator deck each code runs from its own operating
point (about 0.2 s) and about 300 steps (about 1.3 s). Running the first code
of a deck to 0.7 of its window at the window's step printed the same figures
for seeds 1 and 2, but the two oscillator decks of seed 1, run back to back,
took 11.6 s against 11.4 s, so it was not kept.

The worst sample's first pass (section 7.10) costs 4.9 s a seed against
about 1.9 s for the regulator deck alone, and its second pass 15.6 s a seed
on 8 seeds against a whole sample of about 18 s on 12. The screening
therefore takes about 500 s more CPU than before (984 and 124 s in the run
of section 7.10). Two cuts are open: the first pass's oscillator deck sizes
its window from the rough period of 60 MHz at code 15, so its window at
code 7 holds about 5.9 periods where 3.2 would do, and the first pass needs
the operating point deck's first operating point only (about 0.7 s of its
2.1 s).

8.6 Run time with the modes and the tapped divider
--------------------------------------------------

The fresh-clone `.ci/run` of 49db766, with the verify level, the shaped
pulse, the five-tap divider and the level-10 overvoltage tap, took 61 min
31 s of wall time and 25,511 s of user and 440 s of system CPU (bash's time
around `.ci/run`) on 8 cores, with a load of 11 to 12 through most of it.
The rows took 3332 s and the planted faults 288 s. Its verdict was SIGNOFF
FAIL, from the one item of the locked logic_bench row that signoff could not
read (the row's own figure was met), which now stands in signoff/pending.
The fresh-clone run of 5d4d08a, whose only change was that pending row,
printed the same values line for line, took 50 min 53 s and 21,436 s of
CPU, and ended SIGNOFF OPEN.

Two changes account for most of the growth against the 11,800 to 13,900 s
of earlier runs. The regulation run now goes on to 31.2 us with the modes,
and took 1,434 s of CPU at tt, 1,962 s at slow_cold and 1,520 s at fast_hot
on its own (section 3.5), against 684 s at tt for the 20 us run of section
8.3. Every whole-circuit deck also costs about a third more with the new
regulator. The first 4 us of the regulation deck at tt, run side by side on
4499602 (the 35-unit divider and the 12-unit overvoltage string) and on
49db766 (`signoff sim` of a copy cut to 4 us), took 185 s and 251 s of user
CPU. divider_open at tt took 641 s against 431 s on the branch that cut its
end, before the regulator changed.

One attempt at that cost was made and not taken. The same 4 us deck with
each run of divider units between two taps or held nodes written as one
res_high_po of the summed length (8 resistors in place of 385), and their
wire loads left out, took 212 s against 228 s beside it, 7% less. The
string's statistics would be the same, since a resistor of n units has the
sigma of n units in series, but the schematic would no longer show the
units that the layout places, and the gain is small, so the divider keeps
its units.

The rest of the growth is the worst sample's first pass (1,909 s of CPU in
this run, section 7.10) and the load itself: with more runs than cores the
population and oscillator samples, which took 18 to 28 s and about 35 to
60 s each in earlier runs, took up to 35 s and 122 s of wall time each
here. At 21,000 to 26,000 s of CPU a 2-core machine would need 3 to 3.6
hours, past CI's 120 minutes, so ci_time stands in signoff/pending.

8.7 Whole-circuit decks at ngspice's reduced trtol
--------------------------------------------------

ngspice cuts the transient's truncation-error tolerance, trtol, from 7 to 1
in any circuit that holds an XSPICE device, and says so in every
whole-circuit log ("Reducing trtol to 1 for xspice 'A' devices"). The
bridges and the d_cosim instance of mikap_cal made every whole-circuit deck
such a circuit, so the analog macro ran with seven times the local
truncation accuracy of the block benches, which have no XSPICE device. The
first 6 us of the regulation deck at tt took 261 s, with 40,801 accepted
and 13,596 rejected time points and 65% of the time in device loading
(ngspice's rusage). With trtol at 7 the same 6 us took 131 s, with 19,410
accepted and 4,221 rejected time points. benches/whole_circuit.inc
now sets `.option xtrtol=7`, ngspice's own override, so the whole circuit
runs at the same trtol as every block bench. The bridges drive the analog
side through their 0.3 ns edges and switch at half of vlogic, so no logic
event depends on the tighter step.

The table compares `signoff sim signoff/mikap.toml BENCH --corner C` before
(f607892) and after, one run at a time while other work shared the machine.
CPU is user and system time from `/usr/bin/time -v`. The regulation runs
after include the end of section 8.9, which at tt stops within 1 ns of the
old end.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Run
     - CPU before
     - CPU after
     - Figures that moved
   * - regulation, tt
     - 1,404 s
     - 649 s
     - ivcc_ma 0.9703 to 0.9756 mA, ripple 102.4 to 101.8 mV, pulse_peak 8.271 to 8.275 V; the rest within 2 mV and 3 ns
   * - regulation, slow_cold
     - 1,962 s (section 8.6)
     - 753 s
     - well_min_v -0.160 to -0.291 V (below), ripple 95.9 to 96.3 mV
   * - regulation, fast_hot
     - 1,520 s (section 8.6)
     - 578 s
     - pulse_peak 8.275 to 8.261 V, ripple 140.7 to 141.7 mV
   * - divider_open, tt
     - 458 s
     - 205 s
     - vpgm_peak 8.316 to 8.327 V, diode_max 4.25 to 4.39 V
   * - disable, tt and tt at 3.3 V
     - 229 s
     - 153 s
     - t_discharge 0.921 to 0.923 us, diode_max 3.88 to 3.92 V

The locked code, ready_time and every mode time stayed the same at each
corner. The supply current is an average of a current made of sub-ns spikes
at the pump edges, so it follows the step at those edges, and it moved by
0.5%.

A maximum step of 2 ns with the same option was tried at tt and refused: it
locked code 12 in place of 4, with 364 mV of ripple, so the maximum step of
0.5 ns stays. A trtol of 3 was tried at slow_cold and took 1,087 s against
730 s at 7 on the same deck (both with the logic of section 1.14).

The one figure that moved by much is regulation_well_min at slow_cold. It
is the dip of node b4 under ground when plate_b4 falls at 1.74 us, during
the code-15 precharge, before the b3 to b4 diode has taken over, and its
depth follows the time step through that 0.3 ns edge. Short runs of the same
deck to 2.5 us gave these minima:

=================  ========================  ========================
trtol              largest step 0.5 ns       largest step 0.1 ns
=================  ========================  ========================
1 (before)         -0.160 V                  -0.162 V
2                  -0.137 V
3                  -0.127 V
7 (now)            -0.291 V                  -0.112 V
=================  ========================  ========================

A largest step of 20 ps stopped at 1.22 us with "timestep too small" at
both settings. The dip lasts about 0.2 ns, and the finer runs put it at
-0.11 to -0.16 V, so -0.29 V overstates it. The row (at least -0.3 V) is
still met, with 9 mV to spare on a figure of the step rather than of the
circuit, so a change to the pump's drivers or start-up needs this row read
again.

8.8 Model rows apart from the chain
-----------------------------------

The model bench at tt took 256 s of CPU, of which 230 s went to its two
chain decks (the oscillator, clock buffers and pump at one code for 6 us,
side by side), and the planted replica fault reran the whole bench at
every corner to fail model_vpgm_min. The rows on the model alone (its
calibrated vpgm, noise, trim words, shaped word and replica margin) now
read bench model_fit, which runs scripts/model_bench.py with --no-chain:
the same characterisation decks, fit and records, without the chain. The
bench model keeps model_agreement and model_chain_error. model_fit took
38 s of CPU at tt, with every figure the same as the model bench's, and the
replica fault now reruns 40 s a corner in place of about 250 s.

8.9 Regulation run end
----------------------

The regulation run ended at a fixed 31.2 us, and at tt ready returned from
verify 0.48 us before that, so an exit slower by half a microsecond at
another corner would have failed its measure. The run now stops 0.5 us after
ready returns from verify, at 34 us at the latest. ngspice stops at 29.4 us,
as verify falls, then where ready falls and where it rises again, and
resumes each time. At tt it ends at 31.21 us, as before.

8.10 Sparse solver of the whole-circuit decks
---------------------------------------------

With trtol at 7, a third of the whole circuit's time still went to
factoring and solving its 3,642 equations with Sparse 1.3. KLU, set by
`.option klu` in benches/whole_circuit.inc, factors the same matrix faster
and took the first 6 us of the regulation deck at tt through 19,404
accepted and 4,217 rejected time points, against 19,410 and 4,221, in
103 s against 131 s. The operating point, which failed with KLU in the
oscillator bench's deck (section 8.3), converged in every whole-circuit
deck tried.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Run, logic of section 1.14
     - CPU, Sparse 1.3
     - CPU, KLU
     - Figures that moved
   * - regulation, slow_cold
     - 730 s
     - 621 s
     - ripple 96.5 to 96.7 mV, pulse_peak 8.250 to 8.256 V; code, ready_time and well_min the same
   * - regulation, fast_hot
     - 578 s (logic before section 1.11)
     - 487 s
     - ripple 141.7 to 143.1 mV
   * - divider_open, tt
     - 205 s
     - 168 s
     - vpgm_peak 8.327 to 8.328 V, diode_max 4.39 to 4.40 V
   * - disable, tt and tt at 3.3 V
     - 153 s
     - 135 s
     - diode_max 3.92 to 3.88 V, t_discharge 0.9226 to 0.9224 us

The sample decks of the population, the worst sample and the model
(model/block_bench.py) hold the whole instance list too, so they run on
KLU as well. On the decks of seed 1 at slow_cold from the fresh-clone run of
1d1ec18, the regulator deck took 1.90 s against 2.21 s, the oscillator
estimate deck 5.48 s against 6.44 s and the operating point deck the same
1.8 s. The estimate printed the same figures to every digit, and the
regulator deck moved trip_lower by 0.08 mV and latency_fall from 9.07 to
9.11 ns. model_fit at tt then read model_vpgm_min 6.9151 V against
6.9162 V, the window's lowest point shifting with the trip. The model
bench's chain decks took 92 s against 103 s at code 4 and tt, with the
window averages within 0.4 mV.

8.11 Divider bench from operating points
----------------------------------------

The divider bench ran a 42 us transient per sample to read each tap's ratio
as a 2 us average after 8 us of settling, 3.5 s of CPU a sample. Its figures
are DC ratios, so each tap is now one operating point, with the selects
and vpgm moved by alterparam. The 30 samples at tt took 36 s against 105 s,
the ratio's vpgm error sigma read 11.401 against 11.409 mV, and every tap
level agreed within 0.03 mV, the settling that the averages still carried.

8.12 Run time with the cheaper decks
------------------------------------

The fresh-clone `.ci/run` of 9eef8f4, with an empty HOME and on this
machine's 8 cores, exited 0 with SIGNOFF PASS pump_core and SIGNOFF PASS
mikap (108 of 108 items of the spec check, 3 of 3 planted faults caught).
`make check` took 1,560 s of wall time, the whole script 26 min 3 s, and
the script used 9,517 s of user and 260 s of system CPU, 9,776 s in all
(bash's times at its end, and /usr/bin/time around it). The fresh-clone run
of f607892 took 48 min 39 s and 19,413 s. The rows took 1,427 s and the
faults 66 s.

The table gives each bench's wall time summed over its runs, read from the
times of the files in each run's folder, as for the run of f607892 (8 to
11 runs sharing the 8 cores in both). worst_sample screens in 4 workers, so
its CPU is given from its own printout.

.. list-table::
   :header-rows: 1
   :widths: 22 10 22 22 24

   * - Bench
     - Runs
     - f607892
     - 9eef8f4
     - Change (section)
   * - population
     - 200
     - 4,235 s
     - 2,840 s
     - five codes timed, the rest estimated (3.7), KLU (8.10)
   * - regulation
     - 3
     - 4,202 s
     - 1,636 s
     - trtol (8.7), KLU (8.10)
   * - oscillator
     - 90
     - 4,235 s
     - 1,387 s
     - each code from its operating point (3.6)
   * - divider_open
     - 3
     - 1,645 s
     - 798 s
     - trtol, KLU
   * - worst_sample
     - 1
     - 603 s
     - 781 s (CPU 1,020 s first pass, 76 s second, 327 s whole circuit)
     - first pass in one deck (3.8, 3.9), trtol, KLU
   * - model
     - 3
     - 846 s
     - 659 s
     - chain on KLU, records on model_fit (8.8)
   * - model_fit
     - 3
     -
     - 166 s
     - new (8.8)
   * - comparator
     - 90
     - 410 s
     - 427 s
     -
   * - logic_flow
     - 1
     - 297 s
     - 311 s
     -
   * - disable
     - 4
     - 454 s
     - 282 s
     - trtol, KLU
   * - divider
     - 90
     - not listed
     - 88 s
     - operating points (8.11)
   * - faults
     - 3
     - 294 s
     - 66 s
     - the replica fault reruns model_fit (8.8)

The run of f607892 gave the same values line for line as that of 49db766,
whose tables were in the datasheet, so the two generated tables were
compared row by row. 63 rows read the same and the four new logic_bench
rows are 0. The rows that moved, and why:

- The whole-circuit rows moved with trtol and KLU (sections 8.7 and 8.10):
  ripple 102.4, 95.9 and 140.7 mV to 100.8, 96.7 and 143.1 mV,
  supply_current 0.9703 to 0.9757 mA, discharge_time by 1 ns, pulse_peak
  by up to 11 mV, verify_level by up to 2 mV, the stress maxima by up to
  0.2 V (divider_open_diode_stress 4.369 to 4.568 V at fast_hot) and
  regulation_well_min at slow_cold from -0.160 to -0.291 V. The locked
  code, ready_time and verify_time did not move.
- population_vpgm 6.866 V (seed 21) to 6.867 V (seed 173), from the
  oscillator estimate and KLU (section 3.7): seeds 21 and 173 lie within
  0.1 mV of each other. worst_sample chose seed 173, the population's
  lowest, and read 6.883 V on transistors, as before for seed 21.
- model_agreement 52.2 to 55.3 mV at fast_hot and model_chain_error 0.53 to
  2.06 mV there, from KLU in the model's block decks and chain (8.10).
- The oscillator rows, from the operating point start (3.6):
  oscillator_step_min at slow_cold 10.51 to 11.20% and
  oscillator_f15_slow_cold 81.53 to 81.81 MHz.
- logic_setup_slack 3.53 to 3.41 ns and logic_hold_slack 0.093 to 0.100 ns,
  from the repaired logic (sections 1.11 to 1.14).
- The divider rows moved by at most 0.01 mV of vpgm error and 1 mV of tap
  level (8.11).

With 9,776 s of CPU a 2-core machine would need about 82 minutes for the
same run, if it shares out as this one did. That was not run here.

The fresh-clone run of 72c196a, whose changes against 9eef8f4 are
documents, plots and signoff/pending, gave the same values.csv line for
line and SIGNOFF PASS for both configurations, in 27 min 25 s and 10,284 s
of CPU (10,017 s user and 267 s system). The same simulations thus took
5% more CPU from one run to the next, and the 10,000 s budget is met with
no margin over that spread, so ci_time stays in signoff/pending. The
population, at 2,840 s, is the largest share left. Each of its decks spends
about 1.3 s parsing the kit's models and the instance list, so joining the
operating point and oscillator estimate decks would save about 250 s.
