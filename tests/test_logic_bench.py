import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from runner import BenchError  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

VDD = 1.2


# EXPECTED CODE

def test_nearer_code_below_512_wins_alone():
    nearest, outcomes = logic.expected_outcomes({43: 508.7, 44: 511.4, 45: 514.2, 46: 516.9})
    assert nearest == 44
    assert outcomes == {(44, 1, 0)}


def test_nearer_code_above_512_wins_alone():
    nearest, outcomes = logic.expected_outcomes({43: 507.2, 44: 509.8, 45: 512.6, 46: 515.3})
    assert nearest == 45
    assert outcomes == {(45, 1, 0)}


def test_two_codes_within_one_count_both_pass():
    assert logic.expected_outcomes({43: 508.6, 44: 511.3, 45: 512.8, 46: 515.5}) == (44, {(44, 1, 0), (45, 1, 0)})
    assert logic.expected_outcomes({43: 509.1, 44: 511.8, 45: 512.6, 46: 515.3}) == (44, {(44, 1, 0), (45, 1, 0)})


def test_farther_code_passes_where_whole_counts_tie():
    # 510.2 can read 511 and 512.9 can read 513, one count from 512 each
    assert logic.expected_outcomes({43: 507.5, 44: 510.2, 45: 512.9, 46: 515.6}) == (45, {(44, 1, 0), (45, 1, 0)})
    assert logic.expected_outcomes({43: 508.5, 44: 511.2, 45: 513.85, 46: 516.5}) == (44, {(44, 1, 0), (45, 1, 0)})


def test_count_near_whole_number_reads_either_way():
    assert logic.possible_counts(511.5) == [511, 512]
    assert logic.possible_counts(510.004) == [509, 510, 511]
    assert logic.possible_counts(513.95) == [513, 514, 515]
    assert logic.expected_outcomes({61: 507.3, 62: 510.004, 63: 512.68, 64: 515.36})[1] == {(62, 1, 0), (63, 1, 0)}
    assert logic.expected_outcomes({61: 507.0, 62: 509.7, 63: 512.38, 64: 515.06})[1] == {(63, 1, 0)}


def test_rails():
    assert logic.expected_outcomes({0: 515.5, 1: 518.2, 2: 520.9}) == (0, {(0, 0, 1)})
    assert logic.expected_outcomes({125: 504.1, 126: 506.0, 127: 507.9}) == (127, {(127, 0, 1)})
    assert logic.expected_outcomes({125: 507.5, 126: 509.4, 127: 511.3}) == (127, {(127, 1, 0)})
    assert logic.expected_outcomes({125: 505.8, 126: 507.7, 127: 509.6}) == (127, {(127, 0, 1)})
    assert logic.expected_outcomes({125: 506.7, 126: 508.6, 127: 510.5}) == (127, {(127, 1, 0), (127, 0, 1)})
    assert logic.expected_outcomes({0: 515.2, 1: 519.4, 2: 523.6}) == (0, {(0, 0, 1)})
    assert logic.expected_outcomes({0: 513.6, 1: 517.8, 2: 522.0}) == (0, {(0, 1, 0)})
    assert logic.expected_outcomes({0: 514.0, 1: 517.5, 2: 521.0}) == (0, {(0, 1, 0), (0, 0, 1)})


def test_relation_that_misses_512_fails():
    with pytest.raises(BenchError, match="bracket"):
        logic.expected_outcomes({40: 500.1, 41: 502.8, 42: 505.5})
    with pytest.raises(BenchError, match="bracket"):
        logic.expected_outcomes({44: 511.4, 45: 514.1})
    with pytest.raises(BenchError, match="does not rise"):
        logic.expected_outcomes({43: 508.7, 44: 514.1, 45: 511.4})
    with pytest.raises(BenchError):
        logic.expected_outcomes({})


# PARTS

