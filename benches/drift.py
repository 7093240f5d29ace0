import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, crossings, frequency, period_amplitudes, read_wrdata, signal  # noqa: E402
from runner import BenchError, deck_text as runner_deck_text, signoff_inputs, simulate  # noqa: E402

# TRIM SEARCH
CLOCK_HZ = 16e6
COUNTED_PERIODS = 16
TARGET_COUNT = 512
CODES = range(128)
FIT_CODES = (32, 96)
VERIFY_ROUNDS = 4

# CONDITIONS
REFERENCE = (1.2, 27)
BOX = [(1.08, -40), (1.08, 105), (1.32, -40), (1.32, 105)]

# SIMULATION AND MEASUREMENT
STOP = 130e-6
SETTLED = 90e-6
FIT_STOP = 90e-6
FIT_SETTLED = 50e-6
MIN_PERIODS = 16
MIN_FIT_PERIODS = 12
SETTLE_BAND = 0.03
FREQUENCY_MOVE = 0.004  # a tenth of the drift row's 4%
MIN_AMPLITUDE = 0.05
MIN_FIT_AMPLITUDE = 1e-3
NO_OSCILLATION_PCT = -100.0
WAVEFORM = "osc.txt"

BENCH = """\
* SUPPLY AND REFERENCES
Vdd vdd 0 {{vdd}}
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Ven eni 0 pwl(0 0 1u 0 1.02u {{vdd}})
Ren eni en 1k

* CODE {code}
Vhi hi 0 {{vdd}}
Vlo lo 0 0
Xdut outp outn vcm vamp en {bits} osc vdd 0 maaratone
Cosc osc 0 20f

* LOAD AND KICK
* The kick lands 29 us after the enable edge, after the detector's ready timer at every point of
* the box, and sets n2 about 250 mV apart, so the integrator takes over near the settled
* amplitude and no point waits for growth from 1 mV.
Clp outp 0 0.5p
Cln outn 0 0.5p
Ikick outp outn pulse(0 58u 30u 5n 5n 10n 1)

* 1e-3 moved the 1.08 V, -40 C point at ss_cold by 2.1 points
.options reltol=3e-4

.control
set num_threads=1
save v(outp) v(outn)
tran 20n {stop}
set wr_vecnames
set wr_singlescale
wrdata {waveform} v(outp) v(outn)
.endc
.end
"""


class DriftError(BenchError):
    """A simulation, header or measurement that gives no drift figure."""


class NoOscillation(DriftError):
    """A record that simulated but holds no oscillation to measure."""


# HEADER

