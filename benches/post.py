"""Bench figures from the tables a deck wrote"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gatsen import measure, population, trim  # noqa: E402

# Collector and emitter nodes of every npn13G2 group, as the supply and start-up decks save them
NPN_GROUPS = {
    "sense Q1": ("v(xa.xloops.xcore.xsense.c1)", "v(xa.xloops.vs)"),
    "sense Q2": ("v(xa.xloops.xcore.xsense.c2)", "v(xa.xloops.vs)"),
    "sense bias": ("v(xa.xloops.xcore.xsense.nb)", "v(xa.xloops.vs)"),
    "reference Q1": ("v(xa.xloops.xref.e1)", None),
    "reference Q8": ("v(xa.xloops.xref.f)", None),
}
TRIM_POINTS = (0.0, 100.0)
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))


def table(name, scaled=True):
    path = FOLDER / name
    if not path.is_file():
        raise measure.MeasureError(f"{name} was not written, so its run did not finish")
    return measure.read_table(path, scaled)


def windows(data, vdd, prefix="xa.xloops.", vp="v(xa.vp)"):
    """Refuse a dead cell, reference or output in every row of a table."""
    for index in range(len(data["v(out)"])):
        measure.check_vp(data[vp][index], vdd)
        measure.check_reference(data[f"v({prefix}xref.e2)"][index] - data[f"v({prefix}xref.f)"][index])
        measure.check_out(data["v(out)"][index], vdd)


def largest_vce(data):
    worst = -math.inf
    for collector, emitter in NPN_GROUPS.values():
        vce = data[collector] - (data[emitter] if emitter else 0.0)
        worst = max(worst, float(max(vce)))
    return worst


def supply():
    low, high = table("supply_3.0.txt"), table("supply_3.6.txt")
    windows(low, 3.0)
    windows(high, 3.6)
    slots = 5
    rows = len(low["v(out)"])
    if rows != len(high["v(out)"]) or rows % slots:
        raise measure.MeasureError(f"the supply sweeps hold {rows} and {len(high['v(out)'])} rows, not a multiple of {slots}")
    temperatures = rows // slots
    for slot in range(slots):
        part = slice(slot * temperatures, (slot + 1) * temperatures)
        change, index = measure.largest_change(low["v(out)"][part], high["v(out)"][part])
        print(f"code pair {slot}: largest shift in row {index} of the temperature sweep")
        print(f"shift_mv = {change * 1e3:.5f}")
    print(f"vce_max_v = {max(largest_vce(low), largest_vce(high)):.4f}")


def noise():
    vdd = float(os.environ["SIGNOFF_VDD"])
    for slot, code in enumerate((0, 31, -32)):
        windows(table(f"noise_op_{slot}.txt"), vdd)
        total = table(f"noise_total_{slot}.txt", scaled=False)["onoise_total"][0]
        print(f"gain code {code}, an estimate from .noise of the whole chain, 1 Hz to 10 kHz:")
        print(f"out_rms_mv = {total * 1e3:.5f}")


def loop_margin(name, driver, load, probe):
    voltage, current = table(f"loop_v_{name}.txt"), table(f"loop_i_{name}.txt")
    gain = measure.loop_gain(voltage[driver], voltage[load], current[probe], [1.0] * len(current[probe]))
    return measure.phase_margin(voltage["frequency"].real, gain)


def loop():
    vdd = float(os.environ["SIGNOFF_VDD"])
    for temperature in (-40, 27, 125):
        for slot, label in enumerate(("gain code 31", "gain code -32", "follower")):
            windows(table(f"loop_op_{slot}_{temperature}.txt"), vdd, "xa.", "v(vp)")
            margin, crossing = loop_margin(f"gain_{slot}_{temperature}", "v(outa)", "v(out)", "i(vgain)")
            print(f"{label} at {temperature} C: crossover {crossing / 1e3:.1f} kHz")
            print(f"pm_deg = {margin:.3f}")
        margin, crossing = loop_margin(f"cell_{temperature}", "v(vpd)", "v(vp)", "i(vcell)")
        print(f"cell loop at {temperature} C: crossover {crossing / 1e3:.1f} kHz")
        print(f"cell_pm_deg = {margin:.3f}")


def psrr():
    vdd = float(os.environ["SIGNOFF_VDD"])
    for temperature in (-40, 27, 125):
        for slot, code in enumerate((31, -32)):
            windows(table(f"psrr_op_{slot}_{temperature}.txt"), vdd)
            data = table(f"psrr_ac_{slot}_{temperature}.txt")
            response = measure.at_frequency(data["frequency"].real, data["v(out)"] / data["v(vdd)"], 1e5)
            print(f"gain code {code} at {temperature} C:")
            print(f"psrr_100k_db = {-20 * math.log10(abs(response)):.3f}")


def startup():
    """Cases 0 and 1 ramp the supplies; cases 2 to 10 switch a test mode in from the running state."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    for case in range(11):
        operating = table(f"startup_op_{0 if case < 2 else case}.txt")
        trace = table(f"startup_tran_{case}.txt")
        reference = trace["v(xa.xloops.xref.e2)"] - trace["v(xa.xloops.xref.f)"]
        held = measure.check_reference(operating["v(xa.xloops.xref.e2)"][0] - operating["v(xa.xloops.xref.f)"][0])
        vp = measure.check_vp(operating["v(xa.vp)"][0], vdd)
        print(f"case {case}:")
        print(f"iref_ratio = {measure.settled_ratio(reference, held):.5f}")
        print(f"vp_ratio = {measure.settled_ratio(trace['v(xa.vp)'], vp):.5f}")
        print(f"vce_max_v = {largest_vce(trace):.4f}")
        if case == 0:
            print(f"idd_ua = {-trace['i(vsupply)'][-1] * 1e6:.4f}")


