* ==============================================================================
* oscillator.spice : code-set ring oscillator with its level shifters
* ==============================================================================

.subckt oscillator code0 code1 code2 code3 pump_en en enb osc vlogic vcc gnd

* ------------------------------------------------------------------------------
* Bias string and ring
* ------------------------------------------------------------------------------

xbias  shift0 shift1 shift2 shift3 shift0b shift1b shift2b shift3b en enb
+      ref refb vcc gnd osc_bias
xring  ref refb en enb osc vcc gnd osc_ring

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------

xshift0   code0   shift0 shift0b vlogic vcc gnd level_up
xshift1   code1   shift1 shift1b vlogic vcc gnd level_up
xshift2   code2   shift2 shift2b vlogic vcc gnd level_up
xshift3   code3   shift3 shift3b vlogic vcc gnd level_up
xshiften  pump_en en     enb     vlogic vcc gnd level_up

.ends oscillator
