"""Two-point trim procedure"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

INTERCEPT_V = 1.00
SLOPE_V_PER_C = 0.010
GAIN_CODES = range(-32, 32)     # GAIN5..GAIN0, two's complement
OFFSET_CODES = range(-64, 64)   # OFS6..OFS0, two's complement
TOLERANCE_C = 2.0               # a reading this close to a trim temperature belongs to that insertion
RATIO_TABLE = Path(__file__).with_name("ratios.csv")
TABLES = {"gain": GAIN_CODES, "fraction": OFFSET_CODES}


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    temperature_c: float
    gain_code: int
    offset_code: int
    out_v: float


@dataclass
class Ratios:
    gain: dict
    fraction: dict

    @classmethod
    def load(cls, path=RATIO_TABLE):
        """Read a table of rows table,code,value: G_g in the rows 'gain', f_o in the rows 'fraction'."""
        tables = {name: {} for name in TABLES}
        with open(path, newline="") as handle:
            rows = csv.DictReader(line for line in handle if not line.startswith("#"))
            for number, row in enumerate(rows, start=2):
                try:
                    table, code, value = row["table"], int(row["code"]), float(row["value"])
                except (KeyError, TypeError, ValueError) as error:
                    raise TrimError(f"ratio table {path} row {number}: {error}") from error
                if table not in tables:
                    raise TrimError(f"ratio table {path} row {number}: unknown table {table!r}")
                if code in tables[table]:
                    raise TrimError(f"ratio table {path}: {table} code {code} given twice")
                tables[table][code] = value
        for name, codes in TABLES.items():
            missing = [code for code in codes if code not in tables[name]]
            if missing:
                raise TrimError(f"ratio table {path} lacks {name} codes {missing}")
        return cls(tables["gain"], tables["fraction"])


@dataclass
class PointFit:
    """VS+Vos and VD at one insertion's mean temperature."""
    temperature_c: float
    base_v: float
    span_v: float
    residual_mv: float
    dof: int
    readings: list = field(default_factory=list)
    set_c: float = None

    def out(self, ratios, gain_code, offset_code):
        return ratios.gain[gain_code] * (self.base_v + ratios.fraction[offset_code] * self.span_v)


@dataclass
class CheckResult:
    temperature_c: float
    gain_code: int
    offset_code: int
    residual_c: float


@dataclass
class TrimResult:
    gain_code: int
    offset_code: int
    points: list
    predicted_error_c: list
    residual_mv: float
    dof: int
    checks: list

    def report(self):
        lines = [f"gain_code = {self.gain_code}", f"offset_code = {self.offset_code}"]
        for point, error in zip(self.points, self.predicted_error_c):
            temperatures = [r.temperature_c for r in point.readings]
            lines.append(f"insertion at {point.set_c:g} C: {len(point.readings)} readings from {min(temperatures):g} "
                         f"to {max(temperatures):g} C")
            lines.append(f"fit at {point.temperature_c:.3f} C: VS+Vos {point.base_v:.5f} V, VD {point.span_v:.5f} V, "
                         f"residual {point.residual_mv:.3f} mV with {point.dof} dof, predicted error {error:+.3f} C")
        lines.append(f"fit_residual_mv = {self.residual_mv:.4f}")
        lines.append(f"fit_dof = {self.dof}")
        for check in self.checks:
            lines.append(f"check at {check.temperature_c:g} C, codes {check.gain_code}/{check.offset_code}: "
                         f"{check.residual_c:+.3f} C")
        return "\n".join(lines)


def _validate(reading, ratios):
    for name in ("temperature_c", "out_v"):
        value = getattr(reading, name)
        if value is None or not math.isfinite(value):
            raise TrimError(f"reading {reading}: {name} is missing or not finite")
    for name, codes in (("gain_code", GAIN_CODES), ("offset_code", OFFSET_CODES)):
        code = getattr(reading, name)
        if code is None or int(code) != code or int(code) not in codes:
            raise TrimError(f"reading {reading}: {name} {code} is out of range {codes[0]}..{codes[-1]}")
    if int(reading.gain_code) not in ratios.gain or int(reading.offset_code) not in ratios.fraction:
        raise TrimError(f"reading {reading}: no ratio for its codes")


def _check_repeats(set_c, readings):
    """A code pair read twice in one insertion is an error: the tester logged a slot twice or the wrong codes."""
    seen = {}
    for reading in readings:
        pair = (reading.gain_code, reading.offset_code)
        if pair in seen:
            raise TrimError(f"{set_c:g} C: codes {pair[0]}/{pair[1]} are read twice in one insertion, "
                            f"{seen[pair]} and {reading}")
        seen[pair] = reading


