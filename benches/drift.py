import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, frequency, period_amplitudes, read_wrdata, signal  # noqa: E402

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
STOP = 250e-6
SETTLED = 150e-6
MIN_PERIODS = 20
SETTLE_BAND = 0.03
MIN_AMPLITUDE = 0.05
MIN_FIT_AMPLITUDE = 1e-3
PARENTS = ("spice/osc_core.sp", "spice/maaratone.sp")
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
Clp outp 0 0.5p
Cln outn 0 0.5p
Ikick outp outn pulse(0 1u 1.1u 5n 5n 10n 1)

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


class DriftError(Exception):
    """A simulation, header or measurement that gives no drift figure."""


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


def deck_text(header, netlist, code, vdd, temp):
    parents = "\n".join(f".include {ROOT / parent}" for parent in PARENTS)
    bench = BENCH.format(code=code, bits=code_bits(code), stop=f"{STOP * 1e6:g}u", waveform=WAVEFORM)
    return (
        f"Maara-Tone free-running at code {code}, {vdd:g} V, {temp:g} C\n"
        f"{header}.temp {temp:g}\n.param vdd={vdd:g}\n.include {netlist}\n{parents}\n\n{bench}"
    )


def measure_frequency(path, settled=True):
    """Frequency after SETTLED and the mean amplitude there.

    A settled record must not grow or decay: the mean amplitudes of the two
    halves of the window agree within SETTLE_BAND. Ripple of the AGC about a
    steady mean is accepted, and the frequency is averaged over it. A fit point
    only has to oscillate, since it only places the code and the chosen code
    is simulated again.
    """
    data = read_wrdata(path)
    t = data["time"]
    x = signal(data, "v(outp)-v(outn)")
    if t[-1] < 0.999 * STOP:
        raise DriftError(f"{path}: the record ends at {t[-1]:.6g} s, before {STOP:.6g} s")

    keep = t >= SETTLED
    _, amplitudes = period_amplitudes(t[keep], x[keep])
    if amplitudes.size < MIN_PERIODS:
        raise DriftError(f"{path}: {amplitudes.size} periods after {SETTLED:g} s, {MIN_PERIODS} needed")
    mean = float(np.mean(amplitudes))
    if mean < (MIN_AMPLITUDE if settled else MIN_FIT_AMPLITUDE):
        raise DriftError(f"{path}: no oscillation after {SETTLED:g} s ({1e3 * mean:.3g} mV)")
    if not settled:
        return frequency(t, x, SETTLED, MIN_PERIODS), mean
    half = amplitudes.size // 2
    trend = float(np.mean(amplitudes[half:]) / np.mean(amplitudes[:half]) - 1)
    if abs(trend) > SETTLE_BAND:
        raise DriftError(f"{path}: amplitude not settled after {SETTLED:g} s (moves {100 * trend:+.2f}%)")
    return frequency(t, x, SETTLED, MIN_PERIODS), mean


class Simulator:
    def __init__(self, header, netlist, folder, ngspice="ngspice", jobs=2):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.ngspice = ngspice
        self.jobs = jobs
        self.environment = dict(os.environ, PDK="ihp-sg13g2")
        init = os.environ.get("SPICE_USERINIT_DIR")
        self.spiceinit = None
        if not (init and (Path(init) / ".spiceinit").is_file()):
            if not os.environ.get("PDK_ROOT"):
                raise DriftError("PDK_ROOT is not set")
            self.spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
            if not self.spiceinit.is_file():
                raise DriftError(f"no kit .spiceinit at {self.spiceinit}")

    def run(self, code, vdd, temp, settled=True):
        name = f"code{code}_{vdd:g}V_{temp:g}C".replace("-", "m")
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck_text(self.header, self.netlist, code, vdd, temp))
        if self.spiceinit:
            shutil.copy(self.spiceinit, folder / ".spiceinit")
        waveform = folder / WAVEFORM
        waveform.unlink(missing_ok=True)

        start = time.monotonic()
        with open(folder / "sim.log", "w") as log:
            try:
                result = subprocess.run(
                    [self.ngspice, "-b", "deck.sp"], cwd=folder, env=self.environment, stdout=log, stderr=subprocess.STDOUT
                )
            except OSError as error:
                raise DriftError(f"{name}: cannot start {self.ngspice} ({error})") from None
        seconds = time.monotonic() - start
        if result.returncode != 0:
            raise DriftError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'sim.log'}")
        try:
            hz, amplitude = measure_frequency(waveform, settled)
        except MeasureError as error:
            raise DriftError(f"{name}: {error}") from None
        print(f"{name}: {hz / 1e3:.4f} kHz, {1e3 * amplitude:.1f} mV, {seconds:.0f} s", file=sys.stderr)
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

def drift(simulator):
    vdd, temp = REFERENCE
    fit = simulator.run_all([(code, vdd, temp) for code in FIT_CODES], settled=False)
    measured = dict(zip(FIT_CODES, fit))
    code, estimate = fitted_code(measured)
    print(f"fit from codes {FIT_CODES}: code {estimate:.2f}", file=sys.stderr)

    # Settled runs replace fit points, and the reference must be one of them.
    settled = {}
    pending = [code]
    for _ in range(VERIFY_ROUNDS):
        results = simulator.run_all([(code, vdd, temp) for code in pending])
        settled.update(zip(pending, results))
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
    return code, reference, [(hz / reference - 1) * 100 for hz in box]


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
        paths = {}
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            value = os.environ.get(variable)
            if not value:
                raise DriftError(f"{variable} is not set")
            paths[variable] = Path(value)
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not paths[variable].is_file():
                raise DriftError(f"{variable}: no file {paths[variable]}")

        header = filter_header(paths["SIGNOFF_HEADER"].read_text())
        simulator = Simulator(header, paths["SIGNOFF_NETLIST"].resolve(), paths["SIGNOFF_DIR"], args.ngspice, args.jobs)
        code, reference, drifts = drift(simulator)
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"f_ref_khz = {reference / 1e3:.6f}")
    for (vdd, temp), value in zip(BOX, drifts):
        print(f"{vdd:g} V, {temp:g} C: {value:+.3f}%", file=sys.stderr)
        print(f"drift_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