def filter_header(text):
    """The corner header without its .temp line and its vdd parameter."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    kept = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".temp":
            continue
        if keyword == ".param":
            body = re.sub(r"\bvdd\s*=\s*\S+", "", line[len(words[0]):], flags=re.IGNORECASE)
            if not body.strip():
                continue
            line = " ".join([words[0]] + body.split())
        kept.append(line)

    if not any(line.split()[0].lower() == ".lib" for line in kept if line.split()):
        raise DriftError("the header holds no .lib line")
    return "\n".join(kept) + "\n"


# CODE CHOICE

def count(frequency_hz):
    """Clock cycles that the trim search counts over its periods."""
    if not frequency_hz > 0:
        raise DriftError(f"frequency {frequency_hz!r} Hz is not positive")
    return CLOCK_HZ * COUNTED_PERIODS / frequency_hz


def chosen_code(measured):
    """The measured code whose count is nearest the target."""
    return min(measured, key=lambda code: (abs(count(measured[code]) - TARGET_COUNT), code))


def _local_fit(measured, code):
    """Count slope per code step from the two measured codes nearest to code."""
    near = sorted(measured, key=lambda other: (abs(other - code), other))[:2]
    if len(near) < 2:
        raise DriftError("a fit needs two measured codes")
    low, high = sorted(near)
    slope = (count(measured[high]) - count(measured[low])) / (high - low)
    if slope <= 0:
        raise DriftError(
            f"the count does not rise with the code ({count(measured[low]):.2f} at {low}, "
            f"{count(measured[high]):.2f} at {high})"
        )
    return slope


def fitted_code(measured):
    """Code nearest the target count from a count linear in code, and the fractional estimate."""
    best = chosen_code(measured)
    slope = _local_fit(measured, best)
    estimate = best + (TARGET_COUNT - count(measured[best])) / slope
    code = int(np.clip(np.floor(estimate + 0.5), CODES[0], CODES[-1]))
    return code, estimate


def next_codes(measured):
    """Codes still to simulate before the nearest code is known; empty when it is."""
    best = chosen_code(measured)
    error = TARGET_COUNT - count(measured[best])
    slope = _local_fit(measured, best)
    if abs(error) <= slope / 2:
        return []

    # More capacitance (a higher code) raises the count.
    neighbour = best + (1 if error > 0 else -1)
    if neighbour not in CODES or neighbour in measured:
        return []
    code, _ = fitted_code(measured)
    if code in measured:
        code = neighbour
    return [code]


# SIMULATION

def code_bits(code):
    if code not in CODES:
        raise DriftError(f"code {code!r} is outside 0..127")
    return " ".join("hi" if code >> bit & 1 else "lo" for bit in range(7))


def deck_text(header, netlist, code, vdd, temp, stop=STOP):
    bench = BENCH.format(code=code, bits=code_bits(code), stop=f"{stop * 1e6:g}u", waveform=WAVEFORM)
    return runner_deck_text(
        f"Maara-Tone free-running at code {code}, {vdd:g} V, {temp:g} C",
        f"{header.rstrip()}\n.temp {temp:g}\n.param vdd={vdd:g}",
        netlist,
        bench,
    )


def measure_frequency(path, settled=True):
    """Frequency and mean amplitude over the settled window of a record.

    A settled record runs to STOP and is measured after SETTLED, a fit record
    runs to FIT_STOP and is measured after FIT_SETTLED. A fit point only has to
    oscillate, since it only places the code and the chosen code is simulated
    again. In a settled record the mean amplitudes of the two halves of the
    window should agree within SETTLE_BAND. A record that does not is still
    measured, and its trend is the third value returned. The frequencies of the two
    halves must agree within FREQUENCY_MOVE, otherwise the settled record gives no
    figure; their relative difference is the fourth value returned.
    """
    stop, start, periods = (STOP, SETTLED, MIN_PERIODS) if settled else (FIT_STOP, FIT_SETTLED, MIN_FIT_PERIODS)
    data = read_wrdata(path)
    t = data["time"]
    x = signal(data, "v(outp)-v(outn)")
    if t[-1] < 0.999 * stop:
        raise DriftError(f"{path}: the record ends at {t[-1]:.6g} s, before {stop:.6g} s")

    keep = t >= start
    try:
        _, amplitudes = period_amplitudes(t[keep], x[keep])
    except MeasureError:
        raise NoOscillation(f"{path}: no full period after {start:g} s") from None
    mean = float(np.mean(amplitudes))
    if mean < (MIN_AMPLITUDE if settled else MIN_FIT_AMPLITUDE):
        raise NoOscillation(f"{path}: no oscillation after {start:g} s ({1e3 * mean:.3g} mV)")
    if amplitudes.size < periods:
        raise DriftError(f"{path}: {amplitudes.size} periods after {start:g} s, {periods} needed")
    half = amplitudes.size // 2
    trend = float(np.mean(amplitudes[half:]) / np.mean(amplitudes[:half]) - 1)
    hz = frequency(t, x, start, periods)
    edges = crossings(t[keep], x[keep], float(np.mean(x[keep])), "rising")
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    move = float(second / first - 1)
    if settled and abs(move) > FREQUENCY_MOVE:
        raise DriftError(f"{path}: the frequency moves {100 * move:+.3f}% over the window, more than "
                         f"{100 * FREQUENCY_MOVE:g}%")
    return hz, mean, trend, move


class Simulator:
    def __init__(self, header, netlist, folder, ngspice="ngspice", jobs=2):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.ngspice = ngspice
        self.jobs = jobs

    def run(self, code, vdd, temp, settled=True):
        """Frequency of one point, or None where the record holds no oscillation."""
        name = f"code{code}_{vdd:g}V_{temp:g}C".replace("-", "m")
        folder = self.folder / name
        deck = deck_text(self.header, self.netlist, code, vdd, temp, STOP if settled else FIT_STOP)
        start = time.monotonic()
        try:
            simulate(folder, deck, outputs=[WAVEFORM], ngspice=self.ngspice)
        except BenchError as error:
            raise DriftError(f"{name}: {error}") from None
        seconds = time.monotonic() - start
        try:
            hz, amplitude, trend, move = measure_frequency(folder / WAVEFORM, settled)
        except NoOscillation as error:
            print(f"{name}: {error}, {seconds:.0f} s", file=sys.stderr)
            return None
        except MeasureError as error:
            raise DriftError(f"{name}: {error}") from None
        note = f", envelope {100 * trend:+.2f}% and frequency {100 * move:+.3f}% over the window"
        if settled and abs(trend) > SETTLE_BAND:
            note += ", amplitude not settled"
        print(f"{name}: {hz / 1e3:.4f} kHz, {1e3 * amplitude:.1f} mV{note}, {seconds:.0f} s", file=sys.stderr)
        return hz

    def run_all(self, points, settled=True):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.run, *point, settled) for point in points]
            errors = []
            results = []
            for future in futures:
                try:
                    results.append(future.result())
                except DriftError as error:
                    errors.append(str(error))
        if errors:
            raise DriftError("; ".join(errors))
        return results


# DRIFT

def _oscillating(points, results):
    missing = [f"{vdd:g} V, {temp:g} C, code {code}" for (code, vdd, temp), hz in zip(points, results) if hz is None]
    if missing:
        raise DriftError(f"no oscillation at the reference ({'; '.join(missing)}), so no code can be chosen")
    return results


def drift(simulator):
    """Chosen code, its reference frequency, and the drift of each box point (None where it stops)."""
    vdd, temp = REFERENCE
    points = [(code, vdd, temp) for code in FIT_CODES]
    measured = dict(zip(FIT_CODES, _oscillating(points, simulator.run_all(points, settled=False))))
    code, estimate = fitted_code(measured)
    print(f"fit from codes {FIT_CODES}: code {estimate:.2f}", file=sys.stderr)

    # Settled runs replace fit points, and the reference must be one of them.
    settled = {}
    pending = [code]
    for _ in range(VERIFY_ROUNDS):
        points = [(code, vdd, temp) for code in pending]
        settled.update(zip(pending, _oscillating(points, simulator.run_all(points))))
        measured.update(settled)
        pending = next_codes(measured) or [chosen_code(measured)]
        pending = [code for code in pending if code not in settled]
        if not pending:
            break
    else:
        raise DriftError(f"no nearest code after {VERIFY_ROUNDS} rounds (settled at {sorted(settled)})")

    code = chosen_code(measured)
    reference = settled[code]
    box = simulator.run_all([(code, vdd, temp) for vdd, temp in BOX])
    return code, reference, [None if hz is None else (hz / reference - 1) * 100 for hz in box]


def _parser():
    parser = argparse.ArgumentParser(description="Frequency drift with the trim code held, over the supply and temperature box.")
    parser.add_argument("--ngspice", default="ngspice", help="simulator command")
    parser.add_argument("--jobs", type=int, default=2, help="simulations run at once")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.jobs < 1:
            raise DriftError("--jobs must be at least 1")
        header, netlist, folder = signoff_inputs()
        simulator = Simulator(filter_header(header.read_text()), netlist, folder, args.ngspice, args.jobs)
        code, reference, drifts = drift(simulator)
    except BenchError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    # A point where the oscillation stops gets a failing figure, so the row shows it.
    print(f"code = {code}")
    print(f"f_ref_khz = {reference / 1e3:.6f}")
    for (vdd, temp), value in zip(BOX, drifts):
        if value is None:
            print(f"{vdd:g} V, {temp:g} C: no oscillation", file=sys.stderr)
            value = NO_OSCILLATION_PCT
        else:
            print(f"{vdd:g} V, {temp:g} C: {value:+.3f}%", file=sys.stderr)
        print(f"drift_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
