Mikap overvoltage peak bench
* ==============================================================================
* overvoltage_peak.sp : level 10 with divider unit 1 open, MIM stress
* ==============================================================================

.include $ROOT/tests/cases/divider_upper_leg_open.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vsupply  vsrc    0       {vdd}
rsupply  vsrc    vcc     1
vrefsrc  vrsrc   0       {vref}
rref     vrsrc   vref    200
venable  ensrc   0       {vdd}
renable  ensrc   en      1k
venableb enbsrc  0       0
renableb enbsrc  enb     1k

* ------------------------------------------------------------------------------
* Divider tap select
* ------------------------------------------------------------------------------

* Level 00 for the first run, level 10 for the second
vlevel1  l1src   0       0
rlevel1  l1src   level1  1k
vlevel1b l1bsrc  0       {vdd}
rlevel1b l1bsrc  level1b 1k
vlevel0  l0src   0       0
rlevel0  l0src   level0  1k
vlevel0b l0bsrc  0       {vdd}
rlevel0b l0bsrc  level0b 1k
vtrial   trsrc   0       0
rtrial   trsrc   trial   1k
vtrialb  trbsrc  0       {vdd}
rtrialb  trbsrc  trialb  1k

* ------------------------------------------------------------------------------
* Pump stand-in
* ------------------------------------------------------------------------------

* The pump at code 15 with its clock gated by over, stronger than the
* transistor pump at every corner: the fast_hot budget's open-circuit
* 13.8 V behind N/(f C) = 4/(120 MHz 4.46 pF), about 11 mV/ns into 50 pF at
* 9.5 V, and a gate that stops it 15 ns after over rises, where the clock
* gate waits at most half a period. With the open divider the loop is broken
* and only the overvoltage sense holds vpgm, for the 7 us that the logic's
* precharge timeout would allow. At level 00 the same stand-in must reach at
* least the peak of the whole-circuit divider_open bench.
.param voc = 13.8
.param rout = {4/(120e6*4.46e-12)}
ebuffer  overcopy 0      over 0 1
rdelay   overcopy overlate 21.6k
cdelay   overlate 0      1p
bpump    0       vpgm    i = max({voc} - v(vpgm), 0) / {rout} * u(time - 10n)
+                            / (1 + exp((v(overlate) - 0.5*{vdd}) / 0.05))
cvpgm    vpgm    0       50p

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

xregulator vpgm vref en enb level0 level0b level1 level1b trial trialb above over vcc 0
+          regulator
cabove     above   0     10f
cover      over    0     5f

.control
set num_threads=1
save vpgm over vsrc
save v(xregulator.xdivider.topmid) v(xregulator.xdivider.s288) v(xregulator.xdivider.s190)
save v(xregulator.xdivider.tap92) v(xregulator.xdivider.tap66) v(xregulator.xdivider.tap56)
save v(xregulator.xovervoltage.mid) v(xregulator.xovervoltage.sense)

* ------------------------------------------------------------------------------
* Level 00
* ------------------------------------------------------------------------------

tran 1n 8u 0 2n
let vpgm_peak_00 = vecmax(v(vpgm))
let over_max_00 = vecmax(v(over))
let vsupply_v = v(vsrc)[0]
set peak_00 = "$&vpgm_peak_00"
set over_00 = "$&over_max_00"
set supply = "$&vsupply_v"
destroy all

* ------------------------------------------------------------------------------
* Level 10
* ------------------------------------------------------------------------------

alter vlevel1  dc = $supply
alter vlevel1b dc = 0
tran 1n 8u 0 2n
let vpgm_peak_v = vecmax(v(vpgm))
let over_max_10 = vecmax(v(over))

* MIM capacitors of the divider and of the overvoltage string
let mim = vector(10)
let mim[0] = vecmax(abs(v(vpgm) - v(xregulator.xdivider.topmid)))
let mim[1] = vecmax(abs(v(xregulator.xdivider.topmid) - v(xregulator.xdivider.s288)))
let mim[2] = vecmax(abs(v(xregulator.xdivider.s288) - v(xregulator.xdivider.s190)))
let mim[3] = vecmax(abs(v(xregulator.xdivider.s190) - v(xregulator.xdivider.tap92)))
let mim[4] = vecmax(abs(v(xregulator.xdivider.tap92) - v(xregulator.xdivider.tap66)))
let mim[5] = vecmax(abs(v(xregulator.xdivider.tap66) - v(xregulator.xdivider.tap56)))
let mim[6] = vecmax(abs(v(xregulator.xdivider.tap56)))
let mim[7] = vecmax(abs(v(vpgm) - v(xregulator.xovervoltage.mid)))
let mim[8] = vecmax(abs(v(xregulator.xovervoltage.mid) - v(xregulator.xovervoltage.sense)))
let mim[9] = vecmax(abs(v(xregulator.xovervoltage.sense)))
let mim_max_v = vecmax(mim)

* over must have risen in both runs, or the sense never held vpgm
let vpgm_peak_00_v = $peak_00
let over_max_00_v = $over_00
let supply_v = $supply
if (over_max_00_v gt 0.5*supply_v) & (over_max_10 gt 0.5*supply_v)
  echo "vpgm_peak_00_v = $&vpgm_peak_00_v"
  echo "vpgm_peak_v = $&vpgm_peak_v"
  echo "mim_max_v = $&mim_max_v"
else
  echo "overvoltage peak bench: over never rose"
end
.endc

.end
