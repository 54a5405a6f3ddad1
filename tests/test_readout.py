import pytest

from corcdc import MeasurementError
from corcdc.readout import parse_conversion

GOOD = "code = 712\ndone = 1\noverflow = 0\n"

NGSPICE = """
Measurements for Transient Analysis

code                =  7.120000e+02
done                =  1.000000e+00
overflow            =  0.000000e+00
"""


def test_bench_lines():
    assert parse_conversion(GOOD) == 712


def test_ngspice_measure_lines():
    assert parse_conversion(NGSPICE) == 712


def test_repeated_equal_code_and_surrounding_log():
    text = "Note: no compatibility mode selected\ncode = 64\n" + "code = 64\ndone = 1\noverflow = 0\nencode = 3\n"
    assert parse_conversion(text) == 64


def test_code_zero_and_largest():
    assert parse_conversion("code = 0\ndone = 1\noverflow = 0") == 0
    assert parse_conversion("code = 2046\ndone = 1\noverflow = 0") == 2046


@pytest.mark.parametrize(
    "text, message",
    [
        ("done = 1\noverflow = 0\n", "no code line"),
        ("code = 7x2\ndone = 1\noverflow = 0\n", "not a number"),
        ("code = \ndone = 1\noverflow = 0\n", "not a number"),
        ("code = 712.5\ndone = 1\noverflow = 0\n", "not an integer"),
        ("code = 712 713\ndone = 1\noverflow = 0\n", "not a number"),
        ("code = 2047\ndone = 1\noverflow = 1\n", "overflowed"),
        ("code = 2047\ndone = 1\noverflow = 0\n", "saturated"),
        ("code = 712\ndone = 0\noverflow = 0\n", "not done"),
        ("code = 712\noverflow = 0\n", "no done line"),
        ("code = 712\ndone = 1\n", "no overflow line"),
        ("code = 712\ndone = 1\noverflow = 0\ncode = 713\n", "both 712 and 713"),
        ("code = -3\ndone = 1\noverflow = 0\n", "outside"),
        ("code = 2048\ndone = 1\noverflow = 0\n", "outside"),
        ("code = 712\ndone = 2\noverflow = 0\n", "0 or 1"),
        ("", "no code line"),
    ],
)
def test_bad_conversion_raises(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_conversion(text)


def test_non_text_raises():
    with pytest.raises(MeasurementError, match="text"):
        parse_conversion(b"code = 712\ndone = 1\noverflow = 0\n")
