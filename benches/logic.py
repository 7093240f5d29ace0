#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, crossings, frequency, read_wrdata  # noqa: E402
from runner import BenchError, deck_text, signoff_inputs, simulate  # noqa: E402
from startup import corner_vdd  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
from measure_model import CORE as CORE_PARAMETERS, PAIRS, code_units, ideal_frequency, model_defaults  # noqa: E402

# TRIM SEARCH
CLOCK_HZ = 16e6
COUNTED_PERIODS = 16
TARGET_COUNT = 512
TARGET_HZ = CLOCK_HZ * COUNTED_PERIODS / TARGET_COUNT
RAIL_DISTANCE = {0: 2, 127: 1}   # counts, half a step at code 0 (about 4 counts) and at 127 (about 2)
RESET_CODE = 64
TOP_CODE = 127
WATCHDOG_WINDOW = (8193, 8197)   # clk cycles from the last osc rise to fail

# The case decks run the model with 10 ns trapezoidal steps, the relation decks with 2 ns steps.
# At the nominal part the former counted 0.04 above the latter, so a count may lie this far
# outside the relation's value.
TOLERANCE = 0.1

# STIMULUS AND RUN
EN_RISE = 2e-6
KICK = 14e-6                     # 12 us after en, once the model's ready timer has run
KICK_STEP = 1e-3
EDGE = 5e-9
T_MAX = 1.5e-3
END_DELAY = 40e-6                # time constant of the delayed done or fail
END_LEVEL = 0.1                  # 4 us after done or fail
DIP_END_LEVEL = 0.75             # 55 us, past the en dip of 14 to 37 us
RELATION_STOP = 200e-6
RELATION_SETTLED = 100e-6
RELATION_SPAN = 3                # codes either side of the estimate
CASE_WAVEFORM = "case.txt"
RELATION_WAVEFORM = "codes.txt"

MODEL_SOURCE = ROOT / "model" / "maaratone_osc.va"
RTL_SOURCES = (ROOT / "rtl" / "trim_ctrl_cosim.sv", ROOT / "rtl" / "trim_ctrl.sv")
RESET_SCRIPT = ROOT / "tests" / "reset_check.sh"


class ResultError(BenchError):
    """A log line or waveform that cannot be read as a result."""


# PARTS AND CASES

@dataclass(frozen=True)
class Part:
    name: str
    r_spread: float              # Gm of gm1 and gm2 goes as 1/R
    target: float = None         # code at which the part counts 512; None leaves C nominal


@dataclass(frozen=True)
class Case:
    name: str
    part: str
    kicks: tuple = (KICK,)
    en_low: tuple = ()           # (fall, rise) of en, for the logic and the model
    gaps: tuple = ()             # (start, end) with osc held low
    forced: tuple = ()           # (start, end) with osc forced high
    dip_after_done: bool = False
    dead: bool = False


PARTS = (
    Part("slow_edge", 0.15, 6.1),
    Part("slow", 0.10, 30.9),
    Part("nominal", 0.0),
    Part("below_64", -0.05, 63.0),
    Part("low_c", 0.0, 84.1),
    Part("fast", -0.10, 95.9),
    Part("fast_edge", -0.15, 121.9),
    Part("beyond_slow", 0.25, -6.0),
    Part("beyond_fast", -0.15, 137.0),
    Part("top_rail_short", -0.15, 128.2),
)

# Three pulses 0.7 us apart, so at least one rises while osc is low and ends a period shorter
# than 16 clk cycles.
PULSES = tuple((start, start + 150e-9) for start in (420e-6, 420.7e-6, 421.4e-6))

CASES = (
    *(Case(part.name, part.name) for part in PARTS),
    Case("en_low_before_done", "fast_edge", kicks=(KICK, 372e-6), en_low=((340e-6, 360e-6),)),
    Case("en_low_after_done", "nominal", dip_after_done=True),
    Case("osc_gap", "slow", gaps=((400e-6, 430e-6),)),
    Case("osc_pulses", "below_64", forced=PULSES),
    Case("no_kick", "nominal", kicks=(), dead=True),
    Case("osc_held", "low_c", forced=((300e-6, T_MAX),), dead=True),
)


def target_units(target, defaults):
    """Units at a fractional code, straight between whole codes and beyond the rails."""
    low = min(max(math.floor(target), 0), TOP_CODE - 1)
    below, above = code_units(low, defaults), code_units(low + 1, defaults)
    return below + (target - low) * (above - below)


