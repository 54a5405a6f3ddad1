from pathlib import Path

import numpy as np
import pytest

from corcdc import MeasurementError
from corcdc.edges import edge_times, frequency, read_wrdata

CASES = Path(__file__).parent / "cases"
F_RING = 2.2e6


def uneven_time(stop, samples, seed):
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0.0, stop, samples)), [stop]))


def square(time, period, duty, edge=1e-9):
    # trapezoid clock, rising at k*period, falling at (k + duty)*period
    phase = np.mod(time, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - duty * period) / edge, 0.0, 1.0)
    return rise - fall


# SINE AND SQUARE

def test_uneven_sine_frequency():
    time = uneven_time(20e-6, 6000, seed=11)
    voltage = 0.5 + 0.5 * np.sin(2 * np.pi * F_RING * time + 0.4)

    for rising in (True, False):
        edges = edge_times(time, voltage, 0.3, rising=rising)
        assert len(edges) == 44
        assert frequency(edges) == pytest.approx(F_RING, rel=1e-3)


def test_rising_and_falling_edges_are_told_apart():
    period = 1 / F_RING
    time = uneven_time(10 * period, 8000, seed=12)
    voltage = square(time, period, duty=0.3)

    rising = edge_times(time, voltage, 0.5, rising=True)
    falling = edge_times(time, voltage, 0.5, rising=False)
    expected_rising = np.arange(0, 10) * period + 0.5e-9
    expected_falling = (np.arange(0, 10) + 0.3) * period + 0.5e-9
    np.testing.assert_allclose(rising, expected_rising, atol=2e-9)
    np.testing.assert_allclose(falling, expected_falling, atol=2e-9)
    assert frequency(rising) == pytest.approx(F_RING, rel=1e-3)
    assert frequency(falling) == pytest.approx(F_RING, rel=1e-3)


def test_whole_periods_over_span():
    edges = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-7
    assert frequency(edges) == pytest.approx(3 / 6e-7, rel=1e-12)
    assert frequency(edges) != pytest.approx(4 / 6e-7, rel=1e-3)


def test_skip_drops_startup_edges():
    period = 1 / F_RING
    edges = np.concatenate(([0.0, 2.5 * period], 2.5 * period + np.arange(1, 12) * period))
    with pytest.raises(MeasurementError, match="missing"):
        frequency(edges)
    assert frequency(edges, skip=1) == pytest.approx(F_RING, rel=1e-9)


# BROKEN EDGE LISTS

def regular_edges(count=20):
    return np.arange(count) / F_RING


def test_missing_edge_raises():
    edges = np.delete(regular_edges(), 7)
    with pytest.raises(MeasurementError, match="missing"):
        frequency(edges)


def test_missing_edge_among_three_raises():
    with pytest.raises(MeasurementError, match="missing"):
        frequency(np.array([0.0, 1.0, 3.0]) / F_RING)


def test_doubled_edge_raises():
    edges = np.sort(np.append(regular_edges(), 7.4 / F_RING))
    with pytest.raises(MeasurementError, match="doubled"):
        frequency(edges)


@pytest.mark.parametrize(
    "edges, skip, message",
    [
        ([0.0, 1e-6], 0, "at least 3"),
        ([0.0, 1e-6, 2e-6, 3e-6], 2, "at least 3"),
        ([0.0, 1e-6, np.nan, 3e-6], 0, "NaN"),
        ([0.0, 1e-6, 1e-6, 2e-6], 0, "increasing"),
        ([3e-6, 2e-6, 1e-6, 0.0], 0, "increasing"),
        ([0.0, 1e-6, 2e-6, 3e-6], -1, "skip"),
    ],
)
def test_unusable_edges_raise(edges, skip, message):
    with pytest.raises(MeasurementError, match=message):
        frequency(edges, skip=skip)


def test_nan_in_trace_raises():
    time = np.linspace(0, 1e-6, 11)
    voltage = np.sin(time * 1e7)
    voltage[4] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        edge_times(time, voltage, 0.0)


# WRDATA FILES

def test_wrdata_case_edges():
    time, values = read_wrdata(CASES / "wrdata_clock.txt")
    assert values.shape == (2, 9)
    np.testing.assert_allclose(time, np.arange(9) * 1e-7)
    assert values[1][1] == pytest.approx(1.5)

    np.testing.assert_allclose(edge_times(time, values[0], 0.5), [6.25e-8, 5e-7 + 1e-7 / 6])
    np.testing.assert_allclose(edge_times(time, values[0], 0.5, rising=False), [2.625e-7, 7e-7])


def write_wrdata(path, time, columns, names=None):
    with open(path, "w") as handle:
        if names:
            handle.write("".join(f" {label:<15}" for name in names for label in ("time", name)) + "\n")
        for row in range(len(time)):
            handle.write("".join(f" {time[row]: .8e} {column[row]: .8e}" for column in columns) + " \n")


@pytest.mark.parametrize("names", [None, ["v(clk_ref)", "v(clk_sns)"]])
def test_wrdata_round_trip_frequency(tmp_path, names):
    time = uneven_time(10e-6, 4000, seed=13)
    reference = 0.5 + 0.5 * np.sin(2 * np.pi * F_RING * time)
    sensor = 0.5 + 0.5 * np.sin(2 * np.pi * F_RING / 2 * time)
    path = tmp_path / "rings.txt"
    write_wrdata(path, time, [reference, sensor], names)

    time, values = read_wrdata(path)
    f_ref = frequency(edge_times(time, values[0], 0.5))
    f_sns = frequency(edge_times(time, values[1], 0.5))
    assert f_ref == pytest.approx(F_RING, rel=1e-3)
    assert f_ref / f_sns == pytest.approx(2.0, rel=1e-3)


def test_wrdata_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(
        " time            v(a)            v(b)           \n"
        " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n"
        " 1.00000000e-09  3.00000000e+00  4.00000000e+00 \n"
    )
    time, values = read_wrdata(path)
    np.testing.assert_allclose(time, [0.0, 1e-9])
    np.testing.assert_allclose(values, [[1.0, 3.0], [2.0, 4.0]])


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_garbled.txt", "not a number"),
        ("wrdata_truncated.txt", "columns"),
        ("wrdata_empty.txt", "empty"),
        ("wrdata_header_only.txt", "no data"),
        ("wrdata_odd_columns.txt", "pairs"),
        ("wrdata_scales_disagree.txt", "disagree"),
        ("wrdata_nan.txt", "not a number"),
        ("wrdata_backwards.txt", "backwards"),
        ("wrdata_absent.txt", "cannot read"),
    ],
)
def test_bad_wrdata_raises(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)
