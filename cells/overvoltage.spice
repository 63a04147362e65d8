* ==============================================================================
* overvoltage.spice : vpgm overvoltage sense on its own string
* ==============================================================================

.subckt overvoltage vpgm en enb over vcc gnd

* ------------------------------------------------------------------------------
* Sense string
* ------------------------------------------------------------------------------

* Twelve units of about 200 kOhm, 2.9 uA from vpgm at 7.0 V. sense sits 2
* units up, so it shares nothing with the regulation divider or vref. The
* string draws nothing from vcc and needs no switch, and a switch at its foot
* would lift sense, and the detector gate, to vpgm while disabled.
xrs1   vpgm   tap1   gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs2   tap1   tap2   gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs3   tap2   tap3   gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs4   tap3   tap4   gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs5   tap4   tap5   gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs6   tap5   mid    gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs7   mid    tap7   gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs8   tap7   tap8   gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs9   tap8   tap9   gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs10  tap9   sense  gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs11  sense  tap11  gnd sky130_fd_pr__res_high_po w=0.35 l=218
xrs12  tap11  gnd    gnd sky130_fd_pr__res_high_po w=0.35 l=218

* ------------------------------------------------------------------------------
* Speed-up capacitors
* ------------------------------------------------------------------------------

* Each capacitor times its span of units is about 1.2 pF, so a fast rise of
* vpgm reaches sense at the string's ratio. xcsbot is well short of its
* share because the detector's gate adds to sense. At its full share of
* 17.3 um, sense lagged a 20 mV/ns rise of vpgm by 0.5 V at fast_hot. The top
* span is split at mid, so each MIM stays within 5.0 V up to 10 V at vpgm.
xcstop   mid    vpgm   sky130_fd_pr__cap_mim_m3_1 w=10    l=10
xcsmid   sense  mid    sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcsbot   sense  gnd    sky130_fd_pr__cap_mim_m3_1 w=13.5  l=13.5

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

* xmdet pulls det down once sense passes its gate-source voltage at the load
* resistor's current, about 6 uA. Long, so it runs at about 0.5 V of
* overdrive. Threshold falls and current rises from slow_cold to fast_hot,
* and the two cancel to within about 0.5 V at vpgm. With a quarter of the
* current det lagged a rise of 20 mV/ns by 0.9 V at vpgm at fast_hot.
xrload1  vcc    load1  gnd sky130_fd_pr__res_high_po w=0.35 l=150
xrload2  load1  det    gnd sky130_fd_pr__res_high_po w=0.35 l=150
xmdet    det    sense  source gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=9   ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdeten  source en     gnd    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Output gate
* ------------------------------------------------------------------------------

* NOR of det and enb
xmoverp1 norb   enb    vcc    vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoverp2 over   det    norb   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmovern1 over   det    gnd    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmovern2 over   enb    gnd    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_tap1   tap1    gnd 3f
cw_tap2   tap2    gnd 3f
cw_tap3   tap3    gnd 3f
cw_tap4   tap4    gnd 3f
cw_tap5   tap5    gnd 3f
cw_mid    mid     gnd 5f
cw_tap7   tap7    gnd 3f
cw_tap8   tap8    gnd 3f
cw_tap9   tap9    gnd 3f
cw_sense  sense   gnd 5f
cw_tap11  tap11   gnd 3f
cw_load1  load1   gnd 4f
cw_det    det     gnd 3f
cw_source source  gnd 1f
cw_norb   norb    gnd 1f

.ends overvoltage
