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
     - ripple row on the regulation bench at every corner, on the extracted
       core (review finding V4 below). The model bench prints the ripple law
       and the model's own regulated ripple at every corner beside it (Mikap
       design notes, section 6); the law adds its terms as worst cases and
       reads 213 mV at fast_hot, against 154 mV from the model's macro and
       143 mV on the extracted whole circuit, so no row is set on the law.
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
       so no run shows it. LVS of the drawn core checks the tie: each anode
       is reached only through its n-well ring, so a missing tie or a tie to
       the cathode fails LVS (Mikap design notes, section 2.7), and the
       planted fault well_to_cathode of the pump core's sign-off is caught.
       The deep n-well to substrate capacitance is now Magic's extraction.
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
       rows population_vpgm and population_calibrated (200 model samples at
       slow_cold with each sample's comparator, divider, replica and
       oscillator on transistors) and worst_sample (the lowest of them on the
       whole circuit with the logic).
   * - R5
     - The comparator flag is high for only 0 to 55 ns a regulation cycle, so
       the 10 MHz synchroniser misses it and good parts raise cal_error.
     - serious
     - level_down holds a set-reset latch that the comparator sets and
       reached_clear clears.
     - regulator bench (latch_ok with a 5 ns pulse), regulation bench, and
       the 20 ns pulse case of the cocotb logic bench (logic_bench).
   * - R6
     - A lock after failing trials starts from a sagged vpgm, ready comes at
       15.5 us at fast_hot, and a code that stops just short of the trip hangs.
     - serious
     - Every trial and the lock start with a code-15 recharge to the trip
       point, with a 40-cycle timeout that raises cal_error.
     - ready_time row, Icarus sequence test (pump too weak), the cocotb logic
       bench's code short of the replica case, which misses 2 checks
       (section 1.5 of the Mikap design notes, pending).
   * - R7
     - A broken loop. With vref open or a divider leg open, code 15 runs on
       and vpgm reaches about 12 V at fast_hot. With vref at 0 V every trial
       passes and ready rises with vpgm near 1.5 V.
     - serious
     - Precharge must see reached low before high, cal_error drops pump_en,
       and an overvoltage sense stops the clock without vref. The sense was
       first a second tap of the divider. It is now a cell of its own on a
       string from vpgm (review finding V5 below).
     - recorded runs runs/regulation_vref_open.txt and
       runs/regulation_vref_zero.txt (broken_loop bench at fast_hot, extracted
       pump core): with vref open, the overvoltage sense holds vpgm to a peak
       of 8.59 V, under the 10.5 V drain rating, until cal_error rises and
       pump_en falls; with vref at 0 V, the ten-cycle precheck raises
       cal_error, ready never rises and vpgm peaks at 1.00 V (Mikap design
       notes, section 4.5). Icarus sequence test (comparator stuck high).
       With the divider's upper leg open, rows divider_open_vpgm_peak,
       divider_open_mim_stress, divider_open_diode_stress and
       divider_open_drain_stress on the divider_open bench at every corner.
       The comparator stuck high and vref at 0 V cases of the cocotb logic
       bench.
   * - R8
     - A trial cannot tell codes apart, because the replica drains 50 pF at
       only 2.8 mV/us.
     - rejected
     - None. 142 uA on 50 pF drains 2.8 mV/ns, so a 14% shortfall of 120 uA
       loses 0.34 V/us and shows within 1 us.
     - regulation bench. The model prints the largest shortfall that still
       passes a trial (2.0 uA at tt, 0.25 uA at slow_cold, 4.25 uA at
       fast_hot), all well within the replica's margin over the fuse load.
   * - R9
     - Precharge overshoots by whole packets, because the 20 ns latency
       exceeds the 14 ns period of code 15 at fast_hot. The peak is about
       7.4 V.
     - minor
     - Stress is budgeted at a 7.4 V peak. Latency is kept under half a period
       of the calibrated code.
     - stress rows (R2); latency rows of the regulator bench, at most 25 ns
       (9 to 10 ns on the regulation ramp, review finding V4).
   * - R10
     - CI time was argued from a 67 us limit cycle, which is 67 ns.
     - minor
     - None to the plan. The first whole-circuit deck is timed.
     - regulation bench time, recorded in section 4.
   * - S1
     - A trial passes on a crossing left over from the code-15 recharge, so a
       code that cannot hold regulation is locked (4.8 V with ready high at
       slow_cold if code 7 passes this way).
     - serious
     - The trial code is applied with reached held clear for 8 cycles while the
       overshoot decays, then reached is released, and only a crossing in the
       last 5 cycles passes the trial.
     - Icarus sequence test (locked code within one of the lowest holding code,
       vpgm above 6.9 V with the fuse load), regulation bench. The model shows
       that the recharge overshoot has drained before the LOOK window at every
       corner (Mikap design notes, section 6), and the cocotb logic bench's
       nominal, fast and slow parts and code short of the replica case hold
       it. A code a few uA short of the replica could still pass on its own
       packet ripple at the 7.0 V tap (up to 4.25 uA at fast_hot), so the
       trials now run at the 7.1 V trial tap (W1 below), and the fast part
       and that case, which missed three checks before, pass.
   * - S2
     - Nothing clears the reached latch before precharge, so a second enable,
       or a latch that powers up set, ends in cal_error.
     - serious
     - reached_clear is high in reset and while enable is low, and is released
       one cycle into precharge.
     - Icarus reset test (reset values), Icarus sequence test (latch set at
       power-up, second enable), and the same cases in the cocotb logic
       bench.

