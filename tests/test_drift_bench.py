import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402

HEADER = """\
* tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""

# Period in us as a + b * code with code 41.3 at 2 us, so the nearest code is 41.
PERIOD_A = 1.25
PERIOD_B = (2.0 - PERIOD_A) / 41.3


# Bends the period between the fit codes, where a straight fit cannot see it.
CURVE = 4e-5


def model_hz(code, curve=0.0):
    return 1e6 / (PERIOD_A + PERIOD_B * code + curve * (code - 32) * (code - 96))


def drift_factor(vdd, temp):
    return 1 + 0.001 * (temp - 27) + 0.05 * (vdd - 1.2)


# Stands in for ngspice: reads the deck's code, .temp and vdd, and writes a sine at the model frequency.
FAKE_NGSPICE = """\
import re, sys
import numpy as np
deck = open(sys.argv[-1]).read()
temps = re.findall(r"^\\.temp (\\S+)$", deck, re.M)
vdds = re.findall(r"^\\.param.*\\bvdd=(\\S+)", deck, re.M)
if len(temps) != 1 or len(vdds) != 1:
    sys.exit("deck holds {{}} .temp lines and {{}} vdd parameters".format(len(temps), len(vdds)))
temp, vdd = float(temps[0]), float(vdds[0])
bits = re.search(r"^Xdut outp outn vcm vamp en (.*) osc vdd 0 maaratone$", deck, re.M).group(1).split()
code = sum(1 << k for k, bit in enumerate(bits) if bit == "hi")
hz = 1e6 / ({a!r} + {b!r} * code + {curve!r} * (code - 32) * (code - 96))
hz *= 1 + 0.001 * (temp - 27) + 0.05 * (vdd - 1.2)
t = np.arange(0, 250e-6 + 1e-9, 20e-9)
x = 0.125 * np.sin(2 * np.pi * hz * t)
if (vdd, temp) in {dead!r}:
    x *= np.exp(-t / 5e-6)
