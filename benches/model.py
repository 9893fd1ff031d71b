#!/usr/bin/env python3
# ============================================================================
# model.py -- Verilog-A model fitted to the transistors and calibrated
# ============================================================================
import math
import os
import re
import subprocess
import sys
import time
import zlib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import model_fit as fit  # noqa: E402
from spice_text import SpiceTextError, extract_subcircuit, logical_lines  # noqa: E402

NGSPICE       = "ngspice"
OPENVAF       = "openvaf"
SOURCE        = os.path.join(ROOT, "model", "bertrim.va")
COSIM         = os.path.join(ROOT, "build", "cosim", "bertrim_ctrl_cosim.so")
TOP           = os.path.join(ROOT, "cells", "amplifier.spice")
FIXTURE       = os.path.join(HERE, "fixture_inp.spice")
CONTROLS      = os.path.join(HERE, "controls.spice")
TAPS          = os.path.join(HERE, "taps.spice")
TRIMDAC       = os.path.join(ROOT, "cells", "trimdac.spice")
MODEL_FIXTURE = os.path.join(HERE, "model_fixture.spice")

DRAWS         = 300
UNIT_SEED     = 1          # kit mismatch seed of the unit-array run
CMP_SIGMA     = 0.9e-3     # whole comparator, 0.88 mV over 60 seeds at tt
OFFSET_SPAN   = 62.5       # own offsets over this many LSB of either sign
HOLD          = 800e-9     # time at each trim code
EDGE          = 10e-9
BIN_MV        = 0.02
SPAN_MV       = 0.4
TRIM_CODES    = [0, 1, 2, 4, 8, 16, 32, 63, -63, "half"]
LOAD_CODE     = 32
MILLER_UNITS  = 6          # equal cap_cmim units of Cc, all in at gain 10

FIGURES = ("bw_error_pct", "residual_worst_mv", "residual_sigma_mv", "unit_sigma_pct",
           "lsb_mv", "gbw_mhz", "bw_model_mhz", "bw_transistor_mhz", "draws",
           "gain_db", "pole1_khz", "pole2_mhz", "iunit_na", "unit_mean_na",
           "carry_draws", "run_time_s")


BenchError = SpiceTextError


# ----------------------------------------------------------------------------
# netlist text
# ----------------------------------------------------------------------------

def probe_top(text):
    """The amplifier level with the core's INN and output brought out apart from the switches'."""
    body = extract_subcircuit(text, "amplifier")
    copy = []
    cores = 0
    for line in body:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            words = [".subckt", "amplifier_probe"] + words[2:] + ["INN", "INNC", "OA", "OAC"]
        elif keyword == ".ends":
            words = [".ends", "amplifier_probe"]
        elif keyword == "xcore":
            # VDD VSS INP INN OA come first
            if len(words) < 7 or [w.upper() for w in words[4:6]] != ["INN", "OA"]:
                raise BenchError("Xcore does not have INN and OA as its fourth and fifth nodes")
            words[4:6] = ["INNC", "OAC"]
            cores += 1
        copy.append(" ".join(words))
    if cores != 1:
        raise BenchError(f"the amplifier holds {cores} Xcore instances")
    return copy


def probe_fixture(text, folder=HERE):
    """The bench fixture around the probe copy of the amplifier.

    The cells come from the netlist and the probe copy, so includes of cells
    are dropped, and the fixture's other includes are given whole paths.
    """
    copy = []
    found = 0
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise BenchError(f"cannot read the include line: {line}")
            path = os.path.normpath(os.path.join(folder, words[1].strip("'\"")))
            if os.path.basename(os.path.dirname(path)) != "cells":
                copy.append(f".include {path}")
            continue
        if words[0].lower() == "xdut":
            if words[-1].lower() != "amplifier":
                raise BenchError("Xdut of the fixture is not an amplifier")
            words[-1:] = ["inn", "innc", "oa", "oac", "amplifier_probe"]
            found += 1
        copy.append(" ".join(words))
    if found != 1:
        raise BenchError(f"the fixture holds {found} Xdut instances")
    return copy


