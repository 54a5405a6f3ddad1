import re

from corcdc import MeasurementError

CODE_MAX = 2047  # saturated count, flagged by overflow

_RESULT_LINE = re.compile(r"^\s*(code|done|overflow)\s*=(.*)$", re.IGNORECASE)
_NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$")


def _integer(name, text):
    text = text.strip()
    if not _NUMBER.match(text):
        raise MeasurementError(f"{name} = {text!r} is not a number")
    value = float(text)
    if not value.is_integer():
        raise MeasurementError(f"{name} = {text!r} is not an integer")
    return int(value)


def parse_conversion(text):
    if not isinstance(text, str):
        raise MeasurementError(f"conversion output must be text, got {type(text).__name__}")

    results = {}
    for line in text.splitlines():
        match = _RESULT_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        value = _integer(name, match.group(2))
        if name in results and results[name] != value:
            raise MeasurementError(f"{name} reads both {results[name]} and {value}")
        results[name] = value

    for name in ("code", "done", "overflow"):
        if name not in results:
            raise MeasurementError(f"no {name} line in the conversion output")
    code, done, overflow = results["code"], results["done"], results["overflow"]

    if overflow not in (0, 1) or done not in (0, 1):
        raise MeasurementError(f"done = {done} and overflow = {overflow} must each be 0 or 1")
    if overflow == 1:
        raise MeasurementError(f"counter overflowed (code {code})")
    if done != 1:
        raise MeasurementError(f"conversion not done (done = {done})")
    if not 0 <= code <= CODE_MAX:
        raise MeasurementError(f"code {code} is outside 0 to {CODE_MAX}")
    if code == CODE_MAX:
        raise MeasurementError(f"code {code} is the saturated count but overflow is 0")
    return code
