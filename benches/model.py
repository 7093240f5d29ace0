#!/usr/bin/env python3
import argparse
import csv
import itertools
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from measure import (  # noqa: E402
    MeasureError,
    NotSettled,
    crossings,
    envelope_at,
    period_amplitudes,
    read_wrdata,
    settle_and_overshoot,
    signal,
)
from measure_model import model_defaults  # noqa: E402
from runner import KIT, BenchError, deck_text, signoff_inputs, simulate, used_fallback  # noqa: E402
from startup import corner_vdd  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "maaratone_osc.va"
OSDI = "maaratone_osc.osdi"

# MACRO CONDITIONS, AS IN AMP.SP
CODE = 64
VCM = 0.8
VAMP = 0.925
T_ENABLE = 1e-6
T_KICK = 13e-6
KICK_CHARGE = 10e-15
MACRO_STOP = 150e-6
MODEL_STOP = 300e-6
FINAL_PERIODS = 16

# BLOCK BENCHES
OTA_AGC_CURRENTS = (0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3.5e-6)
DF_AMPLITUDES = (0.1, 0.15, 0.2, 0.25, 0.3)
V_COMPRESS_MAX = 100.0
PAIRS = tuple(itertools.combinations(range(7), 2))
TRIM_CODES = (0, *(1 << bit for bit in range(7)), *((1 << i) | (1 << j) for i, j in PAIRS),
              127, *(127 - (1 << bit) for bit in range(7)))
DETECTOR_AMPLITUDES = (0.15, 0.2, 0.25, 0.3)
DETECTOR_HZ = 500e3
DETECTOR_STOP = 60e-6
DETECTOR_WINDOW = (40e-6, 60e-6)
READY_STOP = 40e-6
STEER_SHARES = (0.2, 0.5)
SLICER_PERIODS = (3, 7)
OP_DONE = "operating point done"
RELEASE_AT = 2e-6
RELEASE_STOP = 10e-6
RELEASE_PK = 2e-3

# LOCAL CORNERS FOR THE MAKE TARGETS: process, rppd and cap_cmim case, supply, temperature
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 1.08, -40),
    "ff_hot": ("ff", "bcs", 1.32, 105),
}
CODES_FROM = 260e-6
CODES_STOP = 340e-6
ENVELOPE_SUPPLIES = (1.08, 1.2, 1.32)
ENVELOPE_TEMPERATURES = (-40, 27, 105)
DRAWN = ("ota", "ota_agc", "trim_array")

# START WINDOW AT TT
WINDOW_POINT = ("tt", "typ", 1.2, 27)
WINDOW_X = tuple(step / 100 for step in range(16))
WINDOW_CASES = ("enable", "reenable", "interrupt")
WINDOW_KICK = 1e-3
KICK_AFTER = 12e-6
WINDOW_RECORD = 500e-6           # after the last enable edge
WINDOW_GRID = 20e-9
REENABLE_FALL = 148e-6           # after the first edge, as in startup_reenable.sp
REENABLE_LOW = 100e-6
INTERRUPT_LEVEL = 50e-3
INTERRUPT_LOW = 5e-6
ATTACK_SHARE = 0.15              # g_attack over gm1, the model's default
GROWTH_CEILING = 30e-3
SETTLE_LIMIT = 100
OVERSHOOT_LIMITS = (20, 10)
WINDOW_FINAL_PERIODS = 20        # as the startup bench
COMPARATOR_REACH = 5e-3          # pk under rel at which the model's comparator can still end a start
SCHEMATIC = ("peak_detector", "agc_integrator", "bias", "slicer", "attack")

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


# PRINTED VALUES AND HEADER

def printed(text, names):
    """Last value that ngspice printed under each name, as `name = value`."""
    found = {}
    for name, value in PRINTED.findall(text):
        found[name.lower()] = value
    values = {}
    for name in names:
        if name.lower() not in found:
            raise BenchError(f"ngspice printed no {name}")
        text_value = found[name.lower()]
        real, _, imaginary = text_value.partition(",")
        try:
            value = float(real)
            if imaginary and float(imaginary) != 0:
                raise ValueError
        except ValueError:
            raise BenchError(f"{name} = {text_value!r} is not a real number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {text_value!r} is not finite")
        values[name] = value
    return values


def header_conditions(text):
    """Supply and temperature that a corner header sets."""
    temp = None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".temp":
            try:
                temp = float(words[1])
            except ValueError:
                raise BenchError(f"header line {line.strip()!r} holds no number") from None
    if temp is None:
        raise BenchError("the header sets no .temp")
    return corner_vdd(text), temp


def kit_header(name, process, extreme, vdd, temp):
    """A corner header as signoff writes it, for runs outside signoff."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    models = Path(root) / KIT / "libs.tech/ngspice/models"
    if not models.is_dir():
        raise BenchError(f"no kit models at {models}")
    return "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{extreme}",
        f".lib {models}/cornerCAP.lib cap_{extreme}",
        f".lib {models}/cornerHBT.lib hbt_{extreme}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4 rshunt=1e12",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        "",
    ])


def local_netlist(path):
    """The cells as signoff passes them: the drawn cells back-annotated, the others as drawn in spice/."""
    parts = [ROOT / "build" / "annotated" / f"{cell}.spice" for cell in DRAWN]
    parts += [ROOT / "spice" / f"{cell}.sp" for cell in SCHEMATIC]
    missing = [str(part) for part in parts if not part.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)} (make layout writes the annotated cells)")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(part.read_text() for part in parts))
    return path


# FITS

def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt on a residual vector; returns the parameters and the rms residual.

    The derivative steps assume parameters of order 1e-3 or more, so callers scale theirs.
    """
    p = np.asarray(start, dtype=float)
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for j in range(p.size):
            step = 1e-7 * max(abs(p[j]), 1e-3)
            shifted = p.copy()
            shifted[j] += step
            jacobian[:, j] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                delta = np.zeros_like(p)
            trial = p + delta
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial) if np.all(np.isfinite(r_trial)) else math.inf
            if cost_trial < cost:
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-12)
                break
            damping *= 5
            if damping > 1e12:
                return p, math.sqrt(cost / r.size)
        if np.all(np.abs(delta) <= 1e-10 * np.maximum(np.abs(p), 1e-12)):
            break
    return p, math.sqrt(cost / r.size)


def describing_ratio(v, i, amplitude):
    """Fundamental gain of a static curve i(v) at a sine amplitude, over its slope at zero."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if not v[0] < -amplitude < amplitude < v[-1]:
        raise BenchError(f"the sweep from {v[0]:g} to {v[-1]:g} V does not cover {amplitude:g} V")
    angle = np.linspace(0, 2 * math.pi, 1441)[:-1]
    fundamental = 2 * np.mean(np.interp(amplitude * np.sin(angle), v, i) * np.sin(angle)) / amplitude
    return fundamental / slope_at_zero(v, i)


def slope_at_zero(v, i, half_width=0.04):
    """Slope at zero of a cubic through the sweep points near zero."""
    keep = np.abs(v) <= half_width + 1e-12
    if np.count_nonzero(keep) < 7:
        raise BenchError(f"fewer than seven sweep points within {1e3 * half_width:g} mV of zero")
    return float(np.polyfit(v[keep], i[keep], 3)[2])


def tanh_ratio(amplitude, scale):
    """Describing-function ratio of scale * tanh(v / scale)."""
    angle = np.linspace(0, 2 * math.pi, 1441)[:-1]
    x = amplitude * np.sin(angle)
    return 2 * np.mean(scale * np.tanh(x / scale) * np.sin(angle)) / amplitude


def fit_odd_terms(ratios):
    """Third- and fifth-order terms of i = gm v (1 + k3 v^2 + k5 v^4) from describing-function ratios.

    The fundamental of v^3 is 3/4 A^3 and that of v^5 is 5/8 A^5, so each ratio is
    1 + 3/4 k3 A^2 + 5/8 k5 A^4, linear in k3 and k5.
    """
    amplitudes = np.array([a for a, _ in ratios])
    measured = np.array([r for _, r in ratios])
    if amplitudes.size < 3:
        raise BenchError("the odd-order fit needs three amplitudes or more")
    terms = np.column_stack([0.75 * amplitudes ** 2, 0.625 * amplitudes ** 4])
    (k3, k5), *_ = np.linalg.lstsq(terms, measured - 1, rcond=None)
    rms = float(np.sqrt(np.mean((terms @ np.array([k3, k5]) - (measured - 1)) ** 2)))
    return float(k3), float(k5), rms


def power_law(currents, gms, reference):
    """Gm at a reference current and its exponent, from a straight line in log-log."""
    currents = np.asarray(currents, dtype=float)
    gms = np.asarray(gms, dtype=float)
    if currents.size < 2 or np.any(currents <= 0) or np.any(gms <= 0):
        raise BenchError("a power law needs two or more positive currents and Gm")
    exponent, offset = np.polyfit(np.log(currents / reference), np.log(gms), 1)
    return float(np.exp(offset)), float(exponent)


def split_cell(v, damping, negative):
    """Transconductance, output conductance and the describing-function ratios of the
    transconductance alone, from one cell wired as gm3 and one wired as gm4.

    Wired as gm3 the cell draws gm + g_out, wired as gm4 g_out - gm, with g_out taken as linear.
    """
    slope3 = slope_at_zero(v, damping)
    slope4 = slope_at_zero(v, negative)
    gm, g_out = 0.5 * (slope3 - slope4), 0.5 * (slope3 + slope4)
    if gm <= 0:
        raise BenchError(f"the cell wired as gm4 draws more than wired as gm3 ({1e6 * slope4:.3g} uS)")
    ratio3 = {a: (describing_ratio(v, damping, a) * slope3 - g_out) / gm for a in DF_AMPLITUDES}
    ratio4 = {a: (g_out - describing_ratio(v, negative, a) * slope4) / gm for a in DF_AMPLITUDES}
    return {"gm": gm, "g_out": g_out, "ratio3": ratio3, "ratio4": ratio4}


def agc_gm(parameters, current):
    """Small-signal Gm of one of the model's ota_agc cells at a tail current."""
    reference = 0.5 * parameters["i_steer"]
    return parameters["gm_agc"] * (max(current, 0.0) / reference) ** parameters["gm_exponent"]


def agc_cell_ratio(amplitude, current, reference, exponent, v_compress):
    """Describing-function ratio of the model's ota_agc cell."""
    return tanh_ratio(amplitude, v_compress * (current / reference) ** (1 - exponent))


def fit_v_compress(points, reference, exponent):
    """v_compress from (current, amplitude, ratio) points of the ota_agc sweep.

    A tanh only compresses, so cells that expand give the largest scale, V_COMPRESS_MAX.
    """
    data = np.array([ratio for _, _, ratio in points])
    (log_scale,), rms = least_squares(
        lambda p: np.array([agc_cell_ratio(a, i, reference, exponent, math.exp(min(p[0], 10.0)))
                            for i, a, _ in points]) - data, [math.log(2.0)])
    return min(math.exp(log_scale), V_COMPRESS_MAX), rms


def detector_reading(amplitudes, k_couple, n_ut):
    """Held level above the no-signal level for a sine of each differential amplitude."""
    x = 0.5 * k_couple * np.asarray(amplitudes, dtype=float) / n_ut
    return n_ut * np.log(np.i0(x))


