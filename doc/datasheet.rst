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
op-amp with a PMOS input pair, a nulling resistor and a cascoded output stage
of 900 uA. The Miller capacitor is six equal units switched with the gain, all
six at gains 5 and 10, three at gain 20 and two at gain 40, so that the loop's
crossover stays near the gain-10 one and the closed-loop bandwidth is at least
4 MHz at every setting. Gain 10 is the specification's setting, at which every
specification row is judged.

At start-up the amplifier removes its own input offset by a
successive-approximation search of a 7-bit sign-magnitude trim code. During
the search every tap of the string is off and the whole Miller capacitor is
in, and the op-amp runs open loop as the comparator's preamplifier. A
current-steering trim DAC on the first-stage load moves its offset in steps of
about 0.27 mV. The offset left after calibration is at most 0.4 mV at every
corner and mismatch sample.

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
             |       [force]      every tap off from the release to done
             |          |
    IN -Rin--+ SUM      +--------- OA ----------------+
             |                                        |
             +--[S_norm]--+                           |
          VCM---[S_short]-+ INN                       |
           OA---[S_rst]---+----|\                     |
                               | >--------------------+---> comparator INP
     VCM (INP, tied inside) ---|/  opamp                    VCM ---> INN
                               Cc: six units of Cc/6,        | CMPOUT
                               three out at gain 20,         v
                               four out at gain 40
       trimdac --> first-stage load       bertrim_ctrl (sar_cal, mode_ctrl)
         ^  sign, 6 bits, half unit       ^ clk 10 MHz, rst_n, GAIN[1:0]
         |                                |
       levelshift (dvdd to vdd) <---------+
       trim code, S_norm, S_short, S_rst, comparator clock,
       taps (gated by S_norm), Cc parts (from the tap shifters)
       bias (beta multiplier, start-up leg) --> opamp, trimdac

The force switch of the selected tap joins the op-amp's output node (OA) to
the tap inside the loop, so its resistance sets no gain. The sense switch
(about 100 ohm) joins the tap to the OUT pin and carries only the load
current. The comparator and S_rst stay on OA. From the release to done every
tap is off and S_norm is open, so the input network is cut off from both OA
and INN. The Miller capacitor's part switches take their gates from the tap
shifters' complement outputs (TB20, TB40), so every tap off leaves all six
units in.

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
     - Two-stage Miller op-amp with trim inputs on the first-stage load, a
       Miller capacitor of six switched units, and a cascoded output stage
       with a bias of its own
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
     - dvdd to vdd level shifter, one per control bit (16). The shifters of
       taps 20 and 40 also drive the Miller capacitor's part switches
   * - amplifier
     - ``cells/amplifier.spice``
     - Every analog block and the wire-load estimates, with the op-amp's
       INP as a port for testbenches
   * - bertrim
     - ``cells/bertrim.spice``
     - Top cell, the amplifier with INP tied to VCM
   * - bertrim_ctrl
     - ``rtl/bertrim_ctrl.sv``, ``rtl/sar_cal.sv``, ``rtl/mode_ctrl.sv``
     - Calibration sequence and search, and the GAIN decode gated by S_norm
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
     - Amplified signal, linear range. Not driven during calibration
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
     - Tap pairs of gains 5, 10, 20 and 40. Exactly one is high in normal
       mode and none during calibration. TAP20 and TAP40 also set the Miller
       capacitor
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
     - Gain setting (table in section 5.3)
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
     - Taps of gains 5, 10, 20 and 40, decoded from gain without a clock and
       gated by s_norm. They follow gain at once in reset and after done, and
       are all low from the release to done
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
     - 20 kohm to vdd/2 in parallel for the gain rows into a load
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
row asks for samples). Crossed corners at 3.0 V were run outside the locked
set on an earlier circuit (section 5.6).

VCM feeds the input pair's gate and S_short directly, so its source sets two
specification rows. The benches drive it from an ideal vdd/2 through 500 ohm,
whose thermal noise is 2.9 nV/rtHz. That noise reaches OUT with the noise gain
(10.1 at gain 10 with the 200 ohm source), so it adds about 2.9 nV/rtHz at the
IN pin, and it is counted in every noise figure. The noise rows are closest to
their limit at 10 kHz at ff_hot (noise_10k, section 5.3), where they leave
room for about 8 nV/rtHz of further white noise on VCM. At 1 MHz the least
room is at gain 5 at ff_hot, about 13 nV/rtHz. The DC range of VCM is vdd/2
+- 50 mV, because the input pair's tail has about 0.1 V of headroom above
vdd/2 at ss_cold. That range was run on this circuit outside CI (section 5.7).

The logic must be powered and held in reset before the amplifier is used.
With DVDD off, every level shifter's latch holds whatever state it powered up
in, so S_rst, S_short, S_norm and any tap can be on together, OUT is
undefined and OA can drive VCM through S_rst and S_short. The Miller
capacitor's part switches follow the tap shifters, so the compensation is
undefined as well. No detector of DVDD is built (section 12), so DVDD must
come up no later than VDD, with rst_n low. While rst_n is low the logic
selects normal mode with code zero and the tap that the GAIN pins select, so
the amplifier works uncalibrated. rst_n is released once both supplies and the
reference have settled, and calibration then runs by itself.

5. Electrical characteristics
=============================

5.1 Source of the figures
-------------------------

