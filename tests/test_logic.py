# ============================================================================
# test_logic.py -- tests of the logic bench
# ============================================================================
import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "logic")
SCRIPT = os.path.join(HERE, "..", "benches", "logic.py")
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

TYPICAL = {"gm1": 0.67e-3, "iunit": 0.18e-6, "i1max": 50e-6}
CODE_21 = logic.Case("plus_21p45", 21.45)
RESTART = logic.Case("reset_mid_search", -37.55, reset_cycle=60.5)
FULL    = logic.Case("plus_70", 70.0)
CHANGES = logic.Case("gain_change", 21.45, gain=0b00,
                     gain_changes=((60.6, 0b11), (150.6, 0b01)))
AGAIN   = logic.Case("reset_after_saturation", 70.0, reset_cycle=150.6)
SEARCH  = logic.Case("gain_in_search", 21.45,
                     gain_changes=((10.6, 0b11), (45.6, 0b00), (90.6, 0b10), (131.6, 0b00)))


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def waves(case, name):
    return logic.read_waves(text(name), logic.schedule(case).stop)


def verdict(case, name):
    return logic.judge(case, waves(case, name))


# ----------------------------------------------------------------------------
# expected codes
# ----------------------------------------------------------------------------

class ExpectedCode(unittest.TestCase):

    def expect(self, units, code):
        self.assertEqual(logic.expected_code(logic.Case("probe", units)), code)

    def test_rounding_at_half(self):
        self.expect(0.45, 0)
        self.expect(0.55, 1)
        self.expect(-0.45, 0)
        self.expect(-0.55, -1)
        self.expect(21.45, 21)
        self.expect(42.55, 43)
        self.expect(-42.45, -42)
        self.expect(-21.55, -22)

    def test_carry(self):
        self.expect(31.95, 32)
        self.expect(-14.95, -15)

    def test_saturation(self):
        self.expect(62.45, 62)
        self.expect(62.6, 63)
        self.expect(63.6, 63)
        self.expect(70, 63)
        self.expect(-62.6, -63)
        self.expect(-70, -63)

    def test_stuck_comparator_keeps_its_sign(self):
        self.assertEqual(logic.expected_code(logic.Case("low", 20.3, comparator="low")), -63)
        self.assertEqual(logic.expected_code(logic.Case("high", -20.3, comparator="high")), 63)

    def test_unknown_comparator_state(self):
        with self.assertRaises(logic.BenchError):
            logic.expected_code(logic.Case("probe", 1.0, comparator="open"))

    def test_every_listed_case(self):
        codes = {case.name: logic.expected_code(case) for case in logic.CASES}
        self.assertEqual(codes["plus_0p45"], 0)
        self.assertEqual(codes["minus_0p55"], -1)
        self.assertEqual(codes["plus_62p6"], 63)
        self.assertEqual(codes["minus_70"], -63)
        self.assertEqual(codes["reset_mid_search"], -38)


class ExpectedSaturation(unittest.TestCase):

    def flag(self, units):
        return logic.expected_saturated(logic.Case("probe", units))

    def test_rounding_up_to_full_scale_is_not_saturation(self):
        self.assertFalse(self.flag(62.6))
        self.assertFalse(self.flag(-62.6))
        self.assertFalse(self.flag(63.45))
        self.assertFalse(self.flag(0.0))

    def test_beyond_full_scale(self):
        self.assertTrue(self.flag(63.55))
        self.assertTrue(self.flag(70))
        self.assertTrue(self.flag(-70))

    def test_stuck_comparator_saturates(self):
        self.assertTrue(logic.expected_saturated(logic.Case("low", 20.3, comparator="low")))
        self.assertTrue(logic.expected_saturated(logic.Case("high", -20.3, comparator="high")))
        with self.assertRaises(logic.BenchError):
            logic.expected_saturated(logic.Case("probe", 1.0, comparator="open"))

    def test_every_listed_case(self):
        flagged = {case.name for case in logic.CASES if logic.expected_saturated(case)}
        self.assertEqual(flagged, {"plus_70", "minus_70", "comparator_low", "comparator_high",
                                   "reset_after_saturation"})


# ----------------------------------------------------------------------------
# GAIN plan
# ----------------------------------------------------------------------------

