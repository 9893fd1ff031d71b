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
column come from the runs named there or in the datasheet, whose section 5
marks each figure as model, schematic or extraction.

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
     - ``calibrate`` with 8 samples at every corner (row offset_cal_mismatch),
       the logic bench's cases at 0.45, 0.55 and 0.95 LSB of both signs (row
       logic_bench), and the model's residual over 300 draws per corner
       (project row model_residual).
   * - DR2
     - With a PTAT LSB of 0.30 mV at 27 C, ss_cold gives 0.233 mV and a range
       of 14.7 mV against 15 mV.
     - serious
     - A CTAT share in the DAC reference (R3.1).
     - ``trim`` at all three corners (rows trim_range, trim_lsb_pos and
       trim_lsb_neg).
   * - DR3
     - S_rst opening one cycle before S_short closes leaves its charge on a
       floating INN, and the threshold moves 0.08 to 0.6 mV every decision.
     - fatal
     - Make before break: S_short closes one cycle before S_rst opens. Break
       before make stays when entering reset from a railed OUT.
     - ``handover`` at every corner (project row handover, flip point within
       0.05 LSB of the closed-loop null) and with 8 samples at tt and ss_cold
       (project row handover_mismatch, R3.5).
   * - DR4
     - A PTAT LSB makes a 3 mV offset trimmed at 27 C move 0.58 mV by 85 C.
     - minor
     - The temperature-flat LSB of DR2 (R3.1).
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
     - ``model`` prints the unit sigma of a seeded run of the 63 units (1.42
       to 1.98 %, datasheet section 8.2), and its mean unit current agrees
       with the fitted unit current within 2.5 % at every corner.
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

2. Review of the first cut
==========================

The first cut was reviewed from its netlists and from the CI run of a5b32ad.
The failing cases below were read from that run and from the device sizes,
and each was fixed at its cause. The results of the fixes are those of the CI
run named in the README, and the notes in ``doc/notes`` give the runs made
while each fix was designed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The trim LSB is PTAT: 0.30 mV at ss_cold, 0.37 mV at tt and 0.48 mV at
       ff_hot, because the input pair runs in weak inversion and PDAC copied
       the PTAT reference. The specification asks for an LSB near 0.25 mV.
     - serious
     - PDAC mirrors the sum of a PTAT share and a CTAT share (a gate-source
       voltage over rppd, held by a follower loop in the bias block), which
       gives 0.26 to 0.28 mV at the three corners and flat within 5 % from
       -40 to 125 C at tt.
     - Rows trim_lsb_pos, trim_lsb_neg and trim_range at every corner.
       The note on the PTAT DAC reference gives the LSB at -40, 27, 85 and
       125 C.
   * - R3.2
     - Sampled calibrate runs kept INP at VCM, so the search ended near codes
       0 to 8 and never met the major carry, where the step has a sigma of
       about 0.13 LSB.
     - serious
     - Every calibrate run reads the amplifier's own offset in normal mode
       before the release, then moves INP so that the total is 31.5 LSB of
       the corner, positive at tt and ff_hot and negative at ss_cold.
       offset_pre_mv is the own offset alone. No device is probed to tell a
       sample from a nominal run.
     - Row offset_cal_mismatch (8 samples at every corner, final codes in
       the README). Project row trim_carry holds the carry step to 0.5 LSB in
       8 samples at every corner, and fault ``trim_groups_swapped_carry``
       fails it.
   * - R3.3
     - Noise was measured at code 0 only, where every DAC unit is dumped to
       VSS. At full scale the units add their drain noise at the op-amp
       input.
     - minor
     - The noise bench reports the worst of codes 0, +63 and -63.
     - Row noise at every corner.
   * - R3.4
     - Start-up was shown from a 1 us ramp only, which kicks a beta
       multiplier on through its capacitances.
     - serious
     - The startup bench also ramps over 100 us and prints slow_delay_us. It
       waits for both the beta multiplier and the CTAT branch, and a loop that
       is not up ends the run without a figure.
     - Project row startup_slow at every corner.
   * - R3.5
     - The hand-over row ran without mismatch. One tt seed gave 0.0508 LSB
       from the comparator's random offset (3.5 mV sigma, divided by an
       integration gain of about 340), and a flat LSB makes it larger in LSB.
       The bench took 301 s at ss_cold in CI.
     - serious
     - The comparator pair is 64/4 um with a 2/1 um tail, its latch 8/2 um,
       and its input filters 2.4 pF (offset sigma 0.88 mV). The bench runs 6
       transients instead of 13 and starts every operating point with gmin
       stepping.
     - Project row handover_mismatch (8 samples at tt and ss_cold) and row
       handover at every corner.
   * - R3.6
     - With samples, extraction and the core's own configuration, CI was
       heading past its 30-minute aim on 8 cores and past two hours on 2.
     - serious
     - The shorter hand-over bench, faults aimed at function_tt and at the
       short trim bench, and the sum of run times recorded with each CI run.
     - The CI wall time, the sum of run times and one calibrate run at
       ss_cold, recorded in the README.
   * - R3.7
     - The CTAT branch of R3.1 is a feedback loop inside the bias block. Its
       follower and the gate of XMN5 gave 13 to 20 degrees of margin without
       compensation.
     - serious
     - cap_cmim of 0.5 pF on ND makes that node the dominant pole.
     - Project row bias_loop at every corner, from a command bench that
       breaks the loop at the gate of XMN6 in a copy of the bias netlist that
       signoff hands it.

