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
    gains = [ratios.gain[code] for code in trimming.GAIN_CODES]
    fractions = [ratios.fraction[code] for code in trimming.OFFSET_CODES]
    assert len(gains) == 64 and len(fractions) == 128
    assert gains == sorted(gains) and fractions == sorted(fractions)
    assert fractions[0] > 0


# Readings at the chuck's own temperature

WIDE_CODES = [(0, 0), (16, 0), (0, 32), (-16, -32)]
COLD = [-0.9, -0.2, 0.4, 0.8]
HOT = [100.9, 99.3, 100.4, 99.8]


def scattered(codes=WIDE_CODES, cold=COLD, hot=HOT, curvature=0.0):
    """One insertion near 0 C and one near 100 C, each reading at its own temperature."""
    return ([reading(t, g, o, curvature) for t, (g, o) in zip(cold, codes)]
            + [reading(t, g, o, curvature) for t, (g, o) in zip(hot, codes)])


def test_offset_chuck_gives_known_codes():
    # Every reading at -0.2 C and 100.4 C, trimmed at the set points 0 and 100 C
    readings = trial((-0.2, 100.4), WIDE_CODES)
    result = trimming.trim(readings, [0, 100], RATIOS)
    print(result.report())
    assert (result.gain_code, result.offset_code) == (GAIN_CODE, OFFSET_CODE)
    assert result.residual_mv < 1e-6 and result.dof == 4
    assert max(abs(error) for error in result.predicted_error_c) < 1e-6
    assert [point.temperature_c for point in result.points] == pytest.approx([-0.2, 100.4])
    for point in result.points:
        assert point.base_v == pytest.approx(base(point.temperature_c), abs=1e-9)
        assert point.span_v == pytest.approx(span(point.temperature_c), abs=1e-9)


def test_each_reading_at_its_own_temperature():
    # The fit must hold each reading at its own temperature: a fit at one temperature an insertion would
    # leave about 10 mV/C x 0.9 C of misfit here
    result = trimming.trim(scattered(), [0, 100], RATIOS)
    assert (result.gain_code, result.offset_code) == (GAIN_CODE, OFFSET_CODE)
    assert result.residual_mv < 1e-6
    assert max(abs(error) for error in result.predicted_error_c) < 1e-6
    means = [sum(COLD) / 4, sum(HOT) / 4]
    for point, mean in zip(result.points, means):
        assert point.temperature_c == pytest.approx(mean)
        assert point.base_v == pytest.approx(base(mean), abs=1e-9)
        assert point.span_v == pytest.approx(span(mean), abs=1e-9)


def test_target_follows_the_reading_temperature():
    # OUT read 1 C warm reads 10 mV high; that is on the line, so the codes stay
    on_line = trimming.trim(trial((1.0, 99.0), WIDE_CODES), [0, 100], RATIOS)
    assert (on_line.gain_code, on_line.offset_code) == (GAIN_CODE, OFFSET_CODE)


def test_insertions_in_either_order():
    forward = trimming.trim(scattered(), [0, 100], RATIOS)
    backward = trimming.trim(list(reversed(scattered())), [100, 0], RATIOS)
    hot_first = trimming.trim(scattered(cold=HOT, hot=COLD), [100, 0], RATIOS)
    for result in (backward, hot_first):
        assert (result.gain_code, result.offset_code) == (forward.gain_code, forward.offset_code)
        assert result.residual_mv < 1e-6


def test_check_reading_with_chuck_offsets():
    curvature = 1e-6
    readings = scattered(curvature=curvature) + [reading(27.0, GAIN_CODE, OFFSET_CODE, curvature)]
    result = trimming.trim(readings, [0, 100], RATIOS)
    assert len(result.checks) == 1 and result.checks[0].temperature_c == 27.0
    # The bow is not linear, so the chuck's offsets leave a little of it in the fit; the check stays near the
    # value at the set points (-0.318 C)
    assert result.checks[0].residual_c == pytest.approx(-0.3184, abs=0.01)


def test_repeated_code_pair_in_an_insertion_fails():
    readings = scattered() + [reading(0.3, 16, 0)]
    with pytest.raises(TrimError, match="0 C: codes 16/0 are read twice in one insertion"):
        trimming.trim(readings, [0, 100], RATIOS)


def test_same_codes_at_a_check_temperature_are_a_check():
    readings = scattered() + [reading(27.0, 16, 0), reading(2.5, 16, 0)]
    result = trimming.trim(readings, [0, 100], RATIOS)
    assert [check.temperature_c for check in result.checks] == [27.0, 2.5]
    assert all(abs(check.residual_c) < 1e-6 for check in result.checks)


def test_missing_reading_with_chuck_offsets_fails():
    readings = [r for r in scattered() if not (r.temperature_c > 50 and r.offset_code == 32)]
    with pytest.raises(TrimError, match="100 C: the reading at codes 0/32 is missing"):
        trimming.trim(readings, [0, 100], RATIOS)


def test_reading_outside_the_tolerance_leaves_the_insertion():
    # With a 0.5 C tolerance the readings at -0.9, 0.8, 100.9 and 99.3 C are checks, and the 100 C insertion
    # lacks the codes 16/0 that the 0 C insertion keeps
    with pytest.raises(TrimError, match="100 C: the reading at codes 16/0 is missing"):
        trimming.trim(scattered(), [0, 100], RATIOS, tolerance_c=0.5)


def test_tolerance_must_separate_the_insertions():
    with pytest.raises(TrimError, match="within twice the tolerance"):
        trimming.trim(scattered(), [0, 3], RATIOS)
    with pytest.raises(TrimError, match="not a positive number"):
        trimming.trim(scattered(), [0, 100], RATIOS, tolerance_c=0)


def test_no_reading_near_a_trim_temperature_fails():
    with pytest.raises(TrimError, match="50 C: no reading within 2 C"):
        trimming.trim(scattered(), [0, 50], RATIOS)


def test_offset_code_range_is_seven_bits():
    readings = trial(codes=[(0, 0), (16, 0), (0, 63), (-16, -64)])
    result = trimming.trim(readings, [0, 100], RATIOS)
    assert (result.gain_code, result.offset_code) == (GAIN_CODE, OFFSET_CODE)
    with pytest.raises(TrimError, match="offset_code 64 is out of range -64..63"):
        trimming.trim(readings + [Reading(0.0, 0, 64, 1.0)], [0, 100], RATIOS)
    with pytest.raises(TrimError, match="gain_code -33 is out of range -32..31"):
        trimming.trim(readings + [Reading(0.0, -33, 0, 1.0)], [0, 100], RATIOS)


def test_chuck_case_files(capsys):
    ratios = str(CASES / "ratios_linear.csv")
    assert trimming.main([str(CASES / "readings_chuck.csv"), "--at", "100", "--at", "0", "--ratios", ratios]) == 0
    out = capsys.readouterr().out
    assert f"gain_code = {GAIN_CODE}" in out and f"offset_code = {OFFSET_CODE}" in out
    residual = float(out.split("fit_residual_mv = ")[1].split()[0])
    assert residual < 0.002  # the file's readings are rounded to 1 uV
    assert "check at 27.3 C" in out
    assert trimming.main([str(CASES / "readings_chuck.csv"), "--at", "0", "--at", "100", "--tolerance", "0.1",
                          "--ratios", ratios]) == 2
    assert trimming.main([str(CASES / "readings_repeated.csv"), "--at", "0", "--at", "100", "--ratios", ratios]) == 2
    assert "codes 16/0 are read twice" in capsys.readouterr().err
