Mikap divider-open bench
* ==============================================================================
* divider_open.sp : whole macro with divider unit 1 open
* ==============================================================================

.include $ROOT/tests/cases/divider_upper_leg_open.spice
.include $ROOT/cells/oscillator.spice
.include $ROOT/cells/mikap.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

.param vref_ohm = 200

.include $ROOT/benches/whole_circuit.inc

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm cal_error vlogic v(vcc) v(xmikap.vin) v(xmikap.xreplica.sink)
save v(xmikap.xoscillator.ref) v(xmikap.xoscillator.refb)
save v(xmikap.xpump.a1) v(xmikap.xpump.a2) v(xmikap.xpump.a3) v(xmikap.xpump.a4)
save v(xmikap.xpump.am2) v(xmikap.xpump.am3) v(xmikap.xpump.am4)
save v(xmikap.xpump.b1) v(xmikap.xpump.b2) v(xmikap.xpump.b3) v(xmikap.xpump.b4)
save v(xmikap.xpump.bm2) v(xmikap.xpump.bm3) v(xmikap.xpump.bm4)
save v(xmikap.xpump.plate_a1) v(xmikap.xpump.plate_a2) v(xmikap.xpump.plate_a3) v(xmikap.xpump.plate_a4)
save v(xmikap.xpump.plate_b1) v(xmikap.xpump.plate_b2) v(xmikap.xpump.plate_b3) v(xmikap.xpump.plate_b4)
save v(xmikap.xregulator.xdivider.topmid) v(xmikap.xregulator.xdivider.s288) v(xmikap.xregulator.xdivider.s190) v(xmikap.xregulator.xdivider.tap92) v(xmikap.xregulator.xdivider.tap66) v(xmikap.xregulator.xdivider.tap56)
save v(xmikap.xregulator.xovervoltage.mid) v(xmikap.xregulator.xovervoltage.sense)

* The run stops 1 us after cal_error rises, once the discharge switch has
* emptied vpgm, because nothing after that can raise a figure. A part whose
* cal_error never rises runs to 8 us and prints no figure.
stop when v(cal_error) > 0.9
tran 0.5n 8u 0 0.5n
let last = length(time) - 1
let t_halt = time[last]
if t_halt lt 7.999u
  let t_end = t_halt + 1u
  delete all
  stop when time > $&t_end
  resume
end

* cal_error must rise once the precharge times out, or the case did not run
* as intended.
meas tran error_max max v(cal_error)
meas tran vlogic_v   find v(vlogic) at=0.5u

* ------------------------------------------------------------------------------
* MIM capacitors
* ------------------------------------------------------------------------------

