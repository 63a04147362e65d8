Mikap regulator bench
* ==============================================================================
* regulator.sp : trip points at vpgm, divider current and reached latch
* ==============================================================================

.include $ROOT/cells/regulator.spice

* The top divider capacitor is a stacked pair with no DC path at its middle.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vsupply  vsrc    0       {vdd}
rsupply  vsrc    vcc     1
vlogsrc  vlsrc   0       {vlogic}
rlogic   vlsrc   vlogic  1
vrefsrc  vrsrc   0       {vref}
rref     vrsrc   vref    100

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* High from 1 to 372.5 us. The end is disabled with vpgm over both trips.
venable  ensrc   0       pulse(0 {vdd} 1u 2n 2n 371.5u 400u)
renable  ensrc   en      1k
venableb enbsrc  0       pulse({vdd} 0 1u 2n 2n 371.5u 400u)
renableb enbsrc  enb     1k

* ------------------------------------------------------------------------------
* Divider tap select
* ------------------------------------------------------------------------------

* Level 00 up to 251 us, then 10 (251 us), 11 (341.5 us), 00 with trial
* (351 us), 01 (360.5 us) and 00 again (370 us), as from the macro's level
* shifters.
vlevel1  l1src   0       pwl(0 0 251u 0 251.002u {vdd} 351u {vdd} 351.002u 0)
rlevel1  l1src   level1  1k
vlevel1b l1bsrc  0       pwl(0 {vdd} 251u {vdd} 251.002u 0 351u 0 351.002u {vdd})
rlevel1b l1bsrc  level1b 1k
vlevel0  l0src   0       pwl(0 0 341.5u 0 341.502u {vdd} 351u {vdd} 351.002u 0
+                            360.5u 0 360.502u {vdd} 370u {vdd} 370.002u 0)
rlevel0  l0src   level0  1k
vlevel0b l0bsrc  0       pwl(0 {vdd} 341.5u {vdd} 341.502u 0 351u 0 351.002u {vdd}
+                            360.5u {vdd} 360.502u 0 370u 0 370.002u {vdd})
rlevel0b l0bsrc  level0b 1k
vtrial   trsrc   0       pwl(0 0 351u 0 351.002u {vdd} 360.5u {vdd} 360.502u 0)
rtrial   trsrc   trial   1k
vtrialb  trbsrc  0       pwl(0 {vdd} 351u {vdd} 351.002u 0 360.5u 0 360.502u {vdd})
rtrialb  trbsrc  trialb  1k

* ------------------------------------------------------------------------------
* vpgm ramps and steps
* ------------------------------------------------------------------------------

* Level 00: held at the nominal trip for the divider current, then 6.8 to
* 9.2 V and back at 20 mV/us for the trips, then a step of +-120 mV about the
* trip (20 mV at fb). Next come ramps of +-120 mV at 2.2 mV/ns, the slope at
* which the fuse current drains 50 pF (0.38 mV/ns at fb).
* Level 10: 8.2 to 9.8 V at 20 mV/us for the overvoltage trip at the peak.
* Then each other tap in turn (peak, plateau, trial, verify): +-150 mV about
* its level at 100 mV/us for its trips, and ramps of +-120 mV at 2.2 mV/ns.
* It ends at level 00 and 9.2 V while the enable falls.
.param vcenter = {vref*35/6}
.param lpeak    = {vref*385/56}
.param lplateau = {vref*385/68}
.param ltrial   = {vref*385/65}
.param lverify  = {vref*385/92}
vvpgm    vpsrc   0       pwl(0 {vcenter} 3u {vcenter} 4u 6.8 124u 9.2 244u 6.8
+                            246u {vcenter-0.12} 247u {vcenter-0.12}
+                            247.001u {vcenter+0.12} 248u {vcenter+0.12}
+                            248.001u {vcenter-0.12} 249u {vcenter-0.12}
+                            249.109u {vcenter+0.12} 250u {vcenter+0.12}
+                            250.109u {vcenter-0.12} 251u {vcenter-0.12}
+                            252u 8.2 332u 9.8
+                            332.5u {lpeak-0.15} 333u {lpeak-0.15} 336u {lpeak+0.15}
+                            339u {lpeak-0.15} 339.5u {lpeak-0.12} 340u {lpeak-0.12}
+                            340.109u {lpeak+0.12} 341u {lpeak+0.12}
+                            341.109u {lpeak-0.12} 341.5u {lpeak-0.12}
+                            342u {lplateau-0.15} 342.5u {lplateau-0.15} 345.5u {lplateau+0.15}
+                            348.5u {lplateau-0.15} 349u {lplateau-0.12} 349.5u {lplateau-0.12}
+                            349.609u {lplateau+0.12} 350.5u {lplateau+0.12}
+                            350.609u {lplateau-0.12} 351u {lplateau-0.12}
+                            351.5u {ltrial-0.15} 352u {ltrial-0.15} 355u {ltrial+0.15}
+                            358u {ltrial-0.15} 358.5u {ltrial-0.12} 359u {ltrial-0.12}
+                            359.109u {ltrial+0.12} 360u {ltrial+0.12}
+                            360.109u {ltrial-0.12} 360.5u {ltrial-0.12}
+                            361u {lverify-0.15} 361.5u {lverify-0.15} 364.5u {lverify+0.15}
+                            367.5u {lverify-0.15} 368u {lverify-0.12} 368.5u {lverify-0.12}
+                            368.609u {lverify+0.12} 369.5u {lverify+0.12}
+                            369.609u {lverify-0.12} 370u {lverify-0.12} 372u 9.2)
rvpgm    vpsrc   vpgm    100

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