def miller_devices(netlist_text):
    """Parameters of the core's Miller capacitor units and its only rppd.

    A Miller unit is a cap_cmim with one plate on OUT. The layout's dummy
    strips have both plates on OUT, and the cascode bias's capacitor none.
    """
    body = extract_subcircuit(netlist_text, "core")
    found = {"cap_cmim": [], "rppd": []}
    for line in body[1:-1]:
        words = line.split()
        for index, word in enumerate(words):
            if word.lower() in found and "=" not in word:
                plates = [node.upper() for node in words[1:3]]
                if word.lower() == "rppd" or plates.count("OUT") == 1:
                    found[word.lower()].append(words[index:])
                break
    if len(found["cap_cmim"]) != MILLER_UNITS:
        raise BenchError(f"the core holds {len(found['cap_cmim'])} cap_cmim devices, expected {MILLER_UNITS}")
    if len(found["rppd"]) != 1:
        raise BenchError(f"the core holds {len(found['rppd'])} rppd devices, expected one")
    return found["cap_cmim"], found["rppd"][0]


def unit_array(text):
    """Unit sources of the trim DAC schematic, each cascode drain on its own node."""
    body = extract_subcircuit(text, "trimdac")
    lines, units = [], []
    for line in body[1:-1]:
        words = line.split()
        if len(words) < 6 or words[5].lower() != "sg13_hv_pmos":
            continue
        name, drain, gate = words[0], words[1], words[2].upper()
        if gate == "PCAS":
            node = f"u_{name}"
            lines.append(" ".join([name, node] + words[2:]))
            lines.append(f"V{node} {node} load dc 0")
            units.append((name, drain.upper()))
        elif gate == "PDAC":
            lines.append(" ".join(words))
    if not any(group == "GH" for _, group in units) or len(units) < 33:
        raise BenchError(f"the trim DAC schematic has {len(units)} cascodes and no half cell")
    return lines, units