class GainPlan(unittest.TestCase):

    def test_changes_count_from_the_first_release(self):
        plan = logic.gain_plan(CHANGES)
        self.assertEqual([setting for _, setting in plan], [0b00, 0b11, 0b01])
        self.assertEqual(plan[0][0], 0.0)
        self.assertAlmostEqual(plan[1][0], 7.06e-6, delta=1e-12)
        self.assertAlmostEqual(plan[2][0], 16.06e-6, delta=1e-12)
        self.assertEqual(logic.gain_text(CHANGES), "00>11>01")
        self.assertEqual(logic.gain_text(CODE_21), "01")

    def test_sources(self):
        gain1, gain0 = logic.gain_sources(CHANGES)
        self.assertEqual(gain1, "Vgain1  gain1_src 0 dc 0 pwl(0 0 7.06e-06 0 7.061e-06 1.2"
                                " 1.606e-05 1.2 1.6061e-05 0)")
        self.assertEqual(gain0, "Vgain0  gain0_src 0 dc 0 pwl(0 0 7.06e-06 0 7.061e-06 1.2"
                                " 1.606e-05 1.2 1.6061e-05 1.2)")
        self.assertEqual(logic.gain_sources(logic.Case("probe", 1.0, gain=0b10)),
                         ["Vgain1  gain1_src 0 dc 1.2", "Vgain0  gain0_src 0 dc 0"])
        self.assertIn("Vgain1  gain1_src 0 dc 0", logic.case_parameters(CODE_21, TYPICAL))

    def test_bad_plans(self):
        for case in (logic.Case("probe", 1.0, gain=4),
                     logic.Case("probe", 1.0, gain_changes=((10, -1),)),
                     logic.Case("probe", 1.0, gain_changes=((80, 0), (40, 3)))):
            with self.subTest(case=case), self.assertRaises(logic.BenchError):
                logic.gain_plan(case)

    def test_listed_cases_change_gain_in_reset_and_search(self):
        search = (2.5, logic.SEARCH_CYCLES)
        before = [case for case in logic.CASES
                  if any(cycle < 0 for cycle, _ in case.gain_changes)]
        during = [case for case in logic.CASES
                  if sum(search[0] < cycle < search[1] for cycle, _ in case.gain_changes) > 1]
        pulse = [case for case in logic.CASES if case.reset_cycle is not None
                 and any(case.reset_cycle < cycle < case.reset_cycle + logic.LOW_CYCLES
                         for cycle, _ in case.gain_changes)]
        self.assertTrue(before and during and pulse)
        self.assertTrue(any(cycle > logic.SEARCH_CYCLES - 1
                            for case in during for cycle, _ in case.gain_changes
                            if cycle < logic.SEARCH_CYCLES))

    def test_listed_cases_hold_and_change_every_setting(self):
        steady = {case.gain for case in logic.CASES if not case.gain_changes}
        self.assertEqual(steady, {0b00, 0b01, 0b10, 0b11})
        cycles = [cycle for case in logic.CASES for cycle, _ in case.gain_changes]
        self.assertTrue(any(cycle < logic.SEARCH_CYCLES for cycle in cycles))
        self.assertTrue(any(cycle > logic.SEARCH_CYCLES + logic.HOLD_CYCLES for cycle in cycles))


# ----------------------------------------------------------------------------
# model parameters and offsets
# ----------------------------------------------------------------------------

