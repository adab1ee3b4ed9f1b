"""Mismatch population figures"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class PopulationError(ValueError):
    pass


@dataclass
class Spread:
    count: int
    mean: float
    sigma: float
    low: float
    low_where: str
    high: float
    high_where: str

    def covers(self, sigmas):
        """The interval mean ± sigmas·sigma."""
        return self.mean - sigmas * self.sigma, self.mean + sigmas * self.sigma


def spread(values):
    """Mean, sample sigma and both extremes of named values; the first of equal extremes wins."""
    pairs = list(values.items()) if isinstance(values, dict) else list(values)
    if len(pairs) < 2:
        raise PopulationError(f"a spread needs at least two samples, {len(pairs)} given")
    numbers = []
    for where, value in pairs:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PopulationError(f"sample {where} holds {value!r}, not a finite number")
        numbers.append(float(value))
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))
    low = min(range(len(numbers)), key=lambda index: numbers[index])
    high = max(range(len(numbers)), key=lambda index: numbers[index])
    return Spread(len(numbers), mean, sigma, numbers[low], pairs[low][0], numbers[high], pairs[high][0])


def rail_distance(code, first, last):
    """Codes between a chosen code and the nearer end of its range first..last."""
    if not first < last:
        raise PopulationError(f"code range {first}..{last} is empty")
    if int(code) != code or not first <= code <= last:
        raise PopulationError(f"code {code} lies outside {first}..{last}")
    return int(min(code - first, last - code))


def read_figures(path):
    """Every 'name = number' line of a run log, as name: [numbers]; a log that is missing or holds a
    figure that is not a number is an error."""
    path = Path(path)
    if not path.is_file():
        raise PopulationError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PopulationError(f"{path} line {number}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise PopulationError(f"{path} line {number}: {name} is {text}")
        figures.setdefault(name, []).append(value)
    return figures


def ideal_trim(base_low, span_low, base_high, span_high, target_low, target_high):
    """Loop gain G and ladder fraction f that put G·(base + f·span) on both targets.

    base is VS + Vos and span is VD at each trim temperature.
    """
    values = (base_low, span_low, base_high, span_high, target_low, target_high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PopulationError(f"trim inputs {values} are not all finite numbers")
    if target_low == 0:
        raise PopulationError("the low trim target is 0 V")
    ratio = target_high / target_low
    denominator = ratio * span_low - span_high
    if denominator == 0:
        raise PopulationError("the ladder span does not separate the two trim points")
    fraction = (base_high - ratio * base_low) / denominator
    input_low = base_low + fraction * span_low
    if input_low <= 0:
        raise PopulationError(f"the op amp input at the low trim point would be {input_low:.4g} V")
    return target_low / input_low, fraction


def nearest_code(table, value):
    """The code whose table entry lies nearest to value; the lower of two equally near codes wins."""
    if not table:
        raise PopulationError("the ratio table is empty")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PopulationError(f"{value!r} is not a finite number")
    return min(sorted(table), key=lambda code: abs(table[code] - value))


def at_temperature(temperatures, values, temperature, tolerance=1e-6):
    """The value in a sweep at one temperature; a sweep that misses it is an error."""
    if len(temperatures) != len(values):
        raise PopulationError("temperatures and values differ in length")
    matches = [value for point, value in zip(temperatures, values) if abs(point - temperature) <= tolerance]
    if len(matches) != 1:
        raise PopulationError(f"the sweep holds {len(matches)} points at {temperature:g} C, not one")
    return float(matches[0])
