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
mixer's beat signal by -10 (20 dB) through an inverting rppd feedback network
around a two-stage Miller op-amp with a PMOS input pair and a nulling
resistor. At start-up it removes its own input offset by a
successive-approximation search of a 7-bit sign-magnitude trim code. During
the search the op-amp runs open loop and serves as the comparator's
preamplifier, and a current-steering trim DAC on the first-stage load moves
its offset in steps of about 0.27 mV. The offset left after calibration is at
most 0.4 mV at every corner and mismatch sample.

The analog blocks are hand-written SPICE subcircuits with sg13_hv MOS, rppd
and cap_cmim only. The op-amp and the trim DAC form one drawn core, and every
whole-circuit figure below uses its C-only extraction. The search logic is
synthesisable SystemVerilog that runs from a 10 MHz clock on the 1.2 V logic
supply and drives the analog switches through level shifters.

2. Block diagram
================

The diagram below shows the signal path in normal mode and the calibration
loop. The three mode switches sit at the inverting input.

.. code-block:: text

                     Rf (rppd, 10 units of Rin)
               +--------/\/\/\--------------+
               |                            |
    IN --Rin---+--[S_norm]--+               |
                   VCM--[S_short]--+ INN    |
               OUT--[S_rst]--------+--|\    |
                                      | >---+------------------ OUT (2 pF)
    INP (tied to VCM in use) ---------|/    |
                                   opamp    +---> comparator INP
           trimdac --> first-stage load     VCM ---> comparator INN
             ^  sign, 6 bits, half unit          | CMPOUT (dvdd)
             |                                   v
       levelshift (dvdd to vdd) <------- sar_cal (SystemVerilog, dvdd)
             |                                   ^ clk 10 MHz, rst_n
       S_norm, S_short, S_rst, comparator clock
       bias (beta multiplier, start-up leg) --> opamp, trimdac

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
     - Rin, Rf and the mode switches S_norm, S_short and S_rst
   * - levelshift
     - ``cells/levelshift.spice``
     - dvdd to vdd level shifter, one per control bit
   * - bertrim
     - ``cells/bertrim.spice``
     - Top cell
   * - sar_cal
     - ``rtl/sar_cal.sv``
     - Calibration sequence and search
   * - model
     - ``model/bertrim.va``
     - Behavioural model of the core and comparator (OpenVAF)

3. Pins
=======

The top cell ``bertrim`` has the pins below. Every logic input is at dvdd
level and comes with its complement (TRIMB5 to TRIMB0, SIGNB, HALFB, NORMB,
SHORTB, RSTB, CMPCLKB), because each passes through its own level shifter.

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
     - Logic supply of sar_cal and the level shifters
   * - VSS
     - supply
     - 0
     - 0
     - Ground
   * - VCM
     - analog input
     - vdd/2
     - vdd/2
     - Common mode, from a 500 ohm source
   * - INP
     - analog input
     - VCM
     - VCM
     - Op-amp non-inverting input, tied to VCM in use
   * - IN
     - analog input
     - VCM - 60 mV
     - VCM + 60 mV
     - Signal from the mixer, for the linear output range
   * - OUT
     - analog output
     - VCM - 0.6 V
     - VCM + 0.6 V
     - Amplified signal, gain -10, linear range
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
   * - CMPOUT
     - logic output
     - 0
     - dvdd
     - Comparator decision, high when OUT was above VCM

The logic block ``sar_cal`` has the ports below.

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
   * - trim[5:0], sign, half
     - output
     - Trim code and half-unit cell
   * - s_norm, s_short, s_rst
     - output
     - Mode switches
   * - cmpclk
     - output
     - Comparator clock
   * - done
     - output
     - Calibration finished, normal mode selected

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
     -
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
locked set, and are given in section 5.4.

5. Electrical characteristics
=============================

5.1 Source of the figures
-------------------------

Unless a table says otherwise, every figure in sections 5 to 9 comes from one
run of ``make signoff`` (``signoff run`` on ``signoff/core.toml`` and
``signoff/bertrim.toml``) on commit 6aca8ed, on 2026-12-20. The source column
marks each figure as one of the following.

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