3. Crossed corners
==================

Each block's short benches were run once outside CI at the crossed corners
that the supply, temperature and passive ranges allow, by ``make crossed``
(``crossed/crossed.toml``). The corners are ss at -40 C with passives bcs, ff
at 125 C with passives wcs, and sf and fs at -40 C and at 125 C, every one at
3.0 V and a logic supply of 1.08 V. With the first cut's PTAT reference the
trim LSB rows failed at all six (0.307 to 0.486 mV). After R3.1 every row
held at every crossed corner, and the README gives the table.

4. Review of the built specification
====================================

The built design was reviewed from its netlists, benches and the CI run of
1d56d37, with some short runs at ss_cold. The failing cases below were read
from that review, and each was fixed at its cause. The figures in the last
column come from the runs named there or in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The calibrate bench's LSB constants were stale (0.2759, 0.2756 and
       0.2685 mV against the trim bench's 0.2737, 0.2731 and 0.2667 mV), so
       every nominal run landed near 31.75 LSB and ended 0.14 to 0.27 LSB
       from the code it rounded to. The sampled runs reached the rounding
       threshold only by chance, and a run whose done came late would have
       been read in the middle of its search.
     - serious
     - The constants follow the trim bench. Each run's seed picks one of
       eight test offsets 1/8 LSB apart from 31 to 31.875 LSB, and seed 1,
       which the nominal runs also use, sits on the 31.5 LSB threshold. The
       run fails if done has not risen when the offset window opens.
     - Rows function_tt, offset_cal and offset_cal_mismatch. The README lists
       each of the 27 runs' test offset, final code and offset: they end on
       codes 31 and 32, and the nominal runs at 31.5 LSB leave 0.118 to
       0.129 mV, half an LSB as intended.
   * - R4.2
     - A search that ran out of range still asserted done, and nothing told
       the user that the offset was beyond the trim range.
     - serious
     - ``sar_cal`` asserts saturated with done when the rounding trial is
       kept at full scale.
     - Row logic_bench (cases at plus and minus 70 LSB flag, at plus and
       minus 62.6 LSB do not, a reset clears the flag) and row logic_reset
       (saturated among the 18 output bits checked for X or Z).
   * - R4.3
     - INP was a bare op-amp gate on the product's top cell. Tied to another
       common-mode point it spends trim range, and left open it leaves OUT
       undefined.
     - minor
     - The top cell ``bertrim`` ties INP to VCM inside it. The benches that
       move INP instantiate the level below, ``amplifier``.
     - Every whole-circuit bench that needs no test offset runs on
       ``bertrim`` itself (ac, loop, noise, idle, trim, startup, drift, thd).
   * - R4.4
     - VCM had no stated noise or tolerance, though both set locked rows. The
       bench's 500 ohm source adds about 3 nV/rtHz at the IN pin, and the tail
       has about 0.1 V of headroom above vdd/2 at ss_cold.
     - minor
     - The datasheet states the VCM source, its noise and its DC range
       (section 4). ``make vcm`` runs ac, noise and calibrate with VCM 50 mV
       either side of vdd/2 at tt and ss_cold.
     - ``make vcm`` (``crossed/vcm.toml``), results in the README. The
       datasheet's section 4 gives the VCM source, its noise share and its
       range.
   * - R4.5
     - At ss_cold the noise at full trim code was 12.66 nV/rtHz against
       10.99 at code 0, mostly PDAC's own noise multiplied by the 63/8 mirror
       ratio into the units.
     - minor
     - The DAC reference branch is eight times larger (diode m=64, PTAT and
       CTAT shares m=8, XRT 75 kohm), so the mirror ratio is 63/64. An RC
       filter that helped as much did not settle before the first trial
       (``doc/notes/dac-reference-noise.md``).
     - Row noise at every corner. The noise bench prints codes 0, +63 and
       -63. At ss_cold they read 10.99, 12.66 and 12.64 nV/rtHz before,
       10.99, 11.74 and 11.74 with the scaled reference, and 10.89, 11.65
       and 11.64 once the bench also kept the source noiseless
       (``doc/notes/noise-source-after-reset.md``). The README gives all
       three corners.
   * - R4.6
     - The schematic blocks had no wire loads on PDAC or on the 16 steering
       and sign lines, and no coupling from a shifter edge to PDAC.
     - minor
     - The amplifier level carries 20 fF on each steering line, 30 fF on
       PDAC, and 0.2 fF from each line to PDAC, with 1 fF from BB5, the line
       beside it. The calibrate bench prints PDAC's distance from its final
       value at the end of every reset phase.
     - The calibrate bench's pdac_error_uv, at most 48 uV at any corner or
       sample (0.03 LSB at full code), and the startup bench's
       pdac_settle_us, at most 2.29 us (datasheet section 5.4).
   * - R4.7
     - The datasheet claimed that every run sat on the major carry, did not
       say that the noise is referred to the IN pin with the source
       noiseless, gave no estimate of the decisions' noise, no power-on state
       or supply order, not the model's fixed inputs, and a gm1/(2 pi cc) row
       that did not follow from its own rows. trimdac.spice gave 16 uA full
       scale for the sign switch, and the core's pair pattern was given
       upside down. The idle bench passed a dead amplifier.
     - minor
     - Each is corrected in the datasheet and the cell. The idle bench fails
       when OUT is more than 10 mV from VCM.
     - The datasheet's sections 3, 4, 5.1, 5.4, 7, 8.2 and 10. The idle
       bench at tt (0.15 mV from VCM). The noise bench's decision_noise_uv,
       the estimate from .noise over the integration window.
   * - R4.8
     - CI took 2974 s on 8 cores, and the 27 calibrate runs took 9765 s of
       14725 s of deck time. On 2 cores the same run would pass CI's
       120-minute limit.
     - serious
     - A calibrate run spends about 80 % of its time evaluating the devices.
       It keeps the default truncation control that XSPICE's presence had cut
       by 7, and factors with KLU (``doc/notes/calibrate-run-time.md``). The
       gain rows ride on existing runs, and faults aim at rows with few runs.
     - The CI run's wall time, stage times, CPU time and sum of run times,
       and one calibrate run at ss_cold alone, recorded in the README.

