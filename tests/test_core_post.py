"""Core bench figures"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = (-40, 27, 125)

# A two-pole cell loop a temperature, each with its own second pole and so its own margin
SECOND_POLES = {-40: 3e5, 27: 1e6, 125: 5e4}


def two_pole(frequencies, second_pole):
    s = 1j * frequencies
    return 1e4 / ((1 + s / 10.0) * (1 + s / second_pole))


def expected_margin(second_pole):
    low, high = 10.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), second_pole)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / 10.0) + math.atan(low / second_pole))


def write_table(path, columns):
    """Columns as ngspice's wrdata writes them: a complex vector takes a real and an imaginary column."""
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows))


def write_runs(folder, vp=1.69):
    frequencies = np.logspace(0, 9, 181)
    for temperature in TEMPERATURES:
        gain = two_pole(frequencies, SECOND_POLES[temperature])
        driver = 2e-5 * np.ones_like(frequencies) + 0j
        load = 1e-6 + 2j * np.pi * frequencies * 1e-12
        forward = gain * (driver + load)
        v_load = 1.0 / (1.0 + (forward + load) / driver)
        node = 1.0 / (driver + forward + load)
        write_table(folder / f"core_v_{temperature}.txt",
                    [("frequency", frequencies), ("v(vpd)", v_load - 1.0), ("v(vp)", v_load)])
        write_table(folder / f"core_i_{temperature}.txt",
                    [("frequency", frequencies), ("i(vcell)", (driver + forward) * node)])
        write_table(folder / f"core_op_{temperature}.txt",
                    [("out", [1.4]), ("v(vp)", [vp]), ("v(vs)", [0.67]), ("v(out)", [1.4]), ("i(vsupply)", [-4e-5])])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3")
    print(f"running benches/core_post.py on {folder}")
    return subprocess.run([sys.executable, str(ROOT / "benches/core_post.py")], env=environment, capture_output=True,
                          text=True)


def margins(output):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("cell_pm_deg =")]


def test_known_margins_in_temperature_order(tmp_path):
    write_runs(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout
    measured = margins(result.stdout)
    expected = [expected_margin(SECOND_POLES[temperature]) for temperature in TEMPERATURES]
    assert measured == pytest.approx(expected, abs=0.3)
    assert len(set(round(value) for value in expected)) == 3


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "core_i_27.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1 and "core_i_27.txt was not written" in result.stdout
    assert margins(result.stdout) == pytest.approx([expected_margin(SECOND_POLES[-40])], abs=0.3)


def test_garbled_operating_point_fails(tmp_path):
    write_runs(tmp_path)
    shutil.copy(ROOT / "tests/cases/core_op_garbled.txt", tmp_path / "core_op_-40.txt")
    result = run_post(tmp_path)
    assert result.returncode == 1 and "Error" in result.stdout
    assert margins(result.stdout) == []


def test_dead_cell_fails(tmp_path):
    write_runs(tmp_path, vp=0.02)
    result = run_post(tmp_path)
    assert result.returncode == 1 and "VP = 0.02 is outside" in result.stdout
