* ==============================================================================
* replica_load.spice : switched calibration sink on vpgm
* ==============================================================================

.subckt replica_load en enb vpgm vcc gnd

* ------------------------------------------------------------------------------
* Sink
* ------------------------------------------------------------------------------
* The resistor sets the current. Its sheet resistance is 14% high or 15% low
* at the res corners and rises with temperature, so the two partly cancel at
* slow_cold (high sheet, -10 C) and fast_hot (low sheet, 90 C), where the
* current spans 112 to 137 uA. The length centres that span in the 110 to
* 140 uA window. At the crossings the two add (149 uA with low sheet at
* -10 C, 103 uA with high sheet at 90 C). The sheet spread alone is wider
* than the window, so no length covers the crossings.

xrsink      vpgm  sink  gnd  sky130_fd_pr__res_high_po w=0.69 l=118

* wide, so its drop stays under 1% of 7 V
xmswitch    sink  en    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5
+           ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_sink     sink  gnd  2f

.ends replica_load
