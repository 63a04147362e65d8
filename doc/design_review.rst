=======================
Mikap design review
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it and
who worked concrete cases through it. Each finding below was checked by
arithmetic before the plan was fixed. The last column names the bench, row or
recorded run that covers it in this project, and says where that is not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Ripple at fast_hot with one branch at about 20 MHz. The droop while the
       next edge is awaited adds 110 mV to a 130 mV packet, about 290 mV
       against 200 mV.
     - serious
     - Two antiphase branches with 4 pF a stage in total, so half a packet
       lands at every edge. Ripple is budgeted as packet, half-period droop and
       hysteresis (160 mV at fast_hot), with the loop latency under half a
       period.
     - ripple row on the regulation bench at every corner. The model's ripple
       law is not built yet (pending).
   * - R2
     - Device stress. Stage 3 MIM sees 5.1 V and stage 4 6.2 V at fast_hot,
       and interior diodes 2 Vphi - Vd = 6.1 V, against 5.0 V and the 5.5 V of
       diode_pw2nd_05v5.
     - serious
     - Stages 3 and 4 are two capacitors in series. The diodes are
       diode_pw2nd_11v0. Stress is budgeted at the highest vpgm. Stage 2 is
       stacked as well, since the regulation bench showed its single
       capacitor at 5.05 V at fast_hot (Mikap design notes, section 2.4).
     - rows regulation_mim_stress, regulation_diode_stress,
       disable_mim_stress and disable_diode_stress of the project's own, at
       most 5.0 V and 11 V, at every corner; the pump bench prints the same
       figures (runs/pump_slow_cold_code15.txt: 3.84 V and 4.52 V at
       89 MHz).
   * - R3
     - A deep n-well tied to the cathode forward-biases the p-well to deep
       n-well junction on every cycle, the emitter of a vertical PNP, which
       carries 20 to 60% of each diode's charge with no kit model to show it.
     - serious
     - Each deep n-well and its n-well ring is tied to its own p-well (the
       anode). The deep n-well to substrate junction then loads the anode and
       sits among the estimated loads as a ps2dn diode of the drawn area.
     - pump_core netlist (each anode carries its deep n-well to substrate
       capacitance), pump bench at slow_cold
       (runs/pump_slow_cold_code15.txt). The vertical PNP has no kit model,
       so no run shows it; the tie is checked by LVS of the drawn core, which
       is not built yet (pending).
   * - R4
     - Headroom at slow_cold. With MIM low, the divider current and a margin
       to the trip point, code 15 at 60 MHz settles at 6.65 to 6.92 V, below
       the 7.0 V trip, so calibration times out on a nominal part.
     - serious
     - Budget at the MIM corner each extreme faces, with the divider current.
       f(15) at least 70 MHz at slow_cold with C = 3.56 pF.
     - pump bench at slow_cold and 152 uA (runs/pump_slow_cold_code15.txt):
       vpgm 8.96 V at 70 MHz and 9.44 V at 89 MHz, the oscillator bench's
       code 15 at slow_cold, against the 7.0 V trip (schematic). The
       population rows are not built yet (pending).
   * - R5
     - The comparator flag is high for only 0 to 55 ns a regulation cycle, so
       the 10 MHz synchroniser misses it and good parts raise cal_error.
     - serious
     - level_down holds a set-reset latch that the comparator sets and
       reached_clear clears.
     - regulator bench (latch_ok with a 5 ns pulse), regulation bench. The
       cocotb logic bench with 20 ns pulses is not built yet (pending).
   * - R6
     - A lock after failing trials starts from a sagged vpgm, ready comes at
       15.5 us at fast_hot, and a code that stops just short of the trip hangs.
     - serious
     - Every trial and the lock start with a code-15 recharge to the trip
       point, with a 40-cycle timeout that raises cal_error.
     - ready_time row, Icarus sequence test (pump too weak).
   * - R7
     - A broken loop. With vref open or a divider leg open, code 15 runs on
       and vpgm reaches about 12 V at fast_hot. With vref at 0 V every trial
       passes and ready rises with vpgm near 1.5 V.
     - serious
     - Precharge must see reached low before high, cal_error drops pump_en,
       and an overvoltage gate on a second divider tap stops the clock without
       vref.
     - recorded runs runs/regulation_vref_open.txt and
       runs/regulation_vref_zero.txt (broken_loop bench at fast_hot,
       schematic): with vref open, the overvoltage gate holds vpgm to a peak
       of 8.28 V, under the 10.5 V drain rating, until cal_error
       rises and pump_en falls; with vref at 0 V, ready never rises and
       vpgm peaks at 0.92 V. Icarus sequence test (comparator stuck
       high). With the divider's upper leg open
       (runs/regulation_divider_open.txt) vpgm peaks at 12.6 V, over the
       10.5 V drain rating, since the overvoltage tap shares that leg; that
       case is still open (pending).
   * - R8
     - A trial cannot tell codes apart, because the replica drains 50 pF at
       only 2.8 mV/us.
     - rejected
     - None. 142 uA on 50 pF drains 2.8 mV/ns, so a 14% shortfall of 120 uA
       loses 0.34 V/us and shows within 1 us.
     - regulation bench
   * - R9
     - Precharge overshoots by whole packets, because the 20 ns latency
       exceeds the 14 ns period of code 15 at fast_hot. The peak is about
       7.4 V.
     - minor
     - Stress is budgeted at a 7.4 V peak. Latency is kept under half a period
       of the calibrated code.
     - stress rows (R2)
   * - R10
     - CI time was argued from a 67 us limit cycle, which is 67 ns.
     - minor
     - None to the plan. The first whole-circuit deck is timed.
     - regulation bench time, recorded in section 3: 6 minutes at tt.
   * - S1
     - A trial passes on a crossing left over from the code-15 recharge, so a
       code that cannot hold regulation is locked (4.8 V with ready high at
       slow_cold if code 7 passes this way).
     - serious
     - The trial code is applied with reached held clear for 8 cycles while the
       overshoot decays, then reached is released, and only a crossing in the
       last 5 cycles passes the trial.
     - Icarus sequence test (locked code within one of the lowest holding code,
       vpgm above 6.9 V with the fuse load), regulation bench
   * - S2
     - Nothing clears the reached latch before precharge, so a second enable,
       or a latch that powers up set, ends in cal_error.
     - serious
     - reached_clear is high in reset and while enable is low, and is released
       one cycle into precharge.
     - Icarus reset test (reset values), Icarus sequence test (latch set at
       power-up, second enable). The cocotb logic bench is not built yet
       (pending).

2. Minor points
===============

Sixteen codes at 12% span only 5.5 times, so steps may be 14% (a span of 7).
The vin node carries a local decoupling capacitor for the diodes' edge current.
Every level_up settles off with vlogic at 0 V, and a disabled ring holds its
nodes at a rail. The middle node of a stacked capacitor has no DC path, so
every deck that holds the pump sets the simulator's shunt option. The
comparator tail has about 0.4 V of headroom at slow_cold, which the comparator
bench checks at that corner.

3. CPU time
===========

One whole-circuit regulation deck (20 us of transient, the logic in d_cosim,
one ngspice thread) took 6 min 2 s of wall time and 5 min 56 s of CPU time at
tt on this machine, run as ``signoff sim signoff/mikap.toml regulation
--corner tt`` with the schematic. The plan's 67 us limit cycle is in fact
67 ns, and the deck takes about 18 s of CPU time for each microsecond
simulated.
