# ============================================================================
# test_model_fit.py -- tests of the model bench's fits and statistics
# ============================================================================
import importlib.util
import math
import os
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
CASES = os.path.join(HERE, "cases", "model")


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(BENCHES, name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fit = load("model_fit")
bench = load("model")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# typical fitted op-amp, near the tt figures
PARAMS = {"gm1": 0.62e-3, "r1": 250e3, "c1": 0.55e-12, "cc": 1.64e-12, "rz": 2.1e3,
          "gm2": 1.7e-3, "r2": 65e3, "cout": 0.15e-12}
LOAD_G, LOAD_C = 1 / 22e3, 2e-12
FREQ = np.logspace(2, 9, 701)


def synthetic_open_loop(params, freq=FREQ):
    """Node voltages and output current of the model equations for vd = 1."""
    s = 2j * np.pi * freq
    # feedback network and Cload, and the comparator's input filter in series
    load = LOAD_G + s * LOAD_C + 1 / (10e3 + 1 / (s * 2.4e-12))
    vo = fit.opamp_gain(freq, params, load)
    miller = fit.miller_admittance(s, params["cc"], params["rz"])
    # second-stage node equation solved for v1
    v1 = -vo * (1 / params["r2"] + s * params["cout"] + miller + load) / (params["gm2"] - miller)
    return np.ones_like(s), v1, vo, vo * load


# ----------------------------------------------------------------------------
# simulator output
# ----------------------------------------------------------------------------

class Tables(unittest.TestCase):

    def test_complex_vectors(self):
        scale, (first, second) = fit.read_table(case("ac_two_vectors.dat"), 2, True)
        self.assertEqual(len(scale), 3)
        self.assertAlmostEqual(scale[1], 1258.9254118)
        self.assertAlmostEqual(first[0], 4296.795127 - 327.51796802j)
        self.assertEqual(second[2], 1 + 0j)

    def test_real_vectors(self):
        text = "0 1.65 0 1.2\n1e-9 1.64 1e-9 1.1\n2e-9 1.63 2e-9 1.0\n"
        scale, (out, bus) = fit.read_table(text, 2, False)
        self.assertEqual(list(scale), [0, 1e-9, 2e-9])
        self.assertEqual(list(out), [1.65, 1.64, 1.63])
        self.assertEqual(list(bus), [1.2, 1.1, 1.0])

    def test_garbled_number(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(case("ac_garbled.dat"), 2, True)

    def test_short_row(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(case("ac_short_row.dat"), 2, True)

    def test_scales_differ(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(case("ac_two_scales.dat"), 2, True)

    def test_empty(self):
        with self.assertRaises(fit.FitError):
            fit.read_table("", 1, True)

    def test_wrong_vector_count(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(case("ac_two_vectors.dat"), 1, True)

    def test_scale_falls(self):
        text = "2 1 0\n1 1 0\n"
        with self.assertRaises(fit.FitError):
            fit.read_table(text, 1, True)

    def test_not_finite(self):
        text = "1 1 0\n2 nan 0\n"
        with self.assertRaises(fit.FitError):
            fit.read_table(text, 1, True)


class Figures(unittest.TestCase):

    NAMES = ("residual_mv", "gain", "done_us", "done_level", "code")

    def test_draw_log(self):
        found = fit.parse_figures(case("draw.log"), self.NAMES)
        self.assertEqual(found["code"], 11)
        self.assertAlmostEqual(found["gain"], -9.97218)
        self.assertAlmostEqual(found["done_us"], 14.2532)

    def test_search_not_done(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures(case("draw_not_done.log"), self.NAMES)

    def test_missing(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures(case("draw.log"), ("residual_mv", "offset_mv"))

    def test_printed_twice(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures(case("draw.log") + "gain = -10\n", ("gain",))

    def test_unit_currents(self):
        found = fit.parse_figures(case("units.log"), ("i(vu_xc5_01)", "i(vu_xch)"))
        self.assertAlmostEqual(found["i(vu_xch)"], 8.5511e-08)

    def test_not_a_number(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures("gain = -9.9x\n", ("gain",))


# ----------------------------------------------------------------------------
# frequency response
# ----------------------------------------------------------------------------

class Response(unittest.TestCase):

    def test_one_pole_bandwidth(self):
        pole = 5.8e6
        response = -10 / (1 + 1j * FREQ / pole)
        expected = pole * math.sqrt(10 ** 0.3 - 1)
        self.assertAlmostEqual(fit.bandwidth_3db(FREQ, response) / expected, 1, delta=1e-3)

    def test_bandwidth_scales_with_the_pole(self):
        low = fit.bandwidth_3db(FREQ, 1 / (1 + 1j * FREQ / 2e6))
        high = fit.bandwidth_3db(FREQ, 1 / (1 + 1j * FREQ / 4e6))
        self.assertAlmostEqual(high / low, 2, delta=2e-3)

    def test_two_pole_unity_gain(self):
        gain, pole1, pole2 = 1e4, 1e3, 100e6
        response = gain / ((1 + 1j * FREQ / pole1) * (1 + 1j * FREQ / pole2))
        # |A| = 1 solves a quadratic in f squared
        a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
        expected = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
        self.assertAlmostEqual(fit.unity_gain_frequency(FREQ, response) / expected, 1, delta=1e-3)

    def test_first_falling_edge(self):
        # falls through -3 dB at 1 MHz, comes back above it, falls again at 10 MHz
        freq = np.array([1e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7])
        level = np.array([0.0, -1.0, -3.0, -5.0, 0.0, -3.0, -6.0])
        response = 10 ** (level / 20)
        found = fit.bandwidth_3db(freq, response)
        self.assertAlmostEqual(found / 1e6, 1, delta=1e-9)

    def test_peaking_before_the_edge(self):
        freq = np.array([1e5, 1e6, 2e6, 4e6, 8e6])
        level = np.array([0.0, 2.0, 1.0, -1.0, -5.0])
        found = fit.bandwidth_3db(freq, 10 ** (level / 20))
        self.assertGreater(found, 4e6)
        self.assertLess(found, 8e6)

    def test_never_falls(self):
        with self.assertRaises(fit.FitError):
            fit.bandwidth_3db(FREQ, np.ones_like(FREQ))

    def test_starts_below_unity(self):
        with self.assertRaises(fit.FitError):
            fit.unity_gain_frequency(FREQ, 0.5 / (1 + 1j * FREQ / 1e6))

    def test_bandwidth_error_both_ways(self):
        self.assertAlmostEqual(fit.bw_error_pct(5.5e6, 5.0e6), 10.0)
        self.assertAlmostEqual(fit.bw_error_pct(4.5e6, 5.0e6), 10.0)
        self.assertAlmostEqual(fit.bw_error_pct(5.0e6, 4.5e6), 100 * 0.5 / 4.5)

    def test_bandwidth_error_needs_a_bandwidth(self):
        with self.assertRaises(fit.FitError):
            fit.bw_error_pct(5e6, 0.0)


# ----------------------------------------------------------------------------
# op-amp fit
# ----------------------------------------------------------------------------

class OpampFit(unittest.TestCase):

    def test_recovers_every_parameter(self):
        vd, v1, vo, io = synthetic_open_loop(PARAMS)
        found = fit.fit_opamp(FREQ, vd, v1, vo, io, PARAMS["cc"], PARAMS["rz"], 100e6)
        for name, value in PARAMS.items():
            self.assertAlmostEqual(found[name] / value, 1, delta=1e-6, msg=name)

    def test_input_scales_gm1_alone(self):
        # the same node voltages for half the input need twice the gm1
        vd, v1, vo, io = synthetic_open_loop(PARAMS)
        found = fit.fit_opamp(FREQ, vd / 2, v1, vo, io, PARAMS["cc"], PARAMS["rz"], 100e6)
        self.assertAlmostEqual(found["gm1"] / PARAMS["gm1"], 2, delta=1e-6)
        self.assertAlmostEqual(found["gm2"] / PARAMS["gm2"], 1, delta=1e-6)

    def test_negative_output_capacitance_is_dropped(self):
        vd, v1, vo, io = synthetic_open_loop(dict(PARAMS, cout=-0.1e-12))
        found = fit.fit_opamp(FREQ, vd, v1, vo, io, PARAMS["cc"], PARAMS["rz"], 100e6)
        self.assertEqual(found["cout"], 0.0)
        self.assertAlmostEqual(found["gm1"] / PARAMS["gm1"], 1, delta=1e-6)

    def test_reversed_output_current_fails(self):
        vd, v1, vo, io = synthetic_open_loop(PARAMS)
        with self.assertRaises(fit.FitError):
            fit.fit_opamp(FREQ, vd, v1, vo, -io, PARAMS["cc"], PARAMS["rz"], 100e6)

    def test_too_few_frequencies(self):
        vd, v1, vo, io = synthetic_open_loop(PARAMS)
        with self.assertRaises(fit.FitError):
            fit.fit_opamp(FREQ, vd, v1, vo, io, PARAMS["cc"], PARAMS["rz"], 105.0)

    def test_no_miller_capacitor(self):
        vd, v1, vo, io = synthetic_open_loop(PARAMS)
        with self.assertRaises(fit.FitError):
            fit.fit_opamp(FREQ, vd, v1, vo, io, 0.0, PARAMS["rz"], 100e6)

    def test_dc_gain(self):
        expected = PARAMS["gm1"] * PARAMS["r1"] * PARAMS["gm2"] / (1 / PARAMS["r2"] + LOAD_G)
        gain = fit.opamp_gain(np.array([1e-3]), PARAMS, LOAD_G)[0]
        self.assertAlmostEqual(gain.real / expected, 1, delta=1e-6)

    def test_gain_bandwidth(self):
        # between the poles the gain falls as gm1 / (2 pi f cc), less the share
        # of the Miller current that the conductances at both nodes take
        omega = 2 * np.pi * 1e6
        g1, g2 = 1 / PARAMS["r1"], 1 / PARAMS["r2"] + LOAD_G
        slope = PARAMS["cc"] * (PARAMS["gm2"] + g1 + g2) + PARAMS["c1"] * g2 + (PARAMS["cout"] + LOAD_C) * g1
        expected = PARAMS["gm1"] * PARAMS["gm2"] / (omega * slope)
        gain = abs(fit.opamp_gain(np.array([1e6]), PARAMS, LOAD_G + 1j * omega * LOAD_C)[0])
        self.assertAlmostEqual(gain / expected, 1, delta=0.005)

    def test_poles_without_nulling_resistor(self):
        # with rz = 0 the denominator is a quadratic in s
        params = dict(PARAMS, rz=0.0)
        poles = fit.opamp_poles(params, LOAD_G, LOAD_C)
        g1, g2 = 1 / params["r1"], 1 / params["r2"] + LOAD_G
        c1, cc, c2 = params["c1"], params["cc"], params["cout"] + LOAD_C
        a = c1 * cc + c1 * c2 + cc * c2
        b = cc * (params["gm2"] + g1 + g2) + c1 * g2 + c2 * g1
        c = g1 * g2
        root = math.sqrt(b * b - 4 * a * c)
        expected = sorted([(b - root) / (2 * a) / (2 * np.pi), (b + root) / (2 * a) / (2 * np.pi)])
        self.assertEqual(len(poles), 2)
        self.assertAlmostEqual(poles[0] / expected[0], 1, delta=1e-6)
        self.assertAlmostEqual(poles[1] / expected[1], 1, delta=1e-6)
        # and the two are split by the Miller capacitor
        self.assertLess(poles[0], 20e3)
        self.assertGreater(poles[1], 50e6)

    def test_poles_are_where_the_gain_blows_up(self):
        poles = fit.opamp_poles(PARAMS, LOAD_G, LOAD_C)
        self.assertEqual(len(poles), 3)
        self.assertEqual(poles, sorted(poles))
        # just off a real dominant pole the gain is far above its DC value
        near = fit.opamp_gain(np.array([poles[0] * 1j * 1.000001]), PARAMS,
                              LOAD_G - 2 * np.pi * poles[0] * LOAD_C)
        self.assertGreater(abs(near[0]), 1e4 * abs(fit.opamp_gain(np.array([1e-3]), PARAMS, LOAD_G)[0]))


# ----------------------------------------------------------------------------
# trim DAC
# ----------------------------------------------------------------------------

def follower_offsets(lsb_pos, lsb_neg, errors, zero=0.015):
    offsets = {0: zero, 63: zero - 63 * lsb_pos, -63: zero + 63 * lsb_neg,
               "half": zero - 0.5 * lsb_pos * (1 + errors["eh"])}
    for k in (5, 4, 3, 2, 1, 0):
        offsets[2 ** k] = zero - 2 ** k * lsb_pos * (1 + errors[f"e{k}"])
    return offsets


ERRORS = {"e5": -0.002, "e4": 0.001, "e3": 0.004, "e2": -0.003, "e1": 0.0, "e0": 0.01, "eh": -0.02}


class Trim(unittest.TestCase):

    def test_weights(self):
        lsb_pos, lsb_neg, errors = fit.trim_weights(follower_offsets(0.2737, 0.2699, ERRORS))
        self.assertAlmostEqual(lsb_pos, 0.2737)
        self.assertAlmostEqual(lsb_neg, 0.2699)
        for name, value in ERRORS.items():
            self.assertAlmostEqual(errors[name], value, places=9, msg=name)

    def test_reversed_sign(self):
        offsets = follower_offsets(0.27, 0.27, ERRORS)
        offsets[63], offsets[-63] = offsets[-63], offsets[63]
        with self.assertRaises(fit.FitError):
            fit.trim_weights(offsets)

    def test_missing_code(self):
        offsets = follower_offsets(0.27, 0.27, ERRORS)
        del offsets[16]
        with self.assertRaises(fit.FitError):
            fit.trim_weights(offsets)

    def test_dead_group(self):
        offsets = follower_offsets(0.27, 0.27, dict(ERRORS, e3=-1.0))
        with self.assertRaises(fit.FitError):
            fit.trim_weights(offsets)

    def test_unit_spread(self):
        currents = [0.17e-6 * (1 + x) for x in (-0.02, 0.0, 0.02, -0.01, 0.01, 0.0, 0.03, -0.03)]
        expected = np.std([-0.02, 0.0, 0.02, -0.01, 0.01, 0.0, 0.03, -0.03], ddof=1)
        self.assertAlmostEqual(fit.unit_spread(currents), expected, places=9)

    def test_unit_spread_needs_positive_currents(self):
        with self.assertRaises(fit.FitError):
            fit.unit_spread([-0.17e-6] * 10)
        with self.assertRaises(fit.FitError):
            fit.unit_spread([0.17e-6] * 9 + [float("nan")])
        with self.assertRaises(fit.FitError):
            fit.unit_spread([0.17e-6] * 4)


# ----------------------------------------------------------------------------
# draws and residuals
# ----------------------------------------------------------------------------

class Draws(unittest.TestCase):

    def test_fixed_seed(self):
        first = fit.draw_trims(np.random.default_rng(7), 5, 0.02, ERRORS, 0.27e-3, 0.9e-3)
        second = fit.draw_trims(np.random.default_rng(7), 5, 0.02, ERRORS, 0.27e-3, 0.9e-3)
        self.assertEqual(first, second)

    def test_no_mismatch_keeps_the_corner(self):
        draws = fit.draw_trims(np.random.default_rng(1), 3, 0.0, ERRORS, 0.27e-3, 0.0)
        for draw in draws:
            for name, value in ERRORS.items():
                self.assertAlmostEqual(draw[name], value, places=12)
            self.assertEqual(draw["cmp_vos"], 0.0)

    def test_spreads(self):
        draws = fit.draw_trims(np.random.default_rng(3), 4000, 0.02, dict.fromkeys(ERRORS, 0.0),
                               0.27e-3, 0.9e-3)
        group5 = np.std([draw["e5"] for draw in draws])
        group0 = np.std([draw["e0"] for draw in draws])
        half = np.std([draw["eh"] for draw in draws])
        self.assertAlmostEqual(group5 / (0.02 / math.sqrt(32)), 1, delta=0.08)
        self.assertAlmostEqual(group0 / 0.02, 1, delta=0.08)
        self.assertAlmostEqual(half / (0.02 / math.sqrt(2)), 1, delta=0.08)
        self.assertAlmostEqual(np.std([draw["cmp_vos"] for draw in draws]) / 0.9e-3, 1, delta=0.08)

    def test_offsets_cover_both_signs_of_the_range(self):
        draws = fit.draw_trims(np.random.default_rng(5), 2000, 0.02, ERRORS, 0.27e-3, 0.9e-3)
        offsets = np.array([draw["vos"] for draw in draws]) / 0.27e-3
        self.assertLessEqual(np.max(np.abs(offsets)), 62.5)
        self.assertGreater(np.max(offsets), 60)
        self.assertLess(np.min(offsets), -60)
        near_carry = np.count_nonzero((np.abs(offsets) > 31) & (np.abs(offsets) < 33))
        self.assertGreater(near_carry, 40)


class Residuals(unittest.TestCase):

    def test_worst_in_either_order(self):
        self.assertEqual(fit.residual_statistics([0.1, -0.3, 0.2])[0], 0.3)
        self.assertEqual(fit.residual_statistics([0.2, 0.1, -0.3])[0], 0.3)
        self.assertEqual(fit.residual_statistics([0.3, -0.1])[0], 0.3)
        self.assertEqual(fit.residual_statistics([-0.1, 0.3])[0], 0.3)

    def test_sigma(self):
        self.assertAlmostEqual(fit.residual_statistics([-0.1, 0.1])[1], math.sqrt(0.02))

    def test_garbled_residuals(self):
        with self.assertRaises(fit.FitError):
            fit.residual_statistics([0.1])
        with self.assertRaises(fit.FitError):
            fit.residual_statistics([0.1, float("nan")])
        with self.assertRaises(ValueError):
            fit.residual_statistics([0.1, "done"])

    def test_histogram(self):
        rows = fit.histogram([-0.05, 0.01, 0.015, 0.4], 0.02, 0.1)
        self.assertEqual(sum(count for _, _, count in rows), 4)
        self.assertAlmostEqual(rows[0][0], -0.4)
        self.assertAlmostEqual(rows[-1][1], 0.4)
        counts = {round(low, 3): count for low, _, count in rows}
        self.assertEqual(counts[0.0], 2)
        self.assertEqual(counts[-0.06], 1)
        self.assertEqual(counts[0.38], 1)

    def test_histogram_least_span(self):
        rows = fit.histogram([0.01, -0.01], 0.02, 0.4)
        self.assertEqual(len(rows), 40)

    def test_histogram_garbled(self):
        with self.assertRaises(fit.FitError):
            fit.histogram([], 0.02, 0.4)
        with self.assertRaises(fit.FitError):
            fit.histogram([0.1], 0.0, 0.4)
        with self.assertRaises(fit.FitError):
            fit.histogram([float("inf")], 0.02, 0.4)


# ----------------------------------------------------------------------------
# netlist copies of the bench
# ----------------------------------------------------------------------------

class Netlists(unittest.TestCase):

    def test_probe_top(self):
        lines = bench.probe_top(case("top.spice"))
        self.assertEqual(lines[0], ".subckt amplifier_probe VDD VSS VCM INP IN OUT B5 BB5 INN INNC OA OAC")
        self.assertEqual(lines[1], "Xcore VDD VSS INP INNC OAC PBIAS PCAS PDAC B5 BB5 core")
        self.assertIn("Xsw VDD VSS IN OUT OA INN VCM switches", lines)
        self.assertEqual(lines[-1], ".ends amplifier_probe")

    def test_probe_top_needs_the_core_nodes(self):
        text = case("top.spice").replace("VDD VSS INP INN OA PBIAS", "VDD VSS INP OA INN PBIAS")
        with self.assertRaises(bench.BenchError):
            bench.probe_top(text)

    def test_probe_top_needs_one_core(self):
        with self.assertRaises(bench.BenchError):
            bench.probe_top(case("top.spice").replace("Xcore", "Xamp"))

    def test_probe_top_needs_the_amplifier(self):
        with self.assertRaises(bench.BenchError):
            bench.probe_top(case("top.spice").replace("amplifier", "bertrim"))

    def test_probe_fixture(self):
        lines = bench.probe_fixture(case("fixture.spice"), "/project/benches")
        includes = [line for line in lines if line.lower().startswith(".include")]
        self.assertEqual(includes, [".include /project/benches/sources.spice"])
        self.assertEqual(lines[-1], "Xdut vdd 0 vcm inp in out trim5 trimb5 inn innc oa oac amplifier_probe")

    def test_probe_fixture_needs_the_amplifier(self):
        with self.assertRaises(bench.BenchError):
            bench.probe_fixture(case("fixture.spice").replace("+       amplifier", "+       bertrim"))

    def test_unit_array(self):
        lines, units = bench.unit_array(case("trimdac.spice").replace(
            ".ends trimdac", "\n".join(f"XC9_{i:02d} G9 PCAS s9 VDD sg13_hv_pmos w=1u l=0.5u"
                                       for i in range(40)) + "\n.ends trimdac"))
        self.assertIn("XC1_01 u_XC1_01 PCAS s1_01 VDD sg13_hv_pmos w=1u l=0.5u", lines)
        self.assertIn("Vu_XC1_01 u_XC1_01 load dc 0", lines)
        self.assertIn("XPH_2 h2 PDAC h1 VDD sg13_hv_pmos w=1u l=4u", lines)
        self.assertFalse(any(line.startswith("XS1") or line.startswith("XSA") for line in lines))
        self.assertIn(("XCH", "GH"), units)
        self.assertIn(("XC1_02", "G1"), units)

    def test_unit_array_needs_the_half_cell(self):
        with self.assertRaises(bench.BenchError):
            bench.unit_array(case("trimdac.spice"))

    def test_miller_devices(self):
        capacitors, resistor = bench.miller_devices(case("core_extracted.spice"))
        self.assertEqual(len(capacitors), 6)
        self.assertEqual(capacitors[0], ["cap_cmim", "l=13.4u", "w=13.4u"])
        self.assertEqual(resistor, ["rppd", "l=8u", "w=1u", "b=0"])

    def test_miller_devices_missing_unit(self):
        text = case("core_extracted.spice").replace("X24 xopamp_nb OUT cap_cmim l=13.4u w=13.4u\n", "")
        with self.assertRaises(bench.BenchError):
            bench.miller_devices(text)

    def test_miller_devices_unique(self):
        text = case("core_extracted.spice").replace(
            "Cw0 B0 B1", "X20 a OUT cap_cmim l=1u w=1u\nCw0 B0 B1")
        with self.assertRaises(bench.BenchError):
            bench.miller_devices(text)

    def test_mismatch_header(self):
        kit = os.path.join(CASES, "kit")
        header = "\n".join(["* tt",
                            f".lib {kit}/cornerMOShv.lib mos_tt",
                            f".lib {kit}/cornerDIO.lib dio_tt",
                            ".option seed=1 method=gear reltol=1e-4",
                            ".temp 27"])
        lines = bench.mismatch_header(header, 5).splitlines()
        self.assertEqual(lines[1], f".lib {kit}/cornerMOShv.lib mos_tt_mismatch")
        self.assertEqual(lines[2], f".lib {kit}/cornerDIO.lib dio_tt")
        self.assertEqual(lines[3], ".option seed=5 method=gear reltol=1e-4")

    def test_mismatch_header_without_a_seed(self):
        kit = os.path.join(CASES, "kit")
        with self.assertRaises(bench.BenchError):
            bench.mismatch_header(f".lib {kit}/cornerMOShv.lib mos_tt\n", 5)

    def test_fill_leaves_nothing_unset(self):
        with self.assertRaises(bench.BenchError):
            bench.fill("model_units.sp", {"HEADER": "h", "NETLIST": "n"})


if __name__ == "__main__":
    unittest.main()
