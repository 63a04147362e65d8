* ==============================================================================
* comparator.spice : hysteretic PMOS-input regulation comparator
* ==============================================================================

.subckt comparator fb vref en enb above vcc gnd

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

* About 60 uA at tt, twice the first cut's, for gm at the regulation slope.
* Wide and short, so it keeps 0.5 V across it at slow_cold.
xmtail   tail  pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=120  l=1   ad=34.8   as=34.8   pd=240.58 ps=240.58
* 60 um2 each. Bodies on the tail keep body effect out of the headroom.
xminp    d1    fb    tail  tail sky130_fd_pr__pfet_g5v0d10v5 w=50   l=1.2 ad=14.5   as=14.5   pd=100.58 ps=100.58
xminn    out1  vref  tail  tail sky130_fd_pr__pfet_g5v0d10v5 w=50   l=1.2 ad=14.5   as=14.5   pd=100.58 ps=100.58
* 60 um2, long enough that its gm is about 0.7 of the pair's
xmmird   d1    d1    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=3   ad=5.8    as=5.8    pd=40.58  ps=40.58
xmmiro   out1  d1    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=3   ad=5.8    as=5.8    pd=40.58  ps=40.58
* About 55 kOhm, which sets the first stage to a gain of about 8 with its pole
* near 2 ns. out1 never reaches a rail, and the clamp carries no current at
* balance.
xrclamp  out1  d1    gnd        sky130_fd_pr__res_high_po    w=0.35 l=60

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------

* About 0.5 uA, steered into the side that holds the present decision, for
* about 3.5 mV at fb
xmhysu   hup   pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=3   ad=0.87   as=0.87   pd=6.58   ps=6.58
xmhysus  out1  abar  hup   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmhysd   hdown pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=3   ad=0.87   as=0.87   pd=6.58   ps=6.58
xmhysds  d1    above hdown vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Gain stages
* ------------------------------------------------------------------------------

* Two small PMOS pairs, each comparing a stage's output with its own mirror
* diode, so both balance where the first stage does. A single common-source
* stage on out1 loaded out1 with 31 um2 of gate and set a 30 ns lag on a slow
* ramp. Their offsets reach the input divided by the first stage's gain.
xm2tail  tail2 pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=30   l=1   ad=8.7    as=8.7    pd=60.58  ps=60.58
xm2inp   d2    d1    tail2 tail2 sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
xm2inn   out2  out1  tail2 tail2 sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
xm2mird  d2    d2    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xm2miro  out2  d2    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xr2clamp out2  d2    gnd        sky130_fd_pr__res_high_po    w=0.35 l=100

xm3tail  tail3 pbias vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=30   l=1   ad=8.7    as=8.7    pd=60.58  ps=60.58
xm3inp   d3    out2  tail3 tail3 sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
xm3inn   o2    d2    tail3 tail3 sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
xm3mird  d3    d3    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xm3miro  o2    d3    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Bias ready
* ------------------------------------------------------------------------------

* above is held low until a leg of the bias has charged biasok, about 150 ns
* at tt, so the comparator says below while its bias comes up. With out2
* still at ground the last stage reads above just after enable, and the
* reached latch then set before vpgm had moved. The leg tracks the bias, so
* the hold stretches at slow_cold where the bias is slowest.
xmok     biasok pbias vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmokof   biasok enb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcok     biasok gnd   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmokinvp biasno biasok vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmokinvn biasno biasok gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Output gates
* ------------------------------------------------------------------------------

* NOR of o2, enb and biasno, small so o2 is lightly loaded
xmabovp1 nora  enb   vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmabovp3 norc  biasno nora vcc  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmabovp2 above o2    norc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmabovn1 above o2    gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmabovn2 above enb   gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmabovn3 above biasno gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

xmabarp  abar  above vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmabarn  abar  above gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.145  as=0.145  pd=1.58   ps=1.58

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
cw_tail2 tail2  gnd 2f
cw_d2    d2     gnd 2f
cw_out2  out2   gnd 2f
cw_tail3 tail3  gnd 2f
cw_d3    d3     gnd 2f
cw_o2    o2     gnd 3f
cw_biasok biasok gnd 2f
cw_biasno biasno gnd 2f
cw_nora  nora   gnd 1f
cw_norc  norc   gnd 1f
cw_abar  abar   gnd 2f

.ends comparator
