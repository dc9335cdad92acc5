"""ngspice measure results."""

import math
import re

RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+from=\s*\S+\s+to=\s*\S+)?\s*$")
FAILED_CARD = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)\s.*\bfailed!\s*$", re.IGNORECASE)


class MeasureError(ValueError):
    pass


def read(text):
    """Map each measure name to its value, or to None where ngspice reports it failed."""
    results = {}

    def record(name, value):
        if name in results and results[name] != value:
            raise MeasureError(f"measure: {name} is reported twice, as {results[name]} and {value}")
        results[name] = value

    for line in text.splitlines():
        failed = FAILED_CARD.match(line)
        if failed:
            record(failed.group(1).lower(), None)
            continue
        match = RESULT.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if value.lower() == "failed":
            record(name, None)
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"measure: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"measure: {name} = {value} is not finite")
        record(name, number)
    return results


def figure(results, name):
    """Return one measured value; a missing or failed measure raises."""
    if name not in results:
        raise MeasureError(f"measure: {name} is not in the output")
    if results[name] is None:
        raise MeasureError(f"measure: {name} failed")
    return results[name]