5. Review of the modes plan
===========================

Sections 10 and 11 of the plan (programmable gain, high-pass corner
selection, and the drawing of the remaining blocks) were reviewed before
design work by a reader who had no part in them. Programmable gain is built.
The high-pass servo and the drawing of the remaining blocks are not built
yet, so their findings are covered only by the fixes in the plan, and the
rows that will cover them stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - An inverting integrator feeding the summing node makes the servo's DC
       loop positive, because the amplifier inverts once more. OUT and the
       servo end at opposite rails within about 3 us.
     - fatal
     - The servo is a non-inverting integrator from the op-amp's output node
       to Rs, and no form of it sends signal current into the VCM pin.
     - Not built. Pending rows hpf_servo_range and hpf_settling, and the
       pending servo fault.
   * - DR10
     - A 400 kHz corner meets the closed-loop pole at gain 40 (about
       1.45 MHz with Rs connected) and peaks 1.1 to 1.45 dB, and its lower
       -3 dB point is 29 % low at ss_cold.
     - serious
     - Corners of 25, 50 and 100 kHz only, the 400 kHz step used only while
       settling, ladder and connect switches under 1 % of their resistors.
     - Not built. Pending rows hpf_corner and hpf_peaking.
   * - DR11
     - A servo input on the OUT pin loads the sense switch with the
       integrator's current, which costs 1.8 % of gain at gain 5.
     - minor
     - The servo senses the op-amp's output node. That node (OA) is a net of
       its own in the amplifier level, beside the force switches, S_rst and
       the comparator, and the sense switches carry only the load current.
     - Not built. Pending row hpf_gain_x5.
   * - DR12
     - The areas planned for the gain string (53 rppd units and 12 gates) and
       the servo were low.
     - minor
     - The plan states 2500 um2 for the switches and string, 12000 um2 for
       the servo and about 36000 um2 for the top level.
     - Not drawn. Pending items layout_switches, layout_servo and layout_top.

