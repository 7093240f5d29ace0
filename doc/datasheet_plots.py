#!/usr/bin/env python3
"""Generates the datasheet's plots (doc/plot_*.png) from a signoff run's outputs and the model records."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DRIFT_POINT = re.compile(
    r"^code(\d+)_([\d.]+)V_(m?\d+)C: ([\d.]+) kHz, ([\d.]+) mV(?:, amplitude not settled \(moves ([-+\d.]+)%\))?, \d+ s$"
)
SPECTRUM_START = 130e-6


# RUN OUTPUTS

def drift_points(log):
    """Code, supply, temperature, frequency in kHz, amplitude in mV and settled flag of each drift point."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"no drift log {log}")
    points = []
    for line in log.read_text().splitlines():
        if not re.match(r"^code\d", line):
            continue
        match = DRIFT_POINT.match(line.strip())
        if not match:
            raise MeasureError(f"{log}: unparsed drift line {line.strip()!r}")
        code, vdd, temp, freq, amp, moves = match.groups()
        temp = -int(temp[1:]) if temp.startswith("m") else int(temp)
        points.append((int(code), float(vdd), temp, float(freq), float(amp), moves is None))
    if not points:
        raise MeasureError(f"{log}: no drift point")
    return points


def model_codes(path):
    """Code and frequency in kHz from a model record with the columns code and freq_khz."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no model record {path}")
    lines = [line.split(",") for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or [name.strip() for name in lines[0][:2]] != ["code", "freq_khz"]:
        raise MeasureError(f"{path}: the first line must name the columns code,freq_khz")
    codes, freqs = [], []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            codes.append(int(fields[0]))
            freqs.append(float(fields[1]))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: unparsed line {','.join(fields)!r}") from None
    if len(codes) < 2:
        raise MeasureError(f"{path}: fewer than two codes")
    return np.array(codes), np.array(freqs)


def spectrum(t, x, t_start=SPECTRUM_START, points_per_period=64, harmonics=9):
    """Levels of harmonics 1 to harmonics in dBc over the whole periods after t_start."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    keep = t >= t_start
    t, x = t[keep], x[keep]
    edges = waveform.crossings(t, x, float(np.mean(x)), "rising")
    periods = edges.size - 1
    if periods < 4:
        raise MeasureError(f"{max(periods, 0)} full periods after {t_start:.3g} s, at least 4 needed")
    count = points_per_period * periods
    grid = edges[0] + (edges[-1] - edges[0]) * np.arange(count) / count
    values = np.abs(np.fft.rfft(np.interp(grid, t, x)))
    fundamental = values[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    levels = [20 * math.log10(max(values[h * periods], 1e-30) / fundamental) for h in range(1, harmonics + 1)]
    return np.arange(1, harmonics + 1), np.array(levels)


def envelope(t, x):
    middles, amplitudes = waveform.period_amplitudes(np.asarray(t), np.asarray(x), level=0.0)
    return middles, amplitudes


# PLOTS

def figure(pyplot):
    fig, axes = pyplot.subplots(figsize=(5.6, 3.4), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name, out):
    fig.tight_layout()
    path = Path(out) / name
    fig.savefig(path)
    return path


def plot_codes(pyplot, run, records, out):
    fig, axes = figure(pyplot)
    for corner in CORNERS:
        codes, freqs = model_codes(Path(records) / f"codes_{corner}.csv")
        axes.plot(codes, freqs, color=COLOURS[corner], label=f"model, {corner}")
        points = [p for p in drift_points(Path(run) / "drift" / corner / "command.log") if p[1] == 1.2 and p[2] == 27]
        axes.plot([p[0] for p in points], [p[3] for p in points], "o", color=COLOURS[corner], label=f"transistors, {corner}")
    axes.axhline(500, color="k", linewidth=0.8)
    axes.set_xlabel("capacitor code")
    axes.set_ylabel("frequency (kHz)")
    axes.legend(fontsize=7)
    return save(fig, "plot_freq_code.png", out)


def plot_startup(pyplot, run, out):
    fig, axes = figure(pyplot)
    for corner in CORNERS:
        data = read_wrdata(Path(run) / "startup" / corner / "enable" / "startup.txt")
        t = data["time"]
        x = data["v(outp)"] - data["v(outn)"]
        middles, amplitudes = envelope(t, x)
        axes.plot(middles * 1e6, amplitudes * 1e3, color=COLOURS[corner], label=corner)
    axes.axhline(250, color="k", linewidth=0.8)
    axes.set_xlabel("time from reset (us), en rises at 2 us")
    axes.set_ylabel("amplitude (mV, differential peak)")
    axes.legend(fontsize=7)
    return save(fig, "plot_startup.png", out)


def plot_spectrum(pyplot, run, out):
    fig, axes = figure(pyplot)
    width = 0.25
    for k, corner in enumerate(CORNERS):
        data = read_wrdata(Path(run) / "thd" / corner / "thd.txt")
        harmonics, levels = spectrum(data["time"], data["v(p64)"] - data["v(n64)"])
        axes.bar(harmonics[1:] + (k - 1) * width, levels[1:] + 100, width, bottom=-100, color=COLOURS[corner], label=corner)
    axes.set_xlabel("harmonic, code 64")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-100, -30)
    axes.legend(fontsize=7)
    return save(fig, "plot_spectrum.png", out)


def plot_temperature(pyplot, run, out):
    fig, axes = figure(pyplot)
    for corner in CORNERS:
        points = drift_points(Path(run) / "drift" / corner / "command.log")
        code = max(set(p[0] for p in points if p[2] != 27))
        for vdd, style in ((1.08, "--"), (1.32, ":")):
            chosen = sorted(p for p in points if p[0] == code and (p[1] == vdd or (p[1] == 1.2 and p[2] == 27)))
            chosen.sort(key=lambda p: p[2])
            axes.plot([p[2] for p in chosen], [p[4] for p in chosen], style, color=COLOURS[corner],
                      label=f"{corner}, {vdd} V, code {code}")
            for p in chosen:
                axes.plot(p[2], p[4], "o", color=COLOURS[corner], markerfacecolor=COLOURS[corner] if p[5] else "white")
    axes.axhspan(225, 275, color="0.9")
    axes.set_xlabel("temperature (C), open marks still moving at the end of the run")
    axes.set_ylabel("amplitude (mV, differential peak)")
    axes.legend(fontsize=6)
    return save(fig, "plot_amplitude_temperature.png", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the spec folder of a signoff run, such as build/signoff/maaratone/spec")
    parser.add_argument("--records", default=str(ROOT / "doc" / "model"), help="folder of the model records")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        for path in (
            plot_codes(pyplot, args.run, args.records, args.out),
            plot_startup(pyplot, args.run, args.out),
            plot_spectrum(pyplot, args.run, args.out),
            plot_temperature(pyplot, args.run, args.out),
        ):
            print(path)
    except (MeasureError, KeyError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
