# =============================================================================
# curve.py  temperature ranges and the error curve's statistics
# =============================================================================
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

import numpy as np

from . import trim


class CurveError(ValueError):
    """A temperature range or a set of samples that gives no curve."""


def _number(text, spec):
    try:
        v = Decimal(text.strip())
    except InvalidOperation:
        raise CurveError(f"'{text.strip()}' in '{spec}' is not a number") from None
    if not v.is_finite():
        raise CurveError(f"'{text.strip()}' in '{spec}' is not a finite number")
    return v


def temperatures(spec: str):
    """start:stop:step (stop included when the steps land on it) or a list a,b,c; at least two points.
    Decimal arithmetic, so that -40:125:5 gives exactly 34 points."""
    spec = spec.strip()
    if not spec:
        raise CurveError("no temperature given: write start:stop:step, e.g. -40:125:5")
    if ":" in spec:
        parts = spec.split(":")
        if len(parts) != 3:
            raise CurveError(f"malformed range '{spec}': write start:stop:step, e.g. -40:125:5")
        start, stop, step = (_number(p, spec) for p in parts)
        if step <= 0:
            raise CurveError(f"range '{spec}': the step must be positive")
        if stop < start:
            raise CurveError(f"range '{spec}' is empty: stop is below start (start:stop:step)")
        count = int((stop - start) / step) + 1
        temps = [start + i * step for i in range(count)]
    else:
        temps = [_number(p, spec) for p in spec.split(",")]
        if len(set(temps)) != len(temps):
            raise CurveError(f"temperature list '{spec}' repeats a value")
    if len(temps) < 2:
        raise CurveError(f"'{spec}' gives one temperature; a curve needs at least two (e.g. -40:125:5)")
    return [float(t) for t in temps]


@dataclass
class Point:
    temp: float
    errors: np.ndarray            # trimmed error of each sample, C
    mean: float
    sigma: float                  # sample standard deviation (n - 1), as signoff's 3sigma statistic
    low: float                    # mean - 3 sigma
    high: float                   # mean + 3 sigma

    @property
    def extreme(self):
        """The bound of mean +- 3 sigma farther from zero."""
        return self.low if abs(self.low) > abs(self.high) else self.high


def point(temp, errors) -> Point:
    e = np.asarray(errors, float)
    if e.ndim != 1 or e.size < 2:
        raise CurveError(f"{temp:g} C: {e.size} sample(s); 3 sigma needs at least two")
    if not np.all(np.isfinite(e)):
        raise CurveError(f"{temp:g} C: a sample's error is not finite")
    mean = float(np.mean(e))
    sigma = float(np.std(e, ddof=1))
    return Point(temp=float(temp), errors=e, mean=mean, sigma=sigma, low=mean - 3 * sigma,
                 high=mean + 3 * sigma)


def worst(points):
    """(temperature, bound) of the point whose mean +- 3 sigma reaches farthest from zero."""
    if not points:
        raise CurveError("no point on the curve")
    return trim.worst_point([p.temp for p in points], [p.extreme for p in points])