def _check_insertion(set_c, readings, ratios):
    """What one insertion must hold: 3 readings over 2 gain and 2 offset codes, of rank 2."""
    if len(readings) < 3:
        raise TrimError(f"{set_c:g} C: {len(readings)} readings, at least 3 are needed")
    gains = {reading.gain_code for reading in readings}
    offsets = {reading.offset_code for reading in readings}
    if len(gains) < 2 or len(offsets) < 2:
        raise TrimError(f"{set_c:g} C: readings cover {len(gains)} gain and {len(offsets)} offset codes, "
                        "at least 2 of each are needed")
    matrix = np.array([[ratios.gain[r.gain_code], ratios.gain[r.gain_code] * ratios.fraction[r.offset_code]]
                       for r in readings])
    rank = np.linalg.matrix_rank(matrix, tol=1e-9 * np.abs(matrix).max())
    if rank < 2:
        raise TrimError(f"{set_c:g} C: the readings have rank {rank}, 2 is needed")


def fit_insertions(insertions, ratios):
    """Least-squares VS+Vos and VD at both insertions from readings at several codes and their own temperatures.

    A reading is taken at the chuck's temperature, which lies up to a degree or so off the set point. The fit
    puts VS+Vos and VD on straight lines through the two insertions' mean temperatures, the lines that the
    trim assumes between the insertions anyway:
        OUT = G_g * ((1 - w) (B_a + f_o S_a) + w (B_b + f_o S_b)),  w = (T - T_a) / (T_b - T_a)
    so each reading's offset from its insertion's mean moves it along the line that the two insertions set,
    with no slope assumed. Within an insertion w is within about 1 % of 0 or 1; with every reading at the
    mean the fit is two separate fits, one an insertion.
    """
    (set_a, readings_a), (set_b, readings_b) = insertions
    mean_a = sum(r.temperature_c for r in readings_a) / len(readings_a)
    mean_b = sum(r.temperature_c for r in readings_b) / len(readings_b)
    rows = []
    readings = readings_a + readings_b
    for r in readings:
        gain, fraction = ratios.gain[r.gain_code], ratios.fraction[r.offset_code]
        w = (r.temperature_c - mean_a) / (mean_b - mean_a)
        rows.append([gain * (1 - w), gain * fraction * (1 - w), gain * w, gain * fraction * w])
    matrix = np.array(rows)
    measured = np.array([r.out_v for r in readings])
    rank = np.linalg.matrix_rank(matrix, tol=1e-9 * np.abs(matrix).max())
    if rank < 4:
        raise TrimError(f"the readings of both insertions have rank {rank}, 4 is needed")
    solution, _, _, _ = np.linalg.lstsq(matrix, measured, rcond=None)
    residual = measured - matrix @ solution

    points = []
    for index, (set_c, chosen, mean, part) in enumerate(((set_a, readings_a, mean_a, residual[:len(readings_a)]),
                                                        (set_b, readings_b, mean_b, residual[len(readings_a):]))):
        dof = len(chosen) - 2
        rms = math.sqrt(float(part @ part) / dof) * 1e3 if dof else 0.0
        points.append(PointFit(mean, float(solution[2 * index]), float(solution[2 * index + 1]), rms, dof,
                               list(chosen), set_c))
    return points


def target_v(temperature_c):
    return INTERCEPT_V + SLOPE_V_PER_C * temperature_c


def line_at(points, temperature_c):
    """VS+Vos and VD at a temperature, on the straight lines through the two fits."""
    low, high = sorted(points, key=lambda point: point.temperature_c)
    share = (temperature_c - low.temperature_c) / (high.temperature_c - low.temperature_c)
    return (low.base_v + share * (high.base_v - low.base_v), low.span_v + share * (high.span_v - low.span_v))


def choose_codes(points, ratios):
    """Codes that minimise the largest error at the trim readings' own temperatures, each against the target
    line at its temperature; ties go to the smaller codes."""
    gains = np.array([ratios.gain[code] for code in GAIN_CODES])
    fractions = np.array([ratios.fraction[code] for code in OFFSET_CODES])
    worst = np.zeros((len(gains), len(fractions)))
    temperatures = sorted({r.temperature_c for point in points for r in point.readings})
    for temperature in temperatures:
        base, span = line_at(points, temperature)
        out = gains[:, None] * (base + fractions[None, :] * span)
        worst = np.maximum(worst, np.abs(out - target_v(temperature)) / SLOPE_V_PER_C)
    index = np.unravel_index(np.argmin(worst), worst.shape)
    return GAIN_CODES[index[0]], OFFSET_CODES[index[1]]