def test_model_defaults_and_formula(tmp_path):
    defaults = logic.model_defaults(logic.MODEL_SOURCE)
    assert set(logic.CORE_PARAMETERS) <= set(defaults)
    flat = dict(defaults, gm1=25e-6, gm2=25e-6, c1_fixed=8e-12, c2_fixed=8e-12, c_unit=41.6e-15)
    # 25 uS on 8 pF runs at 497.4 kHz, 514.7 counts
    assert logic.formula_count(0, flat) == pytest.approx(514.72, abs=0.01)
    assert logic.formula_count(127, flat) > logic.formula_count(126, flat)
    source = tmp_path / "short.va"
    source.write_text("parameter real gm1 = 25e-6 from (0:inf);\n")
    with pytest.raises(MeasureError, match="gm2"):
        logic.model_defaults(source)


@pytest.mark.parametrize("r_spread, target", [(0.15, 6.1), (-0.10, 95.9), (0.25, -6.0)])
def test_part_lands_on_its_target(r_spread, target):
    defaults = logic.model_defaults(logic.MODEL_SOURCE)
    parameters, c_spread = logic.part_parameters(logic.Part("test", r_spread, target), defaults)
    assert parameters["gm1"] == pytest.approx(defaults["gm1"] / (1 + r_spread))
    counts = [logic.formula_count(code, parameters) for code in range(128)]
    below = max(code for code in range(128) if counts[code] < 512) if counts[0] < 512 else -1
    assert below == min(max(int(np.floor(target)), -1), 127)
    assert parameters["c_unit"] == pytest.approx(defaults["c_unit"] * (1 + c_spread))


def test_calibration_moves_the_target():
    defaults = logic.model_defaults(logic.MODEL_SOURCE)
    nominal, _ = logic.part_parameters(logic.Part("nominal", 0.0), defaults)
    counts = {code: 1.002 * logic.formula_count(code, nominal) for code in range(60, 67)}
    calibration = logic.calibration_of(counts, nominal)
    assert calibration == pytest.approx(1.002)
    parameters, _ = logic.part_parameters(logic.Part("part", -0.05, 63.0), defaults, calibration)
    assert calibration * logic.formula_count(63, parameters) == pytest.approx(512, abs=0.01)
    with pytest.raises(BenchError):
        logic.calibration_of({}, nominal)


def test_relation_codes_stay_in_range():
    defaults = logic.model_defaults(logic.MODEL_SOURCE)
    low, _ = logic.part_parameters(logic.Part("low", 0.25, -6.0), defaults)
    high, _ = logic.part_parameters(logic.Part("high", -0.15, 137.0), defaults)
    assert logic.relation_codes(low) == list(range(7))
    assert logic.relation_codes(high) == list(range(121, 128))


# LOG LINES

LOG = """\
Note: Simulation executed from .control section
code_end = 6.300000e+01
done_end = 1.200000e+00
fail_end = 0.000000e+00
t_end = 6.563000e-04
"""
NAMES = ["code_end", "done_end", "fail_end", "t_end"]


def test_log_values_are_read():
    assert logic.parse_values(LOG, NAMES) == {"code_end": 63.0, "done_end": 1.2, "fail_end": 0.0, "t_end": 6.563e-4}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("fail_end = 0.000000e+00\n", ""), "fail_end was printed 0 times"),
    (LOG + "code_end = 6.400000e+01\n", "code_end was printed 2 times"),
    (LOG.replace("6.300000e+01", "6.3000x0e+01"), "not a number"),
    (LOG.replace("t_end = 6.563000e-04", "t_end = "), "t_end was printed 0 times"),
    ("", "code_end was printed 0 times"),
])
def test_garbled_or_missing_log_line_fails(text, message):
    with pytest.raises(logic.ResultError, match=message):
        logic.parse_values(text, NAMES)


def test_unknown_outputs_are_not_read_as_logic():
    assert logic.level(1.19, VDD) == 1 and logic.level(0.01, VDD) == 0
    assert logic.level(VDD / 2, VDD) is None
    assert logic.whole_code(63.004) == 63
    assert logic.whole_code(62.5) is None and logic.whole_code(128.0) is None


# CHECKS

def record(**signals):
    t = np.linspace(0, 1e-3, 100001)
    data = {"time": t}
    for name, points in signals.items():
        times, values = zip(*points)
        data[f"v({name})"] = np.interp(t, times, values)
    return data


