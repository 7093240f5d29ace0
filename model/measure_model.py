#!/usr/bin/env python3
"""Figures of the behavioural model deck: frequency per code, settled amplitude and start-up."""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import waveform  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

STATE = re.compile(r"^v\(v2_(\d+)\)$", re.IGNORECASE)
# A default that is an expression of other parameters (g_attack) is not a number, so it is left out.
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?:from\b|;)",
                       re.MULTILINE)
MODEL_SOURCE = Path(__file__).resolve().parent / "maaratone_osc.va"
PAIRS = tuple(itertools.combinations(range(7), 2))
CORE = ("gm1", "gm2", "c1_fixed", "c2_fixed", "c_unit", *(f"w{bit}" for bit in range(7)),
        *(f"w{i}{j}" for i, j in PAIRS))


def model_defaults(path=MODEL_SOURCE):
    """Default values of the core's parameters in the Verilog-A source."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    values = {}
    for name, value in PARAMETER.findall(text):
        if name in values:
            raise MeasureError(f"{path}: parameter {name} is declared twice")
        values[name] = float(value)
    missing = [name for name in CORE if name not in values]
    if missing:
        raise MeasureError(f"{path}: no default for {', '.join(missing)}")
    return values


def code_units(code, parameters):
    units = sum(parameters[f"w{bit}"] for bit in range(7) if code >> bit & 1)
    return units + sum(parameters[f"w{i}{j}"] for i, j in PAIRS if code >> i & 1 and code >> j & 1)


def ideal_frequency(code, parameters):
    """Lossless frequency of the core at a code: w^2 = Gm1 Gm2 / (C1 C2)."""
    units = code_units(code, parameters)
    c1 = parameters["c1_fixed"] + units * parameters["c_unit"]
    c2 = parameters["c2_fixed"] + units * parameters["c_unit"]
    return math.sqrt(parameters["gm1"] * parameters["gm2"] / (c1 * c2)) / (2 * math.pi)


def codes_in(data):
    codes = {}
    for name in data:
        match = STATE.match(name)
        if match:
            codes[int(match.group(1))] = name
    if not codes:
        raise MeasureError("no v(v2_CODE) vector in the file")
    return dict(sorted(codes.items()))


def growth_cycles(t, x, t_kick, fraction=0.9):
    """Cycles of the final frequency from the kick until the envelope first reaches fraction of its final value."""
    middles, amplitudes = waveform.period_amplitudes(t[t >= t_kick], x[t >= t_kick], level=0.0)
    if amplitudes.size <= 20:
        raise MeasureError(f"{amplitudes.size} periods after the kick, more than 20 needed")
    final = float(np.mean(amplitudes[-20:]))
    above = np.flatnonzero(amplitudes >= fraction * final)
    if above.size == 0:
        raise MeasureError(f"envelope never reaches {fraction:g} of its final {final:.6g}")
    final_frequency = waveform.frequency(t, x, t_start=middles[-21])
    return (middles[above[0]] - t_kick) * final_frequency


def measure(path, parameters, t_enable, t_kick, t_settled, start_code):
    data = read_wrdata(path)
    t = data["time"]
    codes = codes_in(data)
    if start_code not in codes:
        raise MeasureError(f"code {start_code} is not in the file")

    figures = []
    for code, name in codes.items():
        measured = waveform.frequency(t, data[name], t_start=t_settled)
        ideal = ideal_frequency(code, parameters)
        figures.append((f"freq_code{code}_khz", measured / 1e3))
        figures.append((f"ideal_code{code}_khz", ideal / 1e3))
        figures.append((f"freq_error_code{code}_pct", (measured / ideal - 1) * 100))

    x = data[codes[start_code]]
    final = waveform.amplitude(t, x, t_start=t_settled)
    figures.append(("amplitude_mv", 1e3 * final))
    settle, overshoot = waveform.settle_and_overshoot(t, x, t_enable)
    figures.append(("growth_cycles", growth_cycles(t, x, t_kick)))
    figures.append(("settle_cycles", settle))
    figures.append(("overshoot_pct", overshoot))

    t_release = release_time(t, data, start_code)
    f_final = waveform.frequency(t, x, t_start=t_settled)
    figures.append(("release_cycles", (t_release - t_enable) * f_final))
    figures.append(("release_pct", 100 * waveform.envelope_at(t, x, t_release, level=0.0) / final))
    return figures


def release_time(t, data, code):
    """First fall of the start latch q through 0.5."""
    name = f"v(q_{code})"
    if name not in data:
        raise MeasureError(f"no {name} vector in the file")
    q = data[name]
    if q[0] < 0.5:
        raise MeasureError("start latch q is not set at the start of the record")
    falls = waveform.crossings(t, q, 0.5, "falling")
    if falls.size == 0:
        raise MeasureError("start latch q never falls")
    return float(falls[0])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wrdata")
    parser.add_argument("--va", default=str(MODEL_SOURCE), help="Verilog-A source whose defaults the deck ran")
    parser.add_argument("--enable", type=float, default=100e-9)
    parser.add_argument("--kick", type=float, default=12e-6)
    parser.add_argument("--settled", type=float, default=300e-6)
    parser.add_argument("--start-code", type=int, default=64)
    args = parser.parse_args(argv)
    try:
        figures = measure(args.wrdata, model_defaults(args.va), args.enable, args.kick, args.settled,
                          args.start_code)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