2. Review of the first whole-circuit landing
============================================

The first landing of the whole circuit, with every block as transistors and
the logic in d_cosim, was reviewed in the same way: every cell, bench and the
logic were read, together with the waveforms of its regulation runs at the
three corners. The table below keeps what that review found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - Disabling waits for a clock edge. pump_en, replica_en and the code
       fall only on a rising edge of clk. With the bench clock stopped when
       enable falls, the logic kept pump_en and replica_en high 10 us later,
       so vpgm would stay at 7 V with the replica drawing about 125 uA.
     - serious
     - The enable pin gates pump_en and replica_en directly, without the
       clock. The other outputs return to their reset values at the next
       cycle.
     - Icarus sequence test, row sequence_clock_stopped: with the clock
       stopped as enable falls, pump_en and replica_en are low 5 ns and
       10 us later. Disable bench, which runs the logic in d_cosim and stops
       the bench clock at the fall of enable.
   * - V2
     - enable has no synchroniser. An edge inside the setup window can leave
       IDLE with enable_last set while the state stays IDLE, so calibration
       never starts while the pump may run at code 0 with the replica on, or
       it moves on with pump_en low and ends in a false cal_error.
     - serious
     - A two-flop synchroniser for the sequencer, keeping the direct turn-off
       of V1.
     - Icarus sequence test, row sequence_enable_offsets: enable rises at
       ten offsets from 0 to 90 ns after a clock edge, and every offset
       calibrates.
   * - V3
     - The disable bench started from a state that no part has. Every plate
       sits at ground while the clock is gated, so three stacked pairs
       started with the whole swing on their lower capacitor and the fourth
       diodes 3.7 V reversed. The disable rows described the bench's own
       start.
     - serious
     - No initial conditions on the pump. The logic charges vpgm at code 15
       to the trip point, enable falls there, and the bench clock stops.
       Disabling during the code-15 precharge is also the worst case for
       stress.
     - rows discharge_time, off_current, disable_mim_stress,
       disable_diode_stress and disable_well_min on the disable bench at
       every corner (Mikap design notes, section 3.1).
   * - V4
     - Ripple is set by the loop delay, not by the packets. After each burst
       the pump stayed off for up to 75 ns at slow_cold and 80 ns at fast_hot
       while vpgm fell at the load's 2.2 mV/ns (164 and 176 mV). Only 9 ns of
       that is the hysteresis. The rest is the comparator's latency on an
       input falling at 0.38 mV/ns, the wait for a clock edge, and a first
       edge on the phase whose last stage is empty. Ripple was 202.8 mV at
       fast_hot against 200 mV.
     - serious
     - Two small PMOS-pair gain stages replace the comparator's
       common-source stage, the tail current is doubled, and the divider's
       bottom speed-up capacitor shrinks so that fb follows a ramp. The
       latency on the regulation ramp fell from 32 to 37 ns to 9 to 10 ns.
       The clock gate now holds its last phase while gated and restarts on
       the other phase, which is the one that feeds the output.
     - ripple row at every corner (regulation bench); rows
       regulator_latency_step, regulator_latency_ramp and
       regulator_latency_ramp_rise, at most 25 ns (regulator bench); the
       attempts are kept in the Mikap design notes, section 4.2.
   * - V5
     - The overvoltage sense hung on the divider's upper leg. With one upper
       unit open, vpgm reached 12.6 V at fast_hot, and the top speed-up MIM
       of the divider saw 11 to 12 V against its 5.0 V rating.
     - serious
     - An overvoltage cell of its own: a 2.4 MOhm res_high_po string
       from vpgm with a compensating MIM divider feeds an NMOS detector with
       a resistor load from vcc, and uses neither vref nor the regulation
       divider. The divider loses its overvoltage tap, and its top speed-up
       capacitor is two in series.
     - row overvoltage_trip, 7.8 to 9.0 V (regulator bench); rows
       divider_open_vpgm_peak, divider_open_mim_stress,
       divider_open_diode_stress and divider_open_drain_stress on the whole
       circuit with the first upper divider unit open (divider_open bench,
       with its case netlist in tests/cases); runs/regulation_divider_open.txt.
   * - V6
     - Two of the three mismatch runs that the specification names were
       missing. Only the comparator had its 30 samples.
     - serious
     - Fixed-seed 30-sample runs of the oscillator and of the divider, as rows
       of the project's own.
     - rows oscillator_monotonic, oscillator_step_min and
       oscillator_f15_slow_cold, 30 samples (oscillator bench); row
       divider_vpgm_error, sigma at most 20 mV over 30 samples (divider
       bench).
   * - V7
     - ngspice 45 cannot simulate the drawn diode's sidewall. With perim=20
       and no linear sidewall a regulation deck stopped with "timestep too
       small" at the inner node of a pump diode, at 1.431 us at tt. The cause
       is ngspice bug 870, fixed upstream after release 45: in the forward
       branch of the sidewall charge the diode takes the bottom junction's
       continuation constant, so the charge jumps by 0.25 V times cjsw times
       the perimeter at 0.145 V forward.
     - serious
     - The drawn core's schematic carries each diode as drawn. Its extraction
       is simulated with each pump diode's sidewall as a linear capacitor of
       cjsw times the perimeter, which is within about 10% from -5 V to
       0.145 V because mjsw is 0.038, through the project's own extracted
       netlist.
     - tests/cases/diode_sidewall_stall.sp, which stops at 51.1 ns with
       perim=20 and completes with perim=0 and a linear capacitor;
       scripts/pump_core_netlist.py, which writes the netlist that the
       extracted key simulates; LVS of the drawn core; Mikap design notes,
       section 2.3.
   * - V8
     - Minor points. The replica current spans about 104 to 149 uA by the
       kit's corner parameters, not the 110 to 140 uA that the cell claimed.
       The stress figures did not show a node pulled under ground, which the
       deep n-well junction, now a linear capacitor, would hide. The loop's
       stability was not stated.
     - minor
     - The replica bench prints the replica current at every corner
       over 30 samples. The cell's length already centres it at the sign-off
       corners, and its comment is corrected. At the crossings of sheet
       resistance against temperature it leaves the window, because the
       sheet spread alone is wider (pending). The stress include reports the
       lowest voltage on every node that carries a deep n-well. The design
       has no feedback amplifier and no self-biased block: every bias comes
       from a resistor, and the regulation loop is a hysteretic on-off loop,
       whose bounded limit cycle in the regulation bench is its stability
       evidence.
     - rows replica_current (30 samples, 110 to 140 uA) and
       replica_off_current; rows regulation_well_min and disable_well_min, at
       least -0.3 V; the ripple row as the bound of the limit cycle;
       runs/crossings/replica.txt.