xregulator vpgm vref en enb level0 level0b level1 level1b trial trialb above over vcc 0
+          regulator

* The reached latch of the macro, with clear held low
xlatchload above  clearlow reachedload vlogic vcc 0 level_down
rclearlow  clearlow 0    1k
cabove     above   0     10f
cover      over    0     5f
creachload reachedload 0 3f

* ------------------------------------------------------------------------------
* Latch under test
* ------------------------------------------------------------------------------

* A 5 ns pulse of set at 3 us, clears at 2 and 4 us, and a pulse of set at
* 5.1 us inside a clear from 5.0 to 5.2 us, which clear must win.
vsetsrc  setsrc  0       pwl(0 0 3u 0 3.001u {vdd} 3.005u {vdd} 3.006u 0
+                            5.1u 0 5.101u {vdd} 5.105u {vdd} 5.106u 0)
rset     setsrc  set     100
vclrstim clrstim 0       pwl(0 0 2u 0 2.001u {vlogic} 2.1u {vlogic} 2.101u 0
+                            4u 0 4.001u {vlogic} 4.1u {vlogic} 4.101u 0
+                            5u 0 5.001u {vlogic} 5.2u {vlogic} 5.201u 0)
xclrdrive clrstim 0 0 vlogic vlogic clear sky130_fd_sc_hd__buf_2

xlatch   set     clear   reached vlogic vcc 0 level_down

* next stage of reached, as in the macro
xreachload reached 0 0 vlogic vlogic reachedbuf sky130_fd_sc_hd__buf_2
creachbuf  reachedbuf 0  5f

.control
set num_threads=1
save v(vpsrc) v(above) v(over) v(vsrc) v(vlsrc) v(reached) i(vvpgm) i(vsupply)
tran 1n 374u 0 5n

* ------------------------------------------------------------------------------
* Trip points at vpgm
* ------------------------------------------------------------------------------
* Every event starts from 0, so one that is not found stays 0.

let trip_up_v   = 0
let trip_down_v = 0
let ovp_trip_v  = 0
let tin_up      = 0
let tout_up     = 0
let tin_down    = 0
let tout_down   = 0
let tin_ramp_up    = 0
let tout_ramp_up   = 0
let tin_ramp_down  = 0
let tout_ramp_down = 0
meas tran vsupply_v find v(vsrc) at=2u
let vhalf = vsupply_v/2
meas tran trip_up_v   find v(vpsrc) when v(above)=vhalf rise=1 td=4u
meas tran trip_down_v find v(vpsrc) when v(above)=vhalf fall=1 td=124u
meas tran ovp_trip_v  find v(vpsrc) when v(over)=vhalf  rise=1 td=4u

* ------------------------------------------------------------------------------
* Latency from a fast step through the trip
* ------------------------------------------------------------------------------

meas tran tin_up    when v(vpsrc)=trip_up_v   rise=1 td=246.9u
meas tran tout_up   when v(above)=vhalf       rise=1 td=246.9u
meas tran tin_down  when v(vpsrc)=trip_down_v fall=1 td=247.9u
meas tran tout_down when v(above)=vhalf       fall=1 td=247.9u

* ------------------------------------------------------------------------------
* Latency at the regulation slope
* ------------------------------------------------------------------------------

meas tran tin_ramp_up    when v(vpsrc)=trip_up_v   rise=1 td=248.9u
meas tran tout_ramp_up   when v(above)=vhalf       rise=1 td=248.9u
meas tran tin_ramp_down  when v(vpsrc)=trip_down_v fall=1 td=249.9u
meas tran tout_ramp_down when v(above)=vhalf       fall=1 td=249.9u

* ------------------------------------------------------------------------------
* Overvoltage trip at level 10
* ------------------------------------------------------------------------------

let ovp_trip_peak_v = 0
meas tran ovp_trip_peak_v find v(vpsrc) when v(over)=vhalf rise=1 td=252u

