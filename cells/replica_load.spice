* ==============================================================================
* replica_load.spice : switched calibration sink on vpgm
* ==============================================================================

.subckt replica_load en enb vpgm vcc gnd

* ------------------------------------------------------------------------------
* Sink
* ------------------------------------------------------------------------------
* The resistor alone sets the current, because every active element moves the
* same way as the resistor over the corners. Narrow poly keeps the spread of
* res_high_po between slow_cold and fast_hot to about 23%, inside the 27%
* window of 110 to 140 uA, and the length centres it there.

xrsink      vpgm  sink  gnd  sky130_fd_pr__res_high_po w=0.69 l=118

* wide, so its drop stays under 1% of 7 V
xmswitch    sink  en    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5
+           ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_sink     sink  gnd  2f

.ends replica_load
