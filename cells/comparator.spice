* ==============================================================================
* comparator.spice : hysteretic PMOS-input regulation comparator
* ==============================================================================

.subckt comparator fb vref ovp en enb above over vcc gnd

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* About 4 uA at tt, set by the poly resistor alone so nothing has to start up
xmbias   pbias pbias vcc   vcc sky130_fd_pr__pfet_g5v0d10v5 w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xrbias1  pbias rb1   gnd       sky130_fd_pr__res_high_po    w=0.35 l=135
xrbias2  rb1   rb2   gnd       sky130_fd_pr__res_high_po    w=0.35 l=135
xrbias3  rb2   rb3   gnd       sky130_fd_pr__res_high_po    w=0.35 l=135
xrbias4  rb3   rbot  gnd       sky130_fd_pr__res_high_po    w=0.35 l=135
xmbiasen rbot  en    gnd   gnd sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
* Pull pbias to vcc when disabled so every mirror leg is off
xmbiasof pbias en    vcc   vcc sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* Tail of 4x the bias, kept short and wide for 0.4 V of headroom at slow_cold
xmtail   tail  pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=32  l=1   ad=9.28  as=9.28  pd=64.58 ps=64.58
* Pair bodies tied to the tail node to keep the body effect out of the headroom
xminp    d1    fb    tail  tail sky130_fd_pr__pfet_g5v0d10v5 w=30  l=2   ad=8.7   as=8.7   pd=60.58 ps=60.58
xminn    out1  vref  tail  tail sky130_fd_pr__pfet_g5v0d10v5 w=30  l=2   ad=8.7   as=8.7   pd=60.58 ps=60.58
* Mirror at 64 um2 each and long channel, so its share of the offset stays small
xmmird   d1    d1    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58
xmmiro   out1  d1    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58
* Carries no current at balance, so it adds no offset, but it holds out1
* within about 0.3 V of d1 and keeps the recovery from a rail short
xrclamp  out1  d1    gnd        sky130_fd_pr__res_high_po    w=0.35 l=60

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------

* Each source is about a tenth of the bias and is steered into the side that
* holds the present decision, giving about +-1.75 mV at the input
xmhysu   hup   pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=6    ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhysus  out1  abar  hup   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmhysd   hdown pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=6    ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhysds  d1    above hdown vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------

* Same current density as the mirror output, so it trips at balance
xmgain   o2    out1  gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2   ad=2.32  as=2.32  pd=16.58 ps=16.58
xmgainl  o2    pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=1   ad=4.64  as=4.64  pd=32.58 ps=32.58
xmgainof o2    enb   gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Output gates
* ------------------------------------------------------------------------------

xmabovp1 nora  enb   vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmabovp2 above o2    nora  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmabovn1 above o2    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmabovn2 above enb   gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

xmabarp  abar  above vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmabarn  abar  above gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Overvoltage detector
* ------------------------------------------------------------------------------

* Trips on the NMOS gate-source voltage at a current copied from the bias
* resistor. Slow corners raise the threshold and lower the current, fast
* corners do the opposite, so the two partly cancel.
xmdet    det   ovp   sdet  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=3   l=2   ad=0.87  as=0.87  pd=6.58  ps=6.58
xmdeten  sdet  en    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmdetl   det   pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmdetof  det   en    vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

xmoverp1 norb  enb   vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmoverp2 over  det   norb  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmovern1 over  det   gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmovern2 over  enb   gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_pbias pbias  gnd 5f
cw_rb1   rb1    gnd 2f
cw_rb2   rb2    gnd 2f
cw_rb3   rb3    gnd 2f
cw_rbot  rbot   gnd 1f
cw_tail  tail   gnd 4f
cw_d1    d1     gnd 4f
cw_out1  out1   gnd 4f
cw_hup   hup    gnd 1f
cw_hdown hdown  gnd 1f
cw_o2    o2     gnd 3f
cw_nora  nora   gnd 1f
cw_abar  abar   gnd 2f
cw_det   det    gnd 3f
cw_sdet  sdet   gnd 1f
cw_norb  norb   gnd 1f

.ends comparator