* ------------------------------------------------------------------------------
* Trips and ramp latency at the other taps
* ------------------------------------------------------------------------------
* Each tap's trips come from its slow ramps, and each fast ramp's latency is
* taken from the crossing of the trip in its own direction.


let trip_up_peak = 0
let trip_down_peak = 0
let tin_rise_peak = 0
let tout_rise_peak = 0
let tin_fall_peak = 0
let tout_fall_peak = 0
meas tran trip_up_peak   find v(vpsrc) when v(above)=vhalf rise=1 td=333u
meas tran trip_down_peak find v(vpsrc) when v(above)=vhalf fall=1 td=336u
meas tran tin_rise_peak  when v(vpsrc)=trip_up_peak   rise=1 td=339.9u
meas tran tout_rise_peak when v(above)=vhalf            rise=1 td=339.9u
meas tran tin_fall_peak  when v(vpsrc)=trip_down_peak fall=1 td=340.9u
meas tran tout_fall_peak when v(above)=vhalf            fall=1 td=340.9u

let trip_up_plateau = 0
let trip_down_plateau = 0
let tin_rise_plateau = 0
let tout_rise_plateau = 0
let tin_fall_plateau = 0
let tout_fall_plateau = 0
meas tran trip_up_plateau   find v(vpsrc) when v(above)=vhalf rise=1 td=342.5u
meas tran trip_down_plateau find v(vpsrc) when v(above)=vhalf fall=1 td=345.5u
meas tran tin_rise_plateau  when v(vpsrc)=trip_up_plateau   rise=1 td=349.4u
meas tran tout_rise_plateau when v(above)=vhalf            rise=1 td=349.4u
meas tran tin_fall_plateau  when v(vpsrc)=trip_down_plateau fall=1 td=350.4u
meas tran tout_fall_plateau when v(above)=vhalf            fall=1 td=350.4u

let trip_up_trial = 0
let trip_down_trial = 0
let tin_rise_trial = 0
let tout_rise_trial = 0
let tin_fall_trial = 0
let tout_fall_trial = 0
meas tran trip_up_trial   find v(vpsrc) when v(above)=vhalf rise=1 td=352u
meas tran trip_down_trial find v(vpsrc) when v(above)=vhalf fall=1 td=355u
meas tran tin_rise_trial  when v(vpsrc)=trip_up_trial   rise=1 td=358.9u
meas tran tout_rise_trial when v(above)=vhalf            rise=1 td=358.9u
meas tran tin_fall_trial  when v(vpsrc)=trip_down_trial fall=1 td=359.9u
meas tran tout_fall_trial when v(above)=vhalf            fall=1 td=359.9u

let trip_up_verify = 0
let trip_down_verify = 0
let tin_rise_verify = 0
let tout_rise_verify = 0
let tin_fall_verify = 0
let tout_fall_verify = 0
meas tran trip_up_verify   find v(vpsrc) when v(above)=vhalf rise=1 td=361.5u
meas tran trip_down_verify find v(vpsrc) when v(above)=vhalf fall=1 td=364.5u
meas tran tin_rise_verify  when v(vpsrc)=trip_up_verify   rise=1 td=368.4u
meas tran tout_rise_verify when v(above)=vhalf            rise=1 td=368.4u
meas tran tin_fall_verify  when v(vpsrc)=trip_down_verify fall=1 td=369.4u
meas tran tout_fall_verify when v(above)=vhalf            fall=1 td=369.4u

* ------------------------------------------------------------------------------
* Divider current at the nominal trip
* ------------------------------------------------------------------------------

meas tran ivpgm avg i(vvpgm) from=2u to=3u

* ------------------------------------------------------------------------------
* Disabled with vpgm over both trips
* ------------------------------------------------------------------------------

meas tran above_on  find v(above) at=372.4u
meas tran over_on   find v(over)  at=372.4u
meas tran above_off find v(above) at=373.5u
meas tran over_off  find v(over)  at=373.5u
meas tran ioff      avg i(vsupply) from=373.5u to=374u
let vlowcc = 0.1*vsupply_v
let disabled_ok = (above_on gt vhalf) & (over_on gt vhalf)
let disabled_ok = disabled_ok & (above_off lt vlowcc) & (over_off lt vlowcc)

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

meas tran vlogic_v     find v(vlsrc)   at=2u
meas tran reached_clr1 find v(reached) at=2.5u
meas tran reached_set  find v(reached) at=3.5u
meas tran reached_clr2 find v(reached) at=4.5u
meas tran reached_win  find v(reached) at=5.15u
meas tran reached_end  find v(reached) at=5.5u
let vlow  = 0.1*vlogic_v
let vhigh = 0.9*vlogic_v
let latch_ok = (reached_clr1 lt vlow) & (reached_set gt vhigh) & (reached_clr2 lt vlow)
let latch_ok = latch_ok & (reached_win lt vlow) & (reached_end lt vlow)