3. Minor points
===============

Sixteen codes at 12% span only 5.5 times, so steps may be 14% (a span of 7).
The vin node carries a local decoupling capacitor for the diodes' edge current.
Every level_up settles off with vlogic at 0 V, and a disabled ring holds its
nodes at a rail. The middle node of a stacked capacitor has no DC path, so
every deck that holds the pump sets the simulator's shunt option. The
comparator tail has about 0.4 V of headroom at slow_cold, which the comparator
bench checks at that corner.

4. CPU time
===========

One whole-circuit regulation deck (20 us of transient, the logic in d_cosim,
one ngspice thread) took 6 min 2 s of wall time and 5 min 56 s of CPU time at
tt on this machine with the first schematic, run as ``signoff sim
signoff/mikap.toml regulation --corner tt``. The plan's 67 us limit cycle is
in fact 67 ns. The faster comparator and the phase-holding clock gate ask for
finer time steps, and the extracted pump core carries more nodes, so the
same deck on the extracted core took 16 min of wall time at tt and 14.5 min
at fast_hot, with twelve simulations sharing the 8 cores (main at 707f6ce).
The regulation bench at slow_cold is the longest run of a CI run.

With the model, the 200-sample population, worst_sample, the logic's flow
and its cocotb bench, the fresh-clone ``.ci/run`` of d0ccd35 took 27 min
34 s on 8 cores, within the 30 minutes that CI aims at, while runs of the
same simulations took 34 min 36 s (c6dfa25) and 30 min 58 s (14ec12b), so
the aim is not reliably met (Mikap design notes, section 8.4).

