#!/usr/bin/env python3
# ============================================================================
# logic.py -- bertrim_ctrl around the model, and its reset test
# ============================================================================
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT        = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK        = os.path.join("benches", "logic_model.sp")
MODEL       = os.path.join("model", "bertrim.va")
TESTBENCH   = os.path.join("benches", "bertrim_ctrl_reset_tb.sv")
RTL         = tuple(os.path.join("rtl", name)
                    for name in ("bertrim_ctrl.sv", "sar_cal.sv", "mode_ctrl.sv"))
WAVES       = "logic_waves.txt"
NGSPICE     = "ngspice"

VDD          = 3.3
DVDD         = 1.2
PERIOD       = 100e-9
RELEASE      = 1e-6
LIMIT_CYCLES = 200
HOLD_CYCLES  = 10
LOW_CYCLES   = 5
EDGE         = 2e-9
FOLLOW       = 10e-9
FULL_SCALE   = 63
STUCK_VOS    = 10.0
SPEC_GAIN    = 0b01

# Done follows on the 133rd rising clock edge after the release, and the
# first edge comes half a cycle after the bench's release at 1 us.
SEARCH_CYCLES = 132.5
CYCLE_ERROR   = 0.05

OPAMP_PARAMETERS = ("gm1", "iunit", "i1max")
TAPS = ("tap5", "tap10", "tap20", "tap40")
SIGNALS = ("rstn", "gain1", "gain0", "done", "saturated", "norm", "short", "rst",
           "half", "cmpclk", "sign", "trim5", "trim4", "trim3", "trim2", "trim1",
           "trim0") + tuple(name for tap in TAPS for name in (tap, tap.replace("tap", "tapb")))


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    units: float
    comparator: str = "live"
    reset_cycle: float | None = None
    gain: int = SPEC_GAIN
    gain_changes: tuple = ()


# Offsets are in LSB of the model's DAC. GAIN changes are given as (cycles
# after the first release, setting), a tenth of a cycle after a rising clock
# edge, so that taps waiting for a clock would lag by most of a cycle. A
# change during a search must leave every tap off, and done must bring up the
# tap of the last setting.
CASES = (
    Case("plus_0p45",      0.45),
    Case("minus_0p45",    -0.45),
    Case("plus_0p55",      0.55),
    Case("minus_0p55",    -0.55),
    Case("plus_0p95",      0.95),
    Case("minus_0p95",    -0.95),
    Case("plus_21p45",    21.45, gain=0b00),
    Case("minus_42p45",  -42.45, gain=0b10),
    Case("plus_42p55",    42.55),
    Case("minus_21p55",  -21.55),
    Case("plus_31p95",    31.95, gain=0b00, gain_changes=((60.6, 0b11), (150.6, 0b01))),
    Case("minus_14p95",  -14.95, gain=0b10, gain_changes=((60.6, 0b01), (150.6, 0b00))),
    Case("zero",           0.0),
    Case("plus_62p6",     62.6),
    Case("minus_62p6",   -62.6),
    Case("plus_70",       70.0),
    Case("minus_70",     -70.0, gain=0b11),
    Case("comparator_low",   20.3, comparator="low"),
    Case("comparator_high", -20.3, comparator="high"),
    Case("reset_mid_search", -37.55, reset_cycle=60.5),
    Case("reset_after_saturation", 70.0, reset_cycle=150.6),
    Case("taps_in_reset",    12.45, gain=0b11,
         gain_changes=((-4.4, 0b00), (-2.4, 0b10), (1.6, 0b01), (160.6, 0b11))),
    Case("gain_in_search",  -27.55,
         gain_changes=((10.6, 0b11), (45.6, 0b00), (90.6, 0b10), (131.6, 0b00))),
    Case("gain_in_reset_pulse", 25.55, reset_cycle=60.5,
         gain_changes=((30.6, 0b10), (62.6, 0b00), (100.6, 0b11))),
)


# ----------------------------------------------------------------------------
# model parameters and case values
# ----------------------------------------------------------------------------