def mismatch_header(text, seed):
    """A copy of the corner header that loads the kit's mismatch sections with a fixed seed."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and not words[2].lower().endswith("_mismatch"):
            wanted = words[2] + "_mismatch"
            with open(words[1]) as handle:
                sections = re.findall(r"^\s*\.lib\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)
            if wanted.lower() in (section.lower() for section in sections):
                line = f".lib {words[1]} {wanted}"
        elif words and words[0].lower() == ".option" and "seed=" in line.lower():
            line = re.sub(r"seed=\d+", f"seed={seed}", line, flags=re.IGNORECASE)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "_mismatch" not in text or f"seed={seed}" not in text:
        raise BenchError("the header has no mismatch section or no seed to set")
    return text


# ----------------------------------------------------------------------------
# decks and runs
# ----------------------------------------------------------------------------

def fill(template, values):
    with open(os.path.join(HERE, template)) as handle:
        text = handle.read()
    for key, value in values.items():
        if f"@{key}@" not in text:
            raise BenchError(f"{template} has no @{key}@")
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{template} leaves {', '.join(sorted(set(left)))} unset")
    return text


def ngspice(folder, name, text):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    # ngspice writes to a log of its own, because signoff reads every
    # "name = value" line on stdout as a figure
    with open(log, "w") as handle:
        result = subprocess.run([NGSPICE, "-b", deck], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with status {result.returncode}, see {log}")
    errors = [line.strip() for line in output.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or "failed!" in line or "timestep too small" in line.lower()]
    if errors:
        raise BenchError(f"ngspice reported '{errors[0]}', see {log}")
    return output


def table(folder, name, vectors, complex_values):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise BenchError(f"ngspice wrote no {path}")
    with open(path) as handle:
        return fit.read_table(handle.read(), vectors, complex_values)


def note(step, start):
    print(f"model: {step} done after {time.monotonic() - start:.1f} s", file=sys.stderr)


# ----------------------------------------------------------------------------
# transistors
# ----------------------------------------------------------------------------

def amplifier(paths, folder):
    """Closed-loop bandwidth, and the op-amp fitted to its open-loop response."""
    common = {"HEADER": paths["header"], "NETLIST": paths["netlist"],
              "TOP": paths["top"], "FIXTURE": paths["fixture"], "CONTROLS": CONTROLS,
              "TAPS": TAPS}

    closed = dict(common, START="10k", SAVE="out", VECTORS="v(out)", DATA="closed.dat",
                  LOOP="Vloop   inn     innc    dc 0\nVin     in_src  0       dc {vdd/2} ac 1")
    ngspice(folder, "amp_closed", fill("model_amp.sp", closed))
    freq, (out,) = table(folder, "closed.dat", 1, True)
    bw_transistor = fit.bandwidth_3db(freq, out)

    # The inductor closes the loop at DC only, so the operating point is the
    # closed-loop one. Copies of the Miller capacitor's units and the nulling
    # resistor, with the core's own parameters, give their values at the corner.
    with open(paths["netlist"]) as handle:
        capacitors, resistor = miller_devices(handle.read())
    loop = "\n".join([
        "Lbreak  inn     innc    1e9",
        "Cdrive  innc    drive   1",
        "Vdrive  drive   0       dc 0 ac 1",
        "Vin     in_src  0       dc {vdd/2}",
        "Vcc     cc_top  0       dc {vdd/2} ac 1",
    ] + [f"Xcc{unit}    cc_top  0       " + " ".join(capacitor) for unit, capacitor in enumerate(capacitors)] + [
        "Vrz     rz_top  0       dc 0 ac 1",
        "Xrz     rz_top  0 0     " + " ".join(resistor),
    ])
    vectors = "v(oa) v(inp) v(innc) v(xdut.xcore.trima) i(vsense) i(vcc) i(vrz)"
    opened = dict(common, START="100", LOOP=loop, DATA="open.dat", VECTORS=vectors,
                  SAVE="oa inp innc xdut.xcore.trima vsense#branch vcc#branch vrz#branch")
    ngspice(folder, "amp_open", fill("model_amp.sp", opened))
    freq, (oa, inp, inn, trima, sense, icc, irz) = table(folder, "open.dat", 7, True)

    s = 2j * np.pi * freq
    # a source's current flows into its positive node
    cc = float(np.median((-icc / s).real))
    rz = float(np.median((1 / -irz).real))
    gain = oa / (inp - inn)
    gbw = fit.unity_gain_frequency(freq, gain)
    params = fit.fit_opamp(freq, inp - inn, trima, oa, sense, cc, rz, gbw)

    # The load is the feedback network, Cload and the comparator's input
    # filter, which the second pole sees as it is near the unity-gain frequency.
    pole1 = fit.bandwidth_3db(freq, gain)
    near = np.argmin(np.abs(freq - gbw))
    load = sense[near] / oa[near]
    pole2 = fit.opamp_poles(params, load.real, load.imag / (2 * np.pi * freq[near]))[1]
    return {"bw_transistor": bw_transistor, "gbw": gbw, "params": params,
            "gain_db": 20 * math.log10(abs(gain[0])), "pole1": pole1, "pole2": pole2}


def trim(paths, folder, vdd):
    """Follower offsets at the trim codes, one window each, in one transient."""
    pins = {}
    for code in TRIM_CODES:
        half = code == "half"
        magnitude = 0 if half else abs(code)
        states = {f"b{bit}": (magnitude >> bit) & 1 for bit in range(6)}
        states["s"] = 1 if half or code > 0 else 0
        states["h"] = 1 if half else 0
        for pin, state in states.items():
            pins.setdefault(pin, []).append(state)
            complement = "b" + pin if pin.startswith("b") else pin + "b"
            pins.setdefault(complement, []).append(1 - state)

    sources = []
    for pin, states in pins.items():
        points = [f"0 {states[0] * vdd:.4g}"]
        for window in range(1, len(states)):
            points.append(f"{window * HOLD:.4g} {states[window - 1] * vdd:.4g}")
            points.append(f"{window * HOLD + EDGE:.4g} {states[window] * vdd:.4g}")
        sources.append(f"V{pin:<6} {pin:<6} 0  pwl({' '.join(points)})")

    stop = len(TRIM_CODES) * HOLD
    values = {"HEADER": paths["header"], "NETLIST": paths["netlist"], "CODES": "\n".join(sources),
              "STOP": f"{stop:.4g}", "DATA": "trim.dat"}
    ngspice(folder, "trim", fill("model_trim.sp", values))
    times, (oa, inp, trima) = table(folder, "trim.dat", 3, False)

    offsets, load_voltage = {}, None
    for window, code in enumerate(TRIM_CODES):
        moment = (window + 1) * HOLD - EDGE
        if moment > times[-1]:
            raise BenchError("the trim transient ended early")
        offsets[code] = 1000 * float(np.interp(moment, times, oa - inp))
        if code == LOAD_CODE:
            load_voltage = float(np.interp(moment, times, trima))
    return offsets, load_voltage


def units(paths, folder, load_voltage):
    """Unit current spread of the trim DAC with the kit's mismatch, one fixed seed."""
    # The units are read from the schematic. Extraction here is C only and the
    # kit's mismatch depends on W and L alone, so the extracted units draw the
    # same statistics, but their devices and source nodes are renumbered.
    # Their drains are held at TRIMA, the nearest net that is labelled in the
    # layout, because the cascodes make the unit current blind to the drop
    # across the steering switches.
    seed = int(os.environ.get("SIGNOFF_SEED") or UNIT_SEED)
    with open(paths["header"]) as handle:
        header = mismatch_header(handle.read(), seed)
    header_path = os.path.join(folder, "header_mismatch.spice")
    with open(header_path, "w") as handle:
        handle.write(header)

    with open(TRIMDAC) as handle:
        lines, cells = unit_array(handle.read())
    currents = " ".join(f"i(vu_{name})" for name, _ in cells)
    values = {"HEADER": header_path, "NETLIST": paths["netlist"],
              "LOAD": f"{load_voltage:.6g}", "UNITS": "\n".join(lines), "CURRENTS": currents}
    log = ngspice(folder, "units", fill("model_units.sp", values))

    found = fit.parse_figures(log, [f"i(vu_{name.lower()})" for name, _ in cells])
    unit = [found[f"i(vu_{name.lower()})"] for name, group in cells if group != "GH"]
    return fit.unit_spread(unit), float(np.mean(unit))