def formula_count(code, parameters):
    """Count at a code from w^2 = Gm1 Gm2 / (C1 C2), before the model's own losses."""
    return CLOCK_HZ * COUNTED_PERIODS / ideal_frequency(code, parameters)


def part_parameters(part, defaults, calibration=1.0):
    """Scaled core parameters of a part and its C spread as a fraction.

    calibration is the model's count over the formula's, taken from the nominal part, so that
    a part's 512 counts land near its target code.
    """
    gm1 = defaults["gm1"] / (1 + part.r_spread)
    gm2 = defaults["gm2"] / (1 + part.r_spread)
    c_scale = 1.0
    if part.target is not None:
        units = target_units(part.target, defaults)
        c1 = defaults["c1_fixed"] + units * defaults["c_unit"]
        c2 = defaults["c2_fixed"] + units * defaults["c_unit"]
        c_scale = math.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * math.pi * TARGET_HZ * calibration)
    parameters = dict(defaults, gm1=gm1, gm2=gm2)
    for name in ("c1_fixed", "c2_fixed", "c_unit"):
        parameters[name] = defaults[name] * c_scale
    return parameters, c_scale - 1


def calibration_of(counts, parameters):
    if not counts:
        raise BenchError("no counts to calibrate the formula on")
    return sum(count / formula_count(code, parameters) for code, count in counts.items()) / len(counts)


def relation_codes(parameters):
    """Codes around the one that the formula puts nearest 512 counts, 2 RELATION_SPAN + 1 of them."""
    centre = min(range(TOP_CODE + 1), key=lambda code: abs(formula_count(code, parameters) - TARGET_COUNT))
    low = min(max(centre - RELATION_SPAN, 0), TOP_CODE - 2 * RELATION_SPAN)
    return list(range(low, low + 2 * RELATION_SPAN + 1))


def model_line(parameters, vdd):
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in ("gm1", "gm2", "c1_fixed", "c2_fixed", "c_unit"))
    return f".model core maaratone_osc v_logic={vdd:g} {values}"


# EXPECTED RESULT

def possible_counts(exact):
    """Whole counts that a measurement of this exact count can give.

    The search counts clk cycles between two synchronised osc edges, so a count is the exact
    count rounded down or up. One within TOLERANCE of a whole number may read one more or less.
    """
    return [value for value in range(math.floor(exact) - 1, math.ceil(exact) + 2)
            if abs(value - exact) < 1 + TOLERANCE]


def distances(exact):
    return [abs(value - TARGET_COUNT) for value in possible_counts(exact)]


def expected_outcomes(counts):
    """Every (code, done, fail) that a correct search may end on, from exact counts per code.

    The right code is the one whose exact count lies nearest 512. The neighbour step compares
    whole counts, though, so the code on the other side of 512 is right too when one of its
    possible counts lies no farther from 512 than one of the nearest code's possible counts.
    Two codes within one count of 512 from either side therefore both pass, and so do 510.2 and
    512.9 (511 against 513 is a tie). A code on a rail (0 or 127) raises fail in place of done
    when its count lies more than half a step (RAIL_DISTANCE) from 512, and either is right when its possible
    counts lie on both sides of that limit.
    """
    if not counts:
        raise BenchError("no counts to decide on")
    codes = sorted(counts)
    for low, high in zip(codes, codes[1:]):
        if not counts[high] > counts[low]:
            raise BenchError(f"the count does not rise from code {low} ({counts[low]:.3f}) to {high} ({counts[high]:.3f})")

    nearest = min(codes, key=lambda code: (abs(counts[code] - TARGET_COUNT), code))
    other = nearest + 1 if counts[nearest] < TARGET_COUNT else nearest - 1
    if nearest not in (0, TOP_CODE) and (other not in counts or nearest - 1 not in counts or nearest + 1 not in counts):
        raise BenchError(f"the codes {codes[0]} to {codes[-1]} do not bracket 512 counts")

    right = [nearest]
    if other in counts and min(distances(counts[other])) <= max(distances(counts[nearest])):
        right.append(other)

    outcomes = set()
    for code in right:
        if code in (0, TOP_CODE):
            for distance in distances(counts[code]):
                limit = RAIL_DISTANCE[code]
                outcomes.add((code, int(distance <= limit), int(distance > limit)))
        else:
            outcomes.add((code, 1, 0))
    return nearest, outcomes


