import math

import pytest

from corcdc import MeasurementError
from corcdc.ringmodel import (LN3, ReferenceWiring, c_ring, fit_sensor_ring, line_intercept,
                              reference_capacitance, reference_sides, worst_error_pct)
from corcdc.trim import ring_cells

CELL = 11.25e-15


# CAPACITANCE THE RING SEES

def test_c_ring_without_ground_is_the_capacitor():
    assert c_ring(2e-12, 0.0) == pytest.approx(2e-12)


def test_c_ring_known_answer():
    # C_xg = 0.8 C: (1.8 C) ln(1 + 2/1.8)/ln 3
    assert c_ring(1e-12, 0.8e-12) == pytest.approx(1.8e-12 * math.log(1 + 2 / 1.8) / LN3)
    # small C_xg counts about 0.39 of itself
    assert c_ring(2e-12, 10e-15) - 2e-12 == pytest.approx(0.39 * 10e-15, rel=0.02)


@pytest.mark.parametrize("across, to_ground", [(0.0, 1e-15), (-1e-12, 0.0), (1e-12, -1e-15),
                                               (float("nan"), 0.0), ("1p", 0.0), (True, 0.0)])
def test_c_ring_rejects_unusable_sides(across, to_ground):
    with pytest.raises(MeasurementError):
        c_ring(across, to_ground)


# REFERENCE FROM THE DRAWN LAW

def test_unwired_reference_is_the_drawn_unit_law():
    for code in (0, 1, 15, 16, 30, 31):
        assert reference_capacitance(code, CELL) == pytest.approx(ring_cells(code) * CELL, rel=1e-12)


def test_wiring_terms_land_on_their_sides():
    base_across, base_ground = reference_sides(16, CELL)
    across, ground = reference_sides(16, CELL, ReferenceWiring(across=50e-15))
    assert (across - base_across, ground - base_ground) == (pytest.approx(50e-15), pytest.approx(0.0))
    across, ground = reference_sides(16, CELL, ReferenceWiring(to_ground=70e-15))
    assert (across - base_across, ground - base_ground) == (pytest.approx(0.0), pytest.approx(70e-15))


def test_set_and_clear_units_carry_their_plate_wiring():
    wiring = ReferenceWiring(plate_x=2e-15, plate_drv=1e-15, plate_ground=3e-15)
    # every unit set: each plate's coupling to x joins C_dx
    across, ground = reference_sides(31, CELL, wiring)
    assert across == pytest.approx((143 + 62) * CELL + 31 * 2e-15)
    assert ground == pytest.approx(0.0)
    # every unit clear: a floating plate of 2 cells + 2 fF to x, 1 fF to drv, 1 cell + 3 fF to ground
    unit, shunt = 2 * CELL + 2e-15, CELL + 3e-15
    floating = unit + 1e-15 + shunt
    across, ground = reference_sides(0, CELL, wiring)
    assert across == pytest.approx(143 * CELL + 31 * unit * 1e-15 / floating)
    assert ground == pytest.approx(31 * unit * shunt / floating)


def test_eight_units_in_place_of_sixteen_move_the_reference_by_several_percent():
    wiring = ReferenceWiring(across=69e-15, to_ground=103e-15, plate_x=1.85e-15, plate_drv=0.78e-15,
                             plate_ground=2.73e-15)
    change = reference_capacitance(16, CELL, wiring) / reference_capacitance(8, CELL, wiring) - 1
    assert 0.06 < change < 0.10


@pytest.mark.parametrize("code", [-1, 32, 16.0, True, None])
def test_reference_rejects_codes_outside_the_array(code):
    with pytest.raises(MeasurementError):
        reference_capacitance(code, CELL)


def test_reference_rejects_an_unusable_cell():
    with pytest.raises(MeasurementError):
        reference_capacitance(16, 0.0)


# SENSOR RING FIT

def test_fit_known_answer_in_both_orders():
    r_eff, offset = 800e3, 30e-15
    period = lambda c: 2 * LN3 * r_eff * (c + offset)  # noqa: E731
    for points in (((2e-12, period(2e-12)), (8e-12, period(8e-12))),
                   ((8e-12, period(8e-12)), (2e-12, period(2e-12)))):
        fitted = fit_sensor_ring(*points)
        assert fitted == (pytest.approx(r_eff), pytest.approx(offset, abs=1e-19))


def test_fit_a_halved_period_halves_r_eff_only():
    period = lambda c: LN3 * 800e3 * (c + 30e-15)  # noqa: E731
    r_eff, offset = fit_sensor_ring((2e-12, period(2e-12)), (8e-12, period(8e-12)))
    assert r_eff == pytest.approx(400e3)
    assert offset == pytest.approx(30e-15, abs=1e-19)


@pytest.mark.parametrize("first, second", [
    ((2e-12, 4e-6), (2e-12, 5e-6)),          # one capacitance twice
    ((2e-12, 5e-6), (8e-12, 4e-6)),          # period falls with C (frequency in place of period)
    ((2e-12, float("nan")), (8e-12, 1e-5)),
    ((2e-12, -4e-6), (8e-12, 1e-5)),
    ((2e-12, "4u"), (8e-12, 1e-5)),
])
def test_fit_rejects_unusable_points(first, second):
    with pytest.raises(MeasurementError):
        fit_sensor_ring(first, second)


def test_line_intercept_of_a_straight_line_and_of_the_lead():
    assert line_intercept(lambda c: 3 * (c + 20e-15), 2e-12, 8e-12) == pytest.approx(20e-15)
    # 60 fF on x gives about 0.39 of itself
    share = line_intercept(lambda c: c_ring(c, 60e-15), 2e-12, 8e-12)
    assert share == pytest.approx(0.39 * 60e-15, rel=0.02)


# WORST ERROR

def test_worst_error_in_both_orders():
    points = [("1pf", 0.505, 0.5), ("10pf", 4.98, 5.0)]
    assert worst_error_pct(points) == ("1pf", pytest.approx(1.0))
    assert worst_error_pct(reversed(points)) == ("1pf", pytest.approx(1.0))
    assert worst_error_pct([("4pf", 1.98, 2.0), ("1pf", 0.5005, 0.5)]) == ("4pf", pytest.approx(1.0))


def test_model_and_transistor_are_not_interchangeable():
    # |model/transistor - 1|, so the transistors are the reference of the figure
    assert worst_error_pct([("1pf", 1.0, 0.8)])[1] == pytest.approx(25.0)
    assert worst_error_pct([("1pf", 0.8, 1.0)])[1] == pytest.approx(20.0)


@pytest.mark.parametrize("points", [[], [("1pf", 0.0, 0.5)], [("1pf", 0.5, float("inf"))],
                                    [("1pf", None, 0.5)], [("1pf", "0.5", 0.5)]])
def test_worst_error_rejects_missing_or_garbled_points(points):
    with pytest.raises(MeasurementError):
        worst_error_pct(points)
