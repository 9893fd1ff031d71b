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


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def verdict(case, name):
    return logic.judge(case, logic.read_waves(text(name), logic.schedule(case).stop))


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
        self.assertAlmostEqual(result.cycles, 132.5, delta=0.01)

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
        self.assertEqual(len(result.misses), 1)
        self.assertIn("not in normal mode with code zero", result.misses[0])

    def test_release_count(self):
        with self.assertRaises(logic.BenchError):
            verdict(RESTART, "waves_met.txt")

    def test_unreadable_waves(self):
        for name in ("waves_garbled.txt", "waves_missing_column.txt",
                     "waves_truncated.txt", "waves_empty.txt"):
            with self.subTest(name=name), self.assertRaises(logic.BenchError):
                verdict(CODE_21, name)

    def test_ngspice_error(self):
        with self.assertRaises(logic.BenchError):
            logic.check_ngspice_log(text("ngspice_error.log"))


# ----------------------------------------------------------------------------
# reset test log
# ----------------------------------------------------------------------------

class ResetLog(unittest.TestCase):

    def test_met(self):
        self.assertEqual(logic.parse_reset_log(text("reset_met.log")),
                         {"done_cycles": 134, "unknown_outputs": 0})

    def test_unknown_outputs_counted(self):
        self.assertEqual(logic.parse_reset_log(text("reset_unknown.log"))["unknown_outputs"], 3)

    def test_unreadable(self):
        for name in ("reset_no_done.log", "reset_garbled.log", "reset_missing.log"):
            with self.subTest(name=name), self.assertRaises(logic.BenchError):
                logic.parse_reset_log(text(name))


if __name__ == "__main__":
    unittest.main()
