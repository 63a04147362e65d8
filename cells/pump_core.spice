* ==============================================================================
* pump_core.spice : two-branch Dickson pump with its drivers
* ==============================================================================

.subckt pump_core clk_a clk_b vin vpgm vcc gnd

* ------------------------------------------------------------------------------
* Pre-drivers
* ------------------------------------------------------------------------------
* A taper of about 3 from each clock input to the two final drivers it feeds.

* branch A, stages 1 and 3 from clk_a
xmaodd1_n   a_odd1    clk_a     gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5
+           ad=0.435  as=0.435  pd=3.58   ps=3.58
xmaodd1_p   a_odd1    clk_a     vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5
+           ad=1.16   as=1.16   pd=8.58   ps=8.58
xmaodd2_n   a_odd2    a_odd1    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4.5  l=0.5
+           ad=1.305  as=1.305  pd=9.58   ps=9.58
xmaodd2_p   a_odd2    a_odd1    vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5
+           ad=3.48   as=3.48   pd=24.58  ps=24.58
xmaodd3_n   a_odd3    a_odd2    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5
+           ad=3.48   as=3.48   pd=24.58  ps=24.58
xmaodd3_p   a_odd3    a_odd2    vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=0.5
+           ad=9.28   as=9.28   pd=64.58  ps=64.58

* branch A, stages 2 and 4 from clk_b
xmaeven1_n  a_even1   clk_b     gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5
+           ad=0.435  as=0.435  pd=3.58   ps=3.58
xmaeven1_p  a_even1   clk_b     vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5
+           ad=1.16   as=1.16   pd=8.58   ps=8.58
xmaeven2_n  a_even2   a_even1   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4.5  l=0.5
+           ad=1.305  as=1.305  pd=9.58   ps=9.58
xmaeven2_p  a_even2   a_even1   vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5
+           ad=3.48   as=3.48   pd=24.58  ps=24.58
xmaeven3_n  a_even3   a_even2   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5
+           ad=3.48   as=3.48   pd=24.58  ps=24.58
xmaeven3_p  a_even3   a_even2   vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=0.5
+           ad=9.28   as=9.28   pd=64.58  ps=64.58

* branch B, stages 1 and 3 from clk_b
xmbodd1_n   b_odd1    clk_b     gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5
+           ad=0.435  as=0.435  pd=3.58   ps=3.58
xmbodd1_p   b_odd1    clk_b     vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5
+           ad=1.16   as=1.16   pd=8.58   ps=8.58
xmbodd2_n   b_odd2    b_odd1    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4.5  l=0.5
+           ad=1.305  as=1.305  pd=9.58   ps=9.58
xmbodd2_p   b_odd2    b_odd1    vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5
+           ad=3.48   as=3.48   pd=24.58  ps=24.58
xmbodd3_n   b_odd3    b_odd2    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5
+           ad=3.48   as=3.48   pd=24.58  ps=24.58
xmbodd3_p   b_odd3    b_odd2    vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=0.5
+           ad=9.28   as=9.28   pd=64.58  ps=64.58

* branch B, stages 2 and 4 from clk_a
xmbeven1_n  b_even1   clk_a     gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5
+           ad=0.435  as=0.435  pd=3.58   ps=3.58
xmbeven1_p  b_even1   clk_a     vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5
+           ad=1.16   as=1.16   pd=8.58   ps=8.58
xmbeven2_n  b_even2   b_even1   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4.5  l=0.5
+           ad=1.305  as=1.305  pd=9.58   ps=9.58
xmbeven2_p  b_even2   b_even1   vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5
+           ad=3.48   as=3.48   pd=24.58  ps=24.58
xmbeven3_n  b_even3   b_even2   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5
+           ad=3.48   as=3.48   pd=24.58  ps=24.58
xmbeven3_p  b_even3   b_even2   vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=0.5
+           ad=9.28   as=9.28   pd=64.58  ps=64.58

* ------------------------------------------------------------------------------
* Final drivers
* ------------------------------------------------------------------------------

* 2 pF load, rise and fall under 1.5 ns at slow_cold
xmplate_a1n plate_a1  a_odd3    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=24   l=0.5
+           ad=6.96   as=6.96   pd=48.58  ps=48.58
xmplate_a1p plate_a1  a_odd3    vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=60   l=0.5
+           ad=17.4   as=17.4   pd=120.58 ps=120.58
xmplate_a2n plate_a2  a_even3   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=24   l=0.5
+           ad=6.96   as=6.96   pd=48.58  ps=48.58
xmplate_a2p plate_a2  a_even3   vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=60   l=0.5
+           ad=17.4   as=17.4   pd=120.58 ps=120.58
xmplate_a3n plate_a3  a_odd3    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=24   l=0.5
+           ad=6.96   as=6.96   pd=48.58  ps=48.58
xmplate_a3p plate_a3  a_odd3    vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=60   l=0.5
+           ad=17.4   as=17.4   pd=120.58 ps=120.58
xmplate_a4n plate_a4  a_even3   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=24   l=0.5
+           ad=6.96   as=6.96   pd=48.58  ps=48.58
xmplate_a4p plate_a4  a_even3   vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=60   l=0.5
+           ad=17.4   as=17.4   pd=120.58 ps=120.58