Unless the text or a table says otherwise, every figure in sections 5 to 12
comes from the CI run of commit a3e4664 (``.ci/run`` on a clean clone with an
empty HOME, 8 cores). That run gave SIGNOFF PASS for ``signoff/core.toml`` and
SIGNOFF OPEN for ``signoff/bertrim.toml``, where thd_x40 was missed and two
planted faults were not caught, all three listed in ``signoff/pending``
(section 12). The circuit, benches and logic of this revision are those of
that commit. The source column marks each figure as one of the following.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Mark
     - Meaning
   * - extraction
     - Whole circuit in ngspice with the core (op-amp and trim DAC) from its
       C-only extraction, and the bias, switches, comparator, level shifters and
       top cell as schematics with junction areas and estimated wire loads.
       core_gbw runs the extracted core alone. signoff's own table labels the
       whole-circuit figures "on the schematic", because it names the blocks
       that are still schematics
   * - schematic
     - Schematics alone, the core included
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

In that run two operating points of the noise run at tt, and that of two
calibrate samples (ss_cold samples 2 and 6), converged only through ngspice's
transient fallback, after gmin and source stepping had failed. signoff notes
this because a node may then float or be unsettled.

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
     - 0.110
     - 
     - mV
     - at most 0.4
     - extraction
     - function_tt
   * - Offset after calibration
     - 0.096
     - 0.110
     - 0.123
     - mV
     - at most 0.4
     - extraction
     - offset_cal
   * - Offset after calibration, 8 samples per corner
     - 0.0046
     - 
     - 0.1770
     - mV
     - at most 0.4
     - extraction
     - offset_cal_mismatch
   * - Offset before trim, 8 samples per corner
     - 0.033
     - 
     - 1.09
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
     - 19.989
     - 19.995
     - 19.996
     - dB
     - 19.8 to 20.2
     - extraction
     - gain
   * - Closed-loop -3 dB bandwidth
     - 5.362
     - 6.307
     - 7.678
     - MHz
     - at least 4
     - extraction
     - bandwidth
   * - Phase margin, gain-10 loop
     - 80.2
     - 82.6
     - 84.0
     - deg
     - at least 55
     - extraction
     - phase_margin
   * - Input noise at 1 MHz, worst of codes 0, 63 and -63
     - 10.12
     - 10.93
     - 12.06
     - nV/rtHz
     - at most 20
     - extraction
     - noise
   * - Supply current, normal mode
     - 
     - 1.096
     - 
     - mA
     - at most 1.5 at tt
     - extraction
     - supply_current
   * - Trim range, smaller sign
     - 16.58
     - 17.07
     - 17.27
     - mV
     - at least 15
     - extraction
     - trim_range
   * - Trim LSB, positive codes
     - 0.2666
     - 0.2733
     - 0.2762
     - mV
     - 0.20 to 0.30
     - extraction
     - trim_lsb_pos
   * - Trim LSB, negative codes
     - 0.2631
     - 0.2710
     - 0.2741
     - mV
     - 0.20 to 0.30
     - extraction
     - trim_lsb_neg
   * - Start-up after a 1 us supply ramp
     - 1.13
     - 1.42
     - 1.82
     - us
     - at most 10
     - extraction
     - startup
   * - Offset drift after a 27 C calibration, -40 to 85 C, 8 samples at tt
     - 0.13
     - 
     - 0.58
     - uV/C
     - at most 5 (stretch)
     - extraction
     - drift
   * - THD at 1 MHz, 1 Vpp output, tt
     - 
     - -63.4
     - 
     - dBc
     - at most -60 (stretch)
     - extraction
     - thd
   * - Model bandwidth against the transistors
     - 7.28
     - 8.06
     - 9.21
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
     - 39.172
     - 
     - ns
     - at least 0
     - logic
     - flow_setup
   * - Hold slack, slow and fast corners
     - 
     - 0.1134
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

GAIN[1:0] selects the tap of the feedback string, and with it the gain and
the Miller capacitor. Rin is one 2 kohm unit at every setting, so the mixer's
load and the input resistor's noise do not change. Every gain is a ratio of
identical rppd units, and the tap's force switch sits inside the loop. The
Miller capacitor is six units of Cc/6 (0.27 pF each). Two stay in at every
setting, one comes out at gain 40, and three more come out at gains 20 and
40, so that the op-amp's gain-bandwidth rises with the noise gain. The
settings are given below, with the closed-loop bandwidth and the loop's
crossover at tt (ac and loop benches, extraction).

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 12 12 16 15 15

   * - GAIN[1:0]
     - Gain
     - dB
     - Rf (units of Rin)
     - Miller units in
     - Noise gain with 200 ohm source
     - Bandwidth, tt (MHz)
     - Crossover, tt (MHz)
   * - 00
     - 5
     - 13.98
     - 5
     - 6
     - 5.55
     - 11.26
     - 9.57
   * - 01
     - 10
     - 20.00
     - 10
     - 6
     - 10.09
     - 6.31
     - 5.49
   * - 10
     - 20
     - 26.02
     - 20
     - 3
     - 19.18
     - 7.86
     - 5.69
   * - 11
     - 40
     - 32.04
     - 40
     - 2
     - 37.36
     - 7.06
     - 4.37

