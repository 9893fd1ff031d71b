# Negative output capacitance in the op-amp fit

The model bench fits the two node equations of bertrim_opamp to the open-loop response of the extracted core. The Miller capacitor and nulling resistor are taken from copies of the core's own cap_cmim and rppd at the corner, and the op-amp's output current is read through a 0 V source, so both equations are linear in the remaining parameters. The first stage fits within 0.4 % rms up to the unity-gain frequency. The second stage gave cout = -0.14 pF at tt with the fit taken up to 200 MHz, and -0.2 to -0.31 pF with the fit ended at 80 or 30 MHz. Raising the Miller capacitor by 1 to 4 % in the fit did not make it positive. The cause was not isolated.

The model requires cout of 0 or more, so the fit drops a negative node capacitance and solves again without it. cout is then 0 at tt, ss_cold and ff_hot, and the second stage fits within 1.6 % rms up to the unity-gain frequency at tt. The model's open-loop gain stays within 3.5 % of the transistors' over that range, and its gain-10 bandwidth is within 1.7 % of theirs at the three corners (model_bandwidth).

Every figure in this note comes from the model bench with the extracted core.
