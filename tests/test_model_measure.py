import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import measure_model  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

SCRIPT = ROOT / "model" / "measure_model.py"
PARAMETERS = dict(gm1=25e-6, gm2=25e-6, c1_fixed=5.34e-12, c2_fixed=5.34e-12, c_unit=41.6e-15,
                  **{f"w{bit}": 2.0 ** bit for bit in range(7)}, **{f"w{i}{j}": 0.0 for i, j in measure_model.PAIRS})
KICK = 12e-6
FINAL = 0.25
GROWTH = 1.2  # envelope ratio per cycle
RELEASE = 60e-6
ENABLE = 100e-9


# SYNTHETIC RECORDS

def logistic_envelope(t, f):
    rate = math.log(GROWTH) * f
    start = 1e-3
    envelope = FINAL / (1 + (FINAL / start - 1) * np.exp(-rate * (t - KICK)))
    return np.where(t >= KICK, envelope, 0.0)


def expected_growth_cycles(f):
    rate = math.log(GROWTH) * f
    return math.log((FINAL / 1e-3 - 1) / (1 / 0.9 - 1)) / rate * f


def write_record(path, errors, order=None, latch="falls"):
    t = np.arange(0, 400e-6, 5e-9)
    codes = list(errors) if order is None else order
    columns = [t]
    for code in codes:
        f = measure_model.ideal_frequency(code, PARAMETERS) * (1 + errors[code] / 100)
        columns.append(logistic_envelope(t, f) * np.sin(2 * math.pi * f * (t - KICK)))
    names = [f"v(v2_{code})" for code in codes]
    if latch == "falls":
        columns.append(np.where(t < RELEASE, 1.0, 0.0))
    elif latch == "rises":
        columns.append(np.where(t < RELEASE, 0.0, 1.0))
    elif latch == "stays":
        columns.append(np.ones_like(t))
    if latch is not None:
        names.append("v(q_64)")
    header = "time " + " ".join(names)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.12e")
    return path


def figures_of(path):
    return dict(measure_model.measure(path, PARAMETERS, ENABLE, KICK, 300e-6, 64))


# KNOWN ANSWERS

def test_frequency_error_per_code(tmp_path):
    errors = {0: 1.0, 64: -0.5, 127: 0.0}
    figures = figures_of(write_record(tmp_path / "osc.dat", errors))
    for code, error in errors.items():
        assert figures[f"freq_error_code{code}_pct"] == pytest.approx(error, abs=0.02)
    assert figures["ideal_code64_khz"] == pytest.approx(497.21, abs=0.01)
    assert figures["ideal_code0_khz"] > figures["ideal_code127_khz"]


def test_columns_are_matched_by_name(tmp_path):
    errors = {0: 2.0, 64: -1.0}
    figures = figures_of(write_record(tmp_path / "osc.dat", errors, order=[64, 0]))
    assert figures["freq_error_code0_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["freq_error_code64_pct"] == pytest.approx(-1.0, abs=0.02)


def test_amplitude_and_start_up(tmp_path):
    figures = figures_of(write_record(tmp_path / "osc.dat", {64: 0.0}))
    f = measure_model.ideal_frequency(64, PARAMETERS)
    assert figures["amplitude_mv"] == pytest.approx(250.0, abs=0.5)
    assert figures["growth_cycles"] == pytest.approx(expected_growth_cycles(f), abs=1.0)
    assert figures["settle_cycles"] > figures["growth_cycles"]
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.1)


def test_release_time_and_level(tmp_path):
    figures = figures_of(write_record(tmp_path / "osc.dat", {64: 0.0}))
    f = measure_model.ideal_frequency(64, PARAMETERS)
    level = logistic_envelope(np.array([RELEASE]), f)[0] / FINAL * 100
    assert figures["release_cycles"] == pytest.approx((RELEASE - ENABLE) * f, abs=0.1)
    assert figures["release_pct"] == pytest.approx(level, abs=2.0)
    assert 5 < level < 95


def test_ideal_frequency_with_unequal_sides_and_a_pair_term():
    parameters = dict(PARAMETERS, gm2=36e-6, c2_fixed=8e-12, w56=-3.0)
    # code 96 has bits 5 and 6: 32 + 64 - 3 units
    c1 = 5.34e-12 + 93 * 41.6e-15
    c2 = 8e-12 + 93 * 41.6e-15
    expected = math.sqrt(25e-6 * 36e-6 / (c1 * c2)) / (2 * math.pi)
    assert measure_model.ideal_frequency(96, parameters) == pytest.approx(expected, rel=1e-12)


def test_defaults_come_from_the_verilog_a(tmp_path):
    values = measure_model.model_defaults()
    assert values["gm1"] > 0 and values["c_unit"] > 0
    source = tmp_path / "core.va"
    lines = [f"    parameter real {name} = {1.5 if name.startswith('w') else 2e-6};" for name in measure_model.CORE]
    source.write_text("\n".join(lines) + "\n")
    assert measure_model.model_defaults(source)["w34"] == 1.5
    source.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="no default for gm1"):
        measure_model.model_defaults(source)
    source.write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(MeasureError, match="declared twice"):
        measure_model.model_defaults(source)


def test_a_default_that_is_an_expression_is_left_out(tmp_path):
    lines = [f"    parameter real {name} = {1.5 if name.startswith('w') else 2e-6};" for name in measure_model.CORE]
    lines += ["    parameter real g_attack = 0.15 * gm1 from [0:inf);", "    parameter real t_watchdog = 250e-6 from (0:inf);"]
    source = tmp_path / "start.va"
    source.write_text("\n".join(lines) + "\n")
    values = measure_model.model_defaults(source)
    assert "g_attack" not in values
    assert values["t_watchdog"] == 250e-6
    assert "g_attack" not in measure_model.model_defaults()


# BAD INPUT

def test_missing_start_code_fails(tmp_path):
    path = write_record(tmp_path / "osc.dat", {0: 0.0})
    with pytest.raises(MeasureError, match="code 64"):
        figures_of(path)


@pytest.mark.parametrize("latch, message", [(None, "no v\\(q_64\\)"), ("rises", "not set"),
                                            ("stays", "never falls")])
def test_bad_start_latch_fails(tmp_path, latch, message):
    path = write_record(tmp_path / "osc.dat", {64: 0.0}, latch=latch)
    with pytest.raises(MeasureError, match=message):
        figures_of(path)


def test_no_state_vector_fails(tmp_path):
    path = tmp_path / "osc.dat"
    path.write_text("time v(pk_64)\n0 0\n1e-9 0\n")
    with pytest.raises(MeasureError, match="v2_CODE"):
        figures_of(path)


def test_command_fails_on_missing_and_garbled_files(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.dat")],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "no such file" in missing.stderr

    path = write_record(tmp_path / "osc.dat", {64: 0.0})
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    garbled = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert garbled.returncode != 0 and "non-numeric" in garbled.stderr
    assert garbled.stdout == ""


def test_command_prints_figures(tmp_path):
    path = write_record(tmp_path / "osc.dat", {64: 0.0})
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["freq_code64_khz", "ideal_code64_khz", "freq_error_code64_pct", "amplitude_mv",
                     "growth_cycles", "settle_cycles", "overshoot_pct", "release_cycles", "release_pct"]
