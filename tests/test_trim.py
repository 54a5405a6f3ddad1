import re
from pathlib import Path

import numpy as np
import pytest

from corcdc import MeasurementError
from corcdc.trim import (
    C_NOM,
    C_TRIM,
    CODES,
    FIXED_CELLS,
    LAW_MARGIN,
    MAX_TRIALS,
    MID_CODE,
    SHUNT_CELLS,
    UNIT_CELLS,
    averaged_ratio,
    balanced_target,
    predicted_error_pct_fs,
    ring_cells,
    search,
    target_ratio,
)

ARRAY = Path(__file__).resolve().parent.parent / "circuits" / "cdc_ref_trim.spice"
C_CELL = 11.2e-15
C_OFF = 80e-15  # three times the drawn core's, so that a wrong sign moves the prediction by codes
CYCLES = 128
BIT_UNITS = [1, 2, 4, 8, 16]


class RingPair:
    """Reference ring against a 4 pF sensor ring from the drawn unit law, read as f_ref/f_sns.

    scale is the cell's value against the drawn one, gain the rings' own frequency
    ratio error, and mismatch the spread of every cell.
    """

    def __init__(self, scale=1.0, gain=1.0, mismatch=0.0, seed=0, c_offset=C_OFF, swapped=False):
        rng = np.random.default_rng(seed)
        units = sum(BIT_UNITS)
        self.fixed = scale * (FIXED_CELLS + mismatch * rng.standard_normal(FIXED_CELLS).sum())
        self.units = scale * (1 + mismatch * rng.standard_normal((units, UNIT_CELLS + SHUNT_CELLS)))
        self.gain = gain
        self.c_offset = c_offset
        self.swapped = swapped
        self.calls = []

    def c_ring(self, code):
        on = np.repeat([(code >> bit) & 1 for bit in range(5)], BIT_UNITS).astype(bool)
        plates = self.units[:, :UNIT_CELLS].sum(axis=1)
        shunts = self.units[:, UNIT_CELLS:].sum(axis=1)
        c_dx = self.fixed + plates[on].sum()
        c_xg = (plates * shunts / (plates + shunts))[~on].sum()
        c_total = c_dx + c_xg
        return C_CELL * c_total * np.log(1 + 2 * c_dx / c_total) / np.log(3)

    def ratio(self, code):
        ratio = self.gain * (C_TRIM + self.c_offset) / (self.c_ring(code) + self.c_offset)
        return 1.0 / ratio if self.swapped else ratio

    def __call__(self, code):
        self.calls.append(code)
        return self.ratio(code)

    def best_code(self, cost):
        return min(CODES, key=lambda code: cost(self.ratio(code)))

    def step(self, code):
        upper = min(code + 1, CODES[-1])
        return self.ratio(upper - 1) - self.ratio(upper)


class CountedRing(RingPair):
    """Ring pair read through averaged counter codes with quantisation and one count of noise."""

    def __init__(self, rng, conversions, **ring):
        super().__init__(**ring)
        self.rng = rng
        self.conversions = conversions

    def __call__(self, code):
        self.calls.append(code)
        exact = CYCLES * self.ratio(code)
        counts = np.floor(exact + self.rng.random(self.conversions))
        counts += self.rng.integers(-1, 2, self.conversions)
        return averaged_ratio(counts.astype(int), CYCLES)


def nearest(target):
    return lambda ratio: abs(ratio - target)


def worst(c_offset):
    return lambda ratio: max(predicted_error_pct_fs(ratio, c_offset, sensor) for sensor in (1e-12, 10e-12))


def check_trials(ring, result, readings=3):
    assert ring.calls[0] == MID_CODE
    assert len(ring.calls) <= readings
    assert len(set(ring.calls)) == len(ring.calls)
    assert [code for code, _ in result.trials] == ring.calls
    assert result.ratio == ring.ratio(result.code)


# KNOWN RATIOS

def test_target_is_capacitance_ratio():
    assert target_ratio(4e-12, 0.0, c_nom=2e-12) == 2.0
    assert target_ratio(2e-12, 0.0, c_nom=4e-12) == 0.5
    assert target_ratio(C_TRIM, C_OFF) == pytest.approx(2.04, rel=1e-12)
    assert target_ratio(C_TRIM, -C_OFF) == pytest.approx(1.96, rel=1e-12)


