import numpy as np
import pytest

from corcdc import MeasurementError
from corcdc.trim import C_NOM, CODES, averaged_ratio, search, target_ratio

C_FIXED = 1.70e-12
C_UNIT = 19.7e-15
C_OFF = 40e-15
C_TRIM = 4e-12
CYCLES = 128


class ReferenceRing:
    """Reference ring against a fixed sensor, read as f_ref/f_sns."""

    def __init__(self, c_sensor=C_TRIM, scale=1.0, carry_error=0.0, swapped=False):
        self.c_sensor = c_sensor
        self.scale = scale
        self.carry_error = carry_error
        self.swapped = swapped
        self.calls = []

    def c_ref(self, code):
        return self.scale * (C_FIXED + code * C_UNIT + (self.carry_error if code >= 16 else 0.0))

    def ratio(self, code):
        ratio = (self.c_sensor + C_OFF) / self.c_ref(code)
        return 1.0 / ratio if self.swapped else ratio

    def __call__(self, code):
        self.calls.append(code)
        return self.ratio(code)

    def best_code(self, target):
        return min(CODES, key=lambda code: abs(self.ratio(code) - target))

    def step(self, code):
        upper = min(code + 1, CODES[-1])
        return self.ratio(upper - 1) - self.ratio(upper)


class CountedRing(ReferenceRing):
    """Ring read through averaged counter codes with quantisation and one count of noise."""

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


def check_trials(ring, result):
    assert len(ring.calls) <= 6
    assert len(set(ring.calls)) == len(ring.calls)
    assert [code for code, _ in result.trials] == ring.calls
    assert ring.calls[:2] == [0, 31]


# KNOWN RATIOS

def test_target_is_capacitance_ratio():
    assert target_ratio(4e-12, 0.0, c_nom=2e-12) == 2.0
    assert target_ratio(2e-12, 0.0, c_nom=4e-12) == 0.5
    assert target_ratio(C_TRIM, C_OFF) == pytest.approx(2.02, rel=1e-12)
    assert target_ratio(C_TRIM, -C_OFF) == pytest.approx(1.98, rel=1e-12)


@pytest.mark.parametrize("args", [(0.0, C_OFF), (C_TRIM, float("nan")), (C_TRIM, C_OFF, 0.0), (1e-12, -2e-12)])
def test_unusable_target_raises(args):
    with pytest.raises(MeasurementError):
        target_ratio(*args)


# NOISELESS SEARCH

@pytest.mark.parametrize("scale, code", [(1.0, 15), (0.9, 27), (1.1, 6)])
def test_trim_code_at_cap_corners(scale, code):
    ring = ReferenceRing(scale=scale)
    result = search(ring, target_ratio(C_TRIM, C_OFF))
    assert result.code == code
    assert result.ratio == ring.ratio(code)
    check_trials(ring, result)


@pytest.mark.parametrize("scale", np.linspace(0.87, 1.17, 31))
@pytest.mark.parametrize("carry_error", [0.0, 0.6 * C_UNIT, -0.6 * C_UNIT])
def test_search_finds_nearest_code(scale, carry_error):
    ring = ReferenceRing(scale=scale, carry_error=carry_error)
    target = target_ratio(C_TRIM, C_OFF)
    result = search(ring, target)
    assert result.code == ring.best_code(target)
    check_trials(ring, result)


def test_target_just_outside_range_gives_end_code():
    ring = ReferenceRing()
    step = (ring.ratio(0) - ring.ratio(31)) / 31
    assert search(ReferenceRing(), ring.ratio(0) + 0.4 * step).code == 0
    assert search(ReferenceRing(), ring.ratio(31) - 0.4 * step).code == 31


@pytest.mark.parametrize("side", [0, 31])
def test_target_out_of_range_raises(side):
    ring = ReferenceRing()
    step = (ring.ratio(0) - ring.ratio(31)) / 31
    target = ring.ratio(0) + 0.6 * step if side == 0 else ring.ratio(31) - 0.6 * step
    with pytest.raises(MeasurementError, match="outside the trim range"):
        search(ReferenceRing(), target)


# COUNTED SEARCH

