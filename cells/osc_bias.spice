* ==============================================================================
* osc_bias.spice : coded bias string for the ring oscillator
* ==============================================================================

.subckt osc_bias code0 code1 code2 code3 code0b code1b code2b code3b en enb
+        ref refb vcc gnd

* ------------------------------------------------------------------------------
* Enable switch
* ------------------------------------------------------------------------------

* about 3.5 kOhm, under 2% of the top resistor
xmenable      top        enb        vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Tap string
* ------------------------------------------------------------------------------
* The resistance from vcc to tap k grows by a constant ratio of 1.133 for each
* step down in code, so the string current, and the frequency with it, moves
* in equal ratios. Each length allows about 1 kOhm for its two contacts.

xrtop         top      tap15   gnd  sky130_fd_pr__res_high_po w=0.35 l=220.14
xrstep14      tap15    tap14   gnd  sky130_fd_pr__res_high_po w=0.35 l=28.44
xrstep13      tap14    tap13   gnd  sky130_fd_pr__res_high_po w=0.35 l=32.35
xrstep12      tap13    tap12   gnd  sky130_fd_pr__res_high_po w=0.35 l=36.78
xrstep11      tap12    tap11   gnd  sky130_fd_pr__res_high_po w=0.35 l=41.81
xrstep10      tap11    tap10   gnd  sky130_fd_pr__res_high_po w=0.35 l=47.49
xrstep9       tap10    tap9    gnd  sky130_fd_pr__res_high_po w=0.35 l=53.94
xrstep8       tap9     tap8    gnd  sky130_fd_pr__res_high_po w=0.35 l=61.24
xrstep7       tap8     tap7    gnd  sky130_fd_pr__res_high_po w=0.35 l=69.51
xrstep6       tap7     tap6    gnd  sky130_fd_pr__res_high_po w=0.35 l=78.89
xrstep5       tap6     tap5    gnd  sky130_fd_pr__res_high_po w=0.35 l=89.51
xrstep4       tap5     tap4    gnd  sky130_fd_pr__res_high_po w=0.35 l=101.54
xrstep3       tap4     tap3    gnd  sky130_fd_pr__res_high_po w=0.35 l=115.17
xrstep2       tap3     tap2    gnd  sky130_fd_pr__res_high_po w=0.35 l=130.62
xrstep1       tap2     tap1    gnd  sky130_fd_pr__res_high_po w=0.35 l=148.12
xrstep0       tap1     tap0    gnd  sky130_fd_pr__res_high_po w=0.35 l=167.95

* ------------------------------------------------------------------------------
* Tap selector
* ------------------------------------------------------------------------------
* Binary tree of transmission gates, code0 at the leaves. The string current
* passes four gates in series, together about 3% of the top resistor at tt
* and 4% at slow_cold, which is part of why the top steps shrink there.

