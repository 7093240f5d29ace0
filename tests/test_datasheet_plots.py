import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet_plots  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

DRIFT_LOG = """code96_1.2V_27C: 422.3606 kHz, 252.8 mV, 93 s
fit from codes (32, 96): code 58.64
code59_1.08V_105C: 483.7646 kHz, 259.3 mV, amplitude not settled (moves -5.1%), 129 s
code59_1.08V_m40C: 508.6812 kHz, 253.4 mV, 188 s
code = 59
drift_pct = 1.61975
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# DRIFT LOG

def test_drift_points_read_code_supply_temperature_and_settling(tmp_path):
    points = datasheet_plots.drift_points(write(tmp_path, "command.log", DRIFT_LOG))
    assert points == [
        (96, 1.2, 27, 422.3606, 252.8, True),
        (59, 1.08, 105, 483.7646, 259.3, False),
        (59, 1.08, -40, 508.6812, 253.4, True),
    ]


def test_drift_points_fail_on_a_garbled_point(tmp_path):
    with pytest.raises(MeasureError, match="unparsed"):
        datasheet_plots.drift_points(write(tmp_path, "command.log", "code59_1.08V_105C: 483 kHz\n"))


def test_drift_points_fail_on_a_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="no drift log"):
        datasheet_plots.drift_points(tmp_path / "command.log")


def test_drift_points_fail_without_any_point(tmp_path):
    with pytest.raises(MeasureError, match="no drift point"):
        datasheet_plots.drift_points(write(tmp_path, "command.log", "drift_pct = 1.0\n"))


# MODEL RECORD

RECORD = "code,tt_model_khz,tt_array_khz,ss_cold_model_khz\n0,727.26,728.08,624.08\n127,379.73,380.1,322.83\n"


def test_model_codes_read_the_corner_column(tmp_path):
    codes, freqs = datasheet_plots.model_codes(write(tmp_path, "codes.csv", RECORD), "ss_cold")
    assert list(codes) == [0, 127]
    assert list(freqs) == [624.08, 322.83]
    _, freqs = datasheet_plots.model_codes(write(tmp_path, "codes.csv", RECORD), "tt")
    assert list(freqs) == [727.26, 379.73]


@pytest.mark.parametrize("text", [
    "tt_model_khz,code\n744,0\n740,1\n",
    "code,tt_model_khz\n0,744\n1,fast\n",
    "code,tt_model_khz\n0,744\n",
    "code,ff_hot_model_khz\n0,744\n1,740\n",
    "",
])
def test_model_codes_fail_on_garbled_short_or_missing_columns(tmp_path, text):
    with pytest.raises(MeasureError):
        datasheet_plots.model_codes(write(tmp_path, "codes.csv", text), "tt")


def test_model_codes_fail_on_a_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no model record"):
        datasheet_plots.model_codes(tmp_path / "codes.csv", "tt")


# SPECTRUM

def test_spectrum_finds_a_third_harmonic_at_minus_40_dbc():
    t = np.linspace(0, 200e-6, 40001)
    w = 2 * math.pi * 500e3
    x = 0.25 * np.sin(w * t) + 0.0025 * np.sin(3 * w * t) + 0.00025 * np.sin(2 * w * t)
    harmonics, levels = datasheet_plots.spectrum(t, x)
    assert harmonics[0] == 1 and levels[0] == pytest.approx(0, abs=1e-6)
    assert levels[2] == pytest.approx(-40, abs=0.3)
    assert levels[1] == pytest.approx(-60, abs=0.5)


def test_spectrum_needs_whole_periods_after_the_start():
    t = np.linspace(0, 140e-6, 1001)
    with pytest.raises(MeasureError, match="full periods"):
        datasheet_plots.spectrum(t, np.sin(2 * math.pi * 500e3 * t))