def describe_outcomes(outcomes):
    words = []
    for code, done, fail in sorted(outcomes):
        words.append(f"{code} {'done' if done else 'fail'}")
    return " or ".join(words)


# LOG AND WAVEFORM

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_values(text, names):
    """name = value lines that ngspice printed, each exactly once."""
    values = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}\s*=\s*(\S.*?)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise ResultError(f"{name} was printed {len(lines)} times, expected once")
        if not re.fullmatch(NUMBER, lines[0]):
            raise ResultError(f"{name} = {lines[0]!r} is not a number")
        values[name] = float(lines[0])
    return values


def level(value, vdd):
    """0 or 1 for a logic output near a rail, None for one in between."""
    if abs(value) < 0.1 * vdd:
        return 0
    if abs(value - vdd) < 0.1 * vdd:
        return 1
    return None


def whole_code(value):
    code = round(value)
    if abs(value - code) > 0.02 or not 0 <= code <= TOP_CODE:
        return None
    return code


def value_at(data, name, moment):
    t = data["time"]
    if not t[0] <= moment <= t[-1]:
        raise ResultError(f"{moment * 1e6:.3f} us is outside the record")
    return float(np.interp(moment, t, data[name]))


def first_crossing(data, name, threshold, edge, after=0.0):
    t = data["time"]
    keep = t >= after
    times = crossings(t[keep], data[name][keep], threshold, edge)
    return float(times[0]) if times.size else None


# DECKS

RELATION = """\
Frequency against code of the trim model, part {part}
.control
pre_osdi {osdi}
.endc

Ven en 0 pwl(0 0 100n 0 110n {vdd:g})
Vkick kick 0 pwl(0 0 12u 0 12.01u {kick:g})
Vhi hi 0 {vdd:g}
Vlo lo 0 0
{model}
{cores}

.options method=trap reltol=1e-5 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {vectors}
tran 2n {stop:g} 0 2n
wrdata {waveform} {vectors}
.endc
.end
"""

CASE = """\
.control
pre_osdi {osdi}
.endc

* Trapezoidal steps of 10 ns keep the model's count within 0.05 of its converged value. Gear with
* 20 ns steps ran the model 0.2% slow, a whole count off.
.option method=trap

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd:g}
Vrst rst 0 pwl(0 0 1u 0 1.005u {vdd:g})
Ven en_s 0 pwl({en})
Vkick kick 0 pwl({kick})
Vgate gate 0 pwl({gate})
Vforce force 0 pwl({force})

* EN DIP AFTER DONE
* en falls while the delayed done passes from 0.3 to 0.6, 14 to 37 us after done
Ben en 0 V=v(en_s)*(1-{dip}*0.25*(1+tanh((v(dly)-0.3)/0.005))*(1+tanh((0.6-v(dly))/0.005)))

* MODEL
{model}
Ncore en kick c0 c1 c2 c3 c4 c5 c6 v1 v2 pk vctl q core

* SLICER
Binp inp 0 V=0.8+0.5*v(v1)
Binn inn 0 V=0.8-0.5*v(v1)
Ibias vdd ibias 2.5u
Xslicer inp inn osc ibias vdd 0 slicer
Cosc osc 0 5f

* TRIM LOGIC
* osc reaches the logic through an AND gate, closed for gaps, and an OR gate, forced high for
* pulses and holds. start is asserted with en.
Vclkctl clkctl 0 1
aclk clkctl clk_d clock
.model clock d_osc(cntl_array=[0 2] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
aadc [osc gate force rst en] [osc_raw gate_d force_d rst_d en_d] adc
.model adc adc_bridge in_low={half:g} in_high={half:g} rise_delay=100p fall_delay=100p
agate [osc_raw gate_d] osc_gated gate_and
.model gate_and d_and(rise_delay=100p fall_delay=100p)
aforce [osc_gated force_d] osc_d force_or
.model force_or d_or(rise_delay=100p fall_delay=100p)
adut [osc_d en_d en_d rst_d clk_d] [fail_d done_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] null dut
.model dut d_cosim simulation="{cosim}" delay=100p
adac [c0_d c1_d c2_d c3_d c4_d c5_d c6_d done_d fail_d osc_d] [c0 c1 c2 c3 c4 c5 c6 donev failv oscv] dac
.model dac dac_bridge out_low=0 out_high={vdd:g} out_undef={half:g} t_rise=2n t_fall=2n
Bcode codev 0 V=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6))/{vdd:g}

* END OF RUN
Bend endn 0 V=max(v(donev),v(failv))/{vdd:g}
Rdly endn dly {delay_r:g}
Cdly dly 0 10p

.control
set num_threads=1
save v(codev) v(donev) v(failv) v(en) v(oscv) v(dly)
stop when v(dly) > {end_level:g}
tran 10n {t_max:g} 0 10n
let last = length(time) - 1
let code_end = v(codev)[last]
let done_end = v(donev)[last]
let fail_end = v(failv)[last]
let t_end = time[last]
print code_end done_end fail_end t_end
option numdgt=15
set wr_vecnames
set wr_singlescale
wrdata {waveform} v(codev) v(donev) v(failv) v(en) v(oscv)
.endc
"""


