Mikap pump enable bench
* ==============================================================================
* pump_enable.sp : vpgm discharge, off current and replica sink
* ==============================================================================

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supply, enable and gated clocks
* ------------------------------------------------------------------------------

vvcc      vcc_source  0  {vdd}
rvcc      vcc_source  vcc_bench  0.5
vvcc_meas vcc_bench   vcc  0

* enable falls at 1 us
ven       en_source   0  pwl(0 {vdd} 1u {vdd} 1.001u 0)
ren       en_source   en   200
venb      enb_source  0  pwl(0 0 1u 0 1.001u {vdd})
renb      enb_source  enb  200

vclk_a    clk_a_source 0 0
rclk_a    clk_a_source clk_a 50
vclk_b    clk_b_source 0 0
rclk_b    clk_b_source clk_b 50

* ------------------------------------------------------------------------------
* Pump with its switches
* ------------------------------------------------------------------------------

xenable   en enb vin vpgm vcc 0 enable_switch
xpump     clk_a clk_b vin vpgm vcc 0 pump_core

cvpgm     vpgm 0 50p
.ic v(vpgm)=7.0

* Each stacked pair starts split evenly, as from power-up, because the
* operating point would leave its middle node at ground. The bench's clocks
* start low, so every plate is at ground at the start, and the top node of
* each pair is set to twice its middle node.
.ic v(xpump.a2)=2.6 v(xpump.a3)=2.6 v(xpump.a4)=2.6 v(xpump.b2)=2.6 v(xpump.b3)=2.6 v(xpump.b4)=2.6
.ic v(xpump.am2)=1.3 v(xpump.am3)=1.3 v(xpump.am4)=1.3 v(xpump.bm2)=1.3 v(xpump.bm3)=1.3 v(xpump.bm4)=1.3

* ------------------------------------------------------------------------------
* Replica held at 7.0 V
* ------------------------------------------------------------------------------
* on until 1 us, with its own enable

vrep      rep_source  0  7.0
rrep      rep_source  rep_bench  10
vrep_meas rep_bench   rep_vpgm  0

vrepen    repen_source  0  pwl(0 {vdd} 1u {vdd} 1.001u 0)
rrepen    repen_source  rep_en   200
vrepenb   repenb_source 0  pwl(0 0 1u 0 1.001u {vdd})
rrepenb   repenb_source rep_enb  200

xreplica  rep_en rep_enb rep_vpgm vcc 0 replica_load

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm en vcc_source vvcc_meas#branch vrep_meas#branch
tran 1n 10u 0 2n

* A level never reached after enable falls leaves t_low at the end of the
* run, so the figure fails the budget instead of keeping a stale value. vpgm
* must still hold its 7.0 V start when enable falls.
let t_low = 10e-6
let half = 0.5 * v(vcc_source)[0]
meas tran t_fall when v(en)=$&half fall=1
meas tran vpgm_at_fall find v(vpgm) at=$&t_fall
if vpgm_at_fall ge 6.5
  meas tran t_low when v(vpgm)=0.5 fall=1 td=$&t_fall
end
let t_discharge_us = (t_low - t_fall) * 1e6

meas tran ivcc_off  avg vvcc_meas#branch from=9u   to=10u
meas tran irep_on   avg vrep_meas#branch from=0.6u to=0.9u
meas tran irep_off  avg vrep_meas#branch from=9u   to=10u
let ivcc_off_ua     = ivcc_off * 1e6
let ireplica_ua     = irep_on * 1e6
let ireplica_off_na = irep_off * 1e9

echo "vpgm_at_fall_v = $&vpgm_at_fall"
echo "t_discharge_us = $&t_discharge_us"
echo "ivcc_off_ua = $&ivcc_off_ua"
echo "ireplica_ua = $&ireplica_ua"
echo "ireplica_off_na = $&ireplica_off_na"
.endc

.end
