import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_array_matches_its_generator():
    typed = subprocess.run([sys.executable, str(ROOT / "spice/gen_trim_array.py")],
                           check=True, capture_output=True, text=True).stdout
    assert typed == (ROOT / "spice/trim_array.sp").read_text()
