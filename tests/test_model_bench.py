import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from runner import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# PRINTED VALUES AND HEADER

def test_printed_values_by_name():
    log = (CASES / "model_printed.log").read_text()
    values = model.printed(log, ["vset", "centre", "i3_0"])
    assert values["vset"] == pytest.approx(0.8108853)
    assert values["centre"] == pytest.approx(0.8474649)
    assert values["i3_0"] == pytest.approx(3.45e-6)


def test_printed_takes_the_last_value_and_a_real_complex_one():
    values = model.printed("a = 1\na = 2\nb = 4.5e-12,0.000000e+00\n", ["a", "b"])
    assert values == {"a": 2.0, "b": 4.5e-12}


@pytest.mark.parametrize("text, message", [
    ("vset = 0.81\n", "printed no centre"),
    ("centre = 0.8x\n", "not a real number"),
    ("centre = 1.0,2.0\n", "not a real number"),
    ("centre = nan\n", "not finite"),
])
def test_printed_fails_on_missing_or_garbled_values(text, message):
    with pytest.raises(BenchError, match=message):
        model.printed(text, ["centre"])


def test_header_conditions():
    assert model.header_conditions(".lib x mos_ss\n.temp -40\n.param vdd=1.08\n") == (1.08, -40)
    assert model.header_conditions(".TEMP 105\n.param other=2 vdd = 1.32\n") == (1.32, 105)
    with pytest.raises(BenchError, match="vdd"):
        model.header_conditions(".temp 27\n.param vddio=3.3\n")
    with pytest.raises(BenchError, match="no number"):
        model.header_conditions(".temp hot\n.param vdd=1.2\n")


def test_kit_header_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        model.kit_header("tt", "tt", "typ", 1.2, 27)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(model, "KIT", "nokit")
    with pytest.raises(BenchError, match="no kit models"):
        model.kit_header("tt", "tt", "typ", 1.2, 27)


def test_local_netlist_needs_the_annotated_cells(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="make layout"):
        model.local_netlist(tmp_path / "cells.spice")


# FITS

def tanh_sweep(scale, gm=25e-6):
    v = np.arange(-0.4, 0.4001, 0.005)
    return v, gm * scale * np.tanh(v / scale)


def test_describing_ratio_of_a_line_and_a_tanh():
    v = np.arange(-0.4, 0.4001, 0.005)
    assert model.describing_ratio(v, 3e-6 * v, 0.25) == pytest.approx(1, abs=1e-6)
    v, i = tanh_sweep(0.5)
    # tanh(x) = x - x^3/3: the fundamental of x^3 is 3/4 of the amplitude cubed
    assert model.describing_ratio(v, i, 0.1) == pytest.approx(1 - 0.25 * 0.2 ** 2 + 0.0833 * 0.2 ** 4, abs=2e-5)
    with pytest.raises(BenchError, match="does not cover"):
        model.describing_ratio(v, i, 0.5)


@pytest.mark.parametrize("k3, k5", [(-0.04, 0.0), (0.02, 1.1), (-0.08, -0.5)])
def test_odd_terms_recovered_with_their_signs(k3, k5):
    v = np.arange(-0.4, 0.4001, 0.005)
    i = 26e-6 * v * (1 + k3 * v ** 2 + k5 * v ** 4)
    ratios = [(a, model.describing_ratio(v, i, a)) for a in model.DF_AMPLITUDES]
    fitted3, fitted5, rms = model.fit_odd_terms(ratios)
    assert fitted3 == pytest.approx(k3, abs=2e-3)
    assert fitted5 == pytest.approx(k5, abs=0.05)
    with pytest.raises(BenchError, match="three amplitudes"):
        model.fit_odd_terms(ratios[:2])


def test_power_law():
    currents = np.array([0.5e-6, 1e-6, 2e-6, 4e-6])
    gm_ref, exponent = model.power_law(currents, 10e-6 * (currents / 2.5e-6) ** 0.2, 2.5e-6)
    assert gm_ref == pytest.approx(10e-6, rel=1e-9)
    assert exponent == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(BenchError, match="positive"):
        model.power_law(currents, -np.ones(4), 2.5e-6)


