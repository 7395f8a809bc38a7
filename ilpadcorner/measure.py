"""Reading a session log: every measurement of every point, or an error."""

import math
import re
from pathlib import Path

# an operating point that only ngspice's pseudo-transient fallback reached is not trusted
FAILED_OPERATING_POINT = "source stepping failed"

VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class MeasurementError(Exception):
    pass


def parse(log, points):
    """Values by point id and measurement name.

    A measurement that ngspice could not make prints no value line, so a missing
    name is an error that names it, the point and the log.
    """
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"session log {log} is missing")
    blocks = {}
    ended = set()
    current = last = None
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        # standard error can land just outside the point that caused it, so look everywhere
        if FAILED_OPERATING_POINT in line:
            raise MeasurementError(
                f"{log}:{number}: an operating point did not converge by gmin or source stepping "
                f"(in or after point {current or last}); see {log}"
            )
        if words[:1] == ["ilpc-point"] and len(words) == 2:
            if current is not None:
                raise MeasurementError(f"{log}:{number}: point {words[1]} starts inside {current}")
            current = words[1]
            if current in blocks:
                raise MeasurementError(f"{log}:{number}: point {current} appears twice")
            blocks[current] = {}
            continue
        if words[:1] == ["ilpc-end"] and len(words) == 2:
            if current != words[1]:
                raise MeasurementError(f"{log}:{number}: end of {words[1]} outside its point")
            ended.add(current)
            last, current = current, None
            continue
        if current is None:
            continue
        match = VALUE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in blocks[current]:
                raise MeasurementError(f"{log}:{number}: {name} printed twice in point {current}")
            blocks[current][name] = value

    results = {}
    for point in points:
        if point.id not in blocks:
            raise MeasurementError(
                f"point {point.id} (temperature {point.temp} C) never started; see {log}"
            )
        if point.id not in ended:
            raise MeasurementError(
                f"point {point.id} (temperature {point.temp} C) never completed; "
                f"the log is cut short or ngspice stopped; see {log}"
            )
        values = blocks[point.id]
        for name in point.names:
            if name not in values:
                raise MeasurementError(
                    f"measurement {name} failed at point {point.id} "
                    f"(temperature {point.temp} C, load index {point.load_index}, "
                    f"slew index {point.slew_index}); see {log}"
                )
            if not math.isfinite(values[name]):
                raise MeasurementError(f"measurement {name} is not finite at point {point.id}; see {log}")
        reach = values.get("ilpc_reach")
        if reach is not None and reach < point.end_ns * 1e-9 * (1 - 1e-9):
            raise MeasurementError(
                f"transient of point {point.id} stopped at {reach * 1e9:.4g} ns before its window "
                f"ends at {point.end_ns:.4g} ns, after two retries with half the step; see {log}"
            )
        results[point.id] = {name: values[name] for name in point.names}
    return results
