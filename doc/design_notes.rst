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
