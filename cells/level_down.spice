* ==============================================================================
* level_down.spice : reached latch from vcc into vlogic
* ==============================================================================

.subckt level_down above clear reached vlogic vcc gnd

* The latch runs on vlogic and takes above straight on its gates. The thick
* gate oxide stands the vcc level, and a PMOS whose gate sits above vlogic is
* simply off, so no shifter and no static current are needed. vcc is only a
* port for the top level's wiring.

* ------------------------------------------------------------------------------
* Reached gate, NOR of clear and set
* ------------------------------------------------------------------------------

* Clear low and set low pull reached up. Wide PMOS so the latch closes within
* a 5 ns pulse of above at 1.62 V and ss.
xmrchp1  rchp    clear   vlogic  vlogic sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrchp2  reached setb    rchp    vlogic sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrchn1  reached clear   gnd     gnd    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrchn2  reached setb    gnd     gnd    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Set gate, NOR of above and reached
* ------------------------------------------------------------------------------

* Strong pull-down from above, weak pull-up so a closing latch is not undone
* when above falls
xmsetp1  setp    reached vlogic  vlogic sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetp2  setb    above   setp    vlogic sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetn1  setb    above   gnd     gnd    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsetn2  setb    reached gnd     gnd    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_rchp  rchp    gnd 1f
cw_setb  setb    gnd 2f
cw_setp  setp    gnd 1f

.ends level_down
