* ==============================================================================
* divider_upper_leg_open.spice : regulator with divider unit 1 open
* ==============================================================================
* A case netlist written by the project for the divider_open bench, never part
* of the product. It is the regulator of cells/regulator.spice with a copy of
* cells/divider.spice from which the first unit of the upper leg (xr1) is left
* out, so the string is open between vpgm and top1. The copy must follow any
* change to cells/divider.spice.

.subckt regulator vpgm vref en enb above over vcc gnd

xcomparator  fb vref en enb above vcc gnd comparator
xdivider     vpgm fb gnd divider_unit1_open
xovervoltage vpgm en enb over vcc gnd overvoltage

.ends regulator

.subckt divider_unit1_open vpgm fb gnd

* ------------------------------------------------------------------------------
* Unit string
* ------------------------------------------------------------------------------

* 35 equal units of about 17.1 kOhm (w=1 for matching, 0.3% sigma a unit).
* fb sits 6 units up for 7.0/1.2 = 35/6. Each unit drops at most 0.21 V at a
* 7.4 V peak, and every body is on gnd.
* xr1 left out: the string is open between vpgm and top1
xr2   top1  top2  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr3   top2  top3  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr4   top3  top4  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr5   top4  top5  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr6   top5  top6  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr7   top6  top7  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr8   top7  top8  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr9   top8  top9  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr10  top9  top10 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr11  top10 top11 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr12  top11 top12 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr13  top12 top13 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr14  top13 top14 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr15  top14 top15 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr16  top15 top16 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr17  top16 top17 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr18  top17 top18 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr19  top18 top19 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr20  top19 top20 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr21  top20 top21 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr22  top21 top22 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr23  top22 top23 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr24  top23 top24 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr25  top24 top25 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr26  top25 top26 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr27  top26 top27 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr28  top27 top28 gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr29  top28 fb    gnd sky130_fd_pr__res_high_po w=1 l=51.5

* fb leg
xr30  fb    bot5  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr31  bot5  bot4  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr32  bot4  bot3  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr33  bot3  bot2  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr34  bot2  bot1  gnd sky130_fd_pr__res_high_po w=1 l=51.5
xr35  bot1  gnd   gnd sky130_fd_pr__res_high_po w=1 l=51.5

* ------------------------------------------------------------------------------
* Speed-up capacitors
* ------------------------------------------------------------------------------

* The capacitors split a step of vpgm in the string's ratio, so it reaches fb
* through them and not through the string's RC. The top span is split at
* top14. xcvbot is 21 um square, less than its share, because the
* comparator's input pair and the string's own wiring add to fb. At 23 um fb
* lagged a ramp of vpgm by 6 ns at slow_cold, and the comparator's latency
* carried that lag. Every bottom plate (c1, met3) is kept off fb.
*
* The top capacitor is two in series with a floating middle node, so that
* each carries half. With the string open above top14, top14 falls to ground
* and the pair holds all of vpgm, which the overvoltage sense keeps under 9 V.
xcvtop1  topcap vpgm   sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcvtop2  top14  topcap sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcvmid   fb     top14  sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcvbot   fb     gnd    sky130_fd_pr__cap_mim_m3_1 w=21   l=21

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_top1  top1   gnd 2f
cw_top2  top2   gnd 2f
cw_top3  top3   gnd 2f
cw_top4  top4   gnd 2f
cw_top5  top5   gnd 2f
cw_top6  top6   gnd 2f
cw_top7  top7   gnd 2f
cw_top8  top8   gnd 2f
cw_top9  top9   gnd 2f
cw_top10 top10  gnd 2f
cw_top11 top11  gnd 2f
cw_top12 top12  gnd 2f
cw_top13 top13  gnd 2f
* top14 also carries the bottom plate of xcvmid
cw_top14 top14  gnd 12f
* the floating middle of the top pair
cw_topcap topcap gnd 5f
cw_top15 top15  gnd 2f
cw_top16 top16  gnd 2f
cw_top17 top17  gnd 2f
cw_top18 top18  gnd 2f
cw_top19 top19  gnd 2f
cw_top20 top20  gnd 2f
cw_top21 top21  gnd 2f
cw_top22 top22  gnd 2f
cw_top23 top23  gnd 2f
cw_top24 top24  gnd 2f
cw_top25 top25  gnd 2f
cw_top26 top26  gnd 2f
cw_top27 top27  gnd 2f
cw_top28 top28  gnd 2f
cw_bot5  bot5   gnd 2f
cw_bot4  bot4   gnd 2f
cw_bot3  bot3   gnd 2f
cw_bot2  bot2   gnd 2f
cw_bot1  bot1   gnd 2f

.ends divider_unit1_open
