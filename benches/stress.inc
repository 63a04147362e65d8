* ==============================================================================
* stress.inc : largest MIM and diode voltages of a whole-circuit run
* ==============================================================================
* Included in a control section after the transient. The deck saves every
* node named here.

* MIM capacitors: pump stages, vin decoupling, divider, overvoltage sense
* and oscillator bias
let mim = vector(27)
let mim[0]    = vecmax(abs(v(xmikap.xpump.a1) - v(xmikap.xpump.plate_a1)))
let mim[1]    = vecmax(abs(v(xmikap.xpump.am2) - v(xmikap.xpump.plate_a2)))
let mim[2]    = vecmax(abs(v(xmikap.xpump.a2) - v(xmikap.xpump.am2)))
let mim[3]    = vecmax(abs(v(xmikap.xpump.am3) - v(xmikap.xpump.plate_a3)))
let mim[4]    = vecmax(abs(v(xmikap.xpump.a3) - v(xmikap.xpump.am3)))
let mim[5]    = vecmax(abs(v(xmikap.xpump.am4) - v(xmikap.xpump.plate_a4)))
let mim[6]    = vecmax(abs(v(xmikap.xpump.a4) - v(xmikap.xpump.am4)))
let mim[7]    = vecmax(abs(v(xmikap.xpump.b1) - v(xmikap.xpump.plate_b1)))
let mim[8]    = vecmax(abs(v(xmikap.xpump.bm2) - v(xmikap.xpump.plate_b2)))
let mim[9]    = vecmax(abs(v(xmikap.xpump.b2) - v(xmikap.xpump.bm2)))
let mim[10]   = vecmax(abs(v(xmikap.xpump.bm3) - v(xmikap.xpump.plate_b3)))
let mim[11]   = vecmax(abs(v(xmikap.xpump.b3) - v(xmikap.xpump.bm3)))
let mim[12]   = vecmax(abs(v(xmikap.xpump.bm4) - v(xmikap.xpump.plate_b4)))
let mim[13]   = vecmax(abs(v(xmikap.xpump.b4) - v(xmikap.xpump.bm4)))
let mim[14]   = vecmax(abs(v(xmikap.vin) - 0))
let mim[15]   = vecmax(abs(v(vpgm) - v(xmikap.xregulator.xdivider.topmid)))
let mim[16]   = vecmax(abs(v(xmikap.xregulator.xdivider.topmid) - v(xmikap.xregulator.xdivider.s288)))
let mim[17]   = vecmax(abs(v(xmikap.xregulator.xdivider.s288) - v(xmikap.xregulator.xdivider.s190)))
let mim[18]   = vecmax(abs(v(xmikap.xregulator.xdivider.s190) - v(xmikap.xregulator.xdivider.tap92)))
let mim[19]   = vecmax(abs(v(xmikap.xregulator.xdivider.tap92) - v(xmikap.xregulator.xdivider.tap66)))
let mim[20]   = vecmax(abs(v(xmikap.xregulator.xdivider.tap66) - v(xmikap.xregulator.xdivider.tap56)))
let mim[21]   = vecmax(abs(v(xmikap.xregulator.xdivider.tap56) - 0))
let mim[22]   = vecmax(abs(v(vpgm) - v(xmikap.xregulator.xovervoltage.mid)))
let mim[23]   = vecmax(abs(v(xmikap.xregulator.xovervoltage.mid) - v(xmikap.xregulator.xovervoltage.sense)))
let mim[24]   = vecmax(abs(v(xmikap.xregulator.xovervoltage.sense) - 0))
let mim[25]   = vecmax(abs(v(xmikap.xoscillator.ref) - 0))
let mim[26]   = vecmax(abs(v(vcc) - v(xmikap.xoscillator.refb)))
let mim_max_v = vecmax(mim)

* Pump diodes
let diode = vector(10)
let diode[0]  = vecmax(abs(v(xmikap.xpump.a1) - v(xmikap.vin)))
let diode[1]  = vecmax(abs(v(xmikap.xpump.a2) - v(xmikap.xpump.a1)))
let diode[2]  = vecmax(abs(v(xmikap.xpump.a3) - v(xmikap.xpump.a2)))
let diode[3]  = vecmax(abs(v(xmikap.xpump.a4) - v(xmikap.xpump.a3)))
let diode[4]  = vecmax(abs(v(vpgm) - v(xmikap.xpump.a4)))
let diode[5]  = vecmax(abs(v(xmikap.xpump.b1) - v(xmikap.vin)))
let diode[6]  = vecmax(abs(v(xmikap.xpump.b2) - v(xmikap.xpump.b1)))
let diode[7]  = vecmax(abs(v(xmikap.xpump.b3) - v(xmikap.xpump.b2)))
let diode[8]  = vecmax(abs(v(xmikap.xpump.b4) - v(xmikap.xpump.b3)))
let diode[9]  = vecmax(abs(v(vpgm) - v(xmikap.xpump.b4)))
let diode_max_v = vecmax(diode)

* Lowest voltage on each node that carries a deep n-well. The well to
* substrate junction is a linear capacitor in the netlist, so a forward bias
* to the substrate shows only here.
let well = vector(9)
let well[0]   = vecmin(v(xmikap.vin))
let well[1]   = vecmin(v(xmikap.xpump.a1))
let well[2]   = vecmin(v(xmikap.xpump.a2))
let well[3]   = vecmin(v(xmikap.xpump.a3))
let well[4]   = vecmin(v(xmikap.xpump.a4))
let well[5]   = vecmin(v(xmikap.xpump.b1))
let well[6]   = vecmin(v(xmikap.xpump.b2))
let well[7]   = vecmin(v(xmikap.xpump.b3))
let well[8]   = vecmin(v(xmikap.xpump.b4))
let well_min_v = vecmin(well)

echo "mim_max_v = $&mim_max_v"
echo "diode_max_v = $&diode_max_v"
echo "well_min_v = $&well_min_v"