The part switches sit at the low-swing end of the capacitor, between the
nulling resistor and the units, and take their gates from the tap shifters
(TB20 and TB40). Whenever every tap is off, which is the case from the
release to done, all six units are in. An open part's plate is held at a
replica of TRIMA's level (XMH1, XMH2) through 0.3/20 um switches, so that it
draws little signal current and dumps little charge into TRIMA when it
returns.

The rows of the settings are project rows in ``signoff/bertrim.toml``, at
every corner unless they say otherwise. Each gain is judged twice, with the
2 pF load alone and with 20 kohm to vdd/2 beside it. The offset at gain 5 is
read in each calibrate run after done, with GAIN switched from 01 to 00,
because the noise gain over the gain (1.11 against 1.01 at gain 10) makes it
the worst setting. The calibrate bench stops with an error unless the gain
read there lies within 13.779 to 14.179 dB. The gain change is read in its
own short bench at tt, which drives the taps directly. It changes the
setting from gain 10 to 40 and from 40 to 5 with the source EMF 10 mV above
VCM, then from 40 to 5 again with the EMF 60 mV above VCM, which holds OUT at
the low rail at gain 40. The bench stops with an error unless each segment
settles to a gain inside its row's window. The rows are given below.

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
     - 13.971
     - 13.975
     - 13.976
     - dB
     - 13.779 to 14.179
     - extraction
     - gain_x5
   * - Gain from the IN pin, gain 10
     - 19.990
     - 19.995
     - 19.996
     - dB
     - 19.8 to 20.2
     - extraction
     - gain_x10
   * - Gain from the IN pin, gain 20
     - 26.007
     - 26.014
     - 26.015
     - dB
     - 25.821 to 26.221
     - extraction
     - gain_x20
   * - Gain from the IN pin, gain 40
     - 32.020
     - 32.031
     - 32.033
     - dB
     - 31.841 to 32.241
     - extraction
     - gain_x40
   * - Gain into 20 kohm and 2 pF, gain 5
     - 13.913
     - 13.930
     - 13.930
     - dB
     - 13.779 to 14.179
     - extraction
     - gain_x5_load
   * - Gain into 20 kohm and 2 pF, gain 10
     - 19.932
     - 19.948
     - 19.948
     - dB
     - 19.8 to 20.2
     - extraction
     - gain_x10_load
   * - Gain into 20 kohm and 2 pF, gain 20
     - 25.949
     - 25.964
     - 25.964
     - dB
     - 25.821 to 26.221
     - extraction
     - gain_x20_load
   * - Gain into 20 kohm and 2 pF, gain 40
     - 31.961
     - 31.975
     - 31.975
     - dB
     - 31.841 to 32.241
     - extraction
     - gain_x40_load
   * - Closed-loop -3 dB bandwidth, gain 5
     - 9.48
     - 11.26
     - 13.87
     - MHz
     - at least 7
     - extraction
     - bandwidth_x5
   * - Closed-loop -3 dB bandwidth, gain 20
     - 6.66
     - 7.86
     - 9.65
     - MHz
     - at least 4
     - extraction
     - bandwidth_x20
   * - Closed-loop -3 dB bandwidth, gain 40
     - 5.98
     - 7.06
     - 8.60
     - MHz
     - at least 4
     - extraction
     - bandwidth_x40
   * - Phase margin, gain 5
     - 77.6
     - 81.2
     - 83.4
     - deg
     - at least 55
     - extraction
     - phase_margin_x5
   * - Phase margin, gain 20
     - 72.3
     - 74.8
     - 76.3
     - deg
     - at least 55
     - extraction
     - phase_margin_x20
   * - Phase margin, gain 40
     - 67.5
     - 69.8
     - 71.1
     - deg
     - at least 55
     - extraction
     - phase_margin_x40
   * - Input noise at 1 MHz, gain 5
     - 10.97
     - 11.87
     - 13.11
     - nV/rtHz
     - at most 20
     - extraction
     - noise_x5
   * - Input noise at 1 MHz, gain 20
     - 9.62
     - 10.38
     - 11.45
     - nV/rtHz
     - at most 20
     - extraction
     - noise_x20
   * - Input noise at 1 MHz, gain 40
     - 9.41
     - 10.15
     - 11.20
     - nV/rtHz
     - at most 20
     - extraction
     - noise_x40
   * - Input noise at 10 kHz, gain 10, worst of codes 0, 63 and -63
     - 18.65
     - 20.61
     - 23.58
     - nV/rtHz
     - at most 25
     - extraction
     - noise_10k
   * - Offset after calibration, read at gain 5
     - 0.106
     - 0.121
     - 0.135
     - mV
     - at most 0.4
     - extraction
     - offset_cal_x5
   * - The same, 8 samples per corner
     - 0.0060
     - 
     - 0.1946
     - mV
     - at most 0.4
     - extraction
     - offset_cal_x5_mismatch
   * - Offset after a calibration with GAIN changed twice in the search
     - 0.096
     - 0.110
     - 0.123
     - mV
     - at most 0.4
     - extraction
     - offset_cal_gain_change
   * - THD at gain 5, 1 MHz, 1 Vpp output, tt
     - 
     - -67.4
     - 
     - dBc
     - at most -60
     - extraction
     - thd_x5
   * - THD at gain 40, 2 MHz, 1 Vpp output, tt
     - 
     - -51.7
     - 
     - dBc
     - at most -60
     - extraction
     - thd_x40
   * - Settling of OUT to 1 % after a GAIN change, tt
     - 
     - 0.132
     - 
     - us
     - at most 2
     - extraction
     - gain_change