def test_cell_split_into_transconductance_and_output_conductance():
    v = np.arange(-0.4, 0.4001, 0.005)
    gm, g_out, scale = 9e-6, 0.8e-6, 0.6
    transconductance = gm * scale * np.tanh(v / scale)
    split = model.split_cell(v, transconductance + g_out * v, g_out * v - transconductance)
    assert split["gm"] == pytest.approx(gm, rel=1e-4)
    assert split["g_out"] == pytest.approx(g_out, rel=1e-3)
    expected = model.tanh_ratio(0.25, scale)
    assert split["ratio3"][0.25] == pytest.approx(expected, abs=1e-4)
    assert split["ratio4"][0.25] == pytest.approx(expected, abs=1e-4)
    with pytest.raises(BenchError, match="wired as gm4"):
        model.split_cell(v, g_out * v - transconductance, transconductance + g_out * v)


def test_v_compress_of_expanding_cells_is_the_largest_scale():
    points = [(1e-6, a, 1 + 0.1 * a ** 2) for a in (0.15, 0.25)]
    fitted, _ = model.fit_v_compress(points, 2.5e-6, 0.16)
    assert fitted == model.V_COMPRESS_MAX


def test_v_compress_recovered():
    reference, exponent = 2.5e-6, 0.16
    points = [(i, a, model.agc_cell_ratio(a, i, reference, exponent, 2.4))
              for i in (0.5e-6, 1e-6, 2e-6) for a in (0.15, 0.25)]
    fitted, rms = model.fit_v_compress(points, reference, exponent)
    assert fitted == pytest.approx(2.4, rel=0.01)
    assert rms < 1e-5


def test_detector_fit_recovers_coupling_and_slope():
    amplitudes = np.array(model.DETECTOR_AMPLITUDES)
    readings = model.detector_reading(amplitudes, 0.84, 0.027)
    k_couple, n_ut, rms = model.fit_detector(amplitudes, readings)
    assert k_couple == pytest.approx(0.84, rel=1e-3)
    assert n_ut == pytest.approx(0.027, rel=1e-3)
    assert rms < 1e-7


def test_detector_reading_known_answer():
    # x = 0.5 * 0.84 * 0.25 / 0.027 = 3.889; ln I0(x) = 2.537 for that x
    assert model.detector_reading([0.25], 0.84, 0.027)[0] == pytest.approx(0.027 * math.log(np.i0(3.8889)), rel=1e-4)
    assert model.amplitude_for_reading(model.detector_reading([0.25], 0.84, 0.027)[0], 0.84, 0.027) == \
        pytest.approx(0.25, rel=1e-6)


def test_detector_fit_fails_when_pk_falls_with_amplitude():
    with pytest.raises(BenchError, match="does not rise"):
        model.fit_detector([0.15, 0.2, 0.25], [0.03, 0.02, 0.01])


def test_share_fit_and_its_direction():
    vctl = np.arange(0.6, 1.1, 0.002)
    share = 0.5 * (1 + np.tanh((vctl - 0.85) / 0.085))
    centre, scale, rms = model.fit_share(vctl, share)
    assert centre == pytest.approx(0.85, abs=1e-5)
    assert scale == pytest.approx(0.085, rel=1e-4)
    with pytest.raises(BenchError, match="falls"):
        model.fit_share(vctl, share[::-1])
    with pytest.raises(BenchError, match="covers"):
        model.fit_share(vctl[:20], share[:20])


def test_integrator_fit_and_swapped_sign():
    rep = 0.73
    pk = np.arange(rep - 0.15, rep + 0.15, 0.001)
    current = 80e-9 * np.tanh((rep - 0.0005 - pk) / 0.065)
    i_int, v_int, v_offset, _ = model.fit_integrator(pk, current, rep)
    assert i_int == pytest.approx(80e-9, rel=1e-3)
    assert v_int == pytest.approx(0.065, rel=1e-3)
    assert v_offset == pytest.approx(-0.5e-3, abs=1e-5)
    with pytest.raises(BenchError, match="integrator fit"):
        model.fit_integrator(pk, -current, rep)
    with pytest.raises(BenchError, match="sign"):
        model.fit_integrator(pk, np.abs(current) + 1e-9, rep)


