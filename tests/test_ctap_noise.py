import math
import shutil

import pytest

from theta_tank import ctap, drift, noise, pushing
from theta_tank.waveform import MeasurementError
from signals import figures, jittered_time, ramp, run_post, tone, write_table

T_ENABLE = 7.3e-9
STEP = 140e-9


# ctap

def write_pushing(path, f_low, f_high, step=STEP):
    time = jittered_time(step + 110e-9)
    write_table(path, {
        "time": time,
        "tank": tone(time, [(0.0, f_low, 0.28), (step, 0.5 * (f_low + f_high), 0.40),
                            (step + 50e-9, f_high, 0.46)]),
        "en": ramp(time, T_ENABLE, 0.0, 1.2),
        "iref": ramp(time, step, 30e-6, 50e-6),
    })


@pytest.fixture(scope="module")
def ctap_folder(tmp_path_factory):
    """A 2 MHz step with the chosen termination and a 7 MHz step with the low one."""
    folder = tmp_path_factory.mktemp("ctap")
    write_pushing(folder / "step_small.dat", 2.410e9, 2.408e9)
    write_pushing(folder / "step_large.dat", 2.409e9, 2.402e9)
    return folder


def test_ctap(ctap_folder):
    result = figures(run_post("ctap", ctap_folder))
    assert list(result) == ["df_chosen_mhz", "df_low_mhz", "reduction"]
    assert result["df_chosen_mhz"] == pytest.approx(2.0, abs=0.05)
    assert result["df_low_mhz"] == pytest.approx(7.0, abs=0.05)
    assert result["reduction"] == pytest.approx(3.5, abs=0.1)


def test_ctap_early_step(tmp_path):
    """The ctap bench steps 83 ns after enable, which the pushing bench's own check refuses."""
    write_pushing(tmp_path / "step_small.dat", 2.410e9, 2.408e9, step=90e-9)
    write_pushing(tmp_path / "step_large.dat", 2.409e9, 2.402e9, step=90e-9)
    assert ctap.figures(tmp_path)["reduction"] == pytest.approx(3.5, abs=0.1)
    with pytest.raises(MeasurementError, match="less than 20 ns after"):
        pushing.reference_step(tmp_path, "step_small.dat")


@pytest.mark.parametrize("missing, present", [("step_small.dat", "step_large.dat"),
                                              ("step_large.dat", "step_small.dat")])
def test_ctap_missing_file(ctap_folder, tmp_path, missing, present):
    shutil.copy(ctap_folder / present, tmp_path)
    with pytest.raises(MeasurementError, match=f"{missing}: no such file"):
        ctap.figures(tmp_path)


def test_ctap_garbled_file(ctap_folder, tmp_path):
    shutil.copy(ctap_folder / "step_small.dat", tmp_path)
    lines = (ctap_folder / "step_large.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "step_large.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="step_large.dat, line 101: not a number"):
        ctap.figures(tmp_path)


# drift

def test_drift(ctap_folder):
    result = figures(run_post("drift", ctap_folder))
    assert list(result) == ["drift_mhz", "pushing_drawn_mhz", "pushing_held_mhz"]
    assert result["drift_mhz"] == pytest.approx(1.0, abs=0.05)
    assert result["pushing_drawn_mhz"] == pytest.approx(2.0, abs=0.05)
    assert result["pushing_held_mhz"] == pytest.approx(7.0, abs=0.05)


def test_drift_sign(tmp_path):
    """The drift is a magnitude whichever run ends higher."""
    write_pushing(tmp_path / "step_small.dat", 2.404e9, 2.404e9)
    write_pushing(tmp_path / "step_large.dat", 2.407e9, 2.407e9)
    assert drift.figures(tmp_path)["drift_mhz"] == pytest.approx(3.0, abs=0.05)


def test_drift_missing_file(ctap_folder, tmp_path):
    shutil.copy(ctap_folder / "step_small.dat", tmp_path)
    with pytest.raises(MeasurementError, match="step_large.dat: no such file"):
        drift.figures(tmp_path)


# noise

VALUES = {"vpeak_v": 0.42, "kvco_hz_per_v": 2.5e8, "f0_hz": 2.44e9, "rp_ohm": 310.0,
          "q_loaded": 8.8, "s_tank_v2hz": 9e-18, "s_pair0_v2hz": 5e-18,
          "s_pair1_v2hz": 2e-17, "s_pair2_v2hz": 1e-17, "s_pair3_v2hz": 2.5e-18}