Every row of the table is met except thd_x40. At 1 Vpp at OUT and tt the thd
bench gives -67.4 dBc at gain 5 and 1 MHz, -63.4 dBc at gain 10 and 1 MHz
(the stretch row thd of section 5.2), and -51.7 dBc at gain 40 and 2 MHz, the
top of the radar band. thd_x40 stays open in ``signoff/pending`` with three
recorded attempts (section 12).

The ac bench reads the gain at 10 kHz with the 2 pF alone and with the
20 kohm beside it, and from the two it prints the output resistance at OUT,
the real part of the Thevenin source. The gain into 10 kohm beside the 2 pF
is computed from that resistance, not simulated, and no row judges it. The
figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Gain
     - Output resistance, tt (ohm)
     - ss_cold (ohm)
     - ff_hot (ohm)
     - Gain into 10 kohm, tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 5
     - 103.9
     - 143.4
     - 96.6
     - 13.885
     - 13.852
     - 13.888
   * - 10
     - 107.5
     - 146.7
     - 102.0
     - 19.902
     - 19.869
     - 19.902
   * - 20
     - 114.8
     - 153.3
     - 112.7
     - 25.915
     - 25.883
     - 25.910
   * - 40
     - 129.4
     - 166.4
     - 134.1
     - 31.920
     - 31.890
     - 31.905

The output resistance is the sense switch, which lies outside the loop in
series with OUT, plus the resistance that the loop leaves at the tap, which
grows with the noise gain. The computed gains into 10 kohm lie inside the gain
rows' windows at every corner, with the least margin at gain 40 at ss_cold
(0.049 dB).

The noise bench reads the input noise at gain 10 at 1 MHz and at 10 kHz, at
codes 0, +63 and -63, because at full code every DAC unit feeds the
first-stage load and adds its own noise. The rows judge the worst of the
three, and the figures of each code are given below, in nV/rtHz at the IN
pin.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 1 MHz, code 0
     - 1 MHz, code +63
     - 1 MHz, code -63
     - 10 kHz, code 0
     - 10 kHz, code +63
     - 10 kHz, code -63
   * - tt
     - 10.38
     - 10.93
     - 10.91
     - 19.67
     - 20.60
     - 20.61
   * - ss_cold
     - 9.49
     - 10.12
     - 10.11
     - 17.40
     - 18.64
     - 18.65
   * - ff_hot
     - 11.59
     - 12.06
     - 12.01
     - 22.91
     - 23.58
     - 23.58

The mirror load is 8/6 um, long because its flicker noise goes as I/L^2 at
a fixed current. noise_10k leaves 1.4 nV/rtHz at ff_hot.

The GAIN-change bench also prints the order of part A's control (TB40)
against the taps, where the gates pass vdd/2. Its figures at tt are given
below, with the settling of each change.

.. list-table::
   :header-rows: 1
   :widths: 70 15 15

   * - Figure
     - Value
     - Unit
   * - Settling of OUT to 1 %, gain 10 to 40
     - 0.124
     - us
   * - Settling of OUT to 1 %, gain 40 to 5
     - 0.132
     - us
   * - Settling of OUT to 1 %, gain 40 with OUT at the low rail to 5
     - 0.119
     - us
   * - Part A open after tap 40 closes, gain 10 to 40 (cc_out_lag_ns)
     - 0.68
     - ns
   * - Part A closed before tap 5 closes, gain 40 to 5 (cc_in_lead_ns)
     - -0.79
     - ns

A part comes out after the higher gain's tap has closed. It goes in at the
same edge that closes the lower gain's tap, and TB40 carries the larger gate
load, so part A arrives 0.79 ns after tap 5 has closed. Cc insertion is
therefore not make-before-break in the strict sense
(``doc/notes/amp-cc-control-order.md``). The gain-5 loop with two units in
cannot respond within that time, because its crossover lies above 10 MHz, a
period of tens of nanoseconds. OUT settles within 0.132 us of every change.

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
   * - Reset follower phase margin, through S_rst, every tap off and all of Cc
     - 83.6
     - 90.1
     - 94.2
     - deg
     - at least 45
     - extraction
     - reset_loop
   * - Step at the major carry (31 to 32) against the LSB, 8 samples per corner
     - 0.014
     - 
     - 0.327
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
   * - Comparator flip point against the closed-loop null, upper end of its 1/64 LSB interval
     - 0.0156
     - 0.0156
     - 0.0156
     - LSB
     - at most 0.05
     - extraction
     - handover
   * - The same, 8 samples at tt and at ss_cold
     - 0.0156
     - 
     - 0.0313
     - LSB
     - at most 0.05
     - extraction
     - handover_mismatch
   * - Worst residual offset of the model over 300 draws
     - 0.139
     - 0.139
     - 0.146
     - mV
     - at most 0.4
     - model
     - model_residual
   * - Open-loop unity-gain frequency of the core at the closed-loop load, core alone (``signoff/core.toml``)
     - 51.5
     - 53.4
     - 54.7
     - MHz
     - at least 48
     - extraction
     - core_gbw

