import math
import os
import sys
from pathlib import Path

import numpy as np

from flock.measure import MeasurementError


def run_folder():
    """The folder of the run being scored: SIGNOFF_DIR under the sign-off tool, else the current one."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def guarded(name, main, errors=()):
    """Run a post-processing main; a missing, short or garbled input fails the run with its reason."""
    try:
        main()
    except (MeasurementError, OSError, ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def read_columns(path, names):
    """Time and the named columns of a wrdata file written with one time column and vector names.
    The header must be exactly time followed by names, and every row numeric, complete and finite."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if header != ["time", *names]:
        raise MeasurementError(f"{path}: header {header} is not {['time', *names]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}: line {number} has {len(words)} of {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 10:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite sample")
    return data[:, 0], [data[:, index + 1] for index in range(len(names))]


def lo_period(path):
    """LO period in seconds from the one 'tlo = value' line that a deck writes."""
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) != 1 or lines[0].partition("=")[0].strip() != "tlo":
        raise MeasurementError(f"{path}: expected one line 'tlo = value'")
    value = lines[0].partition("=")[2]
    try:
        period = float(value)
    except ValueError:
        raise MeasurementError(f"{path}: '{value.strip()}' is not a number") from None
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"{path}: LO period {period} is not positive")
    return period
