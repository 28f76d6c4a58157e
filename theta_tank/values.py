import csv
import math
from collections import namedtuple
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]

Value = namedtuple("Value", "row where value unit netlist line")


class TableError(Exception):
    pass


def read_table(path, header, optional=()):
    """Non-blank lines of a CSV file with exactly the given header, as (line number, fields).

    Only the columns named in optional may be empty.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as stream:
        # a generated table may open with comment lines that name its generator
        reader = csv.reader(stream)
        first = next(reader, [])
        while first and first[0].startswith("#"):
            first = next(reader, [])
        if [field.strip() for field in first] != header:
            raise TableError(f"{path}, line {reader.line_num}: header is {','.join(first)!r}, "
                             f"expected {','.join(header)!r}")
        lines = []
        for fields in reader:
            if not any(field.strip() for field in fields):
                continue
            fields = [field.strip() for field in fields]
            empty = [name for name, field in zip(header, fields) if not field and name not in optional]
            if len(fields) != len(header) or empty:
                raise TableError(f"{path}, line {reader.line_num}: garbled line {','.join(fields)!r}")
            lines.append((reader.line_num, fields))
    return lines


def number(path, line, text, what):
    """A finite number from a table's field; nan and inf are refused."""
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}, line {line}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}, line {line}: {what} is {text}, not a finite number")
    return value


def read_values(path):
    """Every line of a signoff values.csv as a Value, each with a finite value."""
    return [Value(row, where, number(path, line, value, "value"), unit, netlist, line)
            for line, (row, where, value, unit, netlist) in read_table(path, HEADER, optional=["unit"])]