* code0
xmsel0_0_n    tap0       code0b     tree1_0    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_0_p    tap0       code0      tree1_0    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_1_n    tap1       code0      tree1_0    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_1_p    tap1       code0b     tree1_0    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_2_n    tap2       code0b     tree1_1    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_2_p    tap2       code0      tree1_1    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_3_n    tap3       code0      tree1_1    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_3_p    tap3       code0b     tree1_1    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_4_n    tap4       code0b     tree1_2    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_4_p    tap4       code0      tree1_2    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_5_n    tap5       code0      tree1_2    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_5_p    tap5       code0b     tree1_2    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_6_n    tap6       code0b     tree1_3    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_6_p    tap6       code0      tree1_3    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_7_n    tap7       code0      tree1_3    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_7_p    tap7       code0b     tree1_3    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_8_n    tap8       code0b     tree1_4    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_8_p    tap8       code0      tree1_4    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_9_n    tap9       code0      tree1_4    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_9_p    tap9       code0b     tree1_4    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_10_n   tap10      code0b     tree1_5    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_10_p   tap10      code0      tree1_5    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_11_n   tap11      code0      tree1_5    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_11_p   tap11      code0b     tree1_5    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_12_n   tap12      code0b     tree1_6    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_12_p   tap12      code0      tree1_6    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_13_n   tap13      code0      tree1_6    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_13_p   tap13      code0b     tree1_6    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_14_n   tap14      code0b     tree1_7    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_14_p   tap14      code0      tree1_7    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_15_n   tap15      code0      tree1_7    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel0_15_p   tap15      code0b     tree1_7    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* code1
xmsel1_0_n    tree1_0    code1b     tree2_0    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_0_p    tree1_0    code1      tree2_0    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_1_n    tree1_1    code1      tree2_0    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_1_p    tree1_1    code1b     tree2_0    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_2_n    tree1_2    code1b     tree2_1    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_2_p    tree1_2    code1      tree2_1    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_3_n    tree1_3    code1      tree2_1    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_3_p    tree1_3    code1b     tree2_1    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_4_n    tree1_4    code1b     tree2_2    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_4_p    tree1_4    code1      tree2_2    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_5_n    tree1_5    code1      tree2_2    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_5_p    tree1_5    code1b     tree2_2    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_6_n    tree1_6    code1b     tree2_3    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_6_p    tree1_6    code1      tree2_3    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_7_n    tree1_7    code1      tree2_3    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel1_7_p    tree1_7    code1b     tree2_3    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* code2
xmsel2_0_n    tree2_0    code2b     tree3_0    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel2_0_p    tree2_0    code2      tree3_0    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel2_1_n    tree2_1    code2      tree3_0    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel2_1_p    tree2_1    code2b     tree3_0    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel2_2_n    tree2_2    code2b     tree3_1    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel2_2_p    tree2_2    code2      tree3_1    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel2_3_n    tree2_3    code2      tree3_1    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel2_3_p    tree2_3    code2b     tree3_1    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* code3
xmsel3_0_n    tree3_0    code3b     ref        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel3_0_p    tree3_0    code3      ref        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel3_1_n    tree3_1    code3      ref        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmsel3_1_p    tree3_1    code3b     ref        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5
+              ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* NMOS reference and PMOS mirror
* ------------------------------------------------------------------------------

* The diodes match the starve devices of osc_ring, so the ring runs at
* the string current.
xmdiode_n     ref        ref        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmmirror_n    refb       ref        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1
+              ad=0.58   as=0.58   pd=4.58  ps=4.58
xmdiode_p     refb       refb       vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1
+              ad=1.16   as=1.16   pd=8.58  ps=8.58

* Each gate line is held against its own rail by a MIM capacitor of about
* 0.2 pF, so that ring edges coupled through the starve devices' overlap
* move it little.

xcref         ref        gnd     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrefb        refb       vcc     sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Disable clamps
* ------------------------------------------------------------------------------

xmclamp_n     ref        enb        gnd        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5
+              ad=0.29   as=0.29   pd=2.58  ps=2.58
xmclamp_p     refb       en         vcc        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
+              ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_top      top      gnd  2f
cw_tap0     tap0     gnd  2f
cw_tap1     tap1     gnd  2f
cw_tap2     tap2     gnd  2f
cw_tap3     tap3     gnd  2f
cw_tap4     tap4     gnd  2f
cw_tap5     tap5     gnd  2f
cw_tap6     tap6     gnd  2f
cw_tap7     tap7     gnd  2f
cw_tap8     tap8     gnd  2f
cw_tap9     tap9     gnd  2f
cw_tap10    tap10    gnd  2f
cw_tap11    tap11    gnd  2f
cw_tap12    tap12    gnd  2f
cw_tap13    tap13    gnd  2f
cw_tap14    tap14    gnd  2f
cw_tap15    tap15    gnd  2f
cw_tree1_0  tree1_0  gnd  1f
cw_tree1_1  tree1_1  gnd  1f
cw_tree1_2  tree1_2  gnd  1f
cw_tree1_3  tree1_3  gnd  1f
cw_tree1_4  tree1_4  gnd  1f
cw_tree1_5  tree1_5  gnd  1f
cw_tree1_6  tree1_6  gnd  1f
cw_tree1_7  tree1_7  gnd  1f
cw_tree2_0  tree2_0  gnd  1f
cw_tree2_1  tree2_1  gnd  1f
cw_tree2_2  tree2_2  gnd  1f
cw_tree2_3  tree2_3  gnd  1f
cw_tree3_0  tree3_0  gnd  1f
cw_tree3_1  tree3_1  gnd  1f

.ends osc_bias