def pwl(points):
    return " ".join(f"{moment:.9g} {value:.6g}" for moment, value in points)


def steps(base, windows, value):
    """Points of a level that changes to value inside each (start, end) window."""
    points = [(0.0, base)]
    for start, end in windows:
        points += [(start, base), (start + EDGE, value)]
        if end < T_MAX:
            points += [(end, value), (end + EDGE, base)]
    return points


def enable_points(case, vdd):
    points = [(0.0, 0.0), (EN_RISE, 0.0), (EN_RISE + EDGE, vdd)]
    for fall, rise in case.en_low:
        points += [(fall, vdd), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    return points


def kick_points(case):
    points = [(0.0, 0.0)]
    for index, moment in enumerate(case.kicks):
        points += [(moment, index * KICK_STEP), (moment + 10e-9, (index + 1) * KICK_STEP)]
    if len(points) == 1:
        points.append((T_MAX, 0.0))
    return points


def relation_deck(part, parameters, codes, vdd, osdi):
    cores = []
    for code in codes:
        bits = " ".join("hi" if code >> bit & 1 else "lo" for bit in range(7))
        cores.append(f"Ncode{code} en kick {bits} v1_{code} v2_{code} pk_{code} vctl_{code} q_{code} core")
    return RELATION.format(part=part.name, osdi=osdi, vdd=vdd, kick=KICK_STEP, model=model_line(parameters, vdd),
                           cores="\n".join(cores), vectors=" ".join(f"v(v1_{code})" for code in codes),
                           stop=RELATION_STOP, waveform=RELATION_WAVEFORM)


def case_deck(case, parameters, header, netlist, vdd, osdi, cosim):
    body = CASE.format(
        osdi=osdi, cosim=cosim, vdd=vdd, half=vdd / 2, model=model_line(parameters, vdd),
        en=pwl(enable_points(case, vdd)), kick=pwl(kick_points(case)),
        gate=pwl(steps(vdd, case.gaps, 0.0)), force=pwl(steps(0.0, case.forced, vdd)),
        dip=int(case.dip_after_done), delay_r=END_DELAY / 10e-12,
        end_level=DIP_END_LEVEL if case.dip_after_done else END_LEVEL, t_max=T_MAX, waveform=CASE_WAVEFORM,
    )
    return deck_text(f"Trim logic around the model, case {case.name}", header, netlist, body, parents=())


# BUILD

def run_tool(command, cwd, log, what):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"cannot start {command[0]} ({error})") from None
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}, see {log}")


def build_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "maaratone_osc.osdi"
    osdi.unlink(missing_ok=True)
    run_tool(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], folder, folder / "openvaf.log", "openvaf")
    if not osdi.is_file():
        raise BenchError(f"openvaf wrote no {osdi}")
    return osdi


def build_logic(folder):
    # vlnggen names its library after the first file and stops on headers of an earlier build.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    names = []
    for source in RTL_SOURCES:
        if not source.is_file():
            raise BenchError(f"no RTL source {source}")
        name = source.with_suffix(".v").name
        shutil.copy(source, folder / name)
        names.append(name)
    run_tool(["ngspice", "vlnggen", *names], folder, folder / "vlnggen.log", "ngspice vlnggen")
    library = folder / "trim_ctrl_cosim.so"
    if not library.is_file():
        raise BenchError(f"vlnggen built no {library.name}, see {folder / 'vlnggen.log'}")
    return library