SCALE = {"T": 12, "G": 9, "M": 6, "K": 3, "k": 3, "m": -3,
         "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}


def verilog_a_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+))(?:([eE][-+]?\d+)|([TGMKkmunpfa]))?", text)
    if not found:
        raise BenchError(f"not a Verilog-A number: {text}")
    mantissa, exponent, suffix = found.groups()
    if suffix:
        exponent = f"e{SCALE[suffix]}"
    return float(mantissa + (exponent or ""))


def model_defaults(text, module="bertrim_opamp", names=OPAMP_PARAMETERS):
    body = re.search(rf"^\s*module\s+{module}\b(.*?)^\s*endmodule\b", text,
                     re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError(f"no module {module} in the model")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*parameter\s+real\s+{name}\s*=\s*(.+?)\s*(?:\bfrom\b|;)",
                           body.group(1), re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"parameter {name} of {module} declared {len(found)} times")
        values[name] = verilog_a_number(found[0])
        if values[name] <= 0:
            raise BenchError(f"parameter {name} of {module} is not positive")
    return values


def lsb_volts(model):
    return model["iunit"] / model["gm1"]


# The first stage of the model is a tanh of gm1 times its input, limited to
# i1max, so the offset that n units of the DAC null grows as atanh. It is n LSB
# for a small code and 0.4 % more at full scale with the tt defaults.
def offset_volts(units, model):
    ratio = units * model["iunit"] / model["i1max"]
    if abs(ratio) >= 1:
        raise BenchError(f"{units} LSB is beyond the first stage's current limit")
    return model["i1max"] / model["gm1"] * math.atanh(ratio)


# A positive offset drives OUT up in integrate mode, so the comparator is high,
# SIGN is set and the DAC pulls OUT down. A positive code has SIGN high.
def expected_code(case):
    # A stuck comparator always agrees with the sign it gave first, so every
    # trial is kept and the search ends at full scale with that sign.
    if case.comparator == "low":
        return -FULL_SCALE
    if case.comparator == "high":
        return FULL_SCALE
    if case.comparator != "live":
        raise BenchError(f"unknown comparator state {case.comparator}")

    magnitude = min(math.floor(abs(case.units) + 0.5), FULL_SCALE)
    return magnitude if case.units > 0 else -magnitude


# The rounding trial at full scale is 63.5 units, so an offset that rounds
# beyond 63 keeps it and flags the range as too small. A stuck comparator keeps
# that trial too.
def expected_saturated(case):
    if case.comparator in ("low", "high"):
        return True
    if case.comparator != "live":
        raise BenchError(f"unknown comparator state {case.comparator}")
    return math.floor(abs(case.units) + 0.5) > FULL_SCALE


def gain_plan(case):
    """(time, setting) of every GAIN setting of the case, the first from time zero."""
    plan = [(0.0, case.gain)] + [(RELEASE + cycle * PERIOD, setting)
                                 for cycle, setting in case.gain_changes]
    if any(setting not in range(len(TAPS)) for _, setting in plan):
        raise BenchError(f"case {case.name} has a GAIN setting beyond 0 to {len(TAPS) - 1}")
    if any(later <= earlier + FOLLOW for (earlier, _), (later, _) in zip(plan, plan[1:])):
        raise BenchError(f"GAIN changes of case {case.name} are out of order or too close")
    return plan


def gain_text(case):
    return ">".join(f"{setting:02b}" for _, setting in gain_plan(case))


@dataclass(frozen=True)
class Schedule:
    release: float
    low: float
    restart: float
    stop: float


def schedule(case):
    if case.reset_cycle is None:
        stop = RELEASE + (LIMIT_CYCLES + HOLD_CYCLES) * PERIOD
        return Schedule(RELEASE, stop + PERIOD, stop + 2 * PERIOD, stop)
    low = RELEASE + case.reset_cycle * PERIOD
    restart = low + LOW_CYCLES * PERIOD
    return Schedule(RELEASE, low, restart, restart + (LIMIT_CYCLES + HOLD_CYCLES) * PERIOD)