def predicted_error(points, ratios, point, gain_code, offset_code):
    """The largest error, signed, at the temperatures of one insertion's readings, in C."""
    errors = []
    for reading in point.readings:
        base, span = line_at(points, reading.temperature_c)
        out = ratios.gain[gain_code] * (base + ratios.fraction[offset_code] * span)
        errors.append((out - target_v(reading.temperature_c)) / SLOPE_V_PER_C)
    return max(errors, key=abs)


def check_residual(points, ratios, reading):
    """Error at a third temperature that the two-point line through the fits cannot remove, in C."""
    low, high = sorted(points, key=lambda point: point.temperature_c)
    base, span = line_at(points, reading.temperature_c)
    gain = ratios.gain[reading.gain_code]
    fraction = ratios.fraction[reading.offset_code]
    line = gain * (base + fraction * span)
    slope = gain * ((high.base_v - low.base_v) + fraction * (high.span_v - low.span_v)) / (
        high.temperature_c - low.temperature_c)
    if slope <= 0:
        raise TrimError(f"the fitted line falls with temperature ({slope * 1e3:.3f} mV/C)")
    return CheckResult(reading.temperature_c, reading.gain_code, reading.offset_code, (reading.out_v - line) / slope)


def trim(readings, trim_temperatures, ratios, tolerance_c=TOLERANCE_C):
    """Run the two-point trim on trial readings.

    A reading within tolerance_c of a trim temperature belongs to that insertion; any other reading is a check.
    """
    temperatures = [float(value) for value in trim_temperatures]
    if len(temperatures) != 2:
        raise TrimError(f"{len(temperatures)} trim temperatures given, 2 are needed")
    if temperatures[0] == temperatures[1]:
        raise TrimError(f"trim temperature {temperatures[0]:g} C given twice")
    for value in temperatures:
        if not math.isfinite(value):
            raise TrimError(f"trim temperature {value} is not finite")
    if not (math.isfinite(tolerance_c) and tolerance_c > 0):
        raise TrimError(f"tolerance {tolerance_c} C is not a positive number")
    if abs(temperatures[1] - temperatures[0]) <= 2 * tolerance_c:
        raise TrimError(f"trim temperatures {temperatures[0]:g} C and {temperatures[1]:g} C lie within twice the "
                        f"tolerance ({tolerance_c:g} C) of each other")
    for reading in readings:
        _validate(reading, ratios)

    # Group the readings by insertion
    groups = [[r for r in readings if abs(r.temperature_c - t) <= tolerance_c] for t in temperatures]
    for temperature, group in zip(temperatures, groups):
        if not group:
            raise TrimError(f"{temperature:g} C: no reading within {tolerance_c:g} C")
        _check_repeats(temperature, group)

    # Pair the trial codes
    sets = [{(r.gain_code, r.offset_code) for r in group} for group in groups]
    for here, there, temperature in ((sets[0], sets[1], temperatures[1]), (sets[1], sets[0], temperatures[0])):
        for gain_code, offset_code in sorted(here - there):
            raise TrimError(f"{temperature:g} C: the reading at codes {gain_code}/{offset_code} is missing")

    # Fit both insertions
    for temperature, group in zip(temperatures, groups):
        _check_insertion(temperature, group, ratios)
    points = fit_insertions(list(zip(temperatures, groups)), ratios)

    # Pick the codes and check them
    gain_code, offset_code = choose_codes(points, ratios)
    errors = [predicted_error(points, ratios, point, gain_code, offset_code) for point in points]
    dof = sum(point.dof for point in points)
    squares = sum(point.residual_mv ** 2 * point.dof for point in points)
    residual = math.sqrt(squares / dof) if dof else 0.0
    inside = {id(r) for group in groups for r in group}
    checks = [check_residual(points, ratios, r) for r in readings if id(r) not in inside]
    return TrimResult(gain_code, offset_code, points, errors, residual, dof, checks)


def read_csv(path):
    readings = []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                readings.append(Reading(float(row["temperature_c"]), int(row["gain_code"]),
                                        int(row["offset_code"]), float(row["out_v"])))
            except (KeyError, TypeError, ValueError) as error:
                raise TrimError(f"{path} line {number}: {error}") from error
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gatsen two-point trim")
    parser.add_argument("readings", help="CSV with temperature_c, gain_code, offset_code, out_v")
    parser.add_argument("--at", type=float, action="append", required=True, help="a trim temperature in C (twice)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_C,
                        help=f"largest distance in C of a reading from its trim temperature (default {TOLERANCE_C:g})")
    parser.add_argument("--ratios", default=str(RATIO_TABLE), help="ratio table CSV (table, code, value)")
    args = parser.parse_args(argv)
    try:
        result = trim(read_csv(args.readings), args.at, Ratios.load(args.ratios), args.tolerance)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
