from pathlib import Path

import pytest

from corcdc import MeasurementError
from corcdc.flowreport import corner_power, metric, read_metrics

CASES = Path(__file__).parent / "cases"
CORNERS = ("slow", "fast")


# POWER TABLES

def test_power_of_each_corner():
    power = corner_power((CASES / "flow_power.rpt").read_text(), CORNERS)
    assert power == {"slow": pytest.approx(2.43e-6), "fast": pytest.approx(3.44e-6)}


def test_a_total_outside_the_power_section_is_not_read():
    text = (CASES / "flow_power.rpt").read_text()
    assert 0.999 not in corner_power(text, CORNERS).values()


def test_missing_corner_fails():
    text = (CASES / "flow_power.rpt").read_text()
    slow_only = text[: text.index("Corner: fast\nGroup")]
    with pytest.raises(MeasurementError, match="fast"):
        corner_power(slow_only, CORNERS)


def test_report_without_power_section_fails():
    text = (CASES / "flow_power.rpt").read_text()
    with pytest.raises(MeasurementError, match="report_power"):
        corner_power(text[: text.index("finish report_power")], CORNERS)


def test_garbled_total_fails():
    text = (CASES / "flow_power.rpt").read_text().replace("2.43e-06 100.0%", "2.4?e-06 100.0%")
    with pytest.raises(MeasurementError, match="unparsed"):
        corner_power(text, CORNERS)


def test_table_without_corner_heading_fails():
    text = (CASES / "flow_power.rpt").read_text().replace("Corner: slow\n", "")
    with pytest.raises(MeasurementError, match="corner heading"):
        corner_power(text, CORNERS)


# METRICS

def test_metrics_are_read():
    metrics = read_metrics(CASES / "flow_metrics.json")
    assert metric(metrics, "finish__timing__setup__ws") == pytest.approx(1299.4)
    assert metric(metrics, "finish__timing__hold__ws") == pytest.approx(0.1145)


@pytest.mark.parametrize(
    "key",
    ["finish__timing__fmax", "finish__flow__warnings__count", "finish__timing__drv__max_slew", "detailedroute__route__drc_errors"],
)
def test_metric_that_is_not_a_number_fails(key):
    metrics = read_metrics(CASES / "flow_metrics.json")
    with pytest.raises(MeasurementError, match=key):
        metric(metrics, key)


def test_missing_or_garbled_metrics_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_metrics(tmp_path / "6_report.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"finish__timing__setup__ws": 1299.4,')
    with pytest.raises(MeasurementError, match="not JSON"):
        read_metrics(garbled)
