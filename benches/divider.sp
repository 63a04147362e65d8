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
* Divider tap select
* ------------------------------------------------------------------------------

* Level 00 up to 10 us, then 01, 10, 11 and 00 with trial, 8 us each
vlevel1  l1src   0       pwl(0 0 18u 0 18.002u {vdd} 34u {vdd} 34.002u 0)
rlevel1  l1src   level1  1k
vlevel1b l1bsrc  0       pwl(0 {vdd} 18u {vdd} 18.002u 0 34u 0 34.002u {vdd})
rlevel1b l1bsrc  level1b 1k
vlevel0  l0src   0       pwl(0 0 10u 0 10.002u {vdd} 18u {vdd} 18.002u 0
+                            26u 0 26.002u {vdd} 34u {vdd} 34.002u 0)
rlevel0  l0src   level0  1k
vlevel0b l0bsrc  0       pwl(0 {vdd} 10u {vdd} 10.002u 0 18u 0 18.002u {vdd}
+                            26u {vdd} 26.002u 0 34u 0 34.002u {vdd})
rlevel0b l0bsrc  level0b 1k
vtrial   trsrc   0       pwl(0 0 34u 0 34.002u {vdd})
rtrial   trsrc   trial   1k
vtrialb  trbsrc  0       pwl(0 {vdd} 34u {vdd} 34.002u 0)
rtrialb  trbsrc  trialb  1k

* ------------------------------------------------------------------------------
* vpgm
* ------------------------------------------------------------------------------

* Ramped to the nominal trip of each tap and held there, so the string
* settles with the same voltage across each unit as in regulation.
.param vcenter  = {vref*385/66}
.param lverify  = {vref*385/92}
.param lpeak    = {vref*385/56}
.param lplateau = {vref*385/68}
.param ltrial   = {vref*385/65}
vvpgm    vpsrc   0       pwl(0 0 1u {vcenter} 10u {vcenter} 10.5u {lverify}
+                            18u {lverify} 18.5u {lpeak} 26u {lpeak} 26.5u {lplateau}
+                            34u {lplateau} 34.5u {ltrial})
rvpgm    vpsrc   vpgm    100

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

* The whole regulator, so the divider's mismatch draws come in the same order
* as in the macro, and fb sees the comparator input.
xregulator vpgm vref en enb level0 level0b level1 level1b trial trialb above over vcc 0
+          regulator
cabove     above   0     10f
cover      over    0     5f

.control
set num_threads=1
save v(vpgm) v(xregulator.fb) v(vref)
tran 10n 42u

* ------------------------------------------------------------------------------
* Ratio and its vpgm error
* ------------------------------------------------------------------------------
* vpgm_error_mv is the shift of the regulated vpgm that the ratio alone makes,
* vref/ratio against the nominal 385/66 vref. Each tap's level is the vpgm at
* which that tap equals vref, vref/ratio, over the last 2 us of its window.

meas tran vpgm_v avg v(vpgm)           from=8u to=10u
meas tran fb_v   avg v(xregulator.fb)  from=8u to=10u
meas tran vref_v avg v(vref)           from=8u to=10u
meas tran vpgm_verify  avg v(vpgm)          from=16u to=18u
meas tran fb_verify    avg v(xregulator.fb) from=16u to=18u
meas tran vpgm_peak    avg v(vpgm)          from=24u to=26u
meas tran fb_peak      avg v(xregulator.fb) from=24u to=26u
meas tran vpgm_plateau avg v(vpgm)          from=32u to=34u
meas tran fb_plateau   avg v(xregulator.fb) from=32u to=34u
meas tran vpgm_trial   avg v(vpgm)          from=40u to=42u
meas tran fb_trial     avg v(xregulator.fb) from=40u to=42u
let settled = (vpgm_v gt 6) & (fb_v gt 0.5) & (vpgm_verify gt 4) & (fb_verify gt 0.5)
let settled = settled & (vpgm_peak gt 7) & (fb_peak gt 0.5)
let settled = settled & (vpgm_plateau gt 6) & (fb_plateau gt 0.5)
let settled = settled & (vpgm_trial gt 6) & (fb_trial gt 0.5)
if settled
  let ratio         = fb_v/vpgm_v
  let vpgm_error_mv = 1000*(vref_v/ratio - vref_v*385/66)
  let level_regulation_v = vref_v*vpgm_v/fb_v
  let level_verify_v     = vref_v*vpgm_verify/fb_verify
  let level_peak_v       = vref_v*vpgm_peak/fb_peak
  let level_plateau_v    = vref_v*vpgm_plateau/fb_plateau
  let level_trial_v      = vref_v*vpgm_trial/fb_trial
  echo "ratio = $&ratio"
  echo "vpgm_error_mv = $&vpgm_error_mv"
  echo "level_regulation_v = $&level_regulation_v"
  echo "level_verify_v = $&level_verify_v"
  echo "level_peak_v = $&level_peak_v"
  echo "level_plateau_v = $&level_plateau_v"
  echo "level_trial_v = $&level_trial_v"
else
  echo "divider bench: vpgm or fb did not settle"
end
.endc

.end
