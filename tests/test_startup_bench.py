import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import startup  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = 500e3


def test_every_case_deck_has_a_title_and_a_kick_after_the_bias():
    decks = dict(startup.DECKS)
    assert {name for _, name, _, _ in startup.CASES} == set(decks)
    for case, name, t_enable, _ in startup.CASES:
        text = (ROOT / decks[name]).read_text()
        first = text.splitlines()[0]
        assert first and not first.startswith((".", "*")), case
        assert "set num_threads=1" in text and "v(xdut.xagc.q)" in text and "v(xdut.xagc.late)" in text, case
        kicks = [line.split()[5] for line in text.splitlines() if line.startswith("Ikick")]
        times = [float(kick.rstrip("mu")) * (1e-3 if kick.endswith("m") else 1e-6) for kick in kicks]
        assert times and any(t == pytest.approx(t_enable + 12e-6) for t in times), case


def test_at_most_two_simulations_at_once_by_default():
    assert startup._parser().parse_args([]).jobs == 2


def test_shared_deck_windows_do_not_overlap():
    cases = {case: (name, start, end) for case, name, start, end in startup.CASES}
    assert cases["enable"][0] == cases["reenable"][0]
    assert cases["enable"][2] < cases["reenable"][1]


def test_chosen_cases_and_their_decks():
    cases, decks = startup.chosen_cases("ramp,enable")
    assert [case for case, _, _, _ in cases] == ["enable", "ramp"]
    assert [name for name, _ in decks] == ["enable_reenable", "ramp"]
    assert startup.chosen_cases(None)[0] == startup.CASES
    with pytest.raises(startup.BenchError, match="unknown"):
        startup.chosen_cases("enable,nokit")
    with pytest.raises(startup.BenchError, match="no cases"):
        startup.chosen_cases(",")


def test_corner_vdd_from_the_header():
    assert startup.corner_vdd(".temp -40\n.param vdd=1.08\n") == pytest.approx(1.08)
    assert startup.corner_vdd(".PARAM other=2 vdd = 1.32\n") == pytest.approx(1.32)
    with pytest.raises(startup.BenchError, match="vdd"):
        startup.corner_vdd(".param vddio=3.3\n")


# FIGURES

def write_case(path, release_time, t_enable=2e-6, t_end=250e-6, q_falls=True, late_time=None):
    """A sine whose envelope rises linearly from 0 at t_enable to 250 mV at 60 us, then holds,
    with q falling at release_time and the watchdog's late falling at late_time."""
    t = np.arange(0, t_end, 20e-9)
    envelope = np.clip((t - t_enable) / (60e-6 - t_enable), 0, 1) * 0.25
    wave = 0.5 * envelope * np.sin(2 * np.pi * F0 * t)
    q = np.where(t < release_time, 1.2, 0.0) if q_falls else np.full_like(t, 1.2)
    q[t < t_enable] = 0.0
    late = np.where(t < late_time, 1.2, 0.0) if late_time is not None else np.full_like(t, 1.2)
    np.savetxt(path, np.column_stack([t, 0.8 + wave, 0.8 - wave, q, late]),
               header="time v(outp) v(outn) v(xdut.xagc.q) v(xdut.xagc.late)", comments="")
    return path


def test_release_share_of_the_final_amplitude(tmp_path):
    # the envelope is 45% of its final value at 2 + 0.45 * 58 us
    settle, overshoot, release, settled, by_comparator = startup.figures(
        write_case(tmp_path / "a.txt", 28.1e-6), 2e-6, 1.2)
    assert settled and by_comparator
    assert release == pytest.approx(45, abs=0.5)
    assert overshoot == pytest.approx(0, abs=0.2)
    assert settle == pytest.approx((2e-6 + 0.95 * 58e-6 - 2e-6) * F0, abs=1)


def test_release_counts_only_after_the_enable_edge(tmp_path):
    # q is low before the edge in the file, so only the fall at 40 us counts
    _, _, release, _, _ = startup.figures(write_case(tmp_path / "b.txt", 40.28e-6), 2e-6, 1.2)
    assert release == pytest.approx(66, abs=0.5)


def test_unsettled_record_fails_past_any_limit(tmp_path):
    # The envelope only reaches its final value at 60 us of a 70 us record. The last 20 periods
    # are centred from 29 to 67 us, so their mean sets a final value below the peak. The record
    # is 34 cycles long, which alone would pass a limit of 100.
    path = write_case(tmp_path / "d.txt", 40.28e-6, t_end=70e-6)
    settle, overshoot, _, settled, _ = startup.figures(path, 2e-6, 1.2)
    final = np.mean(np.clip((np.arange(29e-6, 68e-6, 2e-6) - 2e-6) / 58e-6, 0, 1))
    assert not settled
    assert settle == startup.UNSETTLED_CYCLES
    assert overshoot == pytest.approx((1 / final - 1) * 100, abs=0.5)


def test_window_ends_before_the_next_edge(tmp_path):
    # The same record cut at 70 us reads as unsettled, and cut at 250 us as settled.
    path = write_case(tmp_path / "e.txt", 40.28e-6)
    assert not startup.figures(path, 2e-6, 1.2, t_end=70e-6)[3]
    assert startup.figures(path, 2e-6, 1.2, t_end=250e-6)[3]


def test_start_ended_by_the_watchdog(tmp_path):
    # late falls at 30 us and q at 30.5 us: the watchdog ended the start
    path = write_case(tmp_path / "w.txt", 30.5e-6, late_time=30e-6)
    assert not startup.figures(path, 2e-6, 1.2)[4]
    # late falls only after the release: the comparator ended it
    path = write_case(tmp_path / "v.txt", 30.5e-6, late_time=31e-6)
    assert startup.figures(path, 2e-6, 1.2)[4]


def test_no_release_gives_no_release_figure(tmp_path):
    settle, _, release, settled, by_comparator = startup.figures(
        write_case(tmp_path / "c.txt", 0, q_falls=False), 2e-6, 1.2)
    assert release is None and settled and not by_comparator
    assert settle == pytest.approx(0.95 * 58e-6 * F0, abs=1)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        startup.figures(tmp_path / "absent.txt", 2e-6, 1.2)


# WHOLE SCRIPT

def run(tmp_path, ngspice, header=True, kit=True):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if kit:
        init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text("* kit init\n")
        environment["PDK_ROOT"] = str(tmp_path / "pdk")
    else:
        environment.pop("PDK_ROOT", None)
    if header:
        (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
        (tmp_path / "cells.spice").write_text("* cells\n")
        environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    else:
        environment.pop("SIGNOFF_HEADER", None)
    return subprocess.run([sys.executable, str(ROOT / "benches/startup.py"), "--ngspice", ngspice, "--jobs", "2"],
                          env=environment, capture_output=True, text=True)


def test_failing_simulation_exits_non_zero(tmp_path):
    result = run(tmp_path, "false")
    assert result.returncode != 0 and "exited with 1" in result.stderr and "settle_cycles" not in result.stdout
    assert (tmp_path / "run" / "cold" / "deck.sp").is_file()


def test_simulation_without_waveform_exits_non_zero(tmp_path):
    result = run(tmp_path, "true")
    assert result.returncode != 0 and "wrote no startup.txt" in result.stderr


def test_missing_header_exits_non_zero(tmp_path):
    result = run(tmp_path, "true", header=False)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr


def test_missing_kit_exits_non_zero(tmp_path):
    result = run(tmp_path, "true", kit=False)
    assert result.returncode != 0 and "PDK_ROOT" in result.stderr