# ----------------------------------------------------------------------------
# model
# ----------------------------------------------------------------------------

def parameter_lines(values):
    lines = [f".param vdd={values['vdd']:.6g} dvdd={values['dvdd']:.6g}",
             f".temp {values['temp']:.6g}"]
    names = [name for name in values if name not in ("vdd", "dvdd", "temp")]
    for name in names:
        lines.append(f".param {name}={values[name]:.9g}")
    return "\n".join(lines)


def model_bandwidth(folder, osdi, values):
    deck = {"PARAMS": parameter_lines(values), "FIXTURE": MODEL_FIXTURE,
            "OSDI": osdi, "DATA": "model_ac.dat"}
    ngspice(folder, "model_ac", fill("model_ac.sp", deck))
    freq, (out,) = table(folder, "model_ac.dat", 1, True)
    return fit.bandwidth_3db(freq, out)


def calibrate(folder, osdi, values, draws):
    names = ("residual_mv", "gain", "done_us", "done_level", "code")
    results = []
    for index, draw in enumerate(draws, 1):
        deck = {"PARAMS": parameter_lines(dict(values, **draw)), "FIXTURE": MODEL_FIXTURE,
                "OSDI": osdi, "COSIM": COSIM}
        try:
            log = ngspice(folder, f"draw_{index:03d}", fill("model_cal.sp", deck))
            found = fit.parse_figures(log, names)
        except (BenchError, fit.FitError) as error:
            raise BenchError(f"draw {index}: {error}") from None
        if found["done_level"] < 0.5:
            raise BenchError(f"draw {index}: done is low at the end of the run")
        if not 9 < abs(found["gain"]) < 11:
            raise BenchError(f"draw {index}: closed-loop gain {found['gain']:.4g}")
        results.append(found)
    return results


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

