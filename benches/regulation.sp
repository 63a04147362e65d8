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

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvcc    vcc_source    0 {vdd}
rvcc    vcc_source    vcc 0.5
vvlogic vlogic_source 0 {vlogic}
rvlogic vlogic_source vlogic 2
vvref   vref_source   0 {vref}
rvref   vref_source   vref {vref_ohm}

* ------------------------------------------------------------------------------
* Bench clock, reset and enable
* ------------------------------------------------------------------------------

vclk     clk_source    0 pulse(0 {vlogic} 20n 1n 1n 49n 100n)
rclk     clk_source    clk 50
venable  enable_source 0 pwl(0 0 1u 0 1.001u {vlogic})
renable  enable_source enable 50
vreset   reset_source  0 pwl(0 0 300n 0 301n {vlogic})
rreset   reset_source  rst_n 50

* ------------------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------------------

* One threshold, so no input passes through an unknown state, which Verilog
* would take as a second posedge.
ainputs [clk rst_n enable reached_logic] [d_clk d_rst_n d_enable d_reached] to_digital
.model to_digital adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic}

acal [d_clk d_rst_n d_enable d_reached]
+    [d_code3 d_code2 d_code1 d_code0 d_pump_en d_replica_en d_clear d_ready d_error]
+    null calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mikap_cal_cosim.vvp"]

aoutputs [d_code3 d_code2 d_code1 d_code0 d_pump_en d_replica_en d_clear d_ready d_error]
+        [l_code3 l_code2 l_code1 l_code0 l_pump_en l_replica_en l_clear ready cal_error]
+        to_analog
.model to_analog dac_bridge out_low=0 out_high={vlogic} t_rise=0.3n t_fall=0.3n

* ------------------------------------------------------------------------------
* Pin drivers and the reached load
* ------------------------------------------------------------------------------

xdrive0  l_code0      0 0 vlogic vlogic code0         sky130_fd_sc_hd__buf_2
xdrive1  l_code1      0 0 vlogic vlogic code1         sky130_fd_sc_hd__buf_2
xdrive2  l_code2      0 0 vlogic vlogic code2         sky130_fd_sc_hd__buf_2
xdrive3  l_code3      0 0 vlogic vlogic code3         sky130_fd_sc_hd__buf_2
xdriveen l_pump_en    0 0 vlogic vlogic pump_en       sky130_fd_sc_hd__buf_2
xdriverp l_replica_en 0 0 vlogic vlogic replica_en    sky130_fd_sc_hd__buf_2
xdrivecl l_clear      0 0 vlogic vlogic reached_clear sky130_fd_sc_hd__buf_2
xreached reached      0 0 vlogic vlogic reached_logic sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro and fuse load
* ------------------------------------------------------------------------------

xmikap code0 code1 code2 code3 pump_en replica_en reached_clear reached
+      vref vpgm vlogic vcc 0 mikap

cvpgm vpgm 0 50p

* The trim platform applies the 100 uA fuse current once ready is high. The
* sink fades below 0.3 V so that it cannot pull vpgm under ground.
bfuse vpgm 0 i = 100u / (1 + exp(-(v(ready) - 0.5*vlogic) / 0.02))
+                * (1 - exp(-max(v(vpgm), 0) / 0.1))

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm ready cal_error enable vlogic vvcc#branch code0 code1 code2 code3 above reached
save v(vcc) v(xmikap.vin) v(xmikap.xoscillator.ref) v(xmikap.xoscillator.refb) v(xmikap.xpump.a1) v(xmikap.xpump.a2) v(xmikap.xpump.a3) v(xmikap.xpump.a4) v(xmikap.xpump.am2) v(xmikap.xpump.am3) v(xmikap.xpump.am4) v(xmikap.xpump.b1) v(xmikap.xpump.b2) v(xmikap.xpump.b3) v(xmikap.xpump.b4) v(xmikap.xpump.bm2) v(xmikap.xpump.bm3) v(xmikap.xpump.bm4) v(xmikap.xpump.plate_a1) v(xmikap.xpump.plate_a2) v(xmikap.xpump.plate_a3) v(xmikap.xpump.plate_a4) v(xmikap.xpump.plate_b1) v(xmikap.xpump.plate_b2) v(xmikap.xpump.plate_b3) v(xmikap.xpump.plate_b4) v(xmikap.xregulator.fb) v(xmikap.xregulator.xdivider.top14)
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
* Largest voltage across every MIM capacitor and pump diode over the whole
* run. The control language has no two-argument max, so the running
* maximum uses max(x, y) = (x + y + |x - y|)/2.

let mim_max_v = 0
let stress    = vecmax(abs(v(xmikap.xpump.a1) - v(xmikap.xpump.plate_a1)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.am2) - v(xmikap.xpump.plate_a2)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.a2) - v(xmikap.xpump.am2)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.am3) - v(xmikap.xpump.plate_a3)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.a3) - v(xmikap.xpump.am3)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.am4) - v(xmikap.xpump.plate_a4)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.a4) - v(xmikap.xpump.am4)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.b1) - v(xmikap.xpump.plate_b1)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.bm2) - v(xmikap.xpump.plate_b2)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.b2) - v(xmikap.xpump.bm2)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.bm3) - v(xmikap.xpump.plate_b3)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.b3) - v(xmikap.xpump.bm3)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.bm4) - v(xmikap.xpump.plate_b4)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xpump.b4) - v(xmikap.xpump.bm4)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.vin) - 0))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(vpgm) - v(xmikap.xregulator.xdivider.top14)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xregulator.xdivider.top14) - v(xmikap.xregulator.fb)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xregulator.fb) - 0))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(xmikap.xoscillator.ref) - 0))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))
let stress    = vecmax(abs(v(vcc) - v(xmikap.xoscillator.refb)))
let mim_max_v = 0.5*(mim_max_v + stress + abs(mim_max_v - stress))

let diode_max_v = 0
let stress      = vecmax(abs(v(xmikap.xpump.a1) - v(xmikap.vin)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))
let stress      = vecmax(abs(v(xmikap.xpump.a2) - v(xmikap.xpump.a1)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))
let stress      = vecmax(abs(v(xmikap.xpump.a3) - v(xmikap.xpump.a2)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))
let stress      = vecmax(abs(v(xmikap.xpump.a4) - v(xmikap.xpump.a3)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))
let stress      = vecmax(abs(v(vpgm) - v(xmikap.xpump.a4)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))
let stress      = vecmax(abs(v(xmikap.xpump.b1) - v(xmikap.vin)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))
let stress      = vecmax(abs(v(xmikap.xpump.b2) - v(xmikap.xpump.b1)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))
let stress      = vecmax(abs(v(xmikap.xpump.b3) - v(xmikap.xpump.b2)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))
let stress      = vecmax(abs(v(xmikap.xpump.b4) - v(xmikap.xpump.b3)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))
let stress      = vecmax(abs(v(vpgm) - v(xmikap.xpump.b4)))
let diode_max_v = 0.5*(diode_max_v + stress + abs(diode_max_v - stress))

echo "t_ready_us = $&t_ready_us"
echo "vpgm_avg_v = $&vpgm_avg_v"
echo "ripple_mv = $&ripple_mv"
echo "ivcc_ma = $&ivcc_ma"
echo "code_locked = $&code_locked"
echo "cal_error_v = $&error_max"
echo "mim_max_v = $&mim_max_v"
echo "diode_max_v = $&diode_max_v"
.endc

.end
