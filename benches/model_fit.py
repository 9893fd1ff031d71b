# ============================================================================
# model_fit.py -- fits and statistics of the model bench
# ============================================================================
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_text  # noqa: E402


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# simulator output
# ----------------------------------------------------------------------------

def read_table(text, vectors, complex_values):
    """Columns of an ngspice wrdata file: the scale, then each vector."""
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise FitError(f"line {number} of the table is not numeric: {line.strip()[:60]}") from None
        if len(row) != width * vectors:
            raise FitError(f"line {number} has {len(row)} columns, expected {width * vectors}")
        rows.append(row)
    if len(rows) < 2:
        raise FitError("the table holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError("the table holds a value that is not finite")

    # wrdata repeats the scale ahead of every vector
    scale = table[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(table[:, width * index], scale):
            raise FitError(f"vector {index + 1} has a scale of its own")
    if np.any(np.diff(scale) <= 0):
        raise FitError("the scale does not rise")
    if complex_values:
        columns = [table[:, width * i + 1] + 1j * table[:, width * i + 2] for i in range(vectors)]
    else:
        columns = [table[:, width * i + 1] for i in range(vectors)]
    return scale, columns


def parse_figures(log, names):
    """Values of 'name = number' lines, each printed exactly once."""
    return spice_text.parse_figures(log, names, FitError)


# ----------------------------------------------------------------------------
# frequency response
# ----------------------------------------------------------------------------

def falling_crossing(freq, level_db, response_db):
    """First frequency where the response falls through a level, log-interpolated."""
    above = response_db >= level_db
    if not above[0]:
        raise FitError(f"the response starts below {level_db:.3g} dB")
    below = np.nonzero(~above)[0]
    if len(below) == 0:
        raise FitError(f"the response never falls below {level_db:.3g} dB")
    k = below[0]
    low, high = math.log10(freq[k - 1]), math.log10(freq[k])
    share = (response_db[k - 1] - level_db) / (response_db[k - 1] - response_db[k])
    return 10 ** (low + share * (high - low))


def bandwidth_3db(freq, response):
    """-3 dB frequency against the response at the lowest frequency."""
    magnitude_db = 20 * np.log10(np.abs(response))
    return falling_crossing(freq, magnitude_db[0] - 3.0, magnitude_db)


def unity_gain_frequency(freq, response):
    return falling_crossing(freq, 0.0, 20 * np.log10(np.abs(response)))


def bw_error_pct(model_hz, transistor_hz):
    if not transistor_hz > 0 or not model_hz > 0:
        raise FitError("a bandwidth is not positive")
    return 100 * abs(model_hz - transistor_hz) / transistor_hz


# ----------------------------------------------------------------------------
# two-stage Miller op-amp
# ----------------------------------------------------------------------------
# The equations are those of bertrim_opamp: gm1 into n1 (r1, c1), Miller
# branch rz and cc from n1 to out, gm2 from n1 into out (r2, cout). Voltages
# are small-signal, vd = inp - inn, and io leaves out into the load.

def miller_admittance(s, cc, rz):
    return s * cc / (1 + s * cc * rz)


def solve_stage(columns, target, weight, capacitance_index):
    """Weighted least squares of one node equation, with its capacitance kept non-negative."""
    def solve(keep):
        matrix = np.array([columns[i] for i in keep]).T * weight[:, None]
        right = target * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        values, *_ = np.linalg.lstsq(stacked, np.concatenate([right.real, right.imag]), rcond=None)
        result = np.zeros(len(columns))
        result[list(keep)] = values
        return result

    result = solve(range(len(columns)))
    # A negative node capacitance cannot be a model parameter, so the fit
    # drops it and solves again without it.
    if result[capacitance_index] < 0:
        result = solve([i for i in range(len(columns)) if i != capacitance_index])
    misfit = np.sqrt(np.mean(np.abs((np.array(columns).T @ result - target) * weight) ** 2))
    return result, misfit


def fit_opamp(freq, vd, v1, vo, io, cc, rz, fmax, tolerance=0.1):
    """gm1, r1, c1, gm2, r2 and cout from the node voltages and output current."""
    if not cc > 0 or rz < 0:
        raise FitError("the Miller capacitor must be positive and the nulling resistor not negative")
    chosen = freq <= fmax
    if np.count_nonzero(chosen) < 6:
        raise FitError(f"fewer than six frequencies up to {fmax:.3g} Hz")
    s = 2j * np.pi * freq[chosen]
    vd, v1, vo, io = vd[chosen], v1[chosen], vo[chosen], io[chosen]
    miller = miller_admittance(s, cc, rz) * (v1 - vo)

    # first stage: gm1 vd + v1/r1 + s c1 v1 + miller = 0
    (gm1, g1, c1), misfit1 = solve_stage([vd, v1, s * v1], -miller, 1 / np.abs(miller), 2)

    # second stage: gm2 v1 + vo/r2 + s cout vo - miller + io = 0
    (gm2, g2, cout), misfit2 = solve_stage([v1, vo, s * vo], miller - io, 1 / np.abs(io), 2)

    if max(misfit1, misfit2) > tolerance:
        raise FitError(f"the two-stage equations miss the response by {max(misfit1, misfit2):.3g} rms")
    if not (gm1 > 0 and g1 > 0 and gm2 > 0 and g2 > 0):
        raise FitError("the fit gave a transconductance or conductance that is not positive")
    return {"gm1": gm1, "r1": 1 / g1, "c1": c1, "cc": cc, "rz": rz,
            "gm2": gm2, "r2": 1 / g2, "cout": cout}


def opamp_gain(freq, params, load):
    """vo/vd of the fitted op-amp into a load admittance given at each frequency."""
    s = 2j * np.pi * np.asarray(freq)
    miller = miller_admittance(s, params["cc"], params["rz"])
    y11 = 1 / params["r1"] + s * params["c1"] + miller
    y21 = params["gm2"] - miller
    y22 = 1 / params["r2"] + s * params["cout"] + miller + load
    return params["gm1"] * y21 / (y11 * y22 + miller * y21)


def opamp_poles(params, load_conductance, load_capacitance):
    """Pole frequencies in Hz, lowest first, into a parallel R and C load."""
    # s is counted in units of 2 pi MHz, which keeps the coefficients of the
    # polynomials within a few decades of each other
    unit = 2 * np.pi * 1e6
    cc, rz = params["cc"] * unit, params["rz"]
    node1 = np.poly1d([params["c1"] * unit, 1 / params["r1"]])
    node2 = np.poly1d([(params["cout"] + load_capacitance) * unit, 1 / params["r2"] + load_conductance])
    lead = np.poly1d([cc * rz, 1])
    miller = np.poly1d([cc, 0])

    # determinant of the node equations times (1 + s cc rz) squared
    determinant = (node1 * lead + miller) * (node2 * lead + miller) \
        + miller * (params["gm2"] * lead - miller)
    # one factor (1 + s cc rz) is common to the whole determinant
    quotient, remainder = np.polydiv(determinant.coeffs, lead.coeffs)
    if np.max(np.abs(remainder)) > 1e-9 * np.max(np.abs(determinant.coeffs)):
        raise FitError("the Miller branch did not divide out")
    roots = np.roots(quotient)
    if np.any(roots.real >= 0):
        raise FitError("the fitted op-amp has a pole in the right half-plane")
    return sorted(float(pole) for pole in np.abs(roots) * 1e6)


# ----------------------------------------------------------------------------
# trim DAC
# ----------------------------------------------------------------------------

MAGNITUDE_GROUPS = (5, 4, 3, 2, 1, 0)


def trim_weights(offsets):
    """LSB for each sign and group errors from follower offsets in mV by code."""
    needed = [0, 63, -63, "half"] + [2 ** k for k in MAGNITUDE_GROUPS]
    missing = [str(code) for code in needed if code not in offsets]
    if missing:
        raise FitError("no offset at code " + ", ".join(missing))
    zero = offsets[0]

    # a positive code pulls OUT down
    if not offsets[63] < zero < offsets[-63]:
        raise FitError("the trim sign is reversed or the full-scale step is missing")
    lsb_pos = (zero - offsets[63]) / 63
    lsb_neg = (offsets[-63] - zero) / 63

    errors = {}
    for k in MAGNITUDE_GROUPS:
        errors[f"e{k}"] = (zero - offsets[2 ** k]) / (2 ** k * lsb_pos) - 1
    errors["eh"] = (zero - offsets["half"]) / (0.5 * lsb_pos) - 1
    for name, error in errors.items():
        if not -1 < error < 1:
            raise FitError(f"group error {name} = {error:.3g} is out of any trim")
    return lsb_pos, lsb_neg, errors


def unit_spread(currents):
    """Relative sigma across the unit currents of one mismatch run."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 8:
        raise FitError(f"only {currents.size} unit currents")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise FitError("a unit current is not a positive number")
    return float(np.std(currents, ddof=1) / np.mean(currents))


# ----------------------------------------------------------------------------
# draws
# ----------------------------------------------------------------------------

def draw_trims(rng, count, unit_sigma, errors, lsb, cmp_sigma, span=62.5):
    """Group errors, own offset and comparator offset for each draw."""
    draws = []
    for _ in range(count):
        draw = {}
        for k in MAGNITUDE_GROUPS:
            # every unit its own draw, on top of the group error of the corner
            units = rng.normal(0.0, unit_sigma, 2 ** k)
            draw[f"e{k}"] = (1 + errors[f"e{k}"]) * (1 + units.mean()) - 1
        # the half cell is two unit devices in series
        draw["eh"] = (1 + errors["eh"]) * (1 + rng.normal(0.0, unit_sigma / math.sqrt(2))) - 1
        draw["vos"] = rng.uniform(-span, span) * lsb
        draw["cmp_vos"] = rng.normal(0.0, cmp_sigma)
        draws.append(draw)
    return draws


# ----------------------------------------------------------------------------
# residual statistics
# ----------------------------------------------------------------------------

def residual_statistics(residuals):
    """Largest magnitude and sigma of the residual offsets."""
    values = np.asarray(residuals, dtype=float)
    if values.size < 2:
        raise FitError("fewer than two residuals")
    if not np.all(np.isfinite(values)):
        raise FitError("a residual is not finite")
    return float(np.max(np.abs(values))), float(np.std(values, ddof=1))


def histogram(residuals, width, least_span):
    """Counts in bins of width, symmetric about zero, covering least_span and every residual."""
    values = np.asarray(residuals, dtype=float)
    if not width > 0 or values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("no residuals to bin, or a bin width that is not positive")
    half = max(least_span, float(np.max(np.abs(values))))
    bins = math.ceil(half / width)
    if bins * width < half:
        bins += 1
    edges = width * np.arange(-bins, bins + 1)
    counts, _ = np.histogram(values, bins=edges)
    if counts.sum() != values.size:
        raise FitError("a residual fell outside the bins")
    return [(edges[i], edges[i + 1], int(counts[i])) for i in range(len(counts))]
