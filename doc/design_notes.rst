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
