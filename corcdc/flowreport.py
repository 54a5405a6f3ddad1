import json
import math
import re
from pathlib import Path

from corcdc import MeasurementError

POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")


def read_metrics(path):
    """The metrics that one stage of the flow wrote, as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key):
    """One finite number from a stage's metrics."""
    if key not in metrics:
        raise MeasurementError(f"metric {key} is missing")
    value = metrics[key]
    # JSON booleans are ints in Python, and no metric read here is one
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"metric {key} is {value!r}, not a number")
    return float(value)


def corner_power(text, corners):
    """Total power in watts at each corner, from the report_power section's tables headed 'Corner: NAME'."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.rstrip().endswith("report_power")]
    if not starts:
        raise MeasurementError("the report has no report_power section")
    found = {}
    corner = None
    for line in lines[starts[-1] + 1 :]:
        if line.startswith("=" * 10):
            break
        heading = re.match(r"^Corner:\s*(\S+)\s*$", line)
        if heading:
            corner = heading.group(1)
            continue
        if not line.startswith("Total"):
            continue
        total = POWER_TOTAL.match(line)
        if total is None:
            raise MeasurementError(f"unparsed power line {line!r}")
        if corner is None:
            raise MeasurementError("a power table has no corner heading")
        if corner in found:
            raise MeasurementError(f"two power tables for corner {corner}")
        try:
            watts = float(total.group(4))
        except ValueError:
            raise MeasurementError(f"unparsed power line {line!r}") from None
        if not math.isfinite(watts) or watts <= 0:
            raise MeasurementError(f"total power {watts} at corner {corner}")
        found[corner] = watts
        corner = None
    missing = [name for name in corners if name not in found]
    if missing:
        raise MeasurementError(f"no power table for corner {', '.join(missing)}")
    return {name: found[name] for name in corners}
