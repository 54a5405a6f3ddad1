import numbers
import re

import numpy as np

from corcdc import MeasurementError

PERIOD_LOW = 0.6  # a doubled edge splits a period
PERIOD_HIGH = 1.6  # a missing edge joins two periods

_NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$")


def _as_trace(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MeasurementError(
            f"time and voltage must be 1-D arrays of one length, got {time.shape} and {voltage.shape}"
        )
    if time.size < 2:
        raise MeasurementError("a trace needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("trace contains NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("trace time runs backwards")
    return time, voltage


def edge_times(time, voltage, threshold, rising=True):
    time, voltage = _as_trace(time, voltage)
    threshold = float(threshold)
    if not np.isfinite(threshold):
        raise MeasurementError("threshold must be finite")

    before = voltage[:-1]
    after = voltage[1:]
    if rising:
        crossing = (before < threshold) & (after >= threshold)
    else:
        crossing = (before > threshold) & (after <= threshold)
    index = np.nonzero(crossing)[0]

    # linear interpolation between the samples either side
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edges, skip=0):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError("edge times must be a 1-D array")
    if isinstance(skip, bool) or not isinstance(skip, numbers.Integral) or skip < 0:
        raise MeasurementError(f"skip must be a whole number of edges, got {skip!r}")
    usable = edges[skip:]

    if usable.size < 3:
        raise MeasurementError(
            f"need at least 3 edges after skipping {skip}, found {usable.size}"
        )
    if not np.all(np.isfinite(usable)):
        raise MeasurementError("edge times contain NaN or infinite values")
    periods = np.diff(usable)
    if np.any(periods <= 0):
        raise MeasurementError("edge times are not strictly increasing")

    # Both middle values are used as the median, so that two periods of T and 2T
    # still show the missing edge between them.
    ordered = np.sort(periods)
    lower_median = ordered[(ordered.size - 1) // 2]
    upper_median = ordered[ordered.size // 2]
    if periods.max() > PERIOD_HIGH * lower_median:
        raise MeasurementError(
            f"period of {periods.max():.4g} s against a median of {lower_median:.4g} s, an edge is missing"
        )
    if periods.min() < PERIOD_LOW * upper_median:
        raise MeasurementError(
            f"period of {periods.min():.4g} s against a median of {upper_median:.4g} s, an edge is doubled"
        )

    return periods.size / (usable[-1] - usable[0])


def read_wrdata(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read wrdata file {path}: {error}") from error

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise MeasurementError(f"wrdata file {path} is empty")

    # header from wr_vecnames
    names = None
    if not any(_NUMBER.match(token) for token in rows[0][1]):
        names = [name.lower() for name in rows[0][1]]
        rows = rows[1:]
        if not rows:
            raise MeasurementError(f"wrdata file {path} has a header but no data")

    width = len(rows[0][1])
    table = []
    for number, tokens in rows:
        if len(tokens) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} columns where {width} were expected"
            )
        for token in tokens:
            if not _NUMBER.match(token):
                raise MeasurementError(f"{path}:{number}: {token!r} is not a number")
        table.append([float(token) for token in tokens])
    table = np.array(table).T

    if width < 2:
        raise MeasurementError(f"{path}: no value column")
    if names is not None and len(names) != width:
        raise MeasurementError(f"{path}: {len(names)} names in the header for {width} columns")

    # wr_singlescale writes one scale column, which only the header can tell apart
    if names is not None and width > 2 and names[2] != names[0]:
        time, values = table[0], table[1:]
    else:
        if width % 2:
            raise MeasurementError(f"{path}: {width} columns, expected time and value pairs")
        scales = table[0::2]
        time, values = scales[0], table[1::2]
        if not np.all(scales == time):
            raise MeasurementError(f"{path}: the time columns disagree")

    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, values


def startup_cycles(edges, start, tolerance=0.02, settled=5):
    """Settled periods from start to the end of the first one within tolerance.

    The settled period is the mean of the last `settled` periods. A ring that has
    not settled inside the record raises, so a short record is never read as a
    fast start.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times must be a finite 1-D array")
    edges = edges[edges >= start]
    if edges.size < settled + 3:
        raise MeasurementError(
            f"only {edges.size} edges after the start, {settled + 3} are needed to see it settle"
        )
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasurementError("edge times are not strictly increasing")
    final = periods[-settled:].mean()
    if np.any(np.abs(periods[-settled:] / final - 1) > tolerance):
        raise MeasurementError("the ring is still drifting at the end of the record")

    inside = np.nonzero(np.abs(periods / final - 1) <= tolerance)[0]
    # counted in settled periods, so a late first edge counts for all the time it took
    end = edges[inside[0] + 1]
    return int(np.ceil((end - start) / final - 1e-9))
