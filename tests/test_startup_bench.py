import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup  # noqa: E402


def test_deck_gets_header_cells_and_parents_after_its_title():
    text = startup.deck_text("Title line\nXdut a b maaratone\n.end\n", ".temp 27\n", Path("/x/cells.spice"))
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == ".temp 27"
    assert lines[2] == ".include /x/cells.spice"
    assert lines[3].endswith("spice/osc_core.sp") and lines[4].endswith("spice/maaratone.sp")
    assert lines[5] == "Xdut a b maaratone"


def test_deck_without_body_fails():
    with pytest.raises(startup.StartupError):
        startup.deck_text("Title only\n", "", Path("cells.spice"))


def test_every_case_deck_exists_and_has_a_title():
    for _, deck, t_enable in startup.CASES:
        assert t_enable > 0
        first = (ROOT / deck).read_text().splitlines()[0]
        assert first and not first.startswith((".", "*"))


def run(tmp_path, ngspice, header=True):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if header:
        (tmp_path / "header.spice").write_text(".temp 27\n")
        (tmp_path / "cells.spice").write_text("* cells\n")
        environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    else:
        environment.pop("SIGNOFF_HEADER", None)
    return subprocess.run([sys.executable, str(ROOT / "benches/startup.py"), ngspice], env=environment,
                          capture_output=True, text=True)


def test_failing_simulation_exits_non_zero(tmp_path):
    result = run(tmp_path, "false")
    assert result.returncode != 0 and "exited with" in result.stderr and "settle_cycles" not in result.stdout


def test_missing_header_exits_non_zero(tmp_path):
    result = run(tmp_path, "true", header=False)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr
