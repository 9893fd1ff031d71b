.. ===========================================================================
.. datasheet.rst -- bertrim self-calibrating baseband amplifier
.. ===========================================================================

=================
bertrim datasheet
=================

1. Description
==============

bertrim is a baseband amplifier for the receive channel of a 60 or 122 GHz
FMCW radar transceiver in IHP SG13G2 on a 3.3 V supply. It amplifies the
mixer's beat signal by -5, -10, -20 or -40 (14 to 32 dB), set by two logic
pins, through an inverting rppd feedback string around a two-stage Miller
op-amp with a PMOS input pair and a nulling resistor. Gain 10 is the
specification's setting, at which every specification row is judged. At
start-up it removes its own input offset by a successive-approximation
search of a 7-bit sign-magnitude trim code. During the search the op-amp runs
open loop and serves as the comparator's preamplifier, and a current-steering
trim DAC on the first-stage load moves its offset in steps of about 0.27 mV.
The offset left after calibration is at most 0.4 mV at every corner and
mismatch sample.

The analog blocks are hand-written SPICE subcircuits with sg13_hv MOS, rppd
and cap_cmim only. The op-amp and the trim DAC form one drawn core, and every
whole-circuit figure below uses its C-only extraction. The search and the gain
decode are synthesisable SystemVerilog that runs from a 10 MHz clock on the
1.2 V logic supply and drives the analog switches through level shifters.

2. Block diagram
================

The diagram below shows the signal path in normal mode and the calibration
loop. The three mode switches sit at the inverting input, and the tap
switches at the feedback string.

.. code-block:: text

                Rf string: 40 units of Rin, taps after 5, 10, 20 and 40
             +--/\/\/\--+--/\/\/\--+-- ... --+  (no current beyond the tap)
             |          |
             |         tap ---[sense]--------------------- OUT (2 pF)
             |          |
             |       [force]
             |          |
    IN -Rin--+ SUM      +--------- OA ----------------+
             |                                        |
             +--[S_norm]--+                           |
          VCM---[S_short]-+ INN                       |
           OA---[S_rst]---+----|\                     |
                               | >--------------------+---> comparator INP
     VCM (INP, tied inside) ---|/  opamp                    VCM ---> INN
                                                             | CMPOUT
       trimdac --> first-stage load                          v
         ^  sign, 6 bits, half unit       bertrim_ctrl (sar_cal, mode_ctrl)
         |                                ^ clk 10 MHz, rst_n, GAIN[1:0]
       levelshift (dvdd to vdd) <---------+
       trim code, S_norm, S_short, S_rst, comparator clock, taps
       bias (beta multiplier, start-up leg) --> opamp, trimdac

The force switch of the selected tap joins the op-amp's output node (OA) to
the tap inside the loop, so its resistance sets no gain. The sense switch
joins the tap to the OUT pin and carries only the load current. The
comparator and S_rst stay on OA.

The blocks are listed in the table below, one file each.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Block
     - Source
     - Function
   * - bias
     - ``cells/bias.spice``
     - Beta-multiplier reference with start-up leg, cascode bias, and the
       trim DAC reference from a PTAT and a CTAT share
   * - opamp
     - ``cells/opamp.spice``
     - Two-stage Miller op-amp, trim inputs on the first-stage load
   * - trimdac
     - ``cells/trimdac.spice``
     - Sign-magnitude current-steering DAC, 63 units and a half-unit cell
   * - core
     - ``cells/core.spice``, ``layout/core.py``
     - Op-amp and trim DAC, drawn as one layout
   * - comparator
     - ``cells/comparator.spice``
     - StrongARM latch with SR latch and dvdd output
   * - switches
     - ``cells/switches.spice``
     - Rin, the feedback string of 40 units with four tap pairs, and the
       mode switches S_norm, S_short and S_rst
   * - levelshift
     - ``cells/levelshift.spice``
     - dvdd to vdd level shifter, one per control bit (16)
   * - amplifier
     - ``cells/amplifier.spice``
     - Every analog block and the wire-load estimates, with the op-amp's
       INP as a port for test benches
   * - bertrim
     - ``cells/bertrim.spice``
     - Top cell, the amplifier with INP tied to VCM
   * - bertrim_ctrl
     - ``rtl/bertrim_ctrl.sv``, ``rtl/sar_cal.sv``, ``rtl/mode_ctrl.sv``
     - Calibration sequence and search, and the GAIN decode
   * - model
     - ``model/bertrim.va``
     - Behavioural model of the core and comparator (OpenVAF)

3. Pins
=======

