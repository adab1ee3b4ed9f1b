"""Trim procedure tests"""

import math
from pathlib import Path

import pytest

from gatsen import trim as trimming
from gatsen.trim import Reading, Ratios, TrimError

CASES = Path(__file__).parent / "cases"
RATIOS = Ratios.load(CASES / "ratios_linear.csv")
TRIAL_CODES = [(0, 0), (16, 0), (0, 16), (-16, -16)]
GAIN_CODE, OFFSET_CODE = 5, -7


def span(temperature):
    return 1.05 + 0.00025 * temperature


def base(temperature, curvature=0.0):
    """VS + Vos that makes codes 5/-7 give exactly the target line, plus an optional bow."""
    gain = RATIOS.gain[GAIN_CODE]
    fraction = RATIOS.fraction[OFFSET_CODE]
    bow = curvature * temperature * (temperature - 100.0)
    return trimming.target_v(temperature) / gain - fraction * span(temperature) + bow


def reading(temperature, gain_code, offset_code, curvature=0.0):
    out = RATIOS.gain[gain_code] * (base(temperature, curvature) + RATIOS.fraction[offset_code] * span(temperature))
    return Reading(temperature, gain_code, offset_code, out)


def trial(temperatures=(0.0, 100.0), codes=TRIAL_CODES, curvature=0.0):
    return [reading(t, g, o, curvature) for t in temperatures for g, o in codes]


def test_known_line_gives_known_codes():
    result = trimming.trim(trial(), [0, 100], RATIOS)
    print(result.report())
    assert (result.gain_code, result.offset_code) == (GAIN_CODE, OFFSET_CODE)
    assert max(abs(error) for error in result.predicted_error_c) < 1e-6
    assert result.dof == 4
    assert result.residual_mv < 1e-6


def test_fit_recovers_base_and_span():
    result = trimming.trim(trial(), [0, 100], RATIOS)
    for point in result.points:
        assert point.base_v == pytest.approx(base(point.temperature_c), abs=1e-9)
        assert point.span_v == pytest.approx(span(point.temperature_c), abs=1e-9)


def test_either_order_gives_same_codes():
    forward = trimming.trim(trial((0.0, 100.0)), [0, 100], RATIOS)
    backward = trimming.trim(list(reversed(trial((100.0, 0.0)))), [100, 0], RATIOS)
    assert (forward.gain_code, forward.offset_code) == (backward.gain_code, backward.offset_code)


def test_offset_moves_offset_code():
    # Raising the line by two offset steps at the chosen gain lowers the offset code by two
    shifted = [Reading(r.temperature_c, r.gain_code, r.offset_code,
                       r.out_v + 2 * RATIOS.gain[r.gain_code] * 0.0015 * span(r.temperature_c)) for r in trial()]
    result = trimming.trim(shifted, [0, 100], RATIOS)
    assert (result.gain_code, result.offset_code) == (GAIN_CODE, OFFSET_CODE - 2)


def test_check_residual_against_known_curvature():
    curvature = 1e-6
    readings = trial(curvature=curvature) + [reading(27.0, GAIN_CODE, OFFSET_CODE, curvature)]
    result = trimming.trim(readings, [0, 100], RATIOS)
    assert (result.gain_code, result.offset_code) == (GAIN_CODE, OFFSET_CODE)
    expected = RATIOS.gain[GAIN_CODE] * curvature * 27.0 * (27.0 - 100.0) / trimming.SLOPE_V_PER_C
    assert expected == pytest.approx(-0.3184, abs=1e-3)
    assert result.checks[0].residual_c == pytest.approx(expected, rel=1e-6)


def test_inconsistent_reading_shows_in_residual():
    readings = trial()
    readings[1] = Reading(readings[1].temperature_c, readings[1].gain_code, readings[1].offset_code,
                          readings[1].out_v + 1e-3)
    result = trimming.trim(readings, [0, 100], RATIOS)
    assert result.points[0].dof == 2
    assert 0.1 < result.points[0].residual_mv < 1.0
    assert result.points[1].residual_mv < 1e-6


def test_missing_reading_fails():
    readings = [r for r in trial() if not (r.temperature_c == 100.0 and r.gain_code == 16)]
    with pytest.raises(TrimError, match="100 C: the reading at codes 16/0 is missing"):
        trimming.trim(readings, [0, 100], RATIOS)


def test_too_few_readings_fail():
    codes = [(0, 0), (16, 16)]
    with pytest.raises(TrimError, match="0 C: 2 readings"):
        trimming.trim(trial(codes=codes), [0, 100], RATIOS)


def test_non_finite_reading_fails():
    readings = trial()
    readings[2] = Reading(0.0, 0, 16, math.nan)
    with pytest.raises(TrimError, match="out_v"):
        trimming.trim(readings, [0, 100], RATIOS)


def test_temperature_given_twice_fails():
    with pytest.raises(TrimError, match="given twice"):
        trimming.trim(trial(), [0, 0], RATIOS)


def test_one_offset_code_is_refused():
    codes = [(0, 0), (16, 0), (-16, 0)]
    with pytest.raises(TrimError, match="2 of each"):
        trimming.trim(trial(codes=codes), [0, 100], RATIOS)


def test_rank_deficient_set_fails():
    # Equal gain and ladder products make the two columns proportional
    flat = Ratios(dict(RATIOS.gain), {code: 0.05 for code in RATIOS.fraction})
    with pytest.raises(TrimError, match="rank 1"):
        trimming.trim(trial(), [0, 100], flat)


def test_code_out_of_range_fails():
    readings = trial() + [Reading(0.0, 40, 0, 1.0)]
    with pytest.raises(TrimError, match="out of range"):
        trimming.trim(readings, [0, 100], RATIOS)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "readings.csv"
    rows = ["temperature_c,gain_code,offset_code,out_v"]
    rows += [f"{r.temperature_c},{r.gain_code},{r.offset_code},{r.out_v:.9f}" for r in trial()]
    path.write_text("\n".join(rows) + "\n")
    assert trimming.main([str(path), "--at", "100", "--at", "0", "--ratios", str(CASES / "ratios_linear.csv")]) == 0
    assert f"gain_code = {GAIN_CODE}" in capsys.readouterr().out


def test_case_files():
    ratios = str(CASES / "ratios_linear.csv")
    assert trimming.main([str(CASES / "readings_good.csv"), "--at", "0", "--at", "100", "--ratios", ratios]) == 0
    assert trimming.main([str(CASES / "readings_missing.csv"), "--at", "0", "--at", "100", "--ratios", ratios]) == 2
    assert trimming.main([str(CASES / "readings_garbled.csv"), "--at", "0", "--at", "100", "--ratios", ratios]) == 2


def test_product_ratio_table_is_complete():
    ratios = Ratios.load()
    gains = [ratios.gain[code] for code in trimming.CODES]
    fractions = [ratios.fraction[code] for code in trimming.CODES]
    assert gains == sorted(gains) and fractions == sorted(fractions)
