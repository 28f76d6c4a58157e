import math

import pytest

from theta_tank import budget
from theta_tank.budget import BudgetError
from theta_tank.values import TableError

VALUES = "tests/cases/budget_values.csv"
SWEEPS = "tests/cases/budget_sweeps.csv"
CONDITIONS = "tests/cases/budget_conditions.toml"

# The answer of the cases, worked out by hand (conditions 0.01 V, 2 C, 5 %).
#
# corner: the largest settle_frequency is 0.050 MHz at slow vtune=1.1.
#
# temperature: each curve is given at 0.5 and 0.7 V, so mid tune is their mean, and at 0.1 and
# 1.1 V 80 MHz above and below it. At 27 C the codes sit at 2460 and 2430 MHz (tt), 2445 and
# 2415 MHz (slow), and 2480 and 2450 MHz (fast), so the smaller band margins are 20 and 26.5 MHz
# (tt), 35 and 11.5 MHz (slow), and 0 and 30 MHz (fast), and calibration picks code 1, 0 and 1. Their mid-tune frequencies are
#   tt code 1    2432.35  2430.00  2425.36 MHz  slopes 2.35/47 = 0.05, 4.64/58 = 0.08 MHz/C
#   slow code 0  2449.70  2445.00  2441.52 MHz  slopes 4.70/47 = 0.10, 3.48/58 = 0.06 MHz/C
#   fast code 1  2455.64  2450.00  2447.68 MHz  slopes 5.64/47 = 0.12, 2.32/58 = 0.04 MHz/C
# at -20, 27 and 85 C. The codes not picked drift 0.2 MHz/C. The worst is 0.12 MHz/C at fast
# from -20 to 27 C, and 0.12 x 2 C = 0.24 MHz.
#
# supply: the largest supply_excursion is 50 MHz/V (slow), and 50 x 0.01 = 0.5 MHz. supply_step,
# the level 70 ns after the step (20 MHz/V at slow, given as -20), is not a term.
#
# amplitude: the largest pushing is 4.0 MHz (slow), and 4.0 x 5/40 = 0.5 MHz.
#
# mismatch: the samples 3, 5 and 4 MHz have a mean of 4 and a sample variance of
# (1 + 1 + 0)/2 = 1, so sigma is 1 MHz, and 3 x 1 x 5/40 = 0.375 MHz.
#
# worst-case sum: 0.05 + 0.24 + 0.5 + 0.5 + 0.375 = 1.665 MHz, over 1 MHz.
# root-sum-square: sqrt(0.0025 + 0.0576 + 0.25 + 0.25 + 0.140625) = sqrt(0.700725) = 0.83709 MHz.
# growth_error: 6.0 MHz at slow vtune=1.1.
EXPECTED = {"corner": 0.05, "temperature": 0.24, "supply": 0.5, "amplitude": 0.5, "mismatch": 0.375}


def rewrite(tmp_path, case, change):
    """A copy of a case file with its lines passed through change."""
    lines = open(case).read().splitlines()
    path = tmp_path / case.split("/")[-1]
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


def reversed_body(lines):
    return [lines[0], *reversed(lines[1:])]


def test_terms():
    terms, growth, conditions = budget.budget(VALUES, SWEEPS, CONDITIONS)
    assert list(terms) == list(EXPECTED)
    for name, mhz in EXPECTED.items():
        assert terms[name].mhz == pytest.approx(mhz, rel=1e-9), name
    assert terms["corner"].source == "extracted core"
    assert terms["supply"].basis == "supply_excursion 50 MHz/V at slow, x 0.01 V"
    assert terms["supply"].source == "extracted core"
    assert terms["temperature"].source == "model"
    assert "fast code 1, -20 to 27 C" in terms["temperature"].basis
    assert growth.value == 6.0 and growth.where == "slow vtune=1.1"
    assert conditions["temperature_change_c"] == 2.0


def test_sums():
    terms, _, _ = budget.budget(VALUES, SWEEPS, CONDITIONS)
    worst, rss = budget.sums(terms)
    assert worst == pytest.approx(1.665, rel=1e-9)
    assert rss == pytest.approx(math.sqrt(0.700725), rel=1e-9)
    assert rss == pytest.approx(0.83709, abs=1e-5)


def test_worst_in_either_order(tmp_path):
    values = rewrite(tmp_path, VALUES, reversed_body)
    sweeps = rewrite(tmp_path, SWEEPS, reversed_body)
    terms, growth, _ = budget.budget(values, sweeps, CONDITIONS)
    for name, mhz in EXPECTED.items():
        assert terms[name].mhz == pytest.approx(mhz, rel=1e-9), name
    assert growth.value == 6.0


def test_printed_table(tmp_path, capsys):
    rst = tmp_path / "budget.rst"
    assert budget.main([VALUES, SWEEPS, CONDITIONS, "--rst", str(rst)]) == 0
    printed = capsys.readouterr().out
    assert "worst-case sum   over 1 MHz" in printed
    assert "root-sum-square  within 1 MHz" in printed
    assert "0.837" in printed and "1.665" in printed
    assert "supply_excursion 50 MHz/V at slow" in printed
    assert "not within the burst after 100 ns" in printed
    written = rst.read_text()
    assert written.startswith(".. table:: Frequency error within a burst")
    assert "1.665" in written and "6 MHz at slow vtune=1.1" in written


