import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import (  # noqa: E402
    count_edges,
    envelope_move,
    MeasureError,
    NotSettled,
    amplitude,
    crossings,
    envelope_at,
    frequency,
    period_amplitudes,
    read_wrdata,
    settle_and_overshoot,
    signal,
    thd,
    time_mean,
    worst,
)
from measure.cli import main, spice_number  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 500e3
T0 = 1 / F0


# WAVEFORM HELPERS

def jittered_grid(periods, points_per_period, seed=1):
    """Time grid with steps varying by +-25%, as an adaptive simulator gives."""
    rng = np.random.default_rng(seed)
    count = int(periods * points_per_period * 1.3)
    steps = T0 / points_per_period * (1 + 0.5 * (rng.random(count) - 0.5))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= periods * T0]


def write_wrdata(path, t, vectors, singlescale=False, vecnames=False):
    """Write vectors in the ngspice wrdata layout."""
    names = list(vectors)
    lines = []
    if vecnames:
        heads = ["time"] + names if singlescale else [h for n in names for h in ("time", n)]
        lines.append("".join(f" {h:<15}" for h in heads))
    for k in range(t.size):
        if singlescale:
            cells = [t[k]] + [vectors[n][k] for n in names]
        else:
            cells = [c for n in names for c in (t[k], vectors[n][k])]
        lines.append("".join(f" {c:.8e}" if c < 0 else f"  {c:.8e}" for c in cells))
    path.write_text("\n".join(lines) + "\n")
    return path


def second_order_envelope(t, t_enable, overshoot, cycles_per_ring):
    """Step response of a second-order loop whose first peak is 1 + overshoot."""
    ring = 2 * np.pi / (cycles_per_ring * T0)
    decay = ring * math.log(1 / overshoot) / math.pi
    s = np.clip(t - t_enable, 0, None)
    step = 1 - np.exp(-decay * s) * (np.cos(ring * s) + decay / ring * np.sin(ring * s))
    return np.where(t > t_enable, step, 0.0)


def logistic_envelope(t, t_enable, start, tau):
    s = np.clip(t - t_enable, 0, None)
    return np.where(t > t_enable, 1 / (1 + (1 / start - 1) * np.exp(-s / tau)), 0.0)


def dense_settle_cycles(envelope, t_enable, t_end, tolerance=0.05):
    dense = np.linspace(t_enable, t_end, 2_000_001)
    outside = np.flatnonzero(np.abs(envelope(dense) - 1) > tolerance)
    return (dense[outside[-1]] - t_enable) * F0


# WRDATA FILES

def test_ngspice_layouts_agree():
    expected_time = None
    for name in ("pairs", "pairs_names", "single", "single_names"):
        data = read_wrdata(CASES / f"measure_{name}.txt", None if "names" in name else ["v(a)", "v(b)"])
        t = data["time"]
        assert t[0] == 0 and t[-1] == pytest.approx(1e-6)
        assert np.allclose(data["v(a)"], 0.8 + 0.125 * np.sin(2 * np.pi * F0 * t), atol=2e-8)
        assert np.allclose(data["v(b)"], 0.8 - 0.125 * np.sin(2 * np.pi * F0 * t), atol=2e-8)
        if expected_time is None:
            expected_time = t
        assert np.array_equal(t, expected_time)


def test_ngspice_names_and_current():
    data = read_wrdata(CASES / "measure_pairs_names.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(V1)"]
    assert np.allclose(data["i(V1)"], -data["v(a)"] / 1e3, rtol=1e-7)


def test_unnamed_vectors_are_numbered():
    pairs = read_wrdata(CASES / "measure_pairs.txt")
    single = read_wrdata(CASES / "measure_single.txt")
    assert list(pairs) == list(single) == ["time", "#1", "#2"]
    assert np.array_equal(pairs["#2"], single["#2"])