class Model(unittest.TestCase):

    def test_defaults_of_the_opamp_module(self):
        model = logic.model_defaults(text("opamp_defaults.va"))
        self.assertEqual(model, {"gm1": 0.5e-3, "iunit": 125e-9, "i1max": 40e-6})
        self.assertAlmostEqual(logic.lsb_volts(model), 0.25e-3, delta=1e-12)

    def test_expression_is_refused(self):
        with self.assertRaises(logic.BenchError):
            logic.model_defaults(text("opamp_expression.va"))

    def test_missing_module(self):
        with self.assertRaises(logic.BenchError):
            logic.model_defaults("module bertrim_cmp(a);\nendmodule\n")

    def test_numbers(self):
        self.assertEqual(logic.verilog_a_number("0.67m"), 0.67e-3)
        self.assertEqual(logic.verilog_a_number("1G"), 1e9)
        self.assertEqual(logic.verilog_a_number("1M"), 1e6)
        self.assertEqual(logic.verilog_a_number("2.5e-3"), 2.5e-3)
        self.assertEqual(logic.verilog_a_number("-1.5"), -1.5)
        with self.assertRaises(logic.BenchError):
            logic.verilog_a_number("0.67mm")

    def test_offset_of_one_unit_is_one_lsb(self):
        self.assertAlmostEqual(logic.offset_volts(1, TYPICAL), 0.268658e-3, delta=1e-9)

    def test_offset_at_full_scale(self):
        self.assertAlmostEqual(logic.offset_volts(63, TYPICAL), 17.2249e-3, delta=1e-7)
        self.assertAlmostEqual(logic.offset_volts(-21.45, TYPICAL), -5.77418e-3, delta=1e-8)

    def test_offset_beyond_the_current_limit(self):
        with self.assertRaises(logic.BenchError):
            logic.offset_volts(300, TYPICAL)

    def test_case_parameters(self):
        lines = logic.case_parameters(logic.Case("low", 20.3, comparator="low"), TYPICAL)
        self.assertIn("cmp_vos=10", lines)
        self.assertIn("vos=0.00546", lines)
        restart = logic.schedule(RESTART)
        self.assertAlmostEqual(restart.low, 7.05e-6, delta=1e-12)
        self.assertAlmostEqual(restart.restart, 7.55e-6, delta=1e-12)
        self.assertAlmostEqual(restart.stop, 28.55e-6, delta=1e-12)


# ----------------------------------------------------------------------------
# waveforms and verdicts
# ----------------------------------------------------------------------------

class Verdict(unittest.TestCase):

    def test_met(self):
        result = verdict(CODE_21, "waves_met.txt")
        self.assertEqual(result.misses, [])
        self.assertEqual(result.code, 21)
        self.assertIs(result.saturated, False)
        self.assertAlmostEqual(result.cycles, 132.5, delta=0.01)

    def test_done_a_cycle_late(self):
        trace = waves(CODE_21, "waves_met.txt")
        for index in (6, 7):
            trace["time"][index] += logic.PERIOD
        self.assertEqual(logic.judge(CODE_21, trace).misses, ["done after 133.50 cycles, not 132.5"])

    def test_wrong_sign(self):
        result = verdict(CODE_21, "waves_wrong_sign.txt")
        self.assertEqual(result.code, -21)
        self.assertEqual(result.misses, ["ended on code -21, expected 21"])

    def test_off_by_one(self):
        result = verdict(logic.Case("plus_20p45", 20.45), "waves_met.txt")
        self.assertEqual(result.misses, ["ended on code 21, expected 20"])

    def test_late(self):
        result = verdict(CODE_21, "waves_late.txt")
        self.assertEqual(len(result.misses), 1)
        self.assertIn("more than 200", result.misses[0])

    def test_code_changed_after_done(self):
        result = verdict(CODE_21, "waves_changed.txt")
        self.assertEqual(result.misses, ["code changed after done: 20 21"])

    def test_no_done(self):
        result = verdict(CODE_21, "waves_no_done.txt")
        self.assertEqual(result.misses, ["done never asserted"])

    def test_restart(self):
        result = verdict(RESTART, "waves_restart.txt")
        self.assertEqual(result.misses, [])
        self.assertEqual(result.code, -38)
        self.assertAlmostEqual(result.cycles, 132.5, delta=0.01)

    def test_reset_ignored(self):
        result = verdict(RESTART, "waves_restart_ignored.txt")
        self.assertEqual(len(result.misses), 2)
        self.assertIn("not in normal mode with code zero", result.misses[0])
        self.assertEqual(result.misses[1], "GAIN 01 from 7.06 us: tap10 low at 2 points,"
                                           " tapb10 high at 2 points")

    def test_release_count(self):
        with self.assertRaises(logic.BenchError):
            verdict(RESTART, "waves_met.txt")

    def test_unreadable_waves(self):
        for name in ("waves_garbled.txt", "waves_missing_column.txt",
                     "waves_truncated.txt", "waves_empty.txt"):
            with self.subTest(name=name), self.assertRaises(logic.BenchError):
                verdict(CODE_21, name)

    def test_every_column_is_needed(self):
        lines = [line.split() for line in text("waves_met.txt").splitlines()]
        for column, name in enumerate(lines[0][1:], start=1):
            shortened = "\n".join(" ".join(words[:column] + words[column + 1:])
                                  for words in lines)
            with self.subTest(name=name), self.assertRaises(logic.BenchError):
                logic.read_waves(shortened, logic.schedule(CODE_21).stop)
        self.assertEqual(len(lines[0]), len(logic.SIGNALS) + 1)

    def test_ngspice_error(self):
        with self.assertRaises(logic.BenchError):
            logic.check_ngspice_log(text("ngspice_error.log"))


