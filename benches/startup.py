#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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

# case, deck, time from which settling is counted (s)
CASES = (
    ("enable", "benches/startup_enable.sp", 2e-6),
    ("ramp", "benches/startup_ramp.sp", 95e-6),
    ("reenable", "benches/startup_reenable.sp", 250e-6),
    ("interrupt", "benches/startup_interrupt.sp", 50e-6),
    ("cold", "benches/startup_cold.sp", 1e-3),
)


def run_case(deck, folder, header, netlist, ngspice):
    text = deck_file_text(ROOT / deck, header, netlist)
    simulate(folder, text, outputs=[WAVEFORM], ngspice=ngspice)
    return folder / WAVEFORM


def figures(path, t_enable, vdd):
    """Settling cycles, overshoot, the envelope at the release as a share of the final amplitude,
    and whether the envelope settled within the record.

    A record that ends unsettled gives its length from t_enable in cycles as the settling
    figure. Every record runs more than 100 cycles past its edge, so that figure fails the row.
    """
    data = read_wrdata(path)
    t = data["time"]
    x = signal(data, "v(outp)-v(outn)")
    try:
        settle, overshoot = settle_and_overshoot(t, x, t_enable, final_periods=FINAL_PERIODS)
        settled = True
    except NotSettled as error:
        settle, overshoot, settled = error.bound_cycles, error.overshoot_pct, False

    # The start latch q falls once at the release. Where it never does, there is no release figure.
    keep = t >= t_enable
    falls = crossings(t[keep], signal(data, "v(xdut.xagc.q)")[keep], vdd / 2, "falling")
    release = None
    if falls.size:
        final = amplitude(t, x, t_enable, FINAL_PERIODS)
        release = 100 * envelope_at(t[keep], x[keep], falls[0]) / final
    return settle, overshoot, release, settled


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
    parser = argparse.ArgumentParser(description="Start-up of the macro from five enable and supply sequences.")
    parser.add_argument("--ngspice", default="ngspice", help="simulator command")
    parser.add_argument("--jobs", type=int, default=3, help="simulations run at once")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.jobs < 1:
            raise BenchError("--jobs must be at least 1")
        header, netlist, folder = signoff_inputs()
        header_text = header.read_text()
        vdd = corner_vdd(header_text)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(run_case, deck, folder / case, header_text, netlist, args.ngspice)
                    for case, deck, _ in CASES]
            errors = []
            for (case, _, _), job in zip(CASES, jobs):
                try:
                    job.result()
                except BenchError as error:
                    errors.append(f"{case}: {error}")
            if errors:
                raise BenchError("; ".join(errors))
    except BenchError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    # A record that cannot be measured is reported and fails the bench after the others are printed.
    status = 0
    for case, _, t_enable in CASES:
        try:
            settle, overshoot, release, settled = figures(folder / case / WAVEFORM, t_enable, vdd)
        except MeasureError as error:
            print(f"startup {case}: {error}", file=sys.stderr)
            status = 1
            continue
        late = "" if settled else ", not settled by the end of the record"
        released = "q never falls" if release is None else f"released at {release:.1f}%"
        print(f"startup {case}: {settle:.1f} cycles{late}, {overshoot:.1f}% overshoot, {released}", file=sys.stderr)
        print(f"settle_cycles = {settle:.6g}")
        print(f"overshoot_pct = {overshoot:.6g}")
        if release is not None:
            print(f"release_pct = {release:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