def corner_values():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        values = {name: float(os.environ[f"SIGNOFF_{name.upper()}"])
                  for name in ("vdd", "dvdd", "temp")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise BenchError(f"a corner value is not a number: {error}") from None
    return corner, values


def run(header, netlist, folder):
    start = time.monotonic()
    corner, values = corner_values()
    if not os.path.exists(COSIM):
        raise BenchError(f"{COSIM} is missing, run make first")

    # probe copies of the top cell and fixture
    paths = {"header": os.path.abspath(header), "netlist": os.path.abspath(netlist),
             "top": os.path.join(folder, "amplifier_probe.spice"),
             "fixture": os.path.join(folder, "fixture_probe.spice")}
    with open(TOP) as handle:
        top = probe_top(handle.read())
    with open(FIXTURE) as handle:
        fixture = probe_fixture(handle.read())
    with open(paths["top"], "w") as handle:
        handle.write("\n".join(top) + "\n")
    with open(paths["fixture"], "w") as handle:
        handle.write("\n".join(fixture) + "\n")

    # transistors at the corner
    amp = amplifier(paths, folder)
    note("amplifier", start)
    offsets, load_voltage = trim(paths, folder, values["vdd"])
    lsb_pos, lsb_neg, errors = fit.trim_weights(offsets)
    note("trim", start)
    sigma, unit_mean = units(paths, folder, load_voltage)
    note("units", start)

    # The model has one unit current for both signs, so it takes the mean of
    # the two LSBs, which differ by about 1.5 %.
    lsb = 0.5 * (lsb_pos + lsb_neg) * 1e-3
    params = amp["params"]
    model = dict(values, **{name: params[name] for name in
                            ("gm1", "r1", "c1", "cc", "rz", "gm2", "r2", "cout")})
    model["iunit"] = lsb * params["gm1"]

    # model
    osdi = os.path.join(folder, "bertrim.osdi")
    result = subprocess.run([OPENVAF, SOURCE, "-o", osdi], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.exists(osdi):
        raise BenchError("openvaf failed: " + result.stdout.strip()[-300:])
    nominal = dict(model, vos=0.0, cmp_vos=0.0, **errors)
    bw_model = model_bandwidth(folder, osdi, nominal)
    note("model bandwidth", start)

    # draws
    rng = np.random.default_rng(zlib.crc32(corner.encode()))
    draws = fit.draw_trims(rng, DRAWS, sigma, errors, lsb, CMP_SIGMA, OFFSET_SPAN)
    results = calibrate(folder, osdi, model, draws)
    residuals = [found["residual_mv"] for found in results]
    worst, spread = fit.residual_statistics(residuals)
    note("calibration draws", start)

    with open(os.path.join(folder, "model_parameters.csv"), "w") as handle:
        handle.write("name,value\n")
        for name in ("gm1", "r1", "c1", "cc", "rz", "gm2", "r2", "cout", "iunit") + tuple(errors):
            handle.write(f"{name},{nominal[name]:.6g}\n")
    with open(os.path.join(folder, "residual_histogram.csv"), "w") as handle:
        handle.write("low_mv,high_mv,count\n")
        for low, high, count in fit.histogram(residuals, BIN_MV, SPAN_MV):
            handle.write(f"{low:.3f},{high:.3f},{count}\n")
    with open(os.path.join(folder, "draws.csv"), "w") as handle:
        handle.write("draw,vos_mv,cmp_vos_mv,e5,e4,e3,e2,e1,e0,eh,code,residual_mv\n")
        for index, (draw, found) in enumerate(zip(draws, results), 1):
            handle.write(f"{index},{1000 * draw['vos']:.5f},{1000 * draw['cmp_vos']:.5f},"
                         + ",".join(f"{draw[name]:.6f}" for name in
                                    ("e5", "e4", "e3", "e2", "e1", "e0", "eh"))
                         + f",{found['code']:.0f},{found['residual_mv']:.6f}\n")

    return {
        "bw_error_pct": fit.bw_error_pct(bw_model, amp["bw_transistor"]),
        "residual_worst_mv": worst,
        "residual_sigma_mv": spread,
        "unit_sigma_pct": 100 * sigma,
        "lsb_mv": 1000 * lsb,
        "gbw_mhz": amp["gbw"] / 1e6,
        "bw_model_mhz": bw_model / 1e6,
        "bw_transistor_mhz": amp["bw_transistor"] / 1e6,
        "draws": len(results),
        "gain_db": amp["gain_db"],
        "pole1_khz": amp["pole1"] / 1e3,
        "pole2_mhz": amp["pole2"] / 1e6,
        "iunit_na": 1e9 * model["iunit"],
        "unit_mean_na": 1e9 * unit_mean,
        "carry_draws": sum(1 for found in results if abs(found["code"]) in (31, 32)),
        "run_time_s": time.monotonic() - start,
    }


def main():
    try:
        paths = [os.environ[name] for name in
                 ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = run(*paths)
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
