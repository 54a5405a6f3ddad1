import math
import re

from corcdc import MeasurementError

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
