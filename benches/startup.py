#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import (  # noqa: E402
    MeasureError,
    NotSettled,
    amplitude,
    crossings,
    envelope_at,
    read_wrdata,
    settle_and_overshoot,
    signal,
)
from runner import BenchError, deck_file_text, signoff_inputs, simulate  # noqa: E402

WAVEFORM = "startup.txt"
FINAL_PERIODS = 20

# A window that ends unsettled gives this many cycles, past any limit, because a window shorter
# than the limit would otherwise pass with its own length.
UNSETTLED_CYCLES = 1000

# deck name, file
DECKS = (
    ("enable_reenable", "benches/startup_enable_reenable.sp"),
    ("ramp", "benches/startup_ramp.sp"),
    ("interrupt", "benches/startup_interrupt.sp"),
    ("cold", "benches/startup_cold.sp"),
)

# case, deck name, time from which settling is counted (s), end of its window (s) or None
CASES = (
    ("enable", "enable_reenable", 2e-6, 162e-6),
    ("ramp", "ramp", 95e-6, None),
    ("reenable", "enable_reenable", 262e-6, None),
    ("interrupt", "interrupt", 37e-6, None),
    ("cold", "cold", 1e-3, None),
)


def run_case(deck, folder, header, netlist, ngspice):
    text = deck_file_text(ROOT / deck, header, netlist)
    simulate(folder, text, outputs=[WAVEFORM], ngspice=ngspice)
    return folder / WAVEFORM


def figures(path, t_enable, vdd, t_end=None):
    """Settling cycles, overshoot, the envelope at the release as a share of the final amplitude,
    whether the envelope settled within the window, and whether the comparator ended the start.

    The window runs from t_enable to t_end or to the end of the record. A window that ends
    unsettled gives at least UNSETTLED_CYCLES as its settling figure. The start counts as ended by
    the comparator only where the start latch q falls while the watchdog's output late is still
    high; a start that the watchdog ends, or that never ends, does not.
    """
    data = read_wrdata(path)
    t = data["time"]
    window = t <= t_end if t_end is not None else np.ones(t.size, bool)
    t = t[window]
    x = signal(data, "v(outp)-v(outn)")[window]
    try:
        settle, overshoot = settle_and_overshoot(t, x, t_enable, final_periods=FINAL_PERIODS)
        settled = True
    except NotSettled as error:
        settle, overshoot, settled = max(error.bound_cycles, UNSETTLED_CYCLES), error.overshoot_pct, False

    keep = t >= t_enable
    falls = crossings(t[keep], signal(data, "v(xdut.xagc.q)")[window][keep], vdd / 2, "falling")
    release = None
    by_comparator = False
    if falls.size:
        final = amplitude(t, x, t_enable, FINAL_PERIODS)
        release = 100 * envelope_at(t[keep], x[keep], falls[0]) / final
        late = signal(data, "v(xdut.xagc.late)")[window][keep]
        by_comparator = bool(np.interp(falls[0], t[keep], late) > vdd / 2)
    return settle, overshoot, release, settled, by_comparator


def corner_vdd(header_text):
    """The supply that the header's vdd parameter sets."""
    for line in header_text.splitlines():
        words = line.replace("=", " = ").split()
        if words and words[0].lower() == ".param":
            for index, word in enumerate(words[:-2]):
                if word.lower() == "vdd" and words[index + 1] == "=":
                    try:
                        return float(words[index + 2])
                    except ValueError:
                        break
    raise BenchError("the header sets no numeric vdd parameter")


def _parser():
    parser = argparse.ArgumentParser(description="Start-up of the macro from five enable and supply sequences in four decks.")
    parser.add_argument("--ngspice", default="ngspice", help="simulator command")
    parser.add_argument("--jobs", type=int, default=2, help="simulations run at once")
    parser.add_argument("--cases", help="cases to run, with commas between them (default every case)")
    return parser


def chosen_cases(text):
    """The cases named, in the bench's order, and the decks they need."""
    if text is None:
        cases = CASES
    else:
        names = [name.strip() for name in text.split(",") if name.strip()]
        unknown = sorted(set(names) - {case for case, _, _, _ in CASES})
        if unknown or not names:
            raise BenchError(f"unknown or no cases {', '.join(unknown) or repr(text)}")
        cases = tuple(case for case in CASES if case[0] in names)
    needed = {name for _, name, _, _ in cases}
    return cases, tuple(deck for deck in DECKS if deck[0] in needed)


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.jobs < 1:
            raise BenchError("--jobs must be at least 1")
        cases, decks = chosen_cases(args.cases)
        header, netlist, folder = signoff_inputs()
        header_text = header.read_text()
        vdd = corner_vdd(header_text)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(run_case, deck, folder / name, header_text, netlist, args.ngspice)
                    for name, deck in decks]
            errors = []
            for (name, _), job in zip(decks, jobs):
                try:
                    job.result()
                except BenchError as error:
                    errors.append(f"{name}: {error}")
            if errors:
                raise BenchError("; ".join(errors))
    except BenchError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    # A record that cannot be measured is reported and fails the bench after the others are printed.
    status = 0
    for case, name, t_enable, t_end in cases:
        try:
            settle, overshoot, release, settled, by_comparator = figures(folder / name / WAVEFORM, t_enable, vdd, t_end)
        except MeasureError as error:
            print(f"startup {case}: {error}", file=sys.stderr)
            status = 1
            continue
        late = "" if settled else ", not settled by the end of its window"
        released = "q never falls" if release is None else f"released at {release:.1f}%"
        ended = "by the comparator" if by_comparator else "not by the comparator"
        print(f"startup {case}: {settle:.1f} cycles{late}, {overshoot:.1f}% overshoot, {released}, {ended}",
              file=sys.stderr)
        print(f"settle_cycles = {settle:.6g}")
        print(f"overshoot_pct = {overshoot:.6g}")
        print(f"watchdog_starts = {0 if by_comparator else 1}")
        if release is not None:
            print(f"release_pct = {release:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