let found = (trip_up_v gt 0) & (trip_down_v gt 0) & (ovp_trip_v gt 0)
let found = found & (tin_up gt 0) & (tout_up gt 0) & (tin_down gt 0) & (tout_down gt 0)
let found = found & (tin_ramp_up gt 0) & (tout_ramp_up gt 0)
let found = found & (tin_ramp_down gt 0) & (tout_ramp_down gt 0)
let found = found & (ovp_trip_peak_v gt 0)
let found = found & (trip_up_peak gt 0) & (trip_down_peak gt 0)
let found = found & (tin_rise_peak gt 0) & (tout_rise_peak gt 0)
let found = found & (tin_fall_peak gt 0) & (tout_fall_peak gt 0)
let found = found & (trip_up_plateau gt 0) & (trip_down_plateau gt 0)
let found = found & (tin_rise_plateau gt 0) & (tout_rise_plateau gt 0)
let found = found & (tin_fall_plateau gt 0) & (tout_fall_plateau gt 0)
let found = found & (trip_up_trial gt 0) & (trip_down_trial gt 0)
let found = found & (tin_rise_trial gt 0) & (tout_rise_trial gt 0)
let found = found & (tin_fall_trial gt 0) & (tout_fall_trial gt 0)
let found = found & (trip_up_verify gt 0) & (trip_down_verify gt 0)
let found = found & (tin_rise_verify gt 0) & (tout_rise_verify gt 0)
let found = found & (tin_fall_verify gt 0) & (tout_fall_verify gt 0)
if found
  let idiv_ua         = -1e6*ivpgm
  let latency_ns      = 1e9*(tout_up - tin_up)
  let latency_fall_ns = 1e9*(tout_down - tin_down)
  let latency_ramp_rise_ns = 1e9*(tout_ramp_up - tin_ramp_up)
  let latency_ramp_fall_ns = 1e9*(tout_ramp_down - tin_ramp_down)
  echo "trip_up_v = $&trip_up_v"
  echo "trip_down_v = $&trip_down_v"
  echo "ovp_trip_v = $&ovp_trip_v"
  echo "idiv_ua = $&idiv_ua"
  echo "latency_ns = $&latency_ns"
  echo "latency_fall_ns = $&latency_fall_ns"
  echo "latency_ramp_rise_ns = $&latency_ramp_rise_ns"
  echo "latency_ramp_fall_ns = $&latency_ramp_fall_ns"
  echo "ovp_trip_peak_v = $&ovp_trip_peak_v"
  let latency_rise_peak_ns = 1e9*(tout_rise_peak - tin_rise_peak)
  let latency_fall_peak_ns = 1e9*(tout_fall_peak - tin_fall_peak)
  echo "trip_up_peak_v = $&trip_up_peak"
  echo "trip_down_peak_v = $&trip_down_peak"
  echo "latency_rise_peak_ns = $&latency_rise_peak_ns"
  echo "latency_fall_peak_ns = $&latency_fall_peak_ns"
  let latency_rise_plateau_ns = 1e9*(tout_rise_plateau - tin_rise_plateau)
  let latency_fall_plateau_ns = 1e9*(tout_fall_plateau - tin_fall_plateau)
  echo "trip_up_plateau_v = $&trip_up_plateau"
  echo "trip_down_plateau_v = $&trip_down_plateau"
  echo "latency_rise_plateau_ns = $&latency_rise_plateau_ns"
  echo "latency_fall_plateau_ns = $&latency_fall_plateau_ns"
  let latency_rise_trial_ns = 1e9*(tout_rise_trial - tin_rise_trial)
  let latency_fall_trial_ns = 1e9*(tout_fall_trial - tin_fall_trial)
  echo "trip_up_trial_v = $&trip_up_trial"
  echo "trip_down_trial_v = $&trip_down_trial"
  echo "latency_rise_trial_ns = $&latency_rise_trial_ns"
  echo "latency_fall_trial_ns = $&latency_fall_trial_ns"
  let latency_rise_verify_ns = 1e9*(tout_rise_verify - tin_rise_verify)
  let latency_fall_verify_ns = 1e9*(tout_fall_verify - tin_fall_verify)
  echo "trip_up_verify_v = $&trip_up_verify"
  echo "trip_down_verify_v = $&trip_down_verify"
  echo "latency_rise_verify_ns = $&latency_rise_verify_ns"
  echo "latency_fall_verify_ns = $&latency_fall_verify_ns"
  let ioff_na = -1e9*ioff
  echo "ioff_na = $&ioff_na"
else
  echo "regulator bench: a trip or latency event was not found"
end
echo "latch_ok = $&latch_ok"
echo "disabled_ok = $&disabled_ok"
.endc

.end
