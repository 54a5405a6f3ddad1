import numpy as np
import pytest

from corcdc import MeasurementError
from corcdc.calibration import TwoPoint, fitted_offset, inl_pct_fs
from corcdc.trim import ratio_error_pct_fs

PF = 1e-12
C_OFF = 40e-15


def reading(capacitance, bend=0.0):
    return (capacitance + C_OFF) / (2 * PF) + bend


LOW = (1 * PF, reading(1 * PF))
HIGH = (10 * PF, reading(10 * PF))


# TWO-POINT LINE

def test_line_through_two_points():
    calibration = TwoPoint(LOW, HIGH)
    assert calibration.gain == pytest.approx(2 * PF, rel=1e-12)
    assert calibration.offset == pytest.approx(-C_OFF, rel=1e-9)
    assert calibration.estimate(reading(4 * PF)) == pytest.approx(4 * PF, rel=1e-12)
    np.testing.assert_allclose(
        calibration.estimate(np.array([reading(2.5 * PF), reading(7 * PF)])), [2.5 * PF, 7 * PF], rtol=1e-12
    )


def test_both_orders_give_one_line():
    forward = TwoPoint(LOW, HIGH)
    backward = TwoPoint(HIGH, LOW)
    assert (forward.offset, forward.gain) == (backward.offset, backward.gain)


def test_code_readings():
    calibration = TwoPoint((1 * PF, 65 / 128), (10 * PF, 643 / 128))
    assert calibration.estimate(259 / 128) == pytest.approx(1 * PF + 194 * 9 * PF / 578, rel=1e-12)


@pytest.mark.parametrize(
    "first, second, message",
    [
        ((1 * PF, 2.0), (10 * PF, 2.0), "both calibration points read"),
        ((4 * PF, 1.0), (4 * PF, 2.0), "both calibration points are at"),
        ((1 * PF, 5.02), (10 * PF, 0.52), "swapped"),
        ((1 * PF, float("nan")), HIGH, "NaN"),
        ((1 * PF,), HIGH, "pair"),
        ((1 * PF, "0.5x"), HIGH, "pair"),
        (None, HIGH, "pair"),
    ],
)
def test_unusable_points_raise(first, second, message):
    with pytest.raises(MeasurementError, match=message):
        TwoPoint(first, second)


def test_nan_reading_raises():
    with pytest.raises(MeasurementError, match="NaN"):
        TwoPoint(LOW, HIGH).estimate(float("nan"))


# INL

def test_zero_inl_at_calibration_points():
    result = inl_pct_fs(TwoPoint(LOW, HIGH), [LOW, HIGH])
    assert result.pct_fs < 1e-9


BENT = [
    (2.5 * PF, reading(2.5 * PF, +0.002)),  # 4 fF, 0.044% FS
    (4 * PF, reading(4 * PF, -0.010)),  # 20 fF, 0.222% FS
    (7 * PF, reading(7 * PF, +0.006)),  # 12 fF, 0.133% FS
]


@pytest.mark.parametrize("points", [BENT, BENT[::-1], [BENT[1], BENT[2], BENT[0]]])
def test_known_inl_of_bent_curve(points):
    result = inl_pct_fs(TwoPoint(LOW, HIGH), [LOW, *points, HIGH])
    assert result.pct_fs == pytest.approx(20e-15 / 9e-12 * 100, rel=1e-6)
    assert result.capacitance == 4 * PF


def test_worst_point_moves_with_the_bend():
    points = [(4 * PF, reading(4 * PF, -0.004)), (7 * PF, reading(7 * PF, +0.009))]
    for ordered in (points, points[::-1]):
        result = inl_pct_fs(TwoPoint(LOW, HIGH), ordered)
        assert result.pct_fs == pytest.approx(18e-15 / 9e-12 * 100, rel=1e-6)
        assert result.capacitance == 7 * PF


@pytest.mark.parametrize("points", [[], [(4 * PF,)], [(4 * PF, "2.0x")], [(4 * PF, float("nan"))]])
def test_unusable_inl_points_raise(points):
    with pytest.raises(MeasurementError):
        inl_pct_fs(TwoPoint(LOW, HIGH), points)


# RATIO ERROR

def test_ratio_error_known_numbers():
    assert ratio_error_pct_fs(2.2e6, 1.1e6, 4 * PF) == pytest.approx(0.0, abs=1e-12)
    assert ratio_error_pct_fs(2.222e6, 1.1e6, 4 * PF) == pytest.approx(0.02 * 2 / 9 * 100, rel=1e-9)
    assert ratio_error_pct_fs(2.178e6, 1.1e6, 4 * PF) == pytest.approx(0.02 * 2 / 9 * 100, rel=1e-9)
    assert ratio_error_pct_fs(4.4e6, 4.4e6, 1 * PF) == pytest.approx(0.5 * 2 / 9 * 100, rel=1e-9)


def test_swapped_rings_give_large_ratio_error():
    assert ratio_error_pct_fs(1.1e6, 2.2e6, 4 * PF) == pytest.approx(1.5 * 2 / 9 * 100, rel=1e-9)
    assert ratio_error_pct_fs(0.44e6, 2.2e6, 10 * PF) == pytest.approx(4.8 * 2 / 9 * 100, rel=1e-9)
    assert ratio_error_pct_fs(2.2e6, 0.44e6, 10 * PF) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("args", [(0.0, 1e6, 4 * PF), (2e6, float("nan"), 4 * PF), (2e6, 1e6, -4 * PF)])
def test_unusable_frequencies_raise(args):
    with pytest.raises(MeasurementError):
        ratio_error_pct_fs(*args)


# RING OFFSET FROM PERIODS

def ring_periods(offset, gain=220e3, sensors=(1 * PF, 4 * PF, 10 * PF)):
    return [(sensor, gain * (sensor + offset)) for sensor in sensors]


@pytest.mark.parametrize("offset", [82e-15, 167e-15, 0.0, -30e-15])
def test_offset_of_affine_periods(offset):
    assert fitted_offset(ring_periods(offset)) == pytest.approx(offset, abs=1e-20)


def test_offset_is_independent_of_gain_and_order():
    forward = ring_periods(82e-15, gain=880e3)
    assert fitted_offset(forward) == pytest.approx(82e-15, rel=1e-9)
    assert fitted_offset(forward[::-1]) == pytest.approx(82e-15, rel=1e-9)


def test_offset_is_not_twice_or_negated():
    offset = fitted_offset(ring_periods(40e-15))
    assert 39e-15 < offset < 41e-15


@pytest.mark.parametrize(
    "points",
    [
        [],
        [(1 * PF, 235e-9)],
        [(4 * PF, 900e-9), (4 * PF, 900e-9)],
        [(1 * PF, 235e-9), (10 * PF, float("nan"))],
        [(1 * PF, 235e-9), ("x", 900e-9)],
        [(1 * PF, 235e-9), (10 * PF, -2.2e-6)],
        [(1 * PF, 2.2e-6), (10 * PF, 235e-9)],
    ],
)
def test_unusable_periods_raise(points):
    with pytest.raises(MeasurementError):
        fitted_offset(points)
