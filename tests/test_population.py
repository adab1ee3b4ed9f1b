"""Mismatch population figures"""

import math

import pytest

from gatsen import population


def test_spread_of_known_values():
    result = population.spread({"a": 1.0, "b": 2.0, "c": 3.0, "d": 6.0})
    assert result.count == 4
    assert result.mean == pytest.approx(3.0)
    assert result.sigma == pytest.approx(math.sqrt(14 / 3))
    assert (result.low, result.low_where, result.high, result.high_where) == (1.0, "a", 6.0, "d")
    low, high = result.covers(4)
    assert low == pytest.approx(3.0 - 4 * math.sqrt(14 / 3))
    assert high == pytest.approx(3.0 + 4 * math.sqrt(14 / 3))


@pytest.mark.parametrize("order", [[("x", -5.0), ("y", 4.0)], [("y", 4.0), ("x", -5.0)]])
def test_spread_finds_both_extremes_in_either_order(order):
    result = population.spread(order)
    assert (result.low_where, result.high_where) == ("x", "y")
    assert result.mean == pytest.approx(-0.5)


@pytest.mark.parametrize("values", [{}, {"a": 1.0}, {"a": 1.0, "b": float("nan")}, {"a": 1.0, "b": "2"}])
def test_spread_refuses_short_or_garbled_input(values):
    with pytest.raises(population.PopulationError):
        population.spread(values)


@pytest.mark.parametrize("code, distance", [(-64, 0), (63, 0), (0, 63), (-1, 63), (60, 3), (-60, 4)])
def test_rail_distance(code, distance):
    assert population.rail_distance(code, -64, 63) == distance


@pytest.mark.parametrize("code", [64, -65, 1.5])
def test_rail_distance_refuses_codes_off_the_range(code):
    with pytest.raises(population.PopulationError):
        population.rail_distance(code, -64, 63)


def test_read_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trial 0/0 at 0 C: OUT 0.91 V\ngain_code = 3\nvp_v = 1.25\nvp_v = 2.31\nnote: done\n")
    assert population.read_figures(log) == {"gain_code": [3.0], "vp_v": [1.25, 2.31]}


def test_read_figures_refuses_missing_and_garbled_logs(tmp_path):
    with pytest.raises(population.PopulationError):
        population.read_figures(tmp_path / "absent.log")
    log = tmp_path / "command.log"
    log.write_text("gain_code = three\n")
    with pytest.raises(population.PopulationError):
        population.read_figures(log)
    log.write_text("vp_v = nan\n")
    with pytest.raises(population.PopulationError):
        population.read_figures(log)


def test_ideal_trim_known_answer():
    # Made from G = 1.6, f = 0.1: base + f span = 0.625 V at 0 C and 1.25 V at 100 C
    gain, fraction = population.ideal_trim(0.525, 1.0, 1.15, 1.0, 1.0, 2.0)
    assert gain == pytest.approx(1.6)
    assert fraction == pytest.approx(0.1)


def test_ideal_trim_follows_the_offset_sign():
    _, fraction = population.ideal_trim(0.725, 1.0, 1.35, 1.0, 1.0, 2.0)
    assert fraction == pytest.approx(-0.1)


@pytest.mark.parametrize("values", [(0.5, 1.0, 1.0, 2.0, 1.0, 2.0), (float("nan"), 1.0, 1.15, 1.0, 1.0, 2.0),
                                    (None, 1.0, 1.15, 1.0, 1.0, 2.0), (0.5, 1.0, -2.0, 1.0, 1.0, 2.0)])
def test_ideal_trim_refuses_garbled_or_singular_input(values):
    with pytest.raises(population.PopulationError):
        population.ideal_trim(*values)


def test_nearest_code():
    table = {-1: 1.50, 0: 1.60, 1: 1.70}
    assert population.nearest_code(table, 1.64) == 0
    assert population.nearest_code(table, 1.66) == 1
    assert population.nearest_code(table, 9.0) == 1
    assert population.nearest_code(table, 1.65) == 0


@pytest.mark.parametrize("table, value", [({}, 1.0), ({0: 1.0}, float("nan")), ({0: 1.0}, "1.0")])
def test_nearest_code_refuses_empty_table_or_garbled_value(table, value):
    with pytest.raises(population.PopulationError):
        population.nearest_code(table, value)


def test_at_temperature():
    assert population.at_temperature([25.0, 0.0, -5.0], [3.0, 2.0, 1.0], 0.0) == 2.0
    with pytest.raises(population.PopulationError):
        population.at_temperature([25.0, 5.0], [3.0, 2.0], 0.0)
    with pytest.raises(population.PopulationError):
        population.at_temperature([25.0, 0.0], [3.0], 0.0)
