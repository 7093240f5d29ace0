#!/usr/bin/env python3
import cmath
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from runner import BenchError, deck_text, signoff_inputs, simulate  # noqa: E402

SENSE_DEVICE = "xmcmsense"
SENSE_NODE = "cm"
GATE_PORT = "cmg"
LOAD = "8.8p"  # C per side at code 64, load included
VCM = 0.8
SOURCE_RESISTANCE = "10k"
WIDTH = 6  # table columns a case: tv, iy, ix as real and imaginary parts

# Each case is the CMFB loop of one ota: a label, the ota's bias current, and the ota_agc cells on
# its outputs as in osc_core (role and bias current). The two gm4 cells share one bias input, as
# they share igm4 in the core.
CASES = [
    ("gm1 on n1", 2.5e-6, []),
    ("gm2 on n2 with gm3 and gm4 at balance", 2.5e-6, [("gm3", 2.5e-6), ("gm4", 2.5e-6)]),
]


# NETLIST COPY

def logical_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def open_loop_copy(text, name):
    """Copy of subcircuit NAME whose CM sense device has its gate on a new port.

    The copy is named NAME_cmopen and gets two ports at the end of its list:
    the sense node (resistor side) and the gate of the sense device.
    """
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if start is not None:
                raise BenchError(f"subcircuit {name} is defined twice")
            start = index
    if start is None:
        raise BenchError(f"subcircuit {name} not found in the netlist")

    end = None
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            end = index
            break
        if words and words[0].lower() == ".subckt":
            break
    if end is None:
        raise BenchError(f"subcircuit {name} has no .ends")

    ports = lines[start].split()[2:]
    if SENSE_NODE in (port.lower() for port in ports) or GATE_PORT in (port.lower() for port in ports):
        raise BenchError(f"subcircuit {name} already has a port {SENSE_NODE} or {GATE_PORT}")

    body = []
    found = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower() == SENSE_DEVICE:
            if len(words) < 6 or words[2].lower() != SENSE_NODE:
                raise BenchError(f"{words[0]} in {name} does not have its gate on node {SENSE_NODE}")
            words[2] = GATE_PORT
            line = " ".join(words)
            found += 1
        body.append(line)
    if found != 1:
        raise BenchError(f"subcircuit {name} has {found} devices named {SENSE_DEVICE}, expected one")

    head = " ".join([".subckt", f"{name}_cmopen", *ports, SENSE_NODE, GATE_PORT])
    return "\n".join([head, *body, f".ends {name}_cmopen"]) + "\n"


# DECK

def agc_cells(tag, cells):
    """gm3 as a positive and gm4 as a negative conductance on the outputs, wired as in osc_core."""
    lines = []
    for role, current in cells:
        lines.append(f"I{role}_{tag} vdd i{role}_{tag} dc {current:g}")
        if role == "gm3":
            lines.append(f"X{role}_{tag} outp_{tag} outn_{tag} outn_{tag} outp_{tag} i{role}_{tag} en enb vdd 0 ota_agc")
        elif role == "gm4":
            for half in "ab":
                lines.append(f"X{role}{half}_{tag} outp_{tag} outn_{tag} outp_{tag} outn_{tag} i{role}_{tag} en enb vdd 0 ota_agc")
        else:
            raise BenchError(f"unknown ota_agc role {role!r}")
    return lines


def case_circuit(index, label, current, cells):
    """Two copies of one case: a for the voltage injection, b for the current injection.

    Each copy has its own source resistors, because the 1 A current injection
    would otherwise move the shared nodes of the other copy.
    """
    lines = [f"* CASE {index}: {label}, {current * 1e6:g} uA"]
    for copy in "ab":
        tag = f"{copy}{index}"
        lines += [
            f"Rinp_{tag} vcmsrc inp_{tag} {SOURCE_RESISTANCE}",
            f"Rinn_{tag} vcmsrc inn_{tag} {SOURCE_RESISTANCE}",
            f"Rvcm_{tag} vcmsrc vcm_{tag} {SOURCE_RESISTANCE}",
            f"Ibias_{tag} vdd ib_{tag} dc {current:g}",
            f"X{tag} inp_{tag} inn_{tag} outp_{tag} outn_{tag} ib_{tag} vcm_{tag} en enb vdd 0 y_{tag} x_{tag} ota_cmopen",
            *agc_cells(tag, cells),
            f"Cloadp_{tag} outp_{tag} 0 {LOAD}",
            f"Cloadn_{tag} outn_{tag} 0 {LOAD}",
        ]
    lines += [
        f"Vz_a{index} x_a{index} y_a{index} dc 0 ac 1",
        f"Vz_b{index} x_b{index} y_b{index} dc 0 ac 0",
        f"Iz_b{index} 0 x_b{index} dc 0 ac 1",
    ]
    return "\n".join(lines) + "\n"