5.2 Specification rows
----------------------

The table below gives each row of the specification. Minimum and maximum are
taken over the three corners and, where the row asks for them, over 8
fixed-seed mismatch samples at each corner. Typical is the nominal tt run.

.. list-table::
   :header-rows: 1
   :widths: 27 9 9 9 9 17 10 10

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
     - 0.057
     -
     - mV
     - at most 0.4
     - extraction
     - function_tt
   * - Offset after calibration
     - 0.038
     - 0.057
     - 0.071
     - mV
     - at most 0.4
     - extraction
     - offset_cal
   * - Offset after calibration, 8 samples per corner
     - 0.0002
     -
     - 0.176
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
   * - Gain from the IN pin
     - 19.968
     - 19.975
     - 19.977
     - dB
     - 19.8 to 20.2
     - extraction
     - gain
   * - Closed-loop -3 dB bandwidth
     - 4.947
     - 5.765
     - 6.945
     - MHz
     - at least 4
     - extraction
     - bandwidth
   * - Phase margin, gain-10 loop
     - 85.8
     - 86.9
     - 87.7
     - deg
     - at least 55
     - extraction
     - phase_margin
   * - Input noise at 1 MHz, worst of codes 0, 63 and -63
     - 12.66
     - 13.67
     - 14.88
     - nV/rtHz
     - at most 20
     - extraction
     - noise
   * - Supply current, normal mode
     -
     - 0.471
     -
     - mA
     - at most 1.5 at tt
     - extraction
     - supply_current
   * - Trim range, smaller sign
     - 16.49
     - 17.00
     - 17.20
     - mV
     - at least 15
     - extraction
     - trim_range
   * - Trim LSB, positive codes
     - 0.2667
     - 0.2737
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
     - 1.63
     - us
     - at most 10
     - extraction
     - startup
   * - Offset drift after a 27 C calibration, -40 to 85 C, 8 samples at tt
     - 0.22
     -
     - 1.86
     - uV/C
     - at most 5 (stretch)
     - extraction
     - drift
   * - THD at 1 MHz, 1 Vpp output, tt
     -
     - -66.3
     -
     - dBc
     - at most -60 (stretch)
     - extraction
     - thd
   * - Model bandwidth against the transistors
     - 0.99
     - 1.30
     - 1.64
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
     - 67.96
     -
     - ns
     - at least 0
     - logic
     - flow_setup
   * - Hold slack, slow and fast corners
     -
     - 0.099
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

5.3 Project rows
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
   * - Reset follower phase margin, through S_rst
     - 70.3
     - 76.9
     - 80.2
     - deg
     - at least 45
     - extraction
     - reset_loop
   * - Step at the major carry (31 to 32) against the LSB, 8 samples per corner
     - 0.020
     -
     - 0.309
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
     - 78.7
     - 81.9
     - 83.5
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
     - 77.8
     - 81.1
     - 86.1
     - MHz
     - at least 48
     - extraction
     - core_gbw

The handover figure of 0.0039 LSB is the resolution of the bench's bisection,
not a measured error. A startup_slow of 0 means that the reference was
already up when the 100 us ramp ended.

5.4 Crossed corners
-------------------

The short benches were also run outside CI by ``make crossed``
(``crossed/crossed.toml``) on commit 15aec7f, whose circuit is the one signed
off here, with the extracted core. The six corners run at 3.0 V with DVDD at
1.08 V: ss at -40 C with passives bcs, ff at 125 C with passives wcs, and sf
and fs at -40 C and at 125 C. Every row held at every crossed corner. The
thinnest margins were a bandwidth of 4.38 MHz and a trim range of 15.7 mV,
both at ff_hot_wcs. The full table is in the README.

5.5 Curves
----------

Figures 2 and 3 show the closed-loop response from the source EMF and the
input-referred noise density at tt. Both come from ``make plots``, which reruns
the ac and noise benches' own decks at tt with the extracted core. The noise
is an estimate from .noise with the source resistor noiseless, because ngspice
has no periodic noise analysis. The response is taken from the source EMF, so
its low-frequency gain (19.15 dB) includes the 200 ohm source against Rin.

