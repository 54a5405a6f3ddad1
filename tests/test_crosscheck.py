import numpy as np
import pytest

from corcdc import MeasurementError
from corcdc.crosscheck import period_fit, read_codes, trim_law, window_period, worst_residual

# C_ring at codes 0, 1, 15, 16, 30 and 31 of a 2.0 pF reference with 1 % steps
C_RING = np.array([1.700, 1.720, 1.980, 2.000, 2.280, 2.300]) * 1e-12
STEP = 20e-15
SLOPE = 2 * 100e3 * np.log(3)  # s/F, two half periods through R1
OFFSET = 50e-15


def lone_error_residual(capacitance, index, error_steps):
    # least squares keeps 1 - h of a lone error at its own point, and the error
    # also tilts the fitted slope that turns period into capacitance
    spread = capacitance - capacitance.mean()
    share = 1 - 1 / capacitance.size - spread[index] ** 2 / np.dot(spread, spread)
    error = SLOPE * error_steps * STEP
    slope = SLOPE + error * spread[index] / np.dot(spread, spread)
    return share * error / slope / STEP


# FIT

def test_exact_line_fits_slope_offset_and_no_residual():
    period = SLOPE * (C_RING + OFFSET)
    slope, offset, residual = period_fit(C_RING, period, STEP)
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert offset == pytest.approx(OFFSET, rel=1e-6)
    assert np.max(np.abs(residual)) < 1e-6


@pytest.mark.parametrize("index", [0, 3, 5])
def test_long_period_at_one_code_reads_its_share_in_steps(index):
    period = SLOPE * (C_RING + OFFSET)
    period[index] += SLOPE * 0.08 * STEP
    _, _, residual = period_fit(C_RING, period, STEP)
    assert residual[index] == pytest.approx(lone_error_residual(C_RING, index, 0.08), rel=1e-6)
    assert residual[index] > 0


def test_short_period_reads_negative():
    period = SLOPE * (C_RING + OFFSET)
    period[2] -= SLOPE * 0.1 * STEP
    _, _, residual = period_fit(C_RING, period, STEP)
    assert residual[2] == pytest.approx(lone_error_residual(C_RING, 2, -0.1), rel=1e-6)


def test_period_falling_with_capacitance_fails():
    period = SLOPE * (C_RING[::-1] + OFFSET)
    with pytest.raises(MeasurementError):
        period_fit(C_RING, period, STEP)


@pytest.mark.parametrize(
    "capacitance, period, step",
    [
        (C_RING[:2], SLOPE * C_RING[:2], STEP),
        (C_RING, SLOPE * C_RING[:5], STEP),
        (C_RING, np.where(np.arange(6) == 4, np.nan, SLOPE * C_RING), STEP),
        (C_RING, SLOPE * C_RING, 0.0),
        (C_RING, SLOPE * C_RING, float("nan")),
        (np.full(6, 2e-12), SLOPE * C_RING, STEP),
        (-C_RING, SLOPE * C_RING, STEP),
    ],
)
def test_unusable_inputs_fail(capacitance, period, step):
    with pytest.raises(MeasurementError):
        period_fit(capacitance, period, step)


# WORST CODE

def test_worst_residual_in_both_orders():
    assert worst_residual([0.02, -0.07]) == pytest.approx(0.07)
    assert worst_residual([-0.07, 0.02]) == pytest.approx(0.07)
    assert worst_residual([0.05, -0.01]) == pytest.approx(0.05)
    assert worst_residual([-0.01, 0.05]) == pytest.approx(0.05)


@pytest.mark.parametrize("residual", [[], [0.01, float("nan")], [[0.01, 0.02]]])
def test_worst_residual_of_garbled_input_fails(residual):
    with pytest.raises(MeasurementError):
        worst_residual(residual)


# PERIOD IN A WINDOW

def clock(time, period, edge=1e-9):
    phase = np.mod(time, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - period / 2) / edge, 0.0, 1.0)
    return rise - fall


def test_window_period_reads_each_window_alone():
    time = np.arange(0.0, 20e-6, 0.25e-9)
    voltage = np.where(time < 10e-6, clock(time, 440e-9), clock(time, 460e-9))
    assert window_period(time, voltage, 0.5, 1e-6, 9.9e-6) == pytest.approx(440e-9, rel=1e-5)
    assert window_period(time, voltage, 0.5, 11e-6, 19.9e-6) == pytest.approx(460e-9, rel=1e-5)


def test_window_with_too_few_edges_fails():
    time = np.arange(0.0, 20e-6, 0.25e-9)
    with pytest.raises(MeasurementError):
        window_period(time, clock(time, 440e-9), 0.5, 1e-6, 1.5e-6)
    with pytest.raises(MeasurementError):
        window_period(time, clock(time, 440e-9), 0.5, 5e-6, 4e-6)


def test_window_with_a_missing_edge_fails():
    time = np.arange(0.0, 20e-6, 0.25e-9)
    voltage = clock(time, 440e-9)
    voltage[(time > 3.0e-6) & (time < 3.5e-6)] = 0.0
    with pytest.raises(MeasurementError):
        window_period(time, voltage, 0.5, 1e-6, 9e-6)


# CODES FILE

def write(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return path


def test_codes_file_reads_rows(tmp_path):
    path = write(tmp_path, "code start measure stop c_ring\n0 1.5e-06 3.1e-06 6.5e-06 1.70e-12\n16 1.65e-05 1.81e-05 2.15e-05 2.00e-12\n")
    assert read_codes(path) == [(0, 1.5e-6, 3.1e-6, 6.5e-6, 1.70e-12), (16, 1.65e-5, 1.81e-5, 2.15e-5, 2.00e-12)]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "code start measure stop c_ring\n",
        "0 1.5e-06 3.1e-06 6.5e-06 1.70e-12\n",
        "code start measure stop c_ring\n0 1.5e-06 3.1e-06 6.5e-06\n",
        "code start measure stop c_ring\n0 1.5e-06 3.1e-06 6.5e-06 nan\n",
        "code start measure stop c_ring\n0 1.5e-06 3.1e-06 6.5e-06 1.7e-12x\n",
        "code start measure stop c_ring\n32 1.5e-06 3.1e-06 6.5e-06 1.70e-12\n",
        "code start measure stop c_ring\n0 3.1e-06 1.5e-06 6.5e-06 1.70e-12\n",
    ],
)
def test_garbled_codes_file_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_codes(write(tmp_path, text))


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_codes(tmp_path / "absent.txt")


# STEP AND RANGE FROM SIX CODES

def test_law_of_even_steps():
    law = trim_law(C_RING)
    assert law["step_pct"] == pytest.approx(100 * 0.020 / 2.0)
    assert law["range_pct"] == pytest.approx(100 * 0.300 / 2.0)
    assert law["carry_step_pct"] == pytest.approx(1.0)


def test_law_takes_the_largest_of_three_steps():
    values = np.array([1.690, 1.711, 1.980, 1.999, 2.290, 2.308])
    law = trim_law(values)
    mid = (1.690 + 2.308) / 2
    assert law["step_pct"] == pytest.approx(100 * 0.021 / mid)
    assert law["last_step_pct"] == pytest.approx(100 * 0.018 / mid)
    assert law["range_pct"] == pytest.approx(100 * (mid - 1.690) / mid)


@pytest.mark.parametrize("values", [C_RING[:5], [1.7, 1.72, 1.98, 2.0, 2.28, np.nan], [1.7, 1.69, 1.98, 2.0, 2.28, 2.3]])
def test_law_refuses_short_unfinite_or_falling_values(values):
    with pytest.raises(MeasurementError):
        trim_law(values)
