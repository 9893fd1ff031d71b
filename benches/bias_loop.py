#!/usr/bin/env python3
# ============================================================================
# bias_loop.py -- CTAT servo loop of the bias block by Tian's method
# ============================================================================
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_text import SpiceTextError, extract_subcircuit  # noqa: E402
import spice_text  # noqa: E402

SUBCIRCUIT = "bias"
BROKEN     = "bias_break"
FOLLOWER   = "XMN6"
DRIVE      = "ND"
GATE       = "ND_GATE"
FIGURES    = ("pm_deg", "ugf_mhz")
NGSPICE    = "ngspice"


BenchError = SpiceTextError


# ----------------------------------------------------------------------------
# netlist copy with the loop broken
# ----------------------------------------------------------------------------

def break_loop(body):
    header = body[0].split()
    ports = [port.upper() for port in header[2:]]
    if DRIVE in ports:
        raise BenchError(f"{DRIVE} is already a port of {SUBCIRCUIT}")
    nodes = {word.upper() for line in body for word in line.split()}
    if GATE in nodes:
        raise BenchError(f"node {GATE} already exists in {SUBCIRCUIT}")

    followers = [index for index, line in enumerate(body)
                 if line.split()[0].upper() == FOLLOWER]
    if not followers:
        raise BenchError(f"no {FOLLOWER} in subcircuit {SUBCIRCUIT}")
    if len(followers) > 1:
        raise BenchError(f"{FOLLOWER} appears {len(followers)} times in {SUBCIRCUIT}")
    index = followers[0]
    words = body[index].split()
    if len(words) < 5:
        raise BenchError(f"{FOLLOWER} has fewer than four nodes")
    if words[2].upper() != DRIVE:
        raise BenchError(f"gate of {FOLLOWER} is {words[2]}, not {DRIVE}")

    # drain, gate, source, bulk: only the gate moves
    words[2] = GATE
    copy = [" ".join([".subckt", BROKEN] + header[2:] + [DRIVE, GATE])]
    copy += body[1:index] + [" ".join(words)] + body[index + 1:-1]
    copy.append(f".ends {BROKEN}")
    return copy


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def deck_text(header_path, netlist_path, copy_path):
    return f"""bertrim biasloop -- CTAT servo loop of the bias block
.include {header_path}
.include {netlist_path}
.include {copy_path}

Vvdd    vdd     0       dc {{vdd}}
Xbias   vdd 0 pbias pcas pdac nd nd_gate  {BROKEN}

* probe, XMN6 gate on nd_gate
Vprobe  nd      nd_gate dc 0 ac 0
Iprobe  0       nd      dc 0 ac 0

.control
set num_threads=1
save nd vprobe#branch
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 50 1 10G
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 50 1 10G

* Tian's return ratio from the voltage run (ac1) and the current run (ac2)
let loopgain = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(nd)-ac1.v(nd)*ac2.i(vprobe))+ac1.v(nd)+ac2.i(vprobe)))
let loopdb = db(loopgain)
let loopphase = 180/pi*cph(loopgain)
meas ac fcross when loopdb=0 fall=1
meas ac phase_cross find loopphase at=fcross
let pm_deg = 180 + phase_cross
let ugf_mhz = fcross/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
"""


# ----------------------------------------------------------------------------
# figures from the log
# ----------------------------------------------------------------------------

def parse_figures(log):
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError("ngspice reported: " + errors[0])
    return spice_text.parse_figures(log, FIGURES)


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

def run(header_path, netlist_path, folder):
    with open(netlist_path) as handle:
        body = extract_subcircuit(handle.read(), SUBCIRCUIT)
    copy_path = os.path.join(folder, f"{BROKEN}.spice")
    deck_path = os.path.join(folder, "bias_loop.sp")
    log_path = os.path.join(folder, "bias_loop.log")
    with open(copy_path, "w") as handle:
        handle.write("\n".join(break_loop(body)) + "\n")
    with open(deck_path, "w") as handle:
        handle.write(deck_text(os.path.abspath(header_path),
                               os.path.abspath(netlist_path),
                               os.path.abspath(copy_path)))

    # ngspice writes to a log of its own, because signoff would read every
    # "name = value" line on stdout as a figure
    with open(log_path, "w") as handle:
        result = subprocess.run([NGSPICE, "-b", deck_path], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with status {result.returncode}, see {log_path}")
    return parse_figures(log)


def main():
    try:
        paths = [os.environ[name] for name in
                 ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as missing:
        print(f"bias_loop: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = run(*paths)
    except (BenchError, OSError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