The hand-over bench bisects the flip point down to an interval of 1/64 LSB
and reports the end of that interval farther from the null, so the figure
can overstate the error by up to 1/64 LSB but never understate it. A
startup_slow of 0 means that the reference was already up when the 100 us
ramp ended. The reset follower is judged in the state of the search, with
every tap off and all six Miller units in. core_gbw loads the core's output
with 2 pF and the feedback network in normal mode, with the whole Cc in.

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
     - 1.95
     - 2.46
     - 1.56
     - us
     - startup
   * - PDAC from its final value at the end of a reset phase, worst decision
     - 77
     - 5
     - 97
     - uV
     - calibrate
   * - Gain read at gain 5 after calibration
     - 13.975
     - 13.975
     - 13.971
     - dB
     - calibrate
   * - Reset follower crossover
     - 63.2
     - 62.4
     - 64.2
     - MHz
     - rstloop
   * - Noise of one decision, 1 us window, code 63 (estimate)
     - 7.85
     - 7.15
     - 8.89
     - uV rms
     - noise
   * - OUT less VCM in the idle run, code 0
     - -0.35
     -
     -
     - mV
     - idle

The DAC reference settles within 20 uV well before the search turns on its
first units, about 4.2 us after the ramp starts. At the end of every reset
phase PDAC lies within the distance above of its final value. The steering
lines carry a coupling estimate of 0.2 fF each to PDAC and 1 fF from BB5, the
line beside it. The decision noise is the follower's output noise from 1 kHz
to 100 MHz weighted by the 1 us integration window, at code 63. It is
0.034 LSB at the worst corner, a small part of the half LSB that the rounding
leaves.

5.5 Curves
----------

Figures 1 and 2 show the closed-loop response from the IN pin at gains 5, 10,
20 and 40, and the input-referred noise density at gain 10 and code 0 from
1 kHz to 100 MHz. Both come from ``make plots``, which reruns the ac and noise
benches' own decks at tt. The pictures of this revision were drawn outside
CI with the core from its extracted layout (C only), as ``signoff sim`` takes
it, and not from the CI run of section 5.1.

.. figure:: response.png
   :width: 90%

   Figure 1. Closed-loop response from the IN pin at gains 5, 10, 20 and 40,
   tt (extraction).

.. figure:: noise.png
   :width: 90%

   Figure 2. Input-referred noise density from 1 kHz to 100 MHz at tt, gain 10,
   code 0 (extraction, .noise).

5.6 Crossed corners
-------------------

``make crossed`` (``crossed/crossed.toml``) runs the short benches outside CI
at six crossed corners at 3.0 V with dvdd at 1.08 V, with the extracted core
at gain 10. Its run on the tree of commit 9f7785d, whose circuit is the one
of section 5.1, gave SIGNOFF PASS, every row held at every crossed corner,
and the README, section 3.5, gives its figures. The trim range was at least
15.75 mV (ff_hot_wcs) with TRIMA at its higher level, and the supply current
reached 1.465 mA at sf_hot, against the 1.5 mA that applies at tt.

5.7 Common-mode range
---------------------

``make vcm`` (``crossed/vcm.toml``) runs ac, noise and calibrate with VCM and
the source EMF at IN moved together by 50 mV either side of vdd/2, at tt and
at ss_cold, with the extracted core at gain 10. Its run on the tree of commit
9f7785d gave SIGNOFF PASS with the same final codes as at vdd/2. Bandwidth,
gain and noise moved by less than 0.3 %, and the offset after calibration by
at most 2 uV (README, section 3.6).

6. Calibration sequence and timing
==================================

``bertrim_ctrl`` resets to normal mode with code zero and the tap that GAIN
selects, so the amplifier works if calibration never runs. The bench releases
rst_n at 2.5 us, after the supply ramp of 1 us, the reference's start-up and
the DAC reference's settling (section 5.4). The logic then opens S_norm, and
because ``mode_ctrl`` gates the taps with S_norm, every tap turns off at the
same clock edge. The input network is then cut off from INN by S_norm and
from OA by the open force switches, OUT is not driven, and all six Miller
units are in. The logic waits one cycle and makes eight decisions: the sign
with magnitude zero, the six magnitude bits from the MSB, and one rounding
decision with the half-unit cell added to the trial. If the residual keeps its
sign in the rounding decision, the code k becomes k + 1, and saturated is
asserted instead where k is already 63. The kept code is therefore the nearest
code to the offset, not the truncated one. Every decision takes 16 cycles,
split into the phases below.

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

No tap is on in any phase. After the last decision every switch stays open
for one cycle, S_norm closes with the tap that GAIN selects, and done is
asserted. Calibration ends 132 cycles after the release (132.5 cycles as
measured from the rst_n edge, because the release is synchronised to the
clock). Because every tap is off, the string never loads OA during the search
and the op-amp sees the same compensation at every GAIN setting. One
calibration holds for every gain setting, because it nulls the op-amp's own
offset with S_norm open.

A GAIN change during the search reaches no tap and no Miller unit, and the
new setting takes effect when S_norm closes at done. The calgain bench checks
this at every corner. It changes GAIN from 01 to 11 halfway through the
integration of decision 1 and back to 01 halfway through that of decision 6,
the two trials half an LSB from the null at the nominal test offset, and
reads the offset at gain 10 after done (row offset_cal_gain_change). Every
corner ended on the code and offset of the calibrate run without a GAIN
change: +32 and 0.110 mV at tt, -31 and 0.096 mV at ss_cold, and +32 and
0.123 mV at ff_hot.

