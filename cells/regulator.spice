* ==============================================================================
* regulator.spice : comparator, divider and overvoltage sense
* ==============================================================================

.subckt regulator vpgm vref en enb level0 level0b level1 level1b trial trialb
+                 above over vcc gnd

* The comparator comes first and the divider second because mismatch draws
* follow instance order, and the population deck instantiates them in the
* same places.
xcomparator  fb vref en enb above vcc gnd comparator
xdivider     vpgm fb level0 level0b level1 level1b trial trialb vcc gnd divider
xovervoltage vpgm en enb level0 level0b level1 level1b over vcc gnd overvoltage

.ends regulator