class Saturation(unittest.TestCase):

    def test_met(self):
        result = verdict(FULL, "waves_saturated.txt")
        self.assertEqual(result.misses, [])
        self.assertEqual(result.code, 63)
        self.assertIs(result.saturated, True)

    def test_rounded_up_to_63_must_not_flag(self):
        result = verdict(logic.Case("plus_62p6", 62.6), "waves_saturated.txt")
        self.assertEqual(result.misses, ["saturated high after done"])

    def test_missing_flag(self):
        trace = waves(FULL, "waves_saturated.txt")
        trace["saturated"] = [0.0] * len(trace["time"])
        result = logic.judge(FULL, trace)
        self.assertEqual(result.misses, ["saturated low after done"])
        self.assertIs(result.saturated, False)

    def test_flag_before_done(self):
        result = verdict(FULL, "waves_saturated_early.txt")
        self.assertEqual(result.misses, ["saturated before done"])

    def test_flag_in_reset(self):
        trace = waves(FULL, "waves_saturated.txt")
        trace["saturated"][2] = logic.DVDD
        misses = logic.judge(FULL, trace).misses
        self.assertEqual(len(misses), 2)
        self.assertIn("not in normal mode with code zero", misses[0])
        self.assertEqual(misses[1], "saturated asserted before the last release")

    def test_cleared_by_reset_after_done(self):
        result = verdict(AGAIN, "waves_reset_after_saturation.txt")
        self.assertEqual(result.misses, [])
        self.assertIs(result.saturated, True)
        self.assertAlmostEqual(result.cycles, 132.9, delta=0.01)

    def test_kept_through_reset(self):
        misses = verdict(AGAIN, "waves_saturated_kept_in_reset.txt").misses
        self.assertEqual(len(misses), 2)
        self.assertIn("not in normal mode with code zero", misses[0])
        self.assertIn("16.16 to 16.56 us", misses[0])
        self.assertEqual(misses[1], "saturated before done")

    def test_first_search_judged(self):
        trace = waves(AGAIN, "waves_reset_after_saturation.txt")
        trace["saturated"][7:10] = [0.0] * 3
        self.assertEqual(logic.judge(AGAIN, trace).misses,
                         ["first search: saturated low after done"])


