* ==============================================================================
* regulator.spice : regulation comparator on the vpgm divider
* ==============================================================================

.subckt regulator vpgm vref en enb above over vcc gnd

* The comparator comes first because mismatch draws follow instance order, and
* the population deck instantiates it in the same place.
xcomparator fb vref ovp en enb above over vcc gnd comparator
xdivider    vpgm fb ovp gnd divider

.ends regulator