def build_deck(header, netlist, copy, cases, table):
    vectors = []
    for index in range(len(cases)):
        vectors += [f"{part}({name}{index})" for name in ("tv", "iy", "ix") for part in ("real", "imag")]
    control = ["set num_threads=1", "op"]
    for index in range(len(cases)):
        control.append(f"print v(outp_a{index}) v(outn_a{index})")
    control.append("ac dec 50 10 1g")
    for index in range(len(cases)):
        # The sense side returns -i(Vz) and the gate takes the rest of the 1 A. Both are
        # written, because 1 - i(Vz) loses its digits in the table at low frequency.
        control += [
            f"let tv{index} = -v(y_a{index})/v(x_a{index})",
            f"let iy{index} = -i(vz_b{index})",
            f"let ix{index} = 1 - i(vz_b{index})",
        ]
    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {table} " + " ".join(vectors)]

    body = "\n".join([
        copy,
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Venb enb 0 0",
        f"Vcm vcmsrc 0 {VCM}",
        *(case_circuit(index, *case) for index, case in enumerate(cases)),
        ".control",
        *control,
        ".endc",
        ".end",
    ])
    return deck_text("CM loop gain of each OTA, loaded as in the oscillator", header, netlist, body, parents=())


# LOOP GAIN

def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def current_ratio(returned, forward):
    """Ti from the currents that meet at the gate side while 1 A is injected there."""
    return -returned / forward


def read_table(path, cases):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no AC table")
    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if header is None and not rows:
            header = words
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(row) != 1 + WIDTH * cases or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: expected {1 + WIDTH * cases} finite values")
        rows.append(row)
    if header is None or len(header) != 1 + WIDTH * cases:
        raise BenchError(f"{path}: header does not name {1 + WIDTH * cases} columns")
    if len(rows) < 10:
        raise BenchError(f"{path}: {len(rows)} frequency points")

    frequency = [row[0] for row in rows]
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise BenchError(f"{path}: frequency does not increase")
    loops = []
    for index in range(cases):
        column = 1 + WIDTH * index
        tv, returned, forward = (
            [complex(row[column + 2 * k], row[column + 2 * k + 1]) for row in rows] for k in range(3)
        )
        loops.append([loop_gain(v, current_ratio(r, f)) for v, r, f in zip(tv, returned, forward)])
    return frequency, loops


def unwrapped_phase(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margin(frequency, loop):
    """Lowest phase margin over every crossing of |T| = 1, with its frequency.

    T must start as negative feedback (phase near 0 at the lowest frequency)
    and cross unity at least once.
    """
    if abs(loop[0]) <= 1:
        raise BenchError(f"|T| is {abs(loop[0]):.3g} at {frequency[0]:g} Hz, so the loop has no gain to cross unity from")
    phase = unwrapped_phase(loop)
    if abs(phase[0]) > 90:
        raise BenchError(f"T has phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, so the loop is positive feedback")

    level = [math.log10(abs(value)) for value in loop]
    margins = []
    for k in range(len(loop) - 1):
        if (level[k] > 0) != (level[k + 1] > 0):
            fraction = level[k] / (level[k] - level[k + 1])
            crossing = 10 ** (math.log10(frequency[k]) + fraction * math.log10(frequency[k + 1] / frequency[k]))
            margins.append((180 + phase[k] + fraction * (phase[k + 1] - phase[k]), crossing))
    if not margins:
        raise BenchError(f"|T| never reaches 1 up to {frequency[-1]:g} Hz")
    return min(margins)


# RUN

def output_levels(text, cases):
    """Output CM of every case at the operating point, from the printed node voltages."""
    levels = []
    for index in range(cases):
        values = []
        for side in ("outp", "outn"):
            match = re.search(rf"^v\({side}_a{index}\)\s*=\s*(\S+)", text, re.MULTILINE)
            if not match:
                raise BenchError(f"operating point of {side}_a{index} not in the log")
            values.append(float(match.group(1)))
        levels.append(sum(values) / 2)
    return levels


def main():
    try:
        header, netlist, folder = signoff_inputs()
        copy = open_loop_copy(netlist.read_text(), "ota")
        table = folder / "cmfb_ac.txt"
        log = simulate(folder, build_deck(header.read_text(), netlist, copy, CASES, table.name),
                       outputs=[table.name], name="cmfb")

        # The loop gain only means something while the CMFB holds the outputs.
        for (label, _, _), level in zip(CASES, output_levels(log, len(CASES))):
            if abs(level - VCM) > 0.1:
                raise BenchError(f"{label}: output CM {level:.3f} V, out of regulation")

        frequency, loops = read_table(table, len(CASES))
        for (label, _, _), loop in zip(CASES, loops):
            margin, crossing = phase_margin(frequency, loop)
            print(label)
            print(f"phase_margin_deg = {margin:.2f}")
            print(f"cm_ugf_khz = {crossing / 1e3:.1f}")
    except BenchError as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
