# Unit current spread of the trim DAC

The model bench loads the kit's mismatch sections with a fixed seed (1) for one operating point of the 63 unit sources and the half cell of cells/trimdac.spice, fed from the bias cell, and takes the sigma of the 63 unit currents over their mean. That gave 1.71 % at tt, 1.98 % at ss_cold and 1.42 % at ff_hot. The same run at tt with seeds 2 to 5 gave 1.74, 2.00, 1.92 and 2.17 %, so the spread of one run is itself uncertain by about a tenth, and the seed-1 figure at tt lies near the low end. The comment on the unit source in the trim DAC schematic gave about 1 %, and now gives the 1.7 % of this run.

The mean unit current of the same run (170.9 nA at tt) agrees within 2 % with the unit current that the model takes from the measured LSB times the fitted gm1 (168.0 nA), which checks the gm1 of the fit against the DAC.

Every figure in this note comes from the trim DAC schematic with the bias cell, at the three locked corners.