def test_filter_fit():
    hz = np.logspace(2, 7, 51)
    w = 2 * math.pi * hz
    y = 30e-9 + 1j * w * 2e-12 + 1j * w * 20e-12 / (1 + 1j * w * 520e3 * 20e-12)
    g, c_ripple, c_int, r_zero = model.fit_filter(hz, y)
    assert (g, c_ripple, c_int, r_zero) == pytest.approx((30e-9, 2e-12, 20e-12, 520e3), rel=1e-3)


# CORE ADMITTANCE

def two_port(hz, c1, c2, g1, g2, gm1, gm2):
    """Impedances of the model's core: I1 = (g1 + jwC1) V1 - gm1 V2, I2 = gm2 V1 + (g2 + jwC2) V2."""
    w = 2 * math.pi * hz
    y = np.array([[g1 + 1j * w * c1, -gm1 * np.ones_like(w)], [gm2 * np.ones_like(w), g2 + 1j * w * c2]])
    z = np.linalg.inv(np.moveaxis(y, 2, 0))
    return z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1]


def test_admittance_and_linear_frequency():
    hz = np.linspace(300e3, 800e3, 51)
    c1, c2, g1, g2, gm1, gm2 = 8e-12, 9e-12, 1.5e-6, -3e-6, 26e-6, 25e-6
    y11, y12, y21, y22 = model.admittance(*two_port(hz, c1, c2, g1, g2, gm1, gm2))
    assert np.allclose(y12, -gm1) and np.allclose(y21, gm2)
    assert np.allclose(y11.imag / (2 * math.pi * hz), c1)
    f, need = model.linear_frequency(hz, y11, y12, y21, y22)
    # zero damping needs g2 = -g1 C2 / C1; then w^2 = (gm1 gm2 - g1^2 C2 / C1) / (C1 C2)
    assert need == pytest.approx(-g1 * c2 / c1 - g2, rel=1e-3)
    expected = math.sqrt((gm1 * gm2 - g1 ** 2 * c2 / c1) / (c1 * c2)) / (2 * math.pi)
    assert f == pytest.approx(expected, rel=2e-4)


def test_linear_frequency_fails_without_the_loop_inversion():
    hz = np.linspace(300e3, 800e3, 51)
    y = model.admittance(*two_port(hz, 8e-12, 9e-12, 1.5e-6, -3e-6, 26e-6, -25e-6))
    with pytest.raises(BenchError, match="0 oscillation"):
        model.linear_frequency(hz, *y)


def test_fundamental_amplitude_and_phase():
    t = np.arange(0, 10e-6, 1e-9)
    x = 0.3 * np.sin(2 * math.pi * 500e3 * t)
    value = model.fundamental(t, x, 500e3, 2e-6, 8e-6)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(-math.pi / 2, abs=1e-3)


# TRIM ARRAY

def synthetic_array(codes, unit=41e-15, c_zero=4.3e-12):
    weights = [1.2, 2.6, 5.1, 9.9, 19.1, 36.0, 66.9]
    pairs = [-0.1 * (i + j) for i, j in model.PAIRS]
    terms = model.code_terms(codes)
    return terms @ np.concatenate([[c_zero], unit * np.array(weights + pairs)]), weights, pairs


def test_trim_fit_recovers_bits_and_pairs():
    capacitances, weights, pairs = synthetic_array(model.TRIM_CODES)
    capacitances[model.TRIM_CODES.index(127)] += 0  # the unit comes from codes 0 and 127
    unit, c_zero, fitted, fitted_pairs, rms = model.trim_fit(model.TRIM_CODES, capacitances)
    expected_unit = (capacitances[model.TRIM_CODES.index(127)] - capacitances[0]) / 127
    assert unit == pytest.approx(expected_unit)
    assert np.allclose(np.array(fitted) * unit, np.array(weights) * 41e-15)
    assert np.allclose(np.array(fitted_pairs) * unit, np.array(pairs) * 41e-15)
    assert rms < 1e-18
    parameters = {f"w{bit}": w for bit, w in enumerate(fitted)}
    parameters.update({f"w{i}{j}": w for (i, j), w in zip(model.PAIRS, fitted_pairs)})
    assert model.code_units(parameters, 0) == 0
    assert model.code_units(parameters, 127) == pytest.approx(127, rel=1e-9)
    assert model.code_units(parameters, 3) == pytest.approx(fitted[0] + fitted[1] + fitted_pairs[0])


