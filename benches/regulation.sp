Mikap regulation bench
* ==============================================================================
* regulation.sp : whole macro with mikap_cal in d_cosim
* ==============================================================================

.include $ROOT/cells/regulator.spice
.include $ROOT/cells/oscillator.spice
.include $ROOT/cells/mikap.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

* Reference source resistance, raised to open the reference in a recorded run
.param vref_ohm = 200

.include $ROOT/benches/whole_circuit.inc

* ------------------------------------------------------------------------------
* Trim platform after the specification's window
* ------------------------------------------------------------------------------
* One zap at 20 us, then verify from 25.0 to 29.4 us. The fuse draws 100 uA
* while fire is high and 20 uA in verify (benches/whole_circuit.inc).

vzap     zap_source    0 pwl(0 0 20u 0 20.001u {vlogic} 20.3u {vlogic} 20.301u 0)
rzap     zap_source    zap 50
vverify  verify_source 0 pwl(0 0 25u 0 25.001u {vlogic} 29.4u {vlogic} 29.401u 0)
rverify  verify_source verify 50

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm ready cal_error enable vlogic vvcc#branch vmeter_vlogic#branch vvref#branch code0 code1 code2 code3 above reached
save zap verify fire level0 level1 trial
save v(vcc) v(xmikap.vin) v(xmikap.xoscillator.ref) v(xmikap.xoscillator.refb) v(xmikap.xpump.a1) v(xmikap.xpump.a2) v(xmikap.xpump.a3) v(xmikap.xpump.a4) v(xmikap.xpump.am2) v(xmikap.xpump.am3) v(xmikap.xpump.am4) v(xmikap.xpump.b1) v(xmikap.xpump.b2) v(xmikap.xpump.b3) v(xmikap.xpump.b4) v(xmikap.xpump.bm2) v(xmikap.xpump.bm3) v(xmikap.xpump.bm4) v(xmikap.xpump.plate_a1) v(xmikap.xpump.plate_a2) v(xmikap.xpump.plate_a3) v(xmikap.xpump.plate_a4) v(xmikap.xpump.plate_b1) v(xmikap.xpump.plate_b2) v(xmikap.xpump.plate_b3) v(xmikap.xpump.plate_b4) v(xmikap.xregulator.xdivider.topmid) v(xmikap.xregulator.xdivider.s288) v(xmikap.xregulator.xdivider.s190) v(xmikap.xregulator.xdivider.tap92) v(xmikap.xregulator.xdivider.tap66) v(xmikap.xregulator.xdivider.tap56) v(xmikap.xregulator.xovervoltage.mid) v(xmikap.xregulator.xovervoltage.sense)
* The run ends 0.5 us after ready returns at 7.0 V from verify, so a slow
* exit at any corner still has its band checked. It stops at 34 us whatever
* happens, and a missing return then fails its measure.
stop when time > 29.4u
tran 0.5n 34u 0 0.5n
let last = length(time) - 1
if time[last] lt 33.999u
  delete all
  stop when v(ready) lt 0.9
  resume
end
let last = length(time) - 1
if time[last] lt 33.999u
  delete all
  stop when v(ready) gt 0.9
  resume
end
let last = length(time) - 1
let t_stop = time[last] + 0.5u
if t_stop lt 34u
  delete all
  stop when time > $&t_stop
  resume
end

* waveforms for the plot of make run, in the run folder
wrdata regulation_waves.txt v(vpgm) v(ready) v(code0) v(code1) v(code2) v(code3) v(vlogic) v(enable) v(zap) v(verify) v(fire) v(level0) v(level1) v(trial)

meas tran t_en    when v(enable)=0.8 rise=1
meas tran t_ready when v(ready)=0.8 rise=1
meas tran error_max max v(cal_error)
let t_settle = t_ready + 2u
let t_end = 20u
meas tran vpgm_avg_v  avg v(vpgm) from=$&t_settle to=$&t_end
meas tran vpgm_max    max v(vpgm) from=$&t_settle to=$&t_end
meas tran vpgm_min    min v(vpgm) from=$&t_settle to=$&t_end
meas tran ivcc_avg    avg vvcc#branch from=$&t_settle to=$&t_end
meas tran ivlogic_avg avg vmeter_vlogic#branch from=$&t_settle to=$&t_end
meas tran ivref_avg   avg vvref#branch from=$&t_settle to=$&t_end
meas tran ivcc_cal    avg vvcc#branch from=$&t_en to=$&t_ready

* ready counts once vpgm stays within 2% of its final average
let band_high = vpgm_avg_v * 1.02
let band_low  = vpgm_avg_v * 0.98
meas tran vpgm_at_ready find v(vpgm) at=$&t_ready
let t_valid = t_ready
* A band that vpgm never leaves after ready leaves its measure at 0.
let t_last_low  = 0
let t_last_high = 0
meas tran t_last_low  when v(vpgm)=$&band_low  cross=last to=$&t_end
meas tran t_last_high when v(vpgm)=$&band_high cross=last to=$&t_end
if t_last_low > t_valid
  let t_valid = t_last_low
end
if t_last_high > t_valid
  let t_valid = t_last_high
end

let t_ready_us = (t_valid - t_en) * 1e6
let ripple_mv  = (vpgm_max - vpgm_min) * 1000
let ivcc_ma    = -ivcc_avg * 1000
let ivlogic_ua = ivlogic_avg * 1e6
let ivref_ua   = -ivref_avg * 1e6
let ivcc_calibration_ma = -ivcc_cal * 1000
let last = length(time) - 1
let code_locked = (v(code0)[last] gt 0.8) + 2*(v(code1)[last] gt 0.8) + 4*(v(code2)[last] gt 0.8) + 8*(v(code3)[last] gt 0.8)

* ------------------------------------------------------------------------------
* Shaped pulse
* ------------------------------------------------------------------------------
* The events are read from the logic's own outputs, so a sequence that never
* gets there leaves its measure failed and the bench with it.

meas tran vlogic_v find v(vlogic) at=1u
let vhalf = vlogic_v / 2
meas tran t_fire_on    when v(fire)=vhalf rise=1 from=$&t_end
meas tran t_fire_off   when v(fire)=vhalf fall=1 from=$&t_end
meas tran t_pulse_ready when v(ready)=vhalf rise=1 from=$&t_fire_off
meas tran t_verify_on  when v(verify)=vhalf rise=1
meas tran t_verify_off when v(verify)=vhalf fall=1
meas tran t_entry_ready when v(ready)=vhalf rise=1 from=$&t_verify_on
meas tran t_exit_ready  when v(ready)=vhalf rise=1 from=$&t_verify_off
let t_plateau = t_fire_off - 0.5u
let last = length(time) - 1
let t_stop = time[last]

meas tran pulse_peak_v    find v(vpgm) at=$&t_fire_on
meas tran pulse_plateau_v avg v(vpgm) from=$&t_plateau to=$&t_fire_off
meas tran t_glitch_end    when v(vpgm)=7.0 fall=1 from=$&t_fire_on
let pulse_glitch_us = (t_glitch_end - t_fire_on) * 1e6

* Return once vpgm stays within 2% of its level until verify rises
meas tran pulse_final_v avg v(vpgm) from=$&t_pulse_ready to=$&t_verify_on
let pulse_band_low  = pulse_final_v * 0.98
let pulse_band_high = pulse_final_v * 1.02
let t_pulse_valid = t_pulse_ready
let t_pulse_last_low  = 0
let t_pulse_last_high = 0
meas tran t_pulse_last_low  when v(vpgm)=$&pulse_band_low  cross=last from=$&t_fire_off to=$&t_verify_on
meas tran t_pulse_last_high when v(vpgm)=$&pulse_band_high cross=last from=$&t_fire_off to=$&t_verify_on
if t_pulse_last_low > t_pulse_valid
  let t_pulse_valid = t_pulse_last_low
end
if t_pulse_last_high > t_pulse_valid
  let t_pulse_valid = t_pulse_last_high
end
let pulse_return_us = (t_pulse_valid - t_fire_off) * 1e6

* ------------------------------------------------------------------------------
* Verify level
* ------------------------------------------------------------------------------

meas tran verify_level_v avg v(vpgm) from=$&t_entry_ready to=$&t_verify_off
meas tran verify_max     max v(vpgm) from=$&t_entry_ready to=$&t_verify_off
meas tran verify_min     min v(vpgm) from=$&t_entry_ready to=$&t_verify_off
let verify_ripple_mv = (verify_max - verify_min) * 1000

* Entry and exit count once vpgm stays within 2% of the level that it
* enters: the verify average, then the 7.0 V average of the window above
let entry_band_low  = verify_level_v * 0.98
let entry_band_high = verify_level_v * 1.02
let t_entry_valid = t_entry_ready
let t_entry_last_low  = 0
let t_entry_last_high = 0
meas tran t_entry_last_low  when v(vpgm)=$&entry_band_low  cross=last from=$&t_verify_on to=$&t_verify_off
meas tran t_entry_last_high when v(vpgm)=$&entry_band_high cross=last from=$&t_verify_on to=$&t_verify_off
if t_entry_last_low > t_entry_valid
  let t_entry_valid = t_entry_last_low
end
if t_entry_last_high > t_entry_valid
  let t_entry_valid = t_entry_last_high
end
let t_exit_valid = t_exit_ready
let t_exit_last_low  = 0
let t_exit_last_high = 0
meas tran t_exit_last_low  when v(vpgm)=$&band_low  cross=last from=$&t_verify_off to=$&t_stop
meas tran t_exit_last_high when v(vpgm)=$&band_high cross=last from=$&t_verify_off to=$&t_stop
if t_exit_last_low > t_exit_valid
  let t_exit_valid = t_exit_last_low
end
if t_exit_last_high > t_exit_valid
  let t_exit_valid = t_exit_last_high
end
let verify_entry_us = (t_entry_valid - t_verify_on) * 1e6
let verify_exit_us  = (t_exit_valid - t_verify_off) * 1e6
let verify_time_us  = verify_entry_us
if verify_exit_us > verify_time_us
  let verify_time_us = verify_exit_us
end

.include $ROOT/benches/stress.inc

echo "t_ready_us = $&t_ready_us"
echo "vpgm_avg_v = $&vpgm_avg_v"
echo "ripple_mv = $&ripple_mv"
echo "ivcc_ma = $&ivcc_ma"
echo "ivlogic_ua = $&ivlogic_ua"
echo "ivref_ua = $&ivref_ua"
echo "ivcc_calibration_ma = $&ivcc_calibration_ma"
echo "code_locked = $&code_locked"
echo "cal_error_v = $&error_max"
echo "pulse_peak_v = $&pulse_peak_v"
echo "pulse_plateau_v = $&pulse_plateau_v"
echo "pulse_glitch_us = $&pulse_glitch_us"
echo "pulse_return_us = $&pulse_return_us"
echo "verify_level_v = $&verify_level_v"
echo "verify_ripple_mv = $&verify_ripple_mv"
echo "verify_entry_us = $&verify_entry_us"
echo "verify_exit_us = $&verify_exit_us"
echo "verify_time_us = $&verify_time_us"
.endc

.end