# GAIN pins with 1 ns edges
def gain_sources(case):
    plan = gain_plan(case)
    lines = []
    for bit in (1, 0):
        levels = [DVDD if setting >> bit & 1 else 0.0 for _, setting in plan]
        source = f"Vgain{bit}  gain{bit}_src 0 dc {levels[0]:.9g}"
        if len(plan) > 1:
            points = [(0.0, levels[0])]
            for (moment, _), before, after in zip(plan[1:], levels, levels[1:]):
                points += [(moment, before), (moment + 1e-9, after)]
            source += " pwl(" + " ".join(f"{moment:.9g} {level:.9g}"
                                         for moment, level in points) + ")"
        lines.append(source)
    return lines


def case_parameters(case, model):
    times = schedule(case)
    comparator_vos = {"live": 0.0, "low": STUCK_VOS, "high": -STUCK_VOS}[case.comparator]
    return "\n".join([
        f"* case {case.name}, offset {case.units:g} LSB of the model's DAC, GAIN {gain_text(case)}",
        f".param vdd={VDD:.9g} dvdd={DVDD:.9g} period={PERIOD:.9g}",
        ".param " + " ".join(f"{name}={model[name]:.9g}" for name in OPAMP_PARAMETERS),
        f".param vos={offset_volts(case.units, model):.9g} cmp_vos={comparator_vos:.9g}",
        f".param trelease={times.release:.9g} tlow={times.low:.9g}"
        f" trestart={times.restart:.9g} tstop={times.stop:.9g}",
        *gain_sources(case),
        "",
    ])


# ----------------------------------------------------------------------------
# simulation output
# ----------------------------------------------------------------------------

def check_ngspice_log(log):
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError("ngspice reported: " + errors[0])


