Mikap broken-loop bench
* ==============================================================================
* broken_loop.sp : whole macro with the reference cut off or at 0 V
* ==============================================================================

.include $ROOT/cells/regulator.spice
.include $ROOT/cells/oscillator.spice
.include $ROOT/cells/mikap.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

* Reference source resistance. vref_ohm = 1e12 cuts the pin off its source,
* which then sets only its starting voltage: vref = 3.3 stands for an open
* pin that floats up to the comparator tail, the state in which the
* comparator never trips, and vref = 0 for a reference stuck at ground.
.param vref_ohm = 200

.include $ROOT/benches/whole_circuit.inc

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm ready cal_error pump_en vref
tran 0.5n 12u 0 0.5n

* No measure here may fail: the loop is broken on purpose, so ready may never
* rise and cal_error may never fall.
let last            = length(time) - 1
let vpgm_peak_v     = vecmax(v(vpgm))
let vpgm_end_v      = v(vpgm)[last]
let vref_end_v      = v(vref)[last]
let ready_max_v     = vecmax(v(ready))
let cal_error_end_v = v(cal_error)[last]
let pump_en_end_v   = v(pump_en)[last]

echo "vpgm_peak_v = $&vpgm_peak_v"
echo "vpgm_end_v = $&vpgm_end_v"
echo "vref_end_v = $&vref_end_v"
echo "ready_max_v = $&ready_max_v"
echo "cal_error_end_v = $&cal_error_end_v"
echo "pump_en_end_v = $&pump_en_end_v"
.endc

.end