xmplate_b1n plate_b1  b_odd3    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=24   l=0.5
+           ad=6.96   as=6.96   pd=48.58  ps=48.58
xmplate_b1p plate_b1  b_odd3    vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=60   l=0.5
+           ad=17.4   as=17.4   pd=120.58 ps=120.58
xmplate_b2n plate_b2  b_even3   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=24   l=0.5
+           ad=6.96   as=6.96   pd=48.58  ps=48.58
xmplate_b2p plate_b2  b_even3   vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=60   l=0.5
+           ad=17.4   as=17.4   pd=120.58 ps=120.58
xmplate_b3n plate_b3  b_odd3    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=24   l=0.5
+           ad=6.96   as=6.96   pd=48.58  ps=48.58
xmplate_b3p plate_b3  b_odd3    vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=60   l=0.5
+           ad=17.4   as=17.4   pd=120.58 ps=120.58
xmplate_b4n plate_b4  b_even3   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=24   l=0.5
+           ad=6.96   as=6.96   pd=48.58  ps=48.58
xmplate_b4p plate_b4  b_even3   vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=60   l=0.5
+           ad=17.4   as=17.4   pd=120.58 ps=120.58

* ------------------------------------------------------------------------------
* Stage capacitors
* ------------------------------------------------------------------------------
* Unit cell of 1 pF (22.2 um square, within the 30 um generator limit), each
* unit its own instance so that each draws its own mismatch. The
* bottom plate (c1, met3) faces the driver. Stages 2, 3 and 4 are two
* capacitors in series, so each carries half of its stage: a single stage-2
* capacitor saw 5.05 V at fast_hot with vpgm at 7.0 V, over the 5.0 V rating.
* The upper capacitor turns its bottom plate to the middle node, so the pump
* node sees top plates only.

xca1_1    a1     plate_a1  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca1_2    a1     plate_a1  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2lo_1  am2    plate_a2  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2lo_2  am2    plate_a2  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2lo_3  am2    plate_a2  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2lo_4  am2    plate_a2  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2hi_1  a2     am2       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2hi_2  a2     am2       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2hi_3  a2     am2       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca2hi_4  a2     am2       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca3lo_1  am3    plate_a3  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca3lo_2  am3    plate_a3  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca3lo_3  am3    plate_a3  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca3lo_4  am3    plate_a3  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca3hi_1  a3     am3       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca3hi_2  a3     am3       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca3hi_3  a3     am3       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca3hi_4  a3     am3       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca4lo_1  am4    plate_a4  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca4lo_2  am4    plate_a4  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca4lo_3  am4    plate_a4  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca4lo_4  am4    plate_a4  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca4hi_1  a4     am4       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca4hi_2  a4     am4       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca4hi_3  a4     am4       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca4hi_4  a4     am4       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xcb1_1    b1     plate_b1  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb1_2    b1     plate_b1  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2lo_1  bm2    plate_b2  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2lo_2  bm2    plate_b2  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2lo_3  bm2    plate_b2  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2lo_4  bm2    plate_b2  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2hi_1  b2     bm2       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2hi_2  b2     bm2       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2hi_3  b2     bm2       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb2hi_4  b2     bm2       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3lo_1  bm3    plate_b3  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3lo_2  bm3    plate_b3  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3lo_3  bm3    plate_b3  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3lo_4  bm3    plate_b3  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3hi_1  b3     bm3       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3hi_2  b3     bm3       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3hi_3  b3     bm3       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb3hi_4  b3     bm3       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb4lo_1  bm4    plate_b4  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb4lo_2  bm4    plate_b4  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb4lo_3  bm4    plate_b4  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb4lo_4  bm4    plate_b4  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb4hi_1  b4     bm4       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb4hi_2  b4     bm4       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb4hi_3  b4     bm4       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb4hi_4  b4     bm4       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Diodes
* ------------------------------------------------------------------------------
* Each diode has its own p-well, with its deep n-well and n-well ring tied to
* the anode. A 5 um square of n+ drops about 0.69 V at 100 uA at slow_cold,
* and keeps junction and well loads to a few percent of the stage.
*
* rs_int=981 on every diode, the series resistance of the kit's reference
* card (981 Ohm um2, so 39 Ohm for 25 um2). The combined card's default of
* 981e-12 leaves almost no series resistance, and the transient of any deck
* holding the pump then stalls at its first edges.
*
* The diodes are written as drawn, with their 20 um perimeter, for LVS.
* ngspice 45 stalls on this card's sidewall charge (ngspice bug 870), so a
* deck run on this schematic can stop, and the extracted netlist that is
* simulated carries the sidewall as a linear capacitor instead.

xda0  vin  a1    sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
xda1  a1   a2    sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
xda2  a2   a3    sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
xda3  a3   a4    sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
xda4  a4   vpgm  sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981

xdb0  vin  b1    sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
xdb1  b1   b2    sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
xdb2  b2   b3    sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
xdb3  b3   b4    sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
xdb4  b4   vpgm  sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981

.ends pump_core
