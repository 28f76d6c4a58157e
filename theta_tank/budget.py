import argparse
import math
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np

from theta_tank.calibration import CalibrationError, calibrate_curves
from theta_tank.values import TableError, number, read_table
from theta_tank.values import read_values as value_lines

CORNERS = ("tt", "slow", "fast")
SWEEPS_HEADER = ["corner", "temp_c", "code", "tune_v", "frequency_hz"]
CONDITIONS = ("supply_step_v", "temperature_change_c", "tail_change_pct")
# signoff marks a row schematic when any listed cell is; the models configuration
# simulates the drawn core extracted, with gate_divider, bias and buffer as schematics
NETLISTS = {"schematic": "extracted core", "layout": "extracted core", "configured": "configured"}

# the specification's main figure
LIMIT_MHZ = 1.0
MID_TUNE_V = 0.6
CALIBRATION_TEMP_C = 27.0
# the pushing rows step the tail current from 60% to 100% of nominal
PUSHING_STEP_PCT = 40.0

Figure = namedtuple("Figure", "value where corner sample netlist line")
Term = namedtuple("Term", "name basis source mhz")


class BudgetError(TableError):
    """An input of the budget that is out of shape."""


def known_corner(path, line, corner):
    if corner not in CORNERS:
        raise BudgetError(f"{path}, line {line}: unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return corner


def parse_where(path, line, where):
    """Corner and mismatch sample (None without one) of a place such as 'tt vtune=0.6' or 'tt sample 3'."""
    words = where.split()
    corner = known_corner(path, line, words[0])
    settings, sample = words[1:], None
    if len(settings) >= 2 and settings[-2] == "sample":
        if not settings[-1].isdigit():
            raise BudgetError(f"{path}, line {line}: sample {settings[-1]!r} is not a whole number")
        settings, sample = settings[:-2], int(settings[-1])
    for setting in settings:
        name, _, value = setting.partition("=")
        if not name or not value:
            raise BudgetError(f"{path}, line {line}: setting {setting!r} is not name=value")
    return corner, sample


def read_values(path):
    """Every line of signoff's values table, as lists of Figure by row, with the unit of each row."""
    rows, units, places = {}, {}, set()
    for row, where, value, unit, netlist, line in value_lines(path):
        corner, sample = parse_where(path, line, where)
        if netlist not in NETLISTS:
            raise BudgetError(f"{path}, line {line}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        if (row, where) in places:
            raise BudgetError(f"{path}, line {line}: second line for {row} at {where}")
        if units.setdefault(row, unit) != unit:
            raise BudgetError(f"{path}, line {line}: {row} in {unit}, earlier lines in {units[row]}")
        places.add((row, where))
        figure = Figure(value, where, corner, sample, NETLISTS[netlist], line)
        rows.setdefault(row, []).append(figure)
    return rows, units


def needed(path, rows, units, row, unit, every_corner=True):
    """The lines of one row, which must be in the given unit and, unless told, cover every corner."""
    if row not in rows:
        raise BudgetError(f"{path}: row {row} missing")
    if units[row] != unit:
        raise BudgetError(f"{path}, line {rows[row][0].line}: {row} in {units[row]}, expected {unit}")
    found = {figure.corner for figure in rows[row]}
    missing = [corner for corner in CORNERS if corner not in found]
    if every_corner and missing:
        raise BudgetError(f"{path}: row {row} has no line at corner {', '.join(missing)}")
    return rows[row]


def largest(figures):
    return max(figures, key=lambda figure: abs(figure.value))


def read_sweeps(path):
    """Tuning curves by (corner, code, temperature), each a dict from tune voltage to frequency."""
    curves = {}
    for line, (corner, temp, code, tune, frequency) in read_table(path, SWEEPS_HEADER):
        known_corner(path, line, corner)
        if not code.isdigit():
            raise BudgetError(f"{path}, line {line}: code {code!r} is not a whole number")
        curve = curves.setdefault((corner, int(code), number(path, line, temp, "temperature")), {})
        tune_v = number(path, line, tune, "tune voltage")
        if tune_v in curve:
            raise BudgetError(f"{path}, line {line}: second point at {tune_v:g} V")
        curve[tune_v] = number(path, line, frequency, "frequency")
    return curves


def mid_tune_frequency(path, key, curve):
    tunes = np.array(sorted(curve))
    if not tunes[0] <= MID_TUNE_V <= tunes[-1]:
        corner, code, temp = key
        raise BudgetError(f"{path}: {corner} code {code} at {temp:g} C does not reach {MID_TUNE_V} V")
    return float(np.interp(MID_TUNE_V, tunes, [curve[tune] for tune in tunes]))


def temperature_slope(path, curves, corner):
    """Largest |df/dT| in MHz/C at mid tune of the code that calibration picks at one corner."""
    mid = {(code, temp): mid_tune_frequency(path, (name, code, temp), curve)
           for (name, code, temp), curve in curves.items() if name == corner}
    if not mid:
        raise BudgetError(f"{path}: no curve at corner {corner}")

    # calibration
    calibrated = {code: (sorted(curve), [curve[tune] for tune in sorted(curve)])
                  for (name, code, temp), curve in curves.items()
                  if name == corner and temp == CALIBRATION_TEMP_C}
    if not calibrated:
        raise BudgetError(f"{path}: no curve at {corner} and {CALIBRATION_TEMP_C:g} C")
    try:
        code, _ = calibrate_curves(calibrated)
    except CalibrationError as error:
        raise BudgetError(f"{path}: {corner} at {CALIBRATION_TEMP_C:g} C: {error}") from None

    # finite differences
    temps = sorted({temp for _, temp in mid})
    missing = [f"{temp:g} C" for temp in temps if (code, temp) not in mid]
    if missing:
        raise BudgetError(f"{path}: {corner} code {code} has no curve at {', '.join(missing)}")
    if len(temps) < 2:
        raise BudgetError(f"{path}: {corner} has one temperature only")
    slopes = np.abs(np.diff([mid[code, temp] for temp in temps]) / np.diff(temps)) / 1e6
    index = int(np.argmax(slopes))
    return float(slopes[index]), code, temps[index], temps[index + 1]


def read_conditions(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None
    unknown = [name for name in table if name not in CONDITIONS]
    if unknown:
        raise BudgetError(f"{path}: unknown condition {', '.join(unknown)}")
    conditions = {}
    for name in CONDITIONS:
        value = table.get(name)
        if value is None:
            raise BudgetError(f"{path}: condition {name} missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BudgetError(f"{path}: condition {name} = {value!r} is not a finite number of 0 or more")
        conditions[name] = float(value)
    return conditions


def budget(values_path, sweeps_path, conditions_path):
    """Terms of the frequency error within a burst in MHz, and the largest growth_error figure."""
    conditions = read_conditions(conditions_path)
    rows, units = read_values(values_path)
    curves = read_sweeps(sweeps_path)
    percent = conditions["tail_change_pct"]
    tail = percent / PUSHING_STEP_PCT
    terms = {}

    def add(name, basis, source, mhz):
        terms[name] = Term(name, basis, source, mhz)

    settle = largest(needed(values_path, rows, units, "settle_frequency", "MHz"))
    add("corner", f"settle_frequency at {settle.where}", settle.netlist, abs(settle.value))

    found = [(corner, *temperature_slope(sweeps_path, curves, corner))
             for corner in CORNERS]
    corner, slope, code, low, high = max(found, key=lambda item: item[1])
    change = conditions["temperature_change_c"]
    add("temperature", f"{slope:.3g} MHz/C at {corner} code {code}, {low:g} to {high:g} C, x {change:g} C",
        "model", slope * change)

    # the largest excursion after a step, not the level that it recovers to
    supply = largest(needed(values_path, rows, units, "supply_excursion", "MHz/V"))
    step = conditions["supply_step_v"]
    add("supply", f"supply_excursion {abs(supply.value):.3g} MHz/V at {supply.where}, x {step:g} V",
        supply.netlist, abs(supply.value) * step)

    pushing = largest(needed(values_path, rows, units, "pushing", "MHz"))
    add("amplitude", f"pushing {abs(pushing.value):.3g} MHz at {pushing.where}, x {percent:g} %/{PUSHING_STEP_PCT:g} %",
        pushing.netlist, abs(pushing.value) * tail)

    # sample sigma (n - 1) at each corner, the widest counts
    samples = needed(values_path, rows, units, "pushing_mismatch", "MHz", every_corner=False)
    spreads = []
    for corner in sorted({figure.corner for figure in samples}):
        group = [figure for figure in samples if figure.corner == corner]
        unsampled = [figure for figure in group if figure.sample is None]
        if unsampled:
            raise BudgetError(f"{values_path}, line {unsampled[0].line}: pushing_mismatch without a sample number")
        if len(group) < 2:
            raise BudgetError(f"{values_path}: pushing_mismatch has one sample at {corner}")
        sigma = float(np.std([figure.value for figure in group], ddof=1))
        spreads.append((sigma, corner, len(group), group[0].netlist))
    sigma, corner, count, netlist = max(spreads)
    add("mismatch", f"3 x {sigma:.3g} MHz sigma of {count} samples at {corner}, x {percent:g} %/{PUSHING_STEP_PCT:g} %",
        netlist, 3 * sigma * tail)

    growth = largest(needed(values_path, rows, units, "growth_error", "MHz"))
    return terms, growth, conditions


def sums(terms):
    values = np.array([term.mhz for term in terms.values()])
    return float(values.sum()), float(np.sqrt(np.sum(values ** 2)))


def verdict(mhz):
    return f"within {LIMIT_MHZ:g} MHz" if mhz <= LIMIT_MHZ else f"over {LIMIT_MHZ:g} MHz"


def table_rows(terms):
    rows = [[term.name, term.basis, term.source, f"{term.mhz:.3f}"] for term in terms.values()]
    worst, rss = sums(terms)
    rows.append(["worst-case sum", verdict(worst), "", f"{worst:.3f}"])
    rows.append(["root-sum-square", verdict(rss), "", f"{rss:.3f}"])
    return rows


def growth_note(growth):
    return (f"The largest growth_error is {abs(growth.value):.3g} MHz at {growth.where} ({growth.netlist}). "
            "It is the error while the amplitude grows, before the settling time, so it is not within "
            "the burst after 100 ns and is in neither sum.")


def plain(header, rows):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    lines = []
    for row in [header, *rows]:
        cells = [cell.ljust(width) for cell, width in zip(row[:-1], widths)] + [row[-1].rjust(widths[-1])]
        lines.append("  ".join(cells).rstrip())
    return lines


def restructured(caption, header, rows):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    header, *body = [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [header, *rows]]
    return [f".. table:: {caption}", "", *(f"   {line}" for line in [rule, header, rule, *body, rule])]


def report(terms, growth, conditions, sources):
    """The budget as plain text lines and as reStructuredText lines."""
    title = "Frequency error within a burst, 100 ns after enable"
    origin = f"Figures from {sources[0]} and {sources[1]}, conditions from {sources[2]}."
    header, rows = ["term", "basis", "source", "MHz"], table_rows(terms)
    stated = [[name, f"{value:g}"] for name, value in conditions.items()]

    text = [title, "", *plain(header, rows), "", growth_note(growth), "",
            *plain(["condition", "value"], stated), "", origin]
    rst = [*restructured(title, header, rows), "", growth_note(growth), "",
           *restructured("Conditions within a burst", ["condition", "value"], stated), "", origin]
    return text, rst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m theta_tank.budget",
                                     description="Error budget of the frequency within a burst.")
    parser.add_argument("values", nargs="?", default="build/signoff/theta_tank/spec/values.csv")
    parser.add_argument("sweeps", nargs="?", default="doc/sweeps.csv")
    parser.add_argument("conditions", nargs="?", default="doc/conditions.toml")
    parser.add_argument("--rst", help="also write the budget as reStructuredText to this file")
    arguments = parser.parse_args(argv)

    try:
        terms, growth, conditions = budget(arguments.values, arguments.sweeps, arguments.conditions)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text, rst = report(terms, growth, conditions, [arguments.values, arguments.sweeps, arguments.conditions])
    print("\n".join(text))
    if arguments.rst:
        Path(arguments.rst).write_text("\n".join(rst) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