def fit_detector(amplitudes, readings):
    """k_couple and n_ut from the held level above the no-signal level against amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if amplitudes.size < 3:
        raise BenchError("the detector fit needs three amplitudes or more")
    if np.any(np.diff(readings) <= 0) or readings[0] <= 0:
        raise BenchError(f"pk does not rise with the amplitude ({np.round(1e3 * readings, 3)} mV)")
    (k_couple, log_n), rms = least_squares(
        lambda p: detector_reading(amplitudes, p[0], math.exp(p[1])) - readings, [0.8, math.log(0.03)])
    if not 0 < k_couple <= 1.2:
        raise BenchError(f"detector fit gives k_couple {k_couple:.3g}")
    return float(k_couple), math.exp(log_n), rms


def amplitude_for_reading(level, k_couple, n_ut):
    """Differential amplitude at which the held level reaches level (bisection)."""
    low, high = 0.0, 2.0
    if not 0 < level < detector_reading([high], k_couple, n_ut)[0]:
        raise BenchError(f"no amplitude gives a reading of {level:.4g} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if detector_reading([middle], k_couple, n_ut)[0] < level:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_share(vctl, share):
    """Centre and tanh scale of the steering share against vctl."""
    vctl = np.asarray(vctl, dtype=float)
    share = np.asarray(share, dtype=float)
    if not (share.min() < 0.25 and share.max() > 0.75):
        raise BenchError(f"the share sweep covers {share.min():.3f} to {share.max():.3f} only")
    if share[-1] <= share[0]:
        raise BenchError("the share falls as vctl rises")
    start = [float(np.interp(0.5, share, vctl)) if np.all(np.diff(share) > 0) else float(vctl.mean()), 0.05]
    (centre, scale), rms = least_squares(lambda p: 0.5 * (1 + np.tanh((vctl - p[0]) / p[1])) - share, start)
    if scale <= 0 or rms > 0.02:
        raise BenchError(f"the share fits a tanh of {scale:.3g} V only to {rms:.3f} rms")
    return float(centre), float(scale), rms


def fit_integrator(pk, current, rep):
    """i_int, v_int and v_offset of i = i_int tanh((rep + v_offset - pk) / v_int)."""
    pk = np.asarray(pk, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (current.max() > 0 > current.min()):
        raise BenchError("the integrator's output current does not change sign over the sweep")
    span = float(np.max(np.abs(current)))
    (gain, scale, offset), rms = least_squares(
        lambda p: p[0] * np.tanh((rep + p[2] - pk) / p[1]) - current / span, [1.0, 0.05, 0.0])
    if gain <= 0 or scale <= 0:
        raise BenchError(f"integrator fit gives i_int {gain * span:.3g} A and v_int {scale:.3g} V")
    return float(gain * span), float(scale), float(offset), rms * span


def fit_filter(hz, admittance):
    """g, c_ripple, c_int and r_zero of g + jwCr + jwCi / (1 + jwRCi), fitted to vctl's admittance."""
    w = 2 * math.pi * np.asarray(hz, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    scale = np.abs(y)

    def residual(p):
        g, cr, ci, r = np.exp(p)
        model = g + 1j * w * cr + 1j * w * ci / (1 + 1j * w * r * ci)
        error = (model - y) / scale
        return np.concatenate([error.real, error.imag])

    low = float(np.imag(y[0]) / w[0])
    high = float(np.imag(y[-1]) / w[-1])
    start = np.log([max(float(np.real(y[0])), 1e-12), max(high, 1e-15), max(low - high, 1e-15),
                    1 / max(float(np.real(y[-1])), 1e-12)])
    p, rms = least_squares(residual, start)
    g, c_ripple, c_int, r_zero = np.exp(p)
    if rms > 0.05:
        raise BenchError(f"the loop filter fits vctl's admittance only to {100 * rms:.1f}%")
    return float(g), float(c_ripple), float(c_int), float(r_zero)


def admittance(z11, z21, z12, z22):
    """Two-port admittance from the impedances of two injections."""
    det = z11 * z22 - z12 * z21
    return z22 / det, -z12 / det, -z21 / det, z11 / det


def linear_frequency(hz, y11, y12, y21, y22):
    """Frequency where a real conductance on n2 alone makes the determinant zero, and that conductance."""
    need = y12 * y21 / y11 - y22
    sign = np.sign(need.imag)
    index = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if index.size != 1:
        raise BenchError(f"the core's admittance gives {index.size} oscillation frequencies in the sweep")
    k = int(index[0])
    fraction = need.imag[k] / (need.imag[k] - need.imag[k + 1])
    return hz[k] + fraction * (hz[k + 1] - hz[k]), need.real[k] + fraction * (need.real[k + 1] - need.real[k])


def fundamental(t, x, hz, start, stop, points=200):
    """Complex amplitude of x at hz over the whole periods from start (x = Re(X e^jwt))."""
    periods = int(math.floor((stop - start) * hz + 1e-6))
    if periods < 1 or start < t[0] or start + periods / hz > t[-1] * (1 + 1e-12):
        raise BenchError(f"no whole period of {hz:g} Hz between {start:g} and {stop:g} s in the record")
    grid = start + np.arange(periods * points) / (points * hz)
    return 2 * np.mean(np.interp(grid, t, x) * np.exp(-2j * math.pi * hz * grid))


def code_terms(codes):
    """Columns of the array fit: one, each bit, each pair of bits."""
    bits = np.array([[(code >> bit) & 1 for bit in range(7)] for code in codes], dtype=float)
    pairs = np.column_stack([bits[:, i] * bits[:, j] for i, j in PAIRS])
    return np.column_stack([np.ones(len(codes)), bits, pairs])


def trim_fit(codes, capacitances):
    """Unit capacitance, the capacitance at code 0, the seven bit weights and the 21 pair terms in units.

    The units of one bit change with the state of the others, so each pair of bits gets a term of
    its own.
    """
    codes = list(codes)
    c = np.asarray(capacitances, dtype=float)
    for needed in (0, 127):
        if needed not in codes:
            raise BenchError(f"the array fit needs code {needed}")
    terms = code_terms(codes)
    if np.linalg.matrix_rank(terms) < terms.shape[1]:
        raise BenchError("the array codes do not separate the bits and their pairs")
    unit = (c[codes.index(127)] - c[codes.index(0)]) / 127
    if unit <= 0:
        raise BenchError(f"code 127 has no more capacitance than code 0 ({unit:.3g} F per unit)")
    solution, *_ = np.linalg.lstsq(terms, c, rcond=None)
    residual = c - terms @ solution
    weights = [float(w) for w in solution[1:] / unit]
    return float(unit), float(solution[0]), weights[:7], weights[7:], float(np.sqrt(np.mean(residual ** 2)))


def code_units(parameters, code):
    """Array capacitance above code 0 in units, as the model counts it."""
    units = code_terms([code])[0, 1:]
    weights = [parameters[f"w{bit}"] for bit in range(7)] + [parameters[f"w{i}{j}"] for i, j in PAIRS]
    return float(units @ np.array(weights))


# OSCILLATION FIGURES

def oscillation_figures(t, x, periods=FINAL_PERIODS, t_enable=T_ENABLE):
    """Settled frequency and amplitude over the last periods, settling cycles and overshoot.

    A record that ends unsettled gives its length in cycles as the settling figure and says so.
    """
    keep = t >= t_enable
    t, x = t[keep], x[keep]
    tail = t >= t[-1] - 0.25 * (t[-1] - t[0])
    level = float(np.mean(x[tail]))
    edges = crossings(t, x, level, "rising")
    if edges.size < periods + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} full periods found, {periods} needed")
    hz = periods / (edges[-1] - edges[-1 - periods])
    middles, amplitudes = period_amplitudes(t, x, level)
    amplitude = float(np.mean(amplitudes[-periods:]))
    if amplitude < 0.01:
        raise MeasureError(f"no oscillation at the end of the record ({1e3 * amplitude:.3g} mV)")
    try:
        settle, overshoot = settle_and_overshoot(t, x, t_enable, final_periods=periods)
        settled = True
    except NotSettled as error:
        settle, overshoot, settled = error.bound_cycles, error.overshoot_pct, False
    return {"hz": hz, "amplitude": amplitude, "settle": settle, "overshoot": overshoot, "settled": settled}


# START WINDOW

def share_x(parameters, share):
    """x at a steering share: Gm4 less Gm3 and the losses of both nodes, over gm1."""
    needed = ("gm1", "gloss1", "gloss2", "gm_agc", "gm_exponent", "i_steer")
    missing = [key for key in needed if not math.isfinite(parameters.get(key, math.nan))]
    if missing:
        raise BenchError(f"x needs a finite {', '.join(missing)}")
    if not 0 <= share <= 1:
        raise BenchError(f"steering share {share!r} lies outside 0 to 1")
    i_steer = parameters["i_steer"]
    net = 2 * agc_gm(parameters, 0.5 * share * i_steer) - agc_gm(parameters, (1 - share) * i_steer)
    return (net - parameters["gloss1"] - parameters["gloss2"]) / parameters["gm1"]


def start_x(parameters, v_boost):
    """x that the preset and a boost hold while q is high."""
    share = 0.5 * (1 + math.tanh((parameters["v_preset"] + v_boost) / parameters["v_steer"]))
    return share_x(parameters, share)


def boost_for_x(parameters, x):
    """The v_boost that holds a given x, by bisection on the steering share."""
    low, high = 1e-9, 1 - 1e-9
    if not math.isfinite(x) or not share_x(parameters, low) < x < share_x(parameters, high):
        raise BenchError(f"x = {x!r} lies outside what the steering reaches")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if share_x(parameters, middle) < x:
            low = middle
        else:
            high = middle
    share = 0.5 * (low + high)
    return parameters["v_steer"] * math.atanh(2 * share - 1) - parameters["v_preset"]


