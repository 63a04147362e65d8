* ==============================================================================
* comparator.spice : hysteretic PMOS-input regulation comparator
* ==============================================================================

.subckt comparator fb vref ovp en enb above over vcc gnd

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* About 2 uA at tt from 1 MOhm of poly, so nothing has to start up. The
* diode is 16 um2, so its mismatch moves the mirrored currents by about 8% (one
* sigma).
xmbias   pbias pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=2   ad=2.32   as=2.32   pd=16.58  ps=16.58
xrbias1  pbias rb1   gnd        sky130_fd_pr__res_high_po    w=0.35 l=270
xrbias2  rb1   rb2   gnd        sky130_fd_pr__res_high_po    w=0.35 l=270
xrbias3  rb2   rb3   gnd        sky130_fd_pr__res_high_po    w=0.35 l=270
xrbias4  rb3   rbot  gnd        sky130_fd_pr__res_high_po    w=0.35 l=270
xmbiasen rbot  en    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
* pbias to vcc when disabled, so every mirror leg is off
xmbiasof pbias en    vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* About 34 uA at tt. Wide and short, so it keeps 0.6 V across it at slow_cold.
xmtail   tail  pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=60   l=1   ad=17.4   as=17.4   pd=120.58 ps=120.58
* 60 um2 in weak inversion. Bodies on the tail keep body effect out of the
* headroom.
xminp    d1    fb    tail  tail sky130_fd_pr__pfet_g5v0d10v5 w=50   l=1.2 ad=14.5   as=14.5   pd=100.58 ps=100.58
xminn    out1  vref  tail  tail sky130_fd_pr__pfet_g5v0d10v5 w=50   l=1.2 ad=14.5   as=14.5   pd=100.58 ps=100.58
* 60 um2, long enough that its gm is about 0.7 of the pair's
xmmird   d1    d1    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=3   ad=5.8    as=5.8    pd=40.58  ps=40.58
xmmiro   out1  d1    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=3   ad=5.8    as=5.8    pd=40.58  ps=40.58
* Keeps out1 within a few hundred mV of d1, so out1 never has to recover from
* a rail. It carries no current at balance and adds no offset.
xrclamp  out1  d1    gnd        sky130_fd_pr__res_high_po    w=0.35 l=45

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------

* About 0.25 uA, steered into the side that holds the present decision
xmhysu   hup   pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=3   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmhysus  out1  abar  hup   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmhysd   hdown pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=3   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmhysds  d1    above hdown vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------

* About half the mirror's width at half its current, so it trips at balance
xmgain   o2    out1  gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=3   ad=3.045  as=3.045  pd=21.58  ps=21.58
xmgainl  o2    pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=14   l=1   ad=4.06   as=4.06   pd=28.58  ps=28.58
* o2 to vcc when disabled, the below state, so that the comparator starts
* saying below while its bias comes up. Held at ground, it read above for
* 107 ns after enable at slow_cold and set the reached latch.
xmgainof o2    en    vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Output gates
* ------------------------------------------------------------------------------

* NOR of o2 and enb, small so o2 is lightly loaded
xmabovp1 nora  enb   vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmabovp2 above o2    nora  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmabovn1 above o2    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmabovn2 above enb   gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

xmabarp  abar  above vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmabarn  abar  above gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Overvoltage detector
* ------------------------------------------------------------------------------

* Trips on the NMOS gate-source voltage at a current copied from the bias
* resistor, with no use of vref. Threshold and current cancel only in part, so
* the trip at vpgm moves from about 7.75 V at fast_hot to 8.6 V at slow_cold.
xmdet    det   ovp   sdet  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=3    l=2   ad=0.87   as=0.87   pd=6.58   ps=6.58
xmdeten  sdet  en    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdetl   det   pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdetof  det   en    vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

xmoverp1 norb  enb   vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmoverp2 over  det   norb  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmovern1 over  det   gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmovern2 over  enb   gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_pbias pbias  gnd 8f
cw_rb1   rb1    gnd 3f
cw_rb2   rb2    gnd 3f
cw_rb3   rb3    gnd 3f
cw_rbot  rbot   gnd 1f
cw_tail  tail   gnd 6f
cw_d1    d1     gnd 6f
cw_out1  out1   gnd 6f
cw_hup   hup    gnd 1f
cw_hdown hdown  gnd 1f
cw_o2    o2     gnd 3f
cw_nora  nora   gnd 1f
cw_abar  abar   gnd 2f
cw_det   det    gnd 3f
cw_sdet  sdet   gnd 1f
cw_norb  norb   gnd 1f

.ends comparator