def test_generated_layouts(tmp_path):
    t = jittered_grid(3, 40)
    vectors = {"v(outp)": 0.8 + 0.1 * np.sin(2 * np.pi * F0 * t), "v(outn)": 0.8 - 0.1 * np.sin(2 * np.pi * F0 * t)}
    for singlescale in (False, True):
        path = write_wrdata(tmp_path / f"w{singlescale}.txt", t, vectors, singlescale, vecnames=True)
        data = read_wrdata(path)
        assert np.allclose(data["time"], t, rtol=1e-8)
        assert np.allclose(data["v(outn)"], vectors["v(outn)"], atol=1e-8)


def test_names_that_disagree_with_header():
    with pytest.raises(MeasureError, match="do not match"):
        read_wrdata(CASES / "measure_single_names.txt", ["v(b)", "v(a)"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data rows"),
        ("\n \n", "no data rows"),
        (" time v(a)\n", "no data rows"),
        (" 0 1\n", "single data row"),
        (" 0 1\n 1e-9 2\n 2e-9 x3\n", "non-numeric"),
        (" 0 1\n 1e-9 2 5\n", "3 columns, expected 2"),
        (" 0 1\n 2e-9 2\n 1e-9 3\n", "time does not increase"),
        (" 0 1\n 1e-9 2\n 1e-9 3\n", "time does not increase"),
        (" 0 1\n 1e-9 nan\n", "non-finite"),
        (" time v(a)\n 0 1 2\n 1 2 3\n", "header has 2 names"),
        (" time v(a) time v(b)\n 0 1 0 2\n 1 2 2 3\n", "columns of the vector pairs differ"),
        (" time v(a) v(a)\n 0 1 2\n 1 2 3\n", "appears twice"),
        ("0\n1\n", "single column"),
    ],
)
def test_garbled_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


# SIGNAL EXPRESSIONS

def test_signal_difference_and_sign():
    data = {"time": np.arange(3.0), "v(outp)": np.array([1.0, 2.0, 4.0]), "v(outn)": np.array([0.5, 0.5, 1.0])}
    assert np.array_equal(signal(data, "v(outp)-v(outn)"), [0.5, 1.5, 3.0])
    assert np.array_equal(signal(data, " V(OUTN) - v(outp) "), [-0.5, -1.5, -3.0])
    assert np.array_equal(signal(data, "outp"), [1.0, 2.0, 4.0])
    assert np.array_equal(signal(data, "outp-outn"), [0.5, 1.5, 3.0])


def test_signal_keeps_the_data():
    data = {"time": np.arange(2.0), "v(a)": np.array([1.0, 2.0])}
    signal(data, "v(a)")[0] = 9.0
    assert data["v(a)"][0] == 1.0


def test_signal_with_minus_inside_a_name():
    data = {"time": np.arange(2.0), "v(x1.n-1)": np.array([3.0, 4.0]), "v(b)": np.array([1.0, 1.0])}
    assert np.array_equal(signal(data, "v(x1.n-1)-v(b)"), [2.0, 3.0])


def test_signal_weighted_sum():
    data = {"time": np.arange(2.0), "v(a)": np.array([1.0, 2.0]), "v(b)": np.array([3.0, 6.0]),
            "v(vcm)": np.array([0.5, 0.5])}
    assert np.allclose(signal(data, "0.5*v(a)+0.5*v(b)-v(vcm)"), [1.5, 3.5])
    assert np.allclose(signal(data, "-v(a)"), [-1.0, -2.0])
    assert np.allclose(signal(data, "v(a)-v(b)-v(a)"), [-3.0, -6.0])
    assert np.allclose(signal(data, "2.5e-1*v(b) - 1E+1*v(a)"), [-9.25, -18.5])


@pytest.mark.parametrize(
    "expression, message",
    [
        ("v(c)", "no vector 'v\\(c\\)'"),
        ("v(a)-v(c)", "no vector"),
        ("v(a)-", "empty vector name"),
        ("v(a)+-v(b)", "empty vector name"),
        ("+v(a)", "empty vector name"),
        ("v(a)*v(b)", "not a number"),
        ("2*3*v(a)", "more than one factor"),
        ("v(a", "unbalanced"),
        ("v(a))", "unbalanced"),
        ("", "empty vector name"),
    ],
)
def test_bad_signal(expression, message):
    data = {"time": np.arange(2.0), "v(a)": np.ones(2), "v(b)": np.ones(2)}
    with pytest.raises(MeasureError, match=message):
        signal(data, expression)