def growth_per_cycle(t, x, start, stop, ceiling=GROWTH_CEILING, fewest=5):
    """Envelope ratio of one period to the one before, fitted from start until stop or until
    the envelope first reaches ceiling."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {x.shape})")
    keep = (t >= start) & (t <= stop)
    _, amplitudes = period_amplitudes(t[keep], x[keep], 0.0)
    over = np.flatnonzero(amplitudes >= ceiling)
    end = int(over[0]) if over.size else amplitudes.size
    if end < fewest:
        raise MeasureError(f"{end} periods below {1e3 * ceiling:g} mV, {fewest} needed for the growth")
    if np.any(amplitudes[:end] <= 0):
        raise MeasureError("a period without amplitude in the growth")
    slope = np.polyfit(np.arange(end), np.log(amplitudes[:end]), 1)[0]
    return float(math.exp(slope))


def start_release(t, q, pk, edge, rel, expiry):
    """First fall of the start latch after an enable edge, and what caused it.

    The watchdog acts from its expiry on, within a tenth of a microsecond. A fall from then on
    with pk still more than COMPARATOR_REACH under rel is the watchdog's, any other the
    comparator's. Returns (None, "none") when q never falls.
    """
    t = np.asarray(t, dtype=float)
    q = np.asarray(q, dtype=float)
    pk = np.asarray(pk, dtype=float)
    if not t.shape == q.shape == pk.shape:
        raise MeasureError(f"time, q and pk differ in shape ({t.shape}, {q.shape}, {pk.shape})")
    keep = t >= edge
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the record ends before the edge at {edge:.9g} s")
    if q[keep][0] < 0.5:
        raise MeasureError(f"the start latch is not set at the edge at {edge:.9g} s")
    falls = crossings(t[keep], q[keep], 0.5, "falling")
    if falls.size == 0:
        return None, "none"
    fall = float(falls[0])
    level = float(np.interp(fall, t, pk))
    watchdog = fall >= expiry - 0.1e-6 and level < rel - COMPARATOR_REACH
    return fall, "watchdog" if watchdog else "comparator"


def detector_lag(parameters, amplitude, growth, hz):
    """Lag of pk behind its settled reading while the envelope grows: n Ut ln(1 + slope / droop)."""
    if not (amplitude > 0 and growth > 0 and hz > 0):
        raise BenchError(f"the lag needs a positive amplitude, growth and frequency, not {amplitude!r}, "
                         f"{growth!r} and {hz!r}")
    k_couple, n_ut = parameters["k_couple"], parameters["n_ut"]
    step = 1e-4 * amplitude
    readings = detector_reading([amplitude - step, amplitude + step], k_couple, n_ut)
    slope = (readings[1] - readings[0]) / (2 * step) * amplitude * math.log(growth) * hz
    droop = 2 * parameters["i_unit"] / parameters["c_hold"]
    return n_ut * math.log1p(max(slope, 0.0) / droop)


def window_runs(results, settle_limit, overshoot_limit):
    """x of every grid point at which every case settles within settle_limit cycles and
    overshoots less than overshoot_limit percent, and the runs of neighbouring points among them.

    results maps x to a list of (settle_cycles, settled, overshoot_pct) per case, None for a
    case that could not run, which fails its point.
    """
    if not results:
        raise MeasureError("no sweep points")
    grid = sorted(results)
    passing = []
    for x in grid:
        cases = results[x]
        if not cases:
            raise MeasureError(f"no cases at x = {x:g}")
        good = True
        for case in cases:
            if case is None:
                good = False
                continue
            settle, settled, overshoot = case
            if not (math.isfinite(settle) and math.isfinite(overshoot)):
                raise MeasureError(f"a figure at x = {x:g} is not finite")
            good = good and settled and settle <= settle_limit and overshoot < overshoot_limit
        if good:
            passing.append(x)
    runs = []
    for x in passing:
        if runs and grid.index(x) == grid.index(runs[-1][1]) + 1:
            runs[-1][1] = x
        else:
            runs.append([x, x])
    return passing, [tuple(run) for run in runs]


def window_deck(parameters, cores, stop):
    """One model core per entry of cores: (tag, parameter overrides, enable edges, kick times).

    An edge is (time, level), a level 0 or 1; every core starts with en low.
    """
    lines, vectors = [], []
    for tag, overrides, edges, kicks in cores:
        level, points = 0.0, ["0 0"]
        for time, high in edges:
            points += [f"{time:.9g} {level:g}", f"{time + 20e-9:.9g} {1.2 * high:g}"]
            level = 1.2 * high
        steps = ["0 0"]
        for index, time in enumerate(kicks):
            steps += [f"{time:.9g} {index * WINDOW_KICK:g}", f"{time + 10e-9:.9g} {(index + 1) * WINDOW_KICK:g}"]
        lines += [model_card(dict(parameters, **overrides), name=f"osc{tag}"),
                  f"Ven{tag} en{tag} 0 pwl({' '.join(points)})",
                  f"Vkick{tag} kick{tag} 0 pwl({' '.join(steps)})",
                  f"Ncore{tag} en{tag} kick{tag} {code_bits(CODE)} v1_{tag} v2_{tag} pk_{tag} vctl_{tag} q_{tag} "
                  f"osc{tag}"]
        vectors += [f"v(v2_{tag})", f"v(pk_{tag})", f"v(q_{tag})"]
    return f"""Maara-Tone behavioural model, start cases of {len(cores)} core(s)
.control
pre_osdi {OSDI}
.endc

* CODE LEVELS
Vhi hi 0 1.2
Vlo lo 0 0

* ONE CORE PER START, EACH WITH ITS OWN ENABLE AND KICKS
{chr(10).join(lines)}

.options reltol=1e-5 abstol=1e-15 method=gear

.control
set num_threads=1
save {" ".join(vectors)}
tran {WINDOW_GRID:g} {stop:g} 0 5n
linearize {" ".join(vectors)}
{wrdata("window.txt", vectors)}
.endc
.end
"""


# DECKS

DIODES = {
    4: "w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    8: "w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u",
}
BIAS_OUTPUTS = ("ib1", "ib2", "ibagc", "ibpd", "ibint", "ibsl")


def bias_cell(tag, used=(), enable="en"):
    """The bias cell, with each output that the bench does not use on a diode like its consumer's."""
    lines = [f"Xbias{tag} {enable} " + " ".join(f"{name}{tag}" for name in BIAS_OUTPUTS) + " vdd 0 bias"]
    for name in BIAS_OUTPUTS:
        if name not in used:
            size = 8 if name == "ibagc" else 4
            lines.append(f"XL{name}{tag} {name}{tag} {name}{tag} 0 0 sg13_lv_nmos {DIODES[size]}")
    return "\n".join(lines)


def code_bits(code, high="hi", low="lo"):
    if code not in range(128):
        raise BenchError(f"code {code!r} is outside 0..127")
    return " ".join(high if code >> bit & 1 else low for bit in range(7))


def wrdata(name, vectors):
    return f"set wr_vecnames\nset wr_singlescale\nwrdata {name} {' '.join(vectors)}"


# The ready timer (25 nA) and the watchdog (5 nA) charge a capacitor, which an operating point does not
# settle reliably: at ss_cold and ff_hot the core's fell back to a transient start and left rdy
# low. Both are held at the level they reach once charged.
def timers(pd=None, agc=None, tag=""):
    lines = []
    if pd:
        lines.append(f"Vtmr{tag} {pd}.tmr 0 {{vdd}}")
    if agc:
        lines.append(f"Vtmo{tag} {agc}.tmo 0 {{vdd}}")
    return "\n".join(lines)


def detector_op_body():
    return f"""
* SUPPLY AND REFERENCES
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vcm vcmi 0 {VCM}
Rcm vcmi vcm 10k
Vamp vampi 0 {VAMP}
Ramp vampi vamp 10k

* DETECTOR WITH NO SIGNAL, THE INTEGRATOR AS ITS LOAD
{bias_cell("", used=("ibpd", "ibagc", "ibint"))}
XL3 igm3 igm3 0 0 sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL4 igm4 igm4 0 0 sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Rp vcmi inp 1k
Rn vcmi inn 1k
Xpd inp inn vcm vamp pk rep rel rdy ibpd en vdd 0 peak_detector
Xagc pk rep rel rdy ibagc igm3 igm4 ibint en vdd 0 agc_integrator
Cwpk pk 0 20f
Cwrep rep 0 20f
Cwrel rel 0 20f
Ipk 0 pk dc 0 ac 1
{timers(pd="xpd", agc="xagc")}

.control
set num_threads=1
op
let pk_zero = v(pk)
let rep_level = v(rep)
let rel_level = v(rel)
let rdy_level = v(rdy)
print pk_zero rep_level rel_level rdy_level
echo {OP_DONE}
ac dec 5 1k 100k
let yr = real(1/v(pk))
let yi = imag(1/v(pk))
{wrdata("pk_admittance.txt", ["yr", "yi"])}
.endc
.end
"""


def ready_body():
    return f"""
* SUPPLY, REFERENCES AND ENABLE
Vdd vdd 0 {{vdd}}
Veni eni 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 20e-9:g} {{vdd}})
Ren eni en 1k
Vcm vcmi 0 {VCM}
Rcm vcmi vcm 10k
Vamp vampi 0 {VAMP}
Ramp vampi vamp 10k

* DETECTOR FROM ENABLE, BIAS CELL INCLUDED
{bias_cell("", used=("ibpd",))}
Rp vcmi inp 1k
Rn vcmi inn 1k
Xpd inp inn vcm vamp pk rep rel rdy ibpd en vdd 0 peak_detector
Cwpk pk 0 70f
Cwrep rep 0 70f
Cwrel rel 0 70f

.control
set num_threads=1
save v(rdy)
tran 20n {READY_STOP:g}
{wrdata("ready.txt", ["v(rdy)"])}
.endc
.end
"""


def detector_tran_body(amplitudes=DETECTOR_AMPLITUDES):
    blocks = []
    for index, amplitude in enumerate(amplitudes):
        tag = chr(ord("a") + index)
        blocks.append(f"""
* {1e3 * amplitude:g} MV PEAK DIFFERENTIAL
VP{tag} p{tag}s vcmi sin(0 {amplitude / 2:g} {DETECTOR_HZ:g} 0 0 0)
VN{tag} vcmi n{tag}s sin(0 {amplitude / 2:g} {DETECTOR_HZ:g} 0 0 0)
RP{tag} p{tag}s p{tag} 1k
RN{tag} n{tag}s n{tag} 1k
RCM{tag} vcmi vcm{tag} 10k
RAMP{tag} vampi vamp{tag} 10k
{bias_cell(tag, used=("ibpd",))}
X{tag} p{tag} n{tag} vcm{tag} vamp{tag} pk{tag} rep{tag} rel{tag} rdy{tag} ibpd{tag} en vdd 0 peak_detector
CPK{tag} pk{tag} 0 70f
CREP{tag} rep{tag} 0 70f
CREL{tag} rel{tag} 0 70f""")
    vectors = [f"v(pk{chr(ord('a') + k)})" for k in range(len(amplitudes))]
    return f"""
* SUPPLY AND REFERENCES
* The detector is ready from the start, so the coupling caps hold no level caught at the
* release, and each drive starts at a zero crossing, which leaves them a step of about
* A / (w R C), 2 mV at -40 C.
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vcm vcmi 0 {VCM}
Vamp vampi 0 {VAMP}
{"".join(blocks)}

.control
set num_threads=1
save {" ".join(vectors)}
tran 20n {DETECTOR_STOP:g}
{wrdata("detector.txt", vectors)}
.endc
.end
"""


