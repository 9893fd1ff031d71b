# Trim reference noise at full code

The trim DAC reference diode XMP4 has 64 devices of the unit geometry (1/4 um), one more than the 63 unit sources it drives. Its PTAT share (XMN4), the CTAT follower (XMN6) and the CTAT resistor (XRT) are scaled with it by eight. The unit current is unchanged, and the noise of the reference now reaches the array through a mirror ratio of 63:64 instead of 63:8. PDAC carries no RC filter, because a filter strong enough to matter does not settle before calibration turns the first DAC units on (section 3).

## 1. Cause

With the first reference the noise bench at ss_cold gave 10.99 nV/rtHz at code 0 and 12.66 nV/rtHz at code 63. At code 0 every unit is steered to VSS, and no reference noise reaches the amplifier. At full code the noise current of the diode and of the currents it carries sets a noise voltage on PDAC through the diode's 1/gm. Every unit turns that voltage back into current, and the first-stage load sees the reference's noise current multiplied by 63/8.

A scratch copy of the noise deck at ss_cold with per-device contributions split the difference between codes 63 and 0 as listed below. The figures are input-referred noise power at 1 MHz in nV²/Hz, for the first reference and for this one.

| Source | Diode of 8 | Diode of 64 |
|---|---|---|
| XMP4, the diode | 22.39 | 3.61 |
| XRT, CTAT resistor | 2.83 | 0.45 |
| XMN4, PTAT share | 2.61 | 0.42 |
| Beta multiplier (XMN1, XMN2, XRS, XMP1, XMP2) | 1.40 | 2.60 |
| CTAT servo (XMN5, XMP5) | 0.27 | 0.29 |
| Cascode bias (XMN3, XRC, XMP3) | 0.59 | 0.02 |
| Core, the 63 units and the first-stage load | 9.47 | 9.60 |
| Switches | -0.20 | -0.20 |
| Total | 39.35 | 16.77 |

The core's share is the drain noise of the units themselves and the noise of the first-stage load, which carries the full-scale DAC current at code 63. The bias cannot remove it, and code 63 cannot come below about 11.41 nV/rtHz at ss_cold.

## 2. Fix

The noise current of every device in the reference branch rises with the square root of its current, while the mirror ratio 63/m falls in proportion to the diode. Scaling the branch by eight cuts the noise power of the diode, XMN4 and XRT by eight. The devices are scaled by multiplicity rather than width, so that the diode and the PTAT share keep the narrow-width behaviour of the unit. XRT is 147.25 um long instead of 1180/8 um, because its end resistance does not scale. At 147.5 um the unit current was 0.12 % low.

Noise that enters through NB and PBIAS (beta multiplier and CTAT servo) reaches PDAC in proportion to the scaled shares, and the scaling does not reduce it. The beta multiplier's share rose from 1.40 to 2.60 nV²/Hz and the cascode bias share fell from 0.59 to 0.02 nV²/Hz. The cause of these two changes was not traced.

The devices of the reference are listed below. The areas are those of the gates and of the resistor body, and the drawn block will be larger.

| Device | First reference | This reference | Area, first / this (um²) |
|---|---|---|---|
| XMP4 | m=8, 1/4 um | m=64, 1/4 um | 32 / 256 |
| XMN4 | m=1, 1/12 um | m=8, 1/12 um | 12 / 96 |
| XMN6 | m=1, 4/1 um | m=8, 4/1 um | 4 / 32 |
| XRT | 0.5 x 1180 um, 599 kohm | 0.5 x 147.25 um, 74.9 kohm | 590 / 74 |
| Sum | | | 638 / 458 |

The operating points below come from a scratch deck of the whole circuit at code 0.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PDAC current, first reference (uA) | 1.351 | 1.310 | 1.396 |
| PDAC current, this reference (uA) | 10.81 | 10.48 | 11.17 |
| Unit current, first reference (uA) | 0.16868 | 0.16340 | 0.17469 |
| Unit current, this reference (uA) | 0.16869 | 0.16341 | 0.17470 |
| 1/gm of the diode, this reference (kohm) | 11.1 | 9.8 | 13.2 |
| gm/Id of the diode and of a unit (1/V) | 8.3 | 9.7 | 6.8 |

At tt the PDAC current is 2.61 uA of PTAT share and 8.19 uA of CTAT share. The pole at PDAC, estimated from 1/gm of the diode and the gate capacitance on the node, moves from about 2.2 MHz (79 kohm and 0.92 pF) to about 10 MHz (9.8 kohm and 1.6 pF) at ss_cold. The supply current at tt rises by 9.5 uA.

