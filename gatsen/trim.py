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
CODES = range(-32, 32)
RATIO_TABLE = Path(__file__).with_name("ratios.csv")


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
        gain, fraction = {}, {}
        with open(path, newline="") as handle:
            for row in csv.DictReader(line for line in handle if not line.startswith("#")):
                code = int(row["code"])
                gain[code] = float(row["gain"])
                fraction[code] = float(row["fraction"])
        missing = [code for code in CODES if code not in gain]
        if missing:
            raise TrimError(f"ratio table {path} lacks codes {missing}")
        return cls(gain, fraction)


@dataclass
class PointFit:
    temperature_c: float
    base_v: float
    span_v: float
    residual_mv: float
    dof: int
    readings: list = field(default_factory=list)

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
            lines.append(f"fit at {point.temperature_c:g} C: VS+Vos {point.base_v:.5f} V, VD {point.span_v:.5f} V, "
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
    for name in ("gain_code", "offset_code"):
        code = getattr(reading, name)
        if code is None or int(code) != code or int(code) not in CODES:
            raise TrimError(f"reading {reading}: {name} {code} is out of range -32..31")
    if int(reading.gain_code) not in ratios.gain or int(reading.offset_code) not in ratios.fraction:
        raise TrimError(f"reading {reading}: no ratio for its codes")


def fit_point(temperature_c, readings, ratios):
    """Least-squares VS+Vos and VD at one temperature from readings at several codes."""
    if len(readings) < 3:
        raise TrimError(f"{temperature_c:g} C: {len(readings)} readings, at least 3 are needed")
    gains = {reading.gain_code for reading in readings}
    offsets = {reading.offset_code for reading in readings}
    if len(gains) < 2 or len(offsets) < 2:
        raise TrimError(f"{temperature_c:g} C: readings cover {len(gains)} gain and {len(offsets)} offset codes, "
                        "at least 2 of each are needed")

    # Fit OUT = G_g * base + G_g * f_o * span
    matrix = np.array([[ratios.gain[r.gain_code], ratios.gain[r.gain_code] * ratios.fraction[r.offset_code]]
                       for r in readings])
    measured = np.array([r.out_v for r in readings])
    rank = np.linalg.matrix_rank(matrix, tol=1e-9 * np.abs(matrix).max())
    if rank < 2:
        raise TrimError(f"{temperature_c:g} C: the readings have rank {rank}, 2 is needed")
    solution, _, _, _ = np.linalg.lstsq(matrix, measured, rcond=None)
    residual = measured - matrix @ solution
    dof = len(readings) - 2
    rms = math.sqrt(float(residual @ residual) / dof) * 1e3 if dof else 0.0
    return PointFit(temperature_c, float(solution[0]), float(solution[1]), rms, dof, list(readings))


def target_v(temperature_c):
    return INTERCEPT_V + SLOPE_V_PER_C * temperature_c


def choose_codes(points, ratios):
    """Codes that minimise the larger error at the trim temperatures; ties go to the smaller codes."""
    gains = np.array([ratios.gain[code] for code in CODES])
    fractions = np.array([ratios.fraction[code] for code in CODES])
    worst = np.zeros((len(gains), len(fractions)))
    for point in points:
        out = gains[:, None] * (point.base_v + fractions[None, :] * point.span_v)
        worst = np.maximum(worst, np.abs(out - target_v(point.temperature_c)) / SLOPE_V_PER_C)
    index = np.unravel_index(np.argmin(worst), worst.shape)
    return CODES[index[0]], CODES[index[1]]


def check_residual(points, ratios, reading):
    """Error at a third temperature that the two-point line through the fits cannot remove, in C."""
    low, high = sorted(points, key=lambda point: point.temperature_c)
    share = (reading.temperature_c - low.temperature_c) / (high.temperature_c - low.temperature_c)
    base = low.base_v + share * (high.base_v - low.base_v)
    span = low.span_v + share * (high.span_v - low.span_v)
    gain = ratios.gain[reading.gain_code]
    fraction = ratios.fraction[reading.offset_code]
    line = gain * (base + fraction * span)
    slope = gain * ((high.base_v - low.base_v) + fraction * (high.span_v - low.span_v)) / (
        high.temperature_c - low.temperature_c)
    if slope <= 0:
        raise TrimError(f"the fitted line falls with temperature ({slope * 1e3:.3f} mV/C)")
    return CheckResult(reading.temperature_c, reading.gain_code, reading.offset_code, (reading.out_v - line) / slope)


def trim(readings, trim_temperatures, ratios):
    """Run the two-point trim on trial readings; readings at other temperatures are checks."""
    temperatures = [float(value) for value in trim_temperatures]
    if len(temperatures) != 2:
        raise TrimError(f"{len(temperatures)} trim temperatures given, 2 are needed")
    if temperatures[0] == temperatures[1]:
        raise TrimError(f"trim temperature {temperatures[0]:g} C given twice")
    for value in temperatures:
        if not math.isfinite(value):
            raise TrimError(f"trim temperature {value} is not finite")
    for reading in readings:
        _validate(reading, ratios)

    # Pair the trial codes
    sets = [{(r.gain_code, r.offset_code) for r in readings if r.temperature_c == t} for t in temperatures]
    for here, there, temperature in ((sets[0], sets[1], temperatures[1]), (sets[1], sets[0], temperatures[0])):
        for gain_code, offset_code in sorted(here - there):
            raise TrimError(f"{temperature:g} C: the reading at codes {gain_code}/{offset_code} is missing")

    # Fit each trim temperature
    points = []
    for temperature in temperatures:
        chosen = [r for r in readings if r.temperature_c == temperature]
        points.append(fit_point(temperature, chosen, ratios))

    # Pick the codes and check them
    gain_code, offset_code = choose_codes(points, ratios)
    errors = [(point.out(ratios, gain_code, offset_code) - target_v(point.temperature_c)) / SLOPE_V_PER_C
              for point in points]
    dof = sum(point.dof for point in points)
    squares = sum(point.residual_mv ** 2 * point.dof for point in points)
    residual = math.sqrt(squares / dof) if dof else 0.0
    checks = [check_residual(points, ratios, r) for r in readings if r.temperature_c not in temperatures]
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
    parser.add_argument("--ratios", default=str(RATIO_TABLE), help="ratio table CSV (code, gain, fraction)")
    args = parser.parse_args(argv)
    try:
        result = trim(read_csv(args.readings), args.at, Ratios.load(args.ratios))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