def integrator_body(vdd, rep, rel):
    def instance(tag, rdy, pk):
        return f"""
{bias_cell(tag, used=("ibagc", "ibint"))}
Xagc{tag} {pk} rep rel {rdy} ibagc{tag} igm3x{tag} igm4x{tag} ibint{tag} en vdd 0 agc_integrator
Vm3{tag} igm3x{tag} igm3{tag} 0
Vm4{tag} igm4x{tag} igm4{tag} 0
Xgm3{tag} vin vin vout vout igm3{tag} en enb vdd 0 ota_agc
Xgm4a{tag} vin vin vout vout igm4{tag} en enb vdd 0 ota_agc
Xgm4b{tag} vin vin vout vout igm4{tag} en enb vdd 0 ota_agc
{timers(agc=f"xagc{tag}", tag=tag)}"""

    low, high = vdd - 0.8, vdd - 0.1
    return f"""
* SUPPLY AND LEVELS
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Venb enb 0 0
Vrdyh rdyh 0 {{vdd}}
Vrdyl rdyl 0 0
Vin vin 0 {VCM}
Vout vout 0 {VCM}
Vrep rep 0 {rep:.6f}
Vrel rel 0 {rel:.6f}
Vpk pka 0 {rep:.6f}

* A: RELEASED, VCTL HELD. B: START LATCH SET, VCTL HELD
{instance("a", "rdyh", "pka")}
{instance("b", "rdyl", "rep")}
* A controlled source on vctl made the sweep fall back to a transient start at ss_cold, so both
* are driven from one source, each through its own 0 V meter.
Vctl vctl 0 dc {VCM} ac 1
Vsa vctl xagca.vctl 0
Vsb vctl xagcb.vctl 0

.control
set num_threads=1
op
let vpre = v(xagca.vpre)
print vpre
echo {OP_DONE}
dc vctl {low:.4f} {high:.4f} 0.004
let share_low = i(vm4a) / (i(vm3a) + i(vm4a))
let share_high = i(vm4b) / (i(vm3b) + i(vm4b))
let total = i(vm3a) + i(vm4a)
{wrdata("steering.txt", ["share_low", "share_high", "total"])}
meas dc centre when share_low=0.5
alter vctl = $&centre
dc vpk {rep - 0.15:.4f} {rep + 0.15:.4f} 0.002
let iout = -i(vsa)
{wrdata("integrator.txt", ["iout"])}
op
ac dec 10 100 10meg
let yr = real(i(vsa))
let yi = imag(i(vsa))
{wrdata("filter.txt", ["yr", "yi"])}
.endc
.end
"""


def release_body(rep, rel):
    return f"""
* SUPPLY AND LEVELS
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Venb enb 0 0
Vrdy rdy 0 pwl(0 0 {RELEASE_AT:g} 0 {RELEASE_AT + 20e-9:g} {{vdd}})
Vin vin 0 {VCM}
Vout vout 0 {VCM}
Vrep rep 0 {rep:.6f}
Vrel rel 0 {rel:.6f}
Vpk pk 0 {rel + RELEASE_PK:.6f}

* C: START LATCH SET, VCTL FREE, WHICH SETS THE PRESET LEVEL VSET
{bias_cell("c", used=("ibagc", "ibint"))}
Xagcc rep rep rel 0 ibagcc igm3c igm4c ibintc en vdd 0 agc_integrator
Xgm3c vin vin vout vout igm3c en enb vdd 0 ota_agc
Xgm4ac vin vin vout vout igm4c en enb vdd 0 ota_agc
Xgm4bc vin vin vout vout igm4c en enb vdd 0 ota_agc
{timers(agc="xagcc", tag="c")}

* R: RELEASED BY RDY WITH PK JUST ABOVE REL, VCTL HELD AT VSET
{bias_cell("", used=("ibagc", "ibint"))}
Xagc pk rep rel rdy ibagc igm3 igm4 ibint en vdd 0 agc_integrator
Xgm3 vin vin vout vout igm3 en enb vdd 0 ota_agc
Xgm4a vin vin vout vout igm4 en enb vdd 0 ota_agc
Xgm4b vin vin vout vout igm4 en enb vdd 0 ota_agc
Vctl xagc.vctl 0 {VCM}

.control
set num_threads=1
op
let vset = v(xagcc.vctl)
print vset
echo {OP_DONE}
alter vctl = $&vset
save i(vctl) v(xagc.q)
tran 5n {RELEASE_STOP:g} 0 5n
{wrdata("release.txt", ["i(vctl)", "v(xagc.q)"])}
.endc
.end
"""


def mirror_lag(t, current, q, vdd, pk_side, offset_current):
    """Charge lag of the integrator's load mirror after the release, as a time constant.

    current is what the output pushes into vctl, pk_side the current of the pk side of the pair
    and offset_current the output conductance's share at the held vctl; the mirrored half
    then is current + pk_side + offset_current.
    """
    falls = crossings(t, q, vdd / 2, "falling")
    if falls.size == 0:
        raise BenchError("the start latch never falls in the release transient")
    start = float(falls[0])
    keep = t >= start
    tail = t >= t[-1] - 1e-6
    final = float(np.mean(current[tail]))
    mirrored = final + pk_side + offset_current
    if mirrored <= 0:
        raise BenchError(f"the mirrored half after the release comes out at {1e9 * mirrored:.3g} nA")
    deficit = np.trapezoid(final - current[keep], t[keep])
    return float(deficit / mirrored)


def ota_body():
    return f"""
* SUPPLY AND BIAS
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {VCM}
Ven en 0 {{vdd}}
Venb enb 0 0
{bias_cell("", used=("ib1",))}

* DIFFERENTIAL INPUT, OUTPUTS HELD AT VCM
Vd vd 0 0
Einp inp vcm vd 0 0.5
Einn inn vcm vd 0 -0.5
Voutp outp vcm 0
Voutn outn vcm 0
X1 inp inn outp outn ib1 vcm en enb vdd 0 ota

.control
set num_threads=1
dc vd -0.4 0.4 0.005
let iout = i(voutp) - i(voutn)
{wrdata("ota.txt", ["iout"])}
.endc
.end
"""


def ota_agc_body(currents=OTA_AGC_CURRENTS):
    """One ota_agc cell wired as gm3 (outputs crossed onto its inputs) and one wired as gm4
    (outputs onto its inputs) per tail current, each driven through 0 V meters."""
    cells = []
    for k, current in enumerate(currents):
        for way, outputs in (("d", "x{way}n{k} x{way}p{k}"), ("n", "x{way}p{k} x{way}n{k}")):
            nodes = outputs.format(way=way, k=k)
            cells.append(f"""Ib{way}{k} vdd ib{way}{k} {current:g}
Vp{way}{k} inp x{way}p{k} 0
Vn{way}{k} inn x{way}n{k} 0
X{way}{k} x{way}p{k} x{way}n{k} {nodes} ib{way}{k} en enb vdd 0 ota_agc""")
    lets = "\n".join(f"let {way}{k} = i(vp{way}{k}) - i(vn{way}{k})" for k in range(len(currents)) for way in "dn")
    return f"""
* SUPPLY
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Venb enb 0 0
Vcm vcm 0 {VCM}

* DIFFERENTIAL INPUT
Vd vd 0 0
Einp inp vcm vd 0 0.5
Einn inn vcm vd 0 -0.5

* TWO CELLS PER TAIL CURRENT, D AS GM3 (DAMPING), N AS GM4 (NEGATIVE CONDUCTANCE)
{chr(10).join(cells)}

.control
set num_threads=1
dc vd -0.4 0.4 0.005
{lets}
{wrdata("ota_agc.txt", [f"{way}{k}" for k in range(len(currents)) for way in "dn"])}
.endc
.end
"""


def trim_body(codes=TRIM_CODES):
    lines = []
    for code in codes:
        lines += [f"X{code} p{code} n{code} {code_bits(code)} vdd 0 trim_array",
                  f"Vp{code} p{code} 0 dc {VCM} ac 0.5",
                  f"Vn{code} n{code} 0 dc {VCM} ac 0.5 180"]
    lets = "\n".join(f"let c{code} = imag(i(vn{code}) - i(vp{code}))" for code in codes)
    return f"""
* SUPPLY AND CODES
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vlo lo 0 0

* ONE ARRAY PER CODE, PLATES AT VCM, 1 V DIFFERENTIAL
{chr(10).join(lines)}

.control
set num_threads=1
ac lin 3 500k 520k
{lets}
{wrdata("trim.txt", [f"c{code}" for code in codes])}
.endc
.end
"""


def core_body(code, vctls):
    """The core at its operating point, loaded as in the macro, except the slicer.

    Each steering point holds vctl and gets two copies, one with the AC current into n1, one into n2.
    """
    copies = []
    vectors = []
    for point, vctl in enumerate(vctls):
        for node in (1, 2):
            tag = f"{point}{node}"
            copies.append(f"""
* STEERING POINT {point}, INJECTION INTO N{node}
Rcm{tag} vcmi vcm{tag} 10k
Ramp{tag} vampi vamp{tag} 10k
{bias_cell(tag, used=("ib1", "ib2", "ibagc", "ibpd", "ibint"))}
Xcore{tag} n1p{tag} n1n{tag} n2p{tag} n2n{tag} vcm{tag} {code_bits(code)} ib1{tag} ib2{tag} igm3{tag} igm4{tag} en vdd 0 osc_core
Xpd{tag} n2p{tag} n2n{tag} vcm{tag} vamp{tag} pk{tag} rep{tag} rel{tag} rdy{tag} ibpd{tag} en vdd 0 peak_detector
Xagc{tag} pk{tag} rep{tag} rel{tag} rdy{tag} ibagc{tag} igm3x{tag} igm4x{tag} ibint{tag} en vdd 0 agc_integrator
Vm3{tag} igm3x{tag} igm3{tag} 0
Vm4{tag} igm4x{tag} igm4{tag} 0
Vctl{tag} xagc{tag}.vctl 0 {vctl:.6f}
{timers(pd=f"xpd{tag}", agc=f"xagc{tag}", tag=tag)}
Cwpk{tag} pk{tag} 0 20f
Cwrep{tag} rep{tag} 0 20f
Cwrel{tag} rel{tag} 0 20f
Cwib1{tag} ib1{tag} 0 30f
Cwib2{tag} ib2{tag} 0 30f
Cwig3{tag} igm3{tag} 0 30f
Cwig4{tag} igm4{tag} 0 30f
Clp{tag} n2p{tag} 0 0.5p
Cln{tag} n2n{tag} 0 0.5p
Iinp{tag} 0 n{node}p{tag} dc 0 ac 1
Iinn{tag} n{node}n{tag} 0 dc 0 ac 1""")
        vectors += [f"z11r{point}", f"z11i{point}", f"z21r{point}", f"z21i{point}",
                    f"z12r{point}", f"z12i{point}", f"z22r{point}", f"z22i{point}"]
    lets = []
    prints = []
    for point in range(len(vctls)):
        a, b = f"{point}1", f"{point}2"
        for name, tag, node in (("z11", a, 1), ("z21", a, 2), ("z12", b, 1), ("z22", b, 2)):
            difference = f"(v(n{node}p{tag}) - v(n{node}n{tag})) / 2"
            lets += [f"let {name}r{point} = real({difference})", f"let {name}i{point} = imag({difference})"]
        prints += [f"let i3_{point} = i(vm3{a})", f"let i4_{point} = i(vm4{a})", f"print i3_{point} i4_{point}"]
    return f"""
* SUPPLY AND REFERENCES
Vdd vdd 0 {{vdd}}
Vcm vcmi 0 {VCM}
Vamp vampi 0 {VAMP}
Ven en 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vlo lo 0 0
{"".join(copies)}

.control
set num_threads=1
op
{chr(10).join(prints)}
let cm1 = (v(n1p01) + v(n1n01)) / 2
print cm1
echo {OP_DONE}
ac lin 26 300k 800k
{chr(10).join(lets)}
{wrdata("core.txt", vectors)}
.endc
.end
"""


def slicer_body(cm, amplitude, hz, step):
    stop = SLICER_PERIODS[1] / hz + 1e-9
    return f"""
* SUPPLY AND BIAS
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{bias_cell("", used=("ibsl",))}

* N1 AT ITS OPERATING AMPLITUDE
Vcm cm 0 {cm:.6f}
Vp inp cm sin(0 {amplitude / 2:.6f} {hz:.3f} 0 0 0)
Vn cm inn sin(0 {amplitude / 2:.6f} {hz:.3f} 0 0 0)
Xsl inp inn osc ibsl vdd 0 slicer
Cosc osc 0 40f

.control
set num_threads=1
save i(vp) i(vn)
tran {step:g} {stop:g} 0 {step:g}
{wrdata("slicer.txt", ["i(vp)", "i(vn)"])}
.endc
.end
"""


