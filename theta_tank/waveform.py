import os
import sys
from pathlib import Path

import numpy as np

# a crossing is fitted with a cubic through four samples
MIN_POINTS = 4


class MeasurementError(Exception):
    pass


def read_waveform(path, columns):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into named arrays.

    The first column must be named time and increase strictly. Every name in
    columns must be present. Returns a dict from column name to array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    text = path.read_text(errors="replace")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    names = lines[0][1].split()
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, expected 'time'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: repeated column {', '.join(repeated)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(
            f"{path}: missing column {', '.join(missing)} (found {', '.join(names)})")

    rows = lines[1:]
    if len(rows) < MIN_POINTS:
        raise MeasurementError(
            f"{path}: too few time points ({len(rows)}, at least {MIN_POINTS} needed)")

    # values
    values = []
    for number, line in rows:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} values for {len(names)} columns")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(
                f"{path}, line {number}: not a number in {line.strip()!r}") from None
    table = np.array(values)
    infinite = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if infinite.size:
        raise MeasurementError(f"{path}, line {rows[infinite[0]][0]}: value is not finite")

    # time axis
    time = table[:, 0]
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        row = stalled[0] + 1
        raise MeasurementError(
            f"{path}, line {rows[row][0]}: time does not increase "
            f"({time[row - 1]:.9g} s, then {time[row]:.9g} s)")

    return {name: table[:, names.index(name)] for name in ["time", *columns]}


def signoff_dir():
    """The folder named by SIGNOFF_DIR, which must exist."""
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasurementError("SIGNOFF_DIR is not set")
    directory = Path(value)
    if not directory.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {directory} is not a folder")
    return directory


def format_figure(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return f"{name} = {value:.10g}"


def run_post(compute):
    """Print the figures that compute() returns as 'name = number' lines.

    On a MeasurementError nothing goes to standard output, the message goes to
    standard error and the exit status is 1.
    """
    try:
        lines = [format_figure(name, value) for name, value in compute().items()]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
