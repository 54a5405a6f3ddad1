import math
import numbers
from dataclasses import dataclass

from corcdc import MeasurementError
from corcdc.trim import CODES, FIXED_CELLS, SHUNT_CELLS, UNIT_CELLS

LN3 = math.log(3)
MAX_CODE = CODES[-1]


def _finite(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasurementError(f"{name} must be finite{' and positive' if positive else ''}, got {value!r}")
    return value


def c_ring(across, to_ground):
    """Capacitance that a ring sees, normalised to ln 3.

    x jumps by C_dx/(C_dx + C_xg) of the drive swing and relaxes through R1
    (C_dx + C_xg), so the half period follows (C_dx + C_xg) ln(1 + 2 C_dx/(C_dx + C_xg)).
    """
    across = _finite("C_dx", across, positive=True)
    to_ground = _finite("C_xg", to_ground)
    if to_ground < 0:
        raise MeasurementError(f"C_xg must not be negative, got {to_ground!r}")
    total = across + to_ground
    return total * math.log(1 + 2 * across / total) / LN3


@dataclass
class ReferenceWiring:
    """Extracted wiring of the reference capacitor, in F (zero on a schematic)."""

    across: float = 0.0  # x to the driven plate
    to_ground: float = 0.0  # x to the rails and static nets
    plate_x: float = 0.0  # one unit plate to x
    plate_drv: float = 0.0  # one unit plate to the driven plate
    plate_ground: float = 0.0  # one unit plate to the rest


def reference_sides(code, c_cell, wiring=None):
    """C_dx and C_xg of the reference at `code` from the drawn unit law and its wiring.

    A set unit ties its plate to the driven plate. A clear unit floats, so it divides
    between x, the driven plate and ground as three capacitors on one node.
    """
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise MeasurementError(f"trim code {code!r} is not one of {CODES[0]} to {CODES[-1]}")
    c_cell = _finite("c_cell", c_cell, positive=True)
    wiring = ReferenceWiring() if wiring is None else wiring
    unit = UNIT_CELLS * c_cell + wiring.plate_x
    shunt = SHUNT_CELLS * c_cell + wiring.plate_ground
    floating = unit + wiring.plate_drv + shunt
    clear = MAX_CODE - code
    across = FIXED_CELLS * c_cell + wiring.across + code * unit + clear * unit * wiring.plate_drv / floating
    to_ground = wiring.to_ground + clear * unit * shunt / floating
    return across, to_ground


def reference_capacitance(code, c_cell, wiring=None):
    return c_ring(*reference_sides(code, c_cell, wiring))


def fit_sensor_ring(first, second):
    """r_eff and c_offset of T = 2 ln3 r_eff (C + c_offset) through two (C, T) points."""
    (c_first, t_first), (c_second, t_second) = first, second
    c_first, c_second = _finite("C", c_first, True), _finite("C", c_second, True)
    t_first, t_second = _finite("period", t_first, True), _finite("period", t_second, True)
    if c_first == c_second:
        raise MeasurementError(f"both points are at {c_first!r} F")
    slope = (t_second - t_first) / (c_second - c_first)
    if slope <= 0:
        raise MeasurementError(
            f"period falls from {t_first:.6g} s at {c_first:.3g} F to {t_second:.6g} s at {c_second:.3g} F"
        )
    return slope / (2 * LN3), t_first / slope - c_first


def line_intercept(function, first, second):
    """Intercept over slope of the straight line through function at two capacitances.

    This is the offset that a two-point fit of T = k (C + c0) takes from a term that
    bends with C, such as the sensor lead's capacitance to ground on x.
    """
    low, high = function(first), function(second)
    slope = (high - low) / (second - first)
    return (low - slope * first) / slope


def worst_error_pct(points):
    """Worst |model/transistor - 1| in % over (label, model, transistor) points."""
    points = list(points)
    if not points:
        raise MeasurementError("no points to compare")
    worst = None
    for label, model, transistor in points:
        model = _finite(f"model ratio at {label}", model, True)
        transistor = _finite(f"transistor ratio at {label}", transistor, True)
        error = abs(model / transistor - 1) * 100
        if worst is None or error > worst[1]:
            worst = (label, error)
    return worst