# CROSSINGS

def test_rising_and_falling_edges_of_a_triangle():
    t = np.arange(5.0)
    x = np.array([-1.0, 1.0, -1.0, 1.0, -1.0])
    assert np.allclose(crossings(t, x, 0, "rising"), [0.5, 2.5])
    assert np.allclose(crossings(t, x, 0, "falling"), [1.5, 3.5])
    assert np.allclose(crossings(t, x, 0.5, "rising"), [0.75, 2.75])
    assert np.allclose(crossings(t, x, 0.5, "falling"), [1.25, 3.25])


def test_square_wave_with_finite_edges():
    t = np.array([0.0, 1.0, 1.2, 3.0, 3.4, 5.0])
    x = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert np.allclose(crossings(t, x, 0.6, "rising"), [1.1])
    assert np.allclose(crossings(t, x, 0.6, "falling"), [3.2])


def test_sample_on_the_level_counts_once():
    t = np.arange(5.0)
    x = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert np.allclose(crossings(t, x, 0, "rising"), [1.0])
    assert np.allclose(crossings(t, x, 0, "falling"), [3.0])


def test_bad_edge_and_shapes():
    with pytest.raises(MeasureError, match="edge"):
        crossings(np.arange(3.0), np.zeros(3), 0, "both")
    with pytest.raises(MeasureError, match="one length"):
        crossings(np.arange(3.0), np.zeros(4))
    with pytest.raises(MeasureError, match="does not increase"):
        crossings(np.array([0.0, 2.0, 1.0]), np.zeros(3))


# FREQUENCY AND AMPLITUDE

@pytest.fixture
def sine():
    t = jittered_grid(40, 50)
    return t, 0.25 * np.sin(2 * np.pi * F0 * t + 0.3)


def test_frequency_of_a_sine(sine):
    t, x = sine
    assert frequency(t, x) == pytest.approx(F0, rel=1e-4)
    assert frequency(t, x + 0.8, t_start=10 * T0) == pytest.approx(F0, rel=1e-4)


def test_frequency_needs_enough_periods(sine):
    t, x = sine
    assert frequency(t, x, t_start=23 * T0) == pytest.approx(F0, rel=1e-4)
    with pytest.raises(MeasureError, match="15 full periods found, at least 16"):
        frequency(t, x, t_start=24 * T0)
    with pytest.raises(MeasureError, match="not before the end"):
        frequency(t, x, t_start=41 * T0)


def test_amplitude_of_a_sine(sine):
    t, x = sine
    assert amplitude(t, x) == pytest.approx(0.25, rel=5e-3)
    assert amplitude(t, 0.8 + 0.5 * x, t_start=5 * T0) == pytest.approx(0.125, rel=5e-3)


def test_amplitude_takes_the_last_periods():
    t = jittered_grid(40.5, 50)
    x = np.where(t < 20 * T0, 0.1, 0.25) * np.sin(2 * np.pi * F0 * t)
    assert amplitude(t, x) == pytest.approx(0.25, rel=5e-3)
    assert amplitude(t, x, periods=30) == pytest.approx((10 * 0.1 + 20 * 0.25) / 30, rel=5e-3)
    with pytest.raises(MeasureError, match="at least 50 needed"):
        amplitude(t, x, periods=50)


def test_amplitude_on_a_coarse_grid():
    t = jittered_grid(30, 20)
    assert amplitude(t, 0.25 * np.sin(2 * np.pi * F0 * t)) == pytest.approx(0.25, rel=1e-3)


def test_period_amplitudes_and_mid_times():
    t = jittered_grid(10, 100)
    x = 0.25 * (1 + 0.02 * np.floor(t / T0)) * np.sin(2 * np.pi * F0 * t)
    middles, amplitudes = period_amplitudes(t, x, level=0)
    assert np.allclose(middles, (np.arange(1, 9) + 0.5) * T0, rtol=0, atol=1e-3 * T0)
    assert np.allclose(amplitudes, 0.25 * (1 + 0.02 * np.arange(1, 9)), rtol=1e-3)