5. Review of the landed specification
=====================================

The built specification was read again: its cells, logic, scripts and
records by one reviewer, the README and datasheet as an integrator would
read them by a second, and whole-circuit runs at crossings and seeds that
the project had not used were compared with the records. The table keeps
each finding with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - At ff, 90 C with high sheet resistance the replica draws 103.1 uA,
       3.1 uA over the fuse, while a trial at the 7.0 V tap passed a code up
       to 4.25 uA short (the fast_hot figure). By that arithmetic a part
       whose boundary code is slow locks it and then runs with its loop open
       just under 7.0 V.
     - serious
     - The search runs its precharge, recharges and trials at a trial tap of
       7.1 V (trial high with level 00), so a passing code holds the
       replica's current at 7.0 V with a surplus, and the lock returns to
       the 7.0 V tap. The replica keeps its window at the sign-off corners.
     - row replica_margin_net of the project's own (model bench, every
       corner): the replica's margin over the fuse less the largest
       shortfall that a trial passes at the locked code, above zero.
       runs/trial_level_crossing.txt: the model's calibration at ff, 3.0 V
       and ff, 3.6 V, both at 90 C with high sheet resistance, with f(1) 3%
       low, before and after the trial level. runs/trial_level_margin.txt.
       The cocotb bench's fast_part and code_short_of_replica cases, which
       missed three checks before, pass.
   * - W2
     - worst_sample ranked seeds on the comparator and divider with the
       oscillator, replica and pump nominal, although those move the locked
       code, and its shortlist missed two of the screening's 12 lowest
       seeds.
     - serious
     - The first pass takes each seed's replica and oscillator beside its
       comparator and divider, and the seed check reads the replica's ratio,
       at the end of the instance list, as well as fb.
     - tests/model/test_screening.py, with a made-up population whose worst
       sample comes from a low replica at nominal trips; worst_sample row,
       whose seed is compared with the population's lowest in the CI record
       (README, section 2.4).
   * - W3
     - The extraction netlist wrote rs_int = 981 on every diode, true only
       while every diode is 25 um2.
     - minor
     - scripts/pump_core_netlist.py takes each diode's rs_int from its
       extracted area.
     - unit tests of the netlist script (known answer, a diode of another
       area, a garbled line that must fail).
   * - W4
     - The flow timed only the -40 C Liberty files.
     - minor
     - logic_flow also times ss_100C_1v60 and prints the worse slack of the
       three.
     - rows logic_setup_slack and logic_hold_slack (logic_flow).
   * - W5
     - The documents disagreed on several figures, and lacked pin levels,
       per-supply currents, a timing diagram and known limitations.
     - minor
     - The datasheet gives each supply's current, the pins' input levels, a
       timing diagram of the modes and its known limitations; the figures
       come from one CI run.
     - reading of the datasheet at the next review.
   * - W6
     - The LOOK decision reads reached through the synchroniser, so only
       crossings in the first 300 ns of the 500 ns window count, while the
       notes described five cycles.
     - minor
     - The window is stated as built (Mikap design notes, section 1.1).
     - cocotb bench (trial cases), Mikap design notes, section 1.1.
   * - W7
     - The overvoltage trip was not run at ff, 3.0 V, 90 C with high sheet
       resistance, where it extrapolates to about 7.5 V.
     - minor
     - The regulator bench was run at five crossings, that one included,
       for both overvoltage taps. There the trips are 7.48 V at level 00 and
       8.32 V at level 10, under their rows, and both stand in
       signoff/pending.
     - runs/crossings/regulator.txt and runs/crossings/overvoltage_peak.txt;
       pending rows overvoltage_trip_crossings and
       overvoltage_trip_peak_crossings.
   * - W8
     - model_agreement's transistor figure was extrapolated, and the chain's
       last two windows differed by as much as the agreement itself.
     - minor
     - The chain is extrapolated from four windows, and the difference of
       the last two extrapolations is printed beside model_agreement.
     - model bench (model.unregulated_error_mv and its extrapolation error).