MACRO_BODY = f"""
* SUPPLY AND REFERENCES
Vdd vdd 0 {{vdd}}
Vcm vcmi 0 {VCM}
Rcm vcmi vcm 10k
Vamp vampi 0 {VAMP}
Ramp vampi vamp 10k
Ven eni 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 20e-9:g} {{vdd}})
Ren eni en 1k

* CODE {CODE}
Vhi hi 0 {{vdd}}
Vlo lo 0 0
Xdut outp outn vcm vamp en {code_bits(CODE)} osc vdd 0 maaratone
Cosc osc 0 20f

* LOAD AND KICK
Clp outp 0 0.5p
Cln outn 0 0.5p
Ikick outp outn pulse(0 1u {T_KICK:g} 5n 5n 10n 1)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.pk) v(xdut.rep) v(xdut.xagc.vctl)
tran 20n {MACRO_STOP:g}
{wrdata("macro.txt", ["v(outp)", "v(outn)", "v(xdut.pk)", "v(xdut.rep)", "v(xdut.xagc.vctl)"])}
.endc
.end
"""


# MODEL

MODEL_PARAMETERS = (
    "gm1", "gm2", "ota_k3", "ota_k5", "gloss1", "gloss2", "c1_fixed", "c2_fixed", "c_unit",
    "w0", "w1", "w2", "w3", "w4", "w5", "w6", *(f"w{i}{j}" for i, j in PAIRS),
    "i_steer", "gm_agc", "gm_exponent", "v_compress", "v_compress4",
    "k_couple", "n_ut", "i_unit", "c_hold", "v_amp", "rep_fraction", "rel_step", "t_ready",
    "i_int", "v_int", "v_offset", "g_int", "t_mirror", "r_zero", "c_int", "c_ripple", "v_steer", "v_preset", "v_boost",
)


# Set only where a run needs them, otherwise the source's defaults hold.
START_PARAMETERS = ("g_attack", "v_attack", "t_watchdog")


def model_card(parameters, name="osc"):
    missing = [key for key in MODEL_PARAMETERS if key not in parameters]
    if missing:
        raise BenchError(f"no value for model parameter(s) {', '.join(missing)}")
    keys = MODEL_PARAMETERS + tuple(key for key in START_PARAMETERS if key in parameters)
    lines = [f".model {name} maaratone_osc v_logic=1.2"]
    for start in range(0, len(keys), 6):
        lines.append("+ " + " ".join(f"{key}={parameters[key]:.9g}" for key in keys[start:start + 6]))
    return "\n".join(lines)


def kick_volts(parameters, code=CODE):
    """Differential step on n2 that the macro's 10 fC kick gives."""
    return -2 * KICK_CHARGE / (parameters["c2_fixed"] + code_units(parameters, code) * parameters["c_unit"])


def model_deck(parameters, codes, stop, measure_from=None):
    """One model core per code. With measure_from, ngspice measures each core's frequency itself."""
    cores = []
    for code in codes:
        cores.append(f"Ncore{code} en kick{code} {code_bits(code)} v1_{code} v2_{code} pk_{code} vctl_{code} q_{code} osc")
        kick = kick_volts(parameters, code)
        cores.append(f"Vkick{code} kick{code} 0 pwl(0 0 {T_KICK:g} 0 {T_KICK + 10e-9:g} {kick:.6g})")
    if measure_from is None:
        names = [f"v(v2_{code})" for code in codes] + [f"v(pk_{code})" for code in codes] + \
                [f"v(vctl_{code})" for code in codes] + [f"v(q_{code})" for code in codes]
        output = wrdata("model.txt", names)
    else:
        output = "\n".join(
            f"meas tran first{code} when v(v2_{code})=0 rise=1 from={measure_from:g}\n"
            f"meas tran last{code} when v(v2_{code})=0 rise=21 from={measure_from:g}"
            for code in codes)
    return f"""Maara-Tone behavioural model, {len(codes)} core(s)
.control
pre_osdi {OSDI}
.endc

* ENABLE, CODE LEVELS AND KICKS
Ven en 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 20e-9:g} 1.2)
Vhi hi 0 1.2
Vlo lo 0 0
{model_card(parameters)}
{chr(10).join(cores)}

.options reltol=1e-5 abstol=1e-15 method=gear

.control
set num_threads=1
tran 5n {stop:g} 0 5n
{output}
.endc
.end
"""