let mim = vector(27)
let mim[0]  = vecmax(abs(v(xmikap.xpump.a1) - v(xmikap.xpump.plate_a1)))
let mim[1]  = vecmax(abs(v(xmikap.xpump.am2) - v(xmikap.xpump.plate_a2)))
let mim[2]  = vecmax(abs(v(xmikap.xpump.a2) - v(xmikap.xpump.am2)))
let mim[3]  = vecmax(abs(v(xmikap.xpump.am3) - v(xmikap.xpump.plate_a3)))
let mim[4]  = vecmax(abs(v(xmikap.xpump.a3) - v(xmikap.xpump.am3)))
let mim[5]  = vecmax(abs(v(xmikap.xpump.am4) - v(xmikap.xpump.plate_a4)))
let mim[6]  = vecmax(abs(v(xmikap.xpump.a4) - v(xmikap.xpump.am4)))
let mim[7]  = vecmax(abs(v(xmikap.xpump.b1) - v(xmikap.xpump.plate_b1)))
let mim[8]  = vecmax(abs(v(xmikap.xpump.bm2) - v(xmikap.xpump.plate_b2)))
let mim[9]  = vecmax(abs(v(xmikap.xpump.b2) - v(xmikap.xpump.bm2)))
let mim[10] = vecmax(abs(v(xmikap.xpump.bm3) - v(xmikap.xpump.plate_b3)))
let mim[11] = vecmax(abs(v(xmikap.xpump.b3) - v(xmikap.xpump.bm3)))
let mim[12] = vecmax(abs(v(xmikap.xpump.bm4) - v(xmikap.xpump.plate_b4)))
let mim[13] = vecmax(abs(v(xmikap.xpump.b4) - v(xmikap.xpump.bm4)))
let mim[14] = vecmax(abs(v(xmikap.vin)))
let mim[15] = vecmax(abs(v(vpgm) - v(xmikap.xregulator.xdivider.topmid)))
let mim[16] = vecmax(abs(v(xmikap.xregulator.xdivider.topmid) - v(xmikap.xregulator.xdivider.s288)))
let mim[17] = vecmax(abs(v(xmikap.xregulator.xdivider.s288) - v(xmikap.xregulator.xdivider.s190)))
let mim[18] = vecmax(abs(v(xmikap.xregulator.xdivider.s190) - v(xmikap.xregulator.xdivider.tap92)))
let mim[19] = vecmax(abs(v(xmikap.xregulator.xdivider.tap92) - v(xmikap.xregulator.xdivider.tap66)))
let mim[20] = vecmax(abs(v(xmikap.xregulator.xdivider.tap66) - v(xmikap.xregulator.xdivider.tap56)))
let mim[21] = vecmax(abs(v(xmikap.xregulator.xdivider.tap56)))
let mim[22] = vecmax(abs(v(vpgm) - v(xmikap.xregulator.xovervoltage.mid)))
let mim[23] = vecmax(abs(v(xmikap.xregulator.xovervoltage.mid) - v(xmikap.xregulator.xovervoltage.sense)))
let mim[24] = vecmax(abs(v(xmikap.xregulator.xovervoltage.sense)))
let mim[25] = vecmax(abs(v(xmikap.xoscillator.ref)))
let mim[26] = vecmax(abs(v(vcc) - v(xmikap.xoscillator.refb)))
let mim_max_v = vecmax(mim)

* ------------------------------------------------------------------------------
* Pump diodes and drains on vpgm
* ------------------------------------------------------------------------------

let diode = vector(10)
let diode[0] = vecmax(abs(v(xmikap.xpump.a1) - v(xmikap.vin)))
let diode[1] = vecmax(abs(v(xmikap.xpump.a2) - v(xmikap.xpump.a1)))
let diode[2] = vecmax(abs(v(xmikap.xpump.a3) - v(xmikap.xpump.a2)))
let diode[3] = vecmax(abs(v(xmikap.xpump.a4) - v(xmikap.xpump.a3)))
let diode[4] = vecmax(abs(v(vpgm) - v(xmikap.xpump.a4)))
let diode[5] = vecmax(abs(v(xmikap.xpump.b1) - v(xmikap.vin)))
let diode[6] = vecmax(abs(v(xmikap.xpump.b2) - v(xmikap.xpump.b1)))
let diode[7] = vecmax(abs(v(xmikap.xpump.b3) - v(xmikap.xpump.b2)))
let diode[8] = vecmax(abs(v(xmikap.xpump.b4) - v(xmikap.xpump.b3)))
let diode[9] = vecmax(abs(v(vpgm) - v(xmikap.xpump.b4)))
let diode_max_v = vecmax(diode)

* The discharge switch has its drain on vpgm and the replica switch on the
* sink node below its resistor. Both sources are on ground.
let drain = vector(2)
let drain[0] = vecmax(v(vpgm))
let drain[1] = vecmax(v(xmikap.xreplica.sink))
let drain_max_v = vecmax(drain)

let vpgm_peak_v = vecmax(v(vpgm))

if error_max gt 0.5*vlogic_v
  echo "vpgm_peak_v = $&vpgm_peak_v"
  echo "mim_max_v = $&mim_max_v"
  echo "diode_max_v = $&diode_max_v"
  echo "drain_max_v = $&drain_max_v"
else
  echo "divider_open bench: cal_error never rose, so the precharge did not time out"
end
.endc

.end
