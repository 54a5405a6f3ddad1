import math

import numpy as np

from corcdc import MeasurementError
from corcdc.edges import edge_times, frequency

CODE_COLUMNS = ("code", "start", "measure", "stop", "c_ring")


def window_period(time, clock, threshold, start, stop):
    """Mean period of the rising clock edges between start and stop."""
    start, stop = float(start), float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"window {start!r} to {stop!r} is not a time span")
    edges = edge_times(time, clock, threshold, rising=True)
    inside = edges[(edges >= start) & (edges <= stop)]
    return 1.0 / frequency(inside)


def period_fit(capacitance, period, step):
    """Fit T = k (C + c0) over the codes and give each code's residual in steps.

    The residual is the capacitance that the period implies, minus the measured
    C_ring, divided by the step. A period that is long for its code is positive.
    """
    capacitance = np.asarray(capacitance, dtype=float)
    period = np.asarray(period, dtype=float)
    if capacitance.ndim != 1 or capacitance.shape != period.shape:
        raise MeasurementError(
            f"capacitance and period must be 1-D arrays of one length, got {capacitance.shape} and {period.shape}"
        )
    if capacitance.size < 3:
        raise MeasurementError(f"a fit of two parameters needs 3 codes or more, got {capacitance.size}")
    if not (np.all(np.isfinite(capacitance)) and np.all(np.isfinite(period))):
        raise MeasurementError("capacitance or period contains NaN or infinite values")
    if np.any(capacitance <= 0) or np.any(period <= 0):
        raise MeasurementError("capacitance and period must be positive")
    step = float(step)
    if not math.isfinite(step) or step <= 0:
        raise MeasurementError(f"step must be finite and positive, got {step!r}")

    spread = capacitance - capacitance.mean()
    if np.all(spread == 0):
        raise MeasurementError("every code has the same capacitance, so no slope can be fitted")
    slope = np.dot(spread, period - period.mean()) / np.dot(spread, spread)
    if slope <= 0:
        raise MeasurementError(f"period falls as C_ring rises (slope {slope:.4g} s/F)")
    intercept = period.mean() - slope * capacitance.mean()

    residual = (period - slope * capacitance - intercept) / slope / step
    return slope, intercept / slope, residual


def trim_law(values):
    """Steps and range of a figure read at codes 0, 1, 15, 16, 30 and 31, in % of mid-code.

    Mid-code is halfway between codes 0 and 31, as trim_array has it, and the
    range is the smaller side around it. The largest step is the largest of the
    three steps read (0 to 1, the carry from 15 to 16, and 30 to 31).
    """
    values = np.asarray(values, dtype=float)
    if values.shape != (6,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("the law needs six finite, positive values at codes 0, 1, 15, 16, 30 and 31")
    mid = (values[0] + values[5]) / 2
    steps = 100 * (values[[1, 3, 5]] - values[[0, 2, 4]]) / mid
    if np.any(steps <= 0):
        raise MeasurementError(f"a step does not rise with the code: {steps} % of mid-code")
    return {
        "step_pct": float(np.max(steps)),
        "range_pct": float(100 * min(mid - values[0], values[5] - mid) / mid),
        "first_step_pct": float(steps[0]),
        "carry_step_pct": float(steps[1]),
        "last_step_pct": float(steps[2]),
    }


def worst_residual(residual):
    residual = np.asarray(residual, dtype=float)
    if residual.ndim != 1 or residual.size == 0 or not np.all(np.isfinite(residual)):
        raise MeasurementError("residuals must be a finite, non-empty 1-D array")
    return float(np.max(np.abs(residual)))


def read_codes(path):
    """Rows of code, window start, start of the measured part, window end and C_ring."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0]) != CODE_COLUMNS:
        raise MeasurementError(f"{path}: header must be {' '.join(CODE_COLUMNS)}")
    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(CODE_COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(tokens)} columns where {len(CODE_COLUMNS)} were expected")
        try:
            values = [float(token) for token in tokens]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or infinite value")
        code, start, measure, stop, c_ring = values
        if code != int(code) or not 0 <= code <= 31:
            raise MeasurementError(f"{path}:{number}: {tokens[0]} is not a trim code")
        if not start < measure < stop:
            raise MeasurementError(f"{path}:{number}: window times out of order")
        rows.append((int(code), start, measure, stop, c_ring))
    if not rows:
        raise MeasurementError(f"{path} has a header but no codes")
    return rows
