* ==============================================================================
* osc_ring.spice : five-stage current-starved ring
* ==============================================================================

.subckt osc_ring ref refb en enb osc vcc gnd

* ------------------------------------------------------------------------------
* Starved stages
* ------------------------------------------------------------------------------
* The starve devices copy the diodes of osc_bias one to one. The inverters
* stay near minimum, because their gates are most of the stage load.

* stage 1
xmstarve1_p   source1_p  refb       vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1
+              ad=1.16   as=1.16   pd=8.58  ps=8.58
xminv1_p      ring1      ring5      source1_p  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
+              ad=0.29   as=0.29   pd=2.58  ps=2.58
xminv1_n      ring1      ring5      source1_n  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5
+              ad=0.145  as=0.145  pd=1.58  ps=1.58
xmstarve1_n   source1_n  ref        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* stage 2
xmstarve2_p   source2_p  refb       vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1
+              ad=1.16   as=1.16   pd=8.58  ps=8.58
xminv2_p      ring2      ring1      source2_p  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
+              ad=0.29   as=0.29   pd=2.58  ps=2.58
xminv2_n      ring2      ring1      source2_n  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5
+              ad=0.145  as=0.145  pd=1.58  ps=1.58
xmstarve2_n   source2_n  ref        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* stage 3
xmstarve3_p   source3_p  refb       vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1
+              ad=1.16   as=1.16   pd=8.58  ps=8.58
xminv3_p      ring3      ring2      source3_p  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
+              ad=0.29   as=0.29   pd=2.58  ps=2.58
xminv3_n      ring3      ring2      source3_n  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5
+              ad=0.145  as=0.145  pd=1.58  ps=1.58
xmstarve3_n   source3_n  ref        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* stage 4
xmstarve4_p   source4_p  refb       vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1
+              ad=1.16   as=1.16   pd=8.58  ps=8.58
xminv4_p      ring4      ring3      source4_p  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
+              ad=0.29   as=0.29   pd=2.58  ps=2.58
xminv4_n      ring4      ring3      source4_n  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5
+              ad=0.145  as=0.145  pd=1.58  ps=1.58
xmstarve4_n   source4_n  ref        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* stage 5
xmstarve5_p   source5_p  refb       vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1
+              ad=1.16   as=1.16   pd=8.58  ps=8.58
xminv5_p      ring5      ring4      source5_p  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5
+              ad=0.29   as=0.29   pd=2.58  ps=2.58
xminv5_n      ring5      ring4      source5_n  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5
+              ad=0.145  as=0.145  pd=1.58  ps=1.58
xmstarve5_n   source5_n  ref        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Disable holds
* ------------------------------------------------------------------------------
* Odd nodes go to vcc and even nodes to gnd. Stage 1 alone then disagrees with
* its input, and its starve device is off, so no current flows.

xmhold1       ring1      en         vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=0.5
+              ad=0.145  as=0.145  pd=1.58  ps=1.58
xmhold2       ring2      enb        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+              ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmhold3       ring3      en         vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=0.5
+              ad=0.145  as=0.145  pd=1.58  ps=1.58
xmhold4       ring4      enb        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+              ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmhold5       ring5      en         vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=0.5
+              ad=0.145  as=0.145  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
* The first inverter is long to limit its crowbar current on the slow ring
* edges at code 0. osc rests low while the ring is held.

xmbuf1_p      sharp      ring4      vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1
+              ad=0.29   as=0.29   pd=2.58  ps=2.58
xmbuf1_n      sharp      ring4      gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=1
+              ad=0.145  as=0.145  pd=1.58  ps=1.58
xmbuf2_p      osc        sharp      vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmbuf2_n      osc        sharp      gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5
+              ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_ring1       ring1       gnd  2f
cw_ring2       ring2       gnd  2f
cw_ring3       ring3       gnd  2f
cw_ring4       ring4       gnd  2f
cw_ring5       ring5       gnd  2f
cw_source1_p   source1_p   gnd  0.5f
cw_source1_n   source1_n   gnd  0.5f
cw_source2_p   source2_p   gnd  0.5f
cw_source2_n   source2_n   gnd  0.5f
cw_source3_p   source3_p   gnd  0.5f
cw_source3_n   source3_n   gnd  0.5f
cw_source4_p   source4_p   gnd  0.5f
cw_source4_n   source4_n   gnd  0.5f
cw_source5_p   source5_p   gnd  0.5f
cw_source5_n   source5_n   gnd  0.5f
cw_sharp       sharp       gnd  2f

.ends osc_ring
