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
