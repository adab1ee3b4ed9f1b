"""Bench run time tests"""

import os

import pytest

from benches.minutes import MinutesError, created, read_runs, summary


def make_run(spec, bench, run, log, seconds):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cd . && true\n")
    path = folder / log
    path.write_text("done\n")
    start = created(path)
    os.utime(path, (start + seconds, start + seconds))


def test_minutes_of_known_runs(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "trim", "tt", "command.log", 120)
    make_run(spec, "trim", "fast_hot", "command.log", 240)
    make_run(spec, "noise", "tt", "run.log", 60)
    rows = summary(read_runs(tmp_path))
    print(rows)
    assert [row[0] for row in rows] == ["trim", "noise"]
    bench, count, total, longest, where = rows[0]
    assert count == 2
    assert total == pytest.approx(6.0, abs=0.05)
    assert longest == pytest.approx(4.0, abs=0.05)
    assert where == "fast_hot"
    assert rows[1][1:4] == pytest.approx((1, 1.0, 1.0), abs=0.05)


def test_longest_run_in_either_order():
    for runs in ([("loop", "tt", 30.0), ("loop", "fast_hot", 90.0)], [("loop", "fast_hot", 90.0), ("loop", "tt", 30.0)]):
        print(runs)
        assert summary(runs) == [("loop", 2, 2.0, 1.5, "fast_hot")]


def test_missing_runs_fail(tmp_path):
    with pytest.raises(MinutesError):
        read_runs(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(MinutesError):
        read_runs(tmp_path)
    folder = tmp_path / "spec" / "supply" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd . && true\n")
    with pytest.raises(MinutesError):
        read_runs(tmp_path)