def test_trim_fit_needs_every_bit_and_pair():
    codes = (0, 1, 2, 4, 8, 16, 32, 64, 127)
    with pytest.raises(BenchError, match="do not separate"):
        model.trim_fit(codes, synthetic_array(codes)[0])
    codes = model.TRIM_CODES[1:]
    with pytest.raises(BenchError, match="code 0"):
        model.trim_fit(codes, synthetic_array(codes)[0])


# RELEASE AND OSCILLATION FIGURES

def test_mirror_lag_of_a_first_order_rise():
    t = np.arange(0, 10e-6, 5e-9)
    q = np.where(t < 2e-6, 1.2, 0.0)
    mirrored = np.where(t >= 2e-6, 55e-9 * (1 - np.exp(-(t - 2e-6) / 0.9e-6)), 0.0)
    current = mirrored - 25e-9 - 1e-9
    lag = model.mirror_lag(t, current, q, 1.2, 25e-9, 1e-9)
    assert lag == pytest.approx(0.9e-6, rel=0.01)
    with pytest.raises(BenchError, match="never falls"):
        model.mirror_lag(t, current, np.full_like(t, 1.2), 1.2, 25e-9, 1e-9)


def test_oscillation_figures_of_a_settling_sine():
    t = np.arange(0, 200e-6, 10e-9)
    envelope = 0.25 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 20e-6))
    x = envelope * np.sin(2 * math.pi * 480e3 * t)
    figures = model.oscillation_figures(t, x)
    assert figures["hz"] == pytest.approx(480e3, rel=1e-4)
    assert figures["amplitude"] == pytest.approx(0.25, rel=0.01)
    assert figures["settled"]
    # within 5% of the final value after 20 us * ln(20)
    assert figures["settle"] == pytest.approx(20e-6 * math.log(20) * 480e3, rel=0.05)


def test_oscillation_figures_of_a_dead_record_fail():
    t = np.arange(0, 100e-6, 10e-9)
    x = 1e-6 * np.sin(2 * math.pi * 480e3 * t) * np.exp(-t / 5e-6)
    with pytest.raises(model.MeasureError):
        model.oscillation_figures(t, x)


# MODEL CARD AND COMMAND

def full_parameters():
    parameters = {key: 1.0 for key in model.MODEL_PARAMETERS}
    parameters.update(c2_fixed=6e-12, c_unit=41e-15)
    return parameters


def test_model_card_holds_every_parameter():
    card = model.model_card(full_parameters())
    for key in model.MODEL_PARAMETERS:
        assert f" {key}=" in card
    parameters = full_parameters()
    del parameters["gm2"]
    with pytest.raises(BenchError, match="gm2"):
        model.model_card(parameters)


def test_model_parameters_are_declared_in_the_verilog_a():
    source = model.MODEL_SOURCE.read_text()
    for key in model.MODEL_PARAMETERS:
        assert f"parameter real {key} =" in source, key


def test_kick_is_the_macro_charge_on_n2():
    parameters = full_parameters()
    parameters.update({f"w{bit}": 0.0 for bit in range(6)}, w6=64.0)
    parameters.update({f"w{i}{j}": 0.0 for i, j in model.PAIRS})
    # 10 fC leaves outp and enters outn: -2.5 mV differential on 8 pF per side
    parameters.update(c2_fixed=8e-12 - 64 * 41e-15)
    assert model.kick_volts(parameters) == pytest.approx(-2.5e-3, rel=1e-9)


