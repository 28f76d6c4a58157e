
import numpy as np
import pytest

from theta_tank.waveform import MeasurementError, signoff_dir
from signals import figures, jittered_time, ramp, run_post, tone, write_table

F0 = 2.4e9
T_ENABLE = 7.3e-9


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# enable

def write_enable(folder, stop=T_ENABLE + 201e-9, supply_sign=1.0, mode=0.0, mode_frequency=47.3e9,
                 longest=2e-12):
    # the deck's largest step is 2 ps
    time = jittered_time(stop, shortest=1e-12, longest=longest)
    tank = tone(time, [(0.0, F0 + 2e6, 0.36), (T_ENABLE + 110e-9, F0, 0.43),
                       (T_ENABLE + 130e-9, F0 - 0.5e6, 0.43), (T_ENABLE + 150e-9, F0, 0.45)])
    tank = tank + mode * np.sin(2 * np.pi * mode_frequency * time)
    write_table(folder / "enable.dat", {
        "time": time,
        "tank": tank,
        "output": -0.25 * np.sin(2 * np.pi * F0 * time),
        "en": ramp(time, T_ENABLE, 0.0, 1.2),
        "supply": supply_sign * (4e-3 + 1e-3 * np.sin(2 * np.pi * 2 * F0 * time)),
        "vddpin": np.full_like(time, 1.2),
    })


def test_enable(tmp_path):
    write_enable(tmp_path)
    result = figures(run_post("enable", tmp_path))
    assert list(result) == ["df_100ns_mhz", "amp_100ns_pct", "swing_mv", "power_mw",
                            "f_final_ghz", "amp_final_mv", "t_enable_ns", "t_settle_1mhz_ns",
                            "growth_error_mhz", "off_carrier_dbc", "off_carrier_ghz"]
    assert result["df_100ns_mhz"] == pytest.approx(2.0, abs=0.05)
    assert result["amp_100ns_pct"] == pytest.approx(80.0, abs=0.1)
    assert result["swing_mv"] == pytest.approx(250.0, abs=0.5)
    assert result["power_mw"] == pytest.approx(4.8, abs=0.01)
    assert result["f_final_ghz"] == pytest.approx(2.4, abs=1e-5)
    assert result["amp_final_mv"] == pytest.approx(450.0, abs=0.5)
    assert result["t_enable_ns"] == pytest.approx(7.3, abs=1e-3)
    assert result["t_settle_1mhz_ns"] == pytest.approx(110.0, abs=1e-3)
    assert result["growth_error_mhz"] == pytest.approx(2.0, abs=0.05)
    assert result["off_carrier_dbc"] < -60


def test_enable_mode_away_from_the_carrier(tmp_path):
    # 4.5 mV at 47.3 GHz against the 450 mV carrier is -40 dBc
    write_enable(tmp_path, mode=4.5e-3)
    result = figures(run_post("enable", tmp_path))
    assert result["off_carrier_ghz"] == pytest.approx(47.3, abs=0.1)
    assert result["off_carrier_dbc"] == pytest.approx(-40.0, abs=0.5)


def test_enable_harmonic_is_no_mode(tmp_path):
    write_enable(tmp_path, mode=45e-3, mode_frequency=3 * F0)
    assert figures(run_post("enable", tmp_path))["off_carrier_dbc"] < -60


def test_enable_steps_too_long_for_the_spectrum(tmp_path):
    write_enable(tmp_path, longest=6e-12)
    assert_fails(run_post("enable", tmp_path), "the spectrum needs")


def test_enable_run_too_short(tmp_path):
    write_enable(tmp_path, stop=T_ENABLE + 190e-9)
    assert_fails(run_post("enable", tmp_path), "outside the run")


def test_enable_supply_current_of_the_wrong_sign(tmp_path):
    write_enable(tmp_path, supply_sign=-1.0)
    assert_fails(run_post("enable", tmp_path), "expected positive")


def test_enable_missing_file_and_folder(tmp_path):
    assert_fails(run_post("enable", tmp_path), "enable.dat: no such file")
    assert_fails(run_post("enable", tmp_path / "absent"), "is not a folder")
    assert_fails(run_post("enable", None), "SIGNOFF_DIR is not set")