@pytest.mark.parametrize("scale", np.linspace(0.88, 1.16, 15))
def test_counted_search_lands_within_half_step(scale):
    rng = np.random.default_rng(2024)
    ring = CountedRing(rng, conversions=64, scale=scale)
    target = target_ratio(C_TRIM, C_OFF)
    result = search(ring, target)
    best = ring.best_code(target)
    check_trials(ring, result)

    # an adjacent code only when the target sits within the averaged noise of a boundary
    error_steps = abs(ring.ratio(result.code) - target) / ring.step(result.code)
    assert result.code == best or (abs(result.code - best) == 1 and error_steps < 0.55)


@pytest.mark.parametrize("toward, expected", [(+1, 15), (-1, 16)])
def test_count_near_step_boundary(toward, expected):
    rng = np.random.default_rng(7)
    ring = ReferenceRing()
    boundary = 0.5 * (ring.ratio(15) + ring.ratio(16))
    target = boundary + toward * 0.3 / CYCLES

    for _ in range(10):
        counted = CountedRing(rng, conversions=128)
        assert search(counted, target).code == expected


# SWAPPED AND BROKEN READINGS

def test_swapped_rings_raise():
    ring = ReferenceRing(swapped=True)
    with pytest.raises(MeasurementError, match="swapped"):
        search(ring, target_ratio(C_TRIM, C_OFF))


def test_inverted_target_raises():
    with pytest.raises(MeasurementError, match="outside the trim range"):
        search(ReferenceRing(), 1.0 / target_ratio(C_TRIM, C_OFF))


def test_non_monotonic_reading_raises():
    ring = ReferenceRing()

    def glitched(code):
        ratio = ring(code)
        return ratio * 1.2 if code not in (0, 31) else ratio

    with pytest.raises(MeasurementError, match="does not fall"):
        search(glitched, target_ratio(C_TRIM, C_OFF))


@pytest.mark.parametrize("bad", [float("nan"), -2.0, 0.0, float("inf")])
def test_bad_measurement_raises(bad):
    ring = ReferenceRing()

    def broken(code):
        return bad if code == 31 else ring(code)

    with pytest.raises(MeasurementError, match="not a measurement"):
        search(broken, target_ratio(C_TRIM, C_OFF))


def test_search_gives_up_after_six_trials():
    # monotonic but far from affine in 1/ratio
    def bent(code):
        return 2.0 * np.exp(-0.02 * code**2 / 31) + 1.0

    with pytest.raises(MeasurementError, match="did not settle"):
        search(bent, bent(9.5))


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
    from corcdc.trim import balanced_target

    target = balanced_target(100e-15)
    low, high = signed_error(100e-15, 1e-12, target), signed_error(100e-15, 10e-12, target)
    assert low == pytest.approx(-high, rel=1e-9)
    assert abs(low) == pytest.approx(0.892, abs=0.005)
    # the whole offset in the target leaves 100 fF, 1.11 % FS, at every point
    whole = target_ratio(4e-12, 100e-15)
    assert signed_error(100e-15, 10e-12, whole) == pytest.approx(1.111, abs=0.005)


def test_balanced_target_without_offset_is_plain_ratio():
    from corcdc.trim import balanced_target

    assert balanced_target(0.0) == pytest.approx(2.0, rel=1e-12)


def test_predicted_error_matches_ring():
    from corcdc.trim import predicted_error_pct_fs

    for target in (2.03, 1.98):
        ratio = ring_ratio_after_trim(target, 80e-15, 4e-12)
        for c_sensor in (1e-12, 10e-12):
            expected = abs(signed_error(80e-15, c_sensor, target))
            assert predicted_error_pct_fs(ratio, 80e-15, c_sensor) == pytest.approx(expected, rel=1e-9)


def test_cost_picks_the_neighbour_with_smaller_worst_error():
    from corcdc.trim import balanced_target, predicted_error_pct_fs

    def worst(ratio):
        return max(predicted_error_pct_fs(ratio, 100e-15, c) for c in (1e-12, 10e-12))

    steps = {code: 2.2 - 0.0138 * code for code in range(32)}
    target = balanced_target(100e-15)
    nearest = search(lambda code: steps[code], target)
    chosen = search(lambda code: steps[code], target, cost=worst)
    assert abs(chosen.code - nearest.code) <= 1
    assert worst(chosen.ratio) <= worst(nearest.ratio)
