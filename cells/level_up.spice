* ==============================================================================
* level_up.spice : vlogic to vcc level shifter
* ==============================================================================

.subckt level_up in out outb vlogic vcc gnd

* ------------------------------------------------------------------------------
* Input inverter on vlogic
* ------------------------------------------------------------------------------

xmin_n  inb  in   gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5
+       ad=0.29   as=0.29   pd=2.58   ps=2.58
xmin_p  inb  in   vlogic  vlogic  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+       ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Cross-coupled stage
* ------------------------------------------------------------------------------

* pull-downs see only vlogic on the gate, so they outrun the long pull-ups
* by about 4 at slow_cold with vlogic at 1.62 V
xmpull_a  nodea  in    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5
+         ad=1.16   as=1.16   pd=8.58   ps=8.58
xmpull_b  nodeb  inb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5
+         ad=1.16   as=1.16   pd=8.58   ps=8.58
* weak pull-ups, W/L of 1
xmload_a  nodea  nodeb vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1
+         ad=0.29   as=0.29   pd=2.58   ps=2.58
xmload_b  nodeb  nodea vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1
+         ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Off state without vlogic
* ------------------------------------------------------------------------------
* With vlogic at 0 V both pull-downs are off and the latch would keep any
* state. The diode lifts sense to about vcc - Vtp when vlogic is absent,
* which pulls nodeb low (out low, outb high). With vlogic present the diode
* and the gated device share vcc - vlogic, so both sit below threshold.
* One diode is used, not two, because at slow_cold three thresholds do not
* fit in 3.0 V and sense then stays near 0.1 V.

* long devices hold the current with vlogic present to a few nA at fast_hot
xmdrop    stack   stack   vcc     vcc     sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12
+         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsense_p sense   vlogic  stack   stack   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12
+         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsense_n sense   vlogic  gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5
+         ad=0.29   as=0.29   pd=2.58   ps=2.58
* as wide as the pull-down, since sense may reach only 1.8 V at slow_cold
xmreset   nodeb   sense   gnd     gnd     sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5
+         ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

xmout_n   out   nodea  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5
+         ad=0.29   as=0.29   pd=2.58   ps=2.58
xmout_p   out   nodea  vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+         ad=0.58   as=0.58   pd=4.58   ps=4.58
xmoutb_n  outb  nodeb  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5
+         ad=0.29   as=0.29   pd=2.58   ps=2.58
xmoutb_p  outb  nodeb  vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+         ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_inb     inb     gnd  2f
cw_nodea   nodea   gnd  3f
cw_nodeb   nodeb   gnd  3f
cw_stack   stack   gnd  1f
cw_sense   sense   gnd  2f

.ends level_up
