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
new crossing late in the window passes. The Icarus sequence test checks that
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

2.3 Stall on the diode sidewall capacitance
-------------------------------------------

With 2.1 and 2.2 mended, the regulation run at tt stopped with "timestep too
small" at 1.434 us, on the inner node of the fourth diode of branch b, just
as the logic moved the code from 0 to 15 with vpgm at 0.98 V. Runs on a copy
of the kit's card, one change each, placed the cause: with no shunt option,
with ik at 0, with bv at 30 V or with a series resistance of 20 kOhm um2 the
run still stopped; with the sidewall capacitance cjsw at 0 it ran to 3 us and
regulated. The card's sidewall grading coefficient of 0.038 gives a charge
that ngspice's step control cannot follow once the junction swings fast.
The fix passes perim=0 to each pump diode and carries its sidewall, 20 um at
the card's 0.085 fF/um, as a 1.7 fF linear capacitor across the diode
(cj_sw_*). The sidewall part of the saturation current, about a tenth of the
diode's, goes with it: about 3 mV more forward drop at 100 uA. The drawn
diode keeps its 20 um perimeter, which LVS will compare. With the fix the
regulation bench at tt ran its 20 us in 6 minutes, locked code 4 and raised
ready 8.7 us after enable (schematic; the README's table of results).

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

3. Benches
==========

3.1 Stacked capacitor pairs started with an uneven split
--------------------------------------------------------

The disable bench at tt printed 5.79 V across one MIM capacitor, over its
5.0 V rating. The bench starts with vpgm at 7.0 V by an initial condition,
and the operating point left the middle node of each stacked pair at ground
while its top node sat near vcc and its plate at vcc or ground, so one
capacitor of a pair carried the whole stack. On a part both capacitors of a
pair carry the same charge from power-up, since the middle node has no DC
path. The fix sets each middle node halfway between its top node and its
plate at the start of the disable bench (the gated clock holds the plates at
known rails there), and the pump bench now sets the top nodes as well as the
middle nodes. The disable bench at tt then printed 3.66 V (schematic). The
regulation bench starts from ground with all plates low, so its pairs start
even and it needed no change.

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

4.2 Ripple over the limit at fast_hot (open)
--------------------------------------------

The regulation bench at fast_hot printed 202.7 mV of ripple against the
200 mV row, with code 2 locked (schematic). A probe of the same run from 12
to 13 us timed six restarts of the pump after vpgm fell through the lower
trip point. The comparator's above fell 15 to 25 ns after the crossing, at
the 0.38 mV/ns that the fuse current gives at its input. The first clock
edge after that came 7 to 21 ns later, and in half of the restarts it was
the phase whose stage-4 node had already been emptied by the last edge of
the previous burst, so the output took no charge until the other phase, a
further 29 ns on. vpgm fell 100 to 115 mV under the lower trip point before
the packet came. The plan's budget took the comparator latency as hidden in
the half period and one edge of waiting; here they add up. Ways out are a
shorter comparator latency at small overdrive, a gate that restarts on the
phase that feeds the output, or smaller packets. None is made yet, and the
row stands on the pending list with this figure.

4.3 Divider upper leg open (open)
---------------------------------

With the first unit of the divider's upper leg left out, the broken_loop
bench at fast_hot showed vpgm at 12.6 V before the precharge timeout raised
cal_error (runs/regulation_divider_open.txt, schematic). The overvoltage tap
sits on the same string as fb, so an open upper leg takes both to ground and
the overvoltage gate never sees vpgm. The cause is a shared sense path; the
fix needs an overvoltage sense of its own on vpgm. It is not made yet, and the
case stands on the pending list.