.. figure:: response.png
   :width: 90%

   Figure 2. Closed-loop response at tt (extraction).

.. figure:: noise.png
   :width: 90%

   Figure 3. Input-referred noise density at tt, code 0 (extraction,
   .noise).

6. Calibration sequence and timing
==================================

``sar_cal`` resets to normal mode with code zero, so the amplifier works if
calibration never runs. The bench releases rst_n at 2.5 us, after the supply
ramp of 1 us and the reference's start-up. The logic then opens S_norm, waits
one cycle, and makes eight decisions: the sign with magnitude zero, the six
magnitude bits from the MSB, and one rounding decision with the half-unit cell
added to the trial. If the residual keeps its sign in the rounding decision,
the code k becomes k + 1, saturating at 63. The kept code is therefore the
nearest code to the offset, not the truncated one. Every decision takes 16
cycles, split into the phases below.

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
     - OUT settles as a unity-gain follower at VCM plus the residual offset
   * - hand-over
     - 1
     - S_rst, S_short
     - S_short holds INN at VCM before S_rst opens, so the reset switch's
       charge goes into VCM
   * - integrate
     - 10
     - S_short
     - OUT ramps away from VCM at about 2 pi GBW times the residual
   * - strobe
     - 1
     - S_short
     - The comparator fires on OUT against VCM
   * - decide
     - 1
     - none
     - S_short opens before anything else closes, because OUT may be at a
       rail. The trial bit is kept or cleared and the next one is set

After the last decision every switch stays open for one cycle, S_norm closes,
and done is asserted. Calibration ends 132 cycles after the release (132.5
cycles as measured from the rst_n edge, because the release is synchronised to
the clock). Figure 1 shows one calibration at tt with 5 mV on INP, which the
search trims to code 18.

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
125 C. The LSB and range per corner are given below, from the trim bench
(unity-gain follower, offset at codes 0, 31, 32 and 63 of each sign).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18

   * - Corner
     - LSB, positive (mV)
     - LSB, negative (mV)
     - Range, smaller sign (mV)
     - Source
   * - tt
     - 0.2737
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
     - 16.49
     - extraction

The step at the major carry differs from one LSB by at most 0.309 LSB over 8
mismatch samples at each corner (row trim_carry). Figure 4 shows the whole
transfer at tt, 127 operating points from ``make plots``.

.. figure:: trim_transfer.png
   :width: 90%

   Figure 4. Offset shift of the unity-gain follower against the signed trim
   code at tt (extraction).

The final codes of the calibrate runs are given below. Every calibrate run
first reads the amplifier's own offset and then moves INP so that the search
must settle at 31.5 LSB of the corner, which puts every run on the major
carry.

.. list-table::
   :header-rows: 1
   :widths: 14 12 40 34

   * - Corner
     - Nominal
     - Samples 1 to 8
     - Offset after calibration, samples (mV)
   * - tt
     - 32
     - 32, 32, 33, 32, 32, 32, 32, 32
     - 0.0002 to 0.156
   * - ss_cold
     - -32
     - -32, -32, -32, -31, -32, -32, -31, -31
     - 0.049 to 0.176
   * - ff_hot
     - 32
     - 31, 32, 32, 31, 32, 32, 32, 32
     - 0.005 to 0.124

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
from the transistors: the open-loop response of the extracted core for gm1,
r1, c1, gm2, r2 and cout, the core's own cap_cmim and rppd for cc and rz, a
follower transient of the core for the LSB and the group errors, and one run
of the 63 schematic units with the kit's mismatch sections and seed 1 for the
unit sigma. The fitted values are given below, from the same run.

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
     - 0.594
     - 0.589
     - 0.596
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
     - 1.687
     - 1.571
     - 1.762
     - mS
   * - r2
     - 66.9
     - 71.4
     - 60.8
     - kohm
   * - Open-loop gain
     - 72.7
     - 73.6
     - 70.6
     - dB
   * - First and second pole
     - 13.1 kHz, 136 MHz
     - 10.3 kHz, 126 MHz
     - 19.6 kHz, 145 MHz
     -
   * - gm1 / (2 pi cc)
     - 74.7
     - 71.1
     - 80.0
     - MHz
   * - LSB, mean of both signs
     - 0.2718
     - 0.2748
     - 0.2642
     - mV
   * - iunit (LSB times gm1)
     - 168.0
     - 163.0
     - 173.6
     - nA
   * - Mean unit current of the transistors
     - 170.9
     - 165.3
     - 177.4
     - nA
   * - Unit sigma, 63 units of one seeded run
     - 1.71
     - 1.98
     - 1.42
     - %