The CTAT servo loop gains margin, because XMN6 drives 75 kohm with eight times its former transconductance and the pole at NT moves up. The biasloop bench at the six crossed corners (`signoff sim crossed/crossed.toml biasloop --corner CORNER`, commit 3c03ebf) gave 88.30 to 88.86 degrees.

## 3. RC filter on PDAC

A series rppd from the diode to PDAC with a cap_cmim from PDAC to VDD was tried first, with the diode of 8, in scratch copies of the noise deck and of the start-up bench's 1 us ramp at ss_cold. Such a filter settles slowly for two reasons. The capacitor holds PDAC at VDD during the supply ramp, and only the 1.3 uA of the two shares pull it down to 0.95 V under VDD. The last part then settles with the filter's time constant, and going from about 1 V to 20 uV takes about 11 time constants.

The trials are listed below. The settling time is the time from the start of the ramp after which PDAC stays within 20 uV of its final value (section 4). The release needed is that time less the 1.7 us that the calibrate bench leaves between the release of rst_n (2.5 us) and the first DAC trial (4.2 us).

| R | C | Corner | Code 63 (nV/rtHz) | Settling (us) | Release needed (us) |
|---|---|---|---|---|---|
| none | none | 2.2 MHz | 12.66 | 2.50 | 0.8 |
| 55 kohm (0.5 x 100 um) | 0.66 pF (20 x 20 um) | 0.81 MHz | 12.34 | 4.27 | 2.6 |
| 111 kohm (0.5 x 200 um) | 1.49 pF (30 x 30 um) | 0.37 MHz | 11.94 | 7.09 | 5.4 |
| 221 kohm (0.5 x 400 um) | 2.65 pF (40 x 40 um) | 0.15 MHz | 11.75 | 13.69 | 12.0 |

R and C are the ss_cold values of the kit (res and cap wcs). The corner is estimated with 79 kohm for the diode and 0.80 pF for the 65 unit gates on PDAC (63 units and the half-unit cell), taken from the gate capacitance of XMP4. The first row is the start-up bench on commit 1d56d37, and the others come from the scratch decks.

Only the last filter matches the noise of the scaled reference (11.74 nV/rtHz at ss_cold), at 1800 um² of capacitor and resistor body. It settles at 13.69 us at ss_cold, 12.07 us at tt and 10.81 us at ff_hot. The calibrate bench would have to release rst_n at 12.0 us or later instead of 2.5 us. Even the weakest filter settles after the first trial. On the scaled reference a filter brings nothing, because the diode's 1/gm is only about 10 kohm and a series resistor near that value adds about as much thermal noise as it removes.

## 4. Settling of PDAC

A unit has the geometry and the gate-source voltage of the diode, and its gm/Id is that of XMP4. An error dV on PDAC moves the 63 units of full code by 63 gm/Id dV, counted in LSB. A tenth of an LSB takes 164 uV at ss_cold, 191 uV at tt and 234 uV at ff_hot. The bound is 20 uV, which is 0.012 LSB at ss_cold (0.010 at tt, 0.009 at ff_hot), or 3.4 uV at the op-amp input.

The startup bench prints pdac_settle_us, the time from the start of the 1 us ramp after which PDAC stays within 20 uV of its mean over 25 to 30 us. The figure is the first time step after the last sample outside the band. It is late by at most one step and never early. An interpolated crossing from meas with td at that last sample was tried first and found no crossing at tt and ff_hot, because the crossing lies in the very step that td starts. The bench fails when PDAC ends less than 0.3 V under vdd, when PDAC never leaves the band, and when it is still outside the band after 20 us. The last case was run once, on a scratch copy of the tree with a 203 kohm and 9.6 pF filter, and the bench stopped with "PDAC not within 20 uV of its final value by 20 us".

The fast ramp's time step is now held to 50 ns. At 200 ns the time-step error alone left up to 0.16 mV of ringing on PDAC between 2 and 3 us, which a scratch run at 20 ns with reltol 1e-6 did not show.

The start-up figures are listed below, from `signoff sim signoff/bertrim.toml startup --corner CORNER`. The first reference was run on the tree of commit 1d56d37 with the startup bench of commit 3c03ebf, and this reference on commit 3c03ebf. slow_delay_us is 0 in all six runs.

