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

* High from 1 to 253.5 us. The end is disabled with vpgm over both trips.
venable  ensrc   0       pulse(0 {vdd} 1u 2n 2n 252.5u 300u)
renable  ensrc   en      1k
venableb enbsrc  0       pulse({vdd} 0 1u 2n 2n 252.5u 300u)
renableb enbsrc  enb     1k

* ------------------------------------------------------------------------------
* vpgm ramps and steps
* ------------------------------------------------------------------------------

* Held at the nominal trip for the divider current, then 6.8 to 9.2 V and back
* at 20 mV/us for the trips, then a step of +-120 mV about the trip (20 mV at
* fb). Last come ramps of +-120 mV at 2.2 mV/ns, the slope at which the fuse
* current drains 50 pF (0.38 mV/ns at fb). It ends at 9.2 V while the enable
* falls.
.param vcenter = {vref*35/6}
vvpgm    vpsrc   0       pwl(0 {vcenter} 3u {vcenter} 4u 6.8 124u 9.2 244u 6.8
+                            246u {vcenter-0.12} 247u {vcenter-0.12}
+                            247.001u {vcenter+0.12} 248u {vcenter+0.12}
+                            248.001u {vcenter-0.12} 249u {vcenter-0.12}
+                            249.109u {vcenter+0.12} 250u {vcenter+0.12}
+                            250.109u {vcenter-0.12} 251u {vcenter-0.12} 253u 9.2)
rvpgm    vpsrc   vpgm    100

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

xregulator vpgm vref en enb above over vcc 0 regulator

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
tran 1n 255u 0 5n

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
* Divider current at the nominal trip
* ------------------------------------------------------------------------------

meas tran ivpgm avg i(vvpgm) from=2u to=3u

* ------------------------------------------------------------------------------
* Disabled with vpgm over both trips
* ------------------------------------------------------------------------------

meas tran above_on  find v(above) at=253.4u
meas tran over_on   find v(over)  at=253.4u
meas tran above_off find v(above) at=254.5u
meas tran over_off  find v(over)  at=254.5u
meas tran ioff      avg i(vsupply) from=254.5u to=255u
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
  let ioff_na = -1e9*ioff
  echo "ioff_na = $&ioff_na"
else
  echo "regulator bench: a trip or latency event was not found"
end
echo "latch_ok = $&latch_ok"
echo "disabled_ok = $&disabled_ok"
.endc

.end
