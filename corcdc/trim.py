import math
import numbers
from dataclasses import dataclass, field

import numpy as np

from corcdc import MeasurementError

C_NOM = 2.0e-12  # reference at mid-code
FULL_SCALE = 9e-12  # 1 to 10 pF
CODES = range(32)
COUNT_OVERFLOW = 2047
MAX_TRIALS = 6


@dataclass
class TrimResult:
    code: int
    ratio: float
    trials: list = field(default_factory=list)  # (code, ratio) in the order measured


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be finite and positive, got {value!r}")
    return value


def target_ratio(c_sensor, c_offset, c_nom=C_NOM):
    c_sensor = _positive("c_sensor", c_sensor)
    c_nom = _positive("c_nom", c_nom)
    c_offset = float(c_offset)
    if not math.isfinite(c_offset) or c_sensor + c_offset <= 0:
        raise MeasurementError(f"offset {c_offset!r} F is not usable with a {c_sensor!r} F sensor")
    return (c_sensor + c_offset) / c_nom


def balanced_target(c_offset, c_trim=4e-12, span=(1e-12, 10e-12), c_nom=C_NOM):
    """Target ratio at the trim point that splits the offset error evenly over the span.

    A delay that does not scale with C acts as an offset capacitance o, which a gain
    trim cannot remove. With a target of (c_trim + a)/c_nom the error grows linearly
    with the sensor, and it is equal and opposite at the two ends of the span for
    a = o (C1 + C2 - 2 c_trim) / (C1 + C2 + 2 o). A target of c_trim + o instead
    leaves the whole offset at every point.
    """
    low, high = (_positive("span", value) for value in span)
    c_offset = float(c_offset)
    share = c_offset * (low + high - 2 * c_trim) / (low + high + 2 * c_offset)
    return target_ratio(c_trim, share, c_nom)


def predicted_error_pct_fs(ratio, c_offset, c_sensor, c_trim=4e-12, c_nom=C_NOM):
    """Ratio error at c_sensor of a ring pair whose ratio at the trim point is `ratio`."""
    ratio = _positive("ratio", ratio)
    reference = (c_trim + c_offset) / ratio
    return abs((c_sensor + c_offset) / reference - c_sensor / c_nom) * c_nom / FULL_SCALE * 100.0


def search(measure, target, cost=None):
    """Trim code for `target`. cost(ratio) picks between the two codes that bracket it."""
    target = _positive("target", target)
    if cost is None:
        cost = lambda ratio: abs(ratio - target)  # noqa: E731
    low_code, high_code = CODES[0], CODES[-1]
    measured = {}
    trials = []

    def ratio_at(code):
        if code in measured:
            return measured[code]
        if len(trials) == MAX_TRIALS:
            raise MeasurementError(
                f"trim search did not settle in {MAX_TRIALS} trials, {trials}"
            )
        ratio = float(measure(code))
        if not math.isfinite(ratio) or ratio <= 0:
            raise MeasurementError(f"ratio {ratio!r} at trim code {code} is not a measurement")
        measured[code] = ratio
        trials.append((code, ratio))

        # falling ratio with rising code, among every code measured so far
        ordered = [measured[key] for key in sorted(measured)]
        if any(later >= earlier for earlier, later in zip(ordered, ordered[1:])):
            raise MeasurementError(
                "ratio does not fall as the trim code rises (sensor and reference swapped, "
                f"or too few counts averaged), trials {sorted(measured.items())}"
            )
        return ratio

    def result(code):
        return TrimResult(code=code, ratio=measured[code], trials=list(trials))

    # both ends
    ratio_low = ratio_at(low_code)
    ratio_high = ratio_at(high_code)
    half_step = 0.5 * (ratio_low - ratio_high) / (high_code - low_code)
    if target > ratio_low + half_step or target < ratio_high - half_step:
        raise MeasurementError(
            f"target ratio {target:.5g} is outside the trim range "
            f"{ratio_high:.5g} to {ratio_low:.5g}"
        )
    if target >= ratio_low:
        return result(low_code)
    if target <= ratio_high:
        return result(high_code)

    # The reference period is affine in the trim code, so the code is interpolated
    # in 1/ratio, which is straight, rather than in the ratio, which bows by two codes.
    below, above = low_code, high_code
    while above - below > 1:
        inverse_below = 1.0 / measured[below]
        inverse_above = 1.0 / measured[above]
        estimate = below + (above - below) * (1.0 / target - inverse_below) / (
            inverse_above - inverse_below
        )
        predicted = min(max(round(estimate), below + 1), above - 1)
        if ratio_at(predicted) >= target:
            below = predicted
            neighbour = predicted + 1
        else:
            above = predicted
            neighbour = predicted - 1
        if above - below > 1:
            if ratio_at(neighbour) >= target:
                below = neighbour
            else:
                above = neighbour

    if cost(measured[above]) < cost(measured[below]):
        return result(above)
    return result(below)


def averaged_ratio(counts, cycles=128):
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles <= 0:
        raise MeasurementError(f"cycles must be a positive integer, got {cycles!r}")
    if counts is None or isinstance(counts, (str, bytes)):
        raise MeasurementError(f"counts must be a sequence of integers, got {counts!r}")
    counts = list(counts)
    if not counts:
        raise MeasurementError("no counts to average")

    values = []
    for index, count in enumerate(counts):
        if isinstance(count, bool) or not isinstance(count, (numbers.Integral, float, np.floating)):
            raise MeasurementError(f"count {index} is {count!r}, not an integer")
        if isinstance(count, (float, np.floating)) and not (
            math.isfinite(count) and float(count).is_integer()
        ):
            raise MeasurementError(f"count {index} is {count!r}, not an integer")
        count = int(count)
        if count == COUNT_OVERFLOW:
            raise MeasurementError(f"count {index} is {COUNT_OVERFLOW}, the counter overflowed")
        if not 0 <= count < COUNT_OVERFLOW:
            raise MeasurementError(f"count {index} is {count}, outside 0 to {COUNT_OVERFLOW - 1}")
        values.append(count)

    return float(np.mean(values)) / cycles


def ratio_error_pct_fs(f_ref, f_sns, c_sensor, c_nom=C_NOM):
    f_ref = _positive("f_ref", f_ref)
    f_sns = _positive("f_sns", f_sns)
    c_sensor = _positive("c_sensor", c_sensor)
    c_nom = _positive("c_nom", c_nom)
    return abs(f_ref / f_sns - c_sensor / c_nom) * c_nom / FULL_SCALE * 100.0
