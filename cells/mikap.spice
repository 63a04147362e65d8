* ==============================================================================
* mikap.spice : Mikap programming-voltage generator macro
* ==============================================================================

.subckt mikap code0 code1 code2 code3 level0 level1 trial pump_en replica_en
+             reached_clear reached vref vpgm vlogic vcc gnd

* ------------------------------------------------------------------------------
* Matched blocks first
* ------------------------------------------------------------------------------

xregulator  vpgm vref en enb tap_level0 tap_level0b tap_level1 tap_level1b
+           tap_trial tap_trialb above over vcc gnd regulator
xoscillator code0 code1 code2 code3 pump_en en enb osc vlogic vcc gnd oscillator

* ------------------------------------------------------------------------------
* Clock and pump
* ------------------------------------------------------------------------------

xclock   osc above over en clk_a clk_b vcc gnd clock_buffers
xenable  en enb vin vpgm vcc gnd enable_switch
xpump    clk_a clk_b vin vpgm vcc gnd pump_core

* ------------------------------------------------------------------------------
* Replica load and reached latch
* ------------------------------------------------------------------------------

xshiftrep  replica_en replica replicab vlogic vcc gnd level_up
xreplica   replica replicab vpgm vcc gnd replica_load
xlatch     above reached_clear reached vlogic vcc gnd level_down

* ------------------------------------------------------------------------------
* Divider tap select
* ------------------------------------------------------------------------------
* Last in the list, so that the mismatch draws of every block above keep
* their places

xshiftlevel0 level0 tap_level0 tap_level0b vlogic vcc gnd level_up
xshiftlevel1 level1 tap_level1 tap_level1b vlogic vcc gnd level_up
xshifttrial  trial  tap_trial  tap_trialb  vlogic vcc gnd level_up

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Nets between blocks, at about 0.2 fF/um of routing

cw_en       en       gnd 20f
cw_enb      enb      gnd 20f
cw_osc      osc      gnd 5f
cw_above    above    gnd 10f
cw_over     over     gnd 5f
cw_clk_a    clk_a    gnd 10f
cw_clk_b    clk_b    gnd 10f
cw_vin      vin      gnd 20f
cw_vpgm     vpgm     gnd 30f
cw_replica  replica  gnd 10f
cw_replicab replicab gnd 10f
cw_level0   tap_level0  gnd 10f
cw_level0b  tap_level0b gnd 10f
cw_level1   tap_level1  gnd 10f
cw_level1b  tap_level1b gnd 10f
cw_trial    tap_trial   gnd 10f
cw_trialb   tap_trialb  gnd 10f

.ends mikap