@pytest.mark.parametrize("args", [(0.0, C_OFF), (C_TRIM, float("nan")), (C_TRIM, C_OFF, 0.0), (1e-12, -2e-12)])
def test_unusable_target_raises(args):
    with pytest.raises(MeasurementError):
        target_ratio(*args)


# DRAWN UNIT LAW

def test_cell_counts_match_the_drawn_array():
    names = [line.split()[0] for line in ARRAY.read_text().splitlines() if re.match(r"x[fus]\d", line)]
    assert sum(name.startswith("xf") for name in names) == FIXED_CELLS
    assert sum(name.startswith("xu") for name in names) == UNIT_CELLS * sum(BIT_UNITS)
    assert sum(name.startswith("xs") for name in names) == SHUNT_CELLS * sum(BIT_UNITS)


def test_ring_cells_at_known_codes():
    # every unit set: C_dx alone
    assert ring_cells(31) == pytest.approx(205, rel=1e-12)
    # every unit off: 143 cells on the driven plate, 31 times 2/3 of a cell to vss
    assert ring_cells(0) == pytest.approx(163.667 * np.log(1 + 286 / 163.667) / np.log(3), rel=1e-5)
    assert ring_cells(MID_CODE) * C_CELL == pytest.approx(2.0028e-12, rel=1e-4)
    steps = np.diff([ring_cells(code) for code in CODES])
    assert steps.min() > 1.73 and steps.max() < 1.78


@pytest.mark.parametrize("code", [-1, 32, 16.0, True])
def test_ring_cells_outside_codes_raise(code):
    with pytest.raises(MeasurementError, match="trim code"):
        ring_cells(code)


# SEARCH BY PREDICTION

@pytest.mark.parametrize("scale, code", [(1.0, 14), (0.9, 25), (1.1, 5)])
def test_known_ratio_predicts_the_code(scale, code):
    ring = RingPair(scale=scale)
    target = target_ratio(C_TRIM, 0.0)
    result = search(ring, target, C_OFF)
    assert result.code == code == ring.best_code(nearest(target))
    # the law through mid-code names the code, read next
    assert ring.calls[1] == code
    check_trials(ring, result)


@pytest.mark.parametrize("scale", np.linspace(0.87, 1.14, 19))
@pytest.mark.parametrize("gain, mismatch, seed", [(1.0, 0.0, 0), (1.01, 0.003, 1), (0.99, 0.003, 2)])
def test_search_lands_on_best_code(scale, gain, mismatch, seed):
    ring = RingPair(scale=scale, gain=gain, mismatch=mismatch, seed=seed)
    cost = worst(C_OFF)
    result = search(ring, balanced_target(C_OFF), C_OFF, cost=cost)
    assert result.code == ring.best_code(cost)
    check_trials(ring, result)


@pytest.mark.parametrize("share, readings", [(0.05, 2), (0.3, 2), (0.45, 3), (0.55, 3), (0.7, 2), (0.95, 2)])
def test_neighbour_read_only_near_the_boundary(share, readings):
    # target share of the way from code 10 to code 11, chosen by the nearer ratio
    ring = RingPair()
    target = ring.ratio(10) - share * (ring.ratio(10) - ring.ratio(11))
    result = search(ring, target, C_OFF)
    assert result.code == (10 if share < 0.5 else 11)
    assert len(ring.calls) == readings
    check_trials(ring, result)


@pytest.mark.parametrize("error", [-0.15, 0.15])
def test_neighbour_read_where_the_law_missed_the_reading(error):
    # the predicted code reads off the law through mid-code by more than LAW_TOLERANCE
    ring = RingPair()
    target = ring.ratio(10) - 0.1 * (ring.ratio(10) - ring.ratio(11))
    mid = ring.ratio(MID_CODE)

    def skewed(code):
        ratio = ring(code)
        return ratio if code == MID_CODE else mid + (ratio - mid) * (1 + error)

    search(skewed, target, C_OFF)
    assert len(ring.calls) >= 3


def test_kept_reading_beats_a_nearer_neighbour():
    # the neighbour left unread, even LAW_MARGIN of a step nearer the target, costs more
    cost = worst(C_OFF)
    for scale in np.linspace(0.87, 1.14, 28):
        ring = RingPair(scale=scale, gain=1.005, mismatch=0.003, seed=3)
        result = search(ring, balanced_target(C_OFF), C_OFF, cost=cost)
        assert result.code == ring.best_code(cost)
        across = result.code + (1 if result.ratio >= balanced_target(C_OFF) else -1)
        if across not in ring.calls:
            nearer = ring.ratio(across) + LAW_MARGIN * (result.ratio - ring.ratio(across))
            assert cost(result.ratio) <= cost(nearer)


# inside the range, and within half a step beyond it
@pytest.mark.parametrize("end, scale", [(0, 1.16), (0, 1.165), (31, 0.855), (31, 0.853)])
def test_end_codes(end, scale):
    ring = RingPair(scale=scale)
    target = target_ratio(C_TRIM, 0.0)
    assert ring.best_code(nearest(target)) == end
    result = search(ring, target, C_OFF)
    assert result.code == end
    check_trials(ring, result)


@pytest.mark.parametrize("end", [0, 31])
def test_target_within_half_step_beyond_an_end(end):
    ring = RingPair()
    side = 1 if end == 0 else -1
    target = ring.ratio(end) + side * 0.4 * ring.step(end)
    assert search(RingPair(), target, C_OFF).code == end
    with pytest.raises(MeasurementError, match="outside the trim range"):
        search(RingPair(), ring.ratio(end) + side * 0.6 * ring.step(end), C_OFF)


@pytest.mark.parametrize("lower_is_nearer", [True, False])
def test_cost_picks_between_bracketing_codes(lower_is_nearer):
    ring = RingPair()
    share = 0.3 if lower_is_nearer else 0.7
    target = ring.ratio(10) - share * (ring.ratio(10) - ring.ratio(11))
    assert search(RingPair(), target, C_OFF).code == (10 if lower_is_nearer else 11)

    # a cost of the opposite sense picks the other code
    far = lambda ratio: -abs(ratio - target)  # noqa: E731
    assert search(RingPair(), target, C_OFF, cost=far).code == (11 if lower_is_nearer else 10)


def test_cost_picks_the_neighbour_with_smaller_worst_error():
    cost = worst(100e-15)
    target = balanced_target(100e-15)
    for scale in (0.95, 1.0, 1.05):
        nearest_code = search(RingPair(scale=scale), target, 100e-15).code
        chosen = search(RingPair(scale=scale), target, 100e-15, cost=cost)
        assert abs(chosen.code - nearest_code) <= 1
        assert cost(chosen.ratio) == min(cost(RingPair(scale=scale).ratio(code)) for code in CODES)


# COUNTED SEARCH

@pytest.mark.parametrize("scale", np.linspace(0.88, 1.12, 9))
def test_counted_search_lands_within_half_step(scale):
    rng = np.random.default_rng(2024)
    ring = CountedRing(rng, conversions=64, scale=scale)
    target = balanced_target(C_OFF)
    result = search(ring, target, C_OFF)
    best = ring.best_code(nearest(target))
    assert ring.calls[0] == MID_CODE and len(ring.calls) <= 4

    # an adjacent code only when the target sits within the averaged noise of a boundary
    error_steps = abs(ring.ratio(result.code) - target) / ring.step(result.code)
    assert result.code == best or (abs(result.code - best) == 1 and error_steps < 0.55)


# SWAPPED AND BROKEN READINGS

def test_swapped_rings_raise():
    with pytest.raises(MeasurementError, match="swapped"):
        search(RingPair(swapped=True), balanced_target(C_OFF), C_OFF)


def test_inverted_target_raises():
    with pytest.raises(MeasurementError, match="outside the trim range"):
        search(RingPair(), 1.0 / balanced_target(C_OFF), C_OFF)


def test_non_monotonic_reading_raises():
    ring = RingPair()

    def glitched(code):
        return ring(code) * (1.0 if code == MID_CODE else 0.9)

    with pytest.raises(MeasurementError, match="does not fall"):
        search(glitched, balanced_target(C_OFF), C_OFF)


