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
