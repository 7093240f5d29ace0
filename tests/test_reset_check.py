import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "reset_check.sh"
CASES = ROOT / "tests" / "cases"


def run_check(rtl, folder):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH, so this check cannot run"
    environment = dict(os.environ, RESET_DIR=str(folder))
    return subprocess.run([str(SCRIPT), str(rtl)], capture_output=True, text=True, timeout=300,
                          env=environment)


def figure(text):
    match = re.fullmatch(r"unknown_outputs = (\d+)\n", text)
    assert match, f"unexpected output: {text!r}"
    return int(match.group(1))


def test_design_has_no_unknown_outputs(tmp_path):
    result = run_check(ROOT / "rtl" / "trim_ctrl.sv", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 0


def test_code_without_reset_is_counted(tmp_path):
    result = run_check(CASES / "trim_ctrl_no_reset.sv", tmp_path)
    assert result.returncode == 0, result.stderr
    # code stays X on both edges of every checked cycle of the three cases that never count
    assert figure(result.stdout) > 3 * 2 * 4000


def test_compile_error_fails(tmp_path):
    result = run_check(CASES / "trim_ctrl_garbled.sv", tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_check(CASES / "nokit_trim_ctrl.sv", tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