@pytest.mark.parametrize("bad", [None, "2.01", "2.0x", b"2", [2.0], True, float("nan"), float("inf"), -2.0, 0.0])
@pytest.mark.parametrize("reading", [1, 2])
def test_missing_or_garbled_reading_raises(bad, reading):
    ring = RingPair()

    def broken(code):
        return bad if len(ring.calls) == reading - 1 else ring(code)

    with pytest.raises(MeasurementError, match="not a measurement"):
        search(broken, balanced_target(C_OFF), C_OFF)


def test_reading_that_leaves_no_reference_raises():
    with pytest.raises(MeasurementError, match="no reference capacitance"):
        search(lambda code: 1e3, 2.0, C_OFF)


@pytest.mark.parametrize("c_offset", [float("nan"), float("inf")])
def test_unusable_offset_raises(c_offset):
    with pytest.raises(MeasurementError, match="offset"):
        search(RingPair(), 2.0, c_offset)


def test_search_gives_up_after_max_trials():
    calls = []

    # a step a twentieth of the law's, so every prediction falls one code short
    def flat(code):
        calls.append(code)
        return 2.2 - 0.001 * code

    with pytest.raises(MeasurementError, match="did not settle"):
        search(flat, flat(9.5), 0.0)
    assert calls[1:] == [16, 15, 14, 13, 12, 11]
    assert len(calls) == 1 + MAX_TRIALS


# AVERAGED COUNTS

def test_averaged_ratio_known_mean():
    assert averaged_ratio([256, 257, 255, 256]) == 2.0
    assert averaged_ratio(np.array([258, 259]), cycles=128) == pytest.approx(258.5 / 128, rel=1e-15)
    assert averaged_ratio([256.0, 257.0], cycles=64) == pytest.approx(256.5 / 64, rel=1e-15)
    assert averaged_ratio([0, 2046]) == pytest.approx(1023 / 128, rel=1e-15)


@pytest.mark.parametrize(
    "counts, message",
    [
        ([256, 2047, 256], "overflowed"),
        ([256, None, 256], "not an integer"),
        ([256, "7x2", 256], "not an integer"),
        ([256, "256", 256], "not an integer"),
        ([256, 256.5], "not an integer"),
        ([256, float("nan")], "not an integer"),
        ([256, True], "not an integer"),
        ([256, -1], "outside"),
        ([256, 2048], "outside"),
        ([], "no counts"),
        (None, "sequence"),
        ("256", "sequence"),
    ],
)
def test_bad_counts_raise(counts, message):
    with pytest.raises(MeasurementError, match=message):
        averaged_ratio(counts)


@pytest.mark.parametrize("cycles", [0, -128, 128.0, True])
def test_bad_cycles_raise(cycles):
    with pytest.raises(MeasurementError, match="cycles"):
        averaged_ratio([256], cycles=cycles)


def test_nominal_reference_is_two_picofarad():
    assert C_NOM == 2.0e-12
    assert list(CODES) == list(range(32))


# BALANCED OFFSET TARGET
def ring_ratio_after_trim(target, c_offset, c_sensor, c_trim=4e-12, c_nom=2e-12):
    reference = (c_trim + c_offset) / target
    return (c_sensor + c_offset) / reference


def signed_error(c_offset, c_sensor, target):
    return (ring_ratio_after_trim(target, c_offset, c_sensor) - c_sensor / 2e-12) * 2e-12 / 9e-12 * 100


def test_balanced_target_splits_offset_error():
    target = balanced_target(100e-15)
    low, high = signed_error(100e-15, 1e-12, target), signed_error(100e-15, 10e-12, target)
    assert low == pytest.approx(-high, rel=1e-9)
    assert abs(low) == pytest.approx(0.892, abs=0.005)
    # the whole offset in the target leaves 100 fF, 1.11 % FS, at every point
    whole = target_ratio(4e-12, 100e-15)
    assert signed_error(100e-15, 10e-12, whole) == pytest.approx(1.111, abs=0.005)


def test_balanced_target_without_offset_is_plain_ratio():
    assert balanced_target(0.0) == pytest.approx(2.0, rel=1e-12)


def test_predicted_error_matches_ring():
    for target in (2.03, 1.98):
        ratio = ring_ratio_after_trim(target, 80e-15, 4e-12)
        for c_sensor in (1e-12, 10e-12):
            expected = abs(signed_error(80e-15, c_sensor, target))
            assert predicted_error_pct_fs(ratio, 80e-15, c_sensor) == pytest.approx(expected, rel=1e-9)
