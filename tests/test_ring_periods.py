import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from corcdc import MeasurementError  # noqa: E402
from ringsim import C_REFERENCE, SETTLE_PERIODS, first_record, nominal_period, ring_periods  # noqa: E402


def test_one_count_reads_both_rings():
    assert ring_periods(6) == {"sensor": 6, "reference": 6}


def test_a_pair_is_sensor_then_reference():
    assert ring_periods((3, 6)) == {"sensor": 3, "reference": 6}


@pytest.mark.parametrize("periods", [0, -1, 2.5, (3, 0), (3.0, 6), "6", True, (3,), (3, 6, 6)])
def test_counts_are_whole_and_positive(periods):
    with pytest.raises(MeasurementError):
        ring_periods(periods)


def test_first_record_follows_the_slower_ring():
    # one count for both rings: the slower ring's settling, counted and one more period
    assert first_record(10e-12, ring_periods(2)) == (SETTLE_PERIODS + 2 + 1) * nominal_period(10e-12)
    assert first_record(1e-12, ring_periods(6)) == (SETTLE_PERIODS + 6 + 1) * nominal_period(C_REFERENCE)


def test_first_record_takes_the_longer_of_two_counts():
    # three 10 pF periods against six of the reference: the sensor ring's record is longer
    assert first_record(10e-12, ring_periods((3, 6))) == (SETTLE_PERIODS + 3 + 1) * nominal_period(10e-12)
    # twelve reference periods outlast three 4 pF periods
    assert first_record(4e-12, ring_periods((3, 12))) == (SETTLE_PERIODS + 12 + 1) * nominal_period(C_REFERENCE)