def write_log(folder, values, replace=None):
    """A run.log as ngspice echoes it, with other output around and a stale first vpeak_v."""
    lines = ["Circuit: Theta-Tank phase-noise estimate",
             "tank_max = 4.200000e-01 at= 5.312000e-08", "Doing analysis at TEMP = 27.000000"]
    if "vpeak_v" in values:
        lines.insert(1, "vpeak_v = 1.000000e-01")
    lines += [f"{name} = {value:e}" for name, value in values.items()]
    if replace:
        name, text = replace
        lines = [f"{name} = {text}" if line.startswith(f"{name} =") else line for line in lines]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_noise_against_a_hand_estimate(tmp_path):
    write_log(tmp_path, VALUES)
    result = figures(run_post("noise", tmp_path, "85"))
    assert list(result) == ["tank_noise_factor", "pn_tank_dbc", "pn_bias_dbc", "pn_1mhz_dbc"]

    # Leeson with F = 3 + S_tank / 4kTR, and kvco^2 S / (2 offset^2) at the largest pair density
    boltzmann = 1.380649e-23
    kelvin = 85 + 273.15
    tank_factor = 9e-18 / (4 * boltzmann * kelvin * 310.0)
    power = 0.42**2 / (2 * 310.0)
    tank = 2 * (tank_factor + 3) * boltzmann * kelvin / power * (2.44e9 / (2 * 8.8 * 1e6))**2
    bias = (2.5e8)**2 * 2e-17 / (2 * (1e6)**2)
    assert result["tank_noise_factor"] == pytest.approx(tank_factor, rel=1e-6)
    assert result["pn_tank_dbc"] == pytest.approx(10 * math.log10(tank), abs=0.01)
    assert result["pn_bias_dbc"] == pytest.approx(10 * math.log10(bias), abs=0.01)
    assert result["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(tank + bias), abs=0.01)


@pytest.mark.parametrize("densities", [
    [2e-17, 5e-18, 1e-17, 2.5e-18],
    [2.5e-18, 2e-17, 5e-18, 1e-17],
    [1e-17, 2.5e-18, 2e-17, 5e-18],
    [5e-18, 1e-17, 2.5e-18, 2e-17],
])
def test_noise_takes_the_largest_pair_density(tmp_path, densities):
    values = dict(VALUES, **{f"s_pair{index}_v2hz": density
                             for index, density in enumerate(densities)})
    write_log(tmp_path, values)
    result = noise.figures(tmp_path, 27.0)
    assert result["pn_bias_dbc"] == pytest.approx(10 * math.log10(2.5e8**2 * 2e-17 / 2e12), abs=1e-6)


def test_noise_missing_log(tmp_path):
    with pytest.raises(MeasurementError, match="run.log: no such file"):
        noise.figures(tmp_path, 27.0)


@pytest.mark.parametrize("name", noise.NAMES)
def test_noise_missing_name(tmp_path, name):
    write_log(tmp_path, {key: value for key, value in VALUES.items() if key != name})
    with pytest.raises(MeasurementError, match=f"no value for {name}$"):
        noise.figures(tmp_path, 27.0)


@pytest.mark.parametrize("name, text, message", [
    ("s_pair2_v2hz", "nan", "s_pair2_v2hz is not a number"),
    ("s_pair2_v2hz", "1.2.3", "s_pair2_v2hz is not a number"),
    ("f0_hz", "inf", "f0_hz is not a number"),
    ("q_loaded", "8.8,", "q_loaded is not a number"),
    ("s_tank_v2hz", "0", "s_tank_v2hz is 0, expected positive"),
    ("rp_ohm", "-310", "rp_ohm is -310, expected positive"),
])
def test_noise_garbled_value(tmp_path, name, text, message):
    write_log(tmp_path, VALUES, replace=(name, text))
    with pytest.raises(MeasurementError, match=message):
        noise.figures(tmp_path, 27.0)


@pytest.mark.parametrize("value", [None, "", "warm", "nan", "-300"])
def test_noise_bad_temperature(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", value)
    with pytest.raises(MeasurementError, match="not a temperature in Celsius"):
        noise.temperature()


def test_noise_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert noise.temperature() == -20.0
