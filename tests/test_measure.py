"""Measurement tests"""

import math

import numpy as np
import pytest

from gatsen.measure import (MeasureError, at_frequency, check_window, largest_change, line_slope, loop_gain,
                            phase_margin, read_table, settled_ratio, worst_error)


def test_slope_of_known_line():
    temperatures = np.arange(-40, 126, 5.0)
    assert line_slope(temperatures, 1.0 + 0.010 * temperatures) == pytest.approx(0.010, rel=1e-9)
    assert line_slope(temperatures, 2.0 - 0.004 * temperatures) == pytest.approx(-0.004, rel=1e-9)


def test_slope_refuses_garbled_input():
    with pytest.raises(MeasureError):
        line_slope([0, 10, 20], [1.0, math.nan, 1.2])
    with pytest.raises(MeasureError):
        line_slope([0, 10], [1.0, 1.1, 1.2])
    with pytest.raises(MeasureError):
        line_slope([25, 25], [1.0, 1.1])
    with pytest.raises(MeasureError):
        line_slope([], [])


def test_worst_error_picks_largest_in_either_order():
    temperatures = np.array([-40.0, 27.0, 125.0])
    errors = np.array([0.5, -0.1, -1.2])
    out = 1.0 + 0.010 * (temperatures + errors)
    assert worst_error(temperatures, out) == pytest.approx((1.2, 125.0, -1.2))
    assert worst_error(temperatures[::-1], out[::-1]) == pytest.approx((1.2, 125.0, -1.2))
    errors = np.array([-1.7, 0.2, 0.9])
    out = 1.0 + 0.010 * (temperatures + errors)
    assert worst_error(temperatures, out) == pytest.approx((1.7, -40.0, -1.7))
    assert worst_error(temperatures[::-1], out[::-1]) == pytest.approx((1.7, -40.0, -1.7))


def test_worst_error_refuses_garbled_input():
    with pytest.raises(MeasureError):
        worst_error([0.0, 1.0], [1.0, math.inf])
    with pytest.raises(MeasureError):
        worst_error([0.0, 1.0, 2.0], [1.0])


def two_pole(frequencies, dc_gain, first_pole, second_pole):
    s = 1j * frequencies
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def probe_runs(frequencies, gain):
    """Node voltages and currents a two-run probe reads on a loop with known gain and loading."""
    driver = 2e-5 * np.ones_like(frequencies) + 0j
    load = 1e-6 + 2j * np.pi * frequencies * 1e-12
    forward = gain * (driver + load)
    v_load = 1.0 / (1.0 + (forward + load) / driver)
    v_driver = v_load - 1.0
    node = 1.0 / (driver + forward + load)
    i_driver = (driver + forward) * node
    return v_driver, v_load, i_driver, np.ones_like(frequencies)


def analytic_margin(dc_gain, first_pole, second_pole):
    low, high = first_pole, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), dc_gain, first_pole, second_pole)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole)), low


