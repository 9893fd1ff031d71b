# ============================================================================
# test_bias_loop.py -- tests of the bias loop break bench
# ============================================================================
import contextlib
import importlib.util
import io
import os
import stat
import sys
import tempfile
import textwrap
import unittest
from unittest import mock

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)),
                      "..", "benches", "bias_loop.py")
spec = importlib.util.spec_from_file_location("bias_loop", SCRIPT)
bias_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_loop)

NETLIST = textwrap.dedent("""\
    * The cells of bench biasloop
    .subckt other A B
    XMN6 A B A B sg13_hv_nmos w=1u l=1u
    .ends other
    * bias
    .subckt bias VDD VSS PBIAS PCAS PDAC
    XMP5 ND PBIAS VDD VDD sg13_hv_pmos w=1u l=2u ; 1 uA
    XMN5 ND NT VSS VSS sg13_hv_nmos w=10u l=2u
    XMN6 PDAC ND NT VSS sg13_hv_nmos
    + w=4u l=1u
    XRT NT VSS VSS rppd w=0.5u l=1180u
    XCT ND VSS cap_cmim w=18u l=18u
    .ends bias
    """)

BROKEN = [
    ".subckt bias_break VDD VSS PBIAS PCAS PDAC ND ND_GATE",
    "XMP5 ND PBIAS VDD VDD sg13_hv_pmos w=1u l=2u",
    "XMN5 ND NT VSS VSS sg13_hv_nmos w=10u l=2u",
    "XMN6 PDAC ND_GATE NT VSS sg13_hv_nmos w=4u l=1u",
    "XRT NT VSS VSS rppd w=0.5u l=1180u",
    "XCT ND VSS cap_cmim w=18u l=18u",
    ".ends bias_break",
]

LOG = textwrap.dedent("""\
    Circuit: bertrim biasloop -- ctat servo loop of the bias block
    No. of Data Rows : 501
    fcross              =  4.815714e+06
    phase_cross         =  -9.812937e+01
    pm_deg = 81.8706
    ugf_mhz = 4.81571
    Note: Simulation executed from .control section
    """)

NO_CROSSING = textwrap.dedent("""\
    Error: measure  fcross  when(WHEN) : out of interval
    Error: RHS "180 + phase_cross" invalid
    pm_deg =
    ugf_mhz =
    """)


def transform(text):
    return bias_loop.break_loop(bias_loop.extract_subcircuit(text, "bias"))


class Transform(unittest.TestCase):

    def test_small_subcircuit(self):
        self.assertEqual(transform(NETLIST), BROKEN)

    def test_lower_case(self):
        lines = transform(NETLIST.lower())
        self.assertEqual(lines[0], ".subckt bias_break vdd vss pbias pcas pdac ND ND_GATE")
        self.assertIn("xmn6 pdac ND_GATE nt vss sg13_hv_nmos w=4u l=1u", lines)

    def test_only_the_gate_moves(self):
        changed = [line for line in transform(NETLIST) if "ND_GATE" in line]
        self.assertEqual(changed, [BROKEN[0], BROKEN[3]])

    def test_no_subcircuit(self):
        text = NETLIST.replace(".subckt bias ", ".subckt biasx ")
        with self.assertRaisesRegex(bias_loop.BenchError, "no subcircuit bias"):
            transform(text)

    def test_empty_netlist(self):
        with self.assertRaises(bias_loop.BenchError):
            transform("")

    def test_no_ends(self):
        with self.assertRaisesRegex(bias_loop.BenchError, "no .ends"):
            transform(NETLIST.replace(".ends bias\n", ""))

    def test_no_follower(self):
        text = NETLIST.replace("XMN6 PDAC", "XMN7 PDAC")
        with self.assertRaisesRegex(bias_loop.BenchError, "no XMN6"):
            transform(text)

    def test_follower_twice(self):
        text = NETLIST.replace("XCT ND", "XMN6 PDAC ND NT VSS sg13_hv_nmos\nXCT ND")
        with self.assertRaisesRegex(bias_loop.BenchError, "2 times"):
            transform(text)

    def test_wrong_gate(self):
        text = NETLIST.replace("XMN6 PDAC ND NT", "XMN6 PDAC NT ND")
        with self.assertRaisesRegex(bias_loop.BenchError, "gate of XMN6 is NT"):
            transform(text)

    def test_new_node_taken(self):
        text = NETLIST.replace("XCT ND VSS", "XCT ND_GATE VSS")
        with self.assertRaisesRegex(bias_loop.BenchError, "ND_GATE already exists"):
            transform(text)

    def test_drive_already_a_port(self):
        text = NETLIST.replace("PCAS PDAC\n", "PCAS PDAC ND\n")
        with self.assertRaisesRegex(bias_loop.BenchError, "already a port"):
            transform(text)


