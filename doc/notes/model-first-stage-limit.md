# Model first stage compressing the trim range

The first stage of bertrim_opamp limits its output current as i1max tanh(gm1 vd / i1max). With the first default of 50 uA and the fitted gm1 of 0.618 mS at tt, an input of 17 mV (the full trim range) is compressed by 1.5 %, so the model's step per code grew by up to 4.5 % toward full scale. The transistors show no such growth: their group errors, measured in the follower against the LSB of the full range, lie between -0.17 and -0.23 % at tt for every group from 1 to 32 units. In a trial of 20 draws at tt, a draw with an own offset of -6.82 mV left 0.058 mV after calibration where the group errors alone give 0.072 mV.

A mirror-loaded pair can deliver at most its tail current, so the default of i1max is now the tail current, 100 uA. The compression at full scale falls to 0.4 %, which is the size of the group errors that the bench measures.

Every figure in this note comes from the model bench at tt, with the extracted core.
