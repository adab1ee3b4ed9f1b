"""Generated files against their generator"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_schematic_is_current(tmp_path):
    target = tmp_path / "gatsen_trim.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem/gen_trim.py"), "--output", str(target)], check=True)
    assert target.read_text() == (ROOT / "xschem/gatsen_trim.sch").read_text()


def test_ratio_table_is_current(tmp_path):
    target = tmp_path / "ratios.csv"
    subprocess.run([sys.executable, str(ROOT / "xschem/gen_trim.py"), "--csv", str(target)], check=True)
    assert target.read_text() == (ROOT / "gatsen/ratios.csv").read_text()
