Mikap pump bench
* ==============================================================================
* pump.sp : unregulated pump at a fixed clock and load
* ==============================================================================

* The core's own configuration lists pump_core alone, so the enable switch
* comes in here. A configuration that lists it drops this copy.
.include $ROOT/cells/enable_switch.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

.param fclk  = 70e6
.param iload = 152u

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------

vvcc      vcc_source  0  {vdd}
rvcc      vcc_source  vcc_bench  0.5
vvcc_meas vcc_bench   vcc  0

ven       en_source   0  {vdd}
ren       en_source   en   200
venb      enb_source  0  0
renb      enb_source  enb  200

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* Ideal 0.3 ns edges, antiphase, each high for half a period including one edge

vclk_a    clk_a_source 0 pulse(0 {vdd} 0            0.3n 0.3n {0.5/fclk-0.3n} {1/fclk})
rclk_a    clk_a_source clk_a 50
vclk_b    clk_b_source 0 pulse(0 {vdd} {0.5/fclk}  0.3n 0.3n {0.5/fclk-0.3n} {1/fclk})
rclk_b    clk_b_source clk_b 50

* carries fclk (in GHz) into the control section
vfclk     fclk_source  0 {fclk*1e-9}
rfclk     fclk_source  fclk_probe 1k

* ------------------------------------------------------------------------------
* Pump and load
* ------------------------------------------------------------------------------

xenable   en enb vin vpgm vcc 0 enable_switch
xpump     clk_a clk_b vin vpgm vcc 0 pump_core

cvpgm     vpgm 0 50p
iload     vpgm 0 {iload}
.ic v(vpgm)=6.0

* Each stacked pair starts split evenly, as from power-up, because the
* operating point would leave its middle node at ground. Both clocks start
* low, so every plate is at ground at the start, and the top node of each
* pair is set to twice its middle node.
.ic v(xpump.a2)=2.6 v(xpump.a3)=2.6 v(xpump.a4)=2.6 v(xpump.b2)=2.6 v(xpump.b3)=2.6 v(xpump.b4)=2.6
.ic v(xpump.am2)=1.3 v(xpump.am3)=1.3 v(xpump.am4)=1.3 v(xpump.bm2)=1.3 v(xpump.bm3)=1.3 v(xpump.bm4)=1.3

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm vin vcc_source clk_a fclk_probe vvcc_meas#branch vclk_a#branch
+    xpump.a1 xpump.a2 xpump.a3 xpump.a4 xpump.am2 xpump.am3 xpump.am4
+    xpump.b1 xpump.b2 xpump.b3 xpump.b4 xpump.bm2 xpump.bm3 xpump.bm4
+    xpump.plate_a1 xpump.plate_a2 xpump.plate_a3 xpump.plate_a4
+    xpump.plate_b1 xpump.plate_b2 xpump.plate_b3 xpump.plate_b4
tran 0.1n 5u 0 0.1n

* settled window, last 300 ns
meas tran vpgm_v   avg v(vpgm) from=4.7u to=5u
meas tran vpgm_max max v(vpgm) from=4.7u to=5u
meas tran vpgm_min min v(vpgm) from=4.7u to=5u
meas tran vpgm_early avg v(vpgm) from=4.4u to=4.7u
meas tran ivcc_avg avg vvcc_meas#branch from=4.7u to=5u
meas tran vin_min  min v(vin) from=4.7u to=5u
let ivcc_ma   = ivcc_avg * 1000
let ripple_mv = (vpgm_max - vpgm_min) * 1000
let drift_mv  = (vpgm_v - vpgm_early) * 1000

* final driver edges, 10 to 90%, stacked stage and single stage
let low  = 0.1 * v(vcc_source)[0]
let high = 0.9 * v(vcc_source)[0]
* A missed edge leaves a width of about 1 s, which fails the budget.
let r1_lo = 0
let r1_hi = 1
let f1_hi = 0
let f1_lo = 1
let r4_lo = 0
let r4_hi = 1
let f4_hi = 0
let f4_lo = 1
meas tran r1_lo when v(xpump.plate_a1)=$&low  rise=last
meas tran r1_hi when v(xpump.plate_a1)=$&high rise=last
meas tran f1_hi when v(xpump.plate_a1)=$&high fall=last
meas tran f1_lo when v(xpump.plate_a1)=$&low  fall=last
meas tran r4_lo when v(xpump.plate_a4)=$&low  rise=last
meas tran r4_hi when v(xpump.plate_a4)=$&high rise=last
meas tran f4_hi when v(xpump.plate_a4)=$&high fall=last
meas tran f4_lo when v(xpump.plate_a4)=$&low  fall=last
let plate_rise_ns = max(r1_hi - r1_lo, r4_hi - r4_lo) * 1e9
let plate_fall_ns = max(f1_lo - f1_hi, f4_lo - f4_hi) * 1e9

