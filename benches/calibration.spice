* ============================================================================
* calibration.spice -- timing and test offset of the calibration runs
* ============================================================================
.include fixture_inp.spice
.include cosim.spice

* A relative tolerance of 1e-3 gave the same final codes and offsets within
* 0.4 uV as the configuration's 1e-4 at all three corners, in two thirds of
* the time. 3e-3 lost the time step in one mismatch sample at tt.
.option reltol=1e-3

* ----------------------------------------------------------------------------
* timing
* ----------------------------------------------------------------------------
* The own offset is read before the test offset goes on. The release follows
* the reference's start-up (1.65 us at worst) and the DAC reference's settling
* to 20 uV (2.29 us at worst), then 132 cycles of search. After done the
* offset is read at gain 10 with IN at VCM, then the gain from a 10 mV step
* at tstep.
.param ramp=1 tramp=1u
.param tpre=2u trelease=2.5u
.param tsettle={trelease+14u} tstep={trelease+14.5u} tgain={trelease+15.5u}

* ----------------------------------------------------------------------------
* test offset on INP
* ----------------------------------------------------------------------------
* Each run moves INP so that the total offset lies near the major carry, less
* the amplifier's own offset read in normal mode before the release. The
* bench sets the position in LSB. The LSB is the trim bench's at the corner,
* for the sign that the search takes there.
.param lsb_nominal={vdd < 3.2 ? 0.2731m : (vdd > 3.4 ? 0.2667m : 0.2737m)}
.param carry_side={vdd < 3.2 ? -1 : 1}
.param noise_gain={1 + 20k/2.2k}

.csparam tpre={tpre} trelease={trelease} tsettle={tsettle} tstep={tstep} tgain={tgain}
.csparam lsb_nominal={lsb_nominal} carry_side={carry_side} noise_gain={noise_gain}