def label(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"


def spread():
    """Block voltages of one die at the trim points and the range ends, and the codes that would trim it."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = {}
    for part in ("cold", "hot"):
        sweep = table(f"spread_{part}.txt")
        windows(sweep, vdd, "", "v(vp)")
        for name, values in sweep.items():
            data[name] = list(data.get(name, [])) + list(values.real)
    temperatures = data["temp-sweep"]

    def at(name, temperature):
        return population.at_temperature(temperatures, data[name], temperature)

    # Trim points
    points = {}
    for temperature in TRIM_POINTS:
        vs, vp = at("v(vs)", temperature), at("v(vp)", temperature)
        offset = at("v(inn)", temperature) - at("v(inp)", temperature)
        reference = at("v(xref.e2)", temperature) - at("v(xref.f)", temperature)
        points[temperature] = (vs + offset, vp - vs)
        name = label(temperature)
        print(f"vs_{name}_v = {vs:.6f}")
        print(f"vp_{name}_v = {vp:.6f}")
        print(f"vd_{name}_v = {vp - vs:.6f}")
        print(f"reference_{name}_v = {reference:.6f}")
        print(f"vos_{name}_mv = {offset * 1e3:.5f}")

    # Range ends
    for temperature in (-40.0, 125.0):
        name = label(temperature)
        print(f"vp_{name}_v = {at('v(vp)', temperature):.6f}")
        print(f"reference_{name}_v = {at('v(xref.e2)', temperature) - at('v(xref.f)', temperature):.6f}")

    # Ideal trim and the nearest codes
    (low, (base_low, span_low)), (high, (base_high, span_high)) = sorted(points.items())
    gain, fraction = population.ideal_trim(base_low, span_low, base_high, span_high, trim.target_v(low),
                                           trim.target_v(high))
    ratios = trim.Ratios.load()
    gain_code = population.nearest_code(ratios.gain, gain)
    offset_code = population.nearest_code(ratios.fraction, fraction)
    print(f"gain_ideal = {gain:.6f}")
    print(f"fraction_ideal = {fraction:.6f}")
    print(f"gain_code = {gain_code}")
    print(f"offset_code = {offset_code}")
    print(f"gain_rail_codes = {population.rail_distance(gain_code, trim.GAIN_CODES[0], trim.GAIN_CODES[-1])}")
    print(f"offset_rail_codes = {population.rail_distance(offset_code, trim.OFFSET_CODES[0], trim.OFFSET_CODES[-1])}")


if __name__ == "__main__":
    try:
        {"supply": supply, "noise": noise, "loop": loop, "psrr": psrr, "startup": startup,
         "spread": spread}[sys.argv[1]]()
    except (measure.MeasureError, population.PopulationError, trim.TrimError, KeyError, IndexError) as error:
        print(f"Error: {error}")
        sys.exit(1)
