import pytest

from theta_tank import budget, crossings, datasheet, termination
from theta_tank.values import TableError, read_values

LIMITS = """
[[spec]]
name = "settle_frequency"
figure = "enable.df_100ns_mhz"
max = 1.0
unit = "MHz"
"""

CONFIG = """
[[spec]]
name = "startup"
figure = "startup.loop_gain"
min = 2.0
"""

# settle_frequency is met at tt and fast and missed at slow, tune 0.1 V
VALUES = """row,where,value,unit,netlist
settle_frequency,tt vtune=0.1,0.02,MHz,schematic
settle_frequency,slow vtune=0.1,1.5,MHz,schematic
settle_frequency,fast vtune=0.1,0.03,MHz,schematic
startup,tt,2.3,,schematic
startup,slow,2.4,,schematic
startup,fast,2.2,,schematic
"""


def write_run(folder, values):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "config.toml").write_text(CONFIG)
    (folder / "values.csv").write_text(values)
    return [(str(folder / "limits.toml"), str(folder / "config.toml"), str(folder / "values.csv"))]


def test_datasheet_shows_the_miss(tmp_path):
    lines = datasheet.table(write_run(tmp_path, VALUES), tmp_path / "pending").splitlines()
    row = lines.index("   * - settle_frequency")
    assert lines[row + 2:row + 4] == ["     - 1.5 MHz, missed", "     - slow vtune=0.1"]
    row = lines.index("   * - startup")
    assert lines[row + 2:row + 4] == ["     - 2.2", "     - fast"]


@pytest.mark.parametrize("text, message", [
    ("nan", "line 3: value is nan, not a finite number"),
    ("NaN", "line 3: value is NaN, not a finite number"),
    ("inf", "line 3: value is inf, not a finite number"),
    ("1.5e", "line 3: value '1.5e' is not a number"),
    ("", "line 3: garbled line"),
])
def test_datasheet_refuses_a_value_that_is_not_finite(tmp_path, text, message):
    """A nan in place of the missed figure must fail, not leave the row met elsewhere."""
    runs = write_run(tmp_path, VALUES.replace("slow vtune=0.1,1.5,", f"slow vtune=0.1,{text},"))
    with pytest.raises(TableError, match=f"values.csv, {message}"):
        datasheet.table(runs, tmp_path / "pending")


def test_datasheet_refuses_a_short_line(tmp_path):
    runs = write_run(tmp_path, VALUES.replace("startup,fast,2.2,,schematic", "startup,fast,2.2"))
    with pytest.raises(TableError, match="values.csv, line 7: garbled line"):
        datasheet.table(runs, tmp_path / "pending")


def test_budget_refuses_a_nan_figure(tmp_path, capsys):
    case = "tests/cases/budget_values.csv"
    lines = open(case).read().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith("supply_excursion,slow"))
    lines[number] = "supply_excursion,slow,nan,MHz/V,layout"
    values = tmp_path / "values.csv"
    values.write_text("\n".join(lines) + "\n")
    assert budget.main([str(values), "tests/cases/budget_sweeps.csv", "tests/cases/budget_conditions.toml"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"error: {values}, line {number + 1}: value is nan, not a finite number" in captured.err


def test_crossings_refuse_a_kept_table(tmp_path):
    (tmp_path / "pushing_fast_low_supply.csv").write_text(
        "row,where,value,unit,netlist\npushing,fast_low_supply,inf,MHz,schematic\n")
    with pytest.raises(TableError, match="pushing_fast_low_supply.csv, line 2: value is inf"):
        crossings.simulate("pushing", "fast_low_supply", 85, tmp_path)


def test_termination_refuses_a_kept_table(tmp_path):
    (tmp_path / "pushing_tt.csv").write_text("row,where,value,unit,netlist\npushing,tt vtune=0.6,nan,MHz,schematic\n")
    with pytest.raises(TableError, match="pushing_tt.csv, line 2: value is nan"):
        termination.simulate(tmp_path, "pushing", "tt")


def test_values_header_and_lines(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    lines = read_values(path)
    assert [(line.row, line.where, line.value, line.unit, line.line) for line in lines[:2]] == [
        ("settle_frequency", "tt vtune=0.1", 0.02, "MHz", 2), ("settle_frequency", "slow vtune=0.1", 1.5, "MHz", 3)]
    assert lines[3].unit == ""
    path.write_text(VALUES.replace("row,where,value", "row,place,value"))
    with pytest.raises(TableError, match="values.csv, line 1: header is"):
        read_values(path)
    with pytest.raises(TableError, match="absent.csv: no such file"):
        read_values(tmp_path / "absent.csv")
