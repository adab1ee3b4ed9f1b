"""Mismatch population report"""

import re
from pathlib import Path

import pytest

from benches import mismatch
from gatsen import trim

CASES = Path(__file__).with_name("cases")
LOGS = {"spread": ("spread_tt", "post.log", "mismatch_spread.log"), "trim": ("trim", "command.log", "mismatch_trim.log")}


def write_sample(root, bench, corner, number, **figures):
    """One run folder made from a case log, with some figures replaced."""
    part, log_name, case = LOGS[bench]
    folder = Path(root) / part / "spec" / bench / (corner if number == 0 else f"{corner}_sample_{number}")
    folder.mkdir(parents=True)
    text = (CASES / case).read_text()
    for name, value in figures.items():
        text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
        assert count == 1, name
    (folder / log_name).write_text(text)
    return folder


def write_stamps(root):
    for part in mismatch.PARTS:
        (Path(root) / f"{part}.stamp").write_text(f"command: make {part}\ncommit: 0123abc\ndate: 2026-01-01 00:00 UTC\n")


def test_read_sample_gives_the_case_figures(tmp_path):
    values, reason = mismatch.read_sample(write_sample(tmp_path, "spread", "tt", 1), "spread")
    assert reason == ""
    assert values["gain_code"] == 13
    assert values["fraction_ideal"] == pytest.approx(0.113269)
    assert values["vos_0c_mv"] == pytest.approx(-1.26951)
    values, reason = mismatch.read_sample(write_sample(tmp_path, "trim", "tt", 1), "trim")
    assert reason == ""
    assert values["err_max_c"] == pytest.approx(1.2284)
    assert values["untrimmed_err_max_c"] == pytest.approx(1.0035)
    assert (values["gain_code"], values["offset_code"]) == (1, 1)


def test_read_sample_gives_the_bench_error(tmp_path):
    folder = write_sample(tmp_path, "trim", "tt", 1)
    (folder / "command.log").write_text((CASES / "mismatch_trim_error.log").read_text())
    values, reason = mismatch.read_sample(folder, "trim")
    assert values == {}
    assert reason.startswith("Error: VP = ")


@pytest.mark.parametrize("figures, words", [({"gain_code": "thirteen"}, "not a number"),
                                           ({"offset_code": "nan"}, "offset_code is nan"),
                                           ({"gain_code": "40"}, "outside -32..31")])
def test_read_sample_refuses_garbled_figures(tmp_path, figures, words):
    values, reason = mismatch.read_sample(write_sample(tmp_path, "spread", "tt", 1, **figures), "spread")
    assert values == {}
    assert words in reason


def test_read_sample_refuses_missing_logs_and_figures(tmp_path):
    folder = write_sample(tmp_path, "spread", "tt", 1)
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Error: no such vector v(vs)\n")
    values, reason = mismatch.read_sample(folder, "spread")
    assert values == {} and reason.startswith("no post.log") and "no such vector" in reason
    (folder / "post.log").write_text("vs_0c_v = 0.47\n")
    values, reason = mismatch.read_sample(folder, "spread")
    assert values == {} and reason.startswith("no figure vp_0c_v")


def test_collect_lists_a_missing_sample(tmp_path):
    write_sample(tmp_path, "spread", "tt", 1)
    write_sample(tmp_path, "spread", "tt", 3)
    samples = mismatch.collect(tmp_path, "spread", {"tt": 3})
    assert [(sample.name, sample.reason) for sample in samples] == [
        ("tt sample 1", ""), ("tt sample 2", "no run folder"), ("tt sample 3", "")]


@pytest.mark.parametrize("codes", [(-30, 27), (27, -30)])
def test_rail_margins_in_either_order(tmp_path, codes):
    for number, code in enumerate(codes, start=1):
        write_sample(tmp_path, "spread", "tt", number, gain_code=code)
    samples = mismatch.collect(tmp_path, "spread", {"tt": 2})
    low, low_where, to_low, high, high_where, to_high = mismatch.rail_margins(samples, "tt", "gain_code")
    first = f"tt sample {codes.index(-30) + 1}"
    second = f"tt sample {codes.index(27) + 1}"
    assert (low, low_where, to_low, high, high_where, to_high) == (-30, first, 2, 27, second, 4)


@pytest.mark.parametrize("errors", [(0.8, 1.3), (1.3, 0.8)])
def test_worst_error_in_either_order(tmp_path, errors):
    for number, error in enumerate(errors, start=1):
        write_sample(tmp_path, "trim", "tt", number, err_max_c=error)
    samples = mismatch.collect(tmp_path, "trim", {"tt": 2})
    assert mismatch.worst(samples, "tt", "err_max_c") == (1.3, f"tt sample {errors.index(1.3) + 1}")


