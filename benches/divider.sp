Mikap divider bench
* ==============================================================================
* divider.sp : divider ratio and its vpgm error for one sample
* ==============================================================================

.include $ROOT/cells/regulator.spice

* The top divider capacitor is a stacked pair with no DC path at its middle.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vsupply  vsrc    0       {vdd}
rsupply  vsrc    vcc     1
vrefsrc  vrsrc   0       {vref}
rref     vrsrc   vref    100
venable  ensrc   0       {vdd}
renable  ensrc   en      1k
venableb enbsrc  0       0
renableb enbsrc  enb     1k

* ------------------------------------------------------------------------------
* vpgm
* ------------------------------------------------------------------------------

* Ramped to the nominal trip and held there, so the string settles with the
* same voltage across each unit as in regulation.
.param vcenter = {vref*35/6}
vvpgm    vpsrc   0       pwl(0 0 1u {vcenter})
rvpgm    vpsrc   vpgm    100

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

* The whole regulator, so the divider's mismatch draws come in the same order
* as in the macro, and fb sees the comparator input.
xregulator vpgm vref en enb above over vcc 0 regulator
cabove     above   0     10f
cover      over    0     5f

.control
set num_threads=1
save v(vpgm) v(xregulator.fb) v(vref)
tran 10n 10u

* ------------------------------------------------------------------------------
* Ratio and its vpgm error
* ------------------------------------------------------------------------------
* vpgm_error_mv is the shift of the regulated vpgm that the ratio alone makes,
* vref/ratio against the nominal 35/6 vref.

meas tran vpgm_v avg v(vpgm)           from=8u to=10u
meas tran fb_v   avg v(xregulator.fb)  from=8u to=10u
meas tran vref_v avg v(vref)           from=8u to=10u
if (vpgm_v gt 6) & (fb_v gt 0.5)
  let ratio         = fb_v/vpgm_v
  let vpgm_error_mv = 1000*(vref_v/ratio - vref_v*35/6)
  echo "ratio = $&ratio"
  echo "vpgm_error_mv = $&vpgm_error_mv"
else
  echo "divider bench: vpgm or fb did not settle"
end
.endc

.end
