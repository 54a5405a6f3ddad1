import pytest

from corcdc import MeasurementError
from corcdc.runlog import analysis_seconds

ONE_RUN = """
No. of Data Rows : 16125
Total analysis time (seconds) = 55.6466
Total elapsed time (seconds) = 56.080
"""

TWO_RUNS = """
Total analysis time (seconds) = 12.5
Total elapsed time (seconds) = 13.0
Reset re-loads circuit
Total analysis time (seconds) = 30.25
Total elapsed time (seconds) = 31.0
"""


def test_one_run():
    assert analysis_seconds(ONE_RUN) == pytest.approx(55.6466, rel=1e-12)


def test_runs_add_up_and_elapsed_time_is_not_counted():
    assert analysis_seconds(TWO_RUNS) == pytest.approx(42.75, rel=1e-12)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Total elapsed time (seconds) = 56.080\n",
        "Total analysis time (seconds) = fast\n",
        "Total analysis time (seconds) = nan\n",
        "Total analysis time (seconds) = -3\n",
        None,
    ],
)
def test_missing_or_garbled_time_raises(text):
    with pytest.raises(MeasurementError):
        analysis_seconds(text)
