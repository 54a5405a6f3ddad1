import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from corcdc import MeasurementError  # noqa: E402
from ringsim import ring_periods  # noqa: E402


def test_one_count_reads_both_rings():
    assert ring_periods(6) == {"sensor": 6, "reference": 6}


def test_a_pair_is_sensor_then_reference():
    assert ring_periods((3, 6)) == {"sensor": 3, "reference": 6}


@pytest.mark.parametrize("periods", [0, -1, 2.5, (3, 0), (3.0, 6), "6", True])
def test_counts_are_whole_and_positive(periods):
    with pytest.raises(MeasurementError):
        ring_periods(periods)