class Figures(unittest.TestCase):

    def test_known_log(self):
        self.assertEqual(bias_loop.parse_figures(LOG),
                         {"pm_deg": 81.8706, "ugf_mhz": 4.81571})

    def test_no_crossing(self):
        with self.assertRaisesRegex(bias_loop.BenchError, "out of interval"):
            bias_loop.parse_figures(NO_CROSSING)

    def test_missing_figure(self):
        with self.assertRaisesRegex(bias_loop.BenchError, "pm_deg printed 0 times"):
            bias_loop.parse_figures(LOG.replace("pm_deg = 81.8706\n", ""))

    def test_empty_figure(self):
        with self.assertRaisesRegex(bias_loop.BenchError, "ugf_mhz is not a number"):
            bias_loop.parse_figures(LOG.replace("ugf_mhz = 4.81571", "ugf_mhz = "))

    def test_garbled_figure(self):
        for value in ("81.8x", "nan", "inf"):
            with self.subTest(value=value):
                with self.assertRaises(bias_loop.BenchError):
                    bias_loop.parse_figures(LOG.replace("81.8706", value))

    def test_figure_twice(self):
        with self.assertRaisesRegex(bias_loop.BenchError, "printed 2 times"):
            bias_loop.parse_figures(LOG + "pm_deg = 12\n")

    def test_error_line(self):
        with self.assertRaisesRegex(bias_loop.BenchError, "singular matrix"):
            bias_loop.parse_figures("Error: singular matrix\n" + LOG)


class Command(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.header = self.write("header.spice", ".param vdd=3.3\n")
        self.netlist = self.write("cells.spice", NETLIST)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def simulator(self, log, status):
        path = self.write("ngspice", f"#!{sys.executable}\n"
                          f"import sys\nprint({log!r})\nsys.exit({status})\n")
        os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
        return path

    def main(self, simulator):
        environment = {"SIGNOFF_HEADER": self.header,
                       "SIGNOFF_NETLIST": self.netlist,
                       "SIGNOFF_DIR": self.folder.name}
        output = io.StringIO()
        with mock.patch.dict(os.environ, environment), \
             mock.patch.object(bias_loop, "NGSPICE", simulator), \
             contextlib.redirect_stdout(output), \
             contextlib.redirect_stderr(io.StringIO()):
            status = bias_loop.main()
        return status, output.getvalue()

    def test_figures_printed(self):
        status, output = self.main(self.simulator(LOG, 0))
        self.assertEqual(status, 0)
        self.assertEqual(output, "pm_deg = 81.87\nugf_mhz = 4.816\n")

    def test_deck(self):
        self.main(self.simulator(LOG, 0))
        with open(os.path.join(self.folder.name, "bias_loop.sp")) as handle:
            deck = handle.read()
        self.assertIn(f".include {self.header}\n.include {self.netlist}\n", deck)
        self.assertIn("Xbias   vdd 0 pbias pcas pdac nd nd_gate  bias_break\n", deck)
        self.assertIn("Vprobe  nd      nd_gate dc 0 ac 0\n", deck)
        self.assertIn("Iprobe  0       nd      dc 0 ac 0\n", deck)
        with open(os.path.join(self.folder.name, "bias_break.spice")) as handle:
            self.assertEqual(handle.read().splitlines(), BROKEN)

    def test_simulator_fails(self):
        status, output = self.main(self.simulator(LOG, 1))
        self.assertEqual((status, output), (1, ""))

    def test_no_crossing(self):
        status, output = self.main(self.simulator(NO_CROSSING, 0))
        self.assertEqual((status, output), (1, ""))

    def test_no_follower(self):
        self.netlist = self.write("cells.spice", NETLIST.replace("XMN6 PDAC", "XMN7 PDAC"))
        status, output = self.main(self.simulator(LOG, 0))
        self.assertEqual((status, output), (1, ""))

    def test_missing_netlist(self):
        self.netlist = os.path.join(self.folder.name, "missing.spice")
        status, output = self.main(self.simulator(LOG, 0))
        self.assertEqual((status, output), (1, ""))

    def test_missing_environment(self):
        with mock.patch.dict(os.environ, {}, clear=True), \
             contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(bias_loop.main(), 1)