np.savetxt("osc.txt", np.column_stack([t, 0.8 + x, 0.8 - x]), header="time v(outp) v(outn)", comments="")
"""

FAILING_NGSPICE = "import sys\nsys.exit(1)\n"

SILENT_NGSPICE = "pass\n"


def fake(tmp_path, body):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(body)
    runner = tmp_path / "ngspice"
    runner.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
    runner.chmod(0o755)
    return runner


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init.mkdir(parents=True)
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


# HEADER FILTER

def test_header_filter_drops_temp_and_vdd():
    text = drift.filter_header(HEADER)
    assert ".temp" not in text
    assert "vdd" not in text
    assert "cornerMOSlv.lib mos_tt" in text
    assert ".option seed=1 method=gear reltol=1e-4" in text


def test_header_filter_keeps_other_parameters():
    text = drift.filter_header(".lib x.lib mos_ss\n.param vdd=1.08 vddio=3.0\n+ signoff_vdd=1\n.TEMP -40\n")
    assert ".param vddio=3.0 signoff_vdd=1" in text
    assert "vdd=1.08" not in text
    assert "-40" not in text


def test_header_without_models_fails():
    with pytest.raises(drift.DriftError, match="no .lib"):
        drift.filter_header(".temp 27\n.param vdd=1.2\n")


# CODE CHOICE

def test_fit_from_two_codes_in_both_orders():
    low, high = {32: model_hz(32)}, {96: model_hz(96)}
    for measured in ({**low, **high}, {**high, **low}):
        code, estimate = drift.fitted_code(measured)
        assert code == 41
        assert estimate == pytest.approx(41.3, abs=1e-6)


def test_target_is_512_counts_of_16_mhz_over_16_periods():
    assert drift.count(500e3) == pytest.approx(512)
    assert drift.count(250e3) == pytest.approx(1024)


def test_count_falling_with_code_fails():
    with pytest.raises(drift.DriftError, match="does not rise"):
        drift.fitted_code({32: model_hz(96), 96: model_hz(32)})


def test_verification_walks_to_the_nearest_code():
    # A fit that lands two steps high: the chosen code and its neighbour toward 512 get simulated.
    measured = {32: model_hz(32), 96: model_hz(96), 43: model_hz(43)}
    assert drift.next_codes(measured) == [41]
    measured[41] = model_hz(41)
    assert drift.next_codes(measured) == []
    assert drift.chosen_code(measured) == 41


def test_code_within_half_a_step_needs_no_neighbour():
    measured = {32: model_hz(32), 96: model_hz(96), 41: model_hz(41)}
    assert drift.next_codes(measured) == []


def test_code_bits_are_lsb_first():
    assert drift.code_bits(64) == "lo lo lo lo lo lo hi"
    assert drift.code_bits(1) == "hi lo lo lo lo lo lo"
    with pytest.raises(drift.DriftError):
        drift.code_bits(128)


# WHOLE SCRIPT

def test_drift_figures_from_a_known_model(signoff_env, capsys):
    runner = fake(signoff_env, FAKE_NGSPICE.format(a=PERIOD_A, b=PERIOD_B, curve=0.0, dead=set()))
    assert drift.main(["--ngspice", str(runner), "--jobs", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "code = 41"
    assert float(lines[1].split("=")[1]) == pytest.approx(model_hz(41) / 1e3, rel=1e-5)
    drifts = [float(line.split("=")[1]) for line in lines[2:]]
    expected = [(drift_factor(vdd, temp) - 1) * 100 for vdd, temp in drift.BOX]
    assert expected[0] < -6 and expected[3] > 6
    assert drifts == pytest.approx(expected, abs=0.005)


def test_bent_model_walks_to_the_nearest_code(signoff_env, capsys):
    nearest = min(range(128), key=lambda code: abs(16e6 * 16 / model_hz(code, CURVE) - 512))
    straight, _ = drift.fitted_code({32: model_hz(32, CURVE), 96: model_hz(96, CURVE)})
    assert abs(nearest - straight) >= 2
    runner = fake(signoff_env, FAKE_NGSPICE.format(a=PERIOD_A, b=PERIOD_B, curve=CURVE, dead=set()))
    assert drift.main(["--ngspice", str(runner)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"code = {nearest}"
    assert float(lines[1].split("=")[1]) == pytest.approx(model_hz(nearest, CURVE) / 1e3, rel=1e-5)


def test_failing_simulation_exits_non_zero(signoff_env, capsys):
    runner = fake(signoff_env, FAILING_NGSPICE)
    assert drift.main(["--ngspice", str(runner)]) == 1
    error = capsys.readouterr().err
    assert "ngspice exited with 1" in error


def test_simulation_without_waveform_exits_non_zero(signoff_env, capsys):
    runner = fake(signoff_env, SILENT_NGSPICE)
    assert drift.main(["--ngspice", str(runner)]) == 1
    assert "wrote no osc.txt" in capsys.readouterr().err


def test_point_without_oscillation_prints_a_failing_figure(signoff_env, capsys):
    runner = fake(signoff_env, FAKE_NGSPICE.format(a=PERIOD_A, b=PERIOD_B, curve=0.0, dead={(1.08, 105.0)}))
    assert drift.main(["--ngspice", str(runner)]) == 0
    captured = capsys.readouterr()
    drifts = [float(line.split("=")[1]) for line in captured.out.splitlines()[2:]]
    expected = [(drift_factor(vdd, temp) - 1) * 100 for vdd, temp in drift.BOX]
    dead = drift.BOX.index((1.08, 105))
    expected[dead] = -100
    assert drifts == pytest.approx(expected, abs=0.005)
    assert "1.08 V, 105 C: no oscillation" in captured.err


def test_reference_without_oscillation_exits_non_zero(signoff_env, capsys):
    runner = fake(signoff_env, FAKE_NGSPICE.format(a=PERIOD_A, b=PERIOD_B, curve=0.0, dead={(1.2, 27.0)}))
    assert drift.main(["--ngspice", str(runner)]) == 1
    captured = capsys.readouterr()
    assert "no oscillation at the reference" in captured.err and captured.out == ""


def test_missing_header_exits_non_zero(signoff_env, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(signoff_env / "absent.spice"))
    assert drift.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_unsettled_amplitude_gives_its_trend(tmp_path):
    # The envelope grows linearly. The whole periods from SETTLED to STOP split into two halves
    # whose centres lie a quarter of the window from each end.
    t = np.arange(0, drift.STOP + 1e-9, 20e-9)
    x = (0.05 + 0.1 * t / 250e-6) * np.sin(2 * np.pi * 500e3 * t)
    path = tmp_path / "osc.txt"
    np.savetxt(path, np.column_stack([t, 0.8 + x, 0.8 - x]), header="time v(outp) v(outn)", comments="")
    hz, amplitude, trend, move = drift.measure_frequency(path)
    span = drift.STOP - drift.SETTLED
    first = 0.05 + 0.1 * (drift.SETTLED + span / 4) / 250e-6
    second = 0.05 + 0.1 * (drift.SETTLED + 3 * span / 4) / 250e-6
    assert trend == pytest.approx(second / first - 1, abs=0.01)
    assert move == pytest.approx(0, abs=1e-4)
    assert trend > drift.SETTLE_BAND
    assert hz == pytest.approx(500e3, rel=1e-4)


def test_frequency_moving_in_the_window_fails(tmp_path):
    # 500 kHz in the first half of the window and 0.6% more in the second, in either order
    middle = (drift.SETTLED + drift.STOP) / 2
    t = np.arange(0, drift.STOP + 1e-9, 5e-9)
    for low, high in ((500e3, 503e3), (503e3, 500e3)):
        phase = 2 * np.pi * np.where(t < middle, low * t, low * middle + high * (t - middle))
        x = 0.125 * np.sin(phase)
        path = tmp_path / "osc.txt"
        np.savetxt(path, np.column_stack([t, 0.8 + x, 0.8 - x]), header="time v(outp) v(outn)", comments="")
        with pytest.raises(drift.DriftError, match="frequency moves"):
            drift.measure_frequency(path)
    # 0.2% is within the tenth of the drift row's tolerance
    phase = 2 * np.pi * np.where(t < middle, 500e3 * t, 500e3 * middle + 501e3 * (t - middle))
    x = 0.125 * np.sin(phase)
    np.savetxt(path, np.column_stack([t, 0.8 + x, 0.8 - x]), header="time v(outp) v(outn)", comments="")
    *_, move = drift.measure_frequency(path)
    assert move == pytest.approx(0.002, abs=5e-4)


def test_short_record_fails(tmp_path):
    t = np.arange(0, 0.9 * drift.STOP, 20e-9)
    x = 0.125 * np.sin(2 * np.pi * 500e3 * t)
    path = tmp_path / "osc.txt"
    np.savetxt(path, np.column_stack([t, 0.8 + x, 0.8 - x]), header="time v(outp) v(outn)", comments="")
    with pytest.raises(drift.DriftError, match="before"):
        drift.measure_frequency(path)


def test_growing_fit_point_still_gives_its_frequency(tmp_path):
    t = np.arange(0, 250e-6 + 1e-9, 20e-9)
    x = 0.002 * np.exp(t / 200e-6) * np.sin(2 * np.pi * 383.4e3 * t)
    path = tmp_path / "osc.txt"
    np.savetxt(path, np.column_stack([t, 0.8 + x, 0.8 - x]), header="time v(outp) v(outn)", comments="")
    hz, _, _, _ = drift.measure_frequency(path, settled=False)
    assert hz == pytest.approx(383.4e3, rel=1e-4)
    with pytest.raises(drift.NoOscillation, match="no oscillation"):
        drift.measure_frequency(path)


def test_settled_sine_gives_its_frequency(tmp_path):
    t = np.arange(0, 250e-6 + 1e-9, 20e-9)
    x = 0.125 * np.sin(2 * np.pi * 437.2e3 * t)
    path = tmp_path / "osc.txt"
    np.savetxt(path, np.column_stack([t, 0.8 + x, 0.8 - x]), header="time v(outp) v(outn)", comments="")
    hz, amplitude, trend, move = drift.measure_frequency(path)
    assert hz == pytest.approx(437.2e3, rel=1e-5)
    assert move == pytest.approx(0, abs=1e-5)
    assert trend == pytest.approx(0, abs=1e-3)
    assert amplitude == pytest.approx(0.25, rel=1e-3)


def test_script_runs_as_a_command(signoff_env):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "drift.py"), "--ngspice", str(fake(signoff_env, FAILING_NGSPICE))],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert result.stderr.startswith("drift: ")
