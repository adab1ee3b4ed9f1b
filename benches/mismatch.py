"""Mismatch population report"""

import argparse
import datetime
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.crossings import table  # noqa: E402
from gatsen import measure, population, trim  # noqa: E402
from gatsen.spice import ERROR  # noqa: E402

LIMITS = ROOT / "signoff" / "gatsen.limits.toml"
WIDTH = 110
COVER_SIGMAS = 4
WINDOW_SIGMAS = 5
PARTS = ("trim", "spread_tt", "spread_corners")

SPREAD_FIGURES = ("vs_0c_v", "vp_0c_v", "vd_0c_v", "reference_0c_v", "vos_0c_mv", "vs_100c_v", "vp_100c_v",
                  "vd_100c_v", "reference_100c_v", "vos_100c_mv", "vp_m40c_v", "reference_m40c_v", "vp_125c_v",
                  "reference_125c_v", "gain_ideal", "fraction_ideal", "gain_code", "offset_code")
TRIM_FIGURES = ("gain_code", "offset_code", "err_max_c", "untrimmed_err_max_c", "vp_min_v", "vp_max_v",
                "reference_min_v", "reference_max_v", "out_min_v", "out_max_v")
BENCHES = {"spread": ("post.log", "run.log", SPREAD_FIGURES), "trim": ("command.log", "ngspice.log", TRIM_FIGURES)}
CODES = {"gain_code": trim.GAIN_CODES, "offset_code": trim.OFFSET_CODES}

# Block voltages of the spread bench: figure, label, unit scale
BLOCK_VOLTAGES = [("vs_0c_v", "VS at 0 C (V)"), ("vd_0c_v", "VD at 0 C (V)"), ("vos_0c_mv", "Vos at 0 C (mV)"),
                  ("vs_100c_v", "VS at 100 C (V)"), ("vd_100c_v", "VD at 100 C (V)"),
                  ("vos_100c_mv", "Vos at 100 C (mV)")]

# Window quantities: bench, figure, label, window kind
WINDOWED = [("spread", "vp_m40c_v", "VP at -40 C", "vp"), ("spread", "vp_125c_v", "VP at 125 C", "vp"),
            ("trim", "vp_min_v", "VP, lowest in the trim sweeps", "vp"),
            ("trim", "vp_max_v", "VP, highest in the trim sweeps", "vp"),
            ("spread", "reference_m40c_v", "reference resistor at -40 C", "reference"),
            ("spread", "reference_125c_v", "reference resistor at 125 C", "reference"),
            ("trim", "reference_min_v", "reference resistor, lowest in the trim sweeps", "reference"),
            ("trim", "reference_max_v", "reference resistor, highest in the trim sweeps", "reference"),
            ("trim", "out_min_v", "OUT, lowest in the trim sweeps", "out"),
            ("trim", "out_max_v", "OUT, highest in the trim sweeps", "out")]


class ReportError(ValueError):
    pass


@dataclass
class Sample:
    bench: str
    corner: str
    number: int
    figures: dict = field(default_factory=dict)
    reason: str = ""

    @property
    def name(self):
        return f"{self.corner} nominal" if self.number == 0 else f"{self.corner} sample {self.number}"


def last_error(folder, log_name):
    """The last line that ngspice flagged as an error in a run's log, as a clause."""
    log = folder / log_name
    if not log.is_file():
        return ""
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR.search(line)]
    return f"; {log_name}: {errors[-1]}" if errors else ""