def test_signoff_dir_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="not set"):
        signoff_dir()


# pushing

# reference levels and tail shares of the staircase: 52% and 64% of the reference give a tail of
# 55% and 65% of full, so the 60% point lies midway
FIRST_STEP = T_ENABLE + 122e-9
FULL_STEP = T_ENABLE + 205e-9
STOP = T_ENABLE + 307e-9


def write_pushing(folder, first=FIRST_STEP, full=FULL_STEP, stop=STOP, shares=(0.55, 0.65),
                  frequencies=(2.412e9, 2.408e9, 2.403e9)):
    time = jittered_time(stop)
    f_below, f_above, f_high = frequencies
    iref = ramp(time, first, 26e-6, 32e-6) + ramp(time, full, 0.0, 18e-6)
    tail = (2.2e-3 * (shares[0] + ramp(time, first, 0.0, shares[1] - shares[0])
                      + ramp(time, full, 0.0, 1.0 - shares[1]))
            + 0.3e-3 * np.sin(2 * np.pi * 2 * F0 * time))
    write_table(folder / "pushing.dat", {
        "time": time,
        "tank": tone(time, [(0.0, f_below, 0.28), (first, f_above, 0.33), (full, 2.400e9, 0.40),
                            (full + 50e-9, f_high, 0.46)]),
        "en": ramp(time, T_ENABLE, 0.0, 1.2),
        "iref": iref,
        "tail": tail,
    })


def test_pushing(tmp_path):
    write_pushing(tmp_path)
    result = figures(run_post("pushing", tmp_path))
    assert list(result) == ["f_low_ghz", "f_high_ghz", "df_mhz", "t_step_ns", "tail_ma",
                            "tail_below_pct", "tail_above_pct"]
    assert result["f_low_ghz"] == pytest.approx(2.410, abs=1e-5)
    assert result["f_high_ghz"] == pytest.approx(2.403, abs=1e-5)
    assert result["df_mhz"] == pytest.approx(7.0, abs=0.05)
    assert result["t_step_ns"] == pytest.approx(FULL_STEP * 1e9, abs=1e-3)
    assert result["tail_ma"] == pytest.approx(2.2, abs=1e-3)
    assert result["tail_below_pct"] == pytest.approx(55.0, abs=0.05)
    assert result["tail_above_pct"] == pytest.approx(65.0, abs=0.05)


