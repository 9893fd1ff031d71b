# Tail current source in triode

In the first draft the lower tail device XM5 ran with 0.32 V across it against a saturation voltage of 0.36 V at tt, and 0.43 V against 0.50 V at ff_hot, so the cascoded tail was not a current source. This was read from the operating point of a block-level deck of bias and op-amp at each corner.

The PBIAS unit was 10/2 um at 20 uA, which puts the PMOS sources well into strong inversion with a large saturation voltage, worst at 125 C. The PCAS replica left only about 0.3 V for the lower devices.

The PBIAS unit was widened to 20/2 um (tail 100/2 um), which brings the saturation voltage to 0.27 V at tt. The PCAS resistor was then set so that the lower device and the cascode share the spare headroom at ss_cold, where VDD minus the tail node is only 0.66 V. The same deck shows 0.11 to 0.12 V above saturation for the lower device at every corner and 0.11 V for the cascode at ss_cold.

Every figure in this note comes from the schematic, with estimated wire loads.