def read_sample(folder, bench):
    """A run's figures, or the reason why it has none."""
    log_name, spice_log, required = BENCHES[bench]
    log = folder / log_name
    if not log.is_file():
        return {}, f"no {log_name}, so the run did not finish{last_error(folder, spice_log)}"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("Error")]
    if errors:
        return {}, errors[-1]
    try:
        figures = population.read_figures(log)
    except population.PopulationError as error:
        return {}, str(error)
    missing = [name for name in required if name not in figures]
    if missing:
        tail = f"; last line: {lines[-1]}" if lines else "; the log is empty"
        return {}, f"no figure {', '.join(missing)}{tail}{last_error(folder, spice_log)}"
    repeated = [name for name in required if len(figures[name]) != 1]
    if repeated:
        return {}, f"figure {', '.join(repeated)} printed more than once"
    values = {name: figures[name][0] for name in required}
    for name, codes in CODES.items():
        if name in values and values[name] not in codes:
            return {}, f"{name} {values[name]:g} lies outside {codes[0]}..{codes[-1]}"
    return values, ""


def collect(root, bench, plan, nominal=False):
    """Every planned sample of a bench, each read from its own folder under root; a missing one fails."""
    samples = []
    for corner, count in plan.items():
        for number in range(0 if nominal else 1, count + 1):
            sample = Sample(bench, corner, number)
            leaf = corner if number == 0 else f"{corner}_sample_{number}"
            folders = sorted(Path(root).glob(f"*/spec/{bench}/{leaf}"))
            if len(folders) == 1:
                sample.figures, sample.reason = read_sample(folders[0], bench)
            else:
                sample.reason = "no run folder" if not folders else f"run in {len(folders)} folders"
            samples.append(sample)
    return samples


def good(samples, corner):
    return [sample for sample in samples if sample.corner == corner and sample.number and not sample.reason]


def figure_spread(samples, corner, name):
    """Spread of one figure over a corner's good samples, or None where fewer than two are left."""
    values = [(sample.name, sample.figures[name]) for sample in good(samples, corner)]
    return population.spread(values) if len(values) >= 2 else None


def rail_margins(samples, corner, name):
    """Lowest and highest code of a corner's good samples, and their distances to the nearer rail."""
    result = figure_spread(samples, corner, name)
    if result is None:
        return None
    codes = CODES[name]
    return (int(result.low), result.low_where, int(result.low) - codes[0],
            int(result.high), result.high_where, codes[-1] - int(result.high))


def code_of(table, value):
    """A ratio as a fractional code, interpolated between a rising table's entries and carried on past its ends."""
    codes = sorted(table)
    values = [table[code] for code in codes]
    if len(codes) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ReportError("a ratio table must hold two or more entries that rise with the code")
    index = 1
    while index < len(codes) - 1 and values[index] < value:
        index += 1
    share = (value - values[index - 1]) / (values[index] - values[index - 1])
    return codes[index - 1] + share * (codes[index] - codes[index - 1])


def table_cover(result, table, sigmas=COVER_SIGMAS):
    """mean ± sigmas·sigma of a ratio, and the codes that the table leaves beyond each end of it."""
    low, high = result.covers(sigmas)
    return low, high, code_of(table, low) - min(table), max(table) - code_of(table, high)


def window_of(kind, vdd):
    return {"vp": (measure.VP_LOW_V, vdd - measure.VP_HEADROOM_V),
            "reference": (measure.REFERENCE_LOW_V, measure.REFERENCE_HIGH_V),
            "out": (measure.OUT_MARGIN_V, vdd - measure.OUT_MARGIN_V)}[kind]


def worst(samples, corner, name):
    """Largest value of a figure over a corner's good samples and the sample that gave it; the first of equals wins."""
    chosen = good(samples, corner)
    if not chosen:
        return None
    top = max(chosen, key=lambda sample: sample.figures[name])
    return top.figures[name], top.name


def read_stamp(path):
    """command, commit and date of one part of the population."""
    if not path.is_file():
        raise ReportError(f"{path.name} is missing, so its part can't be cited")
    entries = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(": ")
        entries[key.strip()] = value.strip()
    missing = [key for key in ("command", "commit", "date") if not entries.get(key)]
    if missing:
        raise ReportError(f"{path.name} gives no {', '.join(missing)}")
    return entries


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def wrap(text):
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False) + [""]


