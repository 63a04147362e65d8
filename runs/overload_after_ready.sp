Mikap overload after ready
* ==============================================================================
* overload_after_ready.sp : whole macro with mikap_cal in d_cosim, fuse load
* raised to 300 uA after ready
* ==============================================================================
* Recorded-run deck for review finding N5 (design review, modes as built).
* A copy of benches/regulation.sp with the trim platform changed: no zap and
* no verify, the fuse's 100 uA while ready is high at level 00 as in
* benches/whole_circuit.inc, and from 12 us another 200 uA on the same
* condition, so the fuse draws 300 uA while ready stays high. Ready comes
* at about 10.8 us at tt. The run ends at 17 us, 5 us after the step,
* because the 40-cycle timeout runs from the last clear before the collapse
* (a first run that ended at 16 us stopped just short of it). Run by
* runs/overload_after_ready.sh, which takes the corner header and the cells
* of a regulation run that signoff wrote; the record is
* runs/overload_after_ready.txt.

.include $ROOT/cells/regulator.spice
.include $ROOT/cells/oscillator.spice
.include $ROOT/cells/mikap.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

* Reference source resistance
.param vref_ohm = 200

.include $ROOT/benches/whole_circuit.inc

* ------------------------------------------------------------------------------
* Overload
* ------------------------------------------------------------------------------
* 200 uA more than the fuse's 100 uA from 12 us while ready is high at level
* 00, fading below 0.3 V like the fuse's own sink

voverload overload_on 0 pwl(0 0 12u 0 12.001u 1)
boverload vpgm 0 i = 200u * v(overload_on) * logic_high(v(ready))
+                    * (1 - logic_high(v(level0))) * (1 - logic_high(v(level1)))
+                    * (1 - exp(-max(v(vpgm), 0) / 0.1))

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm vlogic ready cal_error enable pump_en reached_clear reached fire level0 level1 code0 code1 code2 code3
save v(xmikap.above) v(xmikap.over)
tran 0.5n 17u 0 0.5n

* waveforms for the record, in the run folder
wrdata overload_waves.txt v(vpgm) v(ready) v(cal_error) v(pump_en) v(reached_clear) v(reached) v(xmikap.above)

meas tran vlogic_v find v(vlogic) at=1u
let vhalf = vlogic_v / 2
let ahalf = 1.65

* A failed measure keeps its old value, so each event starts at -1
let t_en = -1
let t_ready = -1
let t_ready_fall = -1
let t_error = -1
let t_pump_off = -1
let t_above_last = -1
meas tran t_en         when v(enable)=vhalf rise=1
meas tran t_ready      when v(ready)=vhalf rise=1
meas tran t_ready_fall when v(ready)=vhalf fall=1 from=12u
meas tran t_error      when v(cal_error)=vhalf rise=1
meas tran t_pump_off   when v(pump_en)=vhalf fall=1 from=12u
meas tran t_above_last when v(xmikap.above)=ahalf fall=last from=11u

* Regulation at the fuse's 100 uA, with the latch re-armed, from 1 us after
* ready to the step
let t_settle = t_ready + 1u
meas tran vpgm_avg_v avg v(vpgm) from=$&t_settle to=12u
meas tran vpgm_max_v max v(vpgm) from=$&t_settle to=12u
meas tran vpgm_min_v min v(vpgm) from=$&t_settle to=12u
meas tran vpgm_step_v find v(vpgm) at=12u
let ripple_mv = (vpgm_max_v - vpgm_min_v) * 1000

* After the step
meas tran vpgm_at_ready_fall_v find v(vpgm) at=$&t_ready_fall
meas tran vpgm_end_v find v(vpgm) at=17u
meas tran ready_end_v find v(ready) at=17u
meas tran cal_error_end_v find v(cal_error) at=17u
meas tran pump_en_end_v find v(pump_en) at=17u
meas tran code0_v find v(code0) at=12u
meas tran code1_v find v(code1) at=12u
meas tran code2_v find v(code2) at=12u
meas tran code3_v find v(code3) at=12u
let code_locked = (code0_v gt vhalf) + 2*(code1_v gt vhalf) + 4*(code2_v gt vhalf) + 8*(code3_v gt vhalf)

let t_en_us = t_en * 1e6
let t_ready_us = t_ready * 1e6
let t_ready_fall_us = t_ready_fall * 1e6
let t_error_us = t_error * 1e6
let t_pump_off_us = t_pump_off * 1e6
let t_above_last_us = t_above_last * 1e6
let step_to_ready_fall_us = (t_ready_fall - 12u) * 1e6
let above_to_ready_fall_us = (t_ready_fall - t_above_last) * 1e6

echo "t_en_us = $&t_en_us"
echo "t_ready_us = $&t_ready_us"
echo "code_locked = $&code_locked"
echo "vpgm_avg_v = $&vpgm_avg_v"
echo "ripple_mv = $&ripple_mv"
echo "vpgm_min_v = $&vpgm_min_v"
echo "vpgm_step_v = $&vpgm_step_v"
echo "t_above_last_us = $&t_above_last_us"
echo "t_ready_fall_us = $&t_ready_fall_us"
echo "t_error_us = $&t_error_us"
echo "t_pump_off_us = $&t_pump_off_us"
echo "step_to_ready_fall_us = $&step_to_ready_fall_us"
echo "above_to_ready_fall_us = $&above_to_ready_fall_us"
echo "vpgm_at_ready_fall_v = $&vpgm_at_ready_fall_v"
echo "vpgm_end_v = $&vpgm_end_v"
echo "ready_end_v = $&ready_end_v"
echo "cal_error_end_v = $&cal_error_end_v"
echo "pump_en_end_v = $&pump_en_end_v"
.endc

.end
