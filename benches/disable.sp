Mikap disable bench
* ==============================================================================
* disable.sp : enable falls at the precharge trip point
* ==============================================================================

.include $ROOT/cells/regulator.spice
.include $ROOT/cells/oscillator.spice
.include $ROOT/cells/mikap.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

.param vref_ohm = 200

.include $ROOT/benches/whole_circuit.inc

* ------------------------------------------------------------------------------
* Enable and clock stop
* ------------------------------------------------------------------------------
* tripped rises to 1 V with a 1 ns time constant at the first rise of the
* comparator's above, which comes during the code-15 precharge, and then
* holds. Each sink draws its source's voltage over 50 Ohm times tripped from
* the pin, so enable and the bench clock fall through their own 50 Ohm as if
* their sources had, and the clock gives no edge after enable has fallen.
* A part that never trips is disabled at 3.8 us, so that its discharge is
* still measured and the run stays short.

btrip    0       tripped  i = 1m * (1 - v(tripped))
+                         * max(u(v(xmikap.above) - 0.5*v(vcc)), u(time - 3.8u))
ctrip    tripped 0        1p
rtrip    tripped 0        1g

bstop_en enable  0        i = v(enable_source) / 50 * v(tripped)
bstop_ck clk     0        i = v(clk_source) / 50 * v(tripped)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm enable clk vlogic pump_en replica_en code0 code1 code2 code3 vvcc#branch
save v(vcc) v(xmikap.vin) v(xmikap.xoscillator.ref) v(xmikap.xoscillator.refb) v(xmikap.xpump.a1) v(xmikap.xpump.a2) v(xmikap.xpump.a3) v(xmikap.xpump.a4) v(xmikap.xpump.am2) v(xmikap.xpump.am3) v(xmikap.xpump.am4) v(xmikap.xpump.b1) v(xmikap.xpump.b2) v(xmikap.xpump.b3) v(xmikap.xpump.b4) v(xmikap.xpump.bm2) v(xmikap.xpump.bm3) v(xmikap.xpump.bm4) v(xmikap.xpump.plate_a1) v(xmikap.xpump.plate_a2) v(xmikap.xpump.plate_a3) v(xmikap.xpump.plate_a4) v(xmikap.xpump.plate_b1) v(xmikap.xpump.plate_b2) v(xmikap.xpump.plate_b3) v(xmikap.xpump.plate_b4) v(xmikap.xregulator.xdivider.topmid) v(xmikap.xregulator.xdivider.s288) v(xmikap.xregulator.xdivider.s190) v(xmikap.xregulator.xdivider.tap92) v(xmikap.xregulator.xdivider.tap66) v(xmikap.xregulator.xdivider.tap56) v(xmikap.xregulator.xovervoltage.mid) v(xmikap.xregulator.xovervoltage.sense)
save tripped

* The run stops 4.1 us after the trip, past the off-current window, because
* nothing moves after that.
stop when v(tripped) > 0.5
tran 0.5n 8u 0 0.5n
let last = length(time) - 1
let t_halt = time[last]
if t_halt lt 7.999u
  let t_end = t_halt + 4.1u
  delete all
  stop when time > $&t_end
  resume
end

* Enable edges and any clock edge after the fall
meas tran vlogic_dc    avg v(vlogic) from=0.5u to=0.9u
let half = vlogic_dc / 2
meas tran t_rise       when v(enable)=$&half rise=1
meas tran t_fall       when v(enable)=$&half fall=1
meas tran t_clock_last when v(clk)=$&half rise=last
let clock_edges_after_fall = t_clock_last gt t_fall

meas tran vpgm_at_fall find v(vpgm) at=$&t_fall
meas tran code0_at_fall find v(code0) at=$&t_fall
meas tran code1_at_fall find v(code1) at=$&t_fall
meas tran code2_at_fall find v(code2) at=$&t_fall
meas tran code3_at_fall find v(code3) at=$&t_fall
let code_at_fall = (code0_at_fall gt half) + 2*(code1_at_fall gt half) + 4*(code2_at_fall gt half) + 8*(code3_at_fall gt half)
meas tran t_pump_off   when v(pump_en)=$&half fall=last
meas tran t_replica_off when v(replica_en)=$&half fall=last
let pump_off_ns    = (t_pump_off - t_fall) * 1e9
let replica_off_ns = (t_replica_off - t_fall) * 1e9
meas tran t_low        when v(vpgm)=0.5 fall=last
let t_discharge_us = (t_low - t_fall) * 1e6

* Off current from 3 to 4 us after the fall. It still eases by about 10% over
* the next microsecond.
let t_off_start = t_fall + 3u
let t_off_end   = t_fall + 4u
meas tran ivcc_off     avg vvcc#branch from=$&t_off_start to=$&t_off_end
let ivcc_off_ua = -ivcc_off * 1e6

.include $ROOT/benches/stress.inc

let t_fall_us = t_fall * 1e6
echo "t_enable_fall_us = $&t_fall_us"
echo "vpgm_at_fall_v = $&vpgm_at_fall"
echo "code_at_fall = $&code_at_fall"
echo "clock_edges_after_fall = $&clock_edges_after_fall"
echo "pump_en_off_ns = $&pump_off_ns"
echo "replica_en_off_ns = $&replica_off_ns"
echo "t_discharge_us = $&t_discharge_us"
echo "ivcc_off_ua = $&ivcc_off_ua"
.endc

.end