def number(value, digits=4):
    return "n/a" if value is None else f"{value:.{digits}g}"


def heading(text, underline="-"):
    return [text, underline * len(text), ""]


def report(root, spread_plan, trim_plan, ratios, when):
    """The text of doc/mismatch.rst and the list of what makes the run fail."""
    known = corners()
    unknown = [corner for corner in list(spread_plan) + list(trim_plan) if corner not in known]
    if unknown:
        raise ReportError(f"corners {', '.join(unknown)} are not in {LIMITS.name}")
    spread_samples = collect(root, "spread", spread_plan)
    trim_samples = collect(root, "trim", trim_plan, nominal=True)
    failed = [sample for sample in spread_samples + trim_samples if sample.reason]
    problems, notes, stamps = [], [], {}
    for part in PARTS:
        try:
            stamps[part] = read_stamp(Path(root) / f"{part}.stamp")
        except ReportError as error:
            problems.append(str(error))

    text = heading("Mismatch population", "=")
    text += wrap("The untrimmed line of a die is set by the sensing cell (the Q1 and Q2 area ratio, the divider and "
                 "VBE2), by the reference that biases it and by the op amp's input offset. The trim network must "
                 "reach the loop gain G and ladder fraction f that put OUT on 1.00 V + 10 mV/C at 0 and 100 C for "
                 f"every die, so each ratio table must cover mean ±{COVER_SIGMAS} sigma of the population at every "
                 f"corner. The operating-point windows that every bench checks must hold mean ±{WINDOW_SIGMAS} sigma.")
    text += wrap(f"This file is generated. ``make mismatch-report`` (``benches/mismatch.py``) wrote it on {when} from "
                 "the runs listed below. Every figure comes from ngspice simulations of the schematic, each analog "
                 "block as transistors netlisted from xschem, with the kit's mismatch models. signoff fixes the seeds: "
                 "sample k runs with the same ngspice seed at every corner, so the dice of slow_cold and fast_hot are "
                 "the first draws of tt under another process corner. The spread and trim benches hold different "
                 "circuits, so one seed gives their devices different draws, and the two benches are compared as "
                 "populations, not die by die.")

    summary_at = len(text)
    nearest, errors = {}, {}

    # How it was run
    text += heading("Runs")
    text += wrap("The spread bench (``benches/spread.sp``) ramps the supply from 0 V, joins the reference, the sensing "
                 "cell and the op amp as the sensor does, and closes the op amp's loop through a 1 Mohm rppd ladder "
                 "from VS to VP and a 1 Mohm rppd string from OUT, both at the design centres, with the output load. "
                 "It sweeps out from 25 C and reads VS, VD = VP - VS, the op amp's offset Vos = V(INN) - V(INP) and "
                 "the reference resistor's voltage. G and f then solve G·(VS + Vos + f·VD) = 1.00 V + 10 mV/C × T "
                 "at 0 and 100 C, and the codes are the nearest entries of ``gatsen/ratios.csv``. The trim network's "
                 "own resistor mismatch is not in this bench, because its ladder and string are measured around. The "
                 "trim bench samples hold it, since they trim the whole sensor as a tester does and then sweep "
                 "-40 to 125 C on a 5 C grid.")
    rows = []
    for part in PARTS:
        stamp = stamps.get(part)
        rows.append([f"``{stamp['command']}``", stamp["commit"], stamp["date"]] if stamp else
                    [f"{part}: no record", "none", "none"])
    text += table(["command", "commit", "started"], rows) + [""]
    text += wrap("``make mismatch`` runs all three parts with at most ``JOBS`` ngspice runs at once, then writes this "
                 "file. Its sample counts are make variables (``SPREAD_TT``, ``SPREAD_CORNER``, ``TRIM_SAMPLES``), "
                 "and the table gives those of the runs above. The trim part also runs each corner once without "
                 "mismatch (nominal).")
    text += table(["corner", "process", "VDD (V)", "res, cap, hbt", "spread dice", "trim dice"],
                  [[name, known[name]["process"], f"{known[name]['vdd']:.1f}", known[name]["res"],
                    str(spread_plan.get(name, 0)), str(trim_plan.get(name, 0))]
                   for name in known if name in spread_plan or name in trim_plan]) + [""]

    # Code spread
    text += heading("Code spread")
    text += wrap("The spread bench gives the ideal G and f of each die and the codes nearest to them. The trim bench "
                 "gives the codes that the trim procedure chose, with the trim network's mismatch included. Code 0 "
                 f"of the tables gives G = {ratios.gain[0]:.4f} and f = {ratios.fraction[0]:.4f}, the design centres "
                 "of ``xschem/gen_trim.py``.")
    rows = []
    quantities = [("spread", "gain_ideal", "G", 4), ("spread", "fraction_ideal", "f", 4),
                  ("spread", "gain_code", "gain code", 3), ("spread", "offset_code", "offset code", 3),
                  ("trim", "gain_code", "gain code", 3), ("trim", "offset_code", "offset code", 3)]
    for corner in known:
        for bench, name, label, digits in quantities:
            samples = spread_samples if bench == "spread" else trim_samples
            if corner not in (spread_plan if bench == "spread" else trim_plan):
                continue
            result = figure_spread(samples, corner, name)
            if result is None:
                problems.append(f"{bench} {name} at {corner}: fewer than two good samples")
                rows.append([corner, label, bench, "0", "n/a", "n/a", "n/a", "n/a"])
                continue
            rows.append([corner, label, bench, str(result.count), number(result.mean, digits),
                         number(result.sigma, 3), f"{number(result.low, digits)} ({result.low_where})",
                         f"{number(result.high, digits)} ({result.high_where})"])
    text += table(["corner", "quantity", "bench", "dice", "mean", "sigma", "min (die)", "max (die)"], rows) + [""]

    # Rails
    text += heading("Distance to the rails")
    text += wrap(f"The gain code runs from {trim.GAIN_CODES[0]} to {trim.GAIN_CODES[-1]} and the offset code from "
                 f"{trim.OFFSET_CODES[0]} to {trim.OFFSET_CODES[-1]}. The table gives the die nearest to each rail "
                 f"and mean ±{COVER_SIGMAS} sigma of the code.")
    rows = []
    for corner in known:
        for bench, samples, plan in (("spread", spread_samples, spread_plan), ("trim", trim_samples, trim_plan)):
            if corner not in plan:
                continue
            for name in CODES:
                margins = rail_margins(samples, corner, name)
                if margins is None:
                    continue
                low, low_where, to_low, high, high_where, to_high = margins
                cover = figure_spread(samples, corner, name).covers(COVER_SIGMAS)
                rows.append([corner, bench, name.replace("_", " "), f"{low} ({low_where})", str(to_low),
                             f"{high} ({high_where})", str(to_high), f"{cover[0]:.1f} to {cover[1]:.1f}"])
                for distance, where, rail in ((to_low, low_where, "low"), (to_high, high_where, "high")):
                    if name not in nearest or distance < nearest[name][0]:
                        nearest[name] = (distance, f"{bench} bench, {where}, {rail} rail")
                    if distance == 0:
                        problems.append(f"{bench} {where}: {name.replace('_', ' ')} on its rail")
    text += table(["corner", "bench", "code", "lowest (die)", "codes to the low rail", "highest (die)",
                   "codes to the high rail", f"mean ±{COVER_SIGMAS} sigma"], rows) + [""]

    # Table cover
    text += heading(f"Table cover at ±{COVER_SIGMAS} sigma")
    text += wrap(f"Mean ±{COVER_SIGMAS} sigma of the spread bench's ideal G and f against the range of each ratio "
                 "table. The spare codes are the table's steps left beyond each end of that range, interpolated between "
                 "entries; a negative number means that the range leaves the table.")
    rows = []
    for corner in spread_plan:
        for name, label, entries in (("gain_ideal", "G", ratios.gain), ("fraction_ideal", "f", ratios.fraction)):
            result = figure_spread(spread_samples, corner, name)
            if result is None:
                continue
            low, high, spare_low, spare_high = table_cover(result, entries)
            values = entries.values()
            rows.append([corner, label, number(low), number(high), number(min(values)), number(max(values)),
                         f"{spare_low:.1f}", f"{spare_high:.1f}"])
            if min(spare_low, spare_high) < 0:
                notes.append(f"mean ±{COVER_SIGMAS} sigma of {label} at {corner} leaves its table")
    text += table(["corner", "ratio", f"mean - {COVER_SIGMAS} sigma", f"mean + {COVER_SIGMAS} sigma", "table low",
                   "table high", "spare codes below", "spare codes above"], rows) + [""]

    # Trimmed error
    text += heading("Error after trim")
    text += wrap("The trim bench's largest error over -40 to 125 C after the two-point trim, and at code 0/0 without "
                 "trim. The specification's limit after trim is 2.5 C.")
    rows = []
    for corner in trim_plan:
        nominal = next((sample for sample in trim_samples if sample.corner == corner and sample.number == 0), None)
        trimmed, untrimmed = worst(trim_samples, corner, "err_max_c"), worst(trim_samples, corner, "untrimmed_err_max_c")
        result = figure_spread(trim_samples, corner, "err_max_c")
        if trimmed is None:
            rows.append([corner, "0", "n/a", "n/a", "n/a", "n/a"])
            continue
        rows.append([corner, str(len(good(trim_samples, corner))), f"{trimmed[0]:.3f} ({trimmed[1]})",
                     number(result.mean if result else None), f"{untrimmed[0]:.2f} ({untrimmed[1]})",
                     f"{nominal.figures['err_max_c']:.3f}" if nominal and not nominal.reason else "failed"])
        for key, pick in (("trimmed", trimmed), ("untrimmed", untrimmed)):
            if key not in errors or pick[0] > errors[key][0]:
                errors[key] = pick
        if trimmed[0] > 2.5:
            notes.append(f"{trimmed[1]} misses the 2.5 C limit after trim with {trimmed[0]:.3f} C")
    text += table(["corner", "dice", "worst after trim, C (die)", "mean after trim, C", "worst untrimmed, C (die)",
                   "nominal after trim, C"], rows) + [""]

    # Windows
    text += heading("Operating-point windows")
    text += wrap(f"The windows are those of ``gatsen/measure.py`` at the corner's VDD. Mean ±{WINDOW_SIGMAS} sigma of "
                 "each quantity must lie inside its window.")
    rows = []
    for corner in known:
        vdd = float(known[corner]["vdd"])
        for bench, name, label, kind in WINDOWED:
            samples, plan = (spread_samples, spread_plan) if bench == "spread" else (trim_samples, trim_plan)
            if corner not in plan:
                continue
            result = figure_spread(samples, corner, name)
            if result is None:
                continue
            low, high = result.covers(WINDOW_SIGMAS)
            floor, ceiling = window_of(kind, vdd)
            inside = floor <= low and high <= ceiling
            rows.append([corner, label, bench, f"{number(result.low)} ({result.low_where})",
                         f"{number(result.high)} ({result.high_where})", number(low), number(high),
                         f"{floor:.3g} to {ceiling:.3g}", "inside" if inside else "outside"])
            if not inside:
                notes.append(f"mean ±{WINDOW_SIGMAS} sigma of {label} at {corner} leaves its window")
    text += table(["corner", "quantity (V)", "bench", "min (die)", "max (die)", f"mean - {WINDOW_SIGMAS} sigma",
                   f"mean + {WINDOW_SIGMAS} sigma", "window", "verdict"], rows) + [""]

    # Block voltages
    text += heading("Block voltages")
    text += wrap("Spread of the spread bench's block voltages, for the model and for a change of the design centres.")
    rows = []
    for corner in spread_plan:
        for name, label in BLOCK_VOLTAGES:
            result = figure_spread(spread_samples, corner, name)
            if result is not None:
                rows.append([corner, label, number(result.mean, 5), number(result.sigma, 3)])
    text += table(["corner", "quantity", "mean", "sigma"], rows) + [""]

    # Failures
    text += heading("Failed runs and findings")
    if failed:
        text += wrap("Every failed run is listed and left out of the figures above.")
        text += table(["bench", "run", "reason"], [[sample.bench, sample.name, sample.reason] for sample in failed])
        text += [""]
    else:
        text += wrap("No run failed.")
    text += [f"- {item}" for item in problems + notes]
    if not problems and not notes:
        text += wrap(f"No code reached a rail, mean ±{COVER_SIGMAS} sigma of G and f lies inside both tables, and every "
                     f"window holds mean ±{WINDOW_SIGMAS} sigma.")
    # Summary
    summary = heading("Summary")
    for name, (distance, where) in nearest.items():
        summary += [f"- The die nearest to a rail of the {name.replace('_', ' ')} came within {distance} codes of it "
                    f"({where})."]
    cover = [note for note in notes if "table" in note]
    summary += [f"- Mean ±{COVER_SIGMAS} sigma of G and f lies inside both tables at every corner." if not cover else
                f"- {'; '.join(cover).capitalize()}."]
    if errors:
        summary += [f"- The worst error after trim is {errors['trimmed'][0]:.3f} C ({errors['trimmed'][1]}), and the "
                    f"worst without trim {errors['untrimmed'][0]:.2f} C ({errors['untrimmed'][1]})."]
    windows = [note for note in notes if "window" in note]
    summary += [f"- Every window holds mean ±{WINDOW_SIGMAS} sigma." if not windows else
                f"- {'; '.join(windows).capitalize()}."]
    runs = len(spread_samples) + len(trim_samples)
    summary += [f"- {len(failed)} of {runs} runs failed." if failed else f"- None of the {runs} runs failed.", ""]
    text[summary_at:summary_at] = summary
    failures = [f"{sample.bench} {sample.name}: {sample.reason}" for sample in failed]
    return "\n".join(text).rstrip() + "\n", failures + problems