The fitted cout is zero at every corner, because the 2 pF load and the Miller
capacitor dominate the output node. The model uses one unit current for both
signs, so its LSB is the mean of the two, which differ by about 1.5 %.

8.3 Bandwidth against the transistors
-------------------------------------

The model's closed-loop response in the same fixture as the transistors (200
ohm source, Rin 2 kohm, Rf 20 kohm, 2 pF load) agrees within 1.7 %, against a
limit of 10 %.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
   * - tt
     - 5.765
     - 5.690
     - 1.30
   * - ss_cold
     - 4.947
     - 4.898
     - 0.99
   * - ff_hot
     - 6.945
     - 6.831
     - 1.64

8.4 Residual offset distribution
--------------------------------

The bench runs the calibration loop around the model with the same
``sar_cal.sv`` through d_cosim, 300 times at each corner. Every draw takes
each of the 63 units and the half cell from the measured unit sigma, an own
offset spread evenly over the whole trim range of both signs, and a comparator
offset of 0.9 mV sigma. The seeds are fixed per corner. The residual is the
closed-loop output offset after calibration over the closed-loop gain, as in
the calibrate bench. The results are given below.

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
     - 153
   * - ss_cold
     - 0.144
     - 0.083
     - 13
     - 149
   * - ff_hot
     - 0.145
     - 0.077
     - 11
     - 152

The worst residual stays near half an LSB (0.136 mV at tt), so the rounding
decision and the DAC's matching leave the limit of 0.4 mV with more than a
factor of 2 to spare. The run times were taken in that run, with other
benches sharing the machine, each model run on one thread. Run alone at tt,
the bench took 128 s and printed the same figures. Figure 5
shows the distribution at the three corners, from ``make plots``.

.. figure:: model_residual.png
   :width: 90%

   Figure 5. Residual input offset after calibration, 300 model draws per
   corner (model).

9. Calibration logic
====================

9.1 Bench around the model
--------------------------

``benches/logic.py`` runs ``sar_cal`` through d_cosim around the model with
its tt parameters, the switches, Rin, Rf and the 2 pF load, from a 10 MHz
clock with 1 ns edges. Each case sets the model's own offset in LSB of the
model's DAC and must end on the nearest code, or saturate at 63 with the sign
that opposes the offset, with done asserted within 200 cycles of the release
and the code held after it. The cases are given below. All 20 ended as
expected (logic.failures = 0).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Expected end
   * - 0.45, 0.55 and 0.95 LSB of both signs
     - codes 0, 1 and 1 with the sign opposing the offset
   * - 21.45, -21.55, 42.55, -42.45, 31.95 and -14.95 LSB
     - the nearest code
   * - zero
     - code 0
   * - 62.6 LSB of both signs
     - 63
   * - 70 LSB of both signs
     - 63, saturated
   * - comparator held low, held high
     - -63 and +63, because every trial agrees with the first sign decision
   * - reset in the middle of a search (-37.55 LSB, rst_n low for 5 cycles)
     - -38 within 200 cycles of the second release

Done came 132.5 cycles after the release in every case, and 132.0 cycles after the second release in the reset case. The model's first
stage limits at the tail current, so the offset that n units null grows
slightly faster than n LSB near full scale. The bench sets each offset through
the same relation, so every case keeps its fraction of an LSB.

