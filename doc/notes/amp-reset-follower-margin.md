# Reset follower phase margin at ff_hot

The reset follower (unity gain through S_rst, 2 pF load) had 44.3 degrees of phase margin at ff_hot, under the 45 degrees of the reset_loop row, while tt and ss_cold passed with 52 and 57 degrees. The run was `signoff sim signoff/bertrim.toml rstloop --corner ff_hot --samples 0`.

The op-amp had a 1.35 pF Miller capacitor and a 1.9 kohm nulling resistor. Its unity-gain crossover sat at 70 MHz, too close to the output pole, which is the second-stage gm (1.7 mS) over the 2.1 pF at OUT. An earlier draft with 2 um second-stage and mirror devices (gm 1.25 mS) reached only about 42 degrees in a block-level open-loop deck, and those devices were shortened to 1 um at the same current density.

The Miller capacitor was raised to 1.64 pF (33 um square) and the nulling resistor to 2.1 kohm. The same bench then gave 64, 68 and 56.7 degrees at tt, ss_cold and ff_hot, and the gain-10 bandwidth stayed above 5 MHz at every corner.

Every figure in this note comes from the schematic, with estimated wire loads.