def test_model_deck_of_many_cores():
    parameters = full_parameters()
    parameters.update({f"w{i}{j}": 0.0 for i, j in model.PAIRS})
    deck = model.model_deck(parameters, range(3), 340e-6, measure_from=260e-6)
    assert deck.splitlines()[0].startswith("Maara-Tone")
    assert "set num_threads=1" in deck and f"pre_osdi {model.OSDI}" in deck
    assert deck.count("maaratone_osc v_logic") == 1
    assert "Ncore2 en kick2 lo hi lo lo lo lo lo v1_2 v2_2 pk_2 vctl_2 q_2 osc" in deck
    assert "meas tran last1 when v(v2_1)=0 rise=21 from=0.00026" in deck
    assert "wrdata" not in deck


def test_step_summary_finds_the_worst_and_a_reversal():
    hz = np.array([700e3, 690e3, 660e3, 659e3, 600e3])
    worst, worst_code, smallest, smallest_code, monotonic = model.step_summary(hz)
    assert worst == pytest.approx((659 / 600 - 1) * 100)
    assert worst_code == 3
    assert smallest == pytest.approx((660 / 659 - 1) * 100)
    assert smallest_code == 2
    assert monotonic
    assert not model.step_summary(hz[::-1])[4]


def test_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in __import__("os").environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert result.stdout == ""


# START WINDOW

def steering_parameters(**changes):
    """Cells whose Gm follows their current (exponent 1): at share s, Gm3 = 2 (1 - s) gm_agc and Gm4 = 2 s gm_agc."""
    parameters = dict(gm1=25e-6, gloss1=1e-6, gloss2=3e-6, gm_agc=10e-6, gm_exponent=1.0, i_steer=5e-6,
                      v_steer=0.1, v_preset=-0.04)
    parameters.update(changes)
    return parameters


def test_x_of_a_steering_share():
    # share 0.75: Gm4 = 15 uS, Gm3 = 5 uS, losses 4 uS, so x = 6 / 25
    assert model.share_x(steering_parameters(), 0.75) == pytest.approx(0.24, rel=1e-9)
    assert model.share_x(steering_parameters(), 0.25) == pytest.approx(-0.56, rel=1e-9)
    # tanh(0.5493) = 0.5 gives share 0.75
    boost = 0.1 * math.atanh(0.5) + 0.04
    assert model.start_x(steering_parameters(), boost) == pytest.approx(0.24, rel=1e-9)
    assert model.boost_for_x(steering_parameters(), 0.24) == pytest.approx(boost, rel=1e-6)


def test_boost_for_x_at_the_model_defaults():
    defaults = model.model_defaults()
    x = model.start_x(defaults, defaults["v_boost"])
    assert 0.05 < x < 0.12
    assert model.boost_for_x(defaults, x) == pytest.approx(defaults["v_boost"], rel=1e-6)
    assert model.boost_for_x(defaults, 0.0) < 0 < model.boost_for_x(defaults, 0.15)


@pytest.mark.parametrize("changes, x, message", [
    ({}, 0.9, "outside what the steering reaches"),
    ({}, math.nan, "outside what the steering reaches"),
    ({"gloss2": None}, 0.1, "finite gloss2"),
    ({"gm1": math.inf}, 0.1, "finite gm1"),
])
def test_boost_for_x_fails_beyond_reach_or_without_parameters(changes, x, message):
    parameters = steering_parameters(**changes)
    parameters = {key: value for key, value in parameters.items() if value is not None}
    with pytest.raises(BenchError, match=message):
        model.boost_for_x(parameters, x)


def growing_sine(ratio, hz=490e3, start=1e-3, stop=60e-6, limit=None):
    t = np.arange(0, stop, 10e-9)
    envelope = start * ratio ** (hz * t)
    if limit is not None:
        envelope = np.minimum(envelope, limit)
    return t, envelope * np.sin(2 * math.pi * hz * t)


@pytest.mark.parametrize("ratio", [1.10, 1.25, 0.95])
def test_growth_per_cycle(ratio):
    t, x = growing_sine(ratio)
    assert model.growth_per_cycle(t, x, 0, t[-1], ceiling=1.0) == pytest.approx(ratio, abs=2e-3)


