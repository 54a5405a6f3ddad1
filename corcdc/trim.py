import math
import numbers
from dataclasses import dataclass, field

import numpy as np

from corcdc import MeasurementError

C_NOM = 2.0e-12  # reference at mid-code
C_TRIM = 4e-12  # sensor at the one-point trim
FULL_SCALE = 9e-12  # 1 to 10 pF
CODES = range(32)
MID_CODE = 16
COUNT_OVERFLOW = 2047
MAX_TRIALS = 6
LAW_TOLERANCE = 0.1  # of the law's ratio change between two readings
LAW_MARGIN = 0.2  # of a step, for a neighbour left unread

# DRAWN REFERENCE ARRAY
# in cap_cmim cells, as circuits/cdc_ref_trim.spice draws them
FIXED_CELLS = 143
UNIT_CELLS = 2  # x to the unit's own plate
SHUNT_CELLS = 1  # that plate to vss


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


def ring_cells(code):
    """Reference capacitance at `code` as the ring sees it, in cap_cmim cells.

    A set unit ties its plate to the driven plate and adds its cells to C_dx. A
    clear unit floats, so its two cells in series with the shunt load x to vss as
    C_xg, and x steps by only C_dx/(C_dx + C_xg) of the drive swing. The half
    period then follows (C_dx + C_xg) ln(1 + 2 C_dx/(C_dx + C_xg)), divided here
    by its value at C_xg = 0, ln 3, so that a code with every unit set reads C_dx.
    """
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise MeasurementError(f"trim code {code!r} is not one of {CODES[0]} to {CODES[-1]}")
    off_units = CODES[-1] - code
    c_dx = FIXED_CELLS + UNIT_CELLS * code
    c_xg = off_units * UNIT_CELLS * SHUNT_CELLS / (UNIT_CELLS + SHUNT_CELLS)
    c_total = c_dx + c_xg
    return c_total * math.log(1 + 2 * c_dx / c_total) / math.log(3)


def law_ratios(code, ratio, c_offset, c_sensor=C_TRIM):
    """Ratio at every code from the drawn unit law through one reading (code, ratio).

    The reading sets the cell's value as the ring sees it, which also carries the
    rings' gain error. The ring offset adds to both rings, as in predicted_error_pct_fs.
    """
    ratio = _positive("ratio", ratio)
    sensor = c_sensor + c_offset
    cell = (sensor / ratio - c_offset) / ring_cells(code)
    if not math.isfinite(cell) or cell <= 0:
        raise MeasurementError(
            f"ratio {ratio:.5g} at trim code {code} leaves no reference capacitance "
            f"beside a {c_offset!r} F offset"
        )
    return {other: sensor / (cell * ring_cells(other) + c_offset) for other in CODES}


def search(measure, target, c_offset, cost=None, c_sensor=C_TRIM):
    """Trim code for `target`, predicted from the ratio at mid-code and then read.

    measure(code) returns f_ref/f_sns with the trim pins at code. cost(ratio) picks
    between the two codes that bracket the target.
    """
    target = _positive("target", target)
    c_sensor = _positive("c_sensor", c_sensor)
    c_offset = float(c_offset)
    if not math.isfinite(c_offset):
        raise MeasurementError(f"offset {c_offset!r} F is not a capacitance")
    if cost is None:
        cost = lambda ratio: abs(ratio - target)  # noqa: E731
    measured = {}
    trials = []

    def ratio_at(code):
        if len(trials) == MAX_TRIALS:
            raise MeasurementError(f"trim search did not settle in {MAX_TRIALS} trials, {trials}")
        reading = measure(code)
        if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
            raise MeasurementError(f"reading {reading!r} at trim code {code} is not a measurement")
        ratio = float(reading)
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

    def result(code):
        return TrimResult(code=code, ratio=measured[code], trials=list(trials))

    def end_code(code, inner):
        # an end code stands for a target up to half its step beyond it
        half_step = 0.5 * abs(law_ratios(code, measured[code], c_offset, c_sensor)[inner] - measured[code])
        if abs(target - measured[code]) > half_step:
            raise MeasurementError(
                f"target ratio {target:.5g} is outside the trim range, "
                f"{measured[code]:.5g} at code {code}"
            )
        return result(code)

    previous = None
    code = MID_CODE
    while True:
        ratio_at(code)
        below = max((known for known, ratio in measured.items() if ratio >= target), default=None)
        above = min((known for known, ratio in measured.items() if ratio < target), default=None)
        if below == CODES[-1]:
            return end_code(below, below - 1)
        if above == CODES[0]:
            return end_code(above, above + 1)
        if below is not None and above is not None and above - below == 1:
            break

        # KEPT WITHOUT ITS NEIGHBOUR
        # A reading that the law through the one before it predicted is kept when the
        # neighbour across the target would cost more, even LAW_MARGIN of a step nearer the
        # target than the law puts it. On the extracted core the law read each step 3 to 7 %
        # short.
        predicted = law_ratios(code, measured[code], c_offset, c_sensor)
        if previous is not None:
            change = law_ratios(previous, measured[previous], c_offset, c_sensor)[code] - measured[previous]
            confirmed = abs(measured[code] - measured[previous] - change) <= LAW_TOLERANCE * abs(change)
            across = code + 1 if measured[code] >= target else code - 1
            if confirmed and across in CODES:
                nearer = predicted[across] + LAW_MARGIN * (predicted[code] - predicted[across])
                crossed = (nearer - target) * (measured[code] - target) < 0
                if crossed and cost(measured[code]) <= cost(nearer):
                    return result(code)

        # The law through the newest reading predicts the next code, among the codes
        # not yet bracketed. Off by under half a step, it reads the neighbour next.
        previous = code
        first = CODES[0] if below is None else below + 1
        last = CODES[-1] if above is None else above - 1
        code = min(range(first, last + 1), key=lambda candidate: abs(predicted[candidate] - target))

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
