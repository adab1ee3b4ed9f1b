"""Crossing report tests"""

from pathlib import Path

from benches.crossings import parse, report

CASE = Path(__file__).parent / "cases" / "crossings_sim.log"
BENCHES = ["trim", "supply", "psrr"]
CORNERS = ["sf_3v0_125c", "fs_3v6_m40c"]


def test_figures_rows_and_failures():
    figures, rows, failures = parse(CASE.read_text().splitlines(), BENCHES, CORNERS)
    print(figures, rows, failures)
    assert ("trim", "sf_3v0_125c", "err_max_c", "1.0989") in figures
    assert ("supply", "sf_3v0_125c", "shift_mv", "0.11204..0.15022") in figures
    assert len(figures) == 6
    assert len(rows) == 3
    assert len(failures) == 2
    assert failures[0].startswith("psrr at fs_3v6_m40c: ngspice")
    assert failures[1].startswith("psrr_stretch, not measured")


def test_report_lists_every_failure():
    text, failures = report("signoff sim build/crossings.toml trim supply psrr", 1, CASE.read_text().splitlines(),
                            BENCHES, CORNERS)
    assert "which exited with status 1" in " ".join(text.split())
    failures_section = text.split("Failures\n--------")[1]
    assert failures_section.count("Timestep too small") == 2
    for name in CORNERS:
        assert f"   * - {name}" in text


def test_empty_output_is_no_pass():
    text, failures = report("signoff sim build/crossings.toml trim", 1, [], ["trim"], ["sf_3v0_125c"])
    assert "No bench printed a figure." in text
    assert "No run failed" not in text
    assert failures == ["signoff sim exited with status 1; its output is in build/crossings.log"]