def test_missing_row(tmp_path):
    values = rewrite(tmp_path, VALUES, lambda lines: [line for line in lines if not line.startswith("supply_excursion")])
    with pytest.raises(BudgetError, match=r"budget_values.csv: row supply_excursion missing"):
        budget.budget(values, SWEEPS, CONDITIONS)


def test_supply_step_is_no_term(tmp_path):
    values = rewrite(tmp_path, VALUES, lambda lines: [line for line in lines if not line.startswith("supply_step")])
    terms, _, _ = budget.budget(values, SWEEPS, CONDITIONS)
    assert terms["supply"].mhz == pytest.approx(0.5, rel=1e-9)


def test_missing_corner(tmp_path):
    values = rewrite(tmp_path, VALUES, lambda lines: [line for line in lines if not line.startswith("pushing,fast")])
    with pytest.raises(BudgetError, match="row pushing has no line at corner fast"):
        budget.budget(values, SWEEPS, CONDITIONS)


@pytest.mark.parametrize("line, message", [
    ("pushing,tt,2.0,MHz", "line 9: garbled line"),
    ("pushing,tt,2.O,MHz,schematic", "line 9: value '2.O' is not a number"),
    ("pushing,tt,nan,MHz,schematic", "line 9: value is nan, not a finite number"),
    ("pushing,tt,-inf,MHz,schematic", "line 9: value is -inf, not a finite number"),
    ("pushing,typical,2.0,MHz,schematic", "line 9: unknown corner 'typical'"),
    ("pushing,tt vtune,2.0,MHz,schematic", "line 9: setting 'vtune' is not name=value"),
    ("pushing,tt,2.0,MHz,drawn", "line 9: netlist 'drawn' is not one of"),
])
def test_garbled_value_line(tmp_path, line, message):
    values = rewrite(tmp_path, VALUES, lambda lines: [line if number == 8 else text
                                                      for number, text in enumerate(lines)])
    with pytest.raises(TableError, match=f"budget_values.csv, {message}"):
        budget.budget(values, SWEEPS, CONDITIONS)


@pytest.mark.parametrize("line, message", [
    ("tt,27,1,0.5", "line 10: garbled line"),
    ("tt,27,one,0.5,2420000000", "line 10: code 'one' is not a whole number"),
    ("tt,27,1,0.5,inf", "line 10: frequency is inf, not a finite number"),
    ("typical,27,1,0.5,2420000000", "line 10: unknown corner 'typical'"),
    ("tt,-20,1,0.7,2423350000", "line 10: second point at 0.7 V"),
])
def test_garbled_sweep_line(tmp_path, line, message):
    sweeps = rewrite(tmp_path, SWEEPS, lambda lines: [line if number == 9 else text
                                                      for number, text in enumerate(lines)])
    with pytest.raises(TableError, match=f"budget_sweeps.csv, {message}"):
        budget.budget(VALUES, sweeps, CONDITIONS)


def test_mixed_units(tmp_path):
    values = rewrite(tmp_path, VALUES, lambda lines: [line.replace("MHz", "GHz") if line.startswith("pushing,slow")
                                                      else line for line in lines])
    with pytest.raises(BudgetError, match="line 10: pushing in GHz, earlier lines in MHz"):
        budget.budget(values, SWEEPS, CONDITIONS)


def test_wrong_unit(tmp_path):
    values = rewrite(tmp_path, VALUES, lambda lines: [line.replace("MHz/V", "MHz") for line in lines])
    with pytest.raises(BudgetError, match="line 18: supply_excursion in MHz, expected MHz/V"):
        budget.budget(values, SWEEPS, CONDITIONS)


def test_mid_tune_out_of_reach(tmp_path):
    sweeps = rewrite(tmp_path, SWEEPS, lambda lines: [line for line in lines
                                                      if not line.startswith(("fast,85,1,0.7", "fast,85,1,1.1"))])
    with pytest.raises(BudgetError, match="fast code 1 at 85 C does not reach 0.6 V"):
        budget.budget(VALUES, sweeps, CONDITIONS)


def test_missing_calibration_temperature(tmp_path):
    sweeps = rewrite(tmp_path, SWEEPS, lambda lines: [line for line in lines if not line.startswith("slow,27")])
    with pytest.raises(BudgetError, match="no curve at slow and 27 C"):
        budget.budget(VALUES, sweeps, CONDITIONS)


def test_missing_condition(tmp_path):
    conditions = rewrite(tmp_path, CONDITIONS, lambda lines: [line for line in lines if "tail" not in line])
    with pytest.raises(BudgetError, match="condition tail_change_pct missing"):
        budget.budget(VALUES, SWEEPS, conditions)


def test_garbled_conditions(tmp_path):
    conditions = rewrite(tmp_path, CONDITIONS, lambda lines: [*lines, "supply_step_v 0.02"])
    with pytest.raises(BudgetError, match=r"budget_conditions.toml: .*line 4"):
        budget.budget(VALUES, SWEEPS, conditions)


@pytest.mark.parametrize("missing", ["values", "sweeps", "conditions"])
def test_missing_file(tmp_path, capsys, missing):
    paths = {"values": VALUES, "sweeps": SWEEPS, "conditions": CONDITIONS}
    paths[missing] = str(tmp_path / "absent")
    assert budget.main(list(paths.values())) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"error: {tmp_path / 'absent'}: no such file" in captured.err