def test_swapped_difference(tmp_path):
    t = jittered_grid(40, 50)
    phase = 2 * np.pi * F0 * t + 0.3
    wave = 0.125 * (np.sin(phase) + 0.01 * np.cos(2 * phase))
    path = write_wrdata(tmp_path / "w.txt", t, {"v(outp)": 0.8 + wave, "v(outn)": 0.8 - wave}, vecnames=True)
    data = read_wrdata(path)
    forward = signal(data, "v(outp)-v(outn)")
    reverse = signal(data, "v(outn)-v(outp)")
    assert np.allclose(reverse, -forward)

    # The swapped order is the same figure, half a period later.
    assert amplitude(t, reverse) == pytest.approx(amplitude(t, forward), rel=1e-5)
    assert amplitude(t, forward) == pytest.approx(0.25, rel=5e-3)
    assert frequency(t, reverse) == pytest.approx(frequency(t, forward), rel=1e-6)
    assert thd(t, forward) == pytest.approx(-40, abs=0.2)
    assert thd(t, reverse) == pytest.approx(thd(t, forward), abs=0.01)
    rising = crossings(t, forward, 0, "rising")
    falling = crossings(t, forward, 0, "falling")
    assert np.allclose(crossings(t, reverse, 0, "rising"), falling, rtol=0, atol=T0 * 1e-6)
    assert np.allclose(crossings(t, reverse, 0, "falling"), rising, rtol=0, atol=T0 * 1e-6)
    assert np.allclose(falling[:5], rising[:5] - T0 / 2, rtol=0, atol=T0 * 1e-2)


# THD

def test_thd_of_a_pure_sine():
    t = jittered_grid(40, 30)
    assert thd(t, 0.25 * np.sin(2 * np.pi * F0 * t + 1.0), t_start=10 * T0) < -80


def test_thd_of_three_percent_hd3(sine):
    t, _ = sine
    phase = 2 * np.pi * F0 * t
    x = 0.25 * (np.sin(phase) + 0.03 * np.sin(3 * phase + 0.7))
    assert thd(t, x) == pytest.approx(20 * math.log10(0.03), abs=0.2)
    assert thd(t, -x, periods=10) == pytest.approx(20 * math.log10(0.03), abs=0.2)


def test_thd_counts_harmonics_two_to_nine(sine):
    t, _ = sine
    phase = 2 * np.pi * F0 * t
    x = np.sin(phase) + 0.01 * np.cos(2 * phase) + 0.01 * np.sin(9 * phase) + 0.1 * np.sin(10 * phase)
    assert thd(t, 0.8 + x) == pytest.approx(20 * math.log10(math.sqrt(2) * 0.01), abs=0.2)


def test_thd_needs_whole_periods(sine):
    t, x = sine
    with pytest.raises(MeasureError, match="needed for THD"):
        thd(t, x, periods=40)
    with pytest.raises(MeasureError, match="needed for THD"):
        thd(t[:20], x[:20])


# STARTUP

def test_startup_with_overshoot():
    t_enable = 4e-6
    t = np.arange(0, 300 * T0, T0 / 100)

    def envelope(s):
        return second_order_envelope(s, t_enable, 0.15, 40)

    x = 0.25 * envelope(t) * np.sin(2 * np.pi * F0 * (t - t_enable))
    settle, overshoot = settle_and_overshoot(t, x, t_enable)
    assert overshoot == pytest.approx(15, abs=1)
    assert settle == pytest.approx(dense_settle_cycles(envelope, t_enable, t[-1]), abs=1)


def test_startup_by_exponential_growth():
    t_enable = 2e-6
    tau = 8 * T0
    t = jittered_grid(250, 60)
    x = 0.25 * logistic_envelope(t, t_enable, 0.004, tau) * np.sin(2 * np.pi * F0 * (t - t_enable)) + 1e-3
    settle, overshoot = settle_and_overshoot(t, x, t_enable)
    expected = tau * math.log((1 / 0.004 - 1) / (1 / 0.95 - 1)) * F0
    assert settle == pytest.approx(expected, abs=1)
    assert overshoot < 0.1