6. Review of the built gain mode and of the radar-band plan
===========================================================

The built gain mode was read by a designer who had no part in it, with short
runs of edited copies of the thd and ac decks and a .noise run split by
device, and section 12 of the plan, which answers it, was then read again
before design work. The failing cases below are those of the review. The last
column names the row or run that covers each, and the figures come from the
CI run named in the README unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - With the fixed Cc of 1.64 pF the closed-loop bandwidth at gain 40 was
       1.45 MHz at ss_cold, and THD at 2 MHz and 1 Vpp -52.8 dBc at tt.
     - serious
     - Cc is six units of Cc/6. Gains 5 and 10 use all six, gain 20 three
       and gain 40 two, and every tap off (the search) leaves all six in
       (R5.1).
     - Rows bandwidth_x20 and bandwidth_x40 (raised to 4 MHz),
       phase_margin_x5 to phase_margin_x40, thd_x5 and thd_x40. thd_x40 is
       not met and stands in ``signoff/pending`` with three attempts
       (``doc/notes/amp-thd-gain40.md``).
   * - DR14
     - The Kelvin sense switch left about 270 ohm outside the loop, and the
       gain into 10 kohm fell by 0.25 dB at gain 5 and 0.36 dB at gain 40.
     - serious
     - Sense switches of 22/0.45 um NMOS and 110/0.45 um PMOS, about
       100 ohm (R5.4).
     - Rows gain_x5_load to gain_x40_load (20 kohm and 2 pF to vdd/2) at
       every corner. The ac bench prints the output resistance and the gain
       into 10 kohm at every gain.
   * - DR15
     - The mirror load's flicker noise gave 57 of the 60 nV/rtHz at 10 kHz
       at tt.
     - serious
     - Load 8/6 um at the same current, XM6 at the load's Vgs (R5.2).
     - Row noise_10k (25 nV/rtHz at gain 10, worst of codes 0 and +-63) at
       every corner, and the 1 MHz noise rows.
   * - DR16
     - A GAIN change during the search reached the taps, and the gain-5
       offset row could pass with GAIN never switched.
     - minor
     - Every tap is off from the release to done. The calibrate bench stops
       unless the gain read at gain 5 lies in its row's window, and the
       GAIN-change bench checks each settled gain and a change from the rail
       (R5.3, R5.5).
     - Row offset_cal_gain_change (calgain bench, GAIN at 01, 11 and 01
       during the search) at every corner. Logic-bench cases
       taps_in_reset, gain_in_search and gain_in_reset_pulse, and the reset
       test's GAIN changes in reset, in the search and after done.
   * - DR17
     - A wider load (16/4 um) with XM6 at its density would raise TRIMA's
       capacitance to about 1.6 pF and leave the reset follower 10 to 25
       degrees of margin.
     - serious
     - The load keeps its width and takes a longer L. reset_loop is judged
       with every tap off and all of Cc, the state of the search.
     - Row reset_loop at every corner.
   * - DR18
     - The loop itself leaves about 145 ohm at the tap at gain 40, so no
       sense switch reaches 100 ohm at OUT there.
     - serious
     - Sense switches of about 100 ohm and gain rows into 20 kohm. A
       cascoded first stage, which would reach 10 kohm, is not part of this
       design.
     - As DR14.
   * - DR20
     - On the slower of two machines the 27 calibrate runs alone took
       115 minutes of CPU, over CI's 100-minute cap.
     - serious
     - Faults at the shortest row that still catches them, the listed misses
       at one logic run, a hand-over bisection that stops at 1/64 LSB and
       reports the upper end of its interval, and a looser relative
       tolerance in the benches whose figures stayed the same at every
       corner (R5.6).
     - The README's run times: CPU time of CI, the time of each stage, and
       one calibrate run at tt alone on the same machine.