def reset_test(folder):
    """unknown_outputs from the Icarus reset test of this tree's RTL."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, RESET_DIR=str(folder))
    try:
        result = subprocess.run(["bash", str(RESET_SCRIPT)], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start the reset test ({error})") from None
    (folder / "reset_check.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the reset test exited with {result.returncode}, see {folder / 'reset_check.log'}")
    return int(parse_values(result.stdout, ["unknown_outputs"])["unknown_outputs"])


# RUNS

def run_relation(part, parameters, codes, folder, vdd, osdi):
    simulate(folder, relation_deck(part, parameters, codes, vdd, osdi), outputs=[RELATION_WAVEFORM], name="codes")
    data = read_wrdata(folder / RELATION_WAVEFORM)
    counts = {}
    for code in codes:
        hz = frequency(data["time"], data[f"v(v1_{code})"], t_start=RELATION_SETTLED, min_periods=30)
        counts[code] = CLOCK_HZ * COUNTED_PERIODS / hz
    return counts


def run_case(case, parameters, folder, header, netlist, vdd, osdi, cosim):
    text = simulate(folder, case_deck(case, parameters, header, netlist, vdd, osdi, cosim),
                    outputs=[CASE_WAVEFORM], name="case")
    values = parse_values(text, ["code_end", "done_end", "fail_end", "t_end"])
    return values, read_wrdata(folder / CASE_WAVEFORM)


# CHECKS

def check_case(case, values, data, outcomes, vdd, plain_end=None):
    """Problems found in one case; an empty list is a pass."""
    problems = []
    code, done, fail = whole_code(values["code_end"]), level(values["done_end"], vdd), level(values["fail_end"], vdd)
    if None in (code, done, fail):
        return [f"unknown output at the end (code {values['code_end']:.3f}, done {values['done_end']:.3f} V, "
                f"fail {values['fail_end']:.3f} V)"]
    if values["t_end"] >= T_MAX * 0.999:
        problems.append(f"neither done nor fail rose within {T_MAX * 1e6:g} us")
    half = vdd / 2
    t_done = first_crossing(data, "v(donev)", half, "rising")
    t_fail = first_crossing(data, "v(failv)", half, "rising")

    if case.dead:
        expected = RESET_CODE
        if case.forced:
            expected = whole_code(value_at(data, "v(codev)", case.forced[0][0] + 1e-6))
        if (code, done, fail) != (expected, 0, 1):
            problems.append(f"ended on code {code}, done {done}, fail {fail}, expected code {expected} with fail")
        if t_fail is not None:
            rises = crossings(data["time"], data["v(oscv)"], half, "rising")
            rises = rises[rises < t_fail]
            last = max(rises[-1] if rises.size else 0.0, EN_RISE)
            cycles = (t_fail - last) * CLOCK_HZ
            if not WATCHDOG_WINDOW[0] <= cycles <= WATCHDOG_WINDOW[1]:
                problems.append(f"fail rose {cycles:.1f} clk cycles after the last osc edge")
    elif (code, done, fail) not in outcomes:
        problems.append(f"ended on code {code}, done {done}, fail {fail}")

    for fall, rise in case.en_low:
        before = whole_code(value_at(data, "v(codev)", fall - 0.1e-6))
        if level(value_at(data, "v(donev)", fall - 0.1e-6), vdd) != 0:
            problems.append("done was not low when en fell")
        if before in (None, RESET_CODE):
            problems.append(f"no decision before en fell (code {before})")
        low = whole_code(value_at(data, "v(codev)", rise - 0.1e-6))
        if low != RESET_CODE:
            problems.append(f"code {low} while en was low, expected {RESET_CODE}")

    if case.dip_after_done:
        t_dip = first_crossing(data, "v(en)", half, "falling", after=EN_RISE + EDGE)
        if t_done is None or t_dip is None or t_dip < t_done:
            problems.append("en did not fall after done")
        else:
            keep = data["time"] >= t_done + 0.1e-6
            held_codes = data["v(codev)"][keep]
            if np.max(np.abs(held_codes - code)) > 0.05:
                problems.append("code moved after done")
            if np.min(data["v(donev)"][keep]) < 0.9 * vdd:
                problems.append("done fell after done")
            if np.min(data["v(en)"][keep]) > 0.1 * vdd:
                problems.append("en never went low after done")

    if case.gaps and plain_end is None:
        problems.append("the part's undisturbed case gave no end to compare with")
    elif case.gaps:
        gap = sum(end - start for start, end in case.gaps)
        if values["t_end"] < plain_end + gap:
            problems.append(f"ended {(values['t_end'] - plain_end) * 1e6:.1f} us after the undisturbed part, "
                            f"so the gap was not seen as an invalid measurement")
    return problems


# MAIN

def _parser():
    parser = argparse.ArgumentParser(description="Self-checking cases of the trim logic around the behavioural model.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations run at once")
    parser.add_argument("--only", nargs="*", help="run only these cases")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    started = time.monotonic()
    try:
        if args.jobs < 1:
            raise BenchError("--jobs must be at least 1")
        chosen = [case for case in CASES if not args.only or case.name in args.only]
        if args.only and len(chosen) != len(args.only):
            raise BenchError(f"unknown case among {', '.join(args.only)}")
        # A gap case is judged against its part's undisturbed case.
        plain = {case.part for case in chosen if case.gaps}
        cases = [case for case in CASES if case in chosen or case.name in plain]
        header_path, netlist, folder = signoff_inputs()
        header = header_path.read_text()
        vdd = corner_vdd(header)
        defaults = model_defaults(MODEL_SOURCE)

        osdi = build_model(folder / "model")
        cosim = build_logic(folder / "verilator")
        unknown_outputs = reset_test(folder / "reset")

        # The nominal part's relation places the other parts, so it runs first.
        parts = {part.name: part for part in PARTS}
        nominal = next(part for part in PARTS if part.target is None and part.r_spread == 0)
        scaled = {nominal.name: part_parameters(nominal, defaults)}
        codes = {nominal.name: relation_codes(scaled[nominal.name][0])}
        relations = {nominal.name: run_relation(nominal, scaled[nominal.name][0], codes[nominal.name],
                                                folder / "codes" / nominal.name, vdd, osdi)}
        calibration = calibration_of(relations[nominal.name], scaled[nominal.name][0])

        used = sorted({case.part for case in cases} | {nominal.name}, key=[part.name for part in PARTS].index)
        others = [name for name in used if name != nominal.name]
        for name in others:
            scaled[name] = part_parameters(parts[name], defaults, calibration)
            codes[name] = relation_codes(scaled[name][0])
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            relation_jobs = {name: pool.submit(run_relation, parts[name], scaled[name][0], codes[name],
                                               folder / "codes" / name, vdd, osdi) for name in others}
            case_jobs = {case.name: pool.submit(run_case, case, scaled[case.part][0], folder / "cases" / case.name,
                                                header, netlist, vdd, osdi, cosim) for case in cases}
            errors = []
            results = {}
            for kind, jobs, found in (("part", relation_jobs, relations), ("case", case_jobs, results)):
                for name, job in jobs.items():
                    try:
                        found[name] = job.result()
                    except (BenchError, MeasureError) as error:
                        errors.append(f"{kind} {name}: {error}")
            if errors:
                raise BenchError("; ".join(errors))
        decisions = {name: expected_outcomes(relations[name]) for name in used}
    except (BenchError, MeasureError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown_outputs}")
    print(f"logic: the model counts {(calibration - 1) * 100:+.3f}% against Gm / (2 pi C) at the nominal part")
    for name in used:
        part = parts[name]
        listed = " ".join(f"{code}:{count:.2f}" for code, count in sorted(relations[name].items()))
        nearest, outcomes = decisions[name]
        print(f"logic part {name}: R {part.r_spread * 100:+.1f}%, C {scaled[name][1] * 100:+.1f}%, counts {listed}, "
              f"nearest code {nearest}, right ends {describe_outcomes(outcomes)}")

    failures = 0
    status = 0
    for case in cases:
        values, data = results[case.name]
        undisturbed = results.get(case.part)
        try:
            problems = check_case(case, values, data, decisions[case.part][1], vdd,
                                  plain_end=undisturbed[0]["t_end"] if undisturbed and case.gaps else None)
        except (ResultError, MeasureError) as error:
            print(f"logic case {case.name}: {error}", file=sys.stderr)
            status = 1
            continue
        failures += bool(problems)
        verdict = "pass" if not problems else "FAIL, " + "; ".join(problems)
        print(f"logic case {case.name} (part {case.part}): code {whole_code(values['code_end'])}, "
              f"done {level(values['done_end'], vdd)}, fail {level(values['fail_end'], vdd)} "
              f"at {values['t_end'] * 1e6:.1f} us: {verdict}")

    used_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used_cpu.ru_utime + used_cpu.ru_stime
    print(f"logic: {len(cases)} cases in {time.monotonic() - started:.0f} s, {cpu / 60:.1f} CPU minutes")
    if status:
        return status
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
