import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from backannotate import AnnotateError, annotate  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def capacitors(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("Cw")}


def test_keeps_schematic_devices_and_moves_chain_nodes():
    text, share, total = annotate(case("annotate_schematic.sp"), case("annotate_extracted.spice"))
    assert "XM a b vss vss sg13_lv_nmos w=2u l=1u ng=2" in text
    assert "X0 " not in text and "net_" not in text
    caps = capacitors(text)
    assert caps["Cw0"] == ["a", "b", "1e-15"]
    # net_1 is one segment from a and from b; the search starts from the nets in sorted order
    assert caps["Cw1"] == ["a", "vss", "4e-15"]
    # a capacitor inside one net after the merge is dropped
    assert "Cw2" not in caps
    # a dummy's node reaches no schematic net and joins vss, so its capacitor to vss is dropped
    assert "Cw3" not in caps
    assert total == pytest.approx(10e-15)
    assert share == pytest.approx(0.5)


def test_port_mismatch_fails():
    extracted = case("annotate_extracted.spice").replace(".subckt cell a b vss", ".subckt cell b a vss")
    with pytest.raises(AnnotateError, match="ports"):
        annotate(case("annotate_schematic.sp"), extracted)


def test_missing_and_garbled_inputs_fail(tmp_path):
    script = ROOT / "layout" / "backannotate.py"
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.sp"), str(CASES / "annotate_extracted.spice"),
                              str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode == 1 and not (tmp_path / "out.spice").exists()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\nCw0 a b 1e-15\n")
    result = subprocess.run([sys.executable, script, str(CASES / "annotate_schematic.sp"), str(garbled),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "subcircuits" in result.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a b vss\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    result = subprocess.run([sys.executable, script, str(CASES / "annotate_schematic.sp"), str(empty),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "no capacitance" in result.stderr