Figure 3 shows OUT and OA during one calibration at tt with 5 mV on INP.

.. figure:: calibration.png
   :width: 90%

   Figure 3. OUT and OA against VCM, and the signed trim code, during a
   calibration at tt with 5 mV on INP (``make plots``, extraction).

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
     - 0.2733
     - 0.2710
     - 17.07
     - extraction
   * - ss_cold
     - 0.2762
     - 0.2741
     - 17.27
     - extraction
   * - ff_hot
     - 0.2666
     - 0.2631
     - 16.58
     - extraction

The step at the major carry differs from one LSB by at most 0.327 LSB over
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
within 1/16 LSB of the threshold whatever the sample's own LSB. The sign is
negative at ss_cold. In the CI run of a3e4664 the nominal runs ended on +32,
-31 and +32, and the 24 samples on codes of magnitude 31 and 32, except
ss_cold sample 5, which ended on -30 with 0.131 mV left.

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

The model has one Miller capacitor and no gain setting. Its cc is the sum of
the six units, as in the op-amp at gains 5 and 10 and during the search, so
the model does not describe the loop at gains 20 and 40.

8.2 Parameters
--------------

The ``model`` bench (``benches/model.py``) fits the parameters at each corner
from the transistors. The open-loop response of the extracted core, taken at
its output node OA, gives gm1, r1, c1, gm2, r2 and cout. Copies of the core's
own six Miller units, driven in parallel, and of its rppd give cc and rz. A
follower transient of the core gives the LSB and the group errors, and one run
of the 63 schematic units with the kit's mismatch sections and seed 1 gives
the unit sigma. The fitted values of the CI run of a3e4664 are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - gm1
     - 0.625
     - 0.598
     - 0.668
     - mS
   * - r1
     - 978
     - 1147
     - 648
     - kohm
   * - c1
     - 1.420
     - 1.443
     - 1.400
     - pF
   * - cc
     - 1.629
     - 1.790
     - 1.468
     - pF
   * - rz
     - 2.13
     - 2.31
     - 1.95
     - kohm
   * - gm2
     - 2.195
     - 2.180
     - 2.114
     - mS
   * - r2
     - 40.9
     - 48.1
     - 25.0
     - kohm
   * - cout
     - 0
     - 0.011
     - 0
     - pF
   * - Open-loop gain
     - 85.7
     - 87.7
     - 80.3
     - dB
   * - First and second pole
     - 2.96 kHz, 90.0 MHz
     - 2.09 kHz, 86.5 MHz
     - 6.45 kHz, 94.5 MHz
     - 
   * - gm1 / (2 pi cc)
     - 61.0
     - 53.2
     - 72.4
     - MHz
   * - Unity-gain frequency of the transistors' open loop
     - 51.0
     - 49.3
     - 52.3
     - MHz
   * - LSB, mean of both signs
     - 0.2722
     - 0.2752
     - 0.2649
     - mV
   * - iunit (LSB times gm1)
     - 170.0
     - 164.6
     - 176.9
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

c1 is about 1.4 pF at every corner, against 0.56 pF in the CI run of
96feab8. The fitted cout is zero at tt and ff_hot and 11 fF at ss_cold,
because the load and the Miller capacitor dominate the output node. The model
uses one unit current for both signs, so its LSB is the mean of the two, which
differ by 0.8 to 1.3 % in the trim bench.

Two inputs of the model are fixed rather than fitted at each corner. The
comparator's offset has a sigma of 0.9 mV, from 60 seeded transistor runs of
the comparator at tt, and the unit sigma comes from the one run with seed 1
at each corner. Both are constants of ``benches/model.py``.

8.3 Bandwidth against the transistors
-------------------------------------

The model's closed-loop response in the fixture of the transistors at gain 10
(200 ohm source, Rin 2 kohm, Rf 20 kohm, the tap's force and sense gates as
switches of 136 and 100 ohm on TAP10, 2 pF load) is compared with the
transistors' own response at each corner. Its bandwidth lies 7.28 to 9.21 %
below theirs, against a limit of 10 %. In the CI run of 96feab8, before the
switched Miller capacitor and the 900 uA output stage, the error was 4.06 to
5.20 %. No run has yet separated the cause of that growth. The figures of
each corner are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
   * - tt
     - 6.307
     - 5.798
     - 8.06
   * - ss_cold
     - 5.362
     - 4.971
     - 7.28
   * - ff_hot
     - 7.677
     - 6.970
     - 9.21

8.4 Residual offset distribution
--------------------------------

The bench runs the calibration loop around the model with the same logic
(``bertrim_ctrl`` through d_cosim), GAIN at 01, 300 times at each corner. The
fixture's gain-10 tap follows TAP10 from the logic, so it is off through the
search as in the circuit. Every draw takes each of the 63 units and the half
cell from the measured unit sigma, an own offset spread evenly over the whole
trim range of both signs, and a comparator offset from the fixed sigma. The
seeds are fixed per corner. The residual is the closed-loop output offset
after calibration over the closed-loop gain, as in the calibrate bench. The
results are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 19 19 19 18

   * - Corner
     - Worst (mV)
     - Sigma (mV)
     - Draws ending on 31 or 32
     - Run time (s)
   * - tt
     - 0.139
     - 0.077
     - 14
     - 199
   * - ss_cold
     - 0.146
     - 0.083
     - 13
     - 196
   * - ff_hot
     - 0.145
     - 0.077
     - 11
     - 199