6. Review of the modes
======================

The plan's verify level and shaped pulse were reviewed before they were
built, in the same way. The table keeps what that review found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The modes' CPU time was budgeted at 9,000 s of CPU against CI runs of
       11,800 to 13,800 s, and the extended regulation run adds more.
     - serious
     - CI is budgeted at 12,000 s from measured figures, the mode segment
       is kept to about 11 us, and ``.ci/run`` prints its wall and CPU time.
     - the CI log; ci_time in signoff/pending while the budget is not met.
   * - M2
     - A switched-MIM replica spans 1.285 against the window's 1.273, and
       each of its cycles steps vpgm by 250 mV.
     - serious
     - Candidate dropped. The trial level protects the fuse (W1), and the
       replica keeps its window at the sign-off corners.
     - row replica_current; row replica_margin_net.
   * - M3
     - enable falls with fire high and the bench clock stopped. fire and
       ready were registers and stayed high while vpgm discharged.
     - serious
     - fire and ready are gated by the enable pin like pump_en, within the
       5 ns bound of the flow's constraints.
     - cocotb cases fire_clock_stopped and ready_clock_stopped (rows
       logic_fire_clock_stopped and logic_ready_clock_stopped); logic_flow
       with fire and ready under the 5 ns bound.
   * - M4
     - reached is a latch, not a level. Entering verify with the latch set
       raised ready near 0.5 V, a pulse's return raised it at 6.72 V, a
       clear released at a tap change caught a stale above, and a verify
       request that fell during an entry was lost.
     - serious
     - reached_clear is held across every change of tap or pump_en until
       two cycles after it, ready rises only at the requested level after a
       fresh crossing, verify is read again when a change completes, and
       every wait for reached has the 40-cycle timeout.
     - cocotb cases verify_latch_set, pulse_return, verify_exit_above and
       verify_fall_in_entry (rows logic_*); row verify_time (regulation
       bench, vpgm within 2% of its level at ready).
   * - M5
     - A level-10 overvoltage trip up to 10.0 V would let vpgm peak near
       10 V with a divider unit open, and the divider's top MIM pair would
       then hold 5.1 V.
     - serious
     - The level-10 trip is 8.55 to 9.6 V, from a second tap of the
       overvoltage string.
     - row overvoltage_trip_peak (regulator bench, every corner, and the
       crossings); overvoltage_peak bench with level 10 and divider unit 1
       open, rows overvoltage_peak_vpgm and overvoltage_peak_mim_stress.