def test_startup_settle_counts_from_enable():
    t = np.arange(0, 300 * T0, T0 / 100)
    late = 30 * T0
    x = 0.25 * logistic_envelope(t, late, 0.004, 8 * T0) * np.sin(2 * np.pi * F0 * t)
    early, _ = settle_and_overshoot(t, x, 10 * T0)
    exact, _ = settle_and_overshoot(t, x, late)
    assert early - exact == pytest.approx(20, abs=0.5)


def test_startup_not_settled():
    t = np.arange(0, 200 * T0, T0 / 100)
    ringing = 1 + 0.2 * np.sin(2 * np.pi * t / (15 * T0))
    with pytest.raises(MeasureError, match="not settled"):
        settle_and_overshoot(t, 0.25 * ringing * np.sin(2 * np.pi * F0 * t), 0.0)

    growing = logistic_envelope(t, 0.0, 0.004, 40 * T0)
    with pytest.raises(MeasureError, match="not settled"):
        settle_and_overshoot(t, 0.25 * growing * np.sin(2 * np.pi * F0 * t), 0.0)


def test_unsettled_record_gives_its_length_and_overshoot():
    # A 20% ring every 15 periods never settles. The record is 200 periods after a start at
    # 10 periods, and its peak is about 20% above the mean of the last 20 periods.
    t = np.arange(0, 210 * T0, T0 / 100)
    ringing = 1 + 0.2 * np.sin(2 * np.pi * t / (15 * T0))
    with pytest.raises(NotSettled) as caught:
        settle_and_overshoot(t, 0.25 * ringing * np.sin(2 * np.pi * F0 * t), 10 * T0)
    assert caught.value.bound_cycles == pytest.approx(200, abs=0.5)
    assert 15 < caught.value.overshoot_pct < 25


def test_startup_too_short():
    t = np.arange(0, 20 * T0, T0 / 100)
    with pytest.raises(MeasureError, match="more than 20 needed"):
        settle_and_overshoot(t, np.sin(2 * np.pi * F0 * t), 0.0)


# WORST

@pytest.mark.parametrize(
    "values, direction, expected",
    [
        ([1.0, 3.0, 2.0], "max", 3.0),
        ([2.0, 3.0, 1.0], "max", 3.0),
        ([1.0, -3.0, 2.0], "min", -3.0),
        ([2.0, -3.0, 1.0], "min", -3.0),
        ([-5.0, 3.0], "abs", -5.0),
        ([3.0, -5.0], "abs", -5.0),
        ([5.0, -3.0], "abs", 5.0),
        ([-3.0, 5.0], "abs", 5.0),
    ],
)
def test_worst(values, direction, expected):
    assert worst(values, direction) == expected


def test_worst_of_a_mapping():
    assert worst({"tt": 0.2, "ss_cold": -0.7, "ff_hot": 0.5}, "abs") == ("ss_cold", -0.7)
    assert worst({"ff_hot": 0.5, "tt": 0.2, "ss_cold": -0.7}, "max") == ("ff_hot", 0.5)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        worst([])
    with pytest.raises(MeasureError, match="direction"):
        worst([1.0], "mean")
    with pytest.raises(MeasureError, match="not a finite number"):
        worst([1.0, math.nan])


# COMMAND LINE

@pytest.fixture
def settled_file(tmp_path):
    t = jittered_grid(40, 50)
    phase = 2 * np.pi * F0 * t
    wave = 0.125 * (np.sin(phase) + 0.03 * np.sin(3 * phase))
    vectors = {
        "v(outp)": 0.8 + wave,
        "v(outn)": 0.8 - wave,
        "i(vdd)": -120e-6 + 5e-6 * np.sin(2 * phase),
    }
    return write_wrdata(tmp_path / "settled.txt", t, vectors, singlescale=True, vecnames=True)


