"""Figures from the closing lines of the logic testbench."""

import math
import re

from corcdc import MeasurementError

COUNTS = ("checks", "failures", "unknown_outputs", "averaged_codes_missed")
REALS = ("averaged_worst_counts",)

_FIGURE = re.compile(r"^([a-z_]+) = (.*)$")
_COUNT = re.compile(r"^\d+$")
_FAIL = re.compile(r"^FAIL\b")


def figures(text):
    """name -> value of every closing figure, each printed exactly once.

    The bench prints one FAIL line a failed check, so their number must equal
    its failures figure. A figure that is missing, repeated or not a number fails.
    """
    if not isinstance(text, str):
        raise MeasurementError(f"the bench's output must be text, got {type(text).__name__}")
    found = {}
    fail_lines = 0
    for line in text.splitlines():
        if _FAIL.match(line):
            fail_lines += 1
            continue
        match = _FIGURE.match(line.strip())
        if not match or match.group(1) not in COUNTS + REALS:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasurementError(f"{name} is printed twice")
        found[name] = value.strip()

    values = {}
    for name in COUNTS + REALS:
        if name not in found:
            raise MeasurementError(f"no '{name} = ' line in the bench's output")
        value = found[name]
        if name in COUNTS:
            if not _COUNT.match(value):
                raise MeasurementError(f"{name} = {value!r} is not a count")
            values[name] = int(value)
        else:
            try:
                number = float(value)
            except ValueError:
                raise MeasurementError(f"{name} = {value!r} is not a number") from None
            if not math.isfinite(number) or number < 0:
                raise MeasurementError(f"{name} = {value!r} is not a distance in counts")
            values[name] = number

    if values["checks"] == 0:
        raise MeasurementError("the bench made no checks")
    if values["failures"] > values["checks"]:
        raise MeasurementError(f"{values['failures']} failures in {values['checks']} checks")
    if fail_lines != values["failures"]:
        raise MeasurementError(
            f"{fail_lines} FAIL lines against failures = {values['failures']}")
    return values
