import pytest

from corcdc import MeasurementError
from corcdc.runlog import analysis_seconds, measurements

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


LOG = """Node                                   Voltage
vdd                                    1.0
Measurements for Transient Analysis
t_first             =  4.216300e-05 at=  4.216300e-05
sensor_hz           =  3.512e+04
x_peak_v            =  failed
meas tran g1_peak_v max v(xdut.xsns_g1) from=1u to=2u failed!
g1_peak_v           =  0.91
total_uw = 2.3168960000e+01
mean_switch         =  5.467998e-10 from=  1.200000e-06 to=  8.250713e-06
Stack = 0 bytes.
No. of Data Rows : 4208
Total analysis time (seconds) = 131.4
sensor_hz           =  3.513e+04
"""


def test_measurements_keep_the_last_value_and_drop_failures():
    found = measurements(LOG)
    assert found == {"t_first": "4.216300e-05", "sensor_hz": "3.513e+04", "total_uw": "2.3168960000e+01",
                     "mean_switch": "5.467998e-10"}


def test_measurements_of_an_empty_log():
    assert measurements("") == {}
    with pytest.raises(MeasurementError):
        measurements(None)


# ENERGY OF A CONVERSION
CONVERSION = """t_en                =  2.000504e-06
energy              =  2.50833e-08 from=  2.00050e-06 to=  1.09057e-03
energy_nj = 2.5083340000e+01
"""


def test_conversion_energy_lines():
    found = measurements(CONVERSION)
    assert found["energy_nj"] == "2.5083340000e+01"
    assert found["energy"] == "2.50833e-08"


@pytest.mark.parametrize("text", [
    "energy_nj = 2.5O8334e+01\n",
    "energy_nj =\n",
    " meas tran energy_nj integ core_power from=2e-06 to=1.09e-03 failed!\nenergy_nj = 0\n",
])
def test_garbled_or_failed_energy_is_left_out(text):
    assert "energy_nj" not in measurements(text)
