.. ===========================================================================
.. design_review.rst -- findings on the plan and where they are covered
.. ===========================================================================

==========================
bertrim design review
==========================

1. Findings
===========

The plan was reviewed before design work by readers who had no part in it.
Each finding below is a failing case worked through the plan, the fix that the
design carries, and the test or run that covers it. The figures of the failing
cases were calculated from the plan, not simulated. The figures in the last
column come from the schematic, in the runs named there or in the README's
results. A cover that is not built
yet names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A keep-or-clear search truncates. At ff_hot with a 0.41 mV LSB and
       2.04 mV before trim, the code ends at 4 with 0.40 mV left.
     - fatal
     - One rounding decision after the six bits with the half-unit cell H
       added to the trial; code k becomes k + 1 when the residual keeps its
       sign (``rtl/sar_cal.sv``).
     - ``calibrate`` with 8 samples at every corner (row offset_cal_mismatch).
       Logic-bench cases at 0.45, 0.55 and 0.95 LSB and the model's residual
       are pending (``logic_bench``, ``model``).
   * - DR2
     - With a PTAT LSB of 0.30 mV at 27 C, ss_cold gives 0.233 mV and a range
       of 14.7 mV against 15 mV.
     - serious
     - A CTAT share in the DAC reference. The first cut runs PTAT only with a
       larger LSB (0.37 mV at tt from the trim bench on the schematic), so the range holds at the cost of a larger
       half-LSB residual at ff_hot.
     - ``trim`` at all three corners (row trim_range, LSB of each sign
       printed).
   * - DR3
     - S_rst opening one cycle before S_short closes leaves its charge on a
       floating INN, and the threshold moves 0.08 to 0.6 mV every decision.
     - fatal
     - Make before break: S_short closes one cycle before S_rst opens. Break
       before make stays when entering reset from a railed OUT.
     - ``handover`` at every corner (project row handover, flip point within
       0.05 LSB of the closed-loop null). The row runs without mismatch. One
       of four tt mismatch seeds run by hand gave 0.051 LSB, which stands in
       ``signoff/pending``.
   * - DR4
     - A PTAT LSB makes a 3 mV offset trimmed at 27 C move 0.58 mV by 85 C.
     - minor
     - The temperature-flat LSB of DR2, not in the first cut.
     - ``drift``, 8 samples at tt (stretch row drift).
   * - DR5
     - CI overruns 30 minutes at 3 minutes per calibrate run.
     - serious
     - Release at twice the start-up time, stop after the measurements, 20 ns
       maximum step, drift as a DC search, faults aimed at function_tt.
     - The CI wall time and one calibrate run at ss_cold, recorded in the
       README.
   * - DR6
     - The nominal header gives every DAC unit the same current, so the model
       sees no unit mismatch.
     - serious
     - The model's command writes a header with the mismatch sections and a
       fixed seed for its unit-array run.
     - Pending (``model``).
   * - DR7
     - A calibration fault drives the code to full scale while the gain stays
       at 20 dB, so a gain row at tt passes.
     - serious
     - function_tt reads the calibrated offset.
     - Fault ``comparator_inputs_swapped`` fails function_tt.
   * - DR8
     - S_rst's on-resistance with the INN capacitance adds a pole inside the
       unity-gain reset loop, and above 0.6 ns the phase margin at ff_hot
       drops under 45 degrees.
     - minor
     - S_rst sized for R_on times C_INN under 0.6 ns.
     - ``rstloop`` at every corner (project row reset_loop).
   * - R2.1
     - Runs without samples see only the systematic offset, so a dead search
       or two swapped DAC groups can pass every row. With groups 16 and 32
       swapped, an offset of 40 LSB trims to code 48 and leaves 8 LSB.
     - fatal
     - The op-amp's INP is a pin of its own, tied to VCM in use. In runs
       without mismatch the calibrate bench moves it by 13.5 mV (about 37 LSB
       at tt), positive at tt and ff_hot and negative at ss_cold.
     - Fault ``trim_groups_swapped`` fails function_tt (code 48, 4.10 mV at
       tt, schematic, calibrate bench on a patched copy). Before the fix the
       same patch passed at tt with 0.021 mV on code 0.
