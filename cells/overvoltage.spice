* ==============================================================================
* overvoltage.spice : vpgm overvoltage sense on its own string
* ==============================================================================

.subckt overvoltage vpgm en enb level0 level0b level1 level1b over vcc gnd

* ------------------------------------------------------------------------------
* Sense string
* ------------------------------------------------------------------------------

* Sixty units of about 42.6 kOhm, 2.9 uA from vpgm at 7.0 V. sense sits 10
* units up and sense_peak 9, so the trip at level 10 is 10/9 of the trip at
* the other levels. The string shares nothing with the regulation divider or
* vref. It draws nothing from vcc and needs no switch, and a switch at its
* foot would lift sense, and the detector gate, to vpgm while disabled.
xrs1   vpgm       tap59      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs2   tap59      tap58      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs3   tap58      tap57      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs4   tap57      tap56      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs5   tap56      tap55      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs6   tap55      tap54      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs7   tap54      tap53      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs8   tap53      tap52      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs9   tap52      tap51      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs10  tap51      tap50      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs11  tap50      tap49      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs12  tap49      tap48      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs13  tap48      tap47      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs14  tap47      tap46      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs15  tap46      tap45      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs16  tap45      tap44      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs17  tap44      tap43      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs18  tap43      tap42      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs19  tap42      tap41      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs20  tap41      tap40      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs21  tap40      tap39      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs22  tap39      tap38      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs23  tap38      tap37      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs24  tap37      mid        gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs25  mid        tap35      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs26  tap35      tap34      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs27  tap34      tap33      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs28  tap33      tap32      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs29  tap32      tap31      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs30  tap31      tap30      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs31  tap30      tap29      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs32  tap29      tap28      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs33  tap28      tap27      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs34  tap27      tap26      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs35  tap26      tap25      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs36  tap25      tap24      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs37  tap24      tap23      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs38  tap23      tap22      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs39  tap22      tap21      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs40  tap21      tap20      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs41  tap20      tap19      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs42  tap19      tap18      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs43  tap18      tap17      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs44  tap17      tap16      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs45  tap16      tap15      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs46  tap15      tap14      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs47  tap14      tap13      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs48  tap13      tap12      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs49  tap12      tap11      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs50  tap11      sense      gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs51  sense      sense_peak gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs52  sense_peak tap8       gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs53  tap8       tap7       gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs54  tap7       tap6       gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs55  tap6       tap5       gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs56  tap5       tap4       gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs57  tap4       tap3       gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs58  tap3       tap2       gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs59  tap2       tap1       gnd sky130_fd_pr__res_high_po w=0.35 l=42.8
xrs60  tap1       gnd        gnd sky130_fd_pr__res_high_po w=0.35 l=42.8

* ------------------------------------------------------------------------------
* Speed-up capacitors
* ------------------------------------------------------------------------------

* Each capacitor times its span of units is about 6 pF, so a fast rise of
* vpgm reaches sense at the string's ratio. xcsbot is well short of its
* share because the detector's gate adds to sense. At its full share of
* 17.3 um, sense lagged a 20 mV/ns rise of vpgm by 0.5 V at fast_hot. mid
* sits 36 units up, so the top capacitor holds 0.4 of vpgm and each MIM
* stays within 5.0 V up to 10 V at vpgm. Split at half of vpgm, the top one
* held 5.13 V on a fast rise to 9.73 V at level 10. sense_peak is one unit
* under sense and follows it through that unit; the overvoltage peak bench
* shows the trip on a fast rise at level 10.
xcstop   mid    vpgm   sky130_fd_pr__cap_mim_m3_1 w=11.2  l=11.2
xcsmid   sense  mid    sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75
xcsbot   sense  gnd    sky130_fd_pr__cap_mim_m3_1 w=13.5  l=13.5

* ------------------------------------------------------------------------------
* Tap select
* ------------------------------------------------------------------------------

