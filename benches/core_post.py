"""Core bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gatsen import measure  # noqa: E402

TEMPERATURES = (-40, 27, 125)


def table(folder, name, scaled=True):
    path = folder / name
    if not path.is_file():
        raise measure.MeasureError(f"{name} was not written, so its run did not finish")
    return measure.read_table(path, scaled)


def cell_margin(folder, vdd, temperature):
    """Check that the core runs at one temperature, then return the cell loop's margin and crossover."""
    held = table(folder, f"core_op_{temperature}.txt", scaled=False)
    measure.check_vp(held["v(vp)"][0], vdd)
    measure.check_window("VS", held["v(vs)"][0], 0.1, 1.6)
    measure.check_out(held["v(out)"][0], vdd)
    voltage = table(folder, f"core_v_{temperature}.txt")
    current = table(folder, f"core_i_{temperature}.txt")
    if len(voltage["frequency"]) != len(current["frequency"]):
        raise measure.MeasureError(f"the probe runs at {temperature} C hold different frequencies")
    gain = measure.loop_gain(voltage["v(vpd)"], voltage["v(vp)"], current["i(vcell)"], [1.0] * len(current["i(vcell)"]))
    return measure.phase_margin(voltage["frequency"].real, gain)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    for temperature in TEMPERATURES:
        margin, crossing = cell_margin(folder, vdd, temperature)
        print(f"cell loop at {temperature} C: crossover {crossing / 1e3:.1f} kHz")
        print(f"cell_pm_deg = {margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, IndexError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