def run_cli(capsys, *argv):
    code = main([str(a) for a in argv])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_cli_figures(capsys, settled_file):
    diff = ["--signal", "v(outp)-v(outn)"]
    code, figures, _ = run_cli(capsys, "freq", settled_file, *diff, "--t-start", "10u")
    assert code == 0 and figures["freq_hz"] == pytest.approx(F0, rel=1e-4)

    code, figures, _ = run_cli(capsys, "freqerr", settled_file, *diff, "--target", "505k", "--t-start", "10u")
    assert code == 0 and figures["freq_error_pct"] == pytest.approx((500 / 505 - 1) * 100, abs=0.01)

    code, figures, _ = run_cli(capsys, "amp", settled_file, *diff)
    assert code == 0 and figures["amp_mv"] == pytest.approx(250 * 0.97, rel=5e-3)

    code, figures, _ = run_cli(capsys, "thd", settled_file, *diff, "--name", "thd_out")
    assert code == 0 and figures["thd_out"] == pytest.approx(20 * math.log10(0.03), abs=0.2)

    code, figures, _ = run_cli(capsys, "idd", settled_file, "--signal", "i(vdd)", "--negate", "--t-start", "4u")
    assert code == 0 and figures["idd_ua"] == pytest.approx(120, rel=1e-3)


def test_cli_amplitude_is_exact_for_a_sine(capsys, tmp_path):
    t = jittered_grid(40, 50)
    path = write_wrdata(tmp_path / "s.txt", t, {"v(outp)": 0.8 + 0.125 * np.sin(2 * np.pi * F0 * t)})
    code, figures, _ = run_cli(capsys, "amp", path, "--signal", "#1", "--scale", "2")
    assert code == 0 and figures["amp_mv"] == pytest.approx(250, rel=5e-3)
    code, figures, _ = run_cli(capsys, "amp", path, "--signal", "v(outp)", "--columns", "v(outp)")
    assert code == 0 and figures["amp_mv"] == pytest.approx(125, rel=5e-3)


def test_cli_startup(capsys, tmp_path):
    t_enable = 4e-6
    t = np.arange(0, 300 * T0, T0 / 100)
    envelope = second_order_envelope(t, t_enable, 0.15, 40)
    wave = 0.125 * envelope * np.sin(2 * np.pi * F0 * (t - t_enable))
    path = write_wrdata(tmp_path / "start.txt", t, {"v(outp)": 0.8 + wave, "v(outn)": 0.8 - wave})
    code, figures, _ = run_cli(
        capsys, "startup", path, "--signal", "#1-#2", "--t-enable", "4u"
    )
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(15, abs=1)
    assert 25 < figures["settle_cycles"] < 33


@pytest.mark.parametrize(
    "argv, message",
    [
        (["amp", "{missing}", "--signal", "v(a)"], "no such file"),
        (["amp", "{empty}", "--signal", "v(a)"], "no data rows"),
        (["amp", "{garbled}", "--signal", "v(a)"], "non-numeric"),
        (["freq", "{short}", "--signal", "v(outp)-v(outn)"], "at least 16 needed"),
        (["amp", "{settled}", "--signal", "v(outq)"], "no vector"),
        (["startup", "{settled}", "--signal", "v(outp)-v(outn)"], "needs --t-enable"),
        (["startup", "{ringing}", "--signal", "v(a)", "--t-enable", "0"], "not settled"),
        (["idd", "{settled}", "--signal", "i(vdd)"], "needs --negate"),
        (["freqerr", "{settled}", "--signal", "v(outp)"], "positive --target"),
        (["amp", "{settled}", "--signal", "v(outp)", "--scale", "0"], "must not be zero"),
        (["startup", "{settled}", "--signal", "v(outp)", "--t-enable", "0", "--name", "x"], "does not apply"),
    ],
)
def test_cli_errors(capsys, tmp_path, settled_file, argv, message):
    t = np.arange(0, 200 * T0, T0 / 50)
    files = {
        "missing": tmp_path / "absent.txt",
        "empty": tmp_path / "empty.txt",
        "garbled": tmp_path / "garbled.txt",
        "short": write_wrdata(tmp_path / "short.txt", t[:500], {"v(outp)": np.sin(2 * np.pi * F0 * t[:500]), "v(outn)": 0 * t[:500]}, vecnames=True),
        "settled": settled_file,
        "ringing": write_wrdata(
            tmp_path / "ringing.txt",
            t,
            {"v(a)": (1 + 0.2 * np.sin(2 * np.pi * t / (15 * T0))) * np.sin(2 * np.pi * F0 * t)},
            vecnames=True,
        ),
    }
    files["empty"].write_text("")
    files["garbled"].write_text(" time v(a)\n 0 1\n 1e-9 ?\n")
    code = main([a.format(**files) for a in argv])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