def plan_of(entries):
    """CORNER=COUNT entries as a dict."""
    plan = {}
    for entry in entries or []:
        corner, _, count = entry.partition("=")
        if not corner or not count.isdigit() or int(count) < 2 or corner in plan:
            raise ReportError(f"'{entry}' is not CORNER=COUNT with a count of 2 or more, once a corner")
        plan[corner] = int(count)
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder that holds the parts' --out folders and stamps")
    parser.add_argument("--out", required=True)
    parser.add_argument("--spread", action="append", help="CORNER=COUNT")
    parser.add_argument("--trim", action="append", help="CORNER=COUNT")
    arguments = parser.parse_args(argv)
    try:
        spread_plan, trim_plan = plan_of(arguments.spread), plan_of(arguments.trim)
        if not spread_plan or not trim_plan:
            raise ReportError("both --spread and --trim need at least one corner")
        when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        print(f"mismatch: reading runs under {arguments.runs}")
        text, problems = report(arguments.runs, spread_plan, trim_plan, trim.Ratios.load(), when)
    except (ReportError, population.PopulationError, trim.TrimError, OSError) as error:
        print(f"mismatch: {error}")
        return 2
    Path(arguments.out).write_text(text)
    print(f"mismatch: wrote {arguments.out}")
    for problem in problems:
        print(f"mismatch: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