The worst residual stays near half an LSB (0.136 mV at tt), so the rounding
decision and the DAC's matching leave the limit of 0.4 mV with more than a
factor of 2 to spare. The run time is that of the whole model bench, fit and
draws, in that run, with other benches sharing the machine and each model run
on one thread. Figure 5 shows the distribution at the three corners, from
``make plots``.

.. figure:: model_residual.png
   :width: 90%

   Figure 5. Residual input offset after calibration, 300 model draws per
   corner (model).

9. Calibration logic
====================

9.1 Bench around the model
--------------------------

``benches/logic.py`` runs ``bertrim_ctrl`` through d_cosim around the model
with the default parameters of ``model/bertrim.va`` (gm1 0.618 mS, iunit
168 nA, an LSB of 0.2718 mV), the switches, Rin, Rf and the 2 pF load, from a
10 MHz clock with 1 ns edges. Each case sets the model's own offset in LSB of
the model's DAC and must end on the nearest code, or saturate at 63 with the
sign that opposes the offset, with done asserted 132.5 cycles after the
release and the code held after it. saturated must be low in reset and before
done, and rise with done only where the rounding trial is kept at 63. From
0.5 us into the run the taps are judged with their complements. Every tap
must be off from the opening of S_norm to done, and at every other time the
tap of the GAIN setting must be on from 10 ns after each change. GAIN changes
fall a tenth of a cycle after a rising clock edge, so that a tap waiting for a
clock would lag by most of a cycle. The cases are given below. In the CI run
of a3e4664 all 24 ended as expected (logic.failures = 0).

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
     - the nearest code, every tap off through the search and the tap of
       the last setting after done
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
   * - 12.45 LSB with GAIN 11, changed to 00 and 10 in reset, to 01 just
       after the release and to 11 after done (taps_in_reset)
     - code 12, the taps following GAIN in reset and after done, and every
       tap off in the search
   * - -27.55 LSB with GAIN 01, changed to 11, 00, 10 and 00 during the
       search, the last one under a cycle before done (gain_in_search)
     - code -28, every tap off until done and then the tap of GAIN 00
   * - 25.55 LSB with GAIN changed to 10 in the first search, to 00 during
       a reset pulse and to 11 in the second search (gain_in_reset_pulse)
     - code 26, the taps of GAIN 00 in the pulse and every tap off in both
       searches

Done came 132.5 cycles after the release in every case without a reset
pulse. After the second
release it came 132.0 cycles later in the two cases with a reset pulse in the
search, and 132.9 cycles later in the reset after a saturated search, whose
second release falls at another point of the clock cycle. The model's first
stage limits at the tail current, so the offset that n units null grows
slightly faster than n LSB near full scale. The bench sets each offset
through the same relation, so every case keeps its fraction of an LSB.

9.2 Reset test
--------------

``benches/bertrim_ctrl_reset_tb.sv`` runs ``bertrim_ctrl`` in Icarus Verilog
(``iverilog -g2012``). It holds rst_n low for 4 cycles with the clock running
and changes GAIN from 01 to 11 in reset. It drives cmp from a 16-bit LFSR
with a fixed seed, changes GAIN four times during the search (30, 60, 90 and
131 cycles after the release), and changes it four more times after done,
each between two clock edges. All 18 output bits are checked for X or Z at
every cycle in reset, until done and for 8 cycles after, and after done also
between the clock edges. A run that does not compile or does not reach done
within 400 cycles fails. In the CI run of a3e4664 it reached done after 134
cycles, with no unknown output among the 2700 bits checked
(logic.unknown_outputs = 0).

9.3 Synthesis, placement and routing
------------------------------------

``flow/`` holds the settings of the stock OpenROAD flow for ``bertrim_ctrl``
on ihp-sg13g2, run by ``benches/flow.py``. The flow times its slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners in one session, with a 5 % derate and
the 10 MHz clock, and routes to the end of detailed routing. The GAIN pins
have the port budgets of cmp, so the combinational path from gain through the
S_norm gate to the taps is timed by its input and output delays. It sets the
worst setup slack (gain[1] to tap[3] at the slow corner), and the worst hold
slack lies on the path from the search's state to the S_norm register at the
fast corner. The results of the CI run of a3e4664 are given below.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Figure
     - Value
   * - Worst setup slack, slow corner
     - 39.172 ns
   * - Worst hold slack, fast corner
     - 0.1134 ns
   * - Router violations
     - 0
   * - Cells, fill excluded (27 flip-flops)
     - 194
   * - Cell area, fill excluded
     - 2883 um2
   * - Die and core
     - 140 by 140 um, 100 by 100 um core
   * - Run time, two threads
     - 144 s

10. Layout of the core
======================

The core is drawn by ``layout/core.py``, a klayout.db script that places the
kit's PCells one at a time and joins them with straight wires. It measures
122.4 by 137.2 um (16793 um2). In the CI run of a3e4664 ``signoff/core.toml``
gave SIGNOFF PASS on it. The core is free of DRC errors in the kit's KLayout
deck, matches its schematic in LVS (172 devices and 28 ports), and its C-only
extraction holds 1213 fF of wiring.