def test_done_that_drops_in_the_en_dip_fails():
    case = logic.Case("dip", "nominal", dip_after_done=True)
    values = {"code_end": 63.0, "done_end": VDD, "fail_end": 0.0, "t_end": 720e-6}
    steady = dict(codev=[(0, 64), (1e-3, 64)], failv=[(0, 0), (1e-3, 0)], oscv=[(0, 0), (1e-3, 0)],
                  en=[(0, 0), (2e-6, VDD), (670e-6, VDD), (671e-6, 0), (690e-6, 0), (691e-6, VDD), (1e-3, VDD)])
    steady["codev"] = [(0, 64), (650e-6, 64), (650.1e-6, 63), (1e-3, 63)]
    good = record(donev=[(0, 0), (650e-6, 0), (650.1e-6, VDD), (1e-3, VDD)], **steady)
    bad = record(donev=[(0, 0), (650e-6, 0), (650.1e-6, VDD), (672e-6, VDD), (673e-6, 0), (1e-3, 0)], **steady)
    outcomes = {(63, 1, 0)}
    assert logic.check_case(case, values, good, outcomes, VDD) == []
    assert "done fell after done" in logic.check_case(case, values, bad, outcomes, VDD)


def test_watchdog_timing_is_checked():
    case = logic.Case("held", "nominal", forced=((400e-6, logic.T_MAX),), dead=True)
    values = {"code_end": 48.0, "done_end": 0.0, "fail_end": VDD, "t_end": 920e-6}
    common = dict(codev=[(0, 64), (300e-6, 48), (1e-3, 48)], donev=[(0, 0), (1e-3, 0)],
                  en=[(0, 0), (2e-6, VDD), (1e-3, VDD)], oscv=[(0, 0), (398e-6, 0), (398.01e-6, VDD), (1e-3, VDD)])
    on_time = 398.01e-6 + 8194.5 / logic.CLOCK_HZ
    good = record(failv=[(0, 0), (on_time, 0), (on_time + 1e-8, VDD), (1e-3, VDD)], **common)
    early = record(failv=[(0, 0), (on_time - 5e-6, 0), (on_time - 5e-6 + 1e-8, VDD), (1e-3, VDD)], **common)
    assert logic.check_case(case, values, good, set(), VDD) == []
    assert any("clk cycles" in problem for problem in logic.check_case(case, values, early, set(), VDD))


def test_gap_must_delay_the_end():
    case = logic.Case("gap", "slow", gaps=((400e-6, 430e-6),))
    data = record(codev=[(0, 64), (700e-6, 31), (1e-3, 31)], donev=[(0, 0), (700e-6, 0), (700.1e-6, VDD), (1e-3, VDD)],
                  failv=[(0, 0), (1e-3, 0)], en=[(0, 0), (2e-6, VDD), (1e-3, VDD)], oscv=[(0, 0), (1e-3, 0)])
    values = {"code_end": 31.0, "done_end": VDD, "fail_end": 0.0, "t_end": 764e-6}
    assert logic.check_case(case, values, data, {(31, 1, 0)}, VDD, plain_end=714e-6) == []
    assert "not seen" in logic.check_case(case, values, data, {(31, 1, 0)}, VDD, plain_end=740e-6)[0]
    assert "no end" in logic.check_case(case, values, data, {(31, 1, 0)}, VDD)[0]


def test_code_units_count_pair_terms_and_interpolate():
    defaults = {f"w{bit}": float(2 ** bit) for bit in range(7)}
    defaults.update({f"w{low}{high}": 0.0 for low, high in logic.PAIRS})
    defaults["w01"] = -0.5
    assert logic.code_units(2, defaults) == 2
    assert logic.code_units(3, defaults) == 2.5
    assert logic.code_units(127, defaults) == 126.5
    assert logic.target_units(2.5, defaults) == pytest.approx(2.25)
    assert logic.target_units(129.0, defaults) == pytest.approx(127.5)   # the last step, 0.5 units
    assert logic.target_units(-2.0, defaults) == pytest.approx(-2.0)