* clock input capacitance from the charge of one rising edge
let fclk    = v(fclk_probe)[0] * 1e9
let cycle   = floor(4.7e-6 * fclk)
let t_edge  = cycle / fclk - 0.1e-9
let t_after = t_edge + 0.45 / fclk
meas tran q_clk integ vclk_a#branch from=$&t_edge to=$&t_after
let clk_input_ff = -q_clk / v(vcc_source)[0] * 1e15

* stress over the whole run after the first cycles
let window = time ge 100e-9
let mim = vector(15)
let mim[0]  = vecmax(window * abs(v(xpump.a1)  - v(xpump.plate_a1)))
let mim[1]  = vecmax(window * abs(v(xpump.am2) - v(xpump.plate_a2)))
let mim[2]  = vecmax(window * abs(v(xpump.a2)  - v(xpump.am2)))
let mim[3]  = vecmax(window * abs(v(xpump.am3) - v(xpump.plate_a3)))
let mim[4]  = vecmax(window * abs(v(xpump.a3)  - v(xpump.am3)))
let mim[5]  = vecmax(window * abs(v(xpump.am4) - v(xpump.plate_a4)))
let mim[6]  = vecmax(window * abs(v(xpump.a4)  - v(xpump.am4)))
let mim[7]  = vecmax(window * abs(v(xpump.b1)  - v(xpump.plate_b1)))
let mim[8]  = vecmax(window * abs(v(xpump.bm2) - v(xpump.plate_b2)))
let mim[9]  = vecmax(window * abs(v(xpump.b2)  - v(xpump.bm2)))
let mim[10] = vecmax(window * abs(v(xpump.bm3) - v(xpump.plate_b3)))
let mim[11] = vecmax(window * abs(v(xpump.b3)  - v(xpump.bm3)))
let mim[12] = vecmax(window * abs(v(xpump.bm4) - v(xpump.plate_b4)))
let mim[13] = vecmax(window * abs(v(xpump.b4)  - v(xpump.bm4)))
let mim[14] = vecmax(window * abs(v(vin)))
let mim_max_v = vecmax(mim)

let diode = vector(10)
let diode[0] = vecmax(window * (v(xpump.a1) - v(vin)))
let diode[1] = vecmax(window * (v(xpump.a2) - v(xpump.a1)))
let diode[2] = vecmax(window * (v(xpump.a3) - v(xpump.a2)))
let diode[3] = vecmax(window * (v(xpump.a4) - v(xpump.a3)))
let diode[4] = vecmax(window * (v(vpgm)     - v(xpump.a4)))
let diode[5] = vecmax(window * (v(xpump.b1) - v(vin)))
let diode[6] = vecmax(window * (v(xpump.b2) - v(xpump.b1)))
let diode[7] = vecmax(window * (v(xpump.b3) - v(xpump.b2)))
let diode[8] = vecmax(window * (v(xpump.b4) - v(xpump.b3)))
let diode[9] = vecmax(window * (v(vpgm)     - v(xpump.b4)))
let diode_max_v = vecmax(diode)

echo "vpgm_v = $&vpgm_v"
echo "ripple_mv = $&ripple_mv"
echo "drift_mv = $&drift_mv"
echo "ivcc_ma = $&ivcc_ma"
echo "vin_min_v = $&vin_min"
echo "mim_max_v = $&mim_max_v"
echo "diode_max_v = $&diode_max_v"
echo "plate_rise_ns = $&plate_rise_ns"
echo "plate_fall_ns = $&plate_fall_ns"
echo "clk_input_ff = $&clk_input_ff"
.endc

.end
