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
* Divider tap select and vpgm
* ------------------------------------------------------------------------------
* One operating point a tap, with vpgm at that tap's nominal trip, so the
* string carries the same voltage across each unit as in regulation. The
* control block moves the selects and the tap's units from ground.

.param sel0     = 0
.param sel1     = 0
.param seltrial = 0
.param units    = 66

vlevel1  l1src   0       {sel1*vdd}
rlevel1  l1src   level1  1k
vlevel1b l1bsrc  0       {(1-sel1)*vdd}
rlevel1b l1bsrc  level1b 1k
vlevel0  l0src   0       {sel0*vdd}
rlevel0  l0src   level0  1k
vlevel0b l0bsrc  0       {(1-sel0)*vdd}
rlevel0b l0bsrc  level0b 1k
vtrial   trsrc   0       {seltrial*vdd}
rtrial   trsrc   trial   1k
vtrialb  trbsrc  0       {(1-seltrial)*vdd}
rtrialb  trbsrc  trialb  1k

vvpgm    vpsrc   0       {vref*385/units}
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

* ------------------------------------------------------------------------------
* One operating point a tap
* ------------------------------------------------------------------------------
* The tap's level is the vpgm at which that tap equals vref, vref/ratio.

op
let vref_now = v(vref)
let vpgm_now = v(vpgm)
let fb_now   = v(xregulator.fb)
set vref_v = "$&vref_now"
set vpgm_v = "$&vpgm_now"
set fb_v   = "$&fb_now"

alterparam sel0 = 1
alterparam units = 92
reset
op
let vpgm_now = v(vpgm)
let fb_now   = v(xregulator.fb)
set vpgm_verify = "$&vpgm_now"
set fb_verify   = "$&fb_now"

alterparam sel0 = 0
alterparam sel1 = 1
alterparam units = 56
reset
op
let vpgm_now = v(vpgm)
let fb_now   = v(xregulator.fb)
set vpgm_peak = "$&vpgm_now"
set fb_peak   = "$&fb_now"

alterparam sel0 = 1
alterparam units = 68
reset
op
let vpgm_now = v(vpgm)
let fb_now   = v(xregulator.fb)
set vpgm_plateau = "$&vpgm_now"
set fb_plateau   = "$&fb_now"

alterparam sel0 = 0
alterparam sel1 = 0
alterparam seltrial = 1
alterparam units = 65
reset
op
let vpgm_now = v(vpgm)
let fb_now   = v(xregulator.fb)
set vpgm_trial = "$&vpgm_now"
set fb_trial   = "$&fb_now"

* ------------------------------------------------------------------------------
* Ratio and its vpgm error
* ------------------------------------------------------------------------------
* vpgm_error_mv is the shift of the regulated vpgm that the ratio alone makes,
* vref/ratio against the nominal 385/66 vref.

* Each operating point is a plot of its own, so the figures were kept as
* variables.
let vref_v = $vref_v
let vpgm_v = $vpgm_v
let fb_v   = $fb_v
let vpgm_verify = $vpgm_verify
let fb_verify = $fb_verify
let vpgm_peak = $vpgm_peak
let fb_peak = $fb_peak
let vpgm_plateau = $vpgm_plateau
let fb_plateau = $fb_plateau
let vpgm_trial = $vpgm_trial
let fb_trial = $fb_trial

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
  echo "divider bench: vpgm or fb did not reach its tap"
end
.endc

.end
