"""Crossing runs"""

import argparse
import datetime
import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "build" / "crossings.toml"
LOG = ROOT / "build" / "crossings.log"
OUT = "build/signoff/crossings"
REPORT = ROOT / "doc" / "crossings.rst"
BENCHES = ["trim", "noise", "supply", "loop", "psrr", "startup"]

# Crossings of the ranges that tt, slow_cold and fast_hot do not name; the skewed processes take typical passives
CROSSINGS = [
    ("sf_3v0_m40c", "sf", 3.0, -40, "typ", 1.2),
    ("sf_3v0_125c", "sf", 3.0, 125, "typ", 1.2),
    ("sf_3v6_m40c", "sf", 3.6, -40, "typ", 1.2),
    ("sf_3v6_125c", "sf", 3.6, 125, "typ", 1.2),
    ("fs_3v0_m40c", "fs", 3.0, -40, "typ", 1.2),
    ("fs_3v0_125c", "fs", 3.0, 125, "typ", 1.2),
    ("fs_3v6_m40c", "fs", 3.6, -40, "typ", 1.2),
    ("fs_3v6_125c", "fs", 3.6, 125, "typ", 1.2),
    ("ss_3v6_125c", "ss", 3.6, 125, "wcs", 1.08),
    ("ff_3v0_m40c", "ff", 3.0, -40, "bcs", 1.32),
]
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def configuration():
    """The sign-off configuration with the crossings added as corners."""
    lines = ['# Written by benches/crossings.py for make crossings', 'include = "signoff/gatsen.toml"', ""]
    for name, process, vdd, temperature, passives, vddd in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temperature}",
                  f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"', f"params = {{vddd = {vddd}}}", ""]
    return "\n".join(lines)


def parse(lines, benches, corners):
    """Figures, row verdicts and failures from signoff sim's output."""
    figures, rows, failures = [], [], []
    for line in lines:
        match = FIGURES.match(line)
        if match and match.group(1) in benches and match.group(2) in corners:
            bench, corner, text = match.groups()
            parts = [FIGURE.match(part) for part in text.split(", ")]
            if all(parts):
                figures += [(bench, corner, part.group(1), part.group(2)) for part in parts]
            else:
                failures.append(f"{bench} at {corner}: {text}")
        elif line.startswith("row "):
            rows.append(line[4:])
            if ", met" not in line:
                failures.append(line[4:])
    return figures, rows, failures


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def report(command, status, lines, benches, corners):
    figures, rows, failures = parse(lines, benches, corners)
    if status and not failures:
        failures.append(f"signoff sim exited with status {status}; its output is in build/crossings.log")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    source = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    chosen = [crossing for crossing in CROSSINGS if crossing[0] in corners]
    text = ["Crossings", "=========", ""]
    text += textwrap.wrap("The sign-off corners are tt, slow_cold and fast_hot. The runs below put benches once at "
                          "the crossings of the ranges that those corners do not name. They are not part of CI, and "
                          "their rows are judged against the same limits.", 110)
    text += [""] + textwrap.wrap(f"This file is generated. ``make crossings`` (``benches/crossings.py``) wrote it on "
                                 f"{when} from {source}, by running ``{command}``, which exited with status {status}. "
                                 "Only the benches and crossings named below were run.", 110, break_on_hyphens=False)
    text += ["", "Corners", "-------", ""]
    text += table(["crossing", "process", "VDD (V)", "temperature (C)", "res, cap, hbt", "VDDD (V)"],
                  [[name, process, f"{vdd:.1f}", str(temperature), passives, f"{vddd:.2f}"]
                   for name, process, vdd, temperature, passives, vddd in chosen])
    text += ["", f"Benches run: {', '.join(benches)}.", "", "Figures", "-------", ""]
    if figures:
        text += ["Where a bench prints a figure more than once, the range of its values is given.", ""]
        text += table(["bench", "crossing", "figure", "value"], [list(figure) for figure in figures])
    else:
        text += ["No bench printed a figure."]
    text += ["", "Rows", "----", ""]
    text += [f"- {row}" for row in rows] if rows else ["signoff judged no row."]
    text += ["", "Failures", "--------", ""]
    text += [f"- {failure}" for failure in failures] if failures else ["No run failed and every row was met."]
    return "\n".join(text) + "\n", failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(crossing[0] for crossing in CROSSINGS))
    parser.add_argument("--jobs", default="2")
    parser.add_argument("--report", default=str(REPORT.relative_to(ROOT)))
    arguments = parser.parse_args()
    benches = [bench for bench in arguments.benches.split(",") if bench]
    corners = [corner for corner in arguments.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in {crossing[0] for crossing in CROSSINGS}]
    unknown += [bench for bench in benches if bench not in BENCHES]
    if unknown or not benches or not corners:
        print(f"crossings: unknown or missing names {unknown}; benches {BENCHES}, crossings {[c[0] for c in CROSSINGS]}")
        return 2

    # Write the configuration and check it
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(configuration())
    print(f"crossings: wrote {CONFIG.relative_to(ROOT)}")
    subprocess.run(["signoff", "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT, check=True)

    # Run the benches, echoing signoff's lines as they come
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", ",".join(corners), "--samples",
               "0", "-j", arguments.jobs, "--out", OUT]
    print("crossings: " + " ".join(command))
    lines = []
    with open(LOG, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            print(line, end="")
            log.write(line)
            lines.append(line.rstrip("\n"))
        status = process.wait()

    # Write the table of figures and failures
    text, failures = report(" ".join(command), status, lines, benches, corners)
    (ROOT / arguments.report).write_text(text)
    print(f"crossings: wrote {arguments.report} with {len(failures)} failures")
    return status


if __name__ == "__main__":
    sys.exit(main())
