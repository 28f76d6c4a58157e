import numpy as np
import pytest

from theta_tank import supply
from theta_tank.waveform import MeasurementError
from signals import figures, jittered_time, ramp, run_post, tone, write_table

F0 = 2.44e9
T_ON = 5.06e-9
T_STEP = 67.05e-9
T_OFF = 160.06e-9
T_AGAIN = 2.0e-6
STOP = T_AGAIN + 66e-9
VDD = 1.2
LOADED = 2.5e-3
RATIOS = (0.04, 0.16, 0.24)


def run_time():
    """Fine steps while the oscillator runs and coarse ones while it is off."""
    first = jittered_time(T_OFF + 5e-9)
    quiet = np.linspace(T_OFF + 10e-9, T_AGAIN - 2e-9, 200)
    second = T_AGAIN - 1e-9 + jittered_time(STOP - T_AGAIN + 1e-9, seed=2)
    return np.concatenate((first, quiet, second[1:]))


def write_supply(folder, step=-20e-3, df_step=-4e6, df_settled=-1e6, rest=(0.0, 0.0, 0.0),
                 step_at=T_STEP, off_at=T_OFF, bursts=2, columns=None, dropout=None):
    """A run with a known answer.

    While the gate nodes recover, the frequency swings by 1.5 * df_step for 5 ns after the
    step, by 2 * df_step from 5 to 15 ns and by 1.5 * df_step again to 25 ns, so that the
    one 10 ns window wholly within the peak starts 5 ns after the step. It then holds at
    df_step, and the second burst runs at df_settled. Each tap follows vddpin with one
    time constant, chosen so that the given share of its change is still to come at the
    second enable. A dropout (start and stop after the step) silences the tank.
    """
    time = run_time()
    segments = [(0.0, F0, 0.4), (step_at, F0 + 1.5 * df_step, 0.4), (step_at + 5e-9, F0 + 2 * df_step, 0.4),
                (step_at + 15e-9, F0 + 1.5 * df_step, 0.4), (step_at + 25e-9, F0 + df_step, 0.4),
                (off_at + 2e-9, F0, 0.0), (T_AGAIN, F0 + df_settled, 0.4)]
    if dropout:
        segments += [(step_at + dropout[0], F0 + df_step, 0.0), (step_at + dropout[1], F0 + df_step, 0.4)]
    tank = tone(time, sorted(segments))
    edges = [(T_ON, 0.0, VDD), (off_at, 0.0, -VDD)] + [(T_AGAIN, 0.0, VDD)] * (bursts - 1)
    enable = sum(ramp(time, middle, low, high) for middle, low, high in edges)
    vddpin = VDD + ramp(time, step_at, 0.0, step) - LOADED * enable / VDD
    table = {"time": time, "tank": tank, "en": enable, "vddpin": vddpin}
    for index, (ratio, share) in enumerate(zip(RATIOS, rest), start=1):
        # the share still to come is exp(-t / tau) / (1 - exp(-t / tau)) of the change made
        delay = T_AGAIN - 1e-9 - step_at
        tau = delay / np.log(1 + 1 / share) if share > 0 else delay / 50
        made = 1 - np.exp(-np.clip(time - step_at, 0.0, None) / tau)
        table[f"tap{index}"] = ratio * (VDD + made * step)
    columns = columns or list(table)
    write_table(folder / "supply.dat", {name: table[name] for name in ["time", *columns[1:]]})


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_supply(tmp_path):
    write_supply(tmp_path)
    result = figures(run_post("supply", tmp_path))
    assert list(result) == ["excursion_mhz_per_v", "step_mhz_per_v", "settled_mhz_per_v",
                            "df_excursion_mhz", "excursion_at_ns", "df_step_mhz", "df_settled_mhz",
                            "step_mv", "settled_step_mv", "f_before_ghz", "tap_residual_pct",
                            "t_step_ns"]
    # the excursion is 2 x 4 MHz for 20 mV, in the window from 5 to 15 ns after the step
    assert result["excursion_mhz_per_v"] == pytest.approx(400.0, abs=1.0)
    assert result["df_excursion_mhz"] == pytest.approx(-8.0, abs=0.02)
    assert result["excursion_at_ns"] == pytest.approx(5.0, abs=0.01)
    assert result["step_mhz_per_v"] == pytest.approx(200.0, abs=1.0)
    assert result["settled_mhz_per_v"] == pytest.approx(50.0, abs=1.0)
    assert result["df_step_mhz"] == pytest.approx(-4.0, abs=0.02)
    assert result["df_settled_mhz"] == pytest.approx(-1.0, abs=0.02)
    assert result["step_mv"] == pytest.approx(-20.0, abs=0.01)
    assert result["settled_step_mv"] == pytest.approx(-20.0, abs=0.01)
    assert result["f_before_ghz"] == pytest.approx(2.44, abs=1e-5)
    assert result["tap_residual_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["t_step_ns"] == pytest.approx(67.05, abs=0.01)


def test_supply_rising_step(tmp_path):
    """A step up with the frequency rising gives the same magnitudes."""
    write_supply(tmp_path, step=10e-3, df_step=3e6, df_settled=0.2e6)
    result = supply.figures(tmp_path)
    assert result["excursion_mhz_per_v"] == pytest.approx(600.0, abs=2.0)
    assert result["df_excursion_mhz"] == pytest.approx(6.0, abs=0.02)
    assert result["excursion_at_ns"] == pytest.approx(5.0, abs=0.01)
    assert result["step_mhz_per_v"] == pytest.approx(300.0, abs=2.0)
    assert result["settled_mhz_per_v"] == pytest.approx(20.0, abs=2.0)
    assert result["df_step_mhz"] == pytest.approx(3.0, abs=0.02)
    assert result["step_mv"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("shift", [0.3e-9, 0.65e-9])
def test_supply_excursion_follows_the_step(tmp_path, shift):
    """A step that falls between two nanoseconds of the run gives the same excursion."""
    write_supply(tmp_path, step_at=T_STEP + shift)
    result = supply.figures(tmp_path)
    assert result["excursion_mhz_per_v"] == pytest.approx(400.0, abs=1.0)
    assert result["excursion_at_ns"] == pytest.approx(5.0, abs=0.01)
    assert result["t_step_ns"] == pytest.approx((T_STEP + shift) * 1e9, abs=0.01)


def test_supply_excursion_windows():
    """10 ns windows 1 ns apart from the step, the last ending 1 ns before enable falls."""
    windows = supply.excursion_windows(T_STEP, T_OFF)
    starts = np.array([start for start, _ in windows])
    assert starts[0] == T_STEP
    assert np.diff(starts) == pytest.approx(1e-9, abs=1e-15)
    assert all(stop - start == pytest.approx(10e-9, abs=1e-15) for start, stop in windows)
    assert windows[-1][1] <= T_OFF - 1e-9 < windows[-1][1] + 1e-9


def test_supply_excursion_without_a_tone(tmp_path):
    """A window after the step in which the tank is silent fails the run, not the window."""
    write_supply(tmp_path, dropout=(30e-9, 42e-9))
    assert_fails(run_post("supply", tmp_path), "rising zero crossings in")


def test_supply_excursion_not_finite(tmp_path):
    write_supply(tmp_path)
    path = tmp_path / "supply.dat"
    lines = path.read_text().splitlines()
    number = next(index for index, line in enumerate(lines[1:], 1) if float(line.split()[0]) > T_STEP + 8e-9)
    fields = lines[number].split()
    fields[1] = "nan"
    lines[number] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post("supply", tmp_path), f"supply.dat, line {number + 1}: value is not finite")


def test_supply_taps_not_settled(tmp_path):
    write_supply(tmp_path, rest=(0.05, 0.05, 0.05))
    assert_fails(run_post("supply", tmp_path), "5.0% of their change left")


@pytest.mark.parametrize("rest", [(0.03, 0.002, 0.0), (0.0, 0.03, 0.002), (0.002, 0.0, 0.03)])
def test_supply_takes_the_least_settled_tap(tmp_path, rest):
    write_supply(tmp_path, rest=rest)
    with pytest.raises(MeasurementError, match="3.0% of their change left"):
        supply.figures(tmp_path)


def test_supply_tap_nearly_settled(tmp_path):
    write_supply(tmp_path, rest=(0.002, 0.009, 0.0))
    assert supply.figures(tmp_path)["tap_residual_pct"] == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("options, message", [
    ({"step_at": 55e-9}, "less than 61.000 ns after enable"),
    ({"off_at": 150e-9}, "after the oscillator is disabled"),
    ({"bursts": 1}, "enable rises 1 and falls 1 times"),
    ({"step": -2e-3}, "at least 5 mV needed"),
])
def test_supply_run_out_of_shape(tmp_path, options, message):
    write_supply(tmp_path, **options)
    with pytest.raises(MeasurementError, match=message):
        supply.figures(tmp_path)


def test_supply_missing_file_and_column(tmp_path):
    assert_fails(run_post("supply", tmp_path), "supply.dat: no such file")
    write_supply(tmp_path, columns=["time", "tank", "en", "vddpin", "tap1", "tap2"])
    assert_fails(run_post("supply", tmp_path), "missing column tap3")


def test_supply_garbled_table(tmp_path):
    write_supply(tmp_path)
    path = tmp_path / "supply.dat"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post("supply", tmp_path), "supply.dat, line 2001: not a number")
