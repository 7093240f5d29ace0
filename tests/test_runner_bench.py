import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import runner  # noqa: E402


def fake_program(folder, name, body):
    program = folder / name
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return program


@pytest.fixture
def kit(tmp_path, monkeypatch):
    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init.mkdir(parents=True)
    (init / ".spiceinit").write_text("* kit init\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


# DECK

def test_deck_order_is_title_header_cells_parents_body():
    text = runner.deck_text("Title line", ".temp 27\n.param vdd=1.2\n", Path("/x/cells.spice"), "Xdut a b maaratone\n.end\n")
    lines = text.splitlines()
    assert lines[:4] == ["Title line", ".temp 27", ".param vdd=1.2", ".include /x/cells.spice"]
    assert lines[4] == f".include {ROOT / 'spice/osc_core.sp'}"
    assert lines[5] == f".include {ROOT / 'spice/maaratone.sp'}"
    assert lines[6:] == ["Xdut a b maaratone", ".end"]


def test_deck_without_parents():
    lines = runner.deck_text("T", "", Path("c.spice"), ".end", parents=()).splitlines()
    assert lines == ["T", "", ".include c.spice", ".end"]


def test_deck_file_takes_its_first_line_as_title(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("Bench title\n.include ../spice/osc_core.sp\nV1 a 0 1\n.end\n")
    lines = runner.deck_file_text(path, "* header", Path("c.spice")).splitlines()
    assert lines[0] == "Bench title" and lines[1] == "* header" and lines[-1] == ".end"


@pytest.mark.parametrize("title, body", [("", ".end"), ("two\nlines", ".end"), ("T", "  \n")])
def test_bad_deck_fails(title, body):
    with pytest.raises(runner.BenchError):
        runner.deck_text(title, "", Path("c.spice"), body)


def test_missing_deck_file_fails(tmp_path):
    with pytest.raises(runner.BenchError, match="no deck"):
        runner.deck_file_text(tmp_path / "absent.sp", "", Path("c.spice"))


# INPUTS

def test_inputs_from_the_environment(tmp_path, monkeypatch):
    (tmp_path / "h.spice").write_text("* h\n")
    (tmp_path / "c.spice").write_text("* c\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "c.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert runner.signoff_inputs() == (tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "run")

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(runner.BenchError, match="SIGNOFF_NETLIST: no file"):
        runner.signoff_inputs()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(runner.BenchError, match="SIGNOFF_DIR is not set"):
        runner.signoff_inputs()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(runner.BenchError, match="PDK_ROOT is not set"):
        runner.kit_spiceinit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(runner.BenchError, match="no kit .spiceinit"):
        runner.kit_spiceinit()


# SIMULATION

def test_simulation_runs_in_its_folder_with_the_kit_init(kit):
    ngspice = fake_program(kit, "ngspice", 'test -f .spiceinit && test "$PDK" = ihp-sg13g2 && '
                                            'test "$SPICE_USERINIT_DIR" = "$PWD" && echo "$2" > out.txt && echo done')
    folder = kit / "run" / "case"
    text = runner.simulate(folder, "T\n.end\n", outputs=["out.txt"], ngspice=str(ngspice))
    assert text.strip() == "done"
    assert (folder / "out.txt").read_text().strip() == "deck.sp"
    assert (folder / "deck.sp").read_text() == "T\n.end\n"
    assert (folder / ".spiceinit").read_text() == "* kit init\n"


def test_crashed_simulation_fails(kit):
    ngspice = fake_program(kit, "ngspice", "exit 3")
    with pytest.raises(runner.BenchError, match="exited with 3"):
        runner.simulate(kit / "run", "T\n.end\n", ngspice=str(ngspice))


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 12 :", "ERROR: no entry function"])
def test_error_in_the_log_fails(kit, line):
    ngspice = fake_program(kit, "ngspice", f"echo 'Circuit: T'; echo '{line}'")
    with pytest.raises(runner.BenchError, match="ngspice reported"):
        runner.simulate(kit / "run", "T\n.end\n", ngspice=str(ngspice))


def test_clean_log_with_error_figures_passes():
    assert runner.log_error("error_pct = 1.5\nNote: Starting dynamic gmin stepping\n") is None


def test_missing_output_fails_even_if_an_old_one_was_there(kit):
    folder = kit / "run"
    folder.mkdir()
    (folder / "out.txt").write_text("stale\n")
    ngspice = fake_program(kit, "ngspice", "echo ok")
    with pytest.raises(runner.BenchError, match="wrote no out.txt"):
        runner.simulate(folder, "T\n.end\n", outputs=["out.txt"], ngspice=str(ngspice))


def test_missing_simulator_fails(kit):
    with pytest.raises(runner.BenchError, match="cannot start"):
        runner.simulate(kit / "run", "T\n.end\n", ngspice=str(kit / "absent"))


def test_transient_fallback_is_seen():
    assert runner.used_fallback("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert not runner.used_fallback("Note: Dynamic gmin stepping completed\n")
