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
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm ready cal_error enable vlogic vvcc#branch code0 code1 code2 code3 above reached
save v(vcc) v(xmikap.vin) v(xmikap.xoscillator.ref) v(xmikap.xoscillator.refb) v(xmikap.xpump.a1) v(xmikap.xpump.a2) v(xmikap.xpump.a3) v(xmikap.xpump.a4) v(xmikap.xpump.am2) v(xmikap.xpump.am3) v(xmikap.xpump.am4) v(xmikap.xpump.b1) v(xmikap.xpump.b2) v(xmikap.xpump.b3) v(xmikap.xpump.b4) v(xmikap.xpump.bm2) v(xmikap.xpump.bm3) v(xmikap.xpump.bm4) v(xmikap.xpump.plate_a1) v(xmikap.xpump.plate_a2) v(xmikap.xpump.plate_a3) v(xmikap.xpump.plate_a4) v(xmikap.xpump.plate_b1) v(xmikap.xpump.plate_b2) v(xmikap.xpump.plate_b3) v(xmikap.xpump.plate_b4) v(xmikap.xregulator.xdivider.topmid) v(xmikap.xregulator.xdivider.s288) v(xmikap.xregulator.xdivider.s190) v(xmikap.xregulator.xdivider.tap92) v(xmikap.xregulator.xdivider.tap66) v(xmikap.xregulator.xdivider.tap56) v(xmikap.xregulator.xovervoltage.mid) v(xmikap.xregulator.xovervoltage.sense)
tran 0.5n 20u 0 0.5n

* waveforms for the plot of make run, in the run folder
wrdata regulation_waves.txt v(vpgm) v(ready) v(code0) v(code1) v(code2) v(code3) v(vlogic)

meas tran t_en    when v(enable)=0.8 rise=1
meas tran t_ready when v(ready)=0.8 rise=1
meas tran error_max max v(cal_error)
let t_settle = t_ready + 2u
let t_end = 20u
meas tran vpgm_avg_v  avg v(vpgm) from=$&t_settle to=$&t_end
meas tran vpgm_max    max v(vpgm) from=$&t_settle to=$&t_end
meas tran vpgm_min    min v(vpgm) from=$&t_settle to=$&t_end
meas tran ivcc_avg    avg vvcc#branch from=$&t_settle to=$&t_end

* ready counts once vpgm stays within 2% of its final average
let band_high = vpgm_avg_v * 1.02
let band_low  = vpgm_avg_v * 0.98
meas tran vpgm_at_ready find v(vpgm) at=$&t_ready
let t_valid = t_ready
* A band that vpgm never leaves after ready leaves its measure at 0.
let t_last_low  = 0
let t_last_high = 0
meas tran t_last_low  when v(vpgm)=$&band_low  cross=last
meas tran t_last_high when v(vpgm)=$&band_high cross=last
if t_last_low > t_valid
  let t_valid = t_last_low
end
if t_last_high > t_valid
  let t_valid = t_last_high
end

let t_ready_us = (t_valid - t_en) * 1e6
let ripple_mv  = (vpgm_max - vpgm_min) * 1000
let ivcc_ma    = -ivcc_avg * 1000
let last = length(time) - 1
let code_locked = (v(code0)[last] gt 0.8) + 2*(v(code1)[last] gt 0.8) + 4*(v(code2)[last] gt 0.8) + 8*(v(code3)[last] gt 0.8)

.include $ROOT/benches/stress.inc

echo "t_ready_us = $&t_ready_us"
echo "vpgm_avg_v = $&vpgm_avg_v"
echo "ripple_mv = $&ripple_mv"
echo "ivcc_ma = $&ivcc_ma"
echo "code_locked = $&code_locked"
echo "cal_error_v = $&error_max"
.endc

.end