def build_osdi(folder):
    """Compile model/maaratone_osc.va into the run folder, so a patched tree is what runs."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / OSDI
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start openvaf ({error})") from None
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE}, see {folder / 'openvaf.log'}")
    return target


# EXTRACTION

class Blocks:
    """Block simulations at one corner and the model parameters derived from them."""

    def __init__(self, header, netlist, folder, ngspice="ngspice"):
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.ngspice = ngspice
        self.vdd, self.temp = header_conditions(header)
        self.notes = []
        self.seconds = {}

    def run(self, name, title, body, outputs=(), operating_point=False):
        """One block deck in its own folder.

        Where the deck's figures start from its first operating point, one that converged only
        through ngspice's transient fallback fails it. A sweep point may fall back: every state
        of these blocks is then set by their inputs, and the fits judge the sweeps.
        """
        deck = deck_text(title, self.header, self.netlist, body)
        start = time.monotonic()
        log = simulate(self.folder / name, deck, outputs=outputs, ngspice=self.ngspice)
        self.seconds[name] = time.monotonic() - start
        if operating_point:
            before, marker, _ = log.partition(OP_DONE)
            if not marker:
                raise BenchError(f"{name}: the log holds no {OP_DONE!r}")
            if used_fallback(before):
                raise BenchError(f"{name}: the operating point converged only through the transient fallback")
        return log

    def data(self, name, output):
        try:
            return read_wrdata(self.folder / name / output)
        except MeasureError as error:
            raise BenchError(str(error)) from None

    def note(self, text):
        self.notes.append(text)

    # DETECTOR

    def detector(self, p):
        log = self.run("detector_op", "peak detector at rest, its pk admittance", detector_op_body(),
                       ["pk_admittance.txt"], operating_point=True)
        levels = printed(log, ["pk_zero", "rep_level", "rel_level", "rdy_level"])
        if levels["rdy_level"] < self.vdd / 2:
            raise BenchError(f"the detector is not ready at its operating point (rdy {levels['rdy_level']:.3g} V)")
        data = self.data("detector_op", "pk_admittance.txt")
        w = 2 * math.pi * data["time"]
        conductance = float(np.mean(data["yr"]))
        capacitance = float(np.mean(data["yi"] / w))
        if conductance <= 0 or capacitance <= 0:
            raise BenchError(f"pk admittance gives {conductance:.3g} S and {capacitance:.3g} F")

        self.run("detector_tran", "peak detector against amplitude", detector_tran_body(), ["detector.txt"])
        data = self.data("detector_tran", "detector.txt")
        t = data["time"]
        start, stop = DETECTOR_WINDOW
        middle = 0.5 * (start + stop)
        readings = []
        for index, amplitude in enumerate(DETECTOR_AMPLITUDES):
            pk = data[f"v(pk{chr(ord('a') + index)})"]
            first = float(np.mean(pk[(t >= start) & (t < middle)]))
            second = float(np.mean(pk[(t >= middle) & (t <= stop)]))
            if abs(second - first) > 0.2e-3:
                raise BenchError(f"pk at {1e3 * amplitude:g} mV still moves {1e3 * (second - first):.2f} mV")
            readings.append(0.5 * (first + second) - levels["pk_zero"])
        k_couple, n_ut, rms = fit_detector(DETECTOR_AMPLITUDES, readings)
        self.note(f"detector fit: k_couple {k_couple:.4f}, n_ut {1e3 * n_ut:.2f} mV, {1e6 * rms:.1f} uV rms")

        self.run("ready", "peak detector's ready timer from enable", ready_body(), ["ready.txt"])
        data = self.data("ready", "ready.txt")
        ready = crossings(data["time"], data["v(rdy)"], self.vdd / 2, "rising")
        if ready.size == 0:
            raise BenchError(f"rdy never rises within {1e6 * READY_STOP:g} us of the start")

        rep = levels["rep_level"] - levels["pk_zero"]
        p.update(
            k_couple=k_couple, n_ut=n_ut, i_unit=conductance * n_ut / 2, c_hold=capacitance,
            v_amp=VAMP - VCM, rep_fraction=1 - (rep + n_ut * math.log(3.0)) / (VAMP - VCM),
            rel_step=levels["rep_level"] - levels["rel_level"], t_ready=float(ready[0]) - T_ENABLE)
        settled = amplitude_for_reading(rep, k_couple, n_ut)
        p["extra"].update(
            pk_zero=levels["pk_zero"], rep_level=levels["rep_level"], rel_level=levels["rel_level"],
            detector_amp=settled,
            conduction_offset=0.5 * k_couple * settled - detector_reading([settled], k_couple, n_ut)[0])

    # AGC INTEGRATOR AND STEERING

    def integrator(self, p):
        extra = p["extra"]
        log = self.run("integrator", "AGC integrator, its steering and its loop filter",
                       integrator_body(self.vdd, extra["rep_level"], extra["rel_level"]),
                       ["steering.txt", "integrator.txt", "filter.txt"], operating_point=True)
        levels = printed(log, ["vpre", "centre"])

        steering = self.data("integrator", "steering.txt")
        vctl = steering["time"]
        centre, v_steer, rms = fit_share(vctl, steering["share_low"])
        centre_high, v_steer_high, rms_high = fit_share(vctl, steering["share_high"])
        self.note(f"steering fit: centre {centre:.4f} V, v_steer {1e3 * v_steer:.2f} mV ({rms:.4f} rms); "
                  f"start latch set: centre {centre_high:.4f} V, v_steer {1e3 * v_steer_high:.2f} mV")
        i_steer = float(np.interp(centre, vctl, steering["total"]))

        data = self.data("integrator", "integrator.txt")
        i_int, v_int, v_offset, rms = fit_integrator(data["time"], data["iout"], extra["rep_level"])
        self.note(f"integrator fit: {1e9 * rms:.3f} nA rms")

        data = self.data("integrator", "filter.txt")
        g_int, c_ripple, c_int, r_zero = fit_filter(data["time"], data["yr"] + 1j * data["yi"])

        # The release: the pk side of the pair draws at once, the mirrored side lags.
        log = self.run("release", "AGC integrator's preset level, and its release with pk just above rel",
                       release_body(extra["rep_level"], extra["rel_level"]), ["release.txt"], operating_point=True)
        levels.update(printed(log, ["vset"]))
        data = self.data("release", "release.txt")
        drive = math.tanh((extra["rep_level"] + v_offset - extra["rel_level"] - RELEASE_PK) / v_int)
        t_mirror = mirror_lag(data["time"], data["i(vctl)"], data["v(xagc.q)"], self.vdd, 0.5 * i_int * (1 - drive),
                              g_int * (levels["vset"] - centre))

        p.update(i_steer=i_steer, v_steer=v_steer, v_boost=centre - centre_high, v_preset=levels["vset"] - centre,
                 i_int=i_int, v_int=v_int, v_offset=v_offset, g_int=g_int, t_mirror=t_mirror, r_zero=r_zero,
                 c_int=c_int, c_ripple=c_ripple)
        extra.update(centre=centre, vpre=levels["vpre"])

    # GM1 AND GM2 COMPRESSION

    def ota(self, p):
        self.run("ota", "ota DC transfer, outputs held at vcm", ota_body(), ["ota.txt"])
        data = self.data("ota", "ota.txt")
        v, i = data["time"], data["iout"]
        ratios = [(a, describing_ratio(v, i, a)) for a in DF_AMPLITUDES]
        p["ota_k3"], p["ota_k5"], rms = fit_odd_terms(ratios)
        p["extra"]["ota_gm"] = slope_at_zero(v, i)
        self.note(f"ota describing function: {', '.join(f'{1e3 * a:g} mV {r:.5f}' for a, r in ratios)}; "
                  f"fit rms {rms:.1e}")

    # GM3 AND GM4 CELLS

    def ota_agc(self, p):
        self.run("ota_agc", "ota_agc DC transfer wired as gm3 and as gm4, against tail current", ota_agc_body(),
                 ["ota_agc.txt"])
        data = self.data("ota_agc", "ota_agc.txt")
        v = data["time"]
        chosen = list(enumerate(OTA_AGC_CURRENTS))
        cells = [split_cell(v, data[f"d{k}"], data[f"n{k}"]) for k, _ in chosen]
        reference = 0.5 * p["i_steer"]
        gm_agc, exponent = power_law([c for _, c in chosen], [cell["gm"] for cell in cells], reference)

        # gm4's drain swings against its gate, so the cell compresses harder wired as gm4.
        points3 = [(c, a, cell["ratio3"][a]) for (_, c), cell in zip(chosen, cells) for a in DF_AMPLITUDES]
        points4 = [(c, a, cell["ratio4"][a]) for (_, c), cell in zip(chosen, cells) for a in DF_AMPLITUDES]
        v_compress, rms3 = fit_v_compress(points3, reference, exponent)
        v_compress4, rms4 = fit_v_compress(points4, reference, exponent)
        gms = ", ".join(f"{1e6 * cell['gm']:.2f}" for cell in cells)
        outputs = ", ".join(f"{1e6 * cell['g_out']:.2f}" for cell in cells)
        self.note(f"ota_agc: Gm {gms} uS and output {outputs} uS at "
                  f"{', '.join(f'{1e6 * c:g}' for _, c in chosen)} uA; compression fit rms {rms3:.4f} as gm3, "
                  f"{rms4:.4f} as gm4")
        p.update(gm_agc=gm_agc, gm_exponent=exponent, v_compress=v_compress, v_compress4=v_compress4)

    # TRIM ARRAY

    def trim(self, p):
        self.run("trim", "trim_array capacitance against code, 1 V differential", trim_body(), ["trim.txt"])
        data = self.data("trim", "trim.txt")
        w = 2 * math.pi * data["time"][0]
        capacitances = [float(data[f"c{code}"][0]) / w for code in TRIM_CODES]
        unit, c_zero, weights, pairs, rms = trim_fit(TRIM_CODES, capacitances)
        self.note(f"array fit: {1e15 * rms:.2f} fF rms over {len(TRIM_CODES)} codes")
        p.update(c_unit=unit, **{f"w{bit}": weight for bit, weight in enumerate(weights)})
        p.update({f"w{i}{j}": pair for (i, j), pair in zip(PAIRS, pairs)})
        p["extra"]["array"] = dict(zip(TRIM_CODES, capacitances))

    # CORE

    def core(self, p):
        extra = p["extra"]
        shares = np.array(STEER_SHARES)
        vctls = extra["centre"] + p["v_steer"] * np.arctanh(2 * shares - 1)
        log = self.run("core", f"core admittance at code {CODE}, slicer apart", core_body(CODE, vctls), ["core.txt"],
                       operating_point=True)
        names = [f"i{cell}_{point}" for point in range(len(vctls)) for cell in (3, 4)] + ["cm1"]
        currents = printed(log, names)
        data = self.data("core", "core.txt")
        hz = data["time"]

        points = []
        for point in range(len(vctls)):
            z = {name: data[f"{name}r{point}"] + 1j * data[f"{name}i{point}"] for name in ("z11", "z21", "z12", "z22")}
            points.append(admittance(z["z11"], z["z21"], z["z12"], z["z22"]))

        # The slicer sits at its metastable point in an operating point, where its input
        # capacitance is negative, so it is simulated apart at n1's amplitude and added.
        y11, y12, y21, y22 = points[0]
        f_guess, _ = linear_frequency(hz, y11, y12, y21, y22)
        w = 2 * math.pi * hz
        c1 = float(np.interp(f_guess, hz, y11.imag / w))
        c2 = float(np.interp(f_guess, hz, y22.imag / w))
        y_slicer = self.slicer(currents["cm1"], 2 * (VAMP - VCM) * math.sqrt(c2 / c1), f_guess)

        figures = []
        for point, (y11, y12, y21, y22) in enumerate(points):
            y11 = y11 + y_slicer.real + 1j * w * y_slicer.imag
            f_linear, _ = linear_frequency(hz, y11, y12, y21, y22)
            at = lambda values: float(np.interp(f_linear, hz, values))  # noqa: E731
            i3, i4 = currents[f"i3_{point}"], currents[f"i4_{point}"]
            figures.append(dict(
                hz=f_linear, share=i4 / (i3 + i4), i3=i3, i4=i4,
                c1=at(y11.imag / w), c2=at(y22.imag / w), g1=at(y11.real), g2=at(y22.real),
                gm1=at((-y12).real), gm2=at(y21.real)))

        # Balance: the share where the small-signal damping b is zero.
        first, second = figures
        damping = [f["g2"] / f["c2"] + f["g1"] / f["c1"] for f in figures]
        if damping[0] == damping[1]:
            raise BenchError("the damping does not move with the steering")
        fraction = damping[0] / (damping[0] - damping[1])
        balance = {key: first[key] + fraction * (second[key] - first[key]) for key in first}
        self.note(f"core: share {first['share']:.3f} and {second['share']:.3f} give damping "
                  f"{damping[0]:.4g} and {damping[1]:.4g} /s; balance at share {balance['share']:.3f}")

        i_steer = p["i_steer"]
        net = agc_gm(p, (1 - balance["share"]) * i_steer) - 2 * agc_gm(p, 0.5 * balance["share"] * i_steer)
        units64 = code_units(p, CODE)
        p.update(gm1=balance["gm1"], gm2=balance["gm2"], gloss1=balance["g1"], gloss2=balance["g2"] - net,
                 c1_fixed=balance["c1"] - units64 * p["c_unit"], c2_fixed=balance["c2"] - units64 * p["c_unit"])
        if p["gloss2"] < 0:
            raise BenchError(f"gloss2 comes out negative ({1e6 * p['gloss2']:.3g} uS)")
        extra.update(linear_hz=balance["hz"], balance_share=balance["share"], c1=balance["c1"], c2=balance["c2"],
                     slicer_c=float(y_slicer.imag), slicer_g=float(y_slicer.real))

    def slicer(self, cm, amplitude, hz):
        """Large-signal admittance of the slicer's input pair, per side (real: S, imaginary: F)."""
        step = 1 / (hz * 400)
        self.run("slicer", "slicer input current at n1's amplitude", slicer_body(cm, amplitude, hz, step),
                 ["slicer.txt"])
        data = self.data("slicer", "slicer.txt")
        t = data["time"]
        start, stop = SLICER_PERIODS[0] / hz, SLICER_PERIODS[1] / hz
        drive = fundamental(t, 0.5 * amplitude * np.sin(2 * math.pi * hz * t), hz, start, stop)
        current = fundamental(t, -data["i(vp)"] - data["i(vn)"], hz, start, stop)
        y = current / (2 * drive)
        return complex(y.real, y.imag / (2 * math.pi * hz))

    def extract(self):
        p = {"extra": {}}
        self.detector(p)
        self.integrator(p)
        self.ota(p)
        self.ota_agc(p)
        self.trim(p)
        self.core(p)
        self.note("block decks: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in self.seconds.items()))
        return p


# RUNS

def run_model(folder, osdi, parameters, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(osdi, folder / OSDI)
    simulate(folder, model_deck(parameters, [CODE], MODEL_STOP), outputs=["model.txt"], ngspice=ngspice, name="model")
    data = read_wrdata(folder / "model.txt")
    figures = oscillation_figures(data["time"], data[f"v(v2_{CODE})"])
    tail = data["time"] >= data["time"][-1] - FINAL_PERIODS / figures["hz"]
    figures["vctl"] = float(np.mean(data[f"v(vctl_{CODE})"][tail]))
    return data, figures


def run_macro(header, netlist, folder, ngspice="ngspice"):
    deck = deck_text(f"Maara-Tone macro at code {CODE} for the model bench", header, netlist, MACRO_BODY)
    simulate(folder, deck, outputs=["macro.txt"], ngspice=ngspice)
    data = read_wrdata(Path(folder) / "macro.txt")
    figures = oscillation_figures(data["time"], signal(data, "v(outp)-v(outn)"))
    tail = data["time"] >= data["time"][-1] - FINAL_PERIODS / figures["hz"]
    figures["pk_minus_rep"] = float(np.mean((data["v(xdut.pk)"] - data["v(xdut.rep)"])[tail]))
    figures["vctl"] = float(np.mean(data["v(xdut.xagc.vctl)"][tail]))
    return figures


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


PARAMETER_FIGURES = (
    ("gm1_us", "gm1", 1e6), ("gm2_us", "gm2", 1e6), ("ota_k3", "ota_k3", 1),
    ("ota_k5", "ota_k5", 1),
    ("gloss1_us", "gloss1", 1e6), ("gloss2_us", "gloss2", 1e6),
    ("c1_fixed_pf", "c1_fixed", 1e12), ("c2_fixed_pf", "c2_fixed", 1e12), ("c_unit_ff", "c_unit", 1e15),
    ("w0", "w0", 1), ("w1", "w1", 1), ("w2", "w2", 1), ("w3", "w3", 1), ("w4", "w4", 1), ("w5", "w5", 1),
    ("w6", "w6", 1), ("i_steer_ua", "i_steer", 1e6), ("gm_agc_us", "gm_agc", 1e6),
    ("gm_exponent", "gm_exponent", 1), ("v_compress_v", "v_compress", 1),
    ("v_compress4_v", "v_compress4", 1),
    ("k_couple", "k_couple", 1), ("n_ut_mv", "n_ut", 1e3), ("i_unit_na", "i_unit", 1e9),
    ("c_hold_pf", "c_hold", 1e12), ("rep_fraction", "rep_fraction", 1), ("rel_step_mv", "rel_step", 1e3),
    ("t_ready_us", "t_ready", 1e6), ("i_int_na", "i_int", 1e9), ("v_int_mv", "v_int", 1e3),
    ("v_offset_mv", "v_offset", 1e3), ("g_int_ns", "g_int", 1e9), ("t_mirror_us", "t_mirror", 1e6),
    ("r_zero_kohm", "r_zero", 1e-3),
    ("c_int_pf", "c_int", 1e12), ("c_ripple_pf", "c_ripple", 1e12), ("v_steer_mv", "v_steer", 1e3),
    ("v_preset_mv", "v_preset", 1e3), ("v_boost_mv", "v_boost", 1e3),
)
EXTRA_FIGURES = (
    ("linear_khz", "linear_hz", 1e-3), ("c1_pf", "c1", 1e12), ("c2_pf", "c2", 1e12),
    ("slicer_c_ff", "slicer_c", 1e15), ("balance_share", "balance_share", 1),
    ("detector_offset_mv", "conduction_offset", 1e3), ("detector_amp_mv", "detector_amp", 1e3),
)


def parameter_lines(parameters):
    lines = [f"{name} = {parameters[key] * scale:.6g}" for name, key, scale in PARAMETER_FIGURES]
    extra = parameters["extra"]
    lines += [f"{name} = {extra[key] * scale:.6g}" for name, key, scale in EXTRA_FIGURES]
    return lines


def bench(args):
    """The signoff bench: block simulations, the model and the macro at code 64, one corner."""
    cpu = children_cpu()
    start = time.monotonic()
    header, netlist, folder = signoff_inputs()
    header_text = header.read_text()
    blocks = Blocks(header_text, netlist, folder / "blocks", args.ngspice)
    osdi = build_osdi(folder)

    def macro():
        return run_macro(header_text, netlist, folder / "macro", args.ngspice)

    # The macro needs nothing from the blocks, so it runs beside them when two simulations may.
    with ThreadPoolExecutor(max_workers=1) as pool:
        macro_job = pool.submit(macro) if args.jobs > 1 else None
        try:
            parameters = blocks.extract()
            (folder / "model.card").write_text(model_card(parameters) + "\n")
            _, model = run_model(folder / "model", osdi, parameters, args.ngspice)
        finally:
            if macro_job is not None:
                macro_job.exception()
        circuit = macro_job.result() if macro_job is not None else macro()

    for note in blocks.notes:
        print(f"model: {note}", file=sys.stderr)
    for name, figures in (("model", model), ("circuit", circuit)):
        late = "" if figures["settled"] else ", not settled by the end of the record"
        print(f"model: {name} {figures['hz'] / 1e3:.3f} kHz, {1e3 * figures['amplitude']:.1f} mV, "
              f"{figures['settle']:.1f} cycles{late}, {figures['overshoot']:.1f}% overshoot", file=sys.stderr)
    print(f"model: circuit pk - rep {1e3 * circuit['pk_minus_rep']:.2f} mV, vctl {circuit['vctl']:.4f} V",
          file=sys.stderr)

    # vctl of both, from the steering centre of the integrator bench
    centre = parameters["extra"]["centre"]

    lines = [
        f"freq_error_pct = {(model['hz'] / circuit['hz'] - 1) * 100:.6g}",
        f"model_khz = {model['hz'] / 1e3:.6g}",
        f"circuit_khz = {circuit['hz'] / 1e3:.6g}",
        f"model_amp_mv = {1e3 * model['amplitude']:.6g}",
        f"circuit_amp_mv = {1e3 * circuit['amplitude']:.6g}",
        f"model_startup_cycles = {model['settle']:.6g}",
        f"circuit_startup_cycles = {circuit['settle']:.6g}",
        f"model_overshoot_pct = {model['overshoot']:.6g}",
        f"circuit_overshoot_pct = {circuit['overshoot']:.6g}",
        f"model_vctl_mv = {1e3 * model['vctl']:.6g}",
        f"circuit_vctl_mv = {1e3 * (circuit['vctl'] - centre):.6g}",
        *parameter_lines(parameters),
    ]
    cpu = children_cpu() - cpu
    print(f"model: {cpu:.0f} CPU-s in simulations, {time.monotonic() - start:.0f} s", file=sys.stderr)
    lines.append(f"cpu_s = {cpu:.4g}")
    print("\n".join(lines))
    return 0


# RUNS OUTSIDE SIGNOFF

def local_blocks(name, process, extreme, vdd, temp, folder, ngspice="ngspice"):
    """Blocks at a corner of the kit's own, for the make targets."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = kit_header(name, process, extreme, vdd, temp)
    (folder / "header.spice").write_text(header)
    netlist = local_netlist(folder / "cells.spice")
    return Blocks(header, netlist, folder / "blocks", ngspice)


def params(args):
    process, extreme, vdd, temp = CORNERS[args.corner]
    blocks = local_blocks(args.corner, process, extreme, vdd, temp, args.out / args.corner, args.ngspice)
    parameters = blocks.extract()
    for note in blocks.notes:
        print(f"model: {note}", file=sys.stderr)
    folder = args.out / args.corner
    (folder / "model.card").write_text(model_card(parameters) + "\n")
    _, model = run_model(folder / "model", build_osdi(folder), parameters, args.ngspice)
    print(f"model_khz = {model['hz'] / 1e3:.6g}")
    print(f"model_amp_mv = {1e3 * model['amplitude']:.6g}")
    print(f"model_startup_cycles = {model['settle']:.6g}")
    print(f"model_overshoot_pct = {model['overshoot']:.6g}")
    print("\n".join(parameter_lines(parameters)))
    return 0


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def parameter_table(columns):
    """Rows of name and one value per column, from parameter_lines of each."""
    names = [line.split(" = ")[0] for line in next(iter(columns.values()))]
    values = {key: dict(line.split(" = ") for line in lines) for key, lines in columns.items()}
    return [[name, *(values[key][name] for key in columns)] for name in names]


def code_frequencies(folder, osdi, parameters, ngspice):
    """Settled frequency of the model at every code, one deck with a core per code."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(osdi, folder / OSDI)
    log = simulate(folder, model_deck(parameters, range(128), CODES_STOP, CODES_FROM), ngspice=ngspice, name="codes")
    times = printed(log, [f"{edge}{code}" for code in range(128) for edge in ("first", "last")])
    return np.array([20 / (times[f"last{code}"] - times[f"first{code}"]) for code in range(128)])


def corner_codes(corner, args):
    process, extreme, vdd, temp = CORNERS[corner]
    folder = (args.out / "codes" / corner).resolve()
    blocks = local_blocks(corner, process, extreme, vdd, temp, folder, args.ngspice)
    parameters = blocks.extract()
    hz = code_frequencies(folder / "model", build_osdi(folder), parameters, args.ngspice)

    # The array alone at every code: the model's frequency at 64 scaled by the capacitance
    # that the array itself adds at each code, as a check on the pair terms.
    blocks.run("trim_all", "trim_array capacitance at every code", trim_body(range(128)), ["trim.txt"])
    data = blocks.data("trim_all", "trim.txt")
    w = 2 * math.pi * data["time"][0]
    array = np.array([float(data[f"c{code}"][0]) / w for code in range(128)])
    extra = parameters["extra"]
    shift = array - array[CODE]
    array_hz = hz[CODE] * np.sqrt(extra["c1"] * extra["c2"] / ((extra["c1"] + shift) * (extra["c2"] + shift)))
    return parameters, hz, array_hz


def step_summary(hz):
    """Worst (largest) step, smallest step and whether every step lowers the frequency, in percent."""
    steps = (hz[:-1] / hz[1:] - 1) * 100
    return float(steps.max()), int(np.argmax(steps)), float(steps.min()), int(np.argmin(steps)), bool(np.all(steps > 0))


def codes(args):
    """Frequency of the model against all 128 codes at the three corners, into doc/model/."""
    with ThreadPoolExecutor(max_workers=min(args.jobs, len(CORNERS))) as pool:
        jobs = {corner: pool.submit(corner_codes, corner, args) for corner in CORNERS}
        results = {corner: job.result() for corner, job in jobs.items()}

    table = [[code] for code in range(128)]
    summary = []
    for corner, (parameters, hz, array_hz) in results.items():
        for code in range(128):
            table[code] += [f"{hz[code] / 1e3:.4f}", f"{array_hz[code] / 1e3:.4f}"]
        worst, worst_code, smallest, smallest_code, monotonic = step_summary(hz)
        array_worst, array_code, array_smallest, array_smallest_code, array_monotonic = step_summary(array_hz)
        nearest = int(np.argmin(np.abs(hz - 500e3)))
        summary.append([corner, f"{hz[0] / 1e3:.3f}", f"{hz[CODE] / 1e3:.3f}", f"{hz[127] / 1e3:.3f}", nearest,
                        f"{worst:.4f}", worst_code, f"{smallest:.4f}", smallest_code, "yes" if monotonic else "no",
                        f"{array_worst:.4f}", array_code, f"{array_smallest:.4f}", array_smallest_code,
                        "yes" if array_monotonic else "no",
                        f"{100 * float(np.max(np.abs(hz / array_hz - 1))):.4f}"])
        print(f"{corner}: {hz[0] / 1e3:.2f} to {hz[127] / 1e3:.2f} kHz, code {nearest} nearest 500 kHz, worst step "
              f"{worst:.3f}% from code {worst_code}, smallest {smallest:.3f}% from code {smallest_code}, "
              f"{'monotonic' if monotonic else 'NOT monotonic'}")

    header = ["code"] + [f"{corner}_{kind}_khz" for corner in CORNERS for kind in ("model", "array")]
    write_csv(args.doc / "codes.csv", header, table)
    write_csv(args.doc / "codes_summary.csv",
              ["corner", "code0_khz", "code64_khz", "code127_khz", "code_nearest_500k", "worst_step_pct",
               "worst_step_from", "smallest_step_pct", "smallest_step_from", "monotonic", "array_worst_step_pct",
               "array_worst_step_from", "array_smallest_step_pct", "array_smallest_step_from", "array_monotonic",
               "model_against_array_pct"], summary)
    write_csv(args.doc / "codes_params.csv", ["name", *CORNERS],
              parameter_table({corner: parameter_lines(result[0]) for corner, result in results.items()}))
    return 0


def envelope_point(vdd, temp, args):
    name = f"tt_{vdd:g}V_{temp:g}C".replace("-", "m")
    folder = (args.out / "envelope" / name).resolve()
    blocks = local_blocks(name, "tt", "typ", vdd, temp, folder, args.ngspice)
    parameters = blocks.extract()
    data, figures = run_model(folder / "model", build_osdi(folder), parameters, args.ngspice)
    t = data["time"]
    falls = crossings(t, data[f"v(q_{CODE})"], 0.5, "falling")
    figures["release"] = float(falls[0]) - T_ENABLE if falls.size else math.nan
    keep = t >= T_ENABLE
    figures["trace"] = period_amplitudes(t[keep], data[f"v(v2_{CODE})"][keep], 0.0)
    return parameters, figures


def envelope(args):
    """Start-up envelope of the model over supply and temperature at tt, into doc/model/."""
    points = [(vdd, temp) for vdd in ENVELOPE_SUPPLIES for temp in ENVELOPE_TEMPERATURES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(envelope_point, vdd, temp, args) for vdd, temp in points]
        results = [job.result() for job in jobs]

    rows, traces, columns = [], [], {}
    for (vdd, temp), (parameters, figures) in zip(points, results):
        rows.append([f"{vdd:g}", f"{temp:g}", f"{figures['hz'] / 1e3:.3f}", f"{1e3 * figures['amplitude']:.2f}",
                     f"{figures['settle']:.1f}", "yes" if figures["settled"] else "no", f"{figures['overshoot']:.2f}",
                     f"{1e6 * figures['release']:.2f}"])
        middles, amplitudes = figures["trace"]
        traces += [[f"{vdd:g}", f"{temp:g}", f"{1e6 * m:.3f}", f"{1e3 * a:.3f}"] for m, a in zip(middles, amplitudes)]
        columns[f"{vdd:g}V_{temp:g}C"] = parameter_lines(parameters)
        print(f"{vdd:g} V, {temp:g} C: {figures['hz'] / 1e3:.2f} kHz, {1e3 * figures['amplitude']:.1f} mV, "
              f"{figures['settle']:.1f} cycles{'' if figures['settled'] else ' (not settled)'}, "
              f"{figures['overshoot']:.1f}% overshoot, released at {1e6 * figures['release']:.1f} us")
    write_csv(args.doc / "envelope.csv", ["vdd", "temp", "model_khz", "amp_mv", "settle_cycles", "settled",
                                          "overshoot_pct", "release_us"], rows)
    write_csv(args.doc / "envelope_traces.csv", ["vdd", "temp", "time_us", "amp_mv"], traces)
    write_csv(args.doc / "envelope_params.csv", ["name", *columns], parameter_table(columns))
    return 0


def window_stimuli(case, t50=None):
    """Enable edges, kicks and the last edge of one start case."""
    first = [(T_ENABLE, 1)]
    if case == "enable":
        return first, [T_ENABLE + KICK_AFTER], T_ENABLE
    if case == "reenable":
        fall = T_ENABLE + REENABLE_FALL
    elif case == "interrupt":
        fall = t50
    else:
        raise BenchError(f"no start case {case!r}")
    edge = fall + (REENABLE_LOW if case == "reenable" else INTERRUPT_LOW)
    return first + [(fall, 0), (edge, 1)], [T_ENABLE + KICK_AFTER, edge + KICK_AFTER], edge


def window_record(folder, osdi, parameters, cores, stop, ngspice):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(osdi, folder / OSDI)
    simulate(folder, window_deck(parameters, cores, stop), outputs=["window.txt"], ngspice=ngspice, name="window")
    return read_wrdata(folder / "window.txt")


def detector_levels(parameters):
    """rep and rel as the model sets them, above pk at rest."""
    rep = parameters["v_amp"] * (1 - parameters["rep_fraction"]) - parameters["n_ut"] * math.log(3.0)
    return rep, rep - parameters["rel_step"]


def window_figures(data, tag, edge, parameters, expiry):
    """Release, growth, lag, settling, overshoot and the highest pk over rep of one core's start
    from its last edge."""
    t = data["time"]
    v2, pk, q = data[f"v(v2_{tag})"], data[f"v(pk_{tag})"], data[f"v(q_{tag})"]
    rep, rel = detector_levels(parameters)
    fall, cause = start_release(t, q, pk, edge, rel, expiry)
    try:
        settle, overshoot = settle_and_overshoot(t, v2, edge, final_periods=WINDOW_FINAL_PERIODS)
        settled = True
    except NotSettled as error:
        settle, overshoot, settled = error.bound_cycles, error.overshoot_pct, False
    keep = t >= edge
    middles, amplitudes = period_amplitudes(t[keep], v2[keep], 0.0)
    final = float(np.mean(amplitudes[-WINDOW_FINAL_PERIODS:]))
    hz = WINDOW_FINAL_PERIODS / (middles[-1] - middles[-1 - WINDOW_FINAL_PERIODS])
    figures = {"edge": edge, "fall": fall, "cause": cause, "settle": settle, "settled": settled, "overshoot": overshoot,
               "final": final, "hz": hz, "growth": math.nan, "release_pct": math.nan, "lag": math.nan,
               "lag_formula": math.nan, "pk_over_rep": float(np.max(pk[keep])) - rep}
    try:
        figures["growth"] = growth_per_cycle(t, v2, edge + KICK_AFTER + 2 / hz, t[-1] if fall is None else fall)
    except MeasureError:
        pass
    if cause == "comparator":
        at_release = envelope_at(t[keep], v2[keep], fall, level=0.0)
        figures["release_pct"] = 100 * at_release / final
        figures["lag"] = float(detector_reading([at_release], parameters["k_couple"], parameters["n_ut"])[0]
                               - np.interp(fall, t, pk))

        # The growth slows as the cells compress, so the lag's formula takes it over the last period.
        try:
            growth = at_release / envelope_at(t[keep], v2[keep], fall - 1 / hz, level=0.0)
            figures["lag_formula"] = detector_lag(parameters, at_release, growth, hz)
        except (MeasureError, BenchError):
            pass
    return figures


def first_reaching(t, x, level, after):
    """Middle of the first period after a time whose amplitude reaches level, None if none does."""
    keep = t >= after
    middles, amplitudes = period_amplitudes(t[keep], x[keep], 0.0)
    reached = np.flatnonzero(amplitudes >= level)
    return float(middles[reached[0]]) if reached.size else None


def settle_text(settle, settled):
    return f"{settle:.1f}" if settled else f">{settle:.0f}"


def window(args):
    """Start cases of the model against the x that the preset and boost hold, at tt, with and
    without the fast attack, into doc/model/."""
    process, extreme, vdd, temp = WINDOW_POINT
    name = f"{process}_{vdd:g}V_{temp:g}C"
    folder = (args.out / "window").resolve()
    blocks = local_blocks(name, process, extreme, vdd, temp, folder / "blocks", args.ngspice)
    parameters = blocks.extract()
    for note in blocks.notes:
        print(f"model: {note}", file=sys.stderr)
    osdi = build_osdi(folder)

    # LEVELS AND SWEEP
    watchdog = model_defaults()["t_watchdog"]
    rep, rel = detector_levels(parameters)
    boosts = [boost_for_x(parameters, x) for x in WINDOW_X]
    attacks = {"off": 0.0, "on": ATTACK_SHARE * parameters["gm1"]}
    tags = [f"x{index:02d}" for index in range(len(WINDOW_X))]
    print(f"model: rep {1e3 * rep:.2f} mV, rel {1e3 * rel:.2f} mV above pk at rest, watchdog "
          f"{1e6 * watchdog:g} us after ready, g_attack {1e6 * attacks['on']:.3f} uS", file=sys.stderr)

    def run(case, attack, times=None):
        cores, edges = [], {}
        for index, tag in enumerate(tags):
            if case == "interrupt" and times[index] is None:
                continue
            stimulus, kicks, edge = window_stimuli(case, None if times is None else times[index])
            overrides = {"v_boost": boosts[index], "g_attack": attacks[attack]}
            cores.append((tag, overrides, stimulus, kicks))
            edges[tag] = edge
        stop = max(edges.values()) + WINDOW_RECORD
        data = window_record(folder / f"{case}_{attack}", osdi, parameters, cores, stop, args.ngspice)
        return data, edges

    # The enable record times the interrupt: en falls where the envelope first reaches 50 mV.
    workers = min(args.jobs, 2)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {("enable", attack): pool.submit(run, "enable", attack) for attack in attacks}
        records = {key: job.result() for key, job in jobs.items()}
    data, _ = records[("enable", "off")]
    times = [first_reaching(data["time"], data[f"v(v2_{tag})"], INTERRUPT_LEVEL, T_ENABLE + KICK_AFTER)
             for tag in tags]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(case, attack): pool.submit(run, case, attack, times)
                for case in WINDOW_CASES[1:] for attack in attacks}
        records.update({key: job.result() for key, job in jobs.items()})

    # FIGURES
    # A case without figures fails its point of the sweep and says why.
    figures, missing = {}, {}
    for (case, attack), (data, edges) in records.items():
        for index, tag in enumerate(tags):
            key = (WINDOW_X[index], attack, case)
            if tag not in edges:
                missing[key] = f"not run, the envelope never reaches {1e3 * INTERRUPT_LEVEL:g} mV"
                continue
            expiry = edges[tag] + parameters["t_ready"] + watchdog
            try:
                figures[key] = window_figures(data, tag, edges[tag], parameters, expiry)
            except MeasureError as error:
                missing[key] = f"no figures, {error}"

    rows = []
    for attack in attacks:
        for index, x in enumerate(WINDOW_X):
            parts = []
            for case in WINDOW_CASES:
                f = figures.get((x, attack, case))
                if f is None:
                    reason = missing[(x, attack, case)]
                    rows.append([f"{100 * x:g}", attack, case, f"{1e3 * boosts[index]:.3f}", "", "", "", reason]
                                + [""] * 8)
                    parts.append(f"{case} {reason}")
                    continue
                release = "none" if f["fall"] is None else f"{1e6 * (f['fall'] - f['edge']):.2f}"
                rows.append([f"{100 * x:g}", attack, case, f"{1e3 * boosts[index]:.3f}", f"{f['growth']:.4f}",
                             f"{math.exp(math.pi * x):.4f}", release, f["cause"], f"{f['release_pct']:.1f}",
                             f"{1e3 * f['lag']:.2f}", f"{1e3 * f['lag_formula']:.2f}", f"{f['settle']:.1f}",
                             "yes" if f["settled"] else "no", f"{f['overshoot']:.2f}", f"{1e3 * f['final']:.1f}",
                             f"{1e3 * f['pk_over_rep']:.2f}"])
                parts.append(f"{case} {f['cause']} {settle_text(f['settle'], f['settled'])} cycles "
                             f"{f['overshoot']:.1f}% pk-rep {1e3 * f['pk_over_rep']:.1f} mV")
            print(f"attack {attack}, x {100 * x:4.1f}%: " + ", ".join(parts))

    for attack in attacks:
        results = {x: [None if figures.get((x, attack, case)) is None else
                       (figures[(x, attack, case)]["settle"], figures[(x, attack, case)]["settled"],
                        figures[(x, attack, case)]["overshoot"]) for case in WINDOW_CASES] for x in WINDOW_X}
        for limit in OVERSHOOT_LIMITS:
            _, runs = window_runs(results, SETTLE_LIMIT, limit)
            found = ", ".join(f"{100 * low:g} to {100 * high:g}%" for low, high in runs) or "empty"
            print(f"window, attack {attack}, {SETTLE_LIMIT} cycles and under {limit}%: x {found}")

    write_csv(args.doc / "window.csv",
              ["x_pct", "attack", "case", "v_boost_mv", "growth_per_cycle", "exp_pi_x", "release_us", "ended_by",
               "release_pct", "lag_mv", "lag_formula_mv", "settle_cycles", "settled", "overshoot_pct", "final_mv",
               "pk_over_rep_mv"],
              rows)
    write_csv(args.doc / "window_params.csv", ["name", name], parameter_table({name: parameter_lines(parameters)}))
    return 0


ACTIONS = {"bench": bench, "params": params, "codes": codes, "envelope": envelope, "window": window}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Model parameters from block simulations, and the model against the macro.")
    parser.add_argument("action", nargs="?", default="bench", choices=sorted(ACTIONS),
                        help="bench: the signoff bench (default); params: the parameters and the model at a corner "
                             "of the kit; codes, envelope and window: the records of doc/model.rst")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS), help="corner of the params action")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model", help="run folder outside signoff")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "model", help="folder of the records")
    parser.add_argument("--ngspice", default="ngspice", help="simulator command")
    parser.add_argument("--jobs", type=int, default=2, help="simulations run at once")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise BenchError("--jobs must be at least 1")
        return ACTIONS[args.action](args)
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
