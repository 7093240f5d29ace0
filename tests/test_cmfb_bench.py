import cmath
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cmfb", ROOT / "benches" / "cmfb.py")
cmfb = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cmfb)

CELL = """* two cells
.subckt ota inp inn outp outn ibias vcm en enb vdd vss
XMinp outn inp sp vss sg13_lv_nmos w=40u l=2u ng=4
+ as=3.4p ad=5.1p ps=43.4u pd=45.1u
XRsensep outp cm vss rhigh w=0.5u l=1460u b=0
XMcmsense vdd cm tcm vss sg13_lv_nmos w=10u l=1u ng=1
+ as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMcmref pg vcm tcm vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
.ends ota
.SUBCKT ota_agc inp inn outp outn ibias en enb vdd vss
XMCMSENSE vdd cm tcm vss sg13_lv_nmos w=10u l=1u
.ENDS
"""


def frequencies(points=2001):
    return list(np.logspace(0, 9, points))


def two_poles(gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies()]


def two_pole_margin(gain, first, second):
    """Exact phase margin of gain/((1+s/p1)(1+s/p2)), from the quadratic in f^2."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossing = math.sqrt(square)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


# NETLIST COPY

def test_copy_moves_the_sense_gate_to_a_new_port():
    copy = cmfb.open_loop_copy(CELL, "ota")
    lines = copy.splitlines()
    assert lines[0] == ".subckt ota_cmopen inp inn outp outn ibias vcm en enb vdd vss cm cmg"
    assert lines[-1] == ".ends ota_cmopen"
    sense = [line for line in lines if line.startswith("XMcmsense")]
    assert sense == ["XMcmsense vdd cmg tcm vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u"]
    assert "XMcmref pg vcm tcm vss" in copy
    assert "XRsensep outp cm vss" in copy
    assert "ps=43.4u pd=45.1u" in copy
    assert "ota_agc" not in copy


def test_copy_finds_a_cell_in_capitals():
    copy = cmfb.open_loop_copy(CELL, "ota_agc")
    assert copy.startswith(".subckt ota_agc_cmopen inp")
    assert "XMCMSENSE vdd cmg tcm" in copy


def test_missing_subckt_fails():
    with pytest.raises(cmfb.BenchError, match="not found"):
        cmfb.open_loop_copy(CELL, "slicer")


def test_missing_sense_device_fails():
    text = CELL.replace("XMcmsense", "XMother")
    with pytest.raises(cmfb.BenchError, match="0 devices"):
        cmfb.open_loop_copy(text, "ota")


def test_sense_device_on_another_gate_fails():
    text = CELL.replace("XMcmsense vdd cm tcm", "XMcmsense vdd vcm tcm")
    with pytest.raises(cmfb.BenchError, match="gate on node cm"):
        cmfb.open_loop_copy(text, "ota")


def test_unterminated_subckt_fails():
    text = CELL[: CELL.index(".ends ota")]
    with pytest.raises(cmfb.BenchError, match="no .ends"):
        cmfb.open_loop_copy(text, "ota")


# INJECTION

def loaded_break(f):
    """Voltage and current injection ratios of a loop whose sense side has impedance Zs
    and whose gate side loads it with Zl, with its true loop gain A Zl/(Zs+Zl)."""
    s = 2j * math.pi * f
    forward = 300 / (1 + s / 2e4)
    source = 2.35e6 / (1 + s * 2.35e6 * 20e-15)
    gate = 1 / (s * 50e-15)
    tv = forward + source / gate
    ratio = (1 + forward) * gate / source
    returned = ratio / (1 + ratio)
    return tv, -returned, 1 - returned, forward * gate / (source + gate)


def test_middlebrook_combination_is_exact_with_a_loaded_break():
    for f in (1e3, 1e6, 3e7):
        tv, returned, forward, true = loaded_break(f)
        assert cmath.isclose(cmfb.loop_gain(tv, cmfb.current_ratio(returned, forward)), true, rel_tol=1e-9)
    assert abs(tv - true) > 0.5 * abs(true)


# PHASE MARGIN

def test_two_pole_margin():
    margin, crossing = cmfb.phase_margin(frequencies(), two_poles(1000, 100, 1e5))
    expected, at = two_pole_margin(1000, 100, 1e5)
    assert expected == pytest.approx(51.9, abs=0.1)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(at, rel=0.01)


def test_second_pole_order_does_not_matter():
    first = cmfb.phase_margin(frequencies(), two_poles(1000, 100, 1e5))
    second = cmfb.phase_margin(frequencies(), two_poles(1000, 1e5, 100))
    assert first[0] == pytest.approx(second[0], abs=1e-6)


def test_margin_below_zero_is_unwrapped():
    # Three equal poles and a gain of 100 cross at 4.53 p with a phase of -232.7 deg.
    loop = [100 / (1 + 1j * f / 1e3) ** 3 for f in frequencies()]
    margin, crossing = cmfb.phase_margin(frequencies(), loop)
    assert margin == pytest.approx(-52.7, abs=0.3)
    assert crossing == pytest.approx(4.532e3, rel=0.01)


def test_worst_of_several_crossings_in_both_orders():
    f = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    magnitudes = [10, 0.1, 10, 0.1, 10, 0.1]
    low = [-10, -150, -150, -100, -100, -100]
    high = [-10, -100, -100, -100, -100, -150]
    assert cmfb.phase_margin(f, [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, low)]) == \
        pytest.approx((30, 10 ** 4.5))
    assert cmfb.phase_margin(f, [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, high)]) == \
        pytest.approx((55, 10 ** 7.5))


def test_no_crossing_fails():
    with pytest.raises(cmfb.BenchError, match="never reaches 1"):
        cmfb.phase_margin(frequencies(), [10 / (1 + 1j * f / 1e12) for f in frequencies()])
    with pytest.raises(cmfb.BenchError, match="no gain"):
        cmfb.phase_margin(frequencies(), two_poles(0.5, 1e3, 2e5))


def test_positive_feedback_fails():
    loop = [-value for value in two_poles(1000, 1e3, 2e5)]
    with pytest.raises(cmfb.BenchError, match="positive feedback"):
        cmfb.phase_margin(frequencies(), loop)


# TABLE

def write_table(path, rows):
    names = " ".join(f"{part}({name}0)" for name in ("tv", "iy", "ix") for part in ("real", "imag"))
    path.write_text(f" frequency {names}\n" + "\n".join(" ".join(f"{v:.8e}" for v in row) for row in rows) + "\n")
    return path


def test_table_gives_the_loop_gain(tmp_path):
    rows, expected = [], []
    for f in np.logspace(1, 8, 50):
        tv, returned, forward, true = loaded_break(f)
        rows.append([f, *(part for value in (tv, returned, forward) for part in (value.real, value.imag))])
        expected.append(true)
    frequency, loops = cmfb.read_table(write_table(tmp_path / "ac.txt", rows), 1)
    assert frequency[0] == pytest.approx(10)
    assert np.allclose(loops[0], expected, rtol=1e-6)


def test_garbled_table_fails(tmp_path):
    rows = [[10 * k, 1, 0, 0, 0, 1, 0] for k in range(1, 20)]
    path = write_table(tmp_path / "ac.txt", rows)
    path.write_text(path.read_text().replace("1.00000000e+00", "nan", 1))
    with pytest.raises(cmfb.BenchError, match="finite"):
        cmfb.read_table(path, 1)
    path.write_text(path.read_text().replace("nan", "x1.0", 1))
    with pytest.raises(cmfb.BenchError, match="not a number"):
        cmfb.read_table(path, 1)
    with pytest.raises(cmfb.BenchError, match="no AC table"):
        cmfb.read_table(tmp_path / "missing.txt", 1)
    with pytest.raises(cmfb.BenchError, match="expected 13"):
        cmfb.read_table(write_table(tmp_path / "short.txt", rows), 2)


# CASES

def test_n2_case_loads_gm2_with_one_gm3_and_two_gm4_cells():
    text = cmfb.case_circuit(1, "n2", 2.5e-6, [("gm3", 2.5e-6), ("gm4", 2.5e-6)])
    lines = text.splitlines()
    for copy in "ab":
        tag = f"{copy}1"
        agc = [line for line in lines if line.endswith(" ota_agc") and f"_{tag} " in line]
        assert agc == [
            f"Xgm3_{tag} outp_{tag} outn_{tag} outn_{tag} outp_{tag} igm3_{tag} en enb vdd 0 ota_agc",
            f"Xgm4a_{tag} outp_{tag} outn_{tag} outp_{tag} outn_{tag} igm4_{tag} en enb vdd 0 ota_agc",
            f"Xgm4b_{tag} outp_{tag} outn_{tag} outp_{tag} outn_{tag} igm4_{tag} en enb vdd 0 ota_agc",
        ]
        assert f"Igm4_{tag} vdd igm4_{tag} dc 2.5e-06" in lines
        assert f"X{tag} inp_{tag} inn_{tag} outp_{tag} outn_{tag} ib_{tag} vcm_{tag} en enb vdd 0 y_{tag} x_{tag} ota_cmopen" in lines
    assert "Iz_b1 0 x_b1 dc 0 ac 1" in lines


def test_deck_holds_every_cell_enabled():
    deck = cmfb.build_deck("* header", Path("cells.spice"), "* copy", cmfb.CASES, "ac.txt")
    lines = deck.splitlines()
    assert "Ven en 0 {vdd}" in lines
    assert "Venb enb 0 0" in lines


def test_n1_case_has_no_ota_agc():
    assert "ota_agc" not in cmfb.case_circuit(0, "n1", 2.5e-6, [])


def test_unknown_role_fails():
    with pytest.raises(cmfb.BenchError, match="unknown ota_agc role"):
        cmfb.case_circuit(0, "n2", 2.5e-6, [("gm5", 1e-6)])

