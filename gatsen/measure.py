"""Bench measurements"""

import math

import numpy as np

INTERCEPT_V = 1.00
SLOPE_V_PER_C = 0.010


class MeasureError(ValueError):
    pass


def _vectors(*arrays, complex_ok=False):
    result = []
    for array in arrays:
        values = np.asarray(array, dtype=complex if complex_ok else float)
        if values.ndim != 1 or values.size == 0:
            raise MeasureError("a measurement needs a non-empty 1-D vector")
        if not np.all(np.isfinite(values)):
            raise MeasureError("a measurement vector holds a value that is not finite")
        result.append(values)
    if len({values.size for values in result}) != 1:
        raise MeasureError("measurement vectors differ in length")
    return result


def line_slope(temperatures_c, out_v):
    """Least-squares slope of OUT against temperature, in V/C."""
    temperatures, out = _vectors(temperatures_c, out_v)
    if temperatures.size < 2 or np.ptp(temperatures) == 0:
        raise MeasureError("a slope needs at least two temperatures")
    slope, _ = np.polyfit(temperatures, out, 1)
    return float(slope)


def worst_error(temperatures_c, out_v, intercept_v=INTERCEPT_V, slope_v_per_c=SLOPE_V_PER_C):
    """Largest |reading - T| in C, and the temperature where it falls; the first of equal ones wins."""
    temperatures, out = _vectors(temperatures_c, out_v)
    errors = (out - intercept_v) / slope_v_per_c - temperatures
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), float(temperatures[index]), float(errors[index])


def loop_gain(v_driver, v_load, i_driver, i_injected):
    """Middlebrook's loop gain from a voltage-injection and a current-injection run at one break.

    v_driver and v_load are the node voltages on either side of the series source in the voltage run;
    i_driver is the current into the driver side and i_injected the injected current in the current run.
    """
    v_driver, v_load, i_driver, i_injected = _vectors(v_driver, v_load, i_driver, i_injected, complex_ok=True)
    i_load = i_injected - i_driver
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasureError("a loop-gain probe reads zero")
    voltage = -v_driver / v_load
    current = i_driver / i_load
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(frequencies_hz, gain):
    """Smallest phase margin over every unity crossing of the loop gain, in degrees, and its frequency."""
    frequencies, = _vectors(frequencies_hz)
    gain, = _vectors(gain, complex_ok=True)
    if frequencies.size != gain.size:
        raise MeasureError("frequency and loop gain differ in length")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    magnitude_db = 20 * np.log10(np.abs(gain))
    if magnitude_db[0] <= 0:
        raise MeasureError(f"the loop gain is {magnitude_db[0]:.1f} dB at the lowest frequency, so it never crosses")
    if np.real(gain[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency (positive feedback)")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if crossings.size == 0:
        raise MeasureError("the loop gain does not fall through 0 dB in the swept range")
    margins = []
    for index in crossings:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_f = math.log10(frequencies[index]) + share * (math.log10(frequencies[index + 1]) - math.log10(frequencies[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + angle, 10 ** log_f))
    margin, frequency = min(margins)
    return float(margin), float(frequency)


def check_window(name, value, low, high):
    """Refuse a dead or runaway operating point before any figure is printed."""
    if value is None or not math.isfinite(value) or not low <= value <= high:
        raise MeasureError(f"{name} = {value} is outside {low}..{high}: the circuit is not at its operating point")
    return value


# Operating-point windows, wide enough for +-5 sigma of the mismatch population at every corner and
# temperature, and still far from a circuit at zero current
# Reference resistor: NF kT/q ln(8 x area ratio) runs from about 25 mV (-40 C, -5 sigma) to 92 mV (125 C, +5 sigma)
REFERENCE_LOW_V, REFERENCE_HIGH_V = 0.010, 0.150
# VP = (a+b) dVBE runs from about 1.2 to 2.5 V, and the cell needs 0.1 V below VDD
VP_LOW_V, VP_HEADROOM_V = 0.8, 0.1
# OUT spans 0.48 to 2.5 V over the codes; a dead chain rails it
OUT_MARGIN_V = 0.3


def check_reference(value):
    return check_window("reference resistor voltage", value, REFERENCE_LOW_V, REFERENCE_HIGH_V)


def check_vp(value, vdd):
    return check_window("VP", value, VP_LOW_V, vdd - VP_HEADROOM_V)


def check_out(value, vdd):
    return check_window("OUT", value, OUT_MARGIN_V, vdd - OUT_MARGIN_V)


def largest_change(before, after):
    """Largest |after - before| over paired points, and the index where it falls; the first of equal ones wins."""
    before, after = _vectors(before, after)
    change = np.abs(after - before)
    index = int(np.argmax(change))
    return float(change[index]), index


def at_frequency(frequencies_hz, values, frequency_hz):
    """A complex response read at one frequency, interpolated on a log axis."""
    frequencies, = _vectors(frequencies_hz)
    values, = _vectors(values, complex_ok=True)
    if frequencies.size != values.size:
        raise MeasureError("frequency and response differ in length")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not frequencies[0] <= frequency_hz <= frequencies[-1]:
        raise MeasureError(f"{frequency_hz:g} Hz lies outside the swept {frequencies[0]:g}..{frequencies[-1]:g} Hz")
    axis = np.log10(frequencies)
    where = math.log10(frequency_hz)
    magnitude = np.interp(where, axis, np.log10(np.abs(values)))
    phase = np.interp(where, axis, np.unwrap(np.angle(values)))
    return complex(10 ** magnitude * np.exp(1j * phase))


def settled_ratio(trace, operating):
    """Final value of a start-up trace as a share of the operating value."""
    trace, = _vectors(trace)
    if operating == 0 or not math.isfinite(operating):
        raise MeasureError(f"operating value {operating} can't scale a ratio")
    return float(trace[-1] / operating)


def read_table(path, scaled=True):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns of the same name, real then imaginary. A plot without a scale (an
    operating point, integrated noise) repeats its first vector as the scale; scaled=False drops that column.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not scaled:
        header, rows = header[1:], [row[1:] for row in rows]
    if not header or not rows:
        raise MeasureError(f"{path} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not match its header of {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table, index = {}, 0
    while index < len(header):
        name = header[index].lower()
        if name in table:
            raise MeasureError(f"{path}: column {name} appears twice")
        if index + 1 < len(header) and header[index + 1].lower() == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table