The top cell ``bertrim`` has the pins below. Every logic input is at dvdd
level and comes with its complement (TRIMB5 to TRIMB0, SIGNB, HALFB, NORMB,
SHORTB, RSTB, CMPCLKB, TAPB5 to TAPB40), because each passes through its own
level shifter. The op-amp's non-inverting input is tied to VCM inside the top
cell. The level below, ``amplifier``, brings it out as INP for the benches
that apply a test offset.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 40

   * - Pin
     - Type
     - Minimum
     - Maximum
     - Description
   * - VDD
     - supply
     - 3.0 V
     - 3.6 V
     - Analog supply
   * - DVDD
     - supply
     - 1.08 V
     - 1.32 V
     - Logic supply of the logic and the level shifters
   * - VSS
     - supply
     - 0
     - 0
     - Ground
   * - VCM
     - analog input
     - vdd/2 - 50 mV
     - vdd/2 + 50 mV
     - Common mode, from at most 500 ohm (section 4)
   * - IN
     - analog input
     - VCM - 60 mV
     - VCM + 60 mV
     - Signal from the mixer, for the linear output range at gain 10
   * - OUT
     - analog output
     - VCM - 0.6 V
     - VCM + 0.6 V
     - Amplified signal, linear range
   * - TRIM5 to TRIM0
     - logic input
     - 0
     - dvdd
     - Trim magnitude
   * - SIGN
     - logic input
     - 0
     - dvdd
     - Trim sign, high pulls OUT down
   * - HALF
     - logic input
     - 0
     - dvdd
     - Half-unit cell, used only by the rounding decision
   * - NORM, SHORT, RST
     - logic input
     - 0
     - dvdd
     - Mode switches S_norm, S_short and S_rst
   * - CMPCLK
     - logic input
     - 0
     - dvdd
     - Comparator clock, high to evaluate
   * - TAP5, TAP10, TAP20, TAP40
     - logic input
     - 0
     - dvdd
     - Tap pairs of gains 5, 10, 20 and 40, exactly one high
   * - CMPOUT
     - logic output
     - 0
     - dvdd
     - Comparator decision, high when OA was above VCM

The logic top ``bertrim_ctrl`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low, released through a two-stage synchroniser
   * - cmp
     - input
     - Comparator decision (CMPOUT)
   * - gain[1:0]
     - input
     - Gain setting, static (table in section 5.3)
   * - trim[5:0], sign, half
     - output
     - Trim code and half-unit cell
   * - s_norm, s_short, s_rst
     - output
     - Mode switches
   * - cmpclk
     - output
     - Comparator clock
   * - tap[3:0]
     - output
     - One-hot taps of gains 5, 10, 20 and 40, decoded from gain without a
       clock, so they follow the pins through reset
   * - done
     - output
     - Calibration finished, normal mode selected
   * - saturated
     - output
     - Asserted with done when the rounding decision still found the
       residual of its first sign at code 63, so the offset lay beyond the
       trim range. Cleared by reset

4. Operating conditions
=======================

Every figure of this datasheet was simulated in the conditions below. The
benches drive IN from the mixer's output impedance and load OUT with the next
stage.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Typical
     - Range
   * - Analog supply VDD
     - 3.3 V
     - 3.0 to 3.6 V
   * - Logic supply DVDD
     - 1.2 V
     - 1.08 to 1.32 V
   * - Temperature
     - 27 C
     - -40 to 125 C
   * - Source at IN
     - 200 ohm with 1 pF to VSS
     -
   * - VCM source
     - vdd/2 from 500 ohm
     - vdd/2 +- 50 mV, at most 500 ohm
   * - Load at OUT
     - 2 pF
     -
   * - Clock
     - 10 MHz, 1 ns edges through 100 ohm
     -

The corners are locked. Each row holds at all three unless its entry says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 22 24

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors, capacitors
     - DVDD
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
     - 1.2 V
   * - ss_cold
     - slow
     - 3.0 V
     - -40 C
     - worst case
     - 1.08 V
   * - ff_hot
     - fast
     - 3.6 V
     - 125 C
     - best case
     - 1.32 V

Mismatch samples are drawn by signoff with fixed seeds (8 per corner where a
row asks for samples). Six crossed corners at 3.0 V were run outside the
locked set, and are given in section 5.6.

VCM feeds the input pair's gate and S_short directly, so its source sets two
specification rows. The benches drive it from an ideal vdd/2 through 500 ohm,
whose thermal noise is 2.9 nV/rtHz. That noise reaches OUT with the noise gain
(10.1 at gain 10 with the 200 ohm source), so it adds about 2.9 nV/rtHz at the
IN pin, and it is counted in every noise figure. At ff_hot, where the noise
rows are closest to their limit (section 5.3), they leave room for about 11
nV/rtHz of further noise on VCM at gain 5 and 14 nV/rtHz at gain 10. The DC
range of VCM is vdd/2 +- 50 mV, because the input pair's tail has about 0.1 V
of headroom above vdd/2 at ss_cold. The rows at both ends of that range are
given in section 5.7.

The logic must be powered and held in reset before the amplifier is used.
With DVDD off, every level shifter's latch holds whatever state it powered up
in, so S_rst, S_short, S_norm and any tap can be on together, OUT is
undefined and OA can drive VCM through S_rst and S_short. DVDD must therefore
come up no later than VDD, with rst_n low. While rst_n is low the logic
selects normal mode with code zero and the tap that the GAIN pins select, so
the amplifier works uncalibrated. rst_n is released once both supplies and the
reference have settled, and calibration then runs by itself.

5. Electrical characteristics
=============================

5.1 Source of the figures
-------------------------

Unless a table says otherwise, every figure in sections 5 to 9 comes from the
CI run of commit 96feab8 (``.ci/run`` on a clean clone, which runs
``signoff run`` on ``signoff/core.toml`` and ``signoff/bertrim.toml``), on
2026-12-20. The source column marks each figure as one of the following.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Mark
     - Meaning
   * - extraction
     - Whole circuit in ngspice with the core (op-amp and trim DAC) from its
       C-only extraction, and the bias, switches, comparator, level shifters and
       top cell as schematics with junction areas and estimated wire loads.
       signoff's own table labels these figures "on the schematic", because it
       names the blocks that are still schematics
   * - schematic
     - Schematics alone (``--schematic``)
   * - model
     - The Verilog-A model of section 8 with the same logic
   * - logic
     - The logic alone, in ngspice around the model, in Icarus, or in the
       OpenROAD flow

Noise figures are referred to the IN pin with the mixer's 200 ohm made
noiseless, so they count the amplifier alone. Referred to the source EMF they
are about 10 % higher, because the 200 ohm source divides the signal against
Rin. Every noise figure is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in a transient.

5.2 Specification rows
----------------------

The table below gives each row of the specification at gain 10. Minimum and
maximum are taken over the three corners and, where the row asks for them,
over 8 fixed-seed mismatch samples at each corner. Typical is the nominal tt
run.

.. list-table::
   :header-rows: 1
   :widths: 33 9 9 9 8 14 10 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Row
   * - Offset after calibration, tt alone
     - 
     - 0.128
     - 
     - mV
     - at most 0.4
     - extraction
     - function_tt
   * - Offset after calibration
     - 0.118
     - 0.128
     - 0.129
     - mV
     - at most 0.4
     - extraction
     - offset_cal
   * - Offset after calibration, 8 samples per corner
     - 0.0029
     - 
     - 0.1627
     - mV
     - at most 0.4
     - extraction
     - offset_cal_mismatch
   * - Offset before trim, 8 samples per corner
     - 0.24
     - 
     - 2.99
     - mV
     - reported
     - extraction
     - offset_untrimmed
   * - Calibration time
     - 132.5
     - 132.5
     - 132.5
     - cycles
     - at most 200
     - extraction
     - cal_cycles
   * - Gain from the IN pin after calibration
     - 19.969
     - 19.976
     - 19.978
     - dB
     - 19.8 to 20.2
     - extraction
     - gain
   * - Closed-loop -3 dB bandwidth
     - 5.104
     - 5.958
     - 7.206
     - MHz
     - at least 4
     - extraction
     - bandwidth
   * - Phase margin, gain-10 loop
     - 83.2
     - 84.5
     - 85.2
     - deg
     - at least 55
     - extraction
     - phase_margin
   * - Input noise at 1 MHz, worst of codes 0, 63 and -63
     - 11.65
     - 12.69
     - 14.00
     - nV/rtHz
     - at most 20
     - extraction
     - noise
   * - Supply current, normal mode
     - 
     - 0.480
     - 
     - mA
     - at most 1.5 at tt
     - extraction
     - supply_current
   * - Trim range, smaller sign
     - 16.50
     - 17.00
     - 17.20
     - mV
     - at least 15
     - extraction
     - trim_range
   * - Trim LSB, positive codes
     - 0.2667
     - 0.2738
     - 0.2766
     - mV
     - 0.20 to 0.30
     - extraction
     - trim_lsb_pos
   * - Trim LSB, negative codes
     - 0.2618
     - 0.2699
     - 0.2731
     - mV
     - 0.20 to 0.30
     - extraction
     - trim_lsb_neg
   * - Start-up after a 1 us supply ramp
     - 0.96
     - 1.26
     - 1.65
     - us
     - at most 10
     - extraction
     - startup
   * - Offset drift after a 27 C calibration, -40 to 85 C, 8 samples at tt
     - 0.23
     - 
     - 1.85
     - uV/C
     - at most 5 (stretch)
     - extraction
     - drift
   * - THD at 1 MHz, 1 Vpp output, tt
     - 
     - -65.0
     - 
     - dBc
     - at most -60 (stretch)
     - extraction
     - thd
   * - Model bandwidth against the transistors
     - 4.06
     - 4.52
     - 5.20
     - %
     - at most 10
     - model
     - model_bandwidth
   * - Logic bench failures
     - 
     - 0
     - 
     - 
     - 0
     - logic
     - logic_bench
   * - Unknown outputs after reset
     - 
     - 0
     - 
     - 
     - 0
     - logic
     - logic_reset
   * - Setup slack, slow and fast corners
     - 
     - 39.26
     - 
     - ns
     - at least 0
     - logic
     - flow_setup
   * - Hold slack, slow and fast corners
     - 
     - 0.115
     - 
     - ns
     - at least 0
     - logic
     - flow_hold
   * - Router violations
     - 
     - 0
     - 
     - 
     - 0
     - logic
     - flow_route

5.3 Gain settings
-----------------

GAIN[1:0] selects the tap of the feedback string, and with it the gain. Rin
is one 2 kohm unit at every setting, so the mixer's load and the input
resistor's noise do not change. Every gain is a ratio of identical rppd
units, and the tap's force switch sits inside the loop. The settings are
given below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 18 22 22

   * - GAIN[1:0]
     - Gain
     - dB
     - Rf (units of Rin)
     - Noise gain with 200 ohm source
     - Bandwidth, tt (MHz)
   * - 00
     - 5
     - 13.98
     - 5
     - 5.55
     - 10.41
   * - 01
     - 10
     - 20.00
     - 10
     - 10.09
     - 5.96
   * - 10
     - 20
     - 26.02
     - 20
     - 19.18
     - 3.22
   * - 11
     - 40
     - 32.04
     - 40
     - 37.36
     - 1.68

The rows of the settings are project rows in ``signoff/bertrim.toml``, at
every corner unless they say otherwise. The offset at gain 5 is read in each
calibrate run after done, with GAIN switched from 01 to 00, because the noise
gain over the gain (1.11 against 1.01 at gain 10) makes it the worst setting.
The gain change is read in its own short bench, GAIN from 10 to 40 and from
40 to 5 with 10 mV at IN.

.. list-table::
   :header-rows: 1
   :widths: 33 9 9 9 8 14 10 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Row
   * - Gain from the IN pin, gain 5
     - 13.950
     - 13.957
     - 13.959
     - dB
     - 13.779 to 14.179
     - extraction
     - gain_x5
   * - Gain from the IN pin, gain 10
     - 19.970
     - 19.976
     - 19.978
     - dB
     - 19.8 to 20.2
     - extraction
     - gain_x10
   * - Gain from the IN pin, gain 20
     - 25.984
     - 25.992
     - 25.995
     - dB
     - 25.821 to 26.221
     - extraction
     - gain_x20
   * - Gain from the IN pin, gain 40
     - 31.991
     - 32.002
     - 32.005
     - dB
     - 31.841 to 32.241
     - extraction
     - gain_x40
   * - Closed-loop -3 dB bandwidth, gain 5
     - 8.86
     - 10.41
     - 12.71
     - MHz
     - at least 7
     - extraction
     - bandwidth_x5
   * - Closed-loop -3 dB bandwidth, gain 20
     - 2.77
     - 3.22
     - 3.87
     - MHz
     - at least 2
     - extraction
     - bandwidth_x20
   * - Closed-loop -3 dB bandwidth, gain 40
     - 1.449
     - 1.681
     - 2.014
     - MHz
     - at least 1
     - extraction
     - bandwidth_x40
   * - Phase margin, gain 5
     - 81.9
     - 84.0
     - 85.1
     - deg
     - at least 55
     - extraction
     - phase_margin_x5
   * - Phase margin, gain 20
     - 84.3
     - 85.2
     - 85.6
     - deg
     - at least 55
     - extraction
     - phase_margin_x20
   * - Phase margin, gain 40
     - 85.0
     - 85.6
     - 85.9
     - deg
     - at least 55
     - extraction
     - phase_margin_x40
   * - Input noise at 1 MHz, gain 5
     - 12.67
     - 13.82
     - 15.27
     - nV/rtHz
     - at most 20
     - extraction
     - noise_x5
   * - Input noise at 1 MHz, gain 20
     - 11.21
     - 12.20
     - 13.44
     - nV/rtHz
     - at most 20
     - extraction
     - noise_x20
   * - Input noise at 1 MHz, gain 40
     - 11.18
     - 12.14
     - 13.34
     - nV/rtHz
     - at most 20
     - extraction
     - noise_x40
   * - Offset after calibration, read at gain 5
     - 0.130
     - 0.140
     - 0.141
     - mV
     - at most 0.4
     - extraction
     - offset_cal_x5
   * - The same, 8 samples per corner
     - 0.0032
     - 
     - 0.1788
     - mV
     - at most 0.4
     - extraction
     - offset_cal_x5_mismatch
   * - Settling of OUT to 1 % after a GAIN change, tt
     - 
     - 0.39
     - 
     - us
     - at most 2
     - extraction
     - gain_change

5.4 Project rows
----------------

The rows below are the project's own. They hold the stability and start-up of
every loop and the details of the calibration that the specification's rows
depend on.

.. list-table::
   :header-rows: 1
   :widths: 33 9 9 9 8 14 10 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Row
   * - Reset follower phase margin, through S_rst, gain-5 tap
     - 74.6
     - 80.9
     - 86.1
     - deg
     - at least 45
     - extraction
     - reset_loop
   * - Step at the major carry (31 to 32) against the LSB, 8 samples per corner
     - 0.020
     - 
     - 0.308
     - LSB
     - at most 0.5
     - extraction
     - trim_carry
   * - Start-up after a 100 us supply ramp, from the ramp's end
     - 0
     - 0
     - 0
     - us
     - at most 10
     - extraction
     - startup_slow
   * - Phase margin of the CTAT servo loop in the bias block
     - 88.4
     - 88.6
     - 88.7
     - deg
     - at least 45
     - schematic
     - bias_loop
   * - Comparator flip point against the closed-loop null
     - 0.0039
     - 0.0039
     - 0.0039
     - LSB
     - at most 0.05
     - extraction
     - handover
   * - The same, 8 samples at tt and at ss_cold
     - 0.0039
     - 
     - 0.0195
     - LSB
     - at most 0.05
     - extraction
     - handover_mismatch
   * - Worst residual offset of the model over 300 draws
     - 0.144
     - 0.149
     - 0.149
     - mV
     - at most 0.4
     - model
     - model_residual
   * - Core gain-bandwidth product, core alone (``signoff/core.toml``)
     - 55.7
     - 60.7
     - 65.9
     - MHz
     - at least 48
     - extraction
     - core_gbw

The handover figure of 0.0039 LSB is the resolution of the bench's bisection,
not a measured error. A startup_slow of 0 means that the reference was
already up when the 100 us ramp ended. The reset follower is judged with the
gain-5 tap on, whose string loads OA the most.

The benches also print the figures below, which no row judges.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 10 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Bench
   * - DAC reference within 20 uV of its final value, from the ramp's start
     - 1.78
     - 2.29
     - 1.42
     - us
     - startup
   * - PDAC from its final value at the end of a reset phase, worst decision
     - 35
     - 17
     - 47
     - uV
     - calibrate
   * - Noise of one decision, 1 us window, code 63 (estimate)
     - 15.5
     - 13.8
     - 17.3
     - uV rms
     - noise
   * - Input noise at 1 MHz, gain 10, code 0
     - 12.04
     - 10.89
     - 13.48
     - nV/rtHz
     - noise
   * - The same, code +63
     - 12.69
     - 11.65
     - 14.00
     - nV/rtHz
     - noise
   * - The same, code -63
     - 12.68
     - 11.64
     - 13.98
     - nV/rtHz
     - noise
   * - OUT less VCM in the idle run, code 0
     - 0.15
     -
     -
     - mV
     - idle

The DAC reference settles within 20 uV (0.012 LSB at full code) well before
the search turns on its first units, about 4.2 us after the ramp starts. At
the end of every reset phase PDAC lies within the distance above of its
final value, which moves the 63 units of full code by at most 0.029 LSB.
The steering lines carry a coupling estimate of 0.2 fF each to PDAC and 1 fF
from BB5, the line beside it. The decision noise is the follower's output
noise from 1 kHz to 100 MHz weighted by the 1 us integration window, at code
63. It is 0.066 LSB at the worst corner, a small part of the half LSB that
the rounding leaves.

5.5 Curves
----------

Figures 2 and 3 show the closed-loop response from the IN pin at every gain
setting and the input-referred noise density at gain 10, both at tt. Both
come from ``make plots``, which reruns the ac and noise benches' own decks at
tt with the extracted core.

.. figure:: response.png
   :width: 90%

   Figure 2. Closed-loop response from the IN pin at gains 5, 10, 20 and 40,
   tt (extraction).

.. figure:: noise.png
   :width: 90%

   Figure 3. Input-referred noise density at tt, gain 10, code 0
   (extraction, .noise).

5.6 Crossed corners
-------------------

The short benches were also run outside CI by ``make crossed``
(``crossed/crossed.toml``, SIGNOFF PASS) on the tree of commit 9047342, whose
circuit is the one signed off here, with the extracted core. The six corners
run at 3.0 V with DVDD at 1.08 V: ss at -40 C with passives bcs, ff at 125 C
with passives wcs, and sf and fs at -40 C and at 125 C. Every row held at
every crossed corner, at gain 10. The thinnest margins were a bandwidth of
4.51 MHz and a trim range of 15.7 mV, both at ff_hot_wcs. The full table is
in the README.

5.7 Common-mode range
---------------------

``make vcm`` (``crossed/vcm.toml``, SIGNOFF PASS) ran ac, noise and calibrate
with VCM and the source EMF at IN moved together by 50 mV either side of
vdd/2, at tt and at ss_cold, on the tree of commit dbe2560 with the extracted
core. Every row held, and no figure moved by more than 1 % from its value at
vdd/2 (offset after calibration 0.117 to 0.128 mV, bandwidth 5.10 to 5.96
MHz, noise 11.63 to 12.70 nV/rtHz, final codes 32 and -32). The full table is
in the README.

6. Calibration sequence and timing
==================================

``bertrim_ctrl`` resets to normal mode with code zero, so the amplifier works
if calibration never runs. The bench releases rst_n at 2.5 us, after the
supply ramp of 1 us, the reference's start-up and the DAC reference's
settling (section 5.4). The logic then opens S_norm, waits one cycle, and
makes eight decisions: the sign with magnitude zero, the six magnitude bits
from the MSB, and one rounding decision with the half-unit cell added to the
trial. If the residual keeps its sign in the rounding decision, the code k
becomes k + 1, and saturated is asserted instead where k is already 63. The
kept code is therefore the nearest code to the offset, not the truncated one.
Every decision takes 16 cycles, split into the phases below.

.. list-table::
   :header-rows: 1
   :widths: 14 9 20 57

   * - Phase
     - Cycles
     - Switches on
     - Function
   * - reset
     - 3
     - S_rst
     - OA settles as a unity-gain follower at VCM plus the residual offset
   * - hand-over
     - 1
     - S_rst, S_short
     - S_short holds INN at VCM before S_rst opens, so the reset switch's
       charge goes into VCM
   * - integrate
     - 10
     - S_short
     - OA ramps away from VCM at about 2 pi GBW times the residual
   * - strobe
     - 1
     - S_short
     - The comparator fires on OA against VCM
   * - decide
     - 1
     - none
     - S_short opens before anything else closes, because OA may be at a
       rail. The trial bit is kept or cleared and the next one is set

After the last decision every switch stays open for one cycle, S_norm closes,
and done is asserted. Calibration ends 132 cycles after the release (132.5
cycles as measured from the rst_n edge, because the release is synchronised to
the clock). The tap that GAIN selects stays on throughout, so the string
loads OA in every phase, and one calibration holds for every gain setting,
because it nulls the op-amp's own offset with S_norm open. Figure 1 shows one
calibration at tt with 5 mV on INP, which the search trims to code 18.

.. figure:: calibration.png
   :width: 90%

   Figure 1. OUT and the signed trim code during calibration at tt, 5 mV on
   INP (``make plots``, whole circuit with the extracted core).

7. Trim transfer
================

The trim DAC steers 63 unit currents (groups of 32, 16, 8, 4, 2 and 1) and a
half-unit cell into one side of the first-stage load, the side chosen by the
sign. A positive code pulls OUT down. The DAC reference is the sum of a PTAT
and a CTAT share, so the input-referred LSB stays within 5 % from -40 to
125 C. Its diode is 64 units wide, so the units mirror it 63 to 64 and add
little of its noise at full code. The LSB and range per corner are given
below, from the trim bench (unity-gain follower, offset at codes 0, 31, 32
and 63 of each sign).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18

   * - Corner
     - LSB, positive (mV)
     - LSB, negative (mV)
     - Range, smaller sign (mV)
     - Source
   * - tt
     - 0.2738
     - 0.2699
     - 17.00
     - extraction
   * - ss_cold
     - 0.2766
     - 0.2731
     - 17.20
     - extraction
   * - ff_hot
     - 0.2667
     - 0.2618
     - 16.50
     - extraction

The step at the major carry differs from one LSB by at most 0.308 LSB over
8 mismatch samples at each corner (row trim_carry). Figure 4 shows the whole
transfer at tt, 127 operating points from ``make plots``.

.. figure:: trim_transfer.png
   :width: 90%

   Figure 4. Offset shift of the unity-gain follower against the signed trim
   code at tt (extraction).

Every calibrate run first reads the amplifier's own offset and then moves INP
so that the total offset lies near the major carry, where the DAC's matching
matters most. The run's seed picks one of eight positions 1/8 LSB apart from
31 to 31.875 LSB of the trim bench's LSB, and seed 1, which the nominal runs
also use, sits on the 31.5 LSB rounding threshold. Some run therefore lands
within 1/16 LSB of the threshold whatever the sample's own LSB, and the runs
end on codes 31 and 32. The sign is negative at ss_cold. The README lists
every run's test offset, final code and offset after calibration.

8. Model
========

8.1 Equations
-------------

``model/bertrim.va`` describes the core and the comparator for OpenVAF. The
op-amp is a first stage of transconductance gm1, limited to the tail current
by a tanh, into a node with r1 and c1. A Miller capacitor cc in series with
the nulling resistor rz joins that node to the output. The second stage of
transconductance gm2 drives the output with r2 and its own capacitance cout,
and soft clamps hold the output 0.15 V inside the rails. The trim DAC is six
group currents and the half-unit current, each iunit times its weight and its
own relative error, steered by the sign into the first-stage node. The
comparator is a continuous tanh stage with its own offset. Every clocked
action stays in ``rtl/sar_cal.sv``, because OpenVAF gives wrong results for
crossing, timer and transition events.

8.2 Parameters
--------------

The ``model`` bench (``benches/model.py``) fits the parameters at each corner
from the transistors: the open-loop response of the extracted core, taken at
its output node OA, for gm1, r1, c1, gm2, r2 and cout, the core's own
cap_cmim and rppd for cc and rz, a follower transient of the core for the LSB
and the group errors, and one run of the 63 schematic units with the kit's
mismatch sections and seed 1 for the unit sigma. The fitted values are given
below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - gm1
     - 0.618
     - 0.593
     - 0.657
     - mS
   * - r1
     - 248
     - 284
     - 191
     - kohm
   * - c1
     - 0.560
     - 0.563
     - 0.559
     - pF
   * - cc
     - 1.639
     - 1.802
     - 1.476
     - pF
   * - rz
     - 2.13
     - 2.31
     - 1.95
     - kohm
   * - gm2
     - 1.693
     - 1.575
     - 1.768
     - mS
   * - r2
     - 66.1
     - 70.6
     - 60.0
     - kohm
   * - Open-loop gain
     - 72.8
     - 73.6
     - 70.6
     - dB
   * - First and second pole
     - 13.0 kHz, 138 MHz
     - 10.3 kHz, 131 MHz
     - 19.4 kHz, 148 MHz
     - 
   * - gm1 / (2 pi cc)
     - 60.0
     - 52.4
     - 70.9
     - MHz
   * - Unity-gain frequency of the transistors' open loop
     - 57.1
     - 52.3
     - 62.2
     - MHz
   * - LSB, mean of both signs
     - 0.2718
     - 0.2749
     - 0.2643
     - mV
   * - iunit (LSB times gm1)
     - 168.1
     - 163.1
     - 173.7
     - nA
   * - Mean unit current of the transistors
     - 170.6
     - 165.0
     - 177.0
     - nA
   * - Unit sigma, 63 units of one seeded run
     - 1.71
     - 1.98
     - 1.42
     - %

The fitted cout is zero at every corner, because the load and the Miller
capacitor dominate the output node. The model uses one unit current for both
signs, so its LSB is the mean of the two, which differ by about 1.5 %.

Two inputs of the model are fixed rather than fitted at each corner. The
comparator's offset has a sigma of 0.9 mV, from 60 seeded transistor runs of
the comparator at tt, and the unit sigma comes from the one run with seed 1
at each corner. Both are constants of ``benches/model.py``.

8.3 Bandwidth against the transistors
-------------------------------------

The model's closed-loop response in the fixture of the transistors at gain 10
(200 ohm source, Rin 2 kohm, Rf 20 kohm, the tap's force and sense gates as
136 and 270 ohm, 2 pF load) agrees within 5.2 %, against a limit
of 10 %. Before the string was tapped the error was 0.99 to 1.64 %, and the
transistors' bandwidth at tt has since risen from 5.765 to 5.958 MHz. Adding
the tap gates to the model's fixture moved the error at tt only from 4.59 to
4.52 % (model bench at tt, before and after), so the rest of the growth lies
in the fit of the op-amp to a load that now sits behind the gates. It is not
resolved here.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
   * - tt
     - 5.958
     - 5.689
     - 4.52
   * - ss_cold
     - 5.104
     - 4.897
     - 4.06
   * - ff_hot
     - 7.206
     - 6.831
     - 5.20

8.4 Residual offset distribution
--------------------------------

The bench runs the calibration loop around the model with the same
``sar_cal.sv`` through d_cosim, GAIN at 01, 300 times at each corner. Every
draw takes each of the 63 units and the half cell from the measured unit
sigma, an own offset spread evenly over the whole trim range of both signs,
and a comparator offset from the fixed sigma. The seeds are fixed per corner.
The residual is the closed-loop output offset after calibration over the
closed-loop gain, as in the calibrate bench. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 19 19 19 18

   * - Corner
     - Worst (mV)
     - Sigma (mV)
     - Draws ending on 31 or 32
     - Run time (s)
   * - tt
     - 0.149
     - 0.077
     - 14
     - 124
   * - ss_cold
     - 0.144
     - 0.083
     - 13
     - 121
   * - ff_hot
     - 0.145
     - 0.077
     - 11
     - 123

The worst residual stays near half an LSB (0.136 mV at tt), so the rounding
decision and the DAC's matching leave the limit of 0.4 mV with more than a
factor of 2 to spare. The run times were taken in that run, with other
benches sharing the machine, each model run on one thread. Figure 5 shows the
distribution at the three corners, from ``make plots``.

.. figure:: model_residual.png
   :width: 90%

   Figure 5. Residual input offset after calibration, 300 model draws per
   corner (model).

9. Calibration logic
====================

9.1 Bench around the model
--------------------------

``benches/logic.py`` runs ``bertrim_ctrl`` through d_cosim around the model
with its tt parameters, the switches, Rin, Rf and the 2 pF load, from a 10 MHz
clock with 1 ns edges. Each case sets the model's own offset in LSB of the
model's DAC and must end on the nearest code, or saturate at 63 with the sign
that opposes the offset, with done asserted 132.5 cycles after the release and
the code held after it. saturated must be low in reset and before done, and
rise with done only where the rounding trial is kept at 63. The taps must be
one-hot with their complements from 10 ns after time zero and after every
GAIN change. The cases are given below. All 21 ended as expected
(logic.failures = 0).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Expected end
   * - 0.45, 0.55 and 0.95 LSB of both signs
     - codes 0, 1 and 1 with the sign opposing the offset
   * - 21.45 (GAIN 00), -42.45 (GAIN 10), 42.55 and -21.55 LSB
     - the nearest code
   * - 31.95 LSB with GAIN 00, then 11 in the middle of the search, then 01
       after done, and -14.95 LSB with GAIN 10, 01, 00
     - the nearest code, taps following every change at once
   * - zero
     - code 0
   * - 62.6 LSB of both signs
     - 63, not saturated
   * - 70 LSB of both signs (the negative one with GAIN 11)
     - 63, saturated
   * - comparator held low, held high
     - -63 and +63, saturated, because every trial agrees with the first sign
       decision
   * - reset in the middle of a search (-37.55 LSB, rst_n low for 5 cycles)
     - -38 within 200 cycles of the second release
   * - reset after a saturated search (70 LSB)
     - saturated cleared by the reset, and set again by the second search

Done came 132.5 cycles after the release in every case, and 132.0 cycles after
the second release in the reset case. The model's first stage limits at the
tail current, so the offset that n units null grows slightly faster than n LSB
near full scale. The bench sets each offset through the same relation, so
every case keeps its fraction of an LSB.

9.2 Reset test
--------------

``benches/bertrim_ctrl_reset_tb.sv`` runs ``bertrim_ctrl`` in Icarus Verilog
(``iverilog -g2012``). It holds rst_n low for 4 cycles with the clock running
and GAIN at 01, drives cmp from a fixed pseudo-random pattern, changes GAIN to
10 at cycle 60, and checks all 18 output bits for X or Z at every cycle until
done and for 8 cycles after. A run that does not compile or does not reach
done within 400 cycles fails. It reached done after 134 cycles with no
unknown output (logic.unknown_outputs = 0).

9.3 Synthesis, placement and routing
------------------------------------

``flow/`` holds the settings of the stock OpenROAD flow for ``bertrim_ctrl``
on ihp-sg13g2, run by ``benches/flow.py``. The flow times its slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners in one session, with a 5 % derate and
the 10 MHz clock, and routes to the end of detailed routing. The GAIN pins
have the port budgets of cmp, so the combinational path from gain to the taps
is timed by its input and output delays and sets the worst setup slack. The
results are given below.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Figure
     - Value
   * - Worst setup slack, slow corner
     - 39.26 ns
   * - Worst hold slack, fast corner
     - 0.115 ns
   * - Router violations
     - 0
   * - Cells, fill excluded (27 flip-flops)
     - 186
   * - Cell area, fill excluded
     - 2807 um2
   * - Die and core
     - 140 by 140 um, 100 by 100 um core
   * - Run time, two threads
     - 87 s

10. Layout of the core
======================

The core is drawn by ``layout/core.py``, a klayout.db script that places the
kit's PCells one at a time and joins them with straight wires. It measures
95.4 by 111.1 um (10599 um2), is free of DRC errors in the kit's KLayout deck,
and matches its schematic in LVS (``signoff/core.toml``, SIGNOFF PASS in the
same run). The input pair is two rows of four 50/1 devices in a common-centroid
pattern with dummies, dBAABd over dABBAd (dABBAd is the lower row), the mirror
is dABBAd, and the 63 units and the half cell fill an 8 by 8 common-centroid
array inside a ring of dummies. ``doc/notes/core-layout.md`` gives the
floorplan and the array table. The comparator, switches and gain string,
level shifters and bias block are not drawn yet.

.. figure:: core_layout.png
   :width: 70%

   Figure 6. Core layout, drawn from the GDS by ``layout/plot.py``.

11. Planted faults
==================

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of
the project, and whose first lines say that it is a deliberate test bug. The
results of the same CI run are given below.

.. list-table::
   :header-rows: 1
   :widths: 26 38 18 18

   * - Fault
     - Slip
     - Expected to fail
     - Result
   * - comparator_inputs_swapped
     - Comparator inputs swapped in the amplifier level
     - function_tt
     - caught, 25.9 mV
   * - switch_gates_swapped
     - Gates of the two largest steering pairs swapped in the layout script
     - function_tt
     - caught, 4.55 mV
   * - gain10_tap_after_9_units
     - Kelvin pair of the gain-10 tap joined after nine units of the string
     - gain_x10
     - caught, 19.055 to 19.064 dB
   * - array_unit_group3_as_group4
     - One unit of group 8 typed into group 16 in the layout's array table
     - model_residual
     - caught, 0.527 to 0.666 mV
   * - rounding_sign_inverted
     - Rounding decision adds one when the comparator disagrees with the sign
     - logic_bench
     - caught, 16 failures
   * - array_unit_wrong_group (``signoff/core.toml``)
     - One array unit typed into the wrong group
     - lvs
     - caught
   * - trim_groups_swapped (``signoff/core.toml``)
     - Steering controls of groups 16 and 32 swapped in the trim DAC schematic
     - lvs
     - caught
   * - trim_groups_swapped
     - Steering controls of groups 16 and 32 swapped in the trim DAC schematic, whole circuit
     - function_tt
     - missed, listed
   * - trim_groups_swapped_carry
     - The same schematic patch, whole circuit
     - trim_carry
     - missed, listed

The two misses patch ``cells/trimdac.spice``, which the whole-circuit runs do
not simulate, because they take the core from its extracted layout. The same
slip is caught by LVS in ``signoff/core.toml``, and the same slip drawn in the
layout is caught by function_tt. switch_gates_swapped failed trim_carry in
earlier revisions. It is aimed at function_tt now, which one run at tt settles,
where trim_carry took 24 runs.

12. Open items
==============

``signoff/pending`` lists what is still open, and CI prints it. At this
revision it holds the two planted-fault misses of section 11, and the parts
of the plan that are not built yet under keys of their own: the high-pass
corner selection by a DC servo with its logic, rows, model, radar record and
fault, and the drawing of the comparator, the switches and gain string, the
servo, the bias block, the level shifters and the top level. Every row of the
specification and every gain row is built and met. The whole-circuit figures
come from the extracted core with the other blocks as schematics, because only
the core is drawn.
