import math
from typing import NamedTuple

import numpy as np

from corcdc import MeasurementError
from corcdc.trim import FULL_SCALE


class InlResult(NamedTuple):
    pct_fs: float
    capacitance: float  # true capacitance of the worst point


def _point(point):
    try:
        capacitance, reading = point
        capacitance, reading = float(capacitance), float(reading)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{point!r} is not a (capacitance, reading) pair") from error
    if not (math.isfinite(capacitance) and math.isfinite(reading)):
        raise MeasurementError(f"{point!r} holds NaN or infinite values")
    return capacitance, reading


class TwoPoint:
    """Straight line C = offset + gain * reading through two calibration points."""

    def __init__(self, first, second):
        c_first, r_first = _point(first)
        c_second, r_second = _point(second)
        if r_first == r_second:
            raise MeasurementError(f"both calibration points read {r_first!r}")
        if c_first == c_second:
            raise MeasurementError(f"both calibration points are at {c_first!r} F")

        # low point first, so that both orders give one line
        (c_low, r_low), (c_high, r_high) = sorted([(c_first, r_first), (c_second, r_second)])
        self.gain = (c_high - c_low) / (r_high - r_low)
        if self.gain <= 0:
            raise MeasurementError(
                f"reading falls from {r_low!r} to {r_high!r} as capacitance rises "
                "(sensor and reference swapped?)"
            )
        self.offset = c_low - self.gain * r_low

    def __repr__(self):
        return f"TwoPoint(offset={self.offset!r}, gain={self.gain!r})"

    def estimate(self, reading):
        reading = np.asarray(reading, dtype=float)
        if not np.all(np.isfinite(reading)):
            raise MeasurementError("reading is NaN or infinite")
        capacitance = self.offset + self.gain * reading
        return float(capacitance) if capacitance.ndim == 0 else capacitance


def inl_pct_fs(calibration, points):
    points = [_point(point) for point in points]
    if not points:
        raise MeasurementError("no points to judge the calibration on")

    worst = None
    for capacitance, reading in points:
        error = abs(calibration.estimate(reading) - capacitance) / FULL_SCALE * 100.0
        if worst is None or error > worst.pct_fs:
            worst = InlResult(error, capacitance)
    return worst


def fitted_offset(points):
    """Offset capacitance c0 of a ring whose period is T = k (C + c0), fitted by least squares."""
    points = [_point(point) for point in points]
    if len(points) < 2:
        raise MeasurementError(f"{len(points)} points cannot fix a slope and an offset")
    capacitance = np.array([c for c, _ in points])
    period = np.array([t for _, t in points])
    if np.any(capacitance <= 0) or np.any(period <= 0):
        raise MeasurementError("capacitances and periods must be positive")
    if np.ptp(capacitance) == 0:
        raise MeasurementError(f"every point is at {capacitance[0]!r} F")

    slope, intercept = np.polyfit(capacitance, period, 1)
    if slope <= 0:
        raise MeasurementError(f"period falls as capacitance rises (slope {slope!r} s/F)")
    return float(intercept / slope)