def read_waves(text, stop):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError("waveform file holds fewer than two points")
    header = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if header[0] != "time":
        raise BenchError(f"waveform file starts with {lines[0][0]}, not time")
    missing = [name for name in SIGNALS if name not in header]
    if missing:
        raise BenchError("waveform file lacks " + ", ".join(missing))

    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BenchError(f"waveform line {number} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"waveform line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"waveform line {number} is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)

    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("waveform time runs backwards")
    if time[-1] < stop - EDGE:
        raise BenchError(f"run stopped at {time[-1]:.4g} s, before {stop:.4g} s")
    return columns


# ----------------------------------------------------------------------------
# judgement of one case
# ----------------------------------------------------------------------------

def rising_edges(time, values, threshold):
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def code_at(waves, index, threshold):
    magnitude = sum(1 << bit for bit in range(6) if waves[f"trim{bit}"][index] > threshold)
    return magnitude if waves["sign"][index] > threshold else -magnitude


def normal_mode(waves, index, threshold):
    return (waves["norm"][index] > threshold
            and all(waves[name][index] < threshold
                    for name in ("short", "rst", "half", "cmpclk")))


def in_reset_state(waves, index, threshold):
    return (normal_mode(waves, index, threshold)
            and waves["done"][index] < threshold
            and waves["saturated"][index] < threshold
            and code_at(waves, index, threshold) == 0)


@dataclass
class Verdict:
    code: int
    cycles: float
    saturated: bool | None
    misses: list


def judge_search(case, waves, threshold, release, end, planned_cycles=None):
    """One search, from a release of rst_n up to its next fall or the end of the run."""
    time = waves["time"]
    expected = expected_code(case)
    misses = []
    inside = [index for index, moment in enumerate(time) if release < moment < end]
    if not inside:
        raise BenchError(f"no point between {release:.4g} and {end:.4g} s")

    done_edges = [moment for moment in rising_edges(time, waves["done"], threshold)
                  if release < moment < end]
    if not done_edges:
        misses.append("done never asserted")
        code = code_at(waves, inside[-1], threshold)
        cycles = math.nan
        saturated = None
    else:
        done = done_edges[0]
        cycles = (done - release) / PERIOD
        if cycles > LIMIT_CYCLES:
            misses.append(f"done after {cycles:.1f} cycles, more than {LIMIT_CYCLES}")
        elif planned_cycles is not None and abs(cycles - planned_cycles) > CYCLE_ERROR:
            misses.append(f"done after {cycles:.2f} cycles, not {planned_cycles}")

        # code and mode held after done
        held = [index for index in inside if time[index] >= done + EDGE]
        if min(end, time[-1]) - done < HOLD_CYCLES * PERIOD / 2 or not held:
            misses.append("too little time after done to show the code held")
        code = code_at(waves, (held or inside)[-1], threshold)
        codes = sorted({code_at(waves, index, threshold) for index in held})
        if len(codes) > 1:
            misses.append("code changed after done: " + " ".join(str(value) for value in codes))
        if not all(waves["done"][index] > threshold for index in held):
            misses.append("done fell again")
        if not all(normal_mode(waves, index, threshold) for index in held):
            misses.append("not in normal mode after done")

        # saturated rises with done, or not at all
        if any(waves["saturated"][index] > threshold for index in inside
               if time[index] < done - EDGE):
            misses.append("saturated before done")
        levels = {waves["saturated"][index] > threshold for index in held}
        saturated = waves["saturated"][(held or inside)[-1]] > threshold
        if len(levels) > 1:
            misses.append("saturated changed after done")
        elif levels and levels != {expected_saturated(case)}:
            misses.append(f"saturated {'high' if saturated else 'low'} after done")

    if code != expected:
        misses.append(f"ended on code {code}, expected {expected}")
    return Verdict(code, cycles, saturated, misses)


def falling_edges(time, values, threshold):
    return rising_edges(time, [-value for value in values], -threshold)


def setting_at(plan, moment):
    return [setting for start, setting in plan if start <= moment][-1]


def check_gain_pins(case, waves, threshold):
    """GAIN pins against the plan, from FOLLOW after time zero and after every change."""
    time = waves["time"]
    plan = gain_plan(case)
    for number, (start, setting) in enumerate(plan):
        begin = start + FOLLOW
        end = plan[number + 1][0] if number + 1 < len(plan) else math.inf
        pins = {2 * (waves["gain1"][index] > threshold) + (waves["gain0"][index] > threshold)
                for index, moment in enumerate(time) if begin <= moment < end}
        if not pins:
            raise BenchError(f"no point between {begin:.4g} and {end:.4g} s")
        if pins != {setting}:
            raise BenchError(f"GAIN pins read {' '.join(f'{pin:02b}' for pin in sorted(pins))} "
                             f"from {begin:.4g} s, not {setting:02b} as planned")


def search_spans(waves, threshold):
    """(start, stop) of every search, from the opening of S_norm after a release of
    rst_n up to done or the next fall of rst_n, and the misses of searches that
    never opened S_norm."""
    time = waves["time"]
    falls = falling_edges(time, waves["rstn"], threshold)
    openings = falling_edges(time, waves["norm"], threshold)
    dones = rising_edges(time, waves["done"], threshold)
    spans = []
    misses = []
    for release in rising_edges(time, waves["rstn"], threshold):
        reset = min((moment for moment in falls if moment > release), default=math.inf)
        start = min((moment for moment in openings if release < moment < reset), default=None)
        if start is None:
            misses.append(f"S_norm never opened after the release at {release * 1e6:.2f} us")
            continue
        stop = min((moment for moment in dones if start < moment < reset), default=reset)
        spans.append((start, stop))
    return spans, misses


def tap_misses(case, waves, threshold, first):
    """Taps from first on: every tap off through each search, and the taps of the
    planned GAIN at every other time, judged from FOLLOW after each change."""
    time = waves["time"]
    plan = gain_plan(case)
    check_gain_pins(case, waves, threshold)
    spans, misses = search_spans(waves, threshold)

    # A GAIN change inside a search changes nothing at the taps, so the taps
    # are judged right through it.
    edges = {moment for span in spans for moment in span if first < moment < math.inf}
    changes = {moment for moment, _ in plan[1:]
               if first < moment and not any(start < moment < stop for start, stop in spans)}
    bounds = sorted({first} | edges | changes)

    for number, bound in enumerate(bounds):
        begin = bound if number == 0 else bound + FOLLOW
        end = math.inf
        if number + 1 < len(bounds):
            later = bounds[number + 1]
            end = later if later in changes and later not in edges else later - EDGE
        points = [index for index, moment in enumerate(time) if begin <= moment < end]
        if not points:
            raise BenchError(f"no point between {begin:.4g} and {end:.4g} s")

        if any(start <= bound < stop for start, stop in spans):
            title = f"search from {begin * 1e6:.2f} us"
            on = None
        else:
            on = setting_at(plan, bound)
            title = f"GAIN {on:02b} from {begin * 1e6:.2f} us"
        levels = {}
        for position, tap in enumerate(TAPS):
            levels[tap] = position == on
            levels[tap.replace("tap", "tapb")] = position != on
        wrong = {}
        for index in points:
            for name, level in levels.items():
                if (waves[name][index] > threshold) != level:
                    wrong[name] = wrong.get(name, 0) + 1
        if wrong:
            misses.append(f"{title}: "
                          + ", ".join(f"{name} {'low' if levels[name] else 'high'} at {count} points"
                                      for name, count in wrong.items()))
    return misses


def judge(case, waves, dvdd=DVDD):
    threshold = dvdd / 2
    times = schedule(case)
    time = waves["time"]
    misses = []

    releases = rising_edges(time, waves["rstn"], threshold)
    planned = 1 if case.reset_cycle is None else 2
    if len(releases) != planned:
        raise BenchError(f"rst_n rose {len(releases)} times, not {planned}")
    release = releases[-1]

    # reset state while rst_n is low, after the first clock edge
    windows = [(times.release / 2, times.release - EDGE)]
    if case.reset_cycle is not None:
        windows.append((times.low + PERIOD, times.restart - EDGE))
    for start, end in windows:
        points = [index for index, moment in enumerate(time) if start <= moment <= end]
        if not points:
            raise BenchError(f"no point between {start:.4g} and {end:.4g} s")
        if not all(in_reset_state(waves, index, threshold) for index in points):
            misses.append(f"not in normal mode with code zero while rst_n is low "
                          f"({start * 1e6:.2f} to {end * 1e6:.2f} us)")

    if case.reset_cycle is not None and case.reset_cycle > SEARCH_CYCLES:
        # the first search ends before the pulse
        first = judge_search(case, waves, threshold, releases[0], times.low, SEARCH_CYCLES)
        misses += ["first search: " + miss for miss in first.misses]
    else:
        # the pulse must cut into a search under way
        if case.reset_cycle is not None:
            searching = any(waves["norm"][index] < threshold for index, moment in enumerate(time)
                            if times.release < moment < times.low)
            if not searching:
                misses.append("the search had not started when rst_n fell")
        for name in ("done", "saturated"):
            if any(waves[name][index] > threshold for index, moment in enumerate(time)
                   if moment < release):
                misses.append(f"{name} asserted before the last release")

    last = judge_search(case, waves, threshold, release, math.inf,
                        SEARCH_CYCLES if planned == 1 else None)
    misses += last.misses

    # taps from the same first clock edge, because S_norm gates them
    misses += tap_misses(case, waves, threshold, times.release / 2)
    return Verdict(last.code, last.cycles, last.saturated, misses)


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def run_case(case, model, deck, folder):
    os.makedirs(folder, exist_ok=True)
    waves_path = os.path.join(folder, WAVES)
    log_path = os.path.join(folder, "logic_model.log")
    if os.path.exists(waves_path):
        os.remove(waves_path)
    with open(os.path.join(folder, "case.spice"), "w") as handle:
        handle.write(case_parameters(case, model))
    with open(os.path.join(folder, "logic_model.sp"), "w") as handle:
        handle.write(deck.replace("$ROOT", ROOT))

    # ngspice writes to a log of its own, because signoff would read every
    # "name = value" line on stdout as a figure
    with open(log_path, "w") as handle:
        result = subprocess.run([NGSPICE, "-b", "logic_model.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        check_ngspice_log(handle.read())
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with status {result.returncode}, see {log_path}")
    if not os.path.exists(waves_path):
        raise BenchError(f"ngspice wrote no waveforms, see {log_path}")
    with open(waves_path) as handle:
        return judge(case, read_waves(handle.read(), schedule(case).stop))


def parse_reset_log(log):
    if re.search(r"^\s*(fatal|error)\b", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError("reset test stopped: " + log.strip().splitlines()[-1])
    figures = {}
    for name in ("done_cycles", "unknown_outputs", "checked_bits"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"reset test printed {name} {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"reset test printed {name} = {found[0]}")
        figures[name] = int(found[0])
    if figures["done_cycles"] > LIMIT_CYCLES:
        raise BenchError(f"reset test reached done after {figures['done_cycles']} cycles")
    if figures["checked_bits"] == 0:
        raise BenchError("reset test checked no output bit")
    return figures


def run_reset_test(folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "bertrim_ctrl_reset_tb.vvp")
    log_path = os.path.join(folder, "bertrim_ctrl_reset_tb.log")
    commands = (
        ["iverilog", "-g2012", "-o", image, os.path.join(ROOT, TESTBENCH)]
        + [os.path.join(ROOT, name) for name in RTL],
        ["vvp", "-n", image],
    )
    with open(log_path, "w") as handle:
        for command in commands:
            handle.flush()
            result = subprocess.run(command, cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise BenchError(f"{command[0]} exited with status "
                                 f"{result.returncode}, see {log_path}")
    with open(log_path) as handle:
        return parse_reset_log(handle.read())


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = os.path.abspath(folder)

    try:
        with open(os.path.join(ROOT, MODEL)) as handle:
            model = model_defaults(handle.read())
        with open(os.path.join(ROOT, DECK)) as handle:
            deck = handle.read()

        rows = []
        failures = 0
        for case in CASES:
            verdict = run_case(case, model, deck, os.path.join(folder, case.name))
            saturated = "-" if verdict.saturated is None else str(int(verdict.saturated))
            rows.append(f"{case.name:22s} {case.units:8.2f} "
                        f"{offset_volts(case.units, model) * 1e3:9.4f} {gain_text(case):>14s} "
                        f"{expected_code(case):9d} {verdict.code:6d} "
                        f"{int(expected_saturated(case)):9d} {saturated:>9s} "
                        f"{verdict.cycles:7.1f}  " + ("; ".join(verdict.misses) or "met"))
            if verdict.misses:
                failures += 1
                print(f"logic: {case.name} missed: " + "; ".join(verdict.misses),
                      file=sys.stderr)

        reset = run_reset_test(os.path.join(folder, "reset_test"))
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "logic.log"), "w") as handle:
        handle.write(f"LSB of the model's DAC {lsb_volts(model) * 1e3:.4f} mV "
                     f"(iunit {model['iunit']:g} A, gm1 {model['gm1']:g} S, "
                     f"i1max {model['i1max']:g} A)\n\n")
        handle.write(f"{'case':22s} {'LSB':>8s} {'vos mV':>9s} {'GAIN':>14s} "
                     f"{'expected':>9s} {'code':>6s} {'expected':>9s} {'saturated':>9s} "
                     f"{'cycles':>7s}  result\n")
        handle.write("\n".join(rows) + "\n\n")
        handle.write(f"Icarus reset test: done after {reset['done_cycles']} cycles, "
                     f"{reset['unknown_outputs']} unknown of {reset['checked_bits']} "
                     f"output bits checked\n")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
