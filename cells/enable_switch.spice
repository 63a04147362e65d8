* ==============================================================================
* enable_switch.spice : pump supply switch and vpgm discharge
* ==============================================================================

.subckt enable_switch en enb vin vpgm vcc gnd

* ------------------------------------------------------------------------------
* Supply switch
* ------------------------------------------------------------------------------

* carries the input diodes' average current, 0.15 mA
xmsupply    vin   enb  vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=0.5
+           ad=11.6   as=11.6   pd=80.58  ps=80.58

* Local decoupling of vin. It delivers the charge of each input diode's edge
* (about 1 pC), which the switch then restores within a half period. Four
* 1 pF units, each its own instance so that each draws its own mismatch.
xcvin_1     vin   gnd  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvin_2     vin   gnd  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvin_3     vin   gnd  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvin_4     vin   gnd  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Discharge
* ------------------------------------------------------------------------------

* long channel limits the pull to a few hundred uA, enough for 50 pF from 7 V
* in about 1 us
xmdischarge vpgm  enb  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1
+           ad=0.58   as=0.58   pd=4.58   ps=4.58

.ends enable_switch