9.2 Reset test
--------------

``benches/sar_cal_reset_tb.sv`` runs in Icarus Verilog (``iverilog -g2012``).
It holds rst_n low for 4 cycles with the clock running, drives cmp from a
fixed pseudo-random pattern, and checks all 13 output bits for X or Z at every
cycle until done and for 8 cycles after. A run that does not compile or does
not reach done within 400 cycles fails. It reached done after 134 cycles with
no unknown output (logic.unknown_outputs = 0).

9.3 Synthesis, placement and routing
------------------------------------

``flow/`` holds the settings of the stock OpenROAD flow for ``sar_cal`` on
ihp-sg13g2, run by ``benches/flow.py``. The flow times its slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners in one session, with a 5 % derate and
the 10 MHz clock, and routes to the end of detailed routing. The results are
given below.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Figure
     - Value
   * - Worst setup slack, slow corner
     - 67.96 ns
   * - Worst hold slack, fast corner
     - 0.099 ns
   * - Router violations
     - 0
   * - Cells, fill excluded (25 flip-flops)
     - 173
   * - Cell area, fill excluded
     - 2591 um2
   * - Die and core
     - 140 by 140 um, 100 by 100 um core
   * - Run time, two threads
     - 130 s

10. Layout of the core
======================

The core is drawn by ``layout/core.py``, a klayout.db script that places the
kit's PCells one at a time and joins them with straight wires. It measures
95.4 by 111.1 um (10599 um2), is free of DRC errors in the kit's KLayout deck,
and matches its schematic in LVS (``signoff/core.toml``, SIGNOFF PASS in the
same run). The input pair is two rows of four 50/1 devices in a common-centroid
pattern with dummies (dABBAd over dBAABd), the mirror is dABBAd, and the 63
units and the half cell fill an 8 by 8 common-centroid array inside a ring of
dummies. ``doc/notes/core-layout.md`` gives the floorplan and the array table.

.. figure:: core_layout.png
   :width: 70%

   Figure 6. Core layout, drawn from the GDS by ``layout/plot.py``.

11. Planted faults
==================

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of
the project, and whose first lines say that it is a deliberate test bug. The
results of the run of 6aca8ed are given below.

.. list-table::
   :header-rows: 1
   :widths: 26 38 18 18

   * - Fault
     - Slip
     - Expected to fail
     - Result
   * - comparator_inputs_swapped
     - Comparator inputs swapped in the top cell
     - function_tt
     - caught, 25.9 mV
   * - switch_gates_swapped
     - Gates of the two largest steering pairs swapped in the layout script
     - trim_carry
     - caught, 29.8 to 30.1 LSB in the CI run of 6e522f6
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
     - The same schematic patch, whole circuit
     - function_tt
     - missed, listed
   * - trim_groups_swapped_carry
     - The same schematic patch, whole circuit
     - trim_carry
     - missed, listed

In the run of 6aca8ed the layout build of switch_gates_swapped failed, because
two planted layout faults built side by side and the kit's PCell library wrote
the same temporary file (``doc/notes/layout-pcell-temp-race.md``). The layout
build now has its own temporary folder. In the CI run of commit 6e522f6
(``.ci/run`` on a clean clone), which gave the same figure for every row as the
run of 6aca8ed, the fault was caught at every corner and sample, with steps of
29.8 to 30.1 LSB at the major carry against the row's 0.5 LSB. The other
results of that CI run equal those in the table.

The two misses patch ``cells/trimdac.spice``, which the whole-circuit runs do
not simulate, because they take the core from its extracted layout. The same
slip is caught by LVS in ``signoff/core.toml``, and the same slip drawn in the
layout is caught by trim_carry.

12. Open items
==============

``signoff/pending`` lists what is still open, and CI prints it. At this
revision it holds only the two planted-fault misses of section 11. Every row
of the specification is built and met. The whole-circuit figures come from the
extracted core with the other blocks as schematics, because only the core is
drawn. The comparator, switches, level shifters and bias block have no layout
yet.
