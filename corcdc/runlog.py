import math
import re

from corcdc import MeasurementError

# name = value, alone or with ngspice's at=, from= and to= after it; "Stack = 0 bytes." is not one
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from|to)\s*=.*)?\s*$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!)", re.I)
_ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)


def analysis_seconds(text):
    """CPU seconds of every analysis in an ngspice log, summed over its rusage reports.

    ngspice restarts the count at each analysis, so a log with two runs reports two totals.
    """
    if not isinstance(text, str):
        raise MeasurementError(f"ngspice log must be text, got {type(text).__name__}")
    values = _ANALYSIS_TIME.findall(text)
    if not values:
        raise MeasurementError("no 'Total analysis time' line in the ngspice log")
    total = 0.0
    for value in values:
        try:
            seconds = float(value)
        except ValueError as error:
            raise MeasurementError(f"analysis time {value!r} is not a number") from error
        if not math.isfinite(seconds) or seconds < 0:
            raise MeasurementError(f"analysis time {value!r} is not a duration")
        total += seconds
    return total


def measurements(text):
    """name -> value text of each measurement printed in an ngspice log, the last one where a
    name repeats. A measurement that failed even once is left out, since ngspice would keep
    its old value in later expressions.
    """
    if not isinstance(text, str):
        raise MeasurementError(f"ngspice log must be text, got {type(text).__name__}")
    failed = set()
    values = {}
    for line in text.splitlines():
        failure = _FAILED.match(line)
        if failure:
            failed.add((failure.group(1) or failure.group(2)).lower())
            continue
        match = _VALUE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if value.lower() == "failed":
            failed.add(name)
        elif _NUMBER.match(value):
            values[name] = value
    return {name: value for name, value in values.items() if name not in failed}
