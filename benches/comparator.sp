Mikap comparator bench
* ==============================================================================
* comparator.sp : trip points, offset, latency and currents
* ==============================================================================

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

* Low for the first 0.5 us to read the off current
venable  ensrc   0       pulse(0 {vdd} 0.5u 2n 2n 1 2)
renable  ensrc   en      1k
venableb enbsrc  0       pulse({vdd} 0 0.5u 2n 2n 1 2)
renableb enbsrc  enb     1k

* ------------------------------------------------------------------------------
* Input ramp and step
* ------------------------------------------------------------------------------

* Triangle of +-25 mV at 5 mV/us, then a step to 20 mV of overdrive and back.
* The source is the divider's Thevenin equivalent: 85.2 kOhm (35 units of
* 17.1 kOhm tapped 6 up) in parallel with its 1.13 pF of speed-up capacitors.
vinput   fbsrc   0       pwl(0 {vref-0.025} 1.5u {vref-0.025} 11.5u {vref+0.025}
+                            21.5u {vref-0.025} 23u {vref-0.025} 23.001u {vref+0.020}
+                            24u {vref+0.020} 24.001u {vref-0.020} 25u {vref-0.020})
rsource  fbsrc   fb      85.2k
csource  fbsrc   fb      1.13p

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

xcomparator fb vref en enb above vcc 0 comparator

xlatch   above   clear   reached vlogic vcc 0 level_down
vclear   clearsrc 0      0
rclear   clearsrc clear  1k
cabove   above   0       10f
creached reached 0       3f

.control
set num_threads=1
save v(fb) v(fbsrc) v(vref) v(above) v(vsrc) i(vsupply)
tran 1n 25u

* ------------------------------------------------------------------------------
* Trip points and latency
* ------------------------------------------------------------------------------
* Every event starts from 0, so one that is not found stays 0.

let trip_up   = 0
let trip_down = 0
let tin_up    = 0
let tout_up   = 0
let tin_down  = 0
let tout_down = 0
meas tran vsupply_v find v(vsrc) at=1u
let vhalf = vsupply_v/2
meas tran trip_up   find v(fb) when v(above)=vhalf rise=1 td=1.5u
meas tran trip_down find v(fb) when v(above)=vhalf fall=1 td=11.5u
meas tran vref_pin  find v(vref) at=11.5u
meas tran tin_up    when v(fbsrc)=v(vref) rise=1 td=22.9u
meas tran tout_up   when v(above)=vhalf rise=1 td=22.9u
meas tran tin_down  when v(fbsrc)=v(vref) fall=1 td=23.9u
meas tran tout_down when v(above)=vhalf fall=1 td=23.9u

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------

meas tran ivcc      avg i(vsupply) from=2u to=21.5u
meas tran ioff      avg i(vsupply) from=0.3u to=0.5u

let found = (trip_up gt 0) & (trip_down gt 0) & (tin_up gt 0) & (tout_up gt 0)
let found = found & (tin_down gt 0) & (tout_down gt 0)
if found
  let offset_mv       = 1000*((trip_up + trip_down)/2 - vref_pin)
  let hysteresis_mv   = 1000*(trip_up - trip_down)
  let latency_ns      = 1e9*(tout_up - tin_up)
  let latency_fall_ns = 1e9*(tout_down - tin_down)
  let ivcc_ua         = -1e6*ivcc
  let ioff_na         = -1e9*ioff
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "latency_ns = $&latency_ns"
  echo "latency_fall_ns = $&latency_fall_ns"
  echo "ivcc_ua = $&ivcc_ua"
  echo "ioff_na = $&ioff_na"
else
  echo "comparator bench: a trip or latency event was not found"
end
.endc

.end