def test_spread_leaves_failed_samples_out(tmp_path):
    for number, gain in enumerate((1.60, 1.64, 9.0), start=1):
        write_sample(tmp_path, "spread", "tt", number, gain_ideal=gain)
    (tmp_path / "spread_tt" / "spec" / "spread" / "tt_sample_3" / "post.log").write_text("Error: VP = 0.2\n")
    result = mismatch.figure_spread(mismatch.collect(tmp_path, "spread", {"tt": 3}), "tt", "gain_ideal")
    assert result.count == 2
    assert result.mean == pytest.approx(1.62)


def test_table_cover_counts_spare_codes():
    spread = mismatch.population.spread({"a": 1.61, "b": 1.63})
    table = {code: 1.5 + 0.02 * (code + 5) for code in range(-5, 6)}
    low, high, spare_low, spare_high = mismatch.table_cover(spread, table)
    sigma = 0.02 / 2 ** 0.5
    assert low == pytest.approx(1.62 - 4 * sigma)
    assert spare_low == pytest.approx((1.62 - 4 * sigma - 1.5) / 0.02)
    assert spare_high == pytest.approx((1.7 - 1.62 - 4 * sigma) / 0.02)


def test_code_of_interpolates_and_runs_past_the_ends():
    table = {-1: 1.0, 0: 1.1, 1: 1.3}
    assert mismatch.code_of(table, 1.2) == pytest.approx(0.5)
    assert mismatch.code_of(table, 1.05) == pytest.approx(-0.5)
    assert mismatch.code_of(table, 0.8) == pytest.approx(-3.0)
    assert mismatch.code_of(table, 1.5) == pytest.approx(2.0)


@pytest.mark.parametrize("table", [{0: 1.0}, {0: 1.2, 1: 1.1}, {0: 1.0, 1: 1.0}])
def test_code_of_refuses_a_short_or_falling_table(table):
    with pytest.raises(mismatch.ReportError):
        mismatch.code_of(table, 1.0)


def test_windows_follow_vdd():
    assert mismatch.window_of("vp", 3.0) == pytest.approx((0.8, 2.9))
    assert mismatch.window_of("out", 3.6) == pytest.approx((0.3, 3.3))
    assert mismatch.window_of("reference", 3.3) == pytest.approx((0.010, 0.150))


def test_read_stamp_refuses_missing_or_short_records(tmp_path):
    with pytest.raises(mismatch.ReportError):
        mismatch.read_stamp(tmp_path / "trim.stamp")
    (tmp_path / "trim.stamp").write_text("command: make mismatch-trim\n")
    with pytest.raises(mismatch.ReportError):
        mismatch.read_stamp(tmp_path / "trim.stamp")


def population(root, gain_codes=(3, -5)):
    write_stamps(root)
    for number, code in enumerate(gain_codes, start=1):
        write_sample(root, "spread", "tt", number, gain_code=code)
    for number in range(3):
        write_sample(root, "trim", "tt", number)
    return ["--runs", str(root), "--out", str(root / "mismatch.rst"), "--spread", "tt=2", "--trim", "tt=2"]


def test_report_of_a_good_population(tmp_path):
    assert mismatch.main(population(tmp_path)) == 0
    text = (tmp_path / "mismatch.rst").read_text()
    assert "No run failed." in text
    assert "None of the 5 runs failed." in text
    assert "came within 27 codes of it (spread bench, tt sample 2, low rail)" in text
    assert "``make trim``" in text


def test_report_fails_on_a_rail_but_is_written(tmp_path):
    assert mismatch.main(population(tmp_path, gain_codes=(trim.GAIN_CODES[-1], 0))) == 1
    assert "tt sample 1: gain code on its rail" in (tmp_path / "mismatch.rst").read_text()


def test_report_fails_on_a_failed_run_and_lists_it(tmp_path):
    arguments = population(tmp_path)
    (tmp_path / "trim" / "spec" / "trim" / "tt_sample_2" / "command.log").write_text("Error: OUT = 3.2\n")
    assert mismatch.main(arguments) == 1
    assert "Error: OUT = 3.2" in (tmp_path / "mismatch.rst").read_text()


@pytest.mark.parametrize("plan", [["--spread", "tt"], ["--spread", "tt=x"], ["--spread", "tt=1"],
                                  ["--spread", "tt=2", "--spread", "tt=3"], ["--spread", "nowhere=2"]])
def test_report_refuses_a_garbled_plan(tmp_path, plan):
    assert mismatch.main(["--runs", str(tmp_path), "--out", str(tmp_path / "x.rst"), *plan, "--trim", "tt=2"]) == 2
    assert not (tmp_path / "x.rst").exists()
