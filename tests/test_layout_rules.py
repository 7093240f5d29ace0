import os
import re
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

COUNT_LINE = re.compile(r"^(\S+)\.(lu_b_violations|wide_space_violations) = (\d+)$")


# HELPERS
def python_exe():
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE is not set"
    probe = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{executable} cannot import klayout.db: {probe.stderr}"
    return executable


def write_gds(tmp_path, shapes, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run_rules(*paths):
    return subprocess.run([python_exe(), str(RULES), *map(str, paths)],
                          capture_output=True, text=True, timeout=300)


def counts(result, cell="case"):
    found = {}
    for line in result.stdout.splitlines():
        match = COUNT_LINE.match(line)
        if match and match.group(1) == cell:
            found[match.group(2)] = int(match.group(3))
    assert set(found) == {"lu_b_violations", "wide_space_violations"}, result.stdout + result.stderr
    return found["lu_b_violations"], found["wide_space_violations"]


def check(tmp_path, shapes, lu_b, wide_space, marker=None):
    result = run_rules(write_gds(tmp_path, shapes))
    assert counts(result) == (lu_b, wide_space), result.stdout
    assert result.returncode == (0 if lu_b + wide_space == 0 else 1), result.stderr
    if marker:
        assert marker in result.stdout
    return result


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def parallel_lines(layer, width_low, width_high, space, length_low, length_high):
    low = (0, 0, length_low, width_low)
    high = (0, width_low + space, length_high, width_low + space + width_high)
    return [(layer, low), (layer, high)]


# LU.b
def test_tie_at_19_um_passes(tmp_path):
    check(tmp_path, n_plus(0, 0, 0.5, 0.5) + tie(19, 0, 20, 0.5), 0, 0)


def test_tie_at_21_um_fails(tmp_path):
    check(tmp_path, n_plus(0, 0, 0.5, 0.5) + tie(21, 0, 22, 0.5), 1, 0, "LU.b Activ 1/0")


def test_diagonal_tie_beyond_20_um_fails(tmp_path):
    check(tmp_path, n_plus(0, 0, 0.5, 0.5) + tie(15.5, 15.5, 16.5, 16.5), 1, 0)


def test_n_plus_in_nwell_far_from_tie_passes(tmp_path):
    shapes = n_plus(0, 0, 1, 1) + [(NWELL, (-2, -2, 3, 3))] + tie(100, 0, 101, 1)
    check(tmp_path, shapes, 0, 0)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = n_plus(0, 0, 0.5, 0.5) + tie(5, 0, 6, 0.5) + [(NWELL, (4, -1, 7, 1.5))]
    check(tmp_path, shapes, 1, 0)


def test_n_plus_without_any_tie_fails_per_area(tmp_path):
    check(tmp_path, n_plus(0, 0, 1, 1) + n_plus(5, 0, 6, 1), 2, 0)


def test_long_strip_fails_at_far_end(tmp_path):
    result = check(tmp_path, n_plus(0, 0, 24, 1) + tie(-2, 0, -1, 1), 1, 0)
    assert "(19.000, 0.000) (24.000, 1.000)" in result.stdout


# METAL1
def test_metal1_wide_pair_above_space_passes(tmp_path):
    check(tmp_path, parallel_lines(METAL1, 0.5, 0.5, 0.23, 5, 5), 0, 0)


def test_metal1_wide_pair_below_space_fails(tmp_path):
    check(tmp_path, parallel_lines(METAL1, 0.5, 0.5, 0.21, 5, 5), 0, 1, "M1.e Metal1 8/0")


def test_metal1_lines_at_width_limit_are_not_wide(tmp_path):
    check(tmp_path, parallel_lines(METAL1, 0.3, 0.3, 0.19, 5, 5), 0, 0)


def test_metal1_narrow_beside_wide_short_run_passes(tmp_path):
    check(tmp_path, parallel_lines(METAL1, 0.5, 0.16, 0.18, 5, 0.9), 0, 0)


def test_metal1_narrow_beside_wide_long_run_fails(tmp_path):
    check(tmp_path, parallel_lines(METAL1, 0.5, 0.16, 0.18, 5, 1.1), 0, 1, "M1.e Metal1 8/0")


# METAL2
def test_metal2_wide_pair_above_space_passes(tmp_path):
    check(tmp_path, parallel_lines(METAL2, 0.6, 0.6, 0.25, 5, 5), 0, 0)


def test_metal2_wide_pair_below_space_fails(tmp_path):
    check(tmp_path, parallel_lines(METAL2, 0.6, 0.6, 0.23, 5, 5), 0, 1, "M2.e Metal2 10/0")


def test_metal2_narrow_beside_wide_short_run_passes(tmp_path):
    check(tmp_path, parallel_lines(METAL2, 0.6, 0.2, 0.21, 5, 0.9), 0, 0)


def test_metal2_narrow_beside_wide_long_run_fails(tmp_path):
    check(tmp_path, parallel_lines(METAL2, 0.6, 0.2, 0.21, 5, 1.1), 0, 1, "M2.e Metal2 10/0")


# METAL5
def test_metal5_wide_pair_above_space_passes(tmp_path):
    check(tmp_path, parallel_lines(METAL5, 0.6, 0.6, 0.25, 5, 5), 0, 0)


def test_metal5_wide_pair_below_space_fails(tmp_path):
    check(tmp_path, parallel_lines(METAL5, 0.6, 0.6, 0.23, 5, 5), 0, 1, "M5.e Metal5 67/0")


def test_metal5_narrow_beside_wide_short_run_passes(tmp_path):
    check(tmp_path, parallel_lines(METAL5, 0.6, 0.2, 0.21, 5, 0.9), 0, 0)


def test_metal5_narrow_beside_wide_long_run_fails(tmp_path):
    check(tmp_path, parallel_lines(METAL5, 0.6, 0.2, 0.21, 5, 1.1), 0, 1, "M5.e Metal5 67/0")


# METAL3 ABOVE 10 UM
def test_metal3_very_wide_pair_above_space_passes(tmp_path):
    check(tmp_path, parallel_lines(METAL3, 11, 11, 0.61, 12, 12), 0, 0)


def test_metal3_very_wide_pair_below_space_fails(tmp_path):
    check(tmp_path, parallel_lines(METAL3, 11, 11, 0.59, 12, 12), 0, 1, "M3.f Metal3 30/0")


def test_metal3_narrow_beside_very_wide_short_run_passes(tmp_path):
    check(tmp_path, parallel_lines(METAL3, 11, 0.2, 0.24, 20, 9), 0, 0)


def test_metal3_narrow_beside_very_wide_long_run_fails(tmp_path):
    check(tmp_path, parallel_lines(METAL3, 11, 0.2, 0.24, 20, 11), 0, 1, "M3.f Metal3 30/0")


# TOPMETAL2
def test_topmetal2_wide_pair_above_space_passes(tmp_path):
    check(tmp_path, parallel_lines(TOPMETAL2, 6, 6, 5.01, 60, 60), 0, 0)


def test_topmetal2_wide_pair_below_space_fails(tmp_path):
    check(tmp_path, parallel_lines(TOPMETAL2, 6, 6, 4.99, 60, 60), 0, 1, "TM2.bR TopMetal2 134/0")


def test_topmetal2_narrow_beside_wide_short_run_passes(tmp_path):
    check(tmp_path, parallel_lines(TOPMETAL2, 6, 2, 2, 100, 49), 0, 0)


def test_topmetal2_narrow_beside_wide_long_run_fails(tmp_path):
    check(tmp_path, parallel_lines(TOPMETAL2, 6, 2, 2, 100, 51), 0, 1, "TM2.bR TopMetal2 134/0")


# GARBLED INPUT
def test_missing_file_is_an_error(tmp_path):
    result = run_rules(tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_non_gds_file_is_an_error(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("* not a layout\n")
    result = run_rules(path)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr


def test_empty_cell_is_an_error(tmp_path):
    result = run_rules(write_gds(tmp_path, []))
    assert result.returncode == 2
    assert "empty" in result.stderr


def test_error_in_one_file_wins_over_clean_file(tmp_path):
    clean = write_gds(tmp_path, parallel_lines(METAL1, 0.5, 0.5, 0.23, 5, 5))
    result = run_rules(clean, tmp_path / "nothing.gds")
    assert counts(result) == (0, 0)
    assert result.returncode == 2
