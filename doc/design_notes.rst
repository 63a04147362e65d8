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

4.5 vref at 0 V reaches ready (open)
------------------------------------

With vref held at 0 V, the broken_loop bench at fast_hot now raises ready
with vpgm near 1.0 V and no cal_error (runs/regulation_vref_zero.txt,
schematic). The first cut ended in cal_error. The logic catches this case in
its precheck, which holds code 0 for three cycles after pump_en and fails
when reached is already set, since a comparator on a 0 V reference says
above at once. The bias-ready hold of section 4.4 keeps above low for 300 to
400 ns after enable, longer than the precheck, so reached is first seen low
and the broken reference passes every trial. Without the hold, the start-up
glitch of the last stage ends 130 to 230 ns after enable (fast_hot to
slow_cold), which is about as long as the bias takes to come up through its
1 MOhm. Two fixes are possible and neither is made yet: a faster start of
the bias (a capacitive kick on pbias at enable) with a hold well under
100 ns, or a longer precheck in the logic.