def test_growth_stops_at_the_ceiling():
    t, x = growing_sine(1.2, stop=100e-6, limit=0.25)
    assert model.growth_per_cycle(t, x, 0, t[-1]) == pytest.approx(1.2, abs=2e-3)


def test_growth_fails_on_short_or_garbled_records():
    t, x = growing_sine(1.1, stop=6e-6)
    with pytest.raises(model.MeasureError, match="needed for the growth"):
        model.growth_per_cycle(t, x, 0, t[-1])
    with pytest.raises(model.MeasureError, match="differ in shape"):
        model.growth_per_cycle(t, x[:-1], 0, t[-1])


def latch_record(fall, pk_at_fall, rel=0.05):
    """q set until fall, pk rising through pk_at_fall at the fall at 1 mV/us."""
    t = np.arange(0, 300e-6, 20e-9)
    q = np.where(t < fall, 1.0, 0.0)
    pk = pk_at_fall + 1e3 * (t - fall) * 1e-3
    return t, q, pk


def test_release_by_the_comparator_and_by_the_watchdog():
    rel, expiry = 0.05, 261e-6
    t, q, pk = latch_record(100e-6, rel - 2e-3)
    fall, cause = model.start_release(t, q, pk, 1e-6, rel, expiry)
    assert fall == pytest.approx(100e-6, abs=20e-9)
    assert cause == "comparator"
    t, q, pk = latch_record(261.05e-6, rel - 30e-3)
    assert model.start_release(t, q, pk, 1e-6, rel, expiry)[1] == "watchdog"
    # pk at rel when the watchdog runs out: the comparator's
    t, q, pk = latch_record(261.05e-6, rel - 1e-3)
    assert model.start_release(t, q, pk, 1e-6, rel, expiry)[1] == "comparator"
    # far under rel but before the watchdog could act
    t, q, pk = latch_record(200e-6, rel - 30e-3)
    assert model.start_release(t, q, pk, 1e-6, rel, expiry)[1] == "comparator"


def test_release_none_and_bad_latch():
    t, q, pk = latch_record(400e-6, 0.0)
    assert model.start_release(t, q, pk, 1e-6, 0.05, 261e-6) == (None, "none")
    with pytest.raises(model.MeasureError, match="not set"):
        model.start_release(t, 1 - q, pk, 1e-6, 0.05, 261e-6)
    with pytest.raises(model.MeasureError, match="differ in shape"):
        model.start_release(t, q[:-1], pk, 1e-6, 0.05, 261e-6)
    with pytest.raises(model.MeasureError, match="ends before"):
        model.start_release(t, q, pk, 1e-3, 0.05, 261e-6)


def bessel_ratio(x, terms=60):
    """I1(x) / I0(x) from their series."""
    i0 = sum((x / 2) ** (2 * m) / math.factorial(m) ** 2 for m in range(terms))
    i1 = sum((x / 2) ** (2 * m + 1) / (math.factorial(m) * math.factorial(m + 1)) for m in range(terms))
    return i1 / i0


def test_detector_lag_known_answer():
    parameters = dict(k_couple=0.84, n_ut=0.027, i_unit=26e-9, c_hold=12e-12)
    amplitude, growth, hz = 0.2, 1.2, 490e3
    # the reading n_ut ln I0(k A / 2 n_ut) rises by k/2 I1/I0 per volt of amplitude
    slope = 0.42 * bessel_ratio(0.84 * 0.2 / 0.054) * amplitude * math.log(growth) * hz
    expected = 0.027 * math.log(1 + slope / (2 * 26e-9 / 12e-12))
    assert model.detector_lag(parameters, amplitude, growth, hz) == pytest.approx(expected, rel=1e-5)
    assert model.detector_lag(parameters, amplitude, 0.9, hz) == 0
    with pytest.raises(BenchError, match="positive"):
        model.detector_lag(parameters, 0.0, growth, hz)


def test_detector_levels():
    parameters = dict(v_amp=0.125, rep_fraction=0.25, n_ut=0.027, rel_step=0.028)
    # rep = 125 mV * 0.75 less 27 mV * ln 3
    rep, rel = model.detector_levels(parameters)
    assert rep == pytest.approx(0.09375 - 0.027 * math.log(3), rel=1e-12)
    assert rel == pytest.approx(rep - 0.028, rel=1e-12)