def test_spice_numbers():
    assert spice_number("10u") == pytest.approx(10e-6)
    assert spice_number("2.5MEG") == pytest.approx(2.5e6)
    assert spice_number("1m") == pytest.approx(1e-3)
    assert spice_number("-3e-6") == pytest.approx(-3e-6)
    with pytest.raises(argparse.ArgumentTypeError, match="not a number"):
        spice_number("10us")


def test_module_entry_point(tmp_path, settled_file):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "measure", "freq", str(settled_file), "--signal", "v(outp)-v(outn)"]
    done = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "freq_hz" and float(value) == pytest.approx(F0, rel=1e-4)

    command[4] = str(tmp_path / "absent.txt")
    done = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr and done.stdout == ""

    command = [sys.executable, "-m", "measure", "amp", str(settled_file)]
    done = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert done.returncode != 0 and "--signal" in done.stderr


def test_envelope_at_a_time():
    t = jittered_grid(40, 50)
    envelope = 0.1 + 0.1 * t / t[-1]
    x = envelope * np.sin(2 * np.pi * F0 * t)
    assert envelope_at(t, x, 40e-6) == pytest.approx(0.1 + 0.1 * 40e-6 / t[-1], rel=2e-3)
    with pytest.raises(MeasureError, match="outside the periods"):
        envelope_at(t, x, 0.1e-6)


def test_cli_mean_of_a_common_mode(capsys, tmp_path):
    # 0.81 V and 0.79 V means against a 0.795 V reference give +5 mV; a swapped sign gives -5 mV
    t = jittered_grid(40, 50)
    wave = 0.125 * np.sin(2 * np.pi * F0 * t)
    path = write_wrdata(tmp_path / "cm.txt", t, {"v(p)": 0.81 + wave, "v(n)": 0.79 - wave, "v(vcm)": 0.795 + 0 * t},
                        singlescale=True, vecnames=True)
    code, figures, _ = run_cli(capsys, "mean", path, "--signal", "0.5*v(p)+0.5*v(n)-v(vcm)", "--scale", "1k",
                               "--t-start", "10u", "--name", "cm_mv")
    assert code == 0 and figures["cm_mv"] == pytest.approx(5, abs=0.05)
    code, figures, _ = run_cli(capsys, "mean", path, "--signal", "v(p)-v(n)", "--t-start", "10u")
    assert code == 0 and figures["mean"] == pytest.approx(0.02, abs=5e-4)
    code, _, err = run_cli(capsys, "mean", path, "--signal", "0.5*v(p)+0.5*v(q)")
    assert code == 1 and "no vector" in err


def test_time_mean_on_an_uneven_grid():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    x = np.array([0.0, 1.0, 1.0, 0.0])
    assert time_mean(t, x) == pytest.approx(3.0 / 4.0)
    assert time_mean(t, x, t_start=1.0) == pytest.approx(2.5 / 3.0)


def test_cli_window_after_done(capsys, tmp_path):
    # 450 kHz until done rises at 30 us, 500 kHz after it
    t = np.linspace(0, 80e-6, 40001)
    t_done = 30e-6
    rate = np.where(t < t_done, 450e3, 500e3)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(t))))
    done = np.where(t < t_done, 0.0, 1.2)
    path = write_wrdata(tmp_path / "loop.txt", t, {"v(outp)": 0.125 * np.sin(phase), "v(donev)": done},
                        singlescale=True, vecnames=True)
    argv = ["freqerr", path, "--signal", "v(outp)", "--target", "500k", "--after", "v(donev)"]

    code, figures, _ = run_cli(capsys, *argv, "--after-delay", "2u")
    assert code == 0 and figures["freq_error_pct"] == pytest.approx(0, abs=0.02)

    code, figures, _ = run_cli(capsys, *argv[:-2], "--t-start", "0")
    assert code == 0 and figures["freq_error_pct"] < -3

    flat = write_wrdata(tmp_path / "flat.txt", t, {"v(outp)": 0.125 * np.sin(phase), "v(donev)": 0 * t},
                        singlescale=True, vecnames=True)
    code, _, err = run_cli(capsys, "freqerr", flat, "--signal", "v(outp)", "--target", "500k", "--after", "v(donev)")
    assert code == 1 and "never rises" in err


