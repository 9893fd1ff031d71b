# Bias current over 70 uA at ff_hot

The bias cell drew 80 uA at ff_hot against its 70 uA allocation, although it drew 55 uA at tt. The figure came from the supply current of the bias cell in a block-level deck at each corner.

The constant-gm reference runs 15.5 uA at ss_cold, 20.5 uA at tt and 30 uA at ff_hot, because its current scales with the inverse of mobility and of the rppd value squared. The two reference branches alone take 60 uA at ff_hot, and the cascode-bias branch took a further 15 uA.

The cascode-bias branch was cut to an eighth of the reference (2.8 uA at tt) with its resistor raised to 140 kohm at 0.5 um width, which keeps the same drop. The cell now draws 47, 36 and 69 uA at tt, ss_cold and ff_hot.

Every figure in this note comes from the schematic, with estimated wire loads.