def test_window_runs():
    def case(settle=50.0, settled=True, overshoot=5.0):
        return (settle, settled, overshoot)

    results = {step / 100: [case(settle=150.0)] for step in range(11)}
    for step in range(3, 8):
        results[step / 100] = [case(), case(overshoot=12.0), case()]
    passing, runs = model.window_runs(results, 100, 20)
    assert runs == [(0.03, 0.07)]
    assert model.window_runs(results, 100, 10)[1] == []
    results[0.05] = [case(), None, case()]
    assert model.window_runs(results, 100, 20)[1] == [(0.03, 0.04), (0.06, 0.07)]
    results[0.05] = [case(settled=False)]
    assert 0.05 not in model.window_runs(results, 100, 20)[0]
    results[0.05] = [case(overshoot=20.0)]
    assert 0.05 not in model.window_runs(results, 100, 20)[0]


def test_window_runs_fail_on_garbled_figures():
    with pytest.raises(model.MeasureError, match="not finite"):
        model.window_runs({0.01: [(math.nan, True, 5.0)]}, 100, 20)
    with pytest.raises(model.MeasureError, match="no sweep points"):
        model.window_runs({}, 100, 20)
    with pytest.raises(model.MeasureError, match="no cases"):
        model.window_runs({0.01: []}, 100, 20)


def test_first_reaching():
    t, x = growing_sine(1.1, stop=100e-6)
    # 1 mV to 50 mV at 10% a cycle: ln 50 / ln 1.1 = 41.0 cycles
    assert model.first_reaching(t, x, 50e-3, 0) == pytest.approx(41.0 / 490e3, abs=1.5 / 490e3)
    assert model.first_reaching(t, x, 10.0, 0) is None


def test_window_stimuli():
    assert model.window_stimuli("enable") == ([(1e-6, 1)], [pytest.approx(13e-6)], 1e-6)
    edges, kicks, edge = model.window_stimuli("reenable")
    assert edges == [(1e-6, 1), (pytest.approx(149e-6), 0), (pytest.approx(249e-6), 1)]
    assert kicks == pytest.approx([13e-6, 261e-6]) and edge == pytest.approx(249e-6)
    edges, kicks, edge = model.window_stimuli("interrupt", 60e-6)
    assert edges[1:] == [(60e-6, 0), (pytest.approx(65e-6), 1)] and kicks[1] == pytest.approx(77e-6)
    with pytest.raises(BenchError, match="no start case"):
        model.window_stimuli("ramp")


def test_window_deck_gives_each_core_its_own_card_and_enable():
    parameters = full_parameters()
    parameters.update({f"w{i}{j}": 0.0 for i, j in model.PAIRS})
    edges, kicks, _ = model.window_stimuli("reenable")
    cores = [("x01", {"v_boost": -2e-3, "g_attack": 0.0}, edges, kicks),
             ("x02", {"v_boost": 5e-3, "g_attack": 4e-6}, edges, kicks)]
    deck = model.window_deck(parameters, cores, 749e-6)
    assert deck.splitlines()[0].startswith("Maara-Tone")
    assert "set num_threads=1" in deck and "linearize" in deck
    assert deck.count("maaratone_osc v_logic") == 2
    assert "Venx01 enx01 0 pwl(0 0 1e-06 0 1.02e-06 1.2 0.000149 1.2 0.00014902 0 0.000249 0 0.00024902 1.2)" in deck
    assert "Vkickx02 kickx02 0 pwl(0 0 1.3e-05 0 1.301e-05 0.001 0.000261 0.001 0.00026101 0.002)" in deck
    assert "g_attack=4e-06" in deck and "v_boost=-0.002" in deck


def test_start_parameters_are_declared_and_carried_only_when_set():
    source = model.MODEL_SOURCE.read_text()
    for key in model.START_PARAMETERS:
        assert f"parameter real {key} =" in source, key
    assert "g_attack" not in model.model_card(full_parameters())
    assert " g_attack=0" in model.model_card(dict(full_parameters(), g_attack=0.0))