# ENVELOPE MOVE AND EDGES

def test_envelope_move_of_a_linear_ramp():
    # 250 mV growing by 1 mV a period: 19 mV from the first to the last of the last 20 periods
    t = jittered_grid(60, 80)
    envelope = 0.25 + 1e-3 * t / T0
    x = envelope * np.sin(2 * np.pi * F0 * t)
    assert envelope_move(t, x, periods=20) == pytest.approx(19e-3, rel=0.02)
    # from 10.25 periods the whole periods run from 11 to 60, their middles from 11.5 to 58.5
    assert envelope_move(t, x, 10.25 * T0) == pytest.approx(47e-3, rel=0.02)


def test_envelope_move_keeps_its_sign():
    t = jittered_grid(60, 80)
    x = (0.25 - 1e-3 * t / T0) * np.sin(2 * np.pi * F0 * t)
    assert envelope_move(t, x, periods=20) == pytest.approx(-19e-3, rel=0.02)


def test_envelope_move_of_a_steady_sine_is_zero():
    t = jittered_grid(60, 80)
    assert abs(envelope_move(t, 0.25 * np.sin(2 * np.pi * F0 * t), periods=20)) < 1e-5


def test_envelope_move_needs_periods():
    t = jittered_grid(60, 80)
    x = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="at least two periods"):
        envelope_move(t, x, periods=1)
    with pytest.raises(MeasureError, match="at least 80 needed"):
        envelope_move(t, x, periods=80)


def test_count_edges_after_start():
    # a 100 kHz square between 0 and 1.2 V: ten falling edges in 100 us, five after 50 us
    t = np.arange(0, 100e-6, 10e-9)
    square = np.where(np.sin(2 * np.pi * 1e5 * t + 0.1) > 0, 1.2, 0.0)
    assert count_edges(t, square, 0.5, "falling") == 10
    assert count_edges(t, square, 0.5, "falling", 50e-6) == 5
    assert count_edges(t, 1.2 - square, 0.5, "rising", 50e-6) == 5
    assert count_edges(t, np.full_like(t, 1.2), 0.5, "falling") == 0


def test_cli_move_fails_past_its_limit(capsys, tmp_path):
    t = jittered_grid(60, 80)
    wave = (0.125 + 0.5e-3 * t / T0) * np.sin(2 * np.pi * F0 * t)
    path = write_wrdata(tmp_path / "m.txt", t, {"v(outp)": 0.8 + wave, "v(outn)": 0.8 - wave})
    code, figures, _ = run_cli(capsys, "move", path, "--signal", "#1-#2", "--scale", "1k", "--periods", "16",
                               "--name", "amp_move_mv")
    assert code == 0 and figures["amp_move_mv"] == pytest.approx(15, rel=0.03)
    code, figures, _ = run_cli(capsys, "move", path, "--signal", "#1-#2", "--scale", "1k", "--periods", "16",
                               "--limit", "2.5")
    assert code == 1 and not figures


def test_cli_edges_needs_a_level(capsys, tmp_path):
    t = np.arange(0, 100e-6, 10e-9)
    path = write_wrdata(tmp_path / "e.txt", t, {"v(atkb)": np.where(np.sin(2 * np.pi * 1e5 * t + 0.1) > 0, 1.2, 0.0)})
    code, figures, _ = run_cli(capsys, "edges", path, "--signal", "#1", "--t-start", "50u", "--name", "trips")
    assert code == 1 and not figures
    code, figures, _ = run_cli(capsys, "edges", path, "--signal", "#1", "--t-start", "50u", "--level", "0.5",
                               "--name", "trips")
    assert code == 0 and figures["trips"] == 5
