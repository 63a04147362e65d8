* ==============================================================================
* regulator.spice : comparator, divider and overvoltage sense
* ==============================================================================

.subckt regulator vpgm vref en enb above over vcc gnd

* The comparator comes first and the divider second because mismatch draws
* follow instance order, and the population deck instantiates them in the
* same places.
xcomparator  fb vref en enb above vcc gnd comparator
xdivider     vpgm fb gnd divider
xovervoltage vpgm en enb over vcc gnd overvoltage

.ends regulator