| Corner | delay_us, first | delay_us, this | pdac_settle_us, first | pdac_settle_us, this |
|---|---|---|---|---|
| tt | 1.261 | 1.263 | 2.233 | 1.803 |
| ss_cold | 1.631 | 1.654 | 2.500 | 2.289 |
| ff_hot | 0.964 | 0.961 | 2.117 | 1.416 |

PDAC is within its bound at least 1.9 us before the first DAC trial at every corner.

## 5. Noise

The noise bench prints one line for each code. The table below gives them from `signoff sim signoff/bertrim.toml noise --corner CORNER`, on commit 1d56d37 for the first reference and on commit 3c03ebf for this one (nV/rtHz at 1 MHz).

| Corner | Code | First reference | This reference |
|---|---|---|---|
| tt | 0 | 12.1526 | 12.1526 |
| tt | 63 | 13.6716 | 12.7971 |
| tt | -63 | 13.6314 | 12.7851 |
| ss_cold | 0 | 10.9884 | 10.9883 |
| ss_cold | 63 | 12.6641 | 11.7393 |
| ss_cold | -63 | 12.6420 | 11.7352 |
| ff_hot | 0 | 13.6077 | 13.6077 |
| ff_hot | 63 | 14.8803 | 14.1303 |
| ff_hot | -63 | 14.8193 | 14.1101 |

The excess of code 63 over code 0 falls from 1.52, 1.68 and 1.27 nV/rtHz to 0.64, 0.75 and 0.52 nV/rtHz at tt, ss_cold and ff_hot.

## 6. Other rows

The remaining rows touched by the reference are listed below, on the same trees as section 5. The trim figures come from `signoff sim signoff/bertrim.toml trim --corner CORNER --samples 0`, the bias loop from the biasloop bench, the supply current from the idle bench, and the calibration from `signoff sim signoff/bertrim.toml calibrate --corner ss_cold --samples 0`.

| Figure | Corner | First reference | This reference | Limit |
|---|---|---|---|---|
| trim range (mV) | tt | 17.0015 | 17.0023 | at least 15 |
| trim range (mV) | ss_cold | 17.2026 | 17.2040 | at least 15 |
| trim range (mV) | ff_hot | 16.4946 | 16.4955 | at least 15 |
| LSB, positive (mV) | tt | 0.27374 | 0.27375 | 0.20 to 0.30 |
| LSB, positive (mV) | ss_cold | 0.27661 | 0.27663 | 0.20 to 0.30 |
| LSB, positive (mV) | ff_hot | 0.26667 | 0.26668 | 0.20 to 0.30 |
| LSB, negative (mV) | tt | 0.26987 | 0.26988 | 0.20 to 0.30 |
| LSB, negative (mV) | ss_cold | 0.27306 | 0.27308 | 0.20 to 0.30 |
| LSB, negative (mV) | ff_hot | 0.26182 | 0.26183 | 0.20 to 0.30 |
| Step at the major carry, nominal (LSB) | tt | 0.00062 | 0.00063 | at most 0.5 |
| Step at the major carry, nominal (LSB) | ss_cold | 0.00098 | 0.00099 | at most 0.5 |
| Step at the major carry, nominal (LSB) | ff_hot | 0.00063 | 0.00065 | at most 0.5 |
| bias_loop (deg) | tt | 81.87 | 88.62 | at least 45 |
| bias_loop (deg) | ss_cold | 83.52 | 88.74 | at least 45 |
| bias_loop (deg) | ff_hot | 78.72 | 88.39 | at least 45 |
| Supply current (mA) | tt | 0.4710 | 0.4804 | at most 1.5 |
| Offset after calibration (mV) | ss_cold | 0.0379 | 0.0379 | at most 0.4 |
| Final code | ss_cold | -32 | -32 | |
| Calibration cycles | ss_cold | 132.54 | 132.54 | at most 200 |

With 8 mismatch samples at ss_cold (`signoff sim signoff/bertrim.toml trim --corner ss_cold --samples 8`, commit 3c03ebf) the step at the major carry was 0.029 to 0.308 LSB, the worst in sample 5. The first reference was not run with samples for this note.

Every figure in this note comes from the whole circuit with the core from its extracted layout (C only) and the bias and the other blocks as schematics, except the bias loop, which is the bias cell alone as a schematic. The scratch decks were copies of the decks that signoff wrote for these runs, with only the bias subcircuit or the analysis changed.