7. Repairs of the radar-band gain mode
======================================

The repairs below carry out section 12 of the plan. Each names the runs that
show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - DR13.
     - serious
     - Six Cc units, two fixed on NZ, one behind an NMOS switch on TB40 and
       three behind two in series on TB20 and TB40, so every control comes
       from the tap shifters and every tap off puts all six in. An open
       part's plate is held at a replica of TRIMA's level through a
       0.3/20 um switch. The second stage runs 900 uA with XM6 at 24/1 um,
       and a PMOS cascode on a bias of its own (PC7, 1 pF to VDD) keeps OUT
       off PBIAS. The core is redrawn.
     - SIGNOFF PASS of ``signoff/core.toml`` (DRC, LVS, extraction,
       core_gbw at every corner, both layout faults caught), the bandwidth,
       phase-margin and THD rows. The GAIN-change bench prints the order of
       part A's control against the taps (``doc/notes/amp-cc-control-order.md``):
       a part comes out after the higher gain's tap has closed, but goes in
       at the same edge as the lower gain's tap, 0.8 ns late at tt.
   * - R5.2
     - DR15, DR17.
     - serious
     - Load 8/6 um. TRIMA rises by about 0.48 V at tt, inside the trim
       units' headroom.
     - Row noise_10k, reset_loop, and the trim rows at every corner. ``make
       crossed`` on the tree of 9f7785d reran the trim range at the six
       crossed corners at 3.0 V: at least 15.75 mV (ff_hot_wcs), SIGNOFF
       PASS.
   * - R5.3
     - DR16.
     - minor
     - ``mode_ctrl`` gates the decoded taps with S_norm, a register that is
       open from the clock edge after the release to done.
     - Row logic_bench (cases above) and logic_reset, row
       offset_cal_gain_change.
   * - R5.4
     - DR14, DR18.
     - serious
     - Sense switches of about 100 ohm. Their capacitance sits on the
       phase-margin rows, which hold at every gain.
     - Rows gain_x5_load to gain_x40_load. The datasheet gives the output
       resistance at every gain and the gain into 10 kohm.
   * - R5.5
     - DR16.
     - minor
     - The calibrate bench stops unless gain_cal_x5_db lies within 13.779
       to 14.179 dB. The GAIN-change bench checks every settled gain against
       its row's window and adds a change from OUT at the low rail.
     - Rows offset_cal_x5, offset_cal_x5_mismatch and gain_change. The
       gain-10 tap fault stays aimed at gain_x10, because the GAIN-change
       bench stops with an error and leaves no figure
       (``doc/notes/ci-fault-aims.md``).
   * - R5.6
     - DR20.
     - serious
     - As DR20. The relative tolerance is 1e-3 in the calibrate and calgain
       benches and 3e-3 in the hand-over and idle benches, each after the
       same figures at 1e-4 at every corner. 3e-3 lost the time step in one
       calibrate sample at tt, and 1e-2 in the nominal run.
     - The README's run times. CI's CPU time stays at about twice the aim
       and is listed in ``signoff/pending`` with the attempts of
       ``doc/notes/ci-cpu-time.md``.
