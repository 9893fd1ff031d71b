# Comparator threshold moved by kickback

With the input pair gates tied straight to INP and INN, a threshold search at tt in a block-level testbench of the comparator schematic (a design deck, not committed) put the comparator's trip point at -7.4 mV when INN came from VCM (500 ohm with 1 pF) and INP from the op-amp output stand-in (200 ohm with 2 pF). The search was 16 bisection steps on the input difference, one strobe per step, with the clock taken through a level shifter. With equal source impedances on both inputs the same search gave zero, so the shift came from the environment and not from the latch.

At the strobe edge the tail node falls by about 1.2 V and the pair draws its channel and gate-source charge from its inputs. The same charge on unequal impedances gives a differential step during the decision. Referred to the op-amp input through the integration gain (2 pi GBW times 1 us, about 380 at 60 MHz), 7.4 mV is about 0.055 LSB, already above the hand-over limit of 0.05 LSB.

Each gate now sits behind 10 kohm of rppd with 0.49 pF of cap_cmim to VSS, so the charge comes from two equal local capacitors and the step is common mode. The 5 ns filter is negligible against the 1 us integration. The same search then gives a threshold within 10 uV of zero at tt, ss_cold and ff_hot, and within 30 uV at tt with only 200 fF on VCM and no resistance at INP. The peak-to-peak disturbance on VCM (1 pF) at the strobe is 3 to 7 mV across the corners.