The lesser points were taken in as planned. Every 7.0 V measure of the
regulation run is bounded to the specification's window. The divider has 385
units with its five taps, and each tap lies on a capacitor-held node or one
or two units from one. Width codes under 10 count as 10. The bench's pulse
uses width 20. The three new level shifters and pin drivers come after the
matched blocks, and the draw check was run again with both seeds equal.

7. Review of the modes as built
===============================

The landed modes were read again (logic, regulator cells, whole-circuit
bench and mode rows, and the waveforms of the fresh-clone run at tt). The
table keeps what that review found and how each finding is covered.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - verify raised during calibration and held. LOCK set ready and DONE
       left for the verify entry one cycle later, so ready was high for
       100 ns at level 00 with vpgm near 7.0 V while 5.0 V was asked for.
     - serious
     - LOCK goes straight to VERIFY_DISCHARGE, with reached_clear held, when
       verify is requested, and to DONE with ready otherwise (design notes
       1.11).
     - cocotb case verify_from_enable (figure
       logic_bench.verify_from_enable_failures): ready never rises at level
       00 while verify is high.
   * - N2
     - enable low for less than a clock cycle, or with the clock stopped.
       pump_en and fire came back with the pin, because their registers
       clear only at the next edge; with the clock stopped the fuse drew
       from a discharged vpgm.
     - minor
     - pump_en, replica_en, fire and ready are gated by enable_sync as well
       as the pin: it falls at once with the pin and rises only two edges
       after the pin returns, after the sequencer has gone to IDLE. The pin
       still holds the 5 ns bound (design notes 1.12).
     - cocotb case enable_pulse (figure logic_bench.enable_pulse_failures):
       a 50 ns enable low pulse during fire with the clock running and with
       it stopped; logic_flow with the four outputs under the 5 ns bound.
   * - N3
     - zap rising one or two cycles before ready was still seen as a rise
       in DONE and fired a full pulse.
     - minor
     - Only a rise seen in DONE counts: the zap history (zap_sync and
       zap_last) is held high outside DONE, so the pin must be sampled low
       at or after the edge that raises ready (design notes 1.13).
     - cocotb case zap_before_ready (figure
       logic_bench.zap_before_ready_failures): zap 70 and 170 ns before
       ready gives no pulse, zap 30 ns after ready gives one.
   * - N4
     - CI's cost: the fresh-clone run of f607892 took 19,413 s of CPU on 8
       cores, and a 2-core machine would exceed CI's 7,200 s of wall time.
     - serious
     - CI within 10,000 s of CPU, every row, corner, sample count, seed and
       fault kept: the whole-circuit decks at ngspice's analog trtol and on
       KLU, each oscillator code from its operating point, five timed codes
       in the population, the model's own rows apart from the chain and the
       divider bench from operating points (design notes 3.6 to 3.9 and 8.7
       to 8.12).
     - .ci/run prints its CPU time: 9,776 s and 26 min 3 s in the fresh-clone
       run of 9eef8f4 on 8 cores, and 10,284 s and 27 min 25 s for the same
       simulations at 72c196a, so ci_time stays in signoff/pending. The rerun
       on 2 cores is left to the next review.
   * - N5
     - An overload or a shorted fuse after ready. DONE and VERIFY_DONE never
       looked at reached again, so ready stayed high while vpgm collapsed,
       and the platform programmed from a low vpgm with no flag.
     - serious
     - reached is re-armed in DONE and VERIFY_DONE (a clear held for two
       cycles after every crossing; the clear does not touch the clock
       gate, which follows above), and when no crossing comes within the
       40-cycle timeout ready falls, cal_error rises and pump_en drops
       (design notes 1.14).
     - cocotb case overload_after_ready (figure
       logic_bench.overload_after_ready_failures): 300 uA after ready at
       7.0 V and in verify; recorded whole-circuit run at tt,
       runs/overload_after_ready.txt.
   * - N6
     - vcc falls after calibration; the locked code can then leave vpgm
       under the trip.
     - minor
     - None in the circuit; the datasheet states the limit (sections 3 and
       10) and asks for a new calibration (4.2 and 4.4).
     - No bench.
