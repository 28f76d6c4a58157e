from theta_tank.measure import SETTLE_START, enable_time, frequency, step_time
from theta_tank.waveform import MeasurementError, read_waveform, run_post, signoff_dir

COLUMNS = ["tank", "en", "iref"]
WINDOW = 20e-9
AFTER_STEP = 100e-9
# The ctap and drift benches step earlier: the frequency is within 0.05 MHz of final 50 ns after
# enable at every corner (enable bench), and both runs of a pair are measured alike.
PAIRED_SETTLE = 60e-9


def figures(directory, name="pushing.dat", settled=SETTLE_START):
    """Frequency before and after the reference step, from the file name in directory.

    The window before the step must start at least settled after enable.
    """
    wave = read_waveform(directory / name, COLUMNS)
    time, tank = wave["time"], wave["tank"]
    t_enable = enable_time(time, wave["en"])
    t_step = step_time(time, wave["iref"], start=t_enable)

    # the low window must start after settling, the high one well after the step
    start = t_enable + settled
    if t_step - start < WINDOW:
        raise MeasurementError(
            f"iref steps at {t_step * 1e9:.3f} ns, less than {WINDOW * 1e9:.0f} ns after "
            f"{start * 1e9:.3f} ns (enable + {settled * 1e9:.0f} ns)")
    if time[-1] - t_step < AFTER_STEP:
        raise MeasurementError(
            f"run ends {(time[-1] - t_step) * 1e9:.3f} ns after the iref step, "
            f"at least {AFTER_STEP * 1e9:.0f} ns needed")

    f_low = frequency(time, tank, t_step - WINDOW, t_step)
    f_high = frequency(time, tank, time[-1] - WINDOW, time[-1])
    return {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "df_mhz": abs(f_high - f_low) / 1e6,
        "t_step_ns": t_step * 1e9,
    }


if __name__ == "__main__":
    run_post(lambda: figures(signoff_dir()))