def test_loop_gain_rebuilds_known_loop():
    frequencies = np.logspace(0, 8, 801)
    gain = two_pole(frequencies, 1e4, 10.0, 3e5)
    rebuilt = loop_gain(*probe_runs(frequencies, gain))
    assert np.allclose(rebuilt, gain, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    frequencies = np.logspace(0, 8, 801)
    for second_pole, expected in ((3e5, None), (1e6, None), (5e4, None)):
        margin, crossing = analytic_margin(1e4, 10.0, second_pole)
        measured, frequency = phase_margin(frequencies, loop_gain(*probe_runs(frequencies, two_pole(frequencies, 1e4, 10.0, second_pole))))
        assert measured == pytest.approx(margin, abs=0.2)
        assert frequency == pytest.approx(crossing, rel=0.02)
    assert analytic_margin(1e4, 10.0, 1e5)[0] == pytest.approx(51.8, abs=0.1)


def test_phase_margin_takes_worst_crossing():
    frequencies = np.logspace(0, 8, 4001)
    s = 1j * frequencies
    # A sharp resonance at 1 MHz lifts the gain back above 0 dB past the first crossing near 100 kHz
    gain = two_pole(frequencies, 1e3, 1e2, 1e7) / (1 + s / (1e6 * 50) + (s / 1e6) ** 2)
    first, first_frequency = phase_margin(frequencies[frequencies < 5e5], gain[frequencies < 5e5])
    worst, worst_frequency = phase_margin(frequencies, gain)
    assert first == pytest.approx(89.4, abs=0.5) and first_frequency == pytest.approx(1e5, rel=0.02)
    assert worst < 0 and worst_frequency > 9e5


def test_phase_margin_refuses_bad_loops():
    frequencies = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(frequencies, two_pole(frequencies, 0.5, 10.0, 1e5))
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(frequencies, -two_pole(frequencies, 100.0, 10.0, 1e5))
    with pytest.raises(MeasureError, match="does not fall"):
        phase_margin(frequencies, two_pole(frequencies, 1e9, 1e7, 1e8))
    with pytest.raises(MeasureError):
        phase_margin(frequencies[::-1], two_pole(frequencies, 100.0, 10.0, 1e5))
    with pytest.raises(MeasureError):
        phase_margin(frequencies, np.full(61, np.nan))


def test_window():
    assert check_window("vp", 1.8, 1.0, 2.8) == 1.8
    for value in (0.0, 3.5, math.nan, None):
        with pytest.raises(MeasureError, match="operating point"):
            check_window("vp", value, 1.0, 2.8)


def test_largest_change_in_either_order():
    before = np.array([1.000, 1.500, 2.000])
    after = np.array([1.001, 1.4975, 2.0004])
    assert largest_change(before, after) == pytest.approx((0.0025, 1))
    assert largest_change(after[::-1], before[::-1]) == pytest.approx((0.0025, 1))
    with pytest.raises(MeasureError):
        largest_change(before, after[:2])
    with pytest.raises(MeasureError):
        largest_change([1.0, math.nan], [1.0, 1.0])


def test_at_frequency_reads_a_known_pole():
    frequencies = np.logspace(0, 7, 141)
    response = 0.01 / (1 + 1j * frequencies / 1e4)
    value = at_frequency(frequencies, response, 1e5)
    assert abs(value) == pytest.approx(0.01 / math.sqrt(1 + 100), rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-84.29, abs=0.1)
    assert 20 * math.log10(abs(at_frequency(frequencies, response, 1e3))) == pytest.approx(-40.04, abs=0.02)
    with pytest.raises(MeasureError, match="outside"):
        at_frequency(frequencies, response, 1e8)


def test_settled_ratio():
    assert settled_ratio([0.0, 1.0e-6, 1.9e-6], 2.0e-6) == pytest.approx(0.95)
    assert settled_ratio([0.0, 2.2e-6], 2.0e-6) == pytest.approx(1.1)
    with pytest.raises(MeasureError):
        settled_ratio([0.0, 1.0], 0.0)
    with pytest.raises(MeasureError):
        settled_ratio([], 1.0)


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" temp-sweep v(out) v(xa.vp)\n -4.0e+01 6.0e-01 1.9e+00\n 1.25e+02 2.25e+00 2.4e+00\n")
    table = read_table(path)
    assert list(table) == ["temp-sweep", "v(out)", "v(xa.vp)"]
    assert table["v(out)"] == pytest.approx([0.6, 2.25])
    path.write_text(" frequency v(out) v(out) i(v1) i(v1)\n 1e3 0.5 -0.25 1e-6 2e-6\n")
    table = read_table(path)
    assert table["v(out)"][0] == pytest.approx(0.5 - 0.25j)
    assert table["i(v1)"][0] == pytest.approx(1e-6 + 2e-6j)
    path.write_text(" onoise_total onoise_total\n 9.2e-05 9.2e-05\n")
    assert read_table(path, scaled=False)["onoise_total"] == pytest.approx([9.2e-05])
    path.write_text(" temp v(out)\n 1.0 2.0\n 3.0\n")
    with pytest.raises(MeasureError, match="header"):
        read_table(path)
    path.write_text(" temp v(out)\n 1.0 nan\n")
    with pytest.raises(MeasureError):
        read_table(path)
    path.write_text("")
    with pytest.raises(MeasureError):
        read_table(path)