def test_pushing_interpolates_at_sixty_percent(tmp_path):
    """A bracket that is not centred on 60% must not give the midpoint of its two frequencies."""
    write_pushing(tmp_path, shares=(0.58, 0.68), frequencies=(2.409e9, 2.404e9, 2.401e9))
    result = figures(run_post("pushing", tmp_path))
    assert result["f_low_ghz"] == pytest.approx(2.408, abs=1e-5)
    assert result["df_mhz"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("shares, message", [
    ((0.61, 0.65), "does not bracket 60%"),
    ((0.55, 0.59), "does not bracket 60%"),
    ((0.65, 0.55), "does not bracket 60%"),
])
def test_pushing_tail_out_of_bracket(tmp_path, shares, message):
    write_pushing(tmp_path, shares=shares)
    assert_fails(run_post("pushing", tmp_path), message)


@pytest.mark.parametrize("first, full, stop, message", [
    (FIRST_STEP - 2e-9, FULL_STEP, STOP, "too soon after enable"),
    (FIRST_STEP, FIRST_STEP + 78e-9, STOP, "too soon after the first reference step"),
    (FIRST_STEP, FULL_STEP, FULL_STEP + 99e-9, "too soon after the full reference step"),
])
def test_pushing_step_out_of_place(tmp_path, first, full, stop, message):
    write_pushing(tmp_path, first, full, stop)
    assert_fails(run_post("pushing", tmp_path), message)


def test_pushing_without_tail_column(tmp_path):
    write_pushing(tmp_path)
    table = (tmp_path / "pushing.dat").read_text().splitlines()
    # drop the last column, the tail current
    (tmp_path / "pushing.dat").write_text("\n".join(line[:line.rindex("  ")] if index else line.replace("tail", "")
                                                    for index, line in enumerate(table)))
    assert_fails(run_post("pushing", tmp_path), "missing column tail")


# coverage

# (f at tune 0.1 V, f at tune 1.1 V) of codes 0 to 3: margins -50, 10, 16.5 and -53.5 MHz
CODES = [(2.60e9, 2.45e9), (2.55e9, 2.39e9), (2.50e9, 2.33e9), (2.43e9, 2.27e9)]
MARGINS = [-50.0, 10.0, 16.5, -53.5]


def write_coverage(folder, codes, calibrated, tune=(0.1, 1.1), numbers=range(4)):
    time = jittered_time(60e-9)
    for code, (f_high, f_low) in zip(numbers, codes):
        write_table(folder / f"coverage_code{code}.dat", {
            "time": time,
            "tank": tone(time, [(0.0, f_high + 20e6, 0.4), (5e-9, f_high, 0.4),
                                (30e-9, (f_high + f_low) / 2, 0.4), (38e-9, f_low, 0.4)]),
            "tune": ramp(time, 30e-9, *tune),
        })
    (folder / "calibrated_code.txt").write_text(f"{calibrated}\n")


@pytest.mark.parametrize("calibrated, numbers, picked", [
    (2, range(4), 2),
    (1, (1, 2), 2),
    (2, (1, 2, 3), 2),
    (1, (1,), 1),
    (0, (0, 1), 1),
])
def test_coverage(tmp_path, calibrated, numbers, picked):
    write_coverage(tmp_path, [CODES[code] for code in numbers], calibrated, numbers=numbers)
    result = figures(run_post("coverage", tmp_path))
    for code in numbers:
        f_high, f_low = CODES[code]
        assert result[f"f_high_code{code}_ghz"] == pytest.approx(f_high / 1e9, abs=1e-5)
        assert result[f"f_low_code{code}_ghz"] == pytest.approx(f_low / 1e9, abs=1e-5)
        assert result[f"margin_code{code}_mhz"] == pytest.approx(MARGINS[code], abs=0.05)
    assert sorted(name for name in result if name.startswith("f_high")) == \
        [f"f_high_code{code}_ghz" for code in numbers]
    assert result["margin_calibrated_mhz"] == pytest.approx(MARGINS[calibrated], abs=0.05)
    assert result["code_transient"] == picked
    assert result["shortfall_mhz"] == pytest.approx(MARGINS[picked] - MARGINS[calibrated], abs=0.05)
    assert result["margin_mhz"] == pytest.approx(MARGINS[picked], abs=0.05)
    assert list(result)[-4:] == ["margin_calibrated_mhz", "code_transient", "shortfall_mhz", "margin_mhz"]


def test_coverage_without_the_calibrated_code_fails(tmp_path):
    write_coverage(tmp_path, [CODES[1], CODES[2]], 3, numbers=(1, 2))
    assert_fails(run_post("coverage", tmp_path), "no coverage_code3.dat for the calibrated code 3")


def test_coverage_without_the_calibration_file_fails(tmp_path):
    write_coverage(tmp_path, CODES, 2)
    (tmp_path / "calibrated_code.txt").unlink()
    assert_fails(run_post("coverage", tmp_path), "calibrated_code.txt: no such file")


@pytest.mark.parametrize("text", ["", "4", "code 1", "1.5"])
def test_coverage_with_a_garbled_calibration_file_fails(tmp_path, text):
    write_coverage(tmp_path, CODES, 2)
    (tmp_path / "calibrated_code.txt").write_text(text)
    assert_fails(run_post("coverage", tmp_path), "is no coarse code")


def test_coverage_with_frequency_rising_with_tune_fails(tmp_path):
    write_coverage(tmp_path, [(2.39e9, 2.55e9), CODES[2]], 2, numbers=(1, 2))
    assert_fails(run_post("coverage", tmp_path), "code 1: 2.5")


def test_coverage_without_tune_step(tmp_path):
    write_coverage(tmp_path, CODES, 2, tune=(0.1, 0.1))
    assert_fails(run_post("coverage", tmp_path), "coverage_code0.dat: no step")