class Taps(unittest.TestCase):

    def test_changes_followed(self):
        result = verdict(CHANGES, "waves_gain_change.txt")
        self.assertEqual(result.misses, [])
        self.assertEqual(result.code, 21)

    def test_taps_late(self):
        self.assertEqual(verdict(CHANGES, "waves_gain_lag.txt").misses,
                         ["GAIN 01 from 16.07 us: tap10 low at 1 points, tapb10 high at 1 points,"
                          " tap40 high at 1 points, tapb40 low at 1 points"])

    def test_complement(self):
        misses = verdict(CHANGES, "waves_tap_complement.txt").misses
        self.assertEqual(misses, ["GAIN 00 from 0.50 us: tapb10 low at 4 points",
                                  "search from 3.01 us: tapb10 low at 4 points",
                                  "GAIN 11 from 14.26 us: tapb10 low at 1 points",
                                  "GAIN 01 from 16.07 us: tapb10 high at 3 points"])

    def test_wrong_tap_at_steady_gain(self):
        trace = waves(CODE_21, "waves_met.txt")
        trace["tap20"] = list(trace["tap10"])
        self.assertEqual(logic.judge(CODE_21, trace).misses,
                         ["GAIN 01 from 0.50 us: tap20 high at 4 points",
                          "GAIN 01 from 14.26 us: tap20 high at 2 points"])

    def test_pins_against_the_plan(self):
        with self.assertRaises(logic.BenchError):
            verdict(CODE_21, "waves_gain_change.txt")
        with self.assertRaises(logic.BenchError):
            verdict(CHANGES, "waves_met.txt")

    def test_tap_on_in_the_search(self):
        self.assertEqual(verdict(CHANGES, "waves_tap_in_search.txt").misses,
                         ["search from 3.01 us: tap5 high at 3 points, tapb5 low at 3 points,"
                          " tap40 high at 1 points, tapb40 low at 1 points"])

    def test_taps_off_after_done(self):
        self.assertEqual(verdict(CODE_21, "waves_taps_off_after_done.txt").misses,
                         ["GAIN 01 from 14.26 us: tap10 low at 2 points, tapb10 high at 2 points"])

    def test_taps_off_in_reset(self):
        trace = waves(CODE_21, "waves_met.txt")
        trace["tap10"][1] = 0.0
        self.assertEqual(logic.judge(CODE_21, trace).misses,
                         ["GAIN 01 from 0.50 us: tap10 low at 1 points"])

    def test_start_of_the_run_not_judged(self):
        trace = waves(CODE_21, "waves_met.txt")
        self.assertEqual(trace["tapb10"][0], 0.0)
        self.assertEqual(logic.judge(CODE_21, trace).misses, [])

    def test_changes_in_the_search(self):
        result = verdict(SEARCH, "waves_gain_in_search.txt")
        self.assertEqual(result.misses, [])
        self.assertEqual(result.code, 21)

    def test_glitch_at_a_change_in_the_search(self):
        trace = waves(SEARCH, "waves_gain_in_search.txt")
        index = trace["time"].index(2.061e-6)
        trace["tap40"][index] = logic.DVDD
        self.assertEqual(logic.judge(SEARCH, trace).misses,
                         ["search from 1.26 us: tap40 high at 1 points"])

    def test_first_setting_after_done(self):
        trace = waves(SEARCH, "waves_gain_in_search.txt")
        after = [index for index, moment in enumerate(trace["time"]) if moment > 14.2505e-6]
        for index in after:
            trace["tap5"][index], trace["tapb5"][index] = 0.0, logic.DVDD
            trace["tap10"][index], trace["tapb10"][index] = logic.DVDD, 0.0
        self.assertEqual(logic.judge(SEARCH, trace).misses,
                         ["GAIN 00 from 14.26 us: tap5 low at 2 points, tapb5 high at 2 points,"
                          " tap10 high at 2 points, tapb10 low at 2 points"])

    def test_search_never_opened(self):
        trace = waves(CODE_21, "waves_met.txt")
        trace["norm"] = [logic.DVDD] * len(trace["time"])
        misses = logic.judge(CODE_21, trace).misses
        self.assertIn("S_norm never opened after the release at 1.00 us", misses)
        self.assertIn("GAIN 01 from 0.50 us: tap10 low at 2 points, tapb10 high at 2 points",
                      misses)

    def test_taps_follow_in_a_reset_pulse(self):
        result = verdict(RESTART, "waves_restart.txt")
        self.assertEqual(result.misses, [])
        trace = waves(RESTART, "waves_restart.txt")
        index = trace["time"].index(7.3e-6)
        trace["tap10"][index] = 0.0
        self.assertEqual(logic.judge(RESTART, trace).misses,
                         ["GAIN 01 from 7.06 us: tap10 low at 1 points"])

    def test_empty_span(self):
        trace = waves(CHANGES, "waves_gain_change.txt")
        keep = [index for index, moment in enumerate(trace["time"])
                if not 14.2505e-6 < moment < 16.06e-6]
        for name in trace:
            trace[name] = [trace[name][index] for index in keep]
        with self.assertRaises(logic.BenchError):
            logic.judge(CHANGES, trace)


# ----------------------------------------------------------------------------
# reset test log
# ----------------------------------------------------------------------------

class ResetLog(unittest.TestCase):

    def test_met(self):
        self.assertEqual(logic.parse_reset_log(text("reset_met.log")),
                         {"done_cycles": 134, "unknown_outputs": 0, "checked_bits": 2700})

    def test_unknown_outputs_counted(self):
        self.assertEqual(logic.parse_reset_log(text("reset_unknown.log"))["unknown_outputs"], 3)

    def test_unreadable(self):
        for name in ("reset_no_done.log", "reset_garbled.log", "reset_missing.log",
                     "reset_nothing_checked.log"):
            with self.subTest(name=name), self.assertRaises(logic.BenchError):
                logic.parse_reset_log(text(name))


if __name__ == "__main__":
    unittest.main()