* sense_peak through two switches in series while level is 10, sense through
* either of two in parallel otherwise. The gate sees no DC current.
xmpeak1  peak1  level1  sense_peak  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpeak0  gate   level0b peak1       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsense1 gate   level1b sense       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsense0 gate   level0  sense       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

* xmdet pulls det down once its gate passes its gate-source voltage at the
* load resistor's current, about 6 uA. Long, so it runs at about 0.5 V of
* overdrive. Threshold falls and current rises from slow_cold to fast_hot,
* and the two cancel to within about 0.5 V at vpgm. With a quarter of the
* current det lagged a rise of 20 mV/ns by 0.9 V at vpgm at fast_hot.
xrload1  vcc    load1  gnd sky130_fd_pr__res_high_po w=0.35 l=150
xrload2  load1  det    gnd sky130_fd_pr__res_high_po w=0.35 l=150
xmdet    det    gate   source gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=9   ad=1.16 as=1.16 pd=8.58 ps=8.58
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

cw_tap59      tap59      gnd 1f
cw_tap58      tap58      gnd 1f
cw_tap57      tap57      gnd 1f
cw_tap56      tap56      gnd 1f
cw_tap55      tap55      gnd 1f
cw_tap54      tap54      gnd 1f
cw_tap53      tap53      gnd 1f
cw_tap52      tap52      gnd 1f
cw_tap51      tap51      gnd 1f
cw_tap50      tap50      gnd 1f
cw_tap49      tap49      gnd 1f
cw_tap48      tap48      gnd 1f
cw_tap47      tap47      gnd 1f
cw_tap46      tap46      gnd 1f
cw_tap45      tap45      gnd 1f
cw_tap44      tap44      gnd 1f
cw_tap43      tap43      gnd 1f
cw_tap42      tap42      gnd 1f
cw_tap41      tap41      gnd 1f
cw_tap40      tap40      gnd 1f
cw_tap39      tap39      gnd 1f
cw_tap38      tap38      gnd 1f
cw_tap37      tap37      gnd 1f
cw_mid        mid        gnd 5f
cw_tap35      tap35      gnd 1f
cw_tap34      tap34      gnd 1f
cw_tap33      tap33      gnd 1f
cw_tap32      tap32      gnd 1f
cw_tap31      tap31      gnd 1f
cw_tap30      tap30      gnd 1f
cw_tap29      tap29      gnd 1f
cw_tap28      tap28      gnd 1f
cw_tap27      tap27      gnd 1f
cw_tap26      tap26      gnd 1f
cw_tap25      tap25      gnd 1f
cw_tap24      tap24      gnd 1f
cw_tap23      tap23      gnd 1f
cw_tap22      tap22      gnd 1f
cw_tap21      tap21      gnd 1f
cw_tap20      tap20      gnd 1f
cw_tap19      tap19      gnd 1f
cw_tap18      tap18      gnd 1f
cw_tap17      tap17      gnd 1f
cw_tap16      tap16      gnd 1f
cw_tap15      tap15      gnd 1f
cw_tap14      tap14      gnd 1f
cw_tap13      tap13      gnd 1f
cw_tap12      tap12      gnd 1f
cw_tap11      tap11      gnd 1f
cw_sense      sense      gnd 5f
cw_sense_peak sense_peak gnd 3f
cw_tap8       tap8       gnd 1f
cw_tap7       tap7       gnd 1f
cw_tap6       tap6       gnd 1f
cw_tap5       tap5       gnd 1f
cw_tap4       tap4       gnd 1f
cw_tap3       tap3       gnd 1f
cw_tap2       tap2       gnd 1f
cw_tap1       tap1       gnd 1f
cw_peak1  peak1   gnd 1f
cw_gate   gate    gnd 3f
cw_load1  load1   gnd 4f
cw_det    det     gnd 3f
cw_source source  gnd 1f
cw_norb   norb    gnd 1f

.ends overvoltage