A Metal4 channel along the bottom carries the supplies, PBIAS, PCAS and the
controls of the Miller capacitor's part and hold switches (T20, T40, TB20,
TB40). The trim DAC stands on the channel at the left, and the op-amp is
stacked on it in the middle, with a band of part and hold switches and a row
for the output cascode's bias (XMC1, XMC2) on top. The Miller capacitor stands
in its own column at the right, and the bias capacitor XCP7 on top of that
column sets the core's height. The input pair is two rows of four 50/1 devices
in a common-centroid pattern with dummies, dBAABd over dABBAd (dABBAd is the
lower row). The mirror is one row dABBAd of upright 4/6 devices. The capacitor
column is dZZABBBd from the top, two units on NZ, one on NA and three on NB,
with a dummy strip at each end. The 63 units and the half cell fill an 8 by 8
common-centroid array inside a ring of dummies. ``doc/notes/core-layout.md``
gives the floorplan, the patterns and the array table. The comparator,
switches and gain string, level shifters and bias block are not drawn yet.

.. figure:: core_layout.png
   :width: 70%

   Figure 6. Core layout, drawn from the GDS by ``layout/plot.py``.

11. Planted faults
==================

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of
the project, and whose first lines say that it is a deliberate test bug. Each
is aimed at the cheapest row found to catch it, and the two that no simulated
netlist reaches are aimed at one-run logic rows. The results of the CI run of
a3e4664 are given below.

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
     - caught, 25.93 mV
   * - switch_gates_swapped
     - Gates of the two largest steering pairs swapped in the layout script
     - function_tt
     - caught, 4.53 mV
   * - gain10_tap_after_9_units
     - Kelvin pair of the gain-10 tap joined after nine units of the string
     - gain_x10
     - caught, 19.075 to 19.081 dB
   * - array_unit_group3_as_group4
     - One unit of group 8 typed into group 16 in the layout's array table
     - model_residual
     - caught, 0.529 to 0.667 mV
   * - rounding_sign_inverted
     - Rounding decision adds one when the comparator disagrees with the sign
     - logic_bench
     - caught, 19 failures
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
     - logic_bench
     - missed, listed
   * - trim_groups_swapped_carry
     - The same schematic patch, whole circuit
     - logic_reset
     - missed, listed

The two misses patch ``cells/trimdac.spice``, which the whole-circuit runs do
not simulate, because they take the core from its extracted layout. Each
reruns one short logic run, so that the miss costs little. The same slip is
caught by LVS in ``signoff/core.toml``, and the same slip drawn in the layout
is caught by function_tt (switch_gates_swapped). The GAIN-change bench also
stops on gain10_tap_after_9_units, but a bench that stops prints no figure,
and signoff counts a fault as caught only where a row goes from met to
missed, so that fault is aimed at gain_x10.

12. Open items
==============

``signoff/pending`` lists what is still open, and CI prints it. At this
revision it holds the items below.

thd_x40 is missed. The CI run of a3e4664 gives -51.72 dBc at gain 40, 2 MHz
and 1 Vpp at tt, against -60 dBc. ``doc/notes/amp-thd-gain40.md`` records
three attempts, each a copy of the thd deck at gain 40 and 2 MHz on the
schematic at tt with one change. The switched Miller capacitor gave
-47.4 dBc, and cascoding the output source gave -51.4 dBc. Decoupling PBIAS
gave the best figure, -54.2 dBc with 10 pF, a capacitor of about 6700 um2
that is out of proportion to the core. In those runs the harmonic was mostly
second order and sat at the op-amp's input, set by the second stage through
TRIMA's capacitance and by OUT reaching the tail current through PBIAS, and
HD3 stayed near -62 dBc. The circuit keeps the switched capacitor and the
cascode on its own bias.

CI's CPU time must stay under 100 minutes on the machine that measures it
(architecture, section 12.7). The CI run of a3e4664 took 2064 s on 8 cores,
201 min 12 s of user time and 3 min 36 s of system time, and the run of
8f6936b, with the same circuit and benches and the same figures, took 2228 s
and 218 min 13 s of user time. One calibrate run at tt alone on the same
machine took 163 to 172 s of user time, so CI costs 70 to 80 of them. More than half of the time goes to the 72 mismatch-sample runs that the
rows require, and a run's cost is the evaluation of the extracted core's 330
transistors. ``doc/notes/ci-cpu-time.md`` lists where the time goes, the cuts
made and three rounds of attempts, and the CPU time stays listed.

The two planted faults of section 11 that reach no simulated netlist stay
listed as misses.

The high-pass corner selection by a DC servo (architecture, section 10.2) is
not built. Its servo cell, its decode in ``mode_ctrl`` and its logic-bench
cases, its rows, the model's gain setting and servo, the run through an FMCW
chirp record, its planted fault and its part of this datasheet are all
listed.

Architecture, section 11 asks for every block to be drawn, and only the core
is. The core has no pin row or pin table yet, and the op-amp's NMOS have no
substrate-tap ring with a ground line of their own. The comparator, the
switches with the gain string, the servo, the bias block, the level shifters
and the top level are not drawn, and no planted layout fault lies in a newly
drawn block.

The detector of a late DVDD (architecture, section 12.5) is not built
either. Its cell, the benches' logic bridges that follow DVDD, its rows and
its planted fault are listed, and DVDD must therefore come up no later than
VDD (section 4).

Every row of the specification and every project row is met except thd_x40.
The whole-circuit figures come from the extracted core with the other blocks
as schematics, because only the core is drawn.
